namespace eval ::pisco::iddq {
    variable results {}         ;# cell -> process -> unseen or corners -> corner name -> reference
}

# The reference reads its ports and writes its deck without the netlist, logic, contributor or
# table modules, so that a fault there cannot hide on both sides of the comparison.
proc ::pisco::iddq::ports {spice cell} {
    set text [::pisco::ngspice::read_file $spice]
    set ports {}
    set found 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set found 1
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                lappend ports $word
            }
            break
        }
    }
    if {!$found} { error "cell $cell is not in $spice" }
    return $ports
}

# One deck for one cell at one process section: every state at every point, each solved
# with its own op after alter, so that unevenly spaced check points cost nothing extra
proc ::pisco::iddq::deck {cell ports inputs vectors process points key} {
    set nodes [::pisco::ngspice::cell_nodes $cell $ports $inputs]
    set sources {}
    foreach pin $inputs {
        lappend sources "[::pisco::ngspice::input_source $pin] [::pisco::ngspice::input_node $pin] 0 0"
    }
    set probes [concat [list i(vvdd) i(vvss)] [lmap pin $inputs {string cat i( [::pisco::ngspice::input_source $pin] )}]]
    set blocks {}
    set point_index 0
    foreach point $points {
        lassign $point vdd temp
        set state_index 0
        foreach vector $vectors {
            if {[llength $vector] != [llength $inputs]} {
                error "cell $cell: state [join $vector {}] does not match inputs $inputs"
            }
            lappend blocks "alter vvdd dc = $vdd"
            foreach pin $inputs bit $vector {
                lappend blocks "alter [::pisco::ngspice::input_source $pin] dc = [expr {$bit ? $vdd : 0}]"
            }
            lappend blocks "option temp = $temp" "echo pisco_block $point_index $state_index" op \
                "print [join $probes]" "destroy all"
            incr state_index
        }
        incr point_index
    }
    return [string map [list @KEY@ $key @PROCESS@ $process @VDD@ [lindex $points 0 0] \
        @INPUT_SOURCES@ [join $sources \n] @PORTS@ [join $nodes] @CELL@ $cell \
        @BLOCKS@ [join $blocks \n]] [::pisco::ngspice::template iddq]]
}

# Output to a dict "point,state" -> {VDD pA VSS pA pin pA ...}, currents into the cell but
# VSS, which leaves it. Every block must appear once, at its own temperature.
proc ::pisco::iddq::parse {inputs points state_count output} {
    set probes [concat [list vvdd vvss] [lmap pin $inputs {::pisco::ngspice::input_source $pin}]]
    set pins [concat [list VDD VSS] $inputs]
    set blocks {}
    set current ""
    foreach line [split $output \n] {
        if {[regexp {^pisco_block (\d+) (\d+)\s*$} $line -> point state]} {
            set current $point,$state
            if {[dict exists $blocks $current]} { error "block $current appears twice" }
            dict set blocks $current {}
            continue
        }
        if {$current eq ""} continue
        if {[regexp {^Doing analysis at TEMP = (\S+)} $line -> temp]} {
            set wanted [lindex $points [lindex [split $current ,] 0] 1]
            if {abs($temp - $wanted) > 1e-6} { error "block $current ran at $temp C, not $wanted C" }
            if {[dict exists $blocks $current temp]} { error "block $current has two analyses" }
            dict set blocks $current temp $temp
            continue
        }
        if {[regexp {^i\((\S+)\)\s+=\s+(\S+)\s*$} $line -> probe value]} {
            if {![string is double -strict $value]} { error "block $current: i($probe) is not a number: '$value'" }
            if {[dict exists $blocks $current $probe]} { error "block $current: i($probe) printed twice" }
            dict set blocks $current $probe $value
        }
    }
    set result {}
    for {set point 0} {$point < [llength $points]} {incr point} {
        for {set state 0} {$state < $state_count} {incr state} {
            if {![dict exists $blocks $point,$state]} { error "block $point,$state is missing" }
            set block [dict get $blocks $point,$state]
            if {![dict exists $block temp]} { error "block $point,$state has no analysis" }
            set currents {}
            foreach probe $probes pin $pins {
                if {![dict exists $block $probe]} { error "block $point,$state: i($probe) is missing" }
                set amps [dict get $block $probe]
                dict set currents $pin [expr {($pin eq "VSS" ? $amps : -$amps) * 1e12}]
            }
            dict set result $point,$state $currents
        }
    }
    if {[dict size $blocks] != [dict size $result]} {
        error "output has [dict size $blocks] blocks, the deck asked for [dict size $result]"
    }
    ::pisco::ngspice::complete $output
    return $result
}

# Direct IDDQ runs of the kit SPICE netlist for the given states at the given points. A state
# is an input vector and a bus level. A state with a bus level holds the three-state output
# at that level with a source of its own, like an input, so those states run in a second deck,
# and the output of the others is left open.
proc ::pisco::iddq::reference {cell inputs bus_pin states process points jobs} {
    return [lindex [references $cell $inputs $bus_pin $states [list [list $process $points]] $jobs] 0]
}

# The same for several runs {process points}, all decks in one batch so that the sections
# share the workers. Returns the currents of each run in order.
proc ::pisco::iddq::references {cell inputs bus_pin states runs jobs} {
    set kit [::pisco::kit]
    set ports [ports [dict get $kit spice] $cell]
    set key [::pisco::ngspice::model_key {cornerMOSlv.lib sg13g2_stdcell.spice}]
    set groups [dict create open {} driven {}]
    set index 0
    foreach state $states {
        lassign $state vector bus
        if {[llength $vector] != [llength $inputs]} {
            error "cell $cell: state [join $vector {}] does not match inputs $inputs"
        }
        if {$bus eq ""} {
            dict lappend groups open [list $index $vector]
        } elseif {$bus in {0 1} && $bus_pin ne ""} {
            dict lappend groups driven [list $index [concat $vector $bus]]
        } else {
            error "cell $cell: state [join $vector {}] has bus level '$bus' on bus pin '$bus_pin'"
        }
        incr index
    }
    set batch {}
    set taken {}
    foreach run $runs {
        lassign $run process points
        dict for {group entries} $groups {
            if {![llength $entries]} continue
            set pins [expr {$group eq "driven" ? [concat $inputs [list $bus_pin]] : $inputs}]
            set vectors [lmap entry $entries {lindex $entry 1}]
            set text [deck $cell $ports $pins $vectors $process $points $key]
            lappend batch [dict create text $text parser [list ::pisco::iddq::parse $pins $points [llength $vectors]]]
            lappend taken [list $run [lmap entry $entries {lindex $entry 0}]]
        }
    }
    set currents {}
    foreach entry $taken result [::pisco::ngspice::run $batch $jobs char_iddq] {
        lassign $entry run indices
        set points [lindex $run 1]
        for {set point 0} {$point < [llength $points]} {incr point} {
            set position 0
            foreach index $indices {
                dict set currents $run $point,$index [dict get $result $point,$position]
                incr position
            }
        }
    }
    return [lmap run $runs {dict get $currents $run}]
}

# Bus pin and states {vector bus} of a contributor model, in its own order
proc ::pisco::iddq::model_states {model} {
    set buses [dict keys [dict get $model three_state]]
    if {[llength $buses] > 1} { error "cell [dict get $model name]: more than one three-state output ($buses)" }
    return [list [lindex $buses 0] [lmap state [dict get $model states] {list [dict get $state vector] [dict get $state bus]}]]
}

# Runs the reference of one cell at the unseen points of each process section
proc ::pisco::iddq::characterise {cell inputs bus_pin states processes points jobs} {
    variable results
    set runs [lmap process $processes {list $process $points}]
    foreach process $processes currents [references $cell $inputs $bus_pin $states $runs $jobs] {
        dict set results $cell $process unseen [dict create inputs $inputs bus_pin $bus_pin states $states \
            points $points currents $currents]
    }
}

# Runs the reference of one cell at the corners' own points. The corners of one process
# section share one run, and each corner keeps its own point's currents by state index.
proc ::pisco::iddq::characterise_corners {cell inputs bus_pin states corners jobs} {
    variable results
    set sections {}
    dict for {name corner} $corners {
        dict lappend sections [dict get $corner process] $name
    }
    set runs {}
    dict for {process names} $sections {
        lappend runs [list $process [lmap name $names {list [dict get $corners $name vdd] [dict get $corners $name temp]}]]
    }
    foreach run $runs currents [references $cell $inputs $bus_pin $states $runs $jobs] {
        lassign $run process points
        set names [dict get $sections $process]
        set point_index 0
        foreach name $names point $points {
            set by_state {}
            for {set state 0} {$state < [llength $states]} {incr state} {
                dict set by_state $state [dict get $currents $point_index,$state]
            }
            dict set results $cell $process corners $name [dict create inputs $inputs bus_pin $bus_pin \
                states $states point $point currents $by_state]
            incr point_index
        }
    }
    return [dict size $sections]
}

# Reference at the unseen points, as "point,state" -> currents
proc ::pisco::iddq::stored {cell inputs bus_pin states process points} {
    variable results
    if {![dict exists $results $cell $process unseen]} {
        error "no IDDQ reference of cell $cell at process $process (run char_iddq first)"
    }
    set entry [dict get $results $cell $process unseen]
    foreach key {inputs bus_pin states points} {
        if {[dict get $entry $key] ne [set $key]} {
            error "the IDDQ reference of cell $cell at process $process was run for other $key"
        }
    }
    return [dict get $entry currents]
}

# Reference at one corner: inputs, bus pin, states {vector bus}, point and currents by state
# index. A corner defined again at another point no longer matches its run.
proc ::pisco::iddq::at_corner {cell name corner} {
    variable results
    set process [dict get $corner process]
    if {![dict exists $results $cell $process corners $name]} {
        error "no IDDQ reference of cell $cell at corner $name (run char_iddq -cell $cell -corner $name first)"
    }
    set entry [dict get $results $cell $process corners $name]
    lassign [dict get $entry point] vdd temp
    if {abs($vdd - [dict get $corner vdd]) > 1e-9 || abs($temp - [dict get $corner temp]) > 1e-9} {
        error "the IDDQ reference of cell $cell at corner $name was run at $vdd V $temp C, not [dict get $corner vdd] V [dict get $corner temp] C"
    }
    return $entry
}
