# bin/pisco flows/unseen.tcl CELL [PROCESS ...]
source [file join [file dirname [info script]] setup.tcl]

set processes [lassign $argv cell]
if {$cell eq ""} { error "flows/unseen.tcl needs a cell name" }
if {![llength $processes]} { set processes [::pisco::check::limit unseen_process] }

define_cell $cell
char_leakage -process $processes
write_contributors -dir build/unseen
char_iddq -cell $cell -process $processes
if {[catch {exec git rev-parse --short HEAD} commit]} { set commit "outside git" }
set result [check_iddq -cell $cell -process $processes -model build/unseen/$cell.xml \
    -report build/reports/unseen_$cell.txt -title "bin/pisco flows/unseen.tcl $cell $processes, commit $commit"]
if {[dict get $result failures]} { exit 1 }
