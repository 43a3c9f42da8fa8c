source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::tests_dir cases shipped]
set scratch [file join $::test_build shipped]
file mkdir $scratch
set ours [file join $cases ours.lib]
set shipped [file join $cases shipped.lib]

test_kit
define_corner typ_1p20V_25C -process tt -vdd 1.20 -temp 25
define_corner typ_1p50V_25C -process tt -vdd 1.50 -temp 25
define_corner typ_1p20V_125C -process tt -vdd 1.20 -temp 125

# One of the case files with its text edited, written below the test build
proc edited {name map} {
    set text [read_text [file join $::cases $name]]
    set changed [string map $map $text]
    if {$changed eq $text} { error "the edit $map changed nothing in $name" }
    set path [file join $::scratch [incr ::edits]-$name]
    ::pisco::ngspice::write_atomic $path $changed
    return $path
}

proc compare {{lib ""} {reference ""} {cells ""}} {
    set words [list -lib [expr {$lib eq "" ? $::ours : $lib}] -shipped [expr {$reference eq "" ? $::shipped : $reference}] \
        -corner typ_1p20V_25C]
    if {$cells ne ""} { lappend words -cell $cells }
    return [compare_shipped {*}$words]
}

proc row {result cell} {
    foreach row [dict get $result rows] {
        if {[dict get $row cell] eq $cell} { return $row }
    }
    error "no row of $cell"
}

# States of one cell as when, ours and shipped in pW, and the error in percent
proc states {result cell} {
    set found {}
    foreach state [dict get $result states] {
        if {[dict get $state cell] ne $cell} continue
        lappend found [list [dict get $state when] [format %.6g [dict get $state ours]] [format %.6g [dict get $state shipped]] \
            [format %.6g [dict get $state error_pct]]]
    }
    return $found
}

# PAIRING

# shipped.lib holds nW and ours.lib pW, so a missed unit would read the shipped values 1000
# times too small
test shipped-nand2-pairs {each state pairs our value with the shipped one, both in pW} -body {
    states [compare "" "" sg13g2_nand2_1] sg13g2_nand2_1
} -result {{!A&!B 110 100 10} {!A&B 240 200 20} {A&!B 280 400 -30} {A&B 600 500 20}} -output {*SHIPPED PASS*} -match glob

test shipped-vector-order {the vectors follow the pin order of our file, whatever the shipped file's} -body {
    set moved [edited ours.lib [list "    pin (A) \{\n      direction : input;\n      related_power_pin : VDD;\n      related_ground_pin : VSS;\n      capacitance : 0.002;\n    \}\n" ""]]
    set moved [string map [list "    pin (Y) \{\n      direction : output;\n      related_power_pin" "    pin (A) \{\n      direction : input;\n    \}\n    pin (Y) \{\n      direction : output;\n      related_power_pin"] [read_text $moved]]
    set path [file join $scratch moved-ours.lib]
    ::pisco::ngspice::write_atomic $path $moved
    states [compare $path "" sg13g2_nand2_1] sg13g2_nand2_1
} -result {{!B&!A 110 100 10} {!B&A 280 400 -30} {B&!A 240 200 20} {B&A 600 500 20}} -output {*SHIPPED PASS*} -match glob

test shipped-all-cells {every cell of our file by default, with the median over all 16 states} -body {
    set result [compare]
    set total [row $result all]
    list [lmap row [dict get $result rows] {dict get $row cell}] [dict get $result failures] \
        [format %.6g [dict get $result median_abs_pct]] [dict get $total states] [format %.6g [dict get $total median_signed_pct]] \
        [dict get $total worst_cell] [dict get $total worst_when]
} -result {{sg13g2_nand2_1 sg13g2_a21oi_1 sg13g2_ebufn_2 all} 0 10 16 10 sg13g2_nand2_1 A&!B} -output {*SHIPPED PASS typ_1p20V_25C*} -match glob

test shipped-output-level {a shipped when that names the output with the wrong level leaves its state unmatched} -body {
    compare "" [edited shipped.lib {"!A1*A2*!B1*Y" "!A1*A2*!B1*!Y"}] sg13g2_a21oi_1
} -returnCodes error -match glob -result {*shipped.lib cell sg13g2_a21oi_1: no leakage_power group holds for the vector 010 (!A1&A2&!B1)}

# MEDIAN LIMIT

# Errors of 10, 49.99, 50.03 and 90%: the mean of the two middle ones is 50.01%, past the
# limit, although the lower one alone would pass
test shipped-median-even-odd {an even count takes the mean of the middle two, an odd one its middle value} -body {
    list [::pisco::shipped::median {0.3 0.1 0.4 0.2}] [::pisco::shipped::median {0.2 0.1 0.3}]
} -result {0.25 0.2}

test shipped-median-past {a median of 50.01% is past the 50% limit} -body {
    set result [compare [edited ours.lib {"value : 240;" "value : 299.98;" "value : 280;" "value : 600.12;" "value : 600;" "value : 950;"}] \
        "" sg13g2_nand2_1]
    list [dict get $result failures] [format %.6g [dict get $result median_abs_pct]]
} -result {1 50.01} -output {*SHIPPED FAIL typ_1p20V_25C: median 50.01% beyond the limit of 50%*} -match glob

# Errors of 10, 49.97, 50.01 and 90%: the median is 49.99%, although the upper middle one
# alone would fail
test shipped-median-inside {a median of 49.99% is inside the 50% limit} -body {
    set result [compare [edited ours.lib {"value : 240;" "value : 299.94;" "value : 280;" "value : 600.04;" "value : 600;" "value : 950;"}] \
        "" sg13g2_nand2_1]
    list [dict get $result failures] [format %.6g [dict get $result median_abs_pct]]
} -result {0 49.99} -output {*SHIPPED PASS typ_1p20V_25C*} -match glob

test shipped-median-odd {the median of an odd count is its middle value} -body {
    list [::pisco::shipped::median {3 1 2}] [::pisco::shipped::median {4 1 3 2}] [::pisco::shipped::median {-5}]
} -result {2 2.5 -5}

test shipped-median-empty {no value gives no median} -body {
    ::pisco::shipped::median {}
} -returnCodes error -result {no value to take the median of}

# WORST STATE

test shipped-worst-earlier {-40% in !A&B against +30% in A&!B: the earlier state is worst} -body {
    set row [row [compare [edited ours.lib {"value : 240;" "value : 120;" "value : 280;" "value : 520;"}] "" sg13g2_nand2_1] sg13g2_nand2_1]
    list [dict get $row worst_when] [format %.6g [dict get $row worst_pct]]
} -result {!A&B -40} -output {*worst: !A&B: ours 120 pW, shipped 200 pW, error -40.00%*} -match glob

test shipped-worst-later {+30% in !A&B against -40% in A&!B: the later state is worst} -body {
    set row [row [compare [edited ours.lib {"value : 240;" "value : 260;" "value : 280;" "value : 240;"}] "" sg13g2_nand2_1] sg13g2_nand2_1]
    list [dict get $row worst_when] [format %.6g [dict get $row worst_pct]]
} -result {A&!B -40} -output {*worst: A&!B: ours 240 pW, shipped 400 pW, error -40.00%*} -match glob

test shipped-worst-tie {+30% in !A&B and -30% in A&!B tie, and the first state in state order wins} -body {
    set row [row [compare [edited ours.lib {"value : 240;" "value : 260;"}] "" sg13g2_nand2_1] sg13g2_nand2_1]
    list [dict get $row worst_when] [format %.6g [dict get $row worst_pct]]
} -result {!A&B 30} -output {*worst: !A&B: ours 260 pW*} -match glob

# MERGED GROUPS

# "A1*!A2*!B1+!A1*A2*!B1*Y" holds for A1&!A2&!B1 and, with Y at 1 by the function, for
# !A1&A2&!B1, so both read its 0.15 nW
test shipped-merged-group {one shipped group gives its value to each state it covers, and the report lists it} -body {
    set result [compare "" "" sg13g2_a21oi_1]
    set group [lindex [dict get $result merged] 0]
    list [lmap state [states $result sg13g2_a21oi_1] {lindex $state 2}] [llength [dict get $result merged]] \
        [dict get $group when] [dict get $group value] [lmap state [dict get $group states] {dict get $state when}]
} -result {{110 120 150 130 150 140 160 170} 1 A1*!A2*!B1+!A1*A2*!B1*Y 150.0 {!A1&A2&!B1 A1&!A2&!B1}} -output {*merged shipped groups, each giving one value to several states:
    sg13g2_a21oi_1 "A1*!A2*!B1+!A1*A2*!B1*Y": 150 pW for 2 states
      !A1&A2&!B1: ours 135 pW, shipped 150 pW, error -10.00%
      A1&!A2&!B1: ours 165 pW, shipped 150 pW, error +10.00%
*A merged shipped group gives its one value*} -match glob

test shipped-no-merged-group {without a merged group the report says there is none} -body {
    dict get [compare "" "" sg13g2_nand2_1] merged
} -result {} -output {*merged shipped groups: none among these cells*no cell compared has a three-state output*} -match glob

# THREE-STATE OUTPUT

# ours.lib holds 156 pW for !A&TE_B, the bus-1 level, which exceeds the 144 pW of bus 0, and
# 162 pW for A&TE_B, the bus-0 level. Against the shipped 125 and 135 pW they read +24.8% and
# +20%. The shipped "A&!TE_B&Z" is false in both disabled states whatever the level of Z.
test shipped-bus-disabled {a disabled state compares the greater bus level of our file with the shipped value} -body {
    states [compare "" "" sg13g2_ebufn_2] sg13g2_ebufn_2
} -result {{!A&!TE_B 245 250 -2} {!A&TE_B 156 125 24.8} {A&!TE_B 204 212.5 -4} {A&TE_B 162 135 20}} -output {*sg13g2_ebufn_2 has a three-state output, disabled in !A&TE_B, A&TE_B. Our file holds the greater of the two bus-level powers there*} -match glob

test shipped-bus-named {a shipped when that needs the level of Z in a disabled state fails} -body {
    compare "" [edited shipped.lib {"when : \"!A&TE_B\";" "when : \"!A&TE_B&!Z\";"}] sg13g2_ebufn_2
} -returnCodes error -match glob -result {*shipped.lib cell sg13g2_ebufn_2 leakage_power at line * in state !A&TE_B: '!A&TE_B&!Z' depends on Z, which has no level in this disabled state}

test shipped-bus-other-condition {a shipped three_state that differs from ours fails} -body {
    compare "" [edited shipped.lib {"three_state : \"TE_B\";" "three_state : \"!TE_B\";"}] sg13g2_ebufn_2
} -returnCodes error -match glob -result {cell sg13g2_ebufn_2: Z is enabled in */ours.lib and disabled in *shipped.lib for the state !A&!TE_B}

test shipped-three-state-unread {a three_state that names no pin of the cell is refused with the file, cell, pin and expression} -body {
    compare "" [edited shipped.lib {"three_state : \"TE_B\";" "three_state : \"EN\";"}] sg13g2_ebufn_2
} -returnCodes error -match glob -result {*shipped.lib cell sg13g2_ebufn_2 pin Z three_state: expression 'EN': 'EN' is not a pin of the cell (A TE_B)}

# LOGIC OF THE TWO FILES

test shipped-other-function {a shipped function that differs from ours fails} -body {
    compare "" [edited shipped.lib {"function : \"!(A*B)\";" "function : \"!(A+B)\";"}] sg13g2_nand2_1
} -returnCodes error -match glob -result {cell sg13g2_nand2_1: the function of Y gives 1 in */ours.lib and 0 in *shipped.lib for the state !A&B}

test shipped-same-function-other-form {our sum of products and the shipped inverted form of a21oi agree on every state} -body {
    llength [dict get [compare "" "" sg13g2_a21oi_1] states]
} -result 8 -output {*SHIPPED PASS*} -match glob

test shipped-other-inputs {a shipped cell with other input pins fails} -body {
    compare "" [edited shipped.lib {"    pin (B) \{" "    pin (C) \{"}] sg13g2_nand2_1
} -returnCodes error -match glob -result {cell sg13g2_nand2_1 has input pins A B in */ours.lib and A C in *shipped.lib}

test shipped-other-outputs {a shipped cell with another output fails} -body {
    compare "" [edited shipped.lib {"    pin (Y) \{\n      direction : \"output\";\n      function : \"!(A*B)\";" "    pin (X) \{\n      direction : \"output\";\n      function : \"!(A*B)\";"}] sg13g2_nand2_1
} -returnCodes error -match glob -result {cell sg13g2_nand2_1 has outputs Y in */ours.lib and X in *shipped.lib}

# MISSING AND GARBLED INPUT

test shipped-missing-cell-shipped {a cell that the shipped file lacks fails} -body {
    compare "" [edited shipped.lib {"cell (sg13g2_nand2_1)" "cell (sg13g2_nand2_2)"}] sg13g2_nand2_1
} -returnCodes error -match glob -result {cell sg13g2_nand2_1 is not in *shipped.lib}

test shipped-missing-cell-ours {a cell that our file lacks fails} -body {
    compare "" "" {sg13g2_nand2_1 sg13g2_inv_1}
} -returnCodes error -match glob -result {cell sg13g2_inv_1 is not in */ours.lib}

test shipped-garbled-value {a shipped value that is not a number fails} -body {
    compare "" [edited shipped.lib {"value : 0.4;" "value : 0.4x;"}] sg13g2_nand2_1
} -returnCodes error -match glob -result {*shipped.lib cell sg13g2_nand2_1 leakage_power at line * value: '0.4x' is not a number}

test shipped-garbled-ours {our value that is not a number fails} -body {
    compare [edited ours.lib {"value : 600;" "value : 6OO;"}] "" sg13g2_nand2_1
} -returnCodes error -match glob -result {*ours.lib cell sg13g2_nand2_1 leakage_power at line * value: '6OO' is not a number}

test shipped-unmatched-vector {a vector that no shipped group matches fails with the file, cell and vector} -body {
    compare "" [edited shipped.lib [list "    leakage_power () \{\n      value : 0.5;\n      when : \"A*B\";\n    \}\n" ""]] sg13g2_nand2_1
} -returnCodes error -match glob -result {*shipped.lib cell sg13g2_nand2_1: no leakage_power group holds for the vector 11 (A&B)}

test shipped-unknown-pin {a shipped when that names a pin the cell does not have fails} -body {
    compare "" [edited shipped.lib {"when : \"A*!B\";" "when : \"A*!C\";"}] sg13g2_nand2_1
} -returnCodes error -match glob -result {*shipped.lib cell sg13g2_nand2_1 leakage_power at line * in state !A&!B: expression 'A*!C': 'C' is not a pin of the cell (A B Y)}

test shipped-zero-value {a shipped state that reads zero gives no relative error and fails} -body {
    compare "" [edited shipped.lib {"value : 0.1;" "value : 0;"}] sg13g2_nand2_1
} -returnCodes error -match glob -result {*shipped.lib cell sg13g2_nand2_1: state !A&!B reads 0 pW, so it gives no relative error}

test shipped-group-without-when {a shipped leakage_power group without when fails} -body {
    compare "" [edited shipped.lib [list "      when : \"A*B\";\n" ""]] sg13g2_nand2_1
} -returnCodes error -match glob -result {*shipped.lib cell sg13g2_nand2_1 leakage_power at line * has no when}

test shipped-unknown-attribute {an attribute that the reader does not know inside a shipped leakage group fails} -body {
    compare "" [edited shipped.lib {"      value : 0.5;\n" "      value : 0.5;\n      power_level : VDDL;\n"}] sg13g2_nand2_1
} -returnCodes error -match glob -result {*simple attribute or group power_level at line * is not understood}

test shipped-missing-unit {a shipped file without leakage_power_unit fails} -body {
    compare "" [edited shipped.lib {"  leakage_power_unit : \"1nW\";\n" ""}] sg13g2_nand2_1
} -returnCodes error -match glob -result {*shipped.lib has no leakage_power_unit, so its values cannot be read}

test shipped-missing-function {a shipped output without function fails} -body {
    compare "" [edited shipped.lib {"      function : \"!(A*B)\";\n" ""}] sg13g2_nand2_1
} -returnCodes error -match glob -result {*shipped.lib cell sg13g2_nand2_1 output Y has no function}

test shipped-missing-file {a shipped file that cannot be read fails} -body {
    compare "" [file join $cases no-such.lib] sg13g2_nand2_1
} -returnCodes error -match glob -result {Liberty */no-such.lib cannot be read}

# CORNER

test shipped-corner-voltage {a shipped file whose nom_voltage is not the corner's fails} -body {
    compare "" [edited shipped.lib {"nom_voltage : 1.2;" "nom_voltage : 1.5;"}]
} -returnCodes error -match glob -result {*shipped.lib has nom_voltage 1.5 V, corner typ_1p20V_25C has 1.2 V}

test shipped-corner-temperature {a shipped file whose nom_temperature is not the corner's fails} -body {
    compare "" [edited shipped.lib {"nom_temperature : 25;" "nom_temperature : 125;"}]
} -returnCodes error -match glob -result {*shipped.lib has nom_temperature 125.0 C, corner typ_1p20V_25C has 25.0 C}

test shipped-corner-name {a shipped file of another corner name fails} -body {
    compare "" [edited shipped.lib {"library (sg13g2_stdcell_typ_1p20V_25C)" "library (sg13g2_stdcell_typ_1p50V_25C)"}]
} -returnCodes error -match glob -result {*shipped.lib holds library 'sg13g2_stdcell_typ_1p50V_25C', not sg13g2_stdcell_typ_1p20V_25C, so it is not the shipped file of corner typ_1p20V_25C}

test shipped-corner-ours {our file checked at another corner fails} -body {
    compare_shipped -lib $ours -shipped $shipped -corner typ_1p50V_25C
} -returnCodes error -match glob -result {*ours.lib holds library 'pisco_sg13g2_stdcell_typ_1p20V_25C', not pisco_sg13g2_stdcell_typ_1p50V_25C, so it was not written for corner typ_1p50V_25C}

test shipped-corner-not-shipped {a corner that the kit ships no Liberty of fails without -shipped} -body {
    compare_shipped -lib $ours -corner typ_1p20V_125C
} -returnCodes error -match glob -result {compare_shipped: the kit ships no Liberty of corner typ_1p20V_125C (*/sg13g2_stdcell_typ_1p20V_125C.lib is missing)}

test shipped-corner-undefined {a corner that is not defined fails} -body {
    compare_shipped -lib $ours -shipped $shipped -corner nokit_corner
} -returnCodes error -result {corner nokit_corner is not defined}

# HISTOGRAM

test shipped-histogram-edges {5% bins hold their lower edge, +50% falls in the top bin, and beyond 50% goes under or over} -body {
    ::pisco::shipped::histogram {-50.01 -50 -45.01 -45 -0.01 0 4.99 5 49.99 50 50.01}
} -result {1 2 1 0 0 0 0 0 0 0 1 2 1 0 0 0 0 0 0 0 2 1}

test shipped-histogram-garbled {a value that is not a number fails} -body {
    ::pisco::shipped::histogram {1 x}
} -returnCodes error -result {histogram value 'x' is not a number}

# REAL FILES

# sg13g2_nand2_1 at typ_1p20V_25C, ours from the committed sample, shipped from the kit's
# typical file, in pW:
#   !A&!B  47.1808 against 49.0589    (47.1808 - 49.0589) / 49.0589 = -3.828255%
#   !A&B   64.9355 against 67.7793    (64.9355 - 67.7793) / 67.7793 = -4.195676%
#   A&!B   38.3107 against 43.355     (38.3107 - 43.355) / 43.355   = -11.634875%
#   A&B    159.057 against 164.789    (159.057 - 164.789) / 164.789 = -3.478388%
# The absolute errors in order are 3.478388, 3.828255, 4.195676 and 11.634875, so the median
# is (3.828255 + 4.195676) / 2 = 4.0119655%, and the median signed error is its negative.
test shipped-nand2-hand {the median of sg13g2_nand2_1 from the sample and the kit's typical file equals the hand calculation} -body {
    set result [compare_shipped -lib [file join $::tests_dir .. doc samples pisco_sg13g2_stdcell_typ_1p20V_25C.lib] \
        -corner typ_1p20V_25C -cell sg13g2_nand2_1]
    set wrong {}
    foreach state [dict get $result states] {sample kit} {47.1808 49.0589 64.9355 67.7793 38.3107 43.355 159.057 164.789} {
        if {![close_enough [dict get $state ours] $sample 1e-9] || ![close_enough [dict get $state shipped] $kit 1e-9]} {
            lappend wrong "[dict get $state when]: [dict get $state ours] and [dict get $state shipped]"
        }
    }
    set row [row $result sg13g2_nand2_1]
    list $wrong [close_enough [dict get $result median_abs_pct] 4.0119655 1e-6] \
        [close_enough [dict get $row median_signed_pct] -4.0119655 1e-6] [dict get $row worst_when] [dict get $result failures]
} -result {{} 1 1 A&!B 0} -output {*with $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib at typ_1p20V_25C*SHIPPED PASS typ_1p20V_25C*} -match glob

# COMMAND AND REPORT

test shipped-report-file {compare_shipped writes its title and report, ending in the verdict} -body {
    set report [file join $scratch command-report.txt]
    file delete -force $report
    compare_shipped -lib $ours -shipped $shipped -corner typ_1p20V_25C -report $report -title "title line"
    set lines [split [string trim [read_text $report]] \n]
    list [lindex $lines 0] [string match "shipped comparison of */ours.lib with */shipped.lib at typ_1p20V_25C (tt, 1.2 V, 25 C): 3 cells, 16 states" [lindex $lines 1]] \
        [expr {"  signed error of every state, in 5% bins from -50% to +50% with an under and an over bin:" in $lines}] \
        [expr {"  expected differences:" in $lines}] [lindex $lines end]
} -result {{title line} 1 1 1 {SHIPPED PASS typ_1p20V_25C}} -output {*SHIPPED PASS*} -match glob

test shipped-lib-required {compare_shipped without -lib is refused} -body {
    compare_shipped -corner typ_1p20V_25C
} -returnCodes error -match glob -result {compare_shipped: -lib is required*}

cleanupTests
