namespace eval ::pisco::evaluate {
    variable types {channel gate_on gate_off junction}
    variable compiled           ;# booking list and the model it came from, by cell name
    array set compiled {}
}

# Per-state currents of every pin and the state power of one cell at one PVT point inside
# the grid of its model. Currents are in pA into the cell, but VSS, which is the current out
# of the cell. Power is in pW, and type_power splits it by contributor type. A three-state
# output carries the current from its bus, which is zero while it drives.
proc ::pisco::evaluate::cell {model process vdd temp} {
    return [at_point [booking_of $model $process] $process $vdd $temp]
}

# The booking list of a model, compiled once for as long as the model stays the same. A flow
# evaluates a cell at many points, so each section that it asks for gets its sums as
# expressions the first time.
proc ::pisco::evaluate::booking_of {model process} {
    variable compiled
    set name [dict get $model name]
    if {![info exists compiled($name)] || [lindex $compiled($name) 0] ne $model} {
        set compiled($name) [list $model [booking $model]]
    }
    set booking [lindex $compiled($name) 1]
    if {[dict exists $booking sections $process] && ![dict exists $booking sections $process codes]} {
        dict set booking sections $process codes [expressions [dict get $booking sections $process]]
        set compiled($name) [list $model $booking]
    }
    return $booking
}

proc ::pisco::evaluate::forget {} {
    variable compiled
    array unset compiled
}

# BOOKING LIST

# A cell compiled for evaluation. Its pins are VDD, VSS, the inputs, then a three-state
# output. Each process section lists the distinct decks with their terminals, which number
# the slots of the interpolated currents, and the distinct terms {slot count}, each one
# terminal current times a contributor count. A state sums, for each pin, the terms booked
# to it, and for each contributor adds VDD times its delivered current (its terms fed by VDD
# or by a pin at 1) to the power of its type. Every sum keeps the order of the model's
# contributors and terminals, so a state adds its currents as a walk over the model would.
proc ::pisco::evaluate::booking {model} {
    variable types
    set name [dict get $model name]
    set inputs [dict get $model inputs]
    set buses [dict keys [dict get $model three_state]]
    set pins [concat VDD VSS $inputs $buses]
    set states [dict get $model states]
    if {![llength $states]} { error "cell $name: the model has no state" }

    set processes {}
    foreach state $states {
        foreach contributor [dict get $state contributors] {
            foreach process [dict keys [dict get $contributor decks]] {
                if {$process ni $processes} { lappend processes $process }
            }
        }
    }

    set sections {}
    set lacking {}
    foreach process $processes {
        set decks {}
        set base {}
        set slot_count 0
        set terms {}
        set deliveries {}
        set compiled_states {}
        foreach state $states {
            set label [::pisco::contrib::state_name $state]
            set sources [sources $model $state]
            set sums [lrepeat [llength $pins] {}]
            set shares {}
            foreach contributor [dict get $state contributors] {
                if {![dict exists $contributor decks $process]} {
                    dict set lacking $process $label
                    break
                }
                set deck_hash [dict get $contributor decks $process]
                set terminals [::pisco::tables::terminal_names $contributor]
                if {![dict exists $base $deck_hash]} {
                    dict set base $deck_hash $slot_count
                    lappend decks $deck_hash $terminals
                    incr slot_count [llength $terminals]
                } elseif {[dict get $decks $deck_hash] ne $terminals} {
                    error "cell $name, state $label: deck $deck_hash has the terminals {$terminals} here and {[dict get $decks $deck_hash]} elsewhere"
                }
                set type [lsearch -exact $types [dict get $contributor lk_type]]
                if {$type < 0} { error "cell $name: contributor type '[dict get $contributor lk_type]' is not one of $types" }
                set count [dict get $contributor count]
                set slot [dict get $base $deck_hash]
                set delivering {}
                foreach terminal $terminals {
                    set pin [lindex [dict get $contributor terminals $terminal] 0]
                    set index [lsearch -exact $pins $pin]
                    if {$index < 0} { error "cell $name, state $label: terminal $terminal names $pin, which is no pin of the cell" }
                    set term [list $slot $count]
                    if {![dict exists $terms $term]} { dict set terms $term [dict size $terms] }
                    set term [dict get $terms $term]
                    lset sums $index [concat [lindex $sums $index] $term]
                    if {$pin eq "VDD" || ([dict exists $sources $pin] && [dict get $sources $pin] eq "1")} {
                        lappend delivering $term
                    }
                    incr slot
                }
                if {![dict exists $deliveries $delivering]} { dict set deliveries $delivering [dict size $deliveries] }
                lappend shares $type [dict get $deliveries $delivering]
            }
            if {[dict exists $lacking $process]} break
            lappend compiled_states [list [dict get $state vector] [dict get $state bus] [dict get $state when] $sources $sums $shares]
        }
        if {![dict exists $lacking $process]} {
            dict set sections $process [dict create decks $decks terms [concat {*}[dict keys $terms]] \
                deliveries [dict keys $deliveries] states $compiled_states]
        }
    }
    return [dict create name $name inputs $inputs buses $buses pins $pins grid [dict get $model grid] \
        first [::pisco::contrib::state_name [lindex $states 0]] lacking $lacking sections $sections]
}

# Every index of a section must be a whole number in range, because a booking list may come
# from a file
proc ::pisco::evaluate::check_sums {booking process} {
    set pin_count [llength [dict get $booking pins]]
    if {[dict exists $booking sections $process]} {
        set section [dict get $booking sections $process]
        foreach key {decks terms deliveries states} {
            if {![dict exists $section $key]} { error "section $process holds no $key" }
        }
        set slot_count 0
        foreach {deck_hash terminals} [dict get $section decks] { incr slot_count [llength $terminals] }
        foreach {slot count} [dict get $section terms] {
            check_indices [list $slot] $slot_count
            if {![string is integer -strict $count] || $count < 1} { error "a term has the count '$count'" }
        }
        set term_count [expr {[llength [dict get $section terms]] / 2}]
        set delivery_count [llength [dict get $section deliveries]]
        foreach terms [dict get $section deliveries] { check_indices $terms $term_count }
        foreach state [dict get $section states] {
            if {[llength $state] != 6} { error "section $process holds a state of [llength $state] fields, not 6" }
            lassign $state - - - - sums shares
            if {[llength $sums] != $pin_count} {
                error "section $process holds a state with [llength $sums] pin sums for $pin_count pins"
            }
            foreach terms $sums { check_indices $terms $term_count }
            foreach {type delivery} $shares {
                if {$type ni {0 1 2 3}} { error "section $process holds the contributor type '$type'" }
                check_indices [list $delivery] $delivery_count
            }
        }
    }
    return $booking
}

proc ::pisco::evaluate::check_indices {indices count} {
    foreach index $indices {
        if {![string is integer -strict $index] || $index < 0 || $index >= $count} {
            error "a sum names the value '$index' of $count"
        }
    }
}

# Each sum of each state of a section as an expression over the term values (picoamps) or
# the deliveries times VDD (weighted), which Tcl compiles once and keeps with the expression.
# It then adds the terms faster than a loop, and in the same order.
proc ::pisco::evaluate::expressions {section} {
    variable types
    set codes {}
    foreach state [dict get $section states] {
        lassign $state - - - - sums shares
        set by_type [lrepeat [llength $types] {}]
        foreach {type delivery} $shares {
            lset by_type $type [concat [lindex $by_type $type] [list $delivery]]
        }
        lappend codes [list [lmap terms $sums { addition picoamps $terms }] [lmap deliveries $by_type { addition weighted $deliveries }]]
    }
    return $codes
}

proc ::pisco::evaluate::addition {name indices} {
    set code 0.0
    foreach index $indices {
        append code " + \[lindex \$$name [expr {int($index)}]\]"
    }
    return $code
}

# Booking list of a contributor model file from the cache, where write_contributors keeps it
# under the model's digest, with the sums of one process section checked. Reading the model's
# bytes for the digest checks its seal, and no element of it is read.
proc ::pisco::evaluate::stored {path process} {
    lassign [booking_entry $path] cell digest entry
    if {![file exists $entry]} {
        error "no booking list of contributor model $path: $entry is missing (write_contributors compiles it with the model)"
    }
    if {[catch {::pisco::ngspice::read_derived $entry booking $cell $digest} booking]} {
        error "booking list $entry: $booking (write_contributors compiles it again)"
    }
    foreach key {name inputs buses pins grid first lacking sections} {
        if {![dict exists $booking $key]} { error "booking list $entry holds no $key" }
    }
    if {[catch {check_sums $booking $process} problem]} { error "booking list $entry: $problem" }
    return $booking
}

# Cell, digest and booking entry of a contributor model file, whose seal is checked
proc ::pisco::evaluate::booking_entry {path} {
    if {![file readable $path]} { error "contributor model $path cannot be read" }
    if {[catch {::pisco::contrib::digest [::pisco::ngspice::read_file $path]} digest]} {
        error "contributor model $path: $digest"
    }
    return [list [file rootname [file tail $path]] $digest [::pisco::ngspice::derived_path booking $digest]]
}

# Compiles the booking list of a model file just written and keeps it in the cache. An intact
# entry stays, and a damaged one is moved to failed/ and compiled again.
proc ::pisco::evaluate::keep {path label} {
    lassign [booking_entry $path] cell digest entry
    if {[file exists $entry]} {
        if {![catch {::pisco::ngspice::read_derived $entry booking $cell $digest} problem]} return
        ::pisco::ngspice::discard $entry $digest $problem $label "compiled again"
    }
    set model [::pisco::contrib::read_model $path]
    if {[dict get $model name] ne $cell} { error "contributor model $path holds [dict get $model name], not $cell" }
    ::pisco::ngspice::write_atomic $entry [::pisco::ngspice::derived_entry booking $cell $digest [booking $model]]
}

# EVALUATION

# Every state of a booking list at one point. Each slot is interpolated once and each term
# worked out once, and each state adds up the terms that it names, by its expressions where
# the section has them and in a loop otherwise.
proc ::pisco::evaluate::at_point {booking process vdd temp} {
    variable types
    set name [dict get $booking name]
    foreach value [list $vdd $temp] {
        if {![string is double -strict $value]} { error "cell $name: '$value' is not a number" }
    }
    set grid [dict get $booking grid]
    foreach value [list $vdd $temp] axis {vdd temp} unit {V C} label {VDD temperature} {
        set values [dict get $grid $axis]
        if {$value < [lindex $values 0] || $value > [lindex $values end]} {
            error "cell $name: $label $value $unit is outside the grid, [lindex $values 0] to [lindex $values end] $unit"
        }
    }
    if {![dict exists $booking sections $process]} {
        set label [expr {[dict exists $booking lacking $process] ? [dict get $booking lacking $process] : [dict get $booking first]}]
        error "cell $name, state $label: contributor has no deck at process $process (characterise it first)"
    }
    set section [dict get $booking sections $process]
    set extrapolated [extrapolated $temp]

    lassign [::pisco::tables::locate [dict get $grid vdd] $vdd] i u
    lassign [::pisco::tables::locate [dict get $grid temp] $temp] j w
    set amps {}
    foreach {deck_hash terminals} [dict get $section decks] {
        lappend amps {*}[terminal_currents [::pisco::tables::load $deck_hash $grid $terminals] $terminals $i $u $j $w]
    }

    set picoamps [lmap {slot count} [dict get $section terms] {expr {$count * [lindex $amps $slot] * 1e12}}]
    set delivered [lmap terms [dict get $section deliveries] {
        set sum 0.0
        foreach term $terms { set sum [expr {$sum + [lindex $picoamps $term]}] }
        set sum
    }]
    set weighted [lmap value $delivered {expr {$vdd * $value}}]

    set pins [dict get $booking pins]
    set states [dict get $section states]
    set codes [expr {[dict exists $section codes] ? [dict get $section codes] : [lrepeat [llength $states] {}]}]
    set results {}
    foreach state $states code $codes {
        lassign $state vector bus when sources sums shares
        if {[llength $code]} {
            lassign $code pin_codes type_codes
            set currents [lmap sum $pin_codes {expr $sum}]
            set parts [lmap sum $type_codes {expr $sum}]
        } else {
            set currents [lmap terms $sums {
                set sum 0.0
                foreach term $terms { set sum [expr {$sum + [lindex $picoamps $term]}] }
                set sum
            }]
            set parts {0.0 0.0 0.0 0.0}
            foreach {type delivery} $shares {
                lset parts $type [expr {[lindex $parts $type] + [lindex $weighted $delivery]}]
            }
        }
        # VSS is reported as the current leaving the cell
        lset currents 1 [expr {-[lindex $currents 1]}]
        set by_pin {}
        foreach pin $pins value $currents { dict set by_pin $pin $value }
        set type_power {}
        foreach type $types part $parts { dict set type_power $type $part }
        lappend results [dict create vector $vector bus $bus when $when sources $sources currents $by_pin \
            power [power $vdd $sources $by_pin] type_power $type_power extrapolated $extrapolated]
    }
    return $results
}

# 1 where the temperature lies outside the range of the kit's corners, where its device models
# are used beyond the range that they were fitted for
proc ::pisco::evaluate::extrapolated {temp} {
    lassign [::pisco::check::limit extrapolated_outside_C] low high
    return [expr {$temp < $low || $temp > $high}]
}

# Current into each terminal of one deck in the located interval. Log interpolation of each
# terminal alone does not keep their sum between grid points (up to 1% of the largest
# terminal at mos_tt), so the largest terminal takes the part of the sum that linear
# interpolation would not give, and each state balances as well as its tables do.
proc ::pisco::evaluate::terminal_currents {table terminals i u j w} {
    set amps {}
    set excess 0.0
    set largest -1
    set index 0
    foreach terminal $terminals {
        lassign [::pisco::tables::interpolate_at [dict get $table $terminal] $i $u $j $w] value linear
        lappend amps $value
        set excess [expr {$excess + $value - $linear}]
        if {$largest < 0 || abs($value) > abs([lindex $amps $largest])} { set largest $index }
        incr index
    }
    lset amps $largest [expr {[lindex $amps $largest] - $excess}]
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
