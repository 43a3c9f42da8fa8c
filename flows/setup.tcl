package require pisco

define_kit ihp-sg13g2
define_grid -vdd {0.9 1.8 0.05} -temp {-55 150 5}

set default_cells {sg13g2_a221oi_1 sg13g2_mux4_1 sg13g2_xnor2_1 sg13g2_nor4_2 sg13g2_ebufn_2 sg13g2_buf_8
                   sg13g2_inv_1 sg13g2_nand2_1}

# TIMING SAMPLE
# make lib times these cells at these corners for CI, and make release every cell whose arcs
# are built at every corner
set timing_cells {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor4_2 sg13g2_buf_8}
set timing_corners {typ_1p20V_25C slow_1p08V_125C}

# CORNERS
define_corner typ_1p20V_25C   -process tt -vdd 1.20 -temp 25
define_corner typ_1p50V_25C   -process tt -vdd 1.50 -temp 25
define_corner slow_1p08V_125C -process ss -vdd 1.08 -temp 125
define_corner slow_1p35V_125C -process ss -vdd 1.35 -temp 125
define_corner fast_1p32V_m40C -process ff -vdd 1.32 -temp -40
define_corner fast_1p65V_m40C -process ff -vdd 1.65 -temp -40
define_corner typ_1p20V_125C  -process tt -vdd 1.20 -temp 125
define_corner sf_1p20V_25C    -process sf -vdd 1.20 -temp 25
define_corner fs_1p20V_25C    -process fs -vdd 1.20 -temp 25
