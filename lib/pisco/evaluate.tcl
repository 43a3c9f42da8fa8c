namespace eval ::pisco::evaluate {
    variable types {channel gate_on gate_off junction}
}

# Per-state currents of every pin and the state power of one cell at one PVT point inside
# the grid of its model. Currents are in pA into the cell, but VSS, which is the current out
# of the cell. Power is in pW, and type_power splits it by contributor type. A three-state
# output carries the current from its bus, which is zero while it drives.
proc ::pisco::evaluate::cell {model process vdd temp} {
    variable types
    set name [dict get $model name]
    foreach value [list $vdd $temp] {
        if {![string is double -strict $value]} { error "cell $name: '$value' is not a number" }
    }
    set grid [dict get $model grid]
    foreach value [list $vdd $temp] axis {vdd temp} unit {V C} label {VDD temperature} {
        set values [dict get $grid $axis]
        if {$value < [lindex $values 0] || $value > [lindex $values end]} {
            error "cell $name: $label $value $unit is outside the grid, [lindex $values 0] to [lindex $values end] $unit"
        }
    }
    set extrapolated [extrapolated $temp]
    set inputs [dict get $model inputs]

    # each distinct deck is interpolated once, whatever the number of its instances
    set amps_by_deck {}
    set results {}
    foreach state [dict get $model states] {
        set currents [dict create VDD 0.0 VSS 0.0]
        foreach pin [concat $inputs [dict keys [dict get $model three_state]]] { dict set currents $pin 0.0 }
        set sources [sources $model $state]
        set type_power {}
        foreach type $types { dict set type_power $type 0.0 }
        foreach contributor [dict get $state contributors] {
            if {![dict exists $contributor decks $process]} {
                error "cell $name, state [::pisco::contrib::state_name $state]: contributor has no deck at process $process (characterise it first)"
            }
            set deck_hash [dict get $contributor decks $process]
            if {![dict exists $amps_by_deck $deck_hash]} {
                dict set amps_by_deck $deck_hash [terminal_currents $contributor $process $grid $vdd $temp]
            }
            set count [dict get $contributor count]
            set delivered 0.0
            dict for {terminal value} [dict get $amps_by_deck $deck_hash] {
                set pin [lindex [dict get $contributor terminals $terminal] 0]
                set picoamps [expr {$count * $value * 1e12}]
                dict set currents $pin [expr {[dict get $currents $pin] + $picoamps}]
                if {$pin eq "VDD" || ([dict exists $sources $pin] && [dict get $sources $pin] eq "1")} {
                    set delivered [expr {$delivered + $picoamps}]
                }
            }
            set type [dict get $contributor lk_type]
            if {![dict exists $type_power $type]} { error "cell $name: contributor type '$type' is not one of $types" }
            dict set type_power $type [expr {[dict get $type_power $type] + $vdd * $delivered}]
        }
        # VSS is reported as the current leaving the cell
        dict set currents VSS [expr {-[dict get $currents VSS]}]
        lappend results [dict create vector [dict get $state vector] bus [dict get $state bus] \
            when [dict get $state when] sources $sources currents $currents \
            power [power $vdd $sources $currents] type_power $type_power extrapolated $extrapolated]
    }
    return $results
}

# 1 where the temperature lies outside the range of the kit's corners, where its device models
# are used beyond the range that they were fitted for
proc ::pisco::evaluate::extrapolated {temp} {
    lassign [::pisco::check::limit extrapolated_outside_C] low high
    return [expr {$temp < $low || $temp > $high}]
}

# Current into each terminal of one contributor. Log interpolation of each terminal alone
# does not keep their sum between grid points (up to 1% of the largest terminal at mos_tt),
# so the largest terminal takes the part of the sum that linear interpolation would not give,
# and each state balances as well as its tables do.
proc ::pisco::evaluate::terminal_currents {contributor process grid vdd temp} {
    set deck_hash [dict get $contributor decks $process]
    set table [::pisco::tables::load $deck_hash $grid [::pisco::tables::terminal_names $contributor]]
    set amps {}
    set excess 0.0
    set largest ""
    foreach terminal [::pisco::tables::terminal_names $contributor] {
        set rows [dict get $table $terminal]
        set value [::pisco::tables::interpolate [dict get $grid vdd] [dict get $grid temp] $rows $vdd $temp]
        set linear [::pisco::tables::interpolate [dict get $grid vdd] [dict get $grid temp] $rows $vdd $temp linear]
        dict set amps $terminal $value
        set excess [expr {$excess + $value - $linear}]
        if {$largest eq "" || abs($value) > abs([dict get $amps $largest])} { set largest $terminal }
    }
    dict set amps $largest [expr {[dict get $amps $largest] - $excess}]
    return $amps
}

# Pins that hold a level in one state: the inputs, and a disabled output at its bus level
proc ::pisco::evaluate::sources {model state} {
    set levels {}
    foreach pin [dict get $model inputs] bit [dict get $state vector] {
        dict set levels $pin $bit
    }
    foreach pin [::pisco::contrib::disabled_outputs $model [dict get $state vector]] {
        dict set levels $pin [dict get $state bus]
    }
    return $levels
}

# Power delivered by every source: VDD, and each pin held at 1
proc ::pisco::evaluate::power {vdd sources currents} {
    set delivered [dict get $currents VDD]
    dict for {pin level} $sources {
        if {$level eq "1"} {
            set delivered [expr {$delivered + [dict get $currents $pin]}]
        } elseif {$level ne "0"} {
            error "pin $pin has level '$level', not 0 or 1"
        }
    }
    return [expr {$vdd * $delivered}]
}

# Results of one input vector: a driven state alone, or a disabled state at both bus levels
proc ::pisco::evaluate::by_vector {results} {
    set vectors {}
    foreach result $results {
        dict lappend vectors [dict get $result vector] $result
    }
    return $vectors
}

# The result that Liberty writes for one vector: the greater power over its bus levels, the
# first one on a tie
proc ::pisco::evaluate::written {results} {
    if {![llength $results]} { error "no result to write" }
    set pick [lindex $results 0]
    foreach result [lrange $results 1 end] {
        if {[dict get $result power] > [dict get $pick power]} { set pick $result }
    }
    return $pick
}

# Mean of the written state powers, every input vector equally likely
proc ::pisco::evaluate::mean_power {results} {
    set sum 0.0
    set vectors [by_vector $results]
    dict for {vector group} $vectors {
        set sum [expr {$sum + [dict get [written $group] power]}]
    }
    return [expr {$sum / [dict size $vectors]}]
}
