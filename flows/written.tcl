# bin/pisco flows/written.tcl [CELL ...]
source [file join [file dirname [info script]] setup.tcl]

set cells $argv
if {![llength $cells]} { set cells $default_cells }
set corners [dict keys $::pisco::corners]

# Cells are defined for their states only. No contributor table is built, so the check
# cannot lean on the model that wrote the Liberty.
foreach cell $cells {
    define_cell $cell
    char_iddq -cell $cell -corner $corners
}

if {[catch {exec git rev-parse --short HEAD} commit]} { set commit "outside git" }
set failed {}
set broken {}
foreach corner $corners {
    set report build/reports/written_$corner.txt
    file delete -force $report
    if {[catch {check_liberty -lib build/lib/pisco_sg13g2_stdcell_$corner.lib -corner $corner -cell $cells \
            -report $report -title "[string trim "bin/pisco flows/written.tcl [join $argv]"], commit $commit"} result]} {
        puts "WRITTEN ERROR $corner: [lindex [split $result \n] 0]"
        lappend broken $corner
    } elseif {[dict get $result failures]} {
        lappend failed $corner
    }
}

# every corner is checked before the flow stops
if {[llength $broken]} { error "check_liberty could not run at [join $broken {, }]" }
if {[llength $failed]} {
    puts "written Liberty beyond the limit at [join $failed {, }]"
    exit 1
}
