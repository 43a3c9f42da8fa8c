namespace eval ::pisco::evaluate {
    variable vdd_range {0.9 1.8}
    variable temp_range {-55 150}
}

# Per-state currents of every pin and the state power of one cell at one PVT point. Currents
# are in pA into the cell, but VSS, which is the current out of the cell. Power is in pW.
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
        foreach pin $inputs { dict set currents $pin 0.0 }
        set extrapolated 0
        foreach contributor [dict get $state contributors] {
            if {![dict exists $contributor decks $process]} {
                error "cell $name, state [dict get $state when]: contributor has no deck at process $process (characterise it first)"
            }
            set deck_hash [dict get $contributor decks $process]
            set terminals [lsort -dictionary [dict keys [dict get $contributor terminals]]]
            set table [::pisco::tables::load $deck_hash $grid $terminals]
            set count [dict get $contributor count]
            dict for {terminal entry} [dict get $contributor terminals] {
                set pin [lindex $entry 0]
                lassign [::pisco::tables::interpolate [dict get $grid vdd] [dict get $grid temp] \
                    [dict get $table $terminal] $vdd $temp] amps outside
                dict set currents $pin [expr {[dict get $currents $pin] + $count * $amps * 1e12}]
                set extrapolated [expr {$extrapolated || $outside}]
            }
        }
        # VSS is reported as the current leaving the cell
        dict set currents VSS [expr {-[dict get $currents VSS]}]
        set delivered [dict get $currents VDD]
        foreach pin $inputs bit [dict get $state vector] {
            if {$bit} { set delivered [expr {$delivered + [dict get $currents $pin]}] }
        }
        lappend results [dict create vector [dict get $state vector] when [dict get $state when] \
            currents $currents power [expr {$vdd * $delivered}] extrapolated $extrapolated]
    }
    return $results
}

proc ::pisco::evaluate::mean_power {results} {
    set sum 0.0
    foreach result $results { set sum [expr {$sum + [dict get $result power]}] }
    return [expr {$sum / [llength $results]}]
}
