source [file join [file dirname [file normalize [info script]]] common.tcl]

set build [file join $::test_build capacitance]
define_kit ihp-sg13g2 -build $build
define_grid -vdd {0.95 1.75 0.05} -temp {-40 125 5}
set ::cases [file join $::tests_dir cases capacitance]

set typical {process tt vdd 1.20 temp 25}
set one_pin [::pisco::capacitance::edges [::pisco::capacitance::windows A]]

# ngspice prints each measure on a line of its own after the initial solution of its
# transient. The word transient among the items stands for that banner.
proc meas_output {items} {
    set lines [list "No. of Data Rows : 377"]
    while {[llength $items]} {
        set items [lassign $items name]
        if {$name eq "transient"} {
            lappend lines "Initial Transient Solution" "--------------------------"
            continue
        }
        set items [lassign $items value]
        lappend lines [format "%-20s=  %s from=  1.00000e-09 to=  6.00000e-09" $name $value]
    }
    lappend lines "ngspice-45 done"
    return [join $lines \n]
}

proc close_to {a b} {
    return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}]
}

# Cell model as define_cell gives it, with the ports of the kit SPICE netlist that are
# neither inputs nor supplies as its outputs
proc kit_model {cell inputs {three_state {}}} {
    set outputs {}
    foreach port [::pisco::capacitance::ports $cell] {
        if {$port ni [concat $inputs VDD VSS]} { lappend outputs $port }
    }
    return [dict create name $cell inputs $inputs outputs $outputs three_state $three_state]
}

# PARSER

test capacitance-parse-1 {charges of both edges, drawn from the source} -body {
    set charges [::pisco::capacitance::parse $one_pin \
        [meas_output {transient rise_0 -4.49801e-15 fall_0 4.49332e-15}]]
    list [close_to [dict get $charges rise_0] 4.49801e-15] [close_to [dict get $charges fall_0] -4.49332e-15]
} -result {1 1}

test capacitance-parse-2 {a missing measure is an error} -body {
    ::pisco::capacitance::parse $one_pin [meas_output {transient rise_0 -4.49801e-15}]
} -returnCodes error -result {measure fall_0 is missing}

test capacitance-parse-3 {a measure printed twice is an error} -body {
    ::pisco::capacitance::parse $one_pin \
        [meas_output {transient rise_0 -4.49801e-15 fall_0 4.49332e-15 rise_0 -4.49801e-15}]
} -returnCodes error -result {measure rise_0 appears twice}

test capacitance-parse-4 {a garbled number is an error} -body {
    ::pisco::capacitance::parse $one_pin \
        [meas_output {transient rise_0 -4.49x01e-15 fall_0 4.49332e-15}]
} -returnCodes error -match glob -result {measure rise_0 is not a number*}

test capacitance-parse-5 {a rising edge that returns charge is an error} -body {
    ::pisco::capacitance::parse $one_pin \
        [meas_output {transient rise_0 4.49801e-15 fall_0 4.49332e-15}]
} -returnCodes error -match glob -result {measure rise_0: the rising edge returned*}

test capacitance-parse-6 {a falling edge that draws charge is an error} -body {
    ::pisco::capacitance::parse $one_pin \
        [meas_output {transient rise_0 -4.49801e-15 fall_0 -4.49332e-15}]
} -returnCodes error -match glob -result {measure fall_0: the falling edge drew*}

test capacitance-parse-7 {empty output is an error} -body {
    ::pisco::capacitance::parse $one_pin ""
} -returnCodes error -result {output has no measures}

test capacitance-parse-8 {output without measures is an error} -body {
    ::pisco::capacitance::parse $one_pin [meas_output {transient}]
} -returnCodes error -result {output has no measures}

test capacitance-parse-9 {a measure the deck did not ask for is an error} -body {
    ::pisco::capacitance::parse $one_pin \
        [meas_output {transient rise_0 -4.49801e-15 fall_0 4.49332e-15 rise_1 -4.0e-15}]
} -returnCodes error -result {output has measure rise_1 that the deck did not ask for}

test capacitance-parse-10 {measures of two windows in one transient are an error} -body {
    ::pisco::capacitance::parse [::pisco::capacitance::edges {{A 0} {A 1}}] \
        [meas_output {transient rise_0 -4.4e-15 fall_0 4.4e-15 rise_1 -4.1e-15 fall_1 4.1e-15 transient}]
} -returnCodes error -result {measure rise_1 is not in the transient of window 1}

test capacitance-parse-11 {a transient more than the windows is an error} -body {
    ::pisco::capacitance::parse $one_pin \
        [meas_output {transient rise_0 -4.49801e-15 fall_0 4.49332e-15 transient}]
} -returnCodes error -result {output has 2 transients for 1 windows}

test capacitance-parse-12 {output without the closing line is an error} -body {
    ::pisco::capacitance::parse $one_pin \
        [string map {"ngspice-45 done" ""} [meas_output {transient rise_0 -4.49801e-15 fall_0 4.49332e-15}]]
} -returnCodes error -match glob -result {*cut off*}

# nand2_1_tt.out is a run of the deck of sg13g2_nand2_1 (windows A with B=0, A with B=1,
# B with A=0, B with A=1). Its measures give by hand, in fF:
#   A rise (2.68780 + 4.49759) / 2 / 1.2 = 2.99391, A fall (2.85240 + 4.49592) / 2 / 1.2 = 3.06180
#   B rise (3.44192 + 4.43240) / 2 / 1.2 = 3.28097, B fall (3.35682 + 4.34512) / 2 / 1.2 = 3.20914
test capacitance-parse-real {a real output of sg13g2_nand2_1 against a hand calculation} -body {
    set windows [::pisco::capacitance::windows {A B}]
    set charges [::pisco::capacitance::parse [::pisco::capacitance::edges $windows] \
        [read_text [file join $::cases nand2_1_tt.out]]]
    set result [::pisco::capacitance::summary sg13g2_nand2_1 {A B} $windows 1.20 $charges]
    set wrong {}
    foreach {pin rise fall} {A 2.99391 3.06180 B 3.28097 3.20914} {
        set values [dict get $result $pin]
        foreach key {rise_capacitance fall_capacitance capacitance} \
            wanted [list $rise $fall [expr {($rise + $fall) / 2.0}]] {
            if {abs([dict get $values $key] * 1e3 - $wanted) > 1e-5} {
                lappend wrong "$pin $key [dict get $values $key]"
            }
        }
    }
    list $windows $wrong
} -result {{{A 0} {A 1} {B 0} {B 1}} {}}

test capacitance-parse-real-cut-line {the real output without its last line is an error} -body {
    set text [string trimright [read_text [file join $::cases nand2_1_tt.out]]]
    set text [string range $text 0 [string last \n $text]]
    ::pisco::capacitance::parse [::pisco::capacitance::edges [::pisco::capacitance::windows {A B}]] $text
} -returnCodes error -match glob -result {*cut off*}

test capacitance-parse-real-cut-window {the real output cut inside the last window is an error} -body {
    set text [read_text [file join $::cases nand2_1_tt.out]]
    set text [string range $text 0 [string first "rise_3 " $text]-1]
    ::pisco::capacitance::parse [::pisco::capacitance::edges [::pisco::capacitance::windows {A B}]] $text
} -returnCodes error -result {measure rise_3 is missing}

test capacitance-summary-1 {a zero capacitance names cell, pin, side state and edge} -body {
    set charges {}
    foreach name [dict keys [::pisco::capacitance::edges [::pisco::capacitance::windows {A B}]]] {
        dict set charges $name [expr {[string match rise_* $name] ? 3e-15 : -3e-15}]
    }
    dict set charges rise_2 0.0
    ::pisco::capacitance::summary sg13g2_nand2_1 {A B} [::pisco::capacitance::windows {A B}] 1.2 $charges
} -returnCodes error -match glob -result {cell sg13g2_nand2_1, pin B, side state A=0, rise edge: capacitance 0.0 pF is not positive}

test capacitance-summary-2 {a pin without a window is an error} -body {
    ::pisco::capacitance::summary sg13g2_nand2_1 {A B} {{A 0} {A 1}} 1.2 \
        {rise_0 3e-15 fall_0 -3e-15 rise_1 3e-15 fall_1 -3e-15}
} -returnCodes error -result {cell sg13g2_nand2_1: no window measures pin B}

# SIDE STATES

test capacitance-states-6 {a six-input cell takes all 32 side states of every pin} -body {
    set inputs {A0 A1 A2 A3 S0 S1}
    set per_pin {}
    foreach window [::pisco::capacitance::windows $inputs] {
        dict lappend per_pin {*}$window
    }
    set every {}
    for {set state 0} {$state < 32} {incr state} { lappend every $state }
    list [llength [::pisco::capacitance::windows $inputs]] [lmap pin $inputs {expr {[dict get $per_pin $pin] eq $every}}]
} -result {192 {1 1 1 1 1 1}}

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

# Inputs and three-state outputs come from the logic of the flattened kit cell, as define_cell
# finds them
test capacitance-states-eight-cells {every pin of the eight cells gets every side state, 320 windows a corner} -body {
    set counts {}
    set faults {}
    set total 0
    foreach cell {sg13g2_a221oi_1 sg13g2_mux4_1 sg13g2_xnor2_1 sg13g2_nor4_2 sg13g2_ebufn_2 sg13g2_buf_8
                  sg13g2_inv_1 sg13g2_nand2_1} {
        set analysis [::pisco::logic::analyse [::pisco::netlist::flatten [::pisco::cdl] $cell] $cell]
        set inputs [dict get $analysis roles inputs]
        set three_state [dict get $analysis three_state]
        set windows [::pisco::capacitance::windows $inputs $three_state]
        set side_count [expr {1 << ([llength $inputs] - 1)}]
        foreach pin $inputs {
            set states [lmap window $windows {expr {[lindex $window 0] eq $pin ? [lindex $window 1] : [continue]}}]
            if {[llength $states] != $side_count || [lsort -integer -unique $states] ne $states} {
                lappend faults "$cell $pin: $states"
            }
        }
        dict for {output condition} $three_state {
            set states [lmap window $windows {expr {[lindex $window 0] eq $output ? [lindex $window 1] : [continue]}}]
            lappend counts $cell $output [llength $states]
        }
        lappend counts $cell [llength $windows]
        incr total [llength $windows]
    }
    list $counts $total $faults
} -result {{sg13g2_a221oi_1 80 sg13g2_mux4_1 192 sg13g2_xnor2_1 4 sg13g2_nor4_2 32 sg13g2_ebufn_2 Z 2 sg13g2_ebufn_2 6 sg13g2_buf_8 1 sg13g2_inv_1 1 sg13g2_nand2_1 4} 320 {}}

# DECK

test capacitance-deck-1 {deck layout of a four-input cell} -body {
    set ports [::pisco::capacitance::ports sg13g2_nor4_2]
    set text [::pisco::capacitance::deck sg13g2_nor4_2 $ports {A B C D} \
        [::pisco::capacitance::windows {A B C D}] $typical KEY]
    set lines [split $text \n]
    set first [expr {[lsearch -exact $lines {option temp = 25}] + 1}]
    set quit [lsearch -exact $lines quit]
    set faults {}
    set index 0
    for {set line $first} {$line < $quit} {incr line 8} {
        set block [lrange $lines $line [expr {$line + 7}]]
        set sources [lmap alter [lrange $block 0 3] {lindex [split $alter] 1}]
        if {$sources ne [list {@vin_a[pwl]} {@vin_b[pwl]} {@vin_c[pwl]} {@vin_d[pwl]}]} { lappend faults "$index: $sources" }
        set pin [lindex [::pisco::capacitance::windows {A B C D}] $index 0]
        set source vin_[string tolower $pin]
        set wanted [list {tran 10p 6100p 0 10p} \
            "meas tran rise_$index integ i($source) from=100p to=3100p" \
            "meas tran fall_$index integ i($source) from=3100p to=6100p" "destroy all"]
        if {[lrange $block 4 7] ne $wanted} { lappend faults "$index: [lrange $block 4 7]" }
        incr index
    }
    list [lindex $lines 1] [lindex $lines 2] [lindex $lines 3] [lindex $lines 4] \
        [expr {[lsearch -exact $lines {x1 out_y in_a in_b in_c in_d vdd_pin vss_pin sg13g2_nor4_2}] > 0}] \
        [expr {[lsearch -exact $lines .control] < $first}] $index $faults \
        [llength [lsearch -all -glob $lines {tran *}]] \
        [expr {[string first $::env(PDK_ROOT) $text] < 0 && [string first / $text] < 0}]
} -result {{* model key KEY} {.lib cornerMOSlv.lib mos_tt} {.include sg13g2_stdcell.spice} {.option gmin=1e-15 method=gear} 1 1 32 {} 32 1}

test capacitance-deck-levels {each window sets its own side levels and ramps only its pin} -body {
    set ports [::pisco::capacitance::ports sg13g2_nor4_2]
    set text [::pisco::capacitance::deck sg13g2_nor4_2 $ports {A B C D} {{B 6} {D 1}} $typical KEY]
    lsearch -all -inline -glob [split $text \n] {alter *}
} -result [list \
    {alter @vin_a[pwl] = [ 0p 1.20 100p 1.20 1100p 1.20 3100p 1.20 4100p 1.20 6100p 1.20 ]} \
    {alter @vin_b[pwl] = [ 0p 0 100p 0 1100p 1.20 3100p 1.20 4100p 0 6100p 0 ]} \
    {alter @vin_c[pwl] = [ 0p 1.20 100p 1.20 1100p 1.20 3100p 1.20 4100p 1.20 6100p 1.20 ]} \
    {alter @vin_d[pwl] = [ 0p 0 100p 0 1100p 0 3100p 0 4100p 0 6100p 0 ]} \
    {alter @vin_a[pwl] = [ 0p 0 100p 0 1100p 0 3100p 0 4100p 0 6100p 0 ]} \
    {alter @vin_b[pwl] = [ 0p 0 100p 0 1100p 0 3100p 0 4100p 0 6100p 0 ]} \
    {alter @vin_c[pwl] = [ 0p 1.20 100p 1.20 1100p 1.20 3100p 1.20 4100p 1.20 6100p 1.20 ]} \
    {alter @vin_d[pwl] = [ 0p 0 100p 0 1100p 1.20 3100p 1.20 4100p 0 6100p 0 ]}]

test capacitance-deck-2 {an input that is not a port is an error} -body {
    ::pisco::capacitance::deck sg13g2_inv_1 {Y A VDD VSS} {B} {{B 0}} $typical KEY
} -returnCodes error -result {cell sg13g2_inv_1: input B is not a port of the SPICE netlist}

test capacitance-deck-3 {inputs out of port order are an error} -body {
    ::pisco::capacitance::deck sg13g2_nand2_1 {Y A B VDD VSS} {B A} {{A 0}} $typical KEY
} -returnCodes error -match glob -result {cell sg13g2_nand2_1: inputs B A are not in the port order*}

test capacitance-deck-4 {a window on a pin that is not an input is an error} -body {
    ::pisco::capacitance::deck sg13g2_nand2_1 {Y A B VDD VSS} {A B} {{A 0} {Y 1}} $typical KEY
} -returnCodes error -result {cell sg13g2_nand2_1: window Y 1 measures no input or three-state output}

test capacitance-deck-5 {a side state just past the last is an error} -body {
    ::pisco::capacitance::deck sg13g2_nand2_1 {Y A B VDD VSS} {A B} {{A 1} {B 2}} $typical KEY
} -returnCodes error -result {cell sg13g2_nand2_1: window B 2 has no side state of 2}

# SHA-256 of the decks with the model key KEY. They were taken again when the ramp went to 1 ns
# under Gear at a 10 ps maximum step, with a 0.1 ns lead-in and 2 ns settles, and any other
# change of the text must show up here.
test capacitance-deck-unchanged {decks of cells without a three-state output keep their text} -body {
    set hashes {}
    foreach {cell inputs} {sg13g2_nor4_2 {A B C D} sg13g2_buf_8 A} {
        set model [kit_model $cell $inputs]
        set windows [::pisco::capacitance::windows $inputs [dict get $model three_state]]
        set text [::pisco::capacitance::deck $cell [::pisco::capacitance::ports $cell] $inputs $windows \
            $typical KEY [dict get $model three_state]]
        lappend hashes $cell [::pisco::ngspice::hash $text]
    }
    set hashes
} -result {sg13g2_nor4_2 18856b75da9784173604a484b2cb29101cea77479d9f6385c27ad27eeb406ee1 sg13g2_buf_8 4e4374bdeec5429c6a34aa9f037736b18d4215617512ff4a28f991bfddfeac40}

# THREE-STATE OUTPUTS

# Each window of the deck as its ramped source, the link resistance and the TE_B level
proc window_summary {text} {
    set summary {}
    set window {}
    foreach line [split $text \n] {
        if {[regexp {^alter @rlink_z\[resistance\] = (\S+)$} $line -> ohm]} { lappend window link=$ohm }
        if {[regexp {^alter @vin_te_b\[pwl\] = \[ 0p (\S+) } $line -> level]} { lappend window TE_B=$level }
        if {[regexp {^meas tran rise_\d+ integ i\((\S+)\)} $line -> source]} { set window [linsert $window 0 $source] }
        if {$line eq "destroy all"} {
            lappend summary $window
            set window {}
        }
    }
    return $summary
}

test capacitance-three-state-windows {sg13g2_ebufn_2 drives Z at both disabled vectors and no enabled one} -body {
    set windows [::pisco::capacitance::windows {A TE_B} {Z TE_B}]
    set driven [lmap window $windows {
        lassign $window pin state
        if {$pin ne "Z"} continue
        ::pisco::capacitance::side_text {A TE_B} Z $state
    }]
    set text [::pisco::capacitance::deck sg13g2_ebufn_2 [::pisco::capacitance::ports sg13g2_ebufn_2] {A TE_B} \
        $windows $typical KEY {Z TE_B}]
    list $windows $driven [window_summary $text] \
        [lsearch -all -inline -regexp [split $text \n] {^(vin_z|rlink_z|x1) }]
} -result {{{A 0} {A 1} {TE_B 0} {TE_B 1} {Z 1} {Z 3}} {{A=0 TE_B=1} {A=1 TE_B=1}} {{vin_a TE_B=0 link=1e15} {vin_a TE_B=1.20 link=1e15} {vin_te_b TE_B=0 link=1e15} {vin_te_b TE_B=0 link=1e15} {vin_z TE_B=1.20 link=1} {vin_z TE_B=1.20 link=1}} {{vin_z in_z 0 pwl( 0p 0 100p 0 1100p 0 3100p 0 4100p 0 6100p 0 )} {rlink_z in_z out_z 1e15} {x1 out_z in_a in_te_b vdd_pin vss_pin sg13g2_ebufn_2}}}

test capacitance-three-state-enabled {a window that drives Z while its driver is on is an error} -body {
    set messages {}
    foreach window {{Z 0} {Z 2} {Z 4}} {
        catch {::pisco::capacitance::deck sg13g2_ebufn_2 {Z A TE_B VDD VSS} {A TE_B} [list {A 0} $window] \
            $typical KEY {Z TE_B}} message
        lappend messages $message
    }
    join $messages \n
} -result {cell sg13g2_ebufn_2: window Z 0 drives output Z while its driver is on
cell sg13g2_ebufn_2: window Z 2 drives output Z while its driver is on
cell sg13g2_ebufn_2: window Z 4 has no side state of 4}

test capacitance-three-state-pins {a three-state pin that is no output, or no port, or a model without three_state is an error} -body {
    set messages {}
    foreach {outputs three_state} {Z {A TE_B} Z {Y TE_B} {Z Q} {Q TE_B}} {
        set model [dict create name sg13g2_ebufn_2 inputs {A TE_B} outputs $outputs three_state $three_state]
        catch {::pisco::capacitance::measure_models [list $model] $typical 1} message
        lappend messages $message
    }
    catch {::pisco::capacitance::measure_models [list {name sg13g2_ebufn_2 inputs {A TE_B} outputs Z}] $typical 1} message
    lappend messages $message
    join $messages \n
} -result {cell sg13g2_ebufn_2: three-state pin A is not an output of the cell (outputs Z)
cell sg13g2_ebufn_2: three-state pin Y is not an output of the cell (outputs Z)
cell sg13g2_ebufn_2: three-state output Q is not a port of the SPICE netlist
cell model without three_state: name sg13g2_ebufn_2 inputs {A TE_B} outputs Z}

test capacitance-three-state-garbled {a garbled or never true three_state condition is an error} -body {
    set messages {}
    foreach condition {{TE_B &} TE_X (TE_B !!TE_B TE_B| {TE_B + A} {TE_B&!TE_B} {}} {
        set model [dict create name sg13g2_ebufn_2 inputs {A TE_B} outputs Z three_state [list Z $condition]]
        catch {::pisco::capacitance::measure_models [list $model] $typical 1} message
        lappend messages $message
    }
    join $messages \n
} -result {cell sg13g2_ebufn_2: three-state output Z: expression 'TE_B &': '' is not a literal of the inputs A TE_B
cell sg13g2_ebufn_2: three-state output Z: expression 'TE_X': 'TE_X' is not a literal of the inputs A TE_B
cell sg13g2_ebufn_2: three-state output Z: expression '(TE_B': '(TE_B' is not a literal of the inputs A TE_B
cell sg13g2_ebufn_2: three-state output Z: expression '!!TE_B': '!!TE_B' is not a literal of the inputs A TE_B
cell sg13g2_ebufn_2: three-state output Z: expression 'TE_B|' has an empty term
cell sg13g2_ebufn_2: three-state output Z: expression 'TE_B + A': 'TE_B + A' is not a literal of the inputs A TE_B
cell sg13g2_ebufn_2: three-state output Z never floats (three_state 'TE_B&!TE_B')
cell sg13g2_ebufn_2: three-state output Z never floats (three_state '')}

# Y floats at states 24 to 31 (A&B), and the second condition adds state 23
test capacitance-three-state-every-vector {eight and nine disabled vectors are all taken} -body {
    set inputs {A B C D E}
    set results {}
    foreach condition {A&B (A&B)|(A&!B&C&D&E)} {
        set states [lmap window [::pisco::capacitance::windows $inputs [list Y $condition]] {
            if {[lindex $window 0] ne "Y"} continue
            lindex $window 1
        }]
        set again [::pisco::capacitance::disabled_states $inputs Y $condition]
        lappend results $states [expr {$again eq $states}]
    }
    set results
} -result {{24 25 26 27 28 29 30 31} 1 {23 24 25 26 27 28 29 30 31} 1}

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
    return [dict get [lindex [::pisco::ngspice::run [list $job] 2] 0] capacitance]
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
    return [dict create capacitance [expr {($rise + $fall) / 2.0}]]
}

test capacitance-reference-1 {sg13g2_inv_1 agrees with a 10 ps reference run within 2%} -body {
    if {[::pisco::capacitance::ports sg13g2_inv_1] ne {Y A VDD VSS}} {
        error "the reference deck expects ports Y A VDD VSS"
    }
    set module [dict get [::pisco::capacitance::measure {sg13g2_inv_1 A} $typical 2] sg13g2_inv_1 A capacitance]
    set reference [reference_inverter]
    set difference [expr {($module - $reference) / $reference}]
    if {abs($difference) <= 0.02} { return ok }
    format "module %.6f pF, reference %.6f pF, difference %.2f%%" $module $reference [expr {100 * $difference}]
} -result ok

test capacitance-measure-1 {sg13g2_nor4_2 and sg13g2_buf_8 at tt 1.20 V 25 C} -body {
    set faults {}
    set cells {sg13g2_nor4_2 {A B C D} sg13g2_buf_8 {A}}
    set measured [::pisco::capacitance::measure $cells $typical 2]
    if {[dict keys $measured] ne [dict keys $cells]} { lappend faults "cells [dict keys $measured]" }
    dict for {cell inputs} $cells {
        set result [dict get $measured $cell]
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

# Pin B of sg13g2_nor4_2 at each side state in a deck of its own, with the side inputs on
# plain dc sources and a 10 ps step
proc separate_decks {} {
    if {[::pisco::capacitance::ports sg13g2_nor4_2] ne {Y A B C D VDD VSS}} {
        error "the side state deck expects ports Y A B C D VDD VSS"
    }
    set key [::pisco::ngspice::model_key {cornerMOSlv.lib sg13g2_stdcell.spice}]
    set template [read_text [file join $::cases nor4_2_b_side_state.sp]]
    set jobs {}
    foreach a {0 1.2} {
        foreach c {0 1.2} {
            foreach d {0 1.2} {
                set text [string map [list @KEY@ $key @A@ $a @C@ $c @D@ $d] $template]
                lappend jobs [dict create text $text parser side_state_parse]
            }
        }
    }
    set rises {}
    set falls {}
    foreach pair [::pisco::ngspice::run $jobs 2] {
        lassign $pair rise fall
        lappend rises $rise
        lappend falls $fall
    }
    if {[llength $rises] != 8} { error "[llength $rises] of 8 side states ran" }
    return [list [::pisco::capacitance::mean $rises] [::pisco::capacitance::mean $falls]]
}

proc side_state_parse {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(up|down)\s*=\s*(\S+)} $line -> name value]} {
            if {[dict exists $found $name] || ![string is double -strict $value]} {
                error "side state measure $name is not one number: $line"
            }
            dict set found $name $value
        }
    }
    if {[dict size $found] != 2} { error "side state output has [dict size $found] of 2 measures" }
    ::pisco::ngspice::complete $output
    return [list [expr {-[dict get $found up] / 1.2 * 1e12}] [expr {[dict get $found down] / 1.2 * 1e12}]]
}

test capacitance-separate-side-states {sg13g2_nor4_2 B agrees within 1% with a deck per side state} -body {
    set module [dict get [::pisco::capacitance::measure {sg13g2_nor4_2 {A B C D}} $typical 2] sg13g2_nor4_2 B]
    lassign [separate_decks] rise fall
    set reference [dict create rise_capacitance $rise fall_capacitance $fall capacitance [expr {($rise + $fall) / 2.0}]]
    set faults {}
    foreach key {capacitance rise_capacitance fall_capacitance} {
        set difference [expr {([dict get $module $key] - [dict get $reference $key]) / [dict get $reference $key]}]
        if {abs($difference) > 0.01} {
            lappend faults [format "%s module %.6f pF, separate decks %.6f pF, difference %.2f%%" $key \
                [dict get $module $key] [dict get $reference $key] [expr {100 * $difference}]]
        }
    }
    set faults
} -result {}

test capacitance-window-order {every pin of sg13g2_nor4_2 with the windows in reverse order within 0.5%} -body {
    set inputs {A B C D}
    set results {}
    foreach order [list [::pisco::capacitance::windows $inputs] [lreverse [::pisco::capacitance::windows $inputs]]] {
        set job [::pisco::capacitance::job sg13g2_nor4_2 $inputs $typical $order]
        set charges [lindex [::pisco::ngspice::run [list $job] 1] 0]
        lappend results [::pisco::capacitance::summary sg13g2_nor4_2 $inputs $order 1.20 $charges]
    }
    lassign $results forward reverse
    set faults {}
    foreach pin $inputs {
        foreach key {capacitance rise_capacitance fall_capacitance} {
            set one [dict get $forward $pin $key]
            set other [dict get $reverse $pin $key]
            if {abs($one - $other) > 0.005 * $one} {
                lappend faults [format "%s %s forward %.6f pF, reverse %.6f pF" $pin $key $one $other]
            }
        }
    }
    set faults
} -result {}

test capacitance-three-state-inputs {the open link leaves A and TE_B of sg13g2_ebufn_2 as without it, within 0.1%} -body {
    set with [dict get [::pisco::capacitance::measure_models [list [kit_model sg13g2_ebufn_2 {A TE_B} {Z TE_B}]] \
        $typical 3] sg13g2_ebufn_2]
    set without [dict get [::pisco::capacitance::measure {sg13g2_ebufn_2 {A TE_B}} \
        $typical 3] sg13g2_ebufn_2]
    set faults {}
    foreach pin {A TE_B} {
        foreach key {capacitance rise_capacitance fall_capacitance} {
            set one [dict get $with $pin $key]
            set other [dict get $without $pin $key]
            if {abs($one - $other) > 0.001 * $other} {
                lappend faults [format "%s %s with Z %.6f pF, without %.6f pF" $pin $key $one $other]
            }
        }
    }
    list [dict keys $with] [dict keys $without] $faults
} -result {{A TE_B Z} {A TE_B} {}}

test capacitance-three-state-order {sg13g2_ebufn_2 with Z measured first agrees within 0.5%} -body {
    set inputs {A TE_B}
    set results {}
    set windows [::pisco::capacitance::windows $inputs {Z TE_B}]
    foreach order [list $windows [lreverse $windows]] {
        set job [::pisco::capacitance::job sg13g2_ebufn_2 $inputs $typical $order {Z TE_B}]
        set charges [lindex [::pisco::ngspice::run [list $job] 1] 0]
        lappend results [::pisco::capacitance::summary sg13g2_ebufn_2 $inputs $order 1.20 $charges {Z TE_B}]
    }
    lassign $results forward reverse
    set faults {}
    foreach pin {A TE_B Z} {
        foreach key {capacitance rise_capacitance fall_capacitance} {
            set one [dict get $forward $pin $key]
            set other [dict get $reverse $pin $key]
            if {abs($one - $other) > 0.005 * $one} {
                lappend faults [format "%s %s forward %.6f pF, reverse %.6f pF" $pin $key $one $other]
            }
        }
    }
    set faults
} -result {}

# The edges differ by the charge that the stack node between the off driver transistors keeps
# after the falling edge, against its operating point before the rising one. Both levels lie
# within the weak inversion of its transistor, about 0.2 V wide, and the node adds up to 4.9 fF
# (at A=1 the AC runs give 2.4 fF at 0 V and 7.3 fF at 1.20 V). That is 0.8 fF on one edge of
# one of the two side states, 0.4 fF or 8% of the pin figure, so the bound is 10%.
test capacitance-three-state-z {Z of sg13g2_ebufn_2 at tt 1.20 V 25 C is positive, rise and fall within 10%} -body {
    set values [dict get [::pisco::capacitance::measure_models [list [kit_model sg13g2_ebufn_2 {A TE_B} {Z TE_B}]] \
        $typical 3] sg13g2_ebufn_2 Z]
    dict with values {
        set faults {}
        if {!($capacitance > 0 && $rise_capacitance > 0 && $fall_capacitance > 0)} { lappend faults "not positive: $values" }
        if {abs($rise_capacitance - $fall_capacitance) > 0.10 * $capacitance} { lappend faults "edges apart: $values" }
        if {![close_to $capacitance [expr {($rise_capacitance + $fall_capacitance) / 2.0}]]} { lappend faults "mean: $values" }
    }
    set faults
} -result {}

# Small-signal capacitance of Z at 25 biases from 0 to 1.20 V, one deck for each level of A.
# The mean of C(V) over the swing, by the trapezoidal rule, is charge over swing. The
# frequency 159.155 MHz is 1/(2 pi 1 ns), the rate of the transient ramp.
proc z_small_signal {{frequency 159.155e6}} {
    if {[::pisco::capacitance::ports sg13g2_ebufn_2] ne {Z A TE_B VDD VSS}} {
        error "the small-signal deck expects ports Z A TE_B VDD VSS"
    }
    set key [::pisco::ngspice::model_key {cornerMOSlv.lib sg13g2_stdcell.spice}]
    set template [read_text [file join $::cases ebufn_2_z_ac.sp]]
    set biases {}
    for {set index 0} {$index <= 24} {incr index} { lappend biases [format %.2f [expr {$index * 0.05}]] }
    set jobs {}
    foreach level {0 1.2} {
        set text [string map [list @KEY@ $key @A@ $level @BIASES@ $biases @FREQ@ $frequency] $template]
        lappend jobs [dict create text $text parser [list z_small_signal_parse $biases]]
    }
    return [lmap result [::pisco::ngspice::run $jobs 2] {dict get $result capacitance}]
}

proc z_small_signal_parse {biases output} {
    set values {}
    foreach line [split $output \n] {
        if {![regexp {^point\s+(\S+)\s+(\S+)\s*$} $line -> bias value]} continue
        if {[llength $values] == [llength $biases] || $bias ne [lindex $biases [llength $values]]} {
            error "small-signal point at $bias out of order"
        }
        if {![string is double -strict $value] || $value <= 0} { error "small-signal point $line is no capacitance" }
        lappend values $value
    }
    if {[llength $values] != [llength $biases]} { error "[llength $values] of [llength $biases] small-signal points" }
    ::pisco::ngspice::complete $output
    set sum [expr {([lindex $values 0] + [lindex $values end]) / 2.0}]
    foreach value [lrange $values 1 end-1] { set sum [expr {$sum + $value}] }
    return [dict create capacitance [expr {$sum / ([llength $values] - 1) * 1e12}]]
}

# The methods differ only in the stack node between the off driver transistors, which C(V)
# takes in where its transistor leaves weak inversion (at A=1 from 2.4 fF at 0 V to 7.3 fF at
# 1.20 V). Where that happens depends on the rate, and the ramp has no single frequency. The
# bound of 8% for each state came from the spread of the AC figure over a decade either side
# of the ramp rate (capacitance-three-state-ac-rate), which was 7% with the 10 ns ramp. With
# the 1 ns ramp that spread is 7.0% at A=0 and 8.1% at A=1, so the rate case fails, and the
# bound is kept. It still tells the two states apart (4.4 and 5.2 fF). With 2 ns settles the
# transient gave 4.497 fF against 4.390 fF at A=0 and 5.498 against 5.165 fF at A=1.
test capacitance-three-state-ac {Z of sg13g2_ebufn_2 at each disabled state against small-signal runs within 8%} -body {
    set windows [::pisco::capacitance::windows {A TE_B} {Z TE_B}]
    set job [::pisco::capacitance::job sg13g2_ebufn_2 {A TE_B} $typical $windows {Z TE_B}]
    set charges [lindex [::pisco::ngspice::run [list $job] 1] 0]
    set transient {}
    foreach state {1 3} {
        set index [lsearch -exact $windows [list Z $state]]
        set rise [expr {[dict get $charges rise_$index] / 1.20 * 1e12}]
        set fall [expr {-[dict get $charges fall_$index] / 1.20 * 1e12}]
        lappend transient [expr {($rise + $fall) / 2.0}]
    }
    set faults {}
    foreach level {0 1} one $transient other [z_small_signal] {
        set difference [expr {($one - $other) / $other}]
        if {abs($difference) > 0.08} {
            lappend faults [format "A=%d transient %.6f pF, small-signal %.6f pF, difference %.2f%%" \
                $level $one $other [expr {100 * $difference}]]
        }
    }
    set faults
} -result {}

test capacitance-three-state-ac-rate {the small-signal figures of Z move by less than 8% from 10 MHz to 1 GHz} -body {
    set faults {}
    foreach level {0 1} slow [z_small_signal 10e6] fast [z_small_signal 1e9] middle [z_small_signal] {
        if {abs($slow - $fast) > 0.08 * $middle} {
            lappend faults [format "A=%d 10 MHz %.6f pF, 1 GHz %.6f pF" $level $slow $fast]
        }
    }
    set faults
} -result {}

# SECOND SIMULATION

# Deck of one window from window_1ps.sp. The side levels are worked out here, with the
# first side input in the most significant bit, and a three-state output takes its state
# over every input.
proc second_deck {cell ports inputs pin state} {
    set others [expr {$pin in $inputs ? [lsearch -all -inline -not -exact $inputs $pin] : $inputs}]
    set sides {}
    set bit [llength $others]
    foreach name $others {
        incr bit -1
        lappend sides "vside_[string tolower $name] [string tolower $name] 0 dc [expr {($state >> $bit) & 1 ? 1.2 : 0}]"
    }
    set nodes [lmap port $ports {
        switch -- $port { VDD { set port vdd } VSS { set port 0 } default { string tolower $port } }
    }]
    set key [::pisco::ngspice::model_key {cornerMOSlv.lib sg13g2_stdcell.spice}]
    return [string map [list @KEY@ $key @PIN@ [string tolower $pin] @SIDES@ [join $sides \n] \
        @NODES@ [join $nodes] @CELL@ $cell] [read_text [file join $::cases window_1ps.sp]]]
}

# Charges drawn from the pin's source over each edge (C)
proc second_parse {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(up|down)\s*=\s*(\S+)} $line -> name value]} {
            if {[dict exists $found $name] || ![string is double -strict $value]} {
                error "second simulation measure $name is not one number: $line"
            }
            dict set found $name $value
        }
    }
    if {[dict size $found] != 2} { error "second simulation output has [dict size $found] of 2 measures" }
    ::pisco::ngspice::complete $output
    return [dict create rise [expr {-[dict get $found up]}] fall [expr {-[dict get $found down]}]]
}

# Module and second charges of each window, as rows of cell, pin, state, edge, module charge
# and second charge
proc second_compare {cases} {
    set module_jobs {}
    set second_jobs {}
    set plan {}
    foreach {cell ports inputs three_state pin states} $cases {
        if {[::pisco::capacitance::ports $cell] ne $ports} {
            error "the second simulation of $cell expects ports $ports"
        }
        set windows [lmap state $states {list $pin $state}]
        lappend module_jobs [::pisco::capacitance::job $cell $inputs $::typical $windows $three_state]
        foreach state $states {
            lappend second_jobs [dict create text [second_deck $cell $ports $inputs $pin $state] parser second_parse]
        }
        lappend plan $cell $pin $states
    }
    set module [::pisco::ngspice::run $module_jobs 2]
    set second [::pisco::ngspice::run $second_jobs 2]
    set rows {}
    set next 0
    foreach {cell pin states} $plan charges $module {
        set index 0
        foreach state $states {
            set reference [lindex $second $next]
            foreach edge {rise fall} {
                lappend rows [list $cell $pin $state $edge [dict get $charges ${edge}_$index] [dict get $reference $edge]]
            }
            incr index
            incr next
        }
    }
    return $rows
}

test capacitance-second-parse {a second simulation output with a measure missing, garbled or cut off is an error} -body {
    set good "up                  =  -4.49980e-15 from=  1.00000e-09 to=  6.00000e-09\ndown                =  4.49870e-15 from=  6.00000e-09 to=  1.10000e-08\nngspice-45 done\n"
    set messages [list [second_parse $good]]
    foreach output [list [string map {"down " "downx "} $good] \
        [string map {4.49870e-15 4.49x70e-15} $good] [string map {"ngspice-45 done" ""} $good]] {
        catch {second_parse $output} message
        lappend messages $message
    }
    join $messages \n
} -result {rise 4.4998e-15 fall -4.4987e-15
second simulation output has 1 of 2 measures
second simulation measure down is not one number: down                =  4.49x70e-15 from=  6.00000e-09 to=  1.10000e-08
output does not end with ngspice's closing line (cut off)}

# sg13g2_a221oi_1 C1 and sg13g2_mux4_1 S0 take their first and last side states only, to keep
# the 1 ps runs short, and the other pins take every side state. Over every side state of these
# pins the worst of 128 edges was 0.10% (Z of sg13g2_ebufn_2 at A=1, falling edge) and the rest
# were within 0.08%, so the bound is 0.2%. Charges keep their signs, so a swapped edge is 200%
# off, and the two pins of sg13g2_nand2_1 differ by 7%.
set second_cases {
    sg13g2_a221oi_1 {Y A1 A2 B1 B2 C1 VDD VSS} {A1 A2 B1 B2 C1} {} C1 {0 15}
    sg13g2_mux4_1 {X A0 A1 A2 A3 S0 S1 VDD VSS} {A0 A1 A2 A3 S0 S1} {} S0 {0 31}
    sg13g2_xnor2_1 {Y A B VDD VSS} {A B} {} B {0 1}
    sg13g2_nor4_2 {Y A B C D VDD VSS} {A B C D} {} B {0 1 2 3 4 5 6 7}
    sg13g2_ebufn_2 {Z A TE_B VDD VSS} {A TE_B} {Z TE_B} Z {1 3}
    sg13g2_buf_8 {X A VDD VSS} A {} A 0
    sg13g2_inv_1 {Y A VDD VSS} A {} A 0
    sg13g2_nand2_1 {Y A B VDD VSS} {A B} {} B {0 1}
}

test capacitance-second-simulation {one pin of each cell against decks of its own at a 1 ps step within 0.2%, edge by edge} -body {
    set rows [second_compare $second_cases]
    set faults {}
    foreach row $rows {
        lassign $row cell pin state edge module second
        if {abs($module - $second) > 0.002 * abs($second)} {
            lappend faults [format "%s %s state %d %s: module %.6e C, 1 ps %.6e C" $cell $pin $state $edge $module $second]
        }
    }
    list [llength $rows] $faults
} -result {40 {}}

# The same deck under ngspice's default trapezoidal rule must give other charges, or the
# method on the .option line was not read. Pin A read 3.74983 fF under Gear and 3.75073 fF
# under the trapezoidal rule.
test capacitance-gear-in-effect {the deck of sg13g2_inv_1 without method=gear gives other charges, within 0.1%} -body {
    set job [::pisco::capacitance::job sg13g2_inv_1 A $typical {{A 0}}]
    set trap [dict replace $job text [string map {" method=gear" ""} [dict get $job text]]]
    lassign [::pisco::ngspice::run [list $job $trap] 2] gear other
    set apart 0
    set close 1
    foreach name {rise_0 fall_0} {
        set one [dict get $gear $name]
        set two [dict get $other $name]
        if {abs($one - $two) > 1e-5 * abs($two)} { set apart 1 }
        if {abs($one - $two) > 1e-3 * abs($two)} { set close 0 }
    }
    list [expr {[dict get $job text] ne [dict get $trap text]}] $apart $close
} -result {1 1 1}

# STORED RESULTS

define_corner typ_1p20V_25C -process tt -vdd 1.20 -temp 25
define_corner fast_1p65V_m40C -process ff -vdd 1.65 -temp -40

test capacitance-stored-none {a cell never measured names its cell and corner} -body {
    ::pisco::capacitance::stored typ_1p20V_25C sg13g2_nand2_1
} -returnCodes error -result {no capacitance of cell sg13g2_nand2_1 at corner typ_1p20V_25C (run char_capacitance first)}

test capacitance-char-no-cell {char_capacitance without a cell is an error} -body {
    char_capacitance -jobs 2
} -returnCodes error -result {char_capacitance: no cell defined}

define_cell sg13g2_inv_1
define_cell sg13g2_nand2_1

test capacitance-char-options {unknown options, corners and worker counts are refused} -body {
    set messages {}
    foreach arguments {{-cell sg13g2_inv_1} {-jobs 0} {-jobs two} {-corner nocorner -jobs 2} {-corner {} -jobs 2}} {
        catch {char_capacitance {*}$arguments} message
        lappend messages [lindex [split $message \n] 0]
    }
    join $messages \n
} -result {char_capacitance: unknown option -cell
char_capacitance: -jobs needs a positive integer up to 1024, got '0'
char_capacitance: -jobs needs a positive integer up to 1024, got 'two'
corner nocorner is not defined
char_capacitance: -corner needs a list of one or more, got ''}

test capacitance-char-failed-run {a failed run at one corner keeps nothing of any corner} -setup {
    rename ::pisco::ngspice::run ::pisco::ngspice::real_run
    set ::calls 0
    proc ::pisco::ngspice::run {jobs workers label} {
        incr ::calls
        set results [real_run $jobs $workers $label]
        foreach job $jobs {
            if {[string match "*mos_ff*" [dict get $job text]]} { error "planted failure of a mos_ff deck" }
        }
        return $results
    }
} -body {
    set message [list [catch {char_capacitance -jobs 2} failure] $failure $::calls]
    lappend message [catch {::pisco::capacitance::stored fast_1p65V_m40C sg13g2_inv_1}] \
        [catch {::pisco::capacitance::stored typ_1p20V_25C sg13g2_inv_1}]
} -cleanup {
    rename ::pisco::ngspice::run {}
    rename ::pisco::ngspice::real_run ::pisco::ngspice::run
} -result {1 {planted failure of a mos_ff deck} 1 1 1}

test capacitance-char-every-corner {every cell at every defined corner, as measured alone} -body {
    set count [char_capacitance -jobs 2]
    set faults {}
    foreach name {typ_1p20V_25C fast_1p65V_m40C} {
        set measured [::pisco::capacitance::measure {sg13g2_inv_1 A sg13g2_nand2_1 {A B}} [::pisco::corner $name] 2]
        dict for {cell pins} $measured {
            if {[::pisco::capacitance::stored $name $cell] ne $pins} { lappend faults "$name $cell" }
        }
    }
    set typical_a [dict get [::pisco::capacitance::stored typ_1p20V_25C sg13g2_inv_1] A capacitance]
    set fast_a [dict get [::pisco::capacitance::stored fast_1p65V_m40C sg13g2_inv_1] A capacitance]
    list $count $faults [expr {$typical_a != $fast_a}]
} -result {4 {} 1}

test capacitance-char-one-corner {-corner measures the named corner only} -body {
    define_corner typ_1p20V_125C -process tt -vdd 1.20 -temp 125
    set count [char_capacitance -corner typ_1p20V_125C -jobs 2]
    list $count [catch {::pisco::capacitance::stored typ_1p20V_125C sg13g2_nand2_1}]
} -cleanup {
    dict unset ::pisco::corners typ_1p20V_125C
} -result {2 0}

test capacitance-stored-corner-changed {a corner cannot be redefined under its measurements} -body {
    set before [::pisco::capacitance::stored fast_1p65V_m40C sg13g2_inv_1]
    set code [catch {define_corner fast_1p65V_m40C -process ff -vdd 1.60 -temp -40} message]
    list $code [string match {define_corner: corner fast_1p65V_m40C is defined already*} $message] \
        [expr {[::pisco::capacitance::stored fast_1p65V_m40C sg13g2_inv_1] eq $before}] \
        [dict get [::pisco::corner fast_1p65V_m40C] vdd]
} -result {1 1 1 1.65}

test capacitance-char-three-state {char_capacitance stores Z of sg13g2_ebufn_2 next to its inputs, as measured alone} -body {
    define_cell sg13g2_ebufn_2
    set count [char_capacitance -corner typ_1p20V_25C -jobs 3]
    set stored [::pisco::capacitance::stored typ_1p20V_25C sg13g2_ebufn_2]
    set alone [::pisco::capacitance::measure_models [list [kit_model sg13g2_ebufn_2 {A TE_B} {Z TE_B}]] \
        [::pisco::corner typ_1p20V_25C] 3]
    list $count [dict get [::pisco::cell_model sg13g2_ebufn_2] three_state] [dict keys $stored] \
        [expr {$stored eq [dict get $alone sg13g2_ebufn_2]}]
} -cleanup {
    dict unset ::pisco::cells sg13g2_ebufn_2
} -result {3 {Z TE_B} {A TE_B Z} 1}

cleanupTests
