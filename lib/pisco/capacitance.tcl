namespace eval ::pisco::capacitance {
    variable netlists {}        ;# SPICE netlist path -> parsed cells
    variable results {}         ;# corner -> cell -> pin -> capacitance, rise and fall (pF)

    # Times in ps. Each edge ramps over 1 ns, and the transient integrates with Gear at a
    # 10 ps maximum step. Over a 10 ns ramp the floating node between the off PMOS devices of
    # sg13g2_xnor2_1 leaks while the pin moves, and pin B read 2.9% low. The step must stay
    # fine, because at 0.1 ns a 0.5 ns ramp put sg13g2_inv_1 9% high under Gear and 10% high
    # under the trapezoidal rule.
    #
    # Lead-ins of 0.1 and 1 ns and settles of 2, 3, 4 and 8 ns were run on sg13g2_xnor2_1 B,
    # sg13g2_a221oi_1 C1, sg13g2_mux4_1 S0, sg13g2_ebufn_2 Z and sg13g2_inv_1 A at tt, 1.20 V,
    # 25 C. The lead-in moved no pin by more than 0.06%. After 2 ns settles the inputs came
    # within 0.14% of 8 ns (S0 the most), and 3 ns settles gained 0.02% for a quarter more
    # time. Z does not settle at all. The stack node of its off driver charges in weak
    # inversion, and Z rose by about 0.6% with each doubling of the settle up to 16 ns, so it
    # reads 1.2% below an 8 ns settle.
    variable step_ps 10
    variable ramp_ps 1000
    variable lead_ps 100
    variable settle_ps 2000

    # A three-state output is driven through a link resistor, which is opened so that the
    # output is unloaded while an input is measured. At 1 ohm the link drops about 1 uV at the
    # ramp current, and at 1e15 ohm it conducts no more than gmin.
    variable link_on_ohm 1
    variable link_off_ohm 1e15
}

proc ::pisco::capacitance::ports {cell} {
    variable netlists
    set path [dict get [::pisco::kit] spice]
    if {![dict exists $netlists $path]} {
        dict set netlists $path [::pisco::netlist::read $path]
    }
    if {![dict exists $netlists $path $cell]} { error "cell $cell is not in $path" }
    return [dict get $netlists $path $cell ports]
}

# SIDE STATES

# States of the other inputs while one pin is measured, as integers with the first side
# input in the most significant bit
proc ::pisco::capacitance::side_states {inputs} {
    set states {}
    for {set state 0} {$state < (1 << ([llength $inputs] - 1))} {incr state} { lappend states $state }
    return $states
}

# Input vectors, as integers over every input, at which a three-state output floats
proc ::pisco::capacitance::disabled_states {inputs output condition} {
    set count [llength $inputs]
    set states {}
    for {set state 0} {$state < (1 << $count)} {incr state} {
        set vector [::pisco::logic::vector $state $count]
        if {[catch {::pisco::logic::holds $condition $inputs $vector} floats]} {
            error "three-state output $output: $floats"
        }
        if {$floats} { lappend states $state }
    }
    if {![llength $states]} {
        error "three-state output $output never floats (three_state '$condition')"
    }
    return $states
}

proc ::pisco::capacitance::side_inputs {inputs pin} {
    return [lsearch -all -inline -not -exact $inputs $pin]
}

proc ::pisco::capacitance::side_levels {inputs pin state} {
    set side [side_inputs $inputs $pin]
    set levels {}
    set bit [llength $side]
    foreach name $side {
        incr bit -1
        dict set levels $name [expr {($state >> $bit) & 1}]
    }
    return $levels
}

proc ::pisco::capacitance::side_text {inputs pin state} {
    set words {}
    dict for {name level} [side_levels $inputs $pin $state] {
        lappend words $name=$level
    }
    if {![llength $words]} { return none }
    return [join $words]
}


# Pin and side state of each window, in deck order. A three-state output follows the inputs,
# and its side state is a disabled vector over every input.
proc ::pisco::capacitance::windows {inputs {three_state {}}} {
    set windows {}
    foreach pin $inputs {
        foreach state [side_states $inputs] {
            lappend windows [list $pin $state]
        }
    }
    dict for {output condition} $three_state {
        foreach state [disabled_states $inputs $output $condition] {
            lappend windows [list $output $state]
        }
    }
    return $windows
}

# Measure name -> rise or fall
proc ::pisco::capacitance::edges {windows} {
    set edges {}
    for {set index 0} {$index < [llength $windows]} {incr index} {
        dict set edges rise_$index rise
        dict set edges fall_$index fall
    }
    return $edges
}

# DECK

proc ::pisco::capacitance::check_inputs {cell ports inputs windows {three_state {}}} {
    if {![llength $inputs]} { error "cell $cell: no input to measure" }
    foreach rail {VDD VSS} {
        if {$rail in $inputs} { error "cell $cell: supply $rail is given as an input" }
    }
    set positions [lmap pin $inputs {lsearch -exact $ports $pin}]
    if {$positions ne [lsort -integer $positions]} {
        error "cell $cell: inputs $inputs are not in the port order $ports"
    }
    foreach output [dict keys $three_state] {
        if {$output ni $ports} { error "cell $cell: three-state output $output is not a port of the SPICE netlist" }
        if {$output in $inputs || $output in {VDD VSS}} {
            error "cell $cell: three-state output $output is an input or a supply"
        }
    }
    set count [llength $inputs]
    foreach window $windows {
        lassign $window pin state
        if {$pin in $inputs} {
            set total [expr {1 << ($count - 1)}]
        } elseif {[dict exists $three_state $pin]} {
            set total [expr {1 << $count}]
        } else {
            error "cell $cell: window $window measures no input or three-state output"
        }
        if {![string is integer -strict $state] || $state < 0 || $state >= $total} {
            error "cell $cell: window $window has no side state of $total"
        }
        if {[dict exists $three_state $pin] &&
            ![::pisco::logic::holds [dict get $three_state $pin] $inputs [::pisco::logic::vector $state $count]]} {
            error "cell $cell: window $window drives output $pin while its driver is on"
        }
    }
}

proc ::pisco::capacitance::link {output} {
    return rlink_[string tolower $output]
}

proc ::pisco::capacitance::deck {cell ports inputs windows corner key {three_state {}}} {
    variable step_ps
    variable ramp_ps
    variable lead_ps
    variable settle_ps
    variable link_on_ohm
    variable link_off_ohm
    set nodes [::pisco::ngspice::cell_nodes $cell $ports $inputs]
    check_inputs $cell $ports $inputs $windows $three_state
    set vdd [dict get $corner vdd]
    set outputs [dict keys $three_state]

    # one transient per window: lead-in, rise, settle, fall, settle
    set rise $lead_ps
    set fall [expr {$rise + $ramp_ps + $settle_ps}]
    set stop [expr {$fall + $ramp_ps + $settle_ps}]
    set times [list 0 $rise [expr {$rise + $ramp_ps}] $fall [expr {$fall + $ramp_ps}] $stop]
    set ramp [list 0 0 $vdd $vdd 0 0]

    # placeholders, every window alters them
    set sources {}
    foreach pin $inputs {
        lappend sources "[::pisco::ngspice::input_source $pin] [::pisco::ngspice::input_node $pin] 0 pwl([points $times {0 0 0 0 0 0}] )"
    }
    if {[llength $outputs]} {
        lappend sources "* three-state outputs are linked to their sources by $link_on_ohm ohm in their own windows and $link_off_ohm ohm in the others"
    }
    foreach pin $outputs {
        set node [lindex $nodes [lsearch -exact $ports $pin]]
        lappend sources "[::pisco::ngspice::input_source $pin] [::pisco::ngspice::input_node $pin] 0 pwl([points $times {0 0 0 0 0 0}] )" \
            "[link $pin] [::pisco::ngspice::input_node $pin] $node $link_off_ohm"
    }

    set blocks {}
    set index 0
    foreach window $windows {
        lassign $window measured state
        set levels [side_levels $inputs $measured $state]
        foreach pin $inputs {
            if {$pin eq $measured} {
                set values $ramp
            } else {
                set values [lrepeat 6 [lindex [list 0 $vdd] [dict get $levels $pin]]]
            }
            lappend blocks "alter @[::pisco::ngspice::input_source $pin]\[pwl\] = \[[points $times $values] \]"
        }
        foreach pin $outputs {
            if {$pin eq $measured} {
                lappend blocks "alter @[::pisco::ngspice::input_source $pin]\[pwl\] = \[[points $times $ramp] \]" \
                    "alter @[link $pin]\[resistance\] = $link_on_ohm"
            } else {
                lappend blocks "alter @[::pisco::ngspice::input_source $pin]\[pwl\] = \[[points $times {0 0 0 0 0 0}] \]" \
                    "alter @[link $pin]\[resistance\] = $link_off_ohm"
            }
        }
        set source [::pisco::ngspice::input_source $measured]
        lappend blocks "tran ${step_ps}p ${stop}p 0 ${step_ps}p" \
            "meas tran rise_$index integ i($source) from=${rise}p to=${fall}p" \
            "meas tran fall_$index integ i($source) from=${fall}p to=${stop}p" \
            "destroy all"
        incr index
    }
    return [string map [list @KEY@ $key @PROCESS@ [dict get $corner process] @VDD@ $vdd \
        @SOURCES@ [join $sources \n] @PORTS@ [join $nodes] @CELL@ $cell \
        @TEMP@ [dict get $corner temp] @WINDOWS@ [join $blocks \n]] [::pisco::ngspice::template capacitance]]
}

proc ::pisco::capacitance::points {times values} {
    set text ""
    foreach time $times value $values {
        append text " ${time}p $value"
    }
    return $text
}

# OUTPUT

# Charge drawn from the source over each edge (C), which is -integ because i(v) flows from
# + to - inside the source. A rising edge draws charge and a falling edge returns it. The
# measures of window N must follow the (N+1)th initial transient solution, so that every
# window is known to have started from its own operating point.
proc ::pisco::capacitance::parse {edges output} {
    set charges {}
    set transient -1
    foreach line [split $output \n] {
        if {[string trim $line] eq "Initial Transient Solution"} {
            incr transient
            continue
        }
        if {![regexp {^\s*((?:rise|fall)_(\d+))\s*=\s*(\S*)} $line -> name window value]} continue
        if {![dict exists $edges $name]} { error "output has measure $name that the deck did not ask for" }
        if {[dict exists $charges $name]} { error "measure $name appears twice" }
        if {$window != $transient} { error "measure $name is not in the transient of window $window" }
        if {![string is double -strict $value]} { error "measure $name is not a number: '$value'" }
        set charge [expr {-double($value)}]
        if {[dict get $edges $name] eq "rise" && $charge < 0} {
            error "measure $name: the rising edge returned $charge C to the source"
        }
        if {[dict get $edges $name] eq "fall" && $charge > 0} {
            error "measure $name: the falling edge drew $charge C from the source"
        }
        dict set charges $name $charge
    }
    if {![dict size $charges]} { error "output has no measures" }
    foreach name [dict keys $edges] {
        if {![dict exists $charges $name]} { error "measure $name is missing" }
    }
    set windows [expr {[dict size $edges] / 2}]
    if {$transient + 1 != $windows} { error "output has [expr {$transient + 1}] transients for $windows windows" }
    ::pisco::ngspice::complete $output
    return $charges
}

# MEASUREMENT

# Per pin means in pF, from the charges of parse, the inputs first
proc ::pisco::capacitance::summary {cell inputs windows vdd charges {three_state {}}} {
    set values {}
    set index 0
    foreach window $windows {
        lassign $window pin state
        foreach direction {rise fall} sign {1.0 -1.0} {
            set name ${direction}_$index
            if {![dict exists $charges $name]} { error "cell $cell: no charge $name" }
            set value [expr {$sign * [dict get $charges $name] / $vdd * 1e12}]
            if {$value <= 0} {
                error "cell $cell, pin $pin, side state [side_text $inputs $pin $state], $direction edge: capacitance $value pF is not positive"
            }
            dict lappend values $pin,$direction $value
        }
        incr index
    }
    set result {}
    foreach pin [concat $inputs [dict keys $three_state]] {
        if {![dict exists $values $pin,rise]} { error "cell $cell: no window measures pin $pin" }
        set rise [mean [dict get $values $pin,rise]]
        set fall [mean [dict get $values $pin,fall]]
        dict set result $pin [dict create capacitance [expr {($rise + $fall) / 2.0}] \
            rise_capacitance $rise fall_capacitance $fall]
    }
    return $result
}

proc ::pisco::capacitance::mean {values} {
    return [expr {[::tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Runner job of one cell at one corner, every window in one deck
proc ::pisco::capacitance::job {cell inputs corner windows {three_state {}}} {
    set key [::pisco::ngspice::model_key {cornerMOSlv.lib sg13g2_stdcell.spice}]
    set text [deck $cell [ports $cell] $inputs $windows $corner $key $three_state]
    return [dict create text $text parser [list ::pisco::capacitance::parse [edges $windows]]]
}

# The pins that a model names, and the conditions of its three-state outputs
proc ::pisco::capacitance::check_model {model} {
    foreach key {name inputs outputs three_state} {
        if {![dict exists $model $key]} { error "cell model without $key: $model" }
    }
    set cell [dict get $model name]
    set outputs [dict get $model outputs]
    dict for {output condition} [dict get $model three_state] {
        if {$output ni $outputs} {
            error "cell $cell: three-state pin $output is not an output of the cell (outputs $outputs)"
        }
        if {[catch {disabled_states [dict get $model inputs] $output $condition} message]} {
            error "cell $cell: $message"
        }
    }
}

# Per pin capacitance of several cells without three-state outputs at one corner. cells is
# a dict of cell -> inputs.
proc ::pisco::capacitance::measure {cells corner jobs} {
    set models {}
    dict for {cell inputs} $cells {
        lappend models [dict create name $cell inputs $inputs outputs {} three_state {}]
    }
    return [measure_models $models $corner $jobs]
}

# Per pin capacitance of several cell models at one corner, run as one batch
proc ::pisco::capacitance::measure_models {models corner jobs} {
    return [dict get [measure_corners $models [dict create only $corner] $jobs] only]
}

# Per pin capacitance of several cell models at several corners, every deck in one batch, so
# that the long sg13g2_mux4_1 runs of all corners share the workers. corners is a dict of
# name -> corner, and the result a dict of name -> cell -> pin -> figures.
proc ::pisco::capacitance::measure_corners {models corners jobs} {
    foreach model $models {
        check_model $model
    }
    set batch {}
    foreach model $models {
        set inputs [dict get $model inputs]
        set three_state [dict get $model three_state]
        dict for {name corner} $corners {
            lappend batch [job [dict get $model name] $inputs $corner [windows $inputs $three_state] $three_state]
        }
    }
    set charges [::pisco::ngspice::run $batch $jobs char_capacitance]
    set measured {}
    set index 0
    foreach model $models {
        set cell [dict get $model name]
        set inputs [dict get $model inputs]
        set three_state [dict get $model three_state]
        dict for {name corner} $corners {
            dict set measured $name $cell [summary $cell $inputs [windows $inputs $three_state] \
                [dict get $corner vdd] [lindex $charges $index] $three_state]
            incr index
        }
    }
    return $measured
}

# STORED RESULTS

# Every input and three-state output of every model at each named corner, all in one batch of
# runs. Nothing is kept unless every run succeeds.
proc ::pisco::capacitance::characterise {corner_names models jobs} {
    variable results
    if {![llength $corner_names]} { error "char_capacitance: no corner defined or given" }
    if {![llength $models]} { error "char_capacitance: no cell defined" }
    set corner_names [lsort -unique $corner_names]
    set cells [lsort -unique [lmap model $models {dict get $model name}]]

    set corners {}
    foreach name $corner_names {
        dict set corners $name [::pisco::corner $name]
    }
    dict for {name values} [measure_corners $models $corners $jobs] {
        dict set results $name $values
    }
    return [expr {[llength $corner_names] * [llength $cells]}]
}

# Measured pins of one cell at one corner
proc ::pisco::capacitance::stored {corner_name cell} {
    variable results
    if {![dict exists $results $corner_name $cell]} {
        error "no capacitance of cell $cell at corner $corner_name (run char_capacitance first)"
    }
    return [dict get $results $corner_name $cell]
}
