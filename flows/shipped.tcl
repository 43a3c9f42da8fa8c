# bin/pisco flows/shipped.tcl [CELL ...]
source [file join [file dirname [info script]] setup.tcl]

set cells $argv
if {![llength $cells]} { set cells $default_cells }

# the corners that the kit ships a Liberty of
set corners {typ_1p20V_25C typ_1p50V_25C slow_1p08V_125C slow_1p35V_125C fast_1p32V_m40C fast_1p65V_m40C}

if {[catch {exec git rev-parse --short HEAD} commit]} { set commit "outside git" }
set csv build/reports/shipped.csv
file delete -force $csv
set lines [list corner,cell,states,median_abs_pct,median_signed_pct,worst_pct,worst_when]
set failed {}
set broken {}
foreach corner $corners {
    set report build/reports/shipped_$corner.txt
    file delete -force $report
    if {[catch {compare_shipped -lib build/lib/pisco_sg13g2_stdcell_$corner.lib -corner $corner -cell $cells \
            -report $report -title "[string trim "bin/pisco flows/shipped.tcl [join $argv]"], commit $commit"} result]} {
        puts "SHIPPED ERROR $corner: [lindex [split $result \n] 0]"
        lappend broken $corner
        continue
    }
    foreach row [dict get $result rows] {
        set when [dict get $row worst_when]
        if {[dict get $row cell] eq "all"} { set when "[dict get $row worst_cell] $when" }
        lappend lines [format "%s,%s,%d,%.3f,%.3f,%.3f,%s" $corner [dict get $row cell] [dict get $row states] \
            [dict get $row median_abs_pct] [dict get $row median_signed_pct] [dict get $row worst_pct] $when]
    }
    if {[dict get $result failures]} { lappend failed $corner }
}

# every corner is checked before the flow stops, and a table that lacks a corner is not written
if {[llength $broken]} { error "compare_shipped could not run at [join $broken {, }]" }
::pisco::ngspice::write_atomic $csv [join $lines \n]\n
if {[llength $failed]} {
    puts "median error against the shipped Liberty beyond the limit at [join $failed {, }]"
    exit 1
}
