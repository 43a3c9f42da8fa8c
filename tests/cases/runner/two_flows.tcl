package require pisco

lassign $argv build output
define_kit ihp-sg13g2 -build $build
define_grid -vdd {1.1 1.3 0.1} -temp {25 85 60}
define_cell sg13g2_inv_1
define_cell sg13g2_nand2_1

# CORNERS
define_corner typ_1p20V_25C -process tt -vdd 1.20 -temp 25
define_corner slow_1p20V_85C -process ss -vdd 1.20 -temp 85

char_leakage -jobs 1
write_contributors -dir [file join $output contrib]
char_capacitance -jobs 1
foreach corner [dict keys $::pisco::corners] {
    write_liberty -corner $corner -dir [file join $output lib]
}
