package require pisco

define_kit ihp-sg13g2
define_grid -vdd {0.95 1.75 0.05} -temp {-40 125 5}
define_corner typ_1p20V_25C -process tt -vdd 1.20 -temp 25
