package require tcltest
namespace import ::tcltest::*

set ::tests_dir [file dirname [file normalize [info script]]]
lappend auto_path [file join $::tests_dir .. lib]
package require pisco

# every suite keeps its runs apart from the flow's build
if {[info exists ::env(PISCO_TEST_BUILD)]} {
    set ::test_build [file normalize $::env(PISCO_TEST_BUILD)]
} else {
    set ::test_build [file normalize [file join $::tests_dir .. build test]]
}
file mkdir $::test_build

proc test_kit {} {
    ::pisco::reset
    define_kit ihp-sg13g2 -build $::test_build
    define_grid -vdd {0.9 1.8 0.05} -temp {-55 150 5}
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A Liberty text without one cell group
proc without_cell {text cell} {
    set start [string first "  cell ($cell) \{" $text]
    if {$start < 0} { error "no cell $cell" }
    set end [string first "\n  cell (" $text [expr {$start + 1}]]
    if {$end < 0} { set end [string last "\n\}" $text] }
    return [string replace $text $start $end]
}

proc close_enough {a b relative} {
    return [expr {abs($a - $b) <= $relative * max(abs($a), abs($b))}]
}

# Deck of the suite's cases folder run in a prepared folder, printed currents by source
proc run_deck {name} {
    set folder [file join $::test_build hand]
    ::pisco::ngspice::prepare_folder $folder
    file copy -force [file join $::cases $name] [file join $folder $name]
    set output [exec env -C $folder PDK=ihp-sg13g2 ngspice -b $name 2>@1]
    foreach line [split $output \n] {
        if {[regexp -nocase {error|warning|fatal|abort|not found|singular|no convergence} $line]} {
            error "$name: ngspice printed '$line'"
        }
    }
    set currents {}
    foreach line [split $output \n] {
        if {[regexp {^i\((\S+)\) = (\S+)$} [string trim $line] -> source value]} {
            if {![string is double -strict $value]} { error "$name: i($source) is '$value'" }
            dict set currents $source $value
        }
    }
    if {![dict size $currents]} { error "$name: no current printed" }
    return $currents
}

# Deck currents (each into its device terminal) booked to pins, VSS as the current leaving
proc book {currents booking} {
    set pins {}
    dict for {source pin} $booking {
        if {![dict exists $currents $source]} { error "no current for $source" }
        dict set pins $pin [expr {([dict exists $pins $pin] ? [dict get $pins $pin] : 0.0) + [dict get $currents $source]}]
    }
    dict set pins VSS [expr {-[dict get $pins VSS]}]
    return $pins
}

