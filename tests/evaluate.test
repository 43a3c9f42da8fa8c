source [file join [file dirname [file normalize [info script]]] common.tcl]

# HAND-WRITTEN TABLES

# A cache of its own, a grid of 2 voltages by 2 temperatures and one contributor of three
# terminals whose four corners all differ. top1 falls in gate1 and bottom1 (balanced), and
# the unbalanced table adds 1 fA and 3 fA of excess at two corners, inside the 10 fA that a
# load closes.
set hand_build [file join $::test_build evaluate]
file delete -force $hand_build
::pisco::reset
define_kit ihp-sg13g2 -build $hand_build
set hand_grid [dict create vdd {1.0 1.2} vdd_step 0.2 temp {0 100} temp_step 100]
set gate {{-1.0e-12 -4.0e-12} {-2.0e-12 -16.0e-12}}
set bottom {{-9.0e-12 -12.0e-12} {-50.0e-12 -70.0e-12}}
set balanced [dict create gate1 $gate bottom1 $bottom top1 {{10.0e-12 16.0e-12} {52.0e-12 86.0e-12}}]
set unbalanced [dict create gate1 $gate bottom1 $bottom top1 {{10.001e-12 16.0e-12} {52.0e-12 86.003e-12}}]

proc hand_model {currents} {
    set deck_hash [::pisco::ngspice::hash $currents]
    set result [dict create vdd {1.0 1.2} temp {0 100} currents $currents]
    ::pisco::ngspice::write_atomic [::pisco::ngspice::cache_path $deck_hash] [::pisco::ngspice::entry $deck_hash $result]
    ::pisco::tables::settle $deck_hash $result hand
    ::pisco::tables::forget
    return [dict create name hand inputs {A} three_state {} grid $::hand_grid states [list [dict create \
        vector {1} bus {} when A contributors [list [dict create count 1 lk_type channel \
            terminals {top1 {VDD 1} gate1 {A 1} bottom1 {VSS 0}} decks [dict create tt $deck_hash]]]]]]
}

# Log-bilinear value of four corners f00 f01 f10 f11 (voltage along the second index)
proc log_bilinear {rows u w} {
    lassign [concat {*}$rows] f00 f01 f10 f11
    set sign [expr {$f00 < 0 ? -1.0 : 1.0}]
    return [expr {$sign * exp((1 - $w) * ((1 - $u) * log(abs($f00)) + $u * log(abs($f01)))
        + $w * ((1 - $u) * log(abs($f10)) + $u * log(abs($f11))))}]
}

proc linear_bilinear {rows u w} {
    lassign [concat {*}$rows] f00 f01 f10 f11
    return [expr {(1 - $w) * ((1 - $u) * $f00 + $u * $f01) + $w * ((1 - $u) * $f10 + $u * $f11)}]
}

test evaluate-balance-hand "between grid points top1 takes minus the log values of gate1 and bottom1" -body {
    set result [lindex [::pisco::evaluate::cell [hand_model $balanced] tt 1.15 70] 0]
    set u 0.75
    set w 0.7
    set gate_pA [expr {1e12 * [log_bilinear $gate $u $w]}]
    set bottom_pA [expr {1e12 * [log_bilinear $bottom $u $w]}]
    set wrong {}
    foreach {pin expected} [list A $gate_pA VSS [expr {-$bottom_pA}] VDD [expr {-$gate_pA - $bottom_pA}]] {
        set value [dict get $result currents $pin]
        if {abs($value - $expected) > 1e-9 * abs($expected)} { lappend wrong "$pin: $value pA, hand $expected pA" }
    }
    # the log value of top1 differs, or the case would not show the closure
    set top_pA [expr {1e12 * [log_bilinear [dict get $balanced top1] $u $w]}]
    list $wrong [expr {abs($top_pA - [dict get $result currents VDD]) > 1e-3 * abs($top_pA)}]
} -result {{} 1}

test evaluate-imbalance-closed "a table that misses balance by 1 fA and 3 fA is closed on load, between grid points as well" -body {
    set result [lindex [::pisco::evaluate::cell [hand_model $unbalanced] tt 1.15 70] 0]
    set currents [dict get $result currents]
    set excess [expr {[dict get $currents VDD] + [dict get $currents A] - [dict get $currents VSS]}]
    set balanced_vdd [dict get [lindex [::pisco::evaluate::cell [hand_model $balanced] tt 1.15 70] 0] currents VDD]
    list [expr {abs($excess) < 1e-9 * [dict get $currents VSS]}] [expr {abs([dict get $currents VDD] - $balanced_vdd) < 1e-9 * $balanced_vdd}]
} -result {1 1}

test evaluate-balance-grid-point "at a grid point every terminal keeps its table value, and the largest one loses the residual" -body {
    set values {}
    foreach currents [list $balanced $unbalanced] {
        set result [lindex [::pisco::evaluate::cell [hand_model $currents] tt 1.2 100] 0]
        lappend values [lmap pin {VDD A VSS} { format %.9g [dict get $result currents $pin] }]
    }
    set values
} -result {{86 -16 70} {86 -16 70}}

test evaluate-balance-each-axis "off the grid in voltage only and in temperature only, every state balances" -body {
    set wrong {}
    foreach {vdd temp} {1.15 0 1.2 70 1.05 100} {
        set currents [dict get [lindex [::pisco::evaluate::cell [hand_model $balanced] tt $vdd $temp] 0] currents]
        set excess [expr {[dict get $currents VDD] + [dict get $currents A] - [dict get $currents VSS]}]
        if {abs($excess) > 1e-9 * abs([dict get $currents VSS])} { lappend wrong "$vdd V $temp C: $excess pA" }
    }
    set wrong
} -result {}

# POWER BY CONTRIBUTOR TYPE

test evaluate-type-power-hand "a channel and a junction contributor of one deck split the power as booked by hand" -body {
    # at 1.2 V and 100 C: top1 86 pA, gate1 -16 pA, bottom1 -70 pA into the deck
    set model [hand_model $balanced]
    set deck_hash [dict get [lindex [dict get [lindex [dict get $model states] 0] contributors] 0] decks tt]
    set junction [dict create count 2 lk_type junction terminals {top1 {VDD 1} gate1 {VSS 0} bottom1 {A 1}} \
        decks [dict create tt $deck_hash]]
    dict set model states [list [dict create vector {1} bus {} when A contributors \
        [list [lindex [dict get [lindex [dict get $model states] 0] contributors] 0] $junction]]]
    set result [lindex [::pisco::evaluate::cell $model tt 1.2 100] 0]
    # channel: 1.2 V x (86 - 16) pA; junction: 1.2 V x 2 x (86 - 70) pA
    list [format %.6g [dict get $result power]] [lmap {type value} [dict get $result type_power] {format "%s %.6g" $type $value}]
} -result {122.4 {{channel 84} {gate_on 0} {gate_off 0} {junction 38.4}}}

test evaluate-type-unknown "a contributor of an unknown type is refused" -body {
    set model [hand_model $balanced]
    set state [lindex [dict get $model states] 0]
    set contributor [lindex [dict get $state contributors] 0]
    dict set contributor lk_type drain
    dict set state contributors [list $contributor]
    dict set model states [list $state]
    ::pisco::evaluate::cell $model tt 1.2 100
} -returnCodes error -match glob -result {*cell hand: contributor type 'drain' is not one of channel gate_on gate_off junction}

test evaluate-outside-grid "a point just outside the model's grid on each side of each axis is refused, its edges are not" -body {
    set model [hand_model $balanced]
    set answers {}
    foreach {vdd temp} {0.999 50 1.201 50 1.1 -0.01 1.1 100.01 1.0 0 1.2 100} {
        lappend answers [catch {::pisco::evaluate::cell $model tt $vdd $temp} message]
    }
    catch {::pisco::evaluate::cell $model tt 1.1 100.01} message
    lappend answers $message
} -result {1 1 1 1 0 0 {cell hand: temperature 100.01 C is outside the grid, 0 to 100 C}}

# CHARACTERISED CELLS

# WRITTEN STATE

test evaluate-written-greater-both-orders "the greater bus power is written, whichever bus level comes first" -body {
    set low [dict create bus 0 power 129.0]
    set high [dict create bus 1 power 185.0]
    list [dict get [::pisco::evaluate::written [list $low $high]] bus] [dict get [::pisco::evaluate::written [list $high $low]] bus]
} -result {1 1}

test evaluate-written-tie-and-single "a tie keeps the first bus level, and a driven state is written as it is" -body {
    set one [dict create bus 0 power 185.0]
    set two [dict create bus 1 power 185.0]
    list [dict get [::pisco::evaluate::written [list $one $two]] bus] [dict get [::pisco::evaluate::written [list $two $one]] bus] \
        [dict get [::pisco::evaluate::written [list [dict create bus {} power 3.0]]] power]
} -result {0 1 3.0}

test evaluate-written-none "no result to write is an error" -body {
    ::pisco::evaluate::written {}
} -returnCodes error -result {no result to write}

test evaluate-mean-power-by-vector "the mean power takes each input vector once, at its written bus level" -body {
    set results [list [dict create vector {0 0} bus {} power 300.0] [dict create vector {0 1} bus 0 power 185.0] \
        [dict create vector {0 1} bus 1 power 139.0] [dict create vector {1 1} bus 0 power 230.0] \
        [dict create vector {1 1} bus 1 power 235.0]]
    ::pisco::evaluate::mean_power $results
} -result 240.0

test evaluate-power-bus-level "power counts a disabled output at 1 and refuses a level that is no 0 or 1" -body {
    set currents {VDD 10.0 A 2.0 TE_B 3.0 Z 5.0}
    list [::pisco::evaluate::power 1.2 {A 0 TE_B 1 Z 1} $currents] [::pisco::evaluate::power 1.2 {A 0 TE_B 1 Z 0} $currents] \
        [catch {::pisco::evaluate::power 1.2 {A 0 TE_B 1 Z {}} $currents} message] $message
} -result {21.599999999999998 15.6 1 {pin Z has level '', not 0 or 1}}

# BOOKING LIST

test evaluate-sums-refused "a booking list whose sums name a value out of range, a word that is no index, or a type outside the four is refused" -body {
    set booking [::pisco::evaluate::booking [hand_model $balanced]]
    set state [lindex [dict get $booking sections tt states] 0]
    set answers {}
    foreach {field edit} {4 {lset state 4 0 {0 3}} 4 {lset state 4 0 {{[exec touch /tmp/pisco-evaluate-injected]}}} 4 {lset state 4 0 {-1}} 5 {lset state 5 {4 0}}} {
        set edited $state
        eval [string map {state edited} $edit]
        set copy $booking
        dict set copy sections tt states [list $edited]
        lappend answers [expr {[catch {::pisco::evaluate::check_sums $copy tt} message] ? $message : "taken"}]
    }
    lappend answers [file exists /tmp/pisco-evaluate-injected]
} -result {{a sum names the value '3' of 3} {a sum names the value '[exec touch /tmp/pisco-evaluate-injected]' of 3} {a sum names the value '-1' of 3} {section tt holds the contributor type '4'} 0}

test evaluate-terms-refused "a booking list whose terms name the slot end, a slot past the last, or a count that is no positive integer is refused" -body {
    set booking [::pisco::evaluate::booking [hand_model $balanced]]
    set terms [dict get $booking sections tt terms]
    set answers {}
    foreach edited [list [lreplace $terms 0 0 end] [lreplace $terms 0 0 3] [lreplace $terms 1 1 x] [lreplace $terms 1 1 0]] {
        set copy $booking
        dict set copy sections tt terms $edited
        lappend answers [expr {[catch {::pisco::evaluate::check_sums $copy tt} message] ? $message : "taken"}]
    }
    lappend answers [expr {[catch {::pisco::evaluate::check_sums $booking tt} message] ? $message : "taken"}]
} -result {{a sum names the value 'end' of 3} {a sum names the value '3' of 3} {a term has the count 'x'} {a term has the count '0'} taken}

test evaluate-sums-state-fields "a booking list with a state of five fields or one pin sum short is refused" -body {
    set booking [::pisco::evaluate::booking [hand_model $balanced]]
    set state [lindex [dict get $booking sections tt states] 0]
    set answers {}
    foreach edited [list [lrange $state 0 4] [lreplace $state 4 4 [lrange [lindex $state 4] 0 end-1]]] {
        set copy $booking
        dict set copy sections tt states [list $edited]
        lappend answers [expr {[catch {::pisco::evaluate::check_sums $copy tt} message] ? $message : "taken"}]
    }
    set answers
} -result {{section tt holds a state of 5 fields, not 6} {section tt holds a state with 2 pin sums for 3 pins}}

set eight_cells {sg13g2_a221oi_1 sg13g2_mux4_1 sg13g2_xnor2_1 sg13g2_nor4_2 sg13g2_ebufn_2 sg13g2_buf_8
    sg13g2_inv_1 sg13g2_nand2_1}

test evaluate-extremes-every-state "every state and bus level of the eight cells at -55 C, 150 C, 0.9 V and 1.8 V is finite, and flagged exactly outside -40 to 125 C" -body {
    test_kit
    foreach cell $eight_cells { define_cell $cell }
    char_leakage -process tt -jobs 2
    set wrong {}
    set count 0
    foreach cell $eight_cells {
        set model [::pisco::cell_model $cell]
        foreach {vdd temp} {1.2 -55 1.2 150 0.9 25 1.8 25 0.9 -55 0.9 150 1.8 -55 1.8 150} {
            foreach result [::pisco::evaluate::cell $model tt $vdd $temp] {
                incr count
                set values [concat [dict values [dict get $result currents]] [dict get $result power]]
                foreach value $values {
                    if {![string is double -strict $value] || $value in {Inf -Inf NaN} || $value != $value} {
                        lappend wrong "$cell [dict get $result when] $vdd V $temp C: $value"
                    }
                }
                if {[dict get $result extrapolated] != ($temp != 25)} { lappend wrong "$cell [dict get $result when] $vdd V $temp C: flag [dict get $result extrapolated]" }
            }
        }
    }
    list $count $wrong
} -result {1040 {}}

# The evaluation as it stood before the booking list: every contributor instance of every
# state walked in turn, each terminal interpolated by itself, and the largest terminal of each
# instance taking the excess of the log values over the linear ones
proc instance_walk {model process vdd temp} {
    set grid [dict get $model grid]
    set results {}
    foreach state [dict get $model states] {
        set currents [dict create VDD 0.0 VSS 0.0]
        foreach pin [concat [dict get $model inputs] [dict keys [dict get $model three_state]]] { dict set currents $pin 0.0 }
        set sources [::pisco::evaluate::sources $model $state]
        set type_power {channel 0.0 gate_on 0.0 gate_off 0.0 junction 0.0}
        foreach contributor [dict get $state contributors] {
            set terminals [::pisco::tables::terminal_names $contributor]
            set table [::pisco::tables::load [dict get $contributor decks $process] $grid $terminals]
            set amps {}
            set excess 0.0
            set largest ""
            foreach terminal $terminals {
                set rows [dict get $table $terminal]
                set value [::pisco::tables::interpolate [dict get $grid vdd] [dict get $grid temp] $rows $vdd $temp]
                set linear [::pisco::tables::interpolate [dict get $grid vdd] [dict get $grid temp] $rows $vdd $temp linear]
                dict set amps $terminal $value
                set excess [expr {$excess + $value - $linear}]
                if {$largest eq "" || abs($value) > abs([dict get $amps $largest])} { set largest $terminal }
            }
            dict set amps $largest [expr {[dict get $amps $largest] - $excess}]
            set delivered 0.0
            dict for {terminal value} $amps {
                set pin [lindex [dict get $contributor terminals $terminal] 0]
                set picoamps [expr {[dict get $contributor count] * $value * 1e12}]
                dict set currents $pin [expr {[dict get $currents $pin] + $picoamps}]
                if {$pin eq "VDD" || ([dict exists $sources $pin] && [dict get $sources $pin] eq "1")} {
                    set delivered [expr {$delivered + $picoamps}]
                }
            }
            set type [dict get $contributor lk_type]
            dict set type_power $type [expr {[dict get $type_power $type] + $vdd * $delivered}]
        }
        dict set currents VSS [expr {-[dict get $currents VSS]}]
        lappend results [dict create currents $currents power [::pisco::evaluate::power $vdd $sources $currents] type_power $type_power]
    }
    return $results
}

test evaluate-compiled-equals-walk "the booking list gives the 1556 currents, powers and type powers of the 130 states of the eight cells exactly as the instance walk, at 1.37 V and 52 C, by its expressions and by its loop" -body {
    set wrong {}
    set count 0
    foreach cell $eight_cells {
        set model [::pisco::cell_model $cell]
        # the flow's expressions, and the loop of an answer on a booking list without them
        set looped [::pisco::evaluate::at_point [::pisco::evaluate::booking $model] tt 1.37 52]
        foreach compiled [::pisco::evaluate::cell $model tt 1.37 52] loop $looped walked [instance_walk $model tt 1.37 52] {
            set name "$cell [::pisco::contrib::state_name $compiled]"
            foreach key {currents type_power} {
                if {[dict keys [dict get $compiled $key]] ne [dict keys [dict get $walked $key]]} { lappend wrong "$name: $key keys" }
                dict for {label value} [dict get $walked $key] {
                    incr count
                    if {[dict get $compiled $key $label] != $value} { lappend wrong "$name $label: [dict get $compiled $key $label], walk $value" }
                    if {[dict get $loop $key $label] != $value} { lappend wrong "$name $label: loop [dict get $loop $key $label], walk $value" }
                }
            }
            incr count
            if {[dict get $compiled power] != [dict get $walked power]} { lappend wrong "$name power" }
            if {[dict get $loop power] != [dict get $walked power]} { lappend wrong "$name power of the loop" }
        }
    }
    list $count $wrong
} -result {1556 {}}

test evaluate-booking-distinct "sg13g2_mux4_1 interpolates each distinct deck terminal once: 18 decks for its 1064 contributor instances" -body {
    set model [::pisco::cell_model sg13g2_mux4_1]
    set instances 0
    set hashes {}
    foreach state [dict get $model states] {
        foreach contributor [dict get $state contributors] {
            incr instances
            dict set hashes [dict get $contributor decks tt] [llength [::pisco::tables::terminal_names $contributor]]
        }
    }
    set section [dict get [::pisco::evaluate::booking $model] sections tt]
    set slots [::tcl::mathop::+ {*}[lmap {hash terminals} [dict get $section decks] {llength $terminals}]]
    list $instances [dict size $hashes] [expr {[llength [dict get $section decks]] / 2}] \
        [expr {$slots == [::tcl::mathop::+ {*}[dict values $hashes]]}]
} -result {1064 18 18 1}

test evaluate-kirchhoff-bus "VDD, input and Z currents of sg13g2_ebufn_2 add up to VSS in every state, and not without Z" -body {
    set wrong {}
    set without_z {}
    foreach result [::pisco::evaluate::cell [::pisco::cell_model sg13g2_ebufn_2] tt 1.2 25] {
        set currents [dict get $result currents]
        set delivered [expr {[dict get $currents VDD] + [dict get $currents A] + [dict get $currents TE_B]}]
        set out [dict get $currents VSS]
        set name "[join [dict get $result vector] {}][dict get $result bus]"
        if {![close_enough [expr {$delivered + [dict get $currents Z]}] $out 1e-6]} {
            lappend wrong [format "%s: %.6f pA in, %.6f pA out" $name [expr {$delivered + [dict get $currents Z]}] $out]
        }
        if {![close_enough $delivered $out 1e-2]} { lappend without_z $name }
    }
    list $without_z $wrong
} -result {{010 011 110 111} {}}

test evaluate-extremes-beyond-range "just past 0.9 to 1.8 V and -55 to 150 C is refused" -body {
    set model [::pisco::cell_model sg13g2_inv_1]
    set refused 0
    foreach {vdd temp} {0.899 25 1.801 25 1.2 -55.01 1.2 150.01} {
        if {[catch {::pisco::evaluate::cell $model tt $vdd $temp}]} { incr refused }
    }
    set refused
} -result 4

cleanupTests
