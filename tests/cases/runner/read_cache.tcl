# Runs one contributor job through ::pisco::ngspice::run with PATH emptied, so that the
# runner cannot start env or ngspice: the result can only come from the cache. The version
# of ngspice is read and accepted before that, as a flow does when it makes its decks.
# Arguments: lib folder, kit .spiceinit, source path, build folder, deck file,
# temperatures, voltages, terminals. Prints the table, or "failed: MESSAGE" and exits 1.
lassign $argv lib spiceinit sourcepath build deck temps volts terminals
lappend auto_path $lib
package require pisco
::pisco::ngspice::setup $spiceinit $sourcepath $build 1
::pisco::ngspice::version
set channel [open $deck r]
set text [read $channel]
close $channel
set ::env(PATH) ""
set job [dict create text $text parser [list ::pisco::tables::parse $temps $volts $terminals]]
if {[catch {::pisco::ngspice::run [list $job] 1 runner} results]} {
    puts "failed: $results"
    exit 1
}
puts [lindex $results 0]
