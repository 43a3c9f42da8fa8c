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
    define_kit ihp-sg13g2 -build $::test_build
    define_grid -vdd {0.95 1.75 0.05} -temp {-40 125 5}
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
