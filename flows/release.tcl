# bin/pisco flows/release.tcl (make release)
source [file join [file dirname [info script]] setup.tcl]

foreach cell $default_cells {
    define_cell $cell
}

# every cell whose arcs char_timing builds, at every corner
set timed {}
foreach cell $default_cells {
    if {![dict size [::pisco::timing::unbuilt [::pisco::timing::arcs [::pisco::cell_model $cell]]]]} {
        lappend timed $cell
    }
}
puts "release: timing of [join $timed {, }] at every corner"

char_leakage
char_capacitance
char_timing -cell $timed
foreach corner [dict keys $::pisco::corners] {
    write_liberty -corner $corner -dir build/release
}
