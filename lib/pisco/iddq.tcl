namespace eval ::pisco::iddq {
    variable results {}         ;# cell -> process -> inputs, vectors, points, currents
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

# Direct IDDQ runs of the kit SPICE netlist for the given states at the given points
proc ::pisco::iddq::reference {cell inputs vectors process points jobs} {
    set kit [::pisco::kit]
    set ports [ports [dict get $kit spice] $cell]
    set key [::pisco::ngspice::model_key {cornerMOSlv.lib sg13g2_stdcell.spice}]
    set text [deck $cell $ports $inputs $vectors $process $points $key]
    set job [dict create text $text parser [list ::pisco::iddq::parse $inputs $points [llength $vectors]]]
    return [lindex [::pisco::ngspice::run [list $job] $jobs char_iddq] 0]
}

# Runs the reference of one cell at each process section and keeps it for the checks
proc ::pisco::iddq::characterise {cell inputs vectors processes points jobs} {
    variable results
    foreach process $processes {
        dict set results $cell $process [dict create inputs $inputs vectors $vectors points $points \
            currents [reference $cell $inputs $vectors $process $points $jobs]]
    }
}

proc ::pisco::iddq::stored {cell inputs vectors process points} {
    variable results
    if {![dict exists $results $cell $process]} {
        error "no IDDQ reference of cell $cell at process $process (run char_iddq first)"
    }
    set entry [dict get $results $cell $process]
    foreach key {inputs vectors points} {
        if {[dict get $entry $key] ne [set $key]} {
            error "the IDDQ reference of cell $cell at process $process was run for other $key"
        }
    }
    return [dict get $entry currents]
}
