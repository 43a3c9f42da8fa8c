source [file join [file dirname [info script]] setup.tcl]

foreach cell $default_cells {
    define_cell $cell
}

puts "distinct contributor decks at [join [lsort -unique [lmap {name corner} $::pisco::corners {dict get $corner process}]] ,]: [char_leakage]"
write_contributors -dir build/contrib
char_capacitance
char_timing -cell $timing_cells -corner $timing_corners
foreach corner [dict keys $::pisco::corners] {
    write_liberty -corner $corner -dir build/lib
}

if {[catch {exec git rev-parse --short HEAD} commit]} { set commit "outside git" }
write_datasheet -dir build/datasheet -unseen reports -title "bin/pisco flows/sg13g2.tcl (make lib) at commit $commit"
