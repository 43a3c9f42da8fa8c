# bin/pisco left_out_flow.tcl LIBERTY
package require pisco
define_kit ihp-sg13g2
define_grid -vdd {0.9 1.8 0.05} -temp {-55 150 5}
define_corner typ_1p20V_25C -process tt -vdd 1.20 -temp 25

set result [check_power -lib [lindex $argv 0] -corner typ_1p20V_25C \
    -design [file join [file dirname [info script]] .. leakage_mix.v] -dir build/power]
puts [dict get $result left_out]
