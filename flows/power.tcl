# bin/pisco flows/power.tcl [CORNER ...]
source [file join [file dirname [info script]] setup.tcl]

set corners $argv
if {![llength $corners]} { set corners [dict keys $::pisco::corners] }
if {[catch {exec git rev-parse --short HEAD} commit]} { set commit "outside git" }
set title [string trim "bin/pisco flows/power.tcl [join $argv]"]

set csv build/reports/power.csv
file delete -force $csv
set rows [list corner,cells,report_power_pW,own_sum_pW,error_pct]
set failed {}
set broken {}
foreach corner $corners {
    set report build/reports/power_$corner.txt
    file delete -force $report
    if {[catch {check_power -lib build/lib/pisco_sg13g2_stdcell_$corner.lib -corner $corner \
            -design tests/cases/leakage_mix.v -dir build/power -report $report -title "$title, commit $commit"} result]} {
        puts "POWER ERROR $corner: [lindex [split $result \n] 0]"
        lappend broken $corner
        continue
    }
    if {[dict exists $result left_out]} continue
    if {[dict get $result failures]} { lappend failed $corner }
    lappend rows [join [list $corner [dict get $result cells] [format %.6f [dict get $result report_power_pW]] \
        [format %.6f [dict get $result own_sum_pW]] [format %.6f [dict get $result error_pct]]] ,]
}

# every corner is checked before the flow stops, and a table that lacks a corner is not written
if {[llength $broken]} { error "check_power could not run at [join $broken {, }]" }
::pisco::ngspice::write_atomic $csv [join $rows \n]\n
if {[llength $failed]} {
    puts "report_power beyond the limit at [join $failed {, }]"
    exit 1
}
