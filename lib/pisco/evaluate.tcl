namespace eval ::pisco::evaluate {
    variable vdd_range {0.9 1.8}
    variable temp_range {-55 150}
}

# Per-state currents of every pin and the state power of one cell at one PVT point. Currents
# are in pA into the cell, but VSS, which is the current out of the cell. Power is in pW. A
# three-state output carries the current from its bus, which is zero while it drives.
proc ::pisco::evaluate::cell {model process vdd temp} {
    variable vdd_range
    variable temp_range
    set name [dict get $model name]
    foreach value [list $vdd $temp] {
        if {![string is double -strict $value]} { error "cell $name: '$value' is not a number" }
    }
    lassign $vdd_range vmin vmax
    lassign $temp_range tmin tmax
    if {$vdd < $vmin || $vdd > $vmax} { error "cell $name: VDD $vdd V is outside $vmin to $vmax V" }
    if {$temp < $tmin || $temp > $tmax} { error "cell $name: temperature $temp C is outside $tmin to $tmax C" }
    set grid [dict get $model grid]
    set inputs [dict get $model inputs]
    set results {}
    foreach state [dict get $model states] {
        set currents [dict create VDD 0.0 VSS 0.0]
        foreach pin [concat $inputs [dict keys [dict get $model three_state]]] { dict set currents $pin 0.0 }
        set sources [sources $model $state]
        set extrapolated 0
        foreach contributor [dict get $state contributors] {
            if {![dict exists $contributor decks $process]} {
                error "cell $name, state [::pisco::contrib::state_name $state]: contributor has no deck at process $process (characterise it first)"
            }
            set count [dict get $contributor count]
            lassign [terminal_currents $contributor $process $grid $vdd $temp] amps outside
            dict for {terminal value} $amps {
                set pin [lindex [dict get $contributor terminals $terminal] 0]
                dict set currents $pin [expr {[dict get $currents $pin] + $count * $value * 1e12}]
            }
            set extrapolated [expr {$extrapolated || $outside}]
        }
        # VSS is reported as the current leaving the cell
        dict set currents VSS [expr {-[dict get $currents VSS]}]
        lappend results [dict create vector [dict get $state vector] bus [dict get $state bus] \
            when [dict get $state when] sources $sources currents $currents \
            power [power $vdd $sources $currents] extrapolated $extrapolated]
    }
    return $results
}

# Current into each terminal of one contributor, and whether any lies outside the grid. Log
# interpolation of each terminal alone does not keep their sum between grid points (up to 1%
# of the largest terminal inside the grid at mos_tt, 17% at -55 C), so the largest terminal
# takes the part of the sum that linear interpolation would not give, and each state balances
# as well as its tables do.
proc ::pisco::evaluate::terminal_currents {contributor process grid vdd temp} {
    set deck_hash [dict get $contributor decks $process]
    set table [::pisco::tables::load $deck_hash $grid [::pisco::tables::terminal_names $contributor]]
    set amps {}
    set outside 0
    set excess 0.0
    set largest ""
    foreach terminal [::pisco::tables::terminal_names $contributor] {
        set rows [dict get $table $terminal]
        lassign [::pisco::tables::interpolate [dict get $grid vdd] [dict get $grid temp] $rows $vdd $temp] value flag
        set linear [lindex [::pisco::tables::interpolate [dict get $grid vdd] [dict get $grid temp] $rows $vdd $temp linear] 0]
        dict set amps $terminal $value
        set excess [expr {$excess + $value - $linear}]
        set outside [expr {$outside || $flag}]
        if {$largest eq "" || abs($value) > abs([dict get $amps $largest])} { set largest $terminal }
    }
    dict set amps $largest [expr {[dict get $amps $largest] - $excess}]
    return [list $amps $outside]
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
