namespace eval ::pisco::capacitance {
    variable netlists {}        ;# SPICE netlist path -> parsed cells

    # Times in ps. At a 0.1 ns step the unloaded output rings under trapezoidal integration,
    # and integ applies Simpson's rule on equal steps, which does not cancel the ringing. The
    # ramp is 10 ns to spread the output edge over many steps. With it, inv_1, buf_8, nand3_1
    # and nor4_2 at tt 1.2 V 25 C, ff 1.65 V -40 C and ss 1.08 V 125 C came within 0.6% of
    # runs at a 10 ps step, against 9% for inv_1 with a 0.5 ns ramp. Settles of 1, 2 and 4 ns
    # gave the same capacitances within 1%.
    variable step_ps 100
    variable ramp_ps 10000
    variable settle_ps 2000

    variable full_inputs 4      ;# wider cells take a sample of side states
    variable sample_size 8
    variable seed 12345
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
# input in the most significant bit. Wider cells draw their sample with a generator of their
# own, which leaves the seed of rand() alone.
proc ::pisco::capacitance::side_states {inputs} {
    variable full_inputs
    variable sample_size
    variable seed
    set width [expr {[llength $inputs] - 1}]
    set total [expr {1 << $width}]
    if {[llength $inputs] <= $full_inputs} {
        set states {}
        for {set state 0} {$state < $total} {incr state} { lappend states $state }
        return $states
    }
    set x $seed
    set states {}
    while {[llength $states] < $sample_size} {
        set x [expr {(1664525 * $x + 1013904223) % 4294967296}]
        set state [expr {($x >> 16) % $total}]
        if {$state ni $states} { lappend states $state }
    }
    return [lsort -integer $states]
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

# Pin and side state of each window, in deck order
proc ::pisco::capacitance::windows {inputs} {
    set windows {}
    foreach pin $inputs {
        foreach state [side_states $inputs] {
            lappend windows [list $pin $state]
        }
    }
    return $windows
}

# Measure name -> rise or fall
proc ::pisco::capacitance::edges {inputs} {
    set edges {}
    set count [llength [windows $inputs]]
    for {set index 0} {$index < $count} {incr index} {
        dict set edges rise_$index rise
        dict set edges fall_$index fall
    }
    return $edges
}

# DECK

proc ::pisco::capacitance::check_inputs {cell ports inputs} {
    if {![llength $inputs]} { error "cell $cell: no input to measure" }
    foreach rail {VDD VSS} {
        if {$rail in $inputs} { error "cell $cell: supply $rail is given as an input" }
    }
    set positions [lmap pin $inputs {lsearch -exact $ports $pin}]
    if {$positions ne [lsort -integer $positions]} {
        error "cell $cell: inputs $inputs are not in the port order $ports"
    }
}

proc ::pisco::capacitance::deck {cell ports inputs corner key} {
    variable step_ps
    variable ramp_ps
    variable settle_ps
    set nodes [::pisco::ngspice::cell_nodes $cell $ports $inputs]
    check_inputs $cell $ports $inputs
    set vdd [dict get $corner vdd]

    # each window sets the side inputs, then raises and lowers the measured pin
    set phase [expr {$ramp_ps + $settle_ps}]
    set points {}
    foreach pin $inputs {
        dict set points $pin [list 0 0]
    }
    set measures {}
    set start 0
    set index 0
    foreach window [windows $inputs] {
        lassign $window measured state
        set levels [side_levels $inputs $measured $state]
        set rise [expr {$start + $phase}]
        set fall [expr {$rise + $phase}]
        set end [expr {$fall + $phase}]
        foreach pin $inputs {
            if {$pin eq $measured} {
                set low 0
                set high $vdd
            } else {
                set low [expr {[dict get $levels $pin] ? $vdd : 0}]
                set high $low
            }
            set track [dict get $points $pin]
            if {$start > 0} { lappend track ${start}p [lindex $track end] }
            lappend track [expr {$start + $ramp_ps}]p $low ${rise}p $low \
                [expr {$rise + $ramp_ps}]p $high ${fall}p $high [expr {$fall + $ramp_ps}]p $low
            dict set points $pin $track
        }
        set source [::pisco::ngspice::input_source $measured]
        lappend measures "meas tran rise_$index integ i($source) from=${rise}p to=${fall}p"
        lappend measures "meas tran fall_$index integ i($source) from=${fall}p to=${end}p"
        set start $end
        incr index
    }

    set sources {}
    foreach pin $inputs {
        set lines [list "[::pisco::ngspice::input_source $pin] [::pisco::ngspice::input_node $pin] 0 pwl("]
        foreach {time value} [dict get $points $pin] {
            if {[string length [lindex $lines end]] > 72} { lappend lines + }
            lset lines end "[lindex $lines end] $time $value"
        }
        lset lines end "[lindex $lines end] )"
        lappend sources [join $lines \n]
    }
    return [string map [list @KEY@ $key @PROCESS@ [dict get $corner process] @VDD@ $vdd \
        @SOURCES@ [join $sources \n] @PORTS@ [join $nodes] @CELL@ $cell \
        @TEMP@ [dict get $corner temp] @STEP@ ${step_ps}p @STOP@ ${start}p \
        @MEASURES@ [join $measures \n]] [::pisco::ngspice::template capacitance]]
}

# OUTPUT

# Charge drawn from the source over each edge (C), which is -integ because i(v) flows from
# + to - inside the source. A rising edge draws charge and a falling edge returns it.
proc ::pisco::capacitance::parse {edges output} {
    set charges {}
    foreach line [split $output \n] {
        if {![regexp {^\s*((?:rise|fall)_\d+)\s*=\s*(\S*)} $line -> name value]} continue
        if {![dict exists $edges $name]} { error "output has measure $name that the deck did not ask for" }
        if {[dict exists $charges $name]} { error "measure $name appears twice" }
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
    ::pisco::ngspice::complete $output
    return $charges
}

# MEASUREMENT

# Per pin means in pF, from the charges of parse
proc ::pisco::capacitance::summary {cell inputs vdd charges} {
    set values {}
    set index 0
    foreach window [windows $inputs] {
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
    foreach pin $inputs {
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

proc ::pisco::capacitance::measure {cell inputs corner jobs} {
    set ports [ports $cell]
    set key [::pisco::ngspice::model_key {cornerMOSlv.lib sg13g2_stdcell.spice}]
    set text [deck $cell $ports $inputs $corner $key]
    set job [dict create text $text parser [list ::pisco::capacitance::parse [edges $inputs]]]
    set charges [lindex [::pisco::ngspice::run [list $job] $jobs write_liberty] 0]
    return [summary $cell $inputs [dict get $corner vdd] $charges]
}
