source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::tests_dir cases written]
set scratch [file join $::test_build written]
file mkdir $scratch

proc setup_corners {} {
    test_kit
    define_corner typ_1p20V_25C -process tt -vdd 1.20 -temp 25
    define_corner typ_1p50V_25C -process tt -vdd 1.50 -temp 25
}

# Reference of one cell at typ_1p20V_25C as char_iddq -corner keeps it, from hand-set currents in pA
proc hand_reference {cell inputs bus_pin rows} {
    set states {}
    set currents {}
    set index 0
    foreach {vector bus values} $rows {
        lappend states [list $vector $bus]
        dict set currents $index $values
        incr index
    }
    dict set ::pisco::iddq::results $cell tt corners typ_1p20V_25C [dict create inputs $inputs bus_pin $bus_pin \
        states $states point {1.2 25} currents $currents]
}

# sg13g2_nand2_1 with the currents that nand2.lib holds: powers 120, 276, 408 and 1.44 pW
proc nand2_reference {} {
    hand_reference sg13g2_nand2_1 {A B} {} {
        {0 0} {} {VDD 100 VSS 70 A -10 B -20}
        {0 1} {} {VDD 200 VSS 215 A -15 B 30}
        {1 0} {} {VDD 300 VSS 315 A 40 B -25}
        {1 1} {} {VDD 0.5 VSS 1.2 A 0.4 B 0.3}
    }
}

# sg13g2_ebufn_2 with both bus levels of the disabled states. With TE_B=1 and A=0 the bus at 1
# delivers more power (156 against 144 pW), and with A=1 the bus at 0 (162 against 144 pW).
# ebufn.lib holds the greater of each.
proc ebufn_reference {} {
    hand_reference sg13g2_ebufn_2 {A TE_B} Z {
        {0 0} {} {VDD 200 VSS 160 A -10 TE_B -30}
        {0 1} 0  {VDD 100 VSS 70 A -10 TE_B 20 Z -40}
        {0 1} 1  {VDD 60 VSS 120 A -10 TE_B 20 Z 50}
        {1 0} {} {VDD 150 VSS 140 A 20 TE_B -30}
        {1 1} 0  {VDD 90 VSS 95 A 20 TE_B 25 Z -40}
        {1 1} 1  {VDD 70 VSS 120 A 20 TE_B 25 Z 5}
    }
}

# One of the case files with its text edited, written below the test build
proc edited {name map} {
    set text [read_text [file join $::cases $name]]
    set changed [string map $map $text]
    if {$changed eq $text} { error "the edit $map changed nothing in $name" }
    set path [file join $::scratch [incr ::edits]-$name]
    ::pisco::ngspice::write_atomic $path $changed
    return $path
}

proc check {path {cell sg13g2_nand2_1}} {
    return [::pisco::written::check $path typ_1p20V_25C [::pisco::corner typ_1p20V_25C] $cell "" ""]
}

# Misses of a check as "where" lists, from its printed report
proc misses {path {cell sg13g2_nand2_1}} {
    set result [::pisco::written::check $path typ_1p20V_25C [::pisco::corner typ_1p20V_25C] $cell \
        [file join $::scratch report.txt] ""]
    set found {}
    foreach line [split [read_text [file join $::scratch report.txt]] \n] {
        if {[regexp {^  miss: (.+) at typ_1p20V_25C: Liberty (\S+) .* beyond the limit} $line -> where value]} {
            lappend found [list $where $value]
        }
    }
    if {[llength $found] != [dict get $result failures]} { error "[llength $found] miss lines for [dict get $result failures] failures" }
    return $found
}

setup_corners
nand2_reference
ebufn_reference

# READ-BACK AND HAND CALCULATION

test written-nand2-passes {the hand-written library matches its reference in every value} -body {
    set result [check [file join $cases nand2.lib]]
    list [dict get $result failures] [dict get $result compared]
} -result {0 20} -output {*WRITTEN PASS typ_1p20V_25C*} -match glob

# In hand.lib, vector A=1, B=0 is matched by the power groups A (0.010 nW), !B (0.025 nW) and
# A&!B (0.007 nW), but not B, so it reads 0.042 nW = 42 pW. With A and B swapped it would read
# 3 pW, and a factor of 2 would give 84 or 21 pW. Of the current groups, A and !B hold:
#   VDD  = 5 + 1 nA              = 6000 pA
#   VSS  = -(-6) + -(-1.5) nA    = 7500 pA leaving the cell
#   A    = 0.4 + 0.1 nA (high)   = 500 pA
#   B    = -0.2 + -0.35 nA (low) = -550 pA
test written-hand-calculation {the read-back of one vector of overlapping groups equals the hand sum} -body {
    set path [file join $cases hand.lib]
    set library [::pisco::written::read_library $path]
    set power_scale [::pisco::written::unit [dict get $library attributes] leakage_power_unit W $path]
    set current_scale [::pisco::written::unit [dict get $library attributes] current_unit A $path]
    set data [::pisco::written::cell_data [dict get $library cells sg13g2_nand2_1] $path $power_scale $current_scale]
    set read [::pisco::written::read_back $data {A B} {1 0}]
    set wrong {}
    foreach {name value expected} [list power [dict get $read power] 42 VDD [dict get $read currents VDD] 6000 \
            VSS [dict get $read currents VSS] 7500 A [dict get $read currents A] 500 B [dict get $read currents B] -550] {
        if {![close_enough $value $expected 1e-9]} { lappend wrong "$name: read $value, hand $expected" }
    }
    list [dict get $data inputs] [dict get $read power_groups] [dict get $read current_groups] $wrong
} -result {{B A} 3 2 {}}

test written-vector-order {a vector follows the order of the inputs given, not of the file's pins} -body {
    set path [file join $cases hand.lib]
    set library [::pisco::written::read_library $path]
    set data [::pisco::written::cell_data [dict get $library cells sg13g2_nand2_1] $path 1000.0 1000.0]
    list [format %.6g [dict get [::pisco::written::read_back $data {A B} {0 1}] power]] \
        [format %.6g [dict get [::pisco::written::read_back $data {B A} {0 1}] power]]
} -result {3 42}

test written-vectors-msb-first {vectors run from all zeros to all ones with the first input most significant} -body {
    ::pisco::written::vectors 3
} -result {{0 0 0} {0 0 1} {0 1 0} {0 1 1} {1 0 0} {1 0 1} {1 1 0} {1 1 1}}

# LIMITS

test written-percent-past {VDD of A&!B at 315.03 pA against 300 pA is 0.01% past the 5% limit} -body {
    misses [edited nand2.lib {"value : 0.0003;" "value : 0.00031503;"}]
} -result {{{sg13g2_nand2_1 state A&!B VDD} 315}} -output {*WRITTEN FAIL typ_1p20V_25C: 1 of 20 values beyond the limit*} -match glob

test written-percent-inside {VDD of A&!B at 314.97 pA against 300 pA is inside the 5% limit} -body {
    dict get [check [edited nand2.lib {"value : 0.0003;" "value : 0.00031497;"}]] failures
} -result 0 -output {*WRITTEN PASS typ_1p20V_25C*} -match glob

test written-floor-past {A of !A&!B at -12.01 pA against -10 pA is past the 2 pA floor} -body {
    misses [edited nand2.lib {"input_low_value : -1e-05;" "input_low_value : -1.201e-05;"}]
} -result {{{sg13g2_nand2_1 state !A&!B A} -12.01}} -output {*WRITTEN FAIL*} -match glob

test written-floor-inside {A of !A&!B at -11.99 pA against -10 pA is inside the 2 pA floor} -body {
    dict get [check [edited nand2.lib {"input_low_value : -1e-05;" "input_low_value : -1.199e-05;"}]] failures
} -result 0 -output {*WRITTEN PASS*} -match glob

test written-power-floor {the power floor at 1.2 V is 2.4 pW: A&B at 3.85 pW fails and at 3.83 pW passes against 1.44 pW} -body {
    list [misses [edited nand2.lib {"value : 1.44;" "value : 3.85;"}]] \
        [dict get [check [edited nand2.lib {"value : 1.44;" "value : 3.83;"}]] failures]
} -result {{{{sg13g2_nand2_1 state A&B power} 3.85}} 0} -output {*WRITTEN FAIL*WRITTEN PASS*} -match glob

# WORST

test written-worst-later {VDD 2% off in !A&B and 3% off in A&!B: the later one uses more of its allowance} -body {
    set result [check [edited nand2.lib {"value : 0.0002;" "value : 0.000204;" "value : 0.0003;" "value : 0.000309;"}]]
    list [dict get $result failures] [dict get $result worst where]
} -result {0 {sg13g2_nand2_1 state A&!B VDD}} -output {*worst: sg13g2_nand2_1 state A&!B VDD*60% of its allowance*} -match glob

test written-worst-earlier {VDD 4% off in !A&B and 1% off in A&!B: the earlier one uses more of its allowance} -body {
    set result [check [edited nand2.lib {"value : 0.0002;" "value : 0.000208;" "value : 0.0003;" "value : 0.000303;"}]]
    list [dict get $result failures] [dict get $result worst where]
} -result {0 {sg13g2_nand2_1 state !A&B VDD}} -output {*worst: sg13g2_nand2_1 state !A&B VDD*80% of its allowance*} -match glob

# COVERAGE OF THE WHEN STRINGS

test written-duplicated-state {a second group for !A&!B makes that vector read 240 pW, twice its power} -body {
    set group "    leakage_power () \{\n      when : \"!A&!B\";\n      related_pg_pin : VDD;\n      value : 120;\n    \}\n"
    set path [edited nand2.lib [list "    leakage_current () \{\n      when : \"!A&!B\";" "$group    leakage_current () \{\n      when : \"!A&!B\";"]]
    misses $path
} -result {{{sg13g2_nand2_1 state !A&!B power} 240}} -output {*that two or more match: 1 and 0*WRITTEN FAIL*} -match glob

test written-orphaned-vector {without the power group of A&!B that vector reads zero} -body {
    misses [edited nand2.lib [list "    leakage_power () \{\n      when : \"A&!B\";\n      related_pg_pin : VDD;\n      value : 408;\n    \}\n" ""]]
} -result {{{sg13g2_nand2_1 state A&!B power} 0}} -output {*states that no group matches: 1 of leakage_power, 0 of leakage_current*WRITTEN FAIL*} -match glob

test written-inverted-literal {an inverted literal moves one state's power to its neighbour, so both states miss} -body {
    misses [edited nand2.lib [list "when : \"A&!B\";\n      related_pg_pin" "when : \"A&B\";\n      related_pg_pin"]]
} -result {{{sg13g2_nand2_1 state A&!B power} 0} {{sg13g2_nand2_1 state A&B power} 409.4}} -output {*WRITTEN FAIL*} -match glob

# THREE-STATE OUTPUT

test written-bus-passes {the library holding the greater bus power of each disabled state passes} -body {
    set result [check [file join $cases ebufn.lib] sg13g2_ebufn_2]
    list [dict get $result failures] [dict get $result compared]
} -result {0 20} -output {*WRITTEN PASS*} -match glob

test written-bus-one-greater {with A=0 the bus at 1 is greater, so the values of the bus at 0 miss against it} -body {
    misses [edited ebufn.lib {"value : 156;" "value : 144;" "value : 0.06;" "value : 0.1;" "value : -0.12;" "value : -0.07;"}] sg13g2_ebufn_2
} -result {{{sg13g2_ebufn_2 state !A&TE_B (bus 1) power} 144} {{sg13g2_ebufn_2 state !A&TE_B (bus 1) VDD} 100} {{sg13g2_ebufn_2 state !A&TE_B (bus 1) VSS} 70}} -output {*WRITTEN FAIL*} -match glob

test written-bus-zero-greater {with A=1 the bus at 0 is greater, so the values of the bus at 1 miss against it} -body {
    misses [edited ebufn.lib {"value : 162;" "value : 144;" "value : 0.09;" "value : 0.07;" "value : -0.095;" "value : -0.12;"}] sg13g2_ebufn_2
} -result {{{sg13g2_ebufn_2 state A&TE_B (bus 0) power} 144} {{sg13g2_ebufn_2 state A&TE_B (bus 0) VDD} 70} {{sg13g2_ebufn_2 state A&TE_B (bus 0) VSS} 120}} -output {*WRITTEN FAIL*} -match glob

test written-bus-reference-state {the reference of a disabled vector is the bus level of greater power, in both orders} -body {
    set reference [::pisco::iddq::at_corner sg13g2_ebufn_2 typ_1p20V_25C [::pisco::corner typ_1p20V_25C]]
    lmap vector {{0 1} {1 1}} {
        set pick [::pisco::written::reference_state $reference $vector 1 1.2]
        list [dict get $pick bus] [format %.6g [dict get $pick power]]
    }
} -result {{1 156} {0 162}}

test written-bus-without-three-state {a library without the three_state of Z disagrees with the reference's bus pin} -body {
    check [edited ebufn.lib {"      three_state : \"TE_B\";\n" ""}] sg13g2_ebufn_2
} -returnCodes error -match glob -result {*cell sg13g2_ebufn_2 has three-state output '', the IDDQ reference 'Z'}

test written-bus-other-condition {a three_state that disables other states finds no reference for them} -body {
    check [edited ebufn.lib {"three_state : \"TE_B\";" "three_state : \"!TE_B\";"}] sg13g2_ebufn_2
} -returnCodes error -result {cell sg13g2_ebufn_2 at corner typ_1p20V_25C: state !A&!TE_B (bus 0) has no IDDQ reference}

# MISSING AND GARBLED INPUT

test written-missing-file {a missing Liberty fails} -body {
    check [file join $cases no-such.lib]
} -returnCodes error -match glob -result {Liberty */no-such.lib cannot be read}

test written-missing-cell {a cell that is not in the file fails} -body {
    check [file join $cases nand2.lib] {sg13g2_nand2_1 sg13g2_inv_1}
} -returnCodes error -match glob -result {cell sg13g2_inv_1 is not in */nand2.lib}

test written-missing-value {a leakage_power group without its value fails} -body {
    check [edited nand2.lib {"      value : 276;\n" ""}]
} -returnCodes error -match glob -result {*cell sg13g2_nand2_1 leakage_power at line * has no value}

test written-missing-current {a leakage_current group without pg_current (VSS) fails} -body {
    check [edited nand2.lib {"      pg_current (VSS) \{\n        value : -0.000215;\n      \}\n" ""}]
} -returnCodes error -match glob -result {*leakage_current at line * has no pg_current (VSS)}

test written-missing-gate-level {a gate_leakage without the value of the pin's level in a matched vector fails} -body {
    check [edited nand2.lib {"input_high_value : 3e-05;" "input_low_value : 3e-05;"}]
} -returnCodes error -match glob -result {cell sg13g2_nand2_1: the leakage_current group at line * holds for !A&B but has no input_high_value of pin B}

test written-garbled-power {a power value that is not a number fails} -body {
    check [edited nand2.lib {"value : 276;" "value : 27b;"}]
} -returnCodes error -match glob -result {*leakage_power at line * value: '27b' is not a number}

test written-garbled-current {a current value that is not a number fails} -body {
    check [edited nand2.lib {"input_high_value : 4e-05;" "input_high_value : 4e-O5;"}]
} -returnCodes error -match glob -result {*gate_leakage (A) input_high_value: '4e-O5' is not a number}

test written-nan-value {a value of nan fails} -body {
    check [edited nand2.lib {"value : 408;" "value : nan;"}]
} -returnCodes error -match glob -result {*'nan' is not a number}

test written-missing-power-unit {a file without leakage_power_unit fails} -body {
    check [edited nand2.lib {"  leakage_power_unit : \"1pW\";\n" ""}]
} -returnCodes error -match glob -result {*nand2.lib has no leakage_power_unit, so its values cannot be read}

test written-missing-current-unit {a file without current_unit fails} -body {
    check [edited nand2.lib {"  current_unit : \"1uA\";\n" ""}]
} -returnCodes error -match glob -result {*nand2.lib has no current_unit, so its values cannot be read}

test written-garbled-unit {a current_unit that is not a current fails} -body {
    check [edited nand2.lib {"current_unit : \"1uA\";" "current_unit : \"1uV\";"}]
} -returnCodes error -match glob -result {*current_unit '1uV' is not understood}

test written-unknown-pin {a when that names a pin that is not an input fails} -body {
    check [edited nand2.lib {"when : \"!A&B\";\n      related_pg_pin" "when : \"!A&C\";\n      related_pg_pin"}]
} -returnCodes error -match glob -result {*when at line *: '!A&C' does not read as a sum of products of the inputs A B *}

test written-output-in-when {a when that names the output fails} -body {
    check [edited nand2.lib {"when : \"!A&B\";\n      related_pg_pin" "when : \"!A&B&Y\";\n      related_pg_pin"}]
} -returnCodes error -match glob -result {*'!A&B&Y' does not read as a sum of products*}

test written-unparsed-when {a when with an empty term fails} -body {
    check [edited nand2.lib {"when : \"!A&B\";\n      related_pg_pin" "when : \"!A&B|\";\n      related_pg_pin"}]
} -returnCodes error -match glob -result {*'!A&B|' does not read as a sum of products*}

test written-unknown-pin-late-term {an unknown pin in a term after one that always holds fails too} -body {
    check [edited nand2.lib {"when : \"!A&B\";\n      related_pg_pin" "when : \"A|!A|C\";\n      related_pg_pin"}]
} -returnCodes error -match glob -result {*'A|!A|C' does not read as a sum of products*}

test written-unparsed-line {an attribute without its colon fails} -body {
    check [edited nand2.lib {"value : 276;" "value 276;"}]
} -returnCodes error -match glob -result {*nand2.lib line 32: 'value' is followed by '276', not ':' or '('}

test written-unclosed-quote {an unclosed quote fails at its own line} -body {
    check [edited nand2.lib {"when : \"!A&B\";" "when : \"!A&B;"}]
} -returnCodes error -match glob -result {*nand2.lib line 30: attribute when is not 'name : value ;'}

test written-unclosed-group {a group that is not closed fails} -body {
    set text [read_text [file join $cases nand2.lib]]
    set path [file join $scratch unclosed.lib]
    ::pisco::ngspice::write_atomic $path [string range $text 0 [string last "\}" $text]-1]
    check $path
} -returnCodes error -match glob -result {*group library is not closed}

test written-unknown-attribute {an attribute that the reader does not know inside a leakage group fails} -body {
    check [edited nand2.lib {"      value : 276;\n" "      value : 276;\n      power_level : VDDL;\n"}]
} -returnCodes error -match glob -result {*simple attribute or group power_level at line * is not understood}

test written-group-without-when {a leakage_power group without when fails} -body {
    check [edited nand2.lib [list "      when : \"A&B\";\n      related_pg_pin : VDD;\n" "      related_pg_pin : VDD;\n"]]
} -returnCodes error -match glob -result {*leakage_power at line * has no when}

test written-no-reference {a cell without the reference of its corner fails} -body {
    set saved $::pisco::iddq::results
    dict unset ::pisco::iddq::results sg13g2_nand2_1
    catch {check [file join $cases nand2.lib]} message
    set ::pisco::iddq::results $saved
    set message
} -result {no IDDQ reference of cell sg13g2_nand2_1 at corner typ_1p20V_25C (run char_iddq -cell sg13g2_nand2_1 -corner typ_1p20V_25C first)}

test written-state-without-reference {a state that the reference lacks fails} -body {
    set saved $::pisco::iddq::results
    hand_reference sg13g2_nand2_1 {A B} {} {
        {0 0} {} {VDD 100 VSS 70 A -10 B -20}
        {0 1} {} {VDD 200 VSS 215 A -15 B 30}
        {1 0} {} {VDD 300 VSS 315 A 40 B -25}
    }
    catch {check [file join $cases nand2.lib]} message
    set ::pisco::iddq::results $saved
    set message
} -result {cell sg13g2_nand2_1 at corner typ_1p20V_25C: state A&B has no IDDQ reference}

test written-other-inputs {a file whose input pins differ from the reference's fails} -body {
    check [edited nand2.lib {"    pin (Y) \{" "    pin (C) \{\n      direction : input;\n    \}\n    pin (Y) \{"}]
} -returnCodes error -match glob -result {*cell sg13g2_nand2_1 has input pins A B C, the IDDQ reference A B}

# CORNER

test written-corner-voltage {a file whose nom_voltage is not the corner's fails} -body {
    check [edited nand2.lib {"nom_voltage : 1.2;" "nom_voltage : 1.5;"}]
} -returnCodes error -match glob -result {*nand2.lib has nom_voltage 1.5 V, corner typ_1p20V_25C has 1.2 V}

test written-corner-temperature {a file whose nom_temperature is not the corner's fails} -body {
    check [edited nand2.lib {"nom_temperature : 25;" "nom_temperature : 125;"}]
} -returnCodes error -match glob -result {*nand2.lib has nom_temperature 125.0 C, corner typ_1p20V_25C has 25.0 C}

test written-corner-voltage-map {a file whose VDD voltage_map is not the corner's fails} -body {
    check [edited nand2.lib {"voltage_map (VDD, 1.2);" "voltage_map (VDD, 1.5);"}]
} -returnCodes error -match glob -result {*nand2.lib maps VDD to 1.5 V, corner typ_1p20V_25C has 1.2 V}

test written-corner-name {a file of typ_1p20V_25C checked as typ_1p50V_25C fails} -body {
    ::pisco::written::check [file join $cases nand2.lib] typ_1p50V_25C [::pisco::corner typ_1p50V_25C] {} "" ""
} -returnCodes error -match glob -result {*nand2.lib holds library 'pisco_sg13g2_stdcell_typ_1p20V_25C', not pisco_sg13g2_stdcell_typ_1p50V_25C, so it was not written for corner typ_1p50V_25C}

test written-corner-undefined {check_liberty at a corner that is not defined fails} -body {
    check_liberty -lib [file join $cases nand2.lib] -corner nokit_corner
} -returnCodes error -result {corner nokit_corner is not defined}

# COMMAND AND REPORT

test written-report-file {check_liberty writes its title and report, ending in the verdict} -body {
    set report [file join $scratch command-report.txt]
    file delete -force $report
    set result [check_liberty -lib [file join $cases nand2.lib] -corner typ_1p20V_25C -report $report -title "title line"]
    set lines [split [string trim [read_text $report]] \n]
    list [lindex $lines 0] [string match "written Liberty * at typ_1p20V_25C (tt, 1.2 V, 25 C)*4 states, 20 values" [lindex $lines 1]] \
        [lindex $lines end] [dict get $result compared]
} -result {{title line} 1 {WRITTEN PASS typ_1p20V_25C} 20} -output {*WRITTEN PASS*} -match glob

test written-command-keeps-failure {check_liberty keeps a failing verdict with its corner for bin/pisco, and a passing one not} -body {
    set ::pisco::failed_checks {}
    check_liberty -lib [file join $cases nand2.lib] -corner typ_1p20V_25C
    set passed $::pisco::failed_checks
    check_liberty -lib [edited nand2.lib {"value : 0.0003;" "value : 0.00031503;"}] -corner typ_1p20V_25C
    set failed $::pisco::failed_checks
    set ::pisco::failed_checks {}
    list $passed $failed
} -result {{} {{check_liberty typ_1p20V_25C}}} -output {*WRITTEN PASS*WRITTEN FAIL*} -match glob

test written-lib-required {check_liberty without -lib is refused} -body {
    check_liberty -corner typ_1p20V_25C
} -returnCodes error -match glob -result {check_liberty: -lib is required*}

# WRITTEN SAMPLE AGAINST THE REFERENCE

test written-sample-inverter-nand {the committed typical sample of sg13g2_inv_1 and sg13g2_nand2_1 passes against char_iddq -corner} -body {
    setup_corners
    define_cell sg13g2_inv_1
    define_cell sg13g2_nand2_1
    char_iddq -cell sg13g2_inv_1 -corner typ_1p20V_25C -jobs 2
    char_iddq -cell sg13g2_nand2_1 -corner typ_1p20V_25C -jobs 2
    set result [check_liberty -lib [file join $::tests_dir .. doc samples pisco_sg13g2_stdcell_typ_1p20V_25C.lib] \
        -corner typ_1p20V_25C -cell {sg13g2_inv_1 sg13g2_nand2_1}]
    list [dict get $result failures] [dict get $result compared]
} -result {0 28} -output {*WRITTEN PASS typ_1p20V_25C*} -match glob

cleanupTests
