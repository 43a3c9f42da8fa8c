source [file join [file dirname [file normalize [info script]]] common.tcl]

set build [file join $::test_build capacitance]
define_kit ihp-sg13g2 -build $build

set typical {process tt vdd 1.20 temp 25}

# ngspice prints each measure on a line of its own
proc meas_output {pairs} {
    set lines [list "No. of Data Rows : 377"]
    foreach {name value} $pairs {
        lappend lines [format "%-20s=  %s from=  1.20000e-08 to=  2.40000e-08" $name $value]
    }
    lappend lines "ngspice-45 done"
    return [join $lines \n]
}

proc close_to {a b} {
    return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}]
}

# PARSER

test capacitance-parse-1 {charges of both edges, drawn from the source} -body {
    set charges [::pisco::capacitance::parse [::pisco::capacitance::edges A] \
        [meas_output {rise_0 -4.49801e-15 fall_0 4.49332e-15}]]
    list [close_to [dict get $charges rise_0] 4.49801e-15] [close_to [dict get $charges fall_0] -4.49332e-15]
} -result {1 1}

test capacitance-parse-2 {a missing measure is an error} -body {
    ::pisco::capacitance::parse [::pisco::capacitance::edges A] [meas_output {rise_0 -4.49801e-15}]
} -returnCodes error -result {measure fall_0 is missing}

test capacitance-parse-3 {a measure printed twice is an error} -body {
    ::pisco::capacitance::parse [::pisco::capacitance::edges A] \
        [meas_output {rise_0 -4.49801e-15 fall_0 4.49332e-15 rise_0 -4.49801e-15}]
} -returnCodes error -result {measure rise_0 appears twice}

test capacitance-parse-4 {a garbled number is an error} -body {
    ::pisco::capacitance::parse [::pisco::capacitance::edges A] \
        [meas_output {rise_0 -4.49x01e-15 fall_0 4.49332e-15}]
} -returnCodes error -match glob -result {measure rise_0 is not a number*}

test capacitance-parse-5 {a rising edge that returns charge is an error} -body {
    ::pisco::capacitance::parse [::pisco::capacitance::edges A] \
        [meas_output {rise_0 4.49801e-15 fall_0 4.49332e-15}]
} -returnCodes error -match glob -result {measure rise_0: the rising edge returned*}

test capacitance-parse-6 {a falling edge that draws charge is an error} -body {
    ::pisco::capacitance::parse [::pisco::capacitance::edges A] \
        [meas_output {rise_0 -4.49801e-15 fall_0 -4.49332e-15}]
} -returnCodes error -match glob -result {measure fall_0: the falling edge drew*}

test capacitance-parse-7 {empty output is an error} -body {
    ::pisco::capacitance::parse [::pisco::capacitance::edges A] ""
} -returnCodes error -result {output has no measures}

test capacitance-parse-8 {output without measures is an error} -body {
    ::pisco::capacitance::parse [::pisco::capacitance::edges A] [meas_output {}]
} -returnCodes error -result {output has no measures}

test capacitance-parse-9 {a measure the deck did not ask for is an error} -body {
    ::pisco::capacitance::parse [::pisco::capacitance::edges A] \
        [meas_output {rise_0 -4.49801e-15 fall_0 4.49332e-15 rise_1 -4.0e-15}]
} -returnCodes error -result {output has measure rise_1 that the deck did not ask for}

test capacitance-summary-1 {a zero capacitance names cell, pin, side state and edge} -body {
    set charges {}
    foreach name [dict keys [::pisco::capacitance::edges {A B}]] {
        dict set charges $name [expr {[string match rise_* $name] ? 3e-15 : -3e-15}]
    }
    dict set charges rise_2 0.0
    ::pisco::capacitance::summary sg13g2_nand2_1 {A B} 1.2 $charges
} -returnCodes error -match glob -result {cell sg13g2_nand2_1, pin B, side state A=0, rise edge: capacitance 0.0 pF is not positive}

# SIDE STATES

test capacitance-states-1 {a six-input cell takes the same eight distinct side states on every call} -body {
    set inputs {A0 A1 A2 A3 S0 S1}
    set first [::pisco::capacitance::side_states $inputs]
    set second [::pisco::capacitance::side_states $inputs]
    set inside 1
    foreach state $first {
        if {$state < 0 || $state >= 32} { set inside 0 }
    }
    list [expr {$first eq $second}] [llength $first] [llength [lsort -unique $first]] $inside
} -result {1 8 8 1}

test capacitance-states-2 {the sample leaves the global rand() sequence alone} -body {
    expr {srand(99)}
    set expected [expr {rand()}]
    expr {srand(99)}
    ::pisco::capacitance::side_states {A0 A1 A2 A3 S0 S1}
    expr {rand() == $expected}
} -result 1

test capacitance-states-3 {every pin of a six-input cell is measured at the sample} -body {
    set inputs {A0 A1 A2 A3 S0 S1}
    set sample [::pisco::capacitance::side_states $inputs]
    set per_pin {}
    foreach window [::pisco::capacitance::windows $inputs] {
        dict lappend per_pin {*}$window
    }
    lmap pin $inputs {expr {[dict get $per_pin $pin] eq $sample}}
} -result {1 1 1 1 1 1}

test capacitance-states-4 {a four-input cell uses all eight side states of every pin} -body {
    set per_pin {}
    foreach window [::pisco::capacitance::windows {A B C D}] {
        dict lappend per_pin {*}$window
    }
    lmap pin {A B C D} {lsort -integer -unique [dict get $per_pin $pin]}
} -result [lrepeat 4 {0 1 2 3 4 5 6 7}]

test capacitance-states-5 {side levels take the first side input as the most significant bit} -body {
    ::pisco::capacitance::side_text {A B C D} B 6
} -result {A=1 C=1 D=0}

# DECK

test capacitance-deck-1 {deck layout of a four-input cell} -body {
    set ports [::pisco::capacitance::ports sg13g2_nor4_2]
    set text [::pisco::capacitance::deck sg13g2_nor4_2 $ports {A B C D} $typical KEY]
    set lines [split $text \n]
    set control [lsearch -exact $lines .control]
    set tran [lsearch -glob $lines {tran *}]
    set first_meas [lsearch -glob $lines {meas tran *}]
    set quit [lsearch -exact $lines quit]
    list [lindex $lines 1] [lindex $lines 2] [lindex $lines 3] \
        [expr {[lsearch -exact $lines {x1 out_y in_a in_b in_c in_d vdd_pin vss_pin sg13g2_nor4_2}] > 0}] \
        [llength [lsearch -all -glob $lines {meas tran *}]] \
        [expr {$control < $tran && $tran < $first_meas && $first_meas < $quit}] \
        [lindex [split [lindex $lines $tran]] 1] \
        [expr {[string first $::env(PDK_ROOT) $text] < 0 && [string first / $text] < 0}]
} -result {{* model key KEY} {.lib cornerMOSlv.lib mos_tt} {.include sg13g2_stdcell.spice} 1 64 1 100p 1}

test capacitance-deck-2 {an input that is not a port is an error} -body {
    ::pisco::capacitance::deck sg13g2_inv_1 {Y A VDD VSS} {B} $typical KEY
} -returnCodes error -result {cell sg13g2_inv_1: input B is not a port of the SPICE netlist}

test capacitance-deck-3 {inputs out of port order are an error} -body {
    ::pisco::capacitance::deck sg13g2_nand2_1 {Y A B VDD VSS} {B A} $typical KEY
} -returnCodes error -match glob -result {cell sg13g2_nand2_1: inputs B A are not in the port order*}

# SIMULATION

# One rising and one falling edge on the inverter input at a 10 ps step, with a long settle
proc reference_inverter {} {
    set key [::pisco::ngspice::model_key {cornerMOSlv.lib sg13g2_stdcell.spice}]
    set text [join [list \
        "* inverter input capacitance reference" \
        "* model key $key" \
        ".lib cornerMOSlv.lib mos_tt" \
        ".include sg13g2_stdcell.spice" \
        ".option gmin=1e-15" \
        "vvdd vdd 0 1.2" \
        "vin a 0 pwl(0 0 5n 0 6n 1.2 21n 1.2 22n 0)" \
        "x1 y a vdd 0 sg13g2_inv_1" \
        ".control" \
        "option temp = 25" \
        "tran 10p 37n" \
        "meas tran up integ i(vin) from=5n to=21n" \
        "meas tran down integ i(vin) from=21n to=37n" \
        "quit" \
        ".endc" \
        ".end"] \n]
    set job [dict create text $text parser reference_parse]
    return [lindex [::pisco::ngspice::run [list $job] 2] 0]
}

proc reference_parse {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(up|down)\s*=\s*(\S+)} $line -> name value]} {
            if {[dict exists $found $name] || ![string is double -strict $value]} {
                error "reference measure $name is not one number: $line"
            }
            dict set found $name $value
        }
    }
    if {[dict size $found] != 2} { error "reference output has [dict size $found] of 2 measures" }
    set rise [expr {-[dict get $found up] / 1.2 * 1e12}]
    set fall [expr {[dict get $found down] / 1.2 * 1e12}]
    return [expr {($rise + $fall) / 2.0}]
}

test capacitance-reference-1 {sg13g2_inv_1 agrees with a 10 ps reference run within 2%} -body {
    if {[::pisco::capacitance::ports sg13g2_inv_1] ne {Y A VDD VSS}} {
        error "the reference deck expects ports Y A VDD VSS"
    }
    set module [dict get [::pisco::capacitance::measure sg13g2_inv_1 A $typical 2] A capacitance]
    set reference [reference_inverter]
    set difference [expr {($module - $reference) / $reference}]
    if {abs($difference) <= 0.02} { return ok }
    format "module %.6f pF, reference %.6f pF, difference %.2f%%" $module $reference [expr {100 * $difference}]
} -result ok

test capacitance-measure-1 {sg13g2_nor4_2 and sg13g2_buf_8 at tt 1.20 V 25 C} -body {
    set faults {}
    foreach {cell inputs} {sg13g2_nor4_2 {A B C D} sg13g2_buf_8 {A}} {
        set result [::pisco::capacitance::measure $cell $inputs $typical 2]
        if {[dict keys $result] ne $inputs} { lappend faults "$cell: pins [dict keys $result]" }
        dict for {pin values} $result {
            dict with values {
                if {!($capacitance > 0 && $rise_capacitance > 0 && $fall_capacitance > 0)} {
                    lappend faults "$cell $pin: $values"
                }
                if {![close_to $capacitance [expr {($rise_capacitance + $fall_capacitance) / 2.0}]]} {
                    lappend faults "$cell $pin: mean of $values"
                }
            }
        }
    }
    set faults
} -result {}

cleanupTests
