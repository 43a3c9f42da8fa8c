source [file join [file dirname [info script]] setup.tcl]

foreach cell {sg13g2_a221oi_1 sg13g2_mux4_1 sg13g2_xnor2_1 sg13g2_nor4_2 sg13g2_ebufn_2 sg13g2_buf_8
              sg13g2_inv_1 sg13g2_nand2_1} {
    define_cell $cell
}

puts "distinct contributor decks at [join [lsort -unique [lmap {name corner} $::pisco::corners {dict get $corner process}]] ,]: [char_leakage]"
write_contributors -dir build/contrib
char_capacitance
foreach corner [dict keys $::pisco::corners] {
    write_liberty -corner $corner -dir build/lib
}
