# bin/pisco flows/datasheet.tcl [CELL ...]
source [file join [file dirname [info script]] setup.tcl]

set cells $argv
if {![llength $cells]} { set cells $default_cells }
set dir build/datasheet

# The datasheets of make lib against their own contributor models and cached tables, which
# the leakage query reads too, so nothing here simulates but the direct run below
set lines {}
set failures 0
foreach cell $cells {
    set model [::pisco::contrib::read_model build/contrib/$cell.xml]
    set result [::pisco::datasheet::check $dir $model $::pisco::corners]
    lappend lines [format "%s: %d state rows, %d plotted points, %d drawn points (%d hollow), %d wrong" $cell \
        [dict get $result state_rows] [dict get $result plotted] [dict get $result drawn] [dict get $result hollow] \
        [llength [dict get $result wrong]]]
    foreach line [dict get $result wrong] { lappend lines "  wrong: $line" }
    incr failures [llength [dict get $result wrong]]
}

# the worst state of sg13g2_nor4_2 at mos_tt, 1.20 V and 150 C against a direct run
if {"sg13g2_nor4_2" in $cells} {
    define_corner datasheet_tt_1p20V_150C -process tt -vdd 1.20 -temp 150
    define_cell sg13g2_nor4_2
    char_iddq -cell sg13g2_nor4_2 -corner datasheet_tt_1p20V_150C
    set model [::pisco::contrib::read_model build/contrib/sg13g2_nor4_2.xml]
    set item [::pisco::datasheet::direct_point $dir $model mos_tt worst datasheet_tt_1p20V_150C \
        [::pisco::corner datasheet_tt_1p20V_150C]]
    lappend lines "direct run: [::pisco::check::worst_text $item plotted]"
    if {![dict get $item pass]} { incr failures }
}

if {[catch {exec git rev-parse --short HEAD} commit]} { set commit "outside git" }
lappend lines [expr {$failures ? "DATASHEET FAIL: $failures values wrong or beyond the limit" : "DATASHEET PASS"}]
::pisco::check::publish $lines build/reports/datasheet.txt \
    "[string trim "bin/pisco flows/datasheet.tcl [join $argv]"], commit $commit"
if {$failures} { exit 1 }
