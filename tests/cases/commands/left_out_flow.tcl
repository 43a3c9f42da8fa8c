# bin/pisco left_out_flow.tcl
package require pisco
define_kit ihp-sg13g2
define_grid -vdd {0.9 1.8 0.05} -temp {-55 150 5}
define_corner typ_1p20V_25C -process tt -vdd 1.20 -temp 25

set cases [file dirname [info script]]
set result [check_power -lib [file join $cases .. .. .. doc samples pisco_sg13g2_stdcell_typ_1p20V_25C.lib] \
    -corner typ_1p20V_25C -design [file join $cases nosuch_cell.v] -dir build/power]
puts [dict get $result left_out]
