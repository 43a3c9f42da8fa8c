namespace eval ::pisco::capacitance {
    variable template {}
    variable netlists {}        ;# SPICE netlist path -> parsed cells
    variable step_ps 100
    variable ramp_ps 500
    variable settle_ps 2000
    variable full_inputs 4      ;# wider cells take a sample of side states
    variable sample_size 8
    variable seed 20250101
}

proc ::pisco::capacitance::template {} {
    variable template
    if {$template eq ""} {
        set channel [open [file join $::pisco::home templates capacitance.sp] r]
        set template [read $channel]
        close $channel
    }
    return $template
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

# States of the other inputs while one pin is measured, as integers whose most significant
# bit is the first side input. Every state up to the full width, a fixed draw above it. The
# draw uses its own linear congruential generator, so rand() and its global seed stay untouched.
proc ::pisco::capacitance::side_states {count} {
    variable full_inputs
    variable sample_size
    variable seed
    set total [expr {1 << $count}]
    if {$count < $full_inputs || $total <= $sample_size} {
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

proc ::pisco::capacitance::side_text {inputs pin state} {
    set side [side_inputs $inputs $pin]
    set words {}
    set bit [llength $side]
    foreach name $side {
        incr bit -1
        lappend words $name=[expr {($state >> $bit) & 1}]
    }
    if {![llength $words]} { return "no side inputs" }
    return [join $words]
}

# One window per pin and side state, in the order the deck steps through them
proc ::pisco::capacitance::windows {inputs} {
    set windows {}
    foreach pin $inputs {
        foreach state [side_states [expr {[llength $inputs] - 1}]] {
            lappend windows [list $pin $state]
        }
    }
    return $windows
}

# Measure name -> rise or fall
proc ::pisco::capacitance::edges {inputs} {
    set edges {}
    for {set index 0} {$index < [llength [windows $inputs]]} {incr index} {
        dict set edges rise_$index rise
        dict set edges fall_$index fall
    }
    return $edges
}

# DECK

proc ::pisco::capacitance::source_name {pin} {
    return vin_[string tolower $pin]
}

proc ::pisco::capacitance::deck {cell ports inputs corner key} {
    variable step_ps
    variable ramp_ps
    variable settle_ps
    foreach pin $inputs {
        if {$pin ni $ports} { error "cell $cell: input $pin is not a port of the SPICE netlist" }
    }
    foreach rail {VDD VSS} {
        if {$rail ni $ports} { error "cell $cell: no $rail port in the SPICE netlist" }
    }
    if {![llength $inputs]} { error "cell $cell: no input to measure" }
    set vdd [dict get $corner vdd]
    set nodes {}
    foreach port $ports {
        switch -- $port {
            VDD { lappend nodes vdd_pin }
            VSS { lappend nodes vss_pin }
            default {
                if {$port in $inputs} {
                    lappend nodes in_[string tolower $port]
                } else {
                    lappend nodes out_[string tolower $port]
                }
            }
        }
    }

    # one window: set the side inputs, rise, fall, each followed by a settle
    set phase [expr {$ramp_ps + $settle_ps}]
    set window [expr {3 * $phase}]
    set points {}
    foreach pin $inputs {
        dict set points $pin [list 0 0]
    }
    set measures {}
    set index 0
    foreach entry [windows $inputs] {
        lassign $entry measured state
        set start [expr {$index * $window}]
        set rise [expr {$start + $phase}]
        set fall [expr {$rise + $phase}]
        set side [side_inputs $inputs $measured]
        foreach pin $inputs {
            set previous [lindex [dict get $points $pin] end]
            if {$pin eq $measured} {
                set level 0
                set high $vdd
            } else {
                set bit [expr {[llength $side] - 1 - [lsearch -exact $side $pin]}]
                set level [expr {($state >> $bit) & 1 ? $vdd : 0}]
                set high $level
            }
            set list [dict get $points $pin]
            if {$index > 0} { lappend list ${start}p $previous }
            lappend list [expr {$start + $ramp_ps}]p $level ${rise}p $level \
                [expr {$rise + $ramp_ps}]p $high ${fall}p $high \
                [expr {$fall + $ramp_ps}]p $level
            dict set points $pin $list
        }
        set source [source_name $measured]
        lappend measures "meas tran rise_$index integ i($source) from=${rise}p to=${fall}p"
        lappend measures "meas tran fall_$index integ i($source) from=${fall}p to=[expr {$fall + $phase}]p"
        incr index
    }
    set stop [expr {$index * $window}]

    set sources {}
    foreach pin $inputs {
        set lines [list "[source_name $pin] in_[string tolower $pin] 0 pwl("]
        foreach {time value} [dict get $points $pin] {
            if {[string length [lindex $lines end]] > 70} { lappend lines "+" }
            lset lines end "[lindex $lines end] $time $value"
        }
        lset lines end "[lindex $lines end] )"
        lappend sources [join $lines \n]
    }
    return [string map [list @KEY@ $key @PROCESS@ [dict get $corner process] @VDD@ $vdd \
        @SOURCES@ [join $sources \n] @PORTS@ [join $nodes] @CELL@ $cell \
        @TEMP@ [dict get $corner temp] @STEP@ ${step_ps}p @STOP@ ${stop}p \
        @MEASURES@ [join $measures \n]] [template]]
}

# OUTPUT

# Charge drawn from the source over each edge (C), from lines such as
# "rise_0 = -1.234e-15 from= 2.5e-09 to= 5e-09"
proc ::pisco::capacitance::parse {edges output} {
    set charges {}
    foreach line [split $output \n] {
        if {![regexp {^\s*((?:rise|fall)_\d+)\s*=\s*(\S+)} $line -> name value]} continue
        if {![dict exists $edges $name]} { error "output has measure $name that the deck did not ask for" }
        if {[dict exists $charges $name]} { error "measure $name appears twice" }
        if {![string is double -strict $value]} { error "measure $name is not a number: '$value'" }
        set charge [expr {-$value}]
        switch -- [dict get $edges $name] {
            rise { if {$charge < 0} { error "measure $name: a rising edge returned charge ($charge C)" } }
            fall { if {$charge > 0} { error "measure $name: a falling edge drew charge ($charge C)" } }
        }
        dict set charges $name $charge
    }
    if {![dict size $charges]} { error "output has no measures" }
    dict for {name direction} $edges {
        if {![dict exists $charges $name]} { error "measure $name is missing" }
    }
    return $charges
}

# MEASUREMENT

proc ::pisco::capacitance::measure {cell inputs corner jobs} {
    set ports [ports $cell]
    set key [::pisco::ngspice::model_key {cornerMOSlv.lib sg13g2_stdcell.spice}]
    set text [deck $cell $ports $inputs $corner $key]
    set edges [edges $inputs]
    set job [dict create text $text parser [list ::pisco::capacitance::parse $edges]]
    set charges [lindex [::pisco::ngspice::run [list $job] $jobs] 0]

    # pF per edge, then means per pin
    set vdd [dict get $corner vdd]
    set sums {}
    set index 0
    foreach entry [windows $inputs] {
        lassign $entry pin state
        foreach direction {rise fall} sign {1.0 -1.0} {
            set value [expr {$sign * [dict get $charges ${direction}_$index] / $vdd * 1e12}]
            if {$value <= 0} {
                error "cell $cell, pin $pin, side state [side_text $inputs $pin $state], $direction edge: capacitance $value pF is not positive"
            }
            dict lappend sums $pin,$direction $value
        }
        incr index
    }
    set result {}
    foreach pin $inputs {
        set rise [mean [dict get $sums $pin,rise]]
        set fall [mean [dict get $sums $pin,fall]]
        dict set result $pin [dict create capacitance [expr {($rise + $fall) / 2.0}] \
            rise_capacitance $rise fall_capacitance $fall]
    }
    return $result
}

proc ::pisco::capacitance::mean {values} {
    return [expr {[::tcl::mathop::+ {*}$values] / double([llength $values])}]
}
