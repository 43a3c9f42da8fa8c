# tclsh tools/bench_leakage.tcl [CELL ...]
set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $home lib]
package require pisco
cd $home

set process tt
set vdd 1.37
set temp 52
set repeats 5

proc median {values} {
    return [lindex [lsort -real $values] [expr {[llength $values] / 2}]]
}

proc seconds_since {start} {
    return [expr {([clock microseconds] - $start) / 1e6}]
}

# One answer of bin/pisco leakage; every state must have its row
proc contributor_run {cell whens} {
    global process vdd temp
    set start [clock microseconds]
    if {[catch {exec taskset -c 0 bin/pisco leakage -cell $cell -process $process -vdd $vdd -temp $temp} output]} {
        error "bin/pisco leakage -cell $cell failed: $output"
    }
    set seconds [seconds_since $start]
    set rows [lmap line [split $output \n] {lindex [split $line ,] 0}]
    foreach when $whens {
        if {$when ni $rows} { error "bin/pisco leakage -cell $cell printed no row for $when" }
    }
    return $seconds
}

# The simulator's results are cached, so the cache is emptied before every direct run
proc direct_run {cell inputs bus_pin states} {
    global process vdd temp
    file delete {*}[glob -nocomplain -directory [file join build bench cache] *]
    set start [clock microseconds]
    set result [::pisco::iddq::reference $cell $inputs $bus_pin $states $process [list [list $vdd $temp]] 1]
    set seconds [seconds_since $start]
    if {[dict size $result] != [llength $states]} {
        error "direct run of $cell gave [dict size $result] states, not [llength $states]"
    }
    return $seconds
}

# both sides on core 0, and every ngspice that this process starts inherits it
exec taskset -p -c 0 [pid]
if {[catch {exec git rev-parse --short HEAD} commit]} { set commit "outside git" }
set command [string trim "tclsh tools/bench_leakage.tcl $argv"]

set cells $argv
if {![llength $cells]} {
    set cells [lmap path [lsort [glob -nocomplain -directory [file join build contrib] *.xml]] {file rootname [file tail $path]}]
    if {![llength $cells]} { error "no contributor model in build/contrib" }
}
if {$vdd ni [::pisco::check::limit unseen_vdd] || $temp ni [::pisco::check::limit unseen_temp]} {
    error "$vdd V, $temp C is not an unseen point of spec/limits"
}
define_kit ihp-sg13g2 -build [file join build bench]

set lines [list "$command, commit $commit" "" \
    "Leakage of every state at mos_$process, $vdd V, $temp C. Wall time in seconds, median of $repeats runs on core 0." ""]
set slower {}
foreach cell $cells {
    set model [::pisco::contrib::read_model [file join build contrib $cell.xml]]
    set grid [dict get $model grid]
    if {[::pisco::check::on_grid $vdd [dict get $grid vdd]] || [::pisco::check::on_grid $temp [dict get $grid temp]]} {
        error "$vdd V, $temp C lies on a grid line of $cell"
    }
    set states [dict get $model states]
    set whens [lmap state $states {dict get $state when}]
    lassign [::pisco::iddq::model_states $model] bus_pin reference_states
    set contributor {}
    set direct {}
    for {set run 0} {$run < $repeats} {incr run} {
        lappend contributor [contributor_run $cell $whens]
        lappend direct [direct_run $cell [dict get $model inputs] $bus_pin $reference_states]
    }
    set ratio [expr {[median $direct] / [median $contributor]}]
    if {$ratio < 1} { lappend slower $cell }
    lappend lines "$cell ([llength $states] states)" \
        [format "  %-34s %8s   %s" side median runs] \
        [format "  %-34s %8.3f   %s" "contributor (bin/pisco leakage)" [median $contributor] [lmap value $contributor {format %.3f $value}]] \
        [format "  %-34s %8.3f   %s" "direct IDDQ (iddq::reference)" [median $direct] [lmap value $direct {format %.3f $value}]] \
        [format "  %-34s %8.2f" "ratio direct / contributor" $ratio] ""
}
if {[llength $slower]} {
    lappend lines "The contributor answer is slower than the direct runs for [join $slower {, }]."
} else {
    lappend lines "The contributor answer is faster than the direct runs for every cell."
}

file mkdir reports
::pisco::ngspice::write_atomic [file join reports bench_leakage.txt] [join $lines \n]\n
puts [join $lines \n]
