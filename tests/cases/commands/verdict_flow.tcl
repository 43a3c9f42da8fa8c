# bin/pisco verdict_flow.tcl SHIPPED [exit]
package require pisco
define_kit ihp-sg13g2
define_grid -vdd {0.9 1.8 0.05} -temp {-55 150 5}
define_corner typ_1p20V_25C -process tt -vdd 1.20 -temp 25
lassign $argv shipped ending

set sample [file join [file dirname [info script]] .. .. .. doc samples pisco_sg13g2_stdcell_typ_1p20V_25C.lib]
set result [compare_shipped -lib $sample -corner typ_1p20V_25C -cell sg13g2_nand2_1 -shipped $shipped]
puts "failures [dict get $result failures]"
if {$ending eq "exit"} { exit 0 }
