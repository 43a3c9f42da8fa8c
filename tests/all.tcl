# Runs every suite in its own tclsh. A failing case must stand in signoff/pending as a
# miss: row, and a listed miss that passes again must be dropped from it.
set tests_dir [file dirname [file normalize [info script]]]
set pending [file join $tests_dir .. signoff pending]

set listed {}
set channel [open $pending r]
foreach line [split [read $channel] \n] {
    if {[regexp {^miss:(\S+)} $line -> name] && $name ne "*"} { dict set listed $name 1 }
}
close $channel

set files [lsort [glob -directory $tests_dir *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $tests_dir $name.test}]
}
set failed {}
set broken {}
set total 0
foreach file $files {
    puts "==== [file tail $file]"
    set start [clock milliseconds]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> count passed skipped failures]} {
        lappend broken "[file tail $file] ended without a tcltest summary"
        continue
    }
    incr total $count
    if {$skipped} { lappend broken "[file tail $file] skipped $skipped case(s)" }
    foreach {- name} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        lappend failed $name
    }
    puts [format "     %s: %d cases, %d failed, %.1f s" [file tail $file] $count $failures $seconds]
}

set unlisted {}
foreach name $failed {
    if {[dict exists $listed $name]} {
        puts "listed miss: $name"
    } else {
        lappend unlisted $name
    }
}
set stale {}
if {![llength $argv]} {
    foreach name [dict keys $listed] {
        if {$name ni $failed} { lappend stale $name }
    }
}
puts "tests: $total cases, [llength $failed] failed ([expr {[llength $failed] - [llength $unlisted]}] listed as misses)"
foreach line $broken { puts "error: $line" }
foreach name $unlisted { puts "error: $name failed and is not listed in signoff/pending" }
foreach name $stale { puts "error: miss:$name is listed in signoff/pending but the case passes" }
exit [expr {[llength $broken] || [llength $unlisted] || [llength $stale] ? 1 : 0}]
