source [file join [file dirname [info script]] setup.tcl]

foreach cell {sg13g2_nor4_2 sg13g2_buf_8} {
    define_cell $cell
}

puts "distinct contributor decks: [char_leakage]"
write_contributors -dir build/contrib
char_capacitance
foreach corner [dict keys $::pisco::corners] {
    write_liberty -corner $corner -dir build/lib
}
