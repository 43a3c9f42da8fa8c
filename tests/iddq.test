source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::tests_dir cases contrib]
test_kit
set spice [dict get [::pisco::kit] spice]
set points {{1.2 25} {1.13 -37}}
set vectors {{0} {1}}
set inverter_output [file join $::tests_dir cases iddq inv_1_two_points.out]

# Output of a good reference run, with one line changed
proc edited {map} {
    set text [read_text $::inverter_output]
    set changed [string map $map $text]
    if {$changed eq $text} { error "the edit $map changed nothing" }
    return $changed
}

# PORTS AND DECK

test iddq-ports {port order comes from the .subckt line of the SPICE netlist} -body {
    ::pisco::iddq::ports $spice sg13g2_nor4_2
} -result {Y A B C D VDD VSS}

test iddq-ports-unknown-cell {a cell that is not in the netlist fails} -body {
    ::pisco::iddq::ports $spice nokit_cell
} -returnCodes error -match glob -result {cell nokit_cell is not in *}

test iddq-deck-blocks {one op for every state at every point, all inside .control} -body {
    set text [::pisco::iddq::deck sg13g2_inv_1 {Y A VDD VSS} {A} $vectors tt $points key]
    set control [string range $text [string first .control $text] end]
    set outside [string range $text 0 [string first .control $text]]
    list [regexp -all -line {^op$} $control] [regexp -all -line {^\.(op|dc|tran)\M} $outside] \
        [regexp -all -line {^alter vin_a dc = 1.13$} $control] [regexp -all -line {^option temp = -37$} $control]
} -result {4 0 1 2}

test iddq-deck-input-not-a-port {an input missing from the ports fails} -body {
    ::pisco::iddq::deck sg13g2_inv_1 {Y A VDD VSS} {B} $vectors tt $points key
} -returnCodes error -match glob -result {*input B is not a port*}

test iddq-deck-short-state {a state shorter than the inputs fails} -body {
    ::pisco::iddq::deck sg13g2_nand2_1 {Y A B VDD VSS} {A B} {{0 1} {1}} tt $points key
} -returnCodes error -match glob -result {*state 1 does not match inputs A B}

# PARSER

test iddq-parse-good {every point and state is read, currents into the cell but VSS} -body {
    set result [::pisco::iddq::parse {A} $points 2 [read_text $inverter_output]]
    set block [dict get $result 1,1]
    list [lsort [dict keys $result]] [lsort [dict keys $block]] \
        [close_enough [expr {[dict get $block VDD] + [dict get $block A]}] [dict get $block VSS] 1e-4]
} -result {{0,0 0,1 1,0 1,1} {A VDD VSS} 1}

test iddq-parse-missing-block {a block that is not in the output fails} -body {
    ::pisco::iddq::parse {A} $points 2 [edited {"pisco_block 1 1" "pisco_block 1 0"}]
} -returnCodes error -match glob -result {*twice*}

test iddq-parse-wrong-temperature {a block run at another temperature fails} -body {
    ::pisco::iddq::parse {A} $points 2 [edited {"TEMP = -37.000000" "TEMP = 27.000000"}]
} -returnCodes error -match glob -result {*ran at 27.000000 C, not -37 C}

test iddq-parse-garbled {a current that is not a number fails} -body {
    set text [read_text $::inverter_output]
    regsub {i\(vin_a\) = \S+} $text {i(vin_a) = 1.0e-1x} text
    ::pisco::iddq::parse {A} $points 2 $text
} -returnCodes error -match glob -result {*is not a number*}

test iddq-parse-missing-current {a current that is not printed fails} -body {
    set text [read_text $::inverter_output]
    regsub {i\(vvss\) = \S+\n} $text {} text
    ::pisco::iddq::parse {A} $points 2 $text
} -returnCodes error -match glob -result {*i(vvss) is missing}

test iddq-parse-cut {output cut off before ngspice's closing line fails} -body {
    set text [read_text $::inverter_output]
    ::pisco::iddq::parse {A} $points 2 [string range $text 0 [expr {[string last "ngspice-45 done" $text] - 1}]]
} -returnCodes error -match glob -result {*cut off*}

test iddq-parse-empty {empty output fails} -body {
    ::pisco::iddq::parse {A} $points 2 ""
} -returnCodes error -match glob -result {block 0,0 is missing}

# SECOND SIMULATION

test iddq-reference-against-hand-deck {the reference of NOR4 at A=1 equals a hand-written run of the cell} -body {
    set reference [dict get [::pisco::iddq::reference sg13g2_nor4_2 {A B C D} {} {{{1 0 0 0} {}}} tt {{1.2 25}} 1] 0,0]
    set hand [book [run_deck nor4_a_cell.sp] {vvdd VDD vvss VSS va A vb B vc C vd D}]
    set wrong {}
    foreach pin {VDD VSS A B C D} {
        set expected [expr {[dict get $hand $pin] * 1e12}]
        if {![close_enough [dict get $reference $pin] $expected 1e-3]} {
            lappend wrong "$pin: reference [dict get $reference $pin] pA, hand deck $expected pA"
        }
    }
    set wrong
} -result {}

# THREE-STATE OUTPUT ON A BUS

# Blocks of the disabled sg13g2_ebufn_2 probe deck: {float|z0|z1 T A} -> source -> A
proc probe_blocks {} {
    global probe_blocks
    if {[info exists probe_blocks]} { return $probe_blocks }
    set folder [file join $::test_build probe]
    ::pisco::ngspice::prepare_folder $folder
    file copy -force [file join $::tests_dir cases probes ebufn_2_disabled.sp] $folder
    set output [exec env -C $folder PDK=ihp-sg13g2 ngspice -b ebufn_2_disabled.sp 2>@1]
    set blocks {}
    set label ""
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^(float|z0|z1) T=(\S+) A=(\S+)$} $line -> kind temp level]} {
            set label [list $kind $temp $level]
        } elseif {$label ne "" && [regexp {^i\((\S+)\) = (\S+)$} $line -> source value]} {
            if {![string is double -strict $value]} { error "probe: i($source) is '$value'" }
            dict set blocks $label $source $value
        }
    }
    if {[dict size $blocks] != 12} { error "probe printed [dict size $blocks] blocks, not 12" }
    set probe_blocks $blocks
    return $blocks
}

test iddq-reference-bus-levels {the reference holds Z at each bus level with its own source, as a hand deck does} -body {
    set reference [::pisco::iddq::reference sg13g2_ebufn_2 {A TE_B} Z {{{0 0} {}} {{0 1} 0} {{1 1} 1}} tt {{1.2 25}} 2]
    set saved $::cases
    set ::cases [file join $::tests_dir cases iddq]
    set wrong {}
    foreach index {1 2} deck {ebufn_2_bus0.sp ebufn_2_bus1.sp} {
        set hand [book [run_deck $deck] {vvdd VDD vvss VSS va A vte TE_B vz Z}]
        foreach pin {VDD VSS A TE_B Z} {
            set expected [expr {[dict get $hand $pin] * 1e12}]
            if {![close_enough [dict get $reference 0,$index $pin] $expected 1e-3]} {
                lappend wrong "$deck $pin: reference [dict get $reference 0,$index $pin] pA, hand deck $expected pA"
            }
        }
    }
    set ::cases $saved
    list [lsort [dict keys [dict get $reference 0,0]]] $wrong
} -result {{A TE_B VDD VSS} {}}

test iddq-reference-bus-without-pin {a bus level on a cell without a three-state output is refused} -body {
    ::pisco::iddq::reference sg13g2_inv_1 {A} {} {{{1} 0}} tt {{1.2 25}} 1
} -returnCodes error -result {cell sg13g2_inv_1: state 1 has bus level '0' on bus pin ''}

test iddq-reference-bus-garbled {a bus level of 2 is refused} -body {
    ::pisco::iddq::reference sg13g2_ebufn_2 {A TE_B} Z {{{0 1} 2}} tt {{1.2 25}} 1
} -returnCodes error -result {cell sg13g2_ebufn_2: state 01 has bus level '2' on bus pin 'Z'}

# Second review, case S1: a floating Z leaves the two off networks in series sharing VDD, so
# it draws less than the bus at 0 (129 pW against 185 pW when the case was found).
test iddq-floating-z-below-bus {with A=0, TE_B=1 at tt 1.20 V 25 C the floating-Z probe gives less power than the bus-0 row} -body {
    test_kit
    define_cell sg13g2_ebufn_2
    char_leakage -process tt
    set bus0 ""
    foreach result [::pisco::evaluate::cell [::pisco::cell_model sg13g2_ebufn_2] tt 1.2 25] {
        if {[dict get $result vector] eq {0 1} && [dict get $result bus] eq "0"} { set bus0 [dict get $result power] }
    }
    # the probe's sources sit with their + node on the cell, so i(v) leaves the cell
    set float [dict get [probe_blocks] {float 25 0}]
    set floating [expr {-1.2 * ([dict get $float vvdd] + [dict get $float vte]) * 1e12}]
    list [expr {$floating < $bus0}] [format %.0f $floating] [format %.0f $bus0]
} -result {1 129 185}

# UNSEEN CHECK

test iddq-unseen-point-on-grid {a grid that gains an unseen point fails the reference before any run} -body {
    ::pisco::reset
    define_kit ihp-sg13g2 -build $::test_build
    define_grid -vdd {0.9 1.8 0.01} -temp {-55 150 5}
    define_cell sg13g2_inv_1
    char_iddq -cell sg13g2_inv_1 -process tt
} -returnCodes error -result {unseen point 0.93 V -52 C lies on a grid line}

test iddq-unseen-temperature-on-grid {a temperature axis through 52 C fails the check of a model} -body {
    ::pisco::check::unseen_points [dict create vdd {0.95 1.75} temp {-40 52 125}]
} -returnCodes error -result {unseen point 0.93 V 52 C lies on a grid line}

test iddq-check-without-reference {check_iddq before char_iddq is refused} -body {
    ::pisco::reset
    set ::pisco::iddq::results {}
    ::pisco::iddq::stored sg13g2_inv_1 A {} {{0 {}} {1 {}}} tt {{1.13 -37}}
} -returnCodes error -result {no IDDQ reference of cell sg13g2_inv_1 at process tt (run char_iddq first)}

test iddq-check-other-points {a reference run at other points is refused} -body {
    set ::pisco::iddq::results [dict create sg13g2_inv_1 [dict create tt [dict create unseen [dict create inputs A bus_pin {} states {{0 {}} {1 {}}} points {{1.13 -37}} currents {}]]]]
    ::pisco::iddq::stored sg13g2_inv_1 A {} {{0 {}} {1 {}}} tt {{1.37 -37}}
} -returnCodes error -result {the IDDQ reference of cell sg13g2_inv_1 at process tt was run for other points}

# CORNER REFERENCE

proc corner_kit {} {
    test_kit
    define_corner typ_1p20V_25C -process tt -vdd 1.20 -temp 25
    define_corner typ_1p50V_25C -process tt -vdd 1.50 -temp 25
    define_corner slow_1p08V_125C -process ss -vdd 1.08 -temp 125
    define_cell sg13g2_inv_1
}

# The unseen-style run holds the two corner points among other points in another order, so it
# is another deck and another ngspice run. A corner that took the other corner's point would
# be off by far more than the tolerance, because leakage grows fast from 1.2 V to 1.5 V.
test iddq-corner-against-reference {char_iddq -corner at two tt corners of sg13g2_inv_1 gives the currents of a reference run at their points} -body {
    corner_kit
    set sections [char_iddq -cell sg13g2_inv_1 -corner {typ_1p50V_25C typ_1p20V_25C} -jobs 1]
    set other [::pisco::iddq::reference sg13g2_inv_1 A {} {{0 {}} {1 {}}} tt {{1.13 -37} {1.5 25} {1.2 25}} 1]
    set wrong {}
    foreach name {typ_1p20V_25C typ_1p50V_25C} point {2 1} {
        set entry [::pisco::iddq::at_corner sg13g2_inv_1 $name [::pisco::corner $name]]
        foreach state {0 1} {
            foreach pin {VDD VSS A} {
                set corner_value [dict get $entry currents $state $pin]
                set reference_value [dict get $other $point,$state $pin]
                if {![close_enough $corner_value $reference_value 1e-6]} {
                    lappend wrong "$name state $state $pin: corner $corner_value pA, reference $reference_value pA"
                }
            }
        }
    }
    set low [dict get [::pisco::iddq::at_corner sg13g2_inv_1 typ_1p20V_25C [::pisco::corner typ_1p20V_25C]] currents 1 VDD]
    set high [dict get [::pisco::iddq::at_corner sg13g2_inv_1 typ_1p50V_25C [::pisco::corner typ_1p50V_25C]] currents 1 VDD]
    list $sections $wrong [expr {$high > 1.2 * $low}]
} -result {1 {} 1}

test iddq-corner-beside-unseen {unseen and corner references of one cell and section stand side by side} -body {
    corner_kit
    char_iddq -cell sg13g2_inv_1 -corner typ_1p20V_25C -jobs 1
    set before [::pisco::iddq::at_corner sg13g2_inv_1 typ_1p20V_25C [::pisco::corner typ_1p20V_25C]]
    char_iddq -cell sg13g2_inv_1 -process tt -jobs 1
    set points [::pisco::check::unseen_points [::pisco::grid]]
    set unseen [::pisco::iddq::stored sg13g2_inv_1 A {} {{0 {}} {1 {}}} tt $points]
    set after [::pisco::iddq::at_corner sg13g2_inv_1 typ_1p20V_25C [::pisco::corner typ_1p20V_25C]]
    char_iddq -cell sg13g2_inv_1 -corner typ_1p20V_25C -jobs 1
    list [dict size $unseen] [expr {$before eq $after}] \
        [dict size [::pisco::iddq::stored sg13g2_inv_1 A {} {{0 {}} {1 {}}} tt $points]]
} -result {40 1 40}

test iddq-corner-sections {corners of two process sections take one run each and keep their own process} -body {
    corner_kit
    set sections [char_iddq -cell sg13g2_inv_1 -corner {typ_1p20V_25C slow_1p08V_125C} -jobs 2]
    set slow [::pisco::iddq::at_corner sg13g2_inv_1 slow_1p08V_125C [::pisco::corner slow_1p08V_125C]]
    set typical [::pisco::iddq::at_corner sg13g2_inv_1 typ_1p20V_25C [::pisco::corner typ_1p20V_25C]]
    list $sections [dict get $slow point] [lmap state {0 1} {expr {[dict get $slow currents $state VDD] > 3 * [dict get $typical currents $state VDD]}}] \
        [dict exists $::pisco::iddq::results sg13g2_inv_1 ss corners slow_1p08V_125C]
} -result {2 {1.08 125.0} {1 1} 1}

test iddq-sections-one-batch {the decks of several sections go to the runner in one batch and give the currents of separate runs} -setup {
    rename ::pisco::ngspice::run ::pisco::ngspice::real_run
    set ::batches {}
    proc ::pisco::ngspice::run {jobs workers label} {
        lappend ::batches [llength $jobs]
        return [real_run $jobs $workers $label]
    }
} -body {
    set states {{{0 0} {}} {{0 1} 0} {{0 1} 1} {{1 0} {}}}
    set runs {{tt {{1.2 25}}} {ss {{1.08 125} {1.35 125}}}}
    set together [::pisco::iddq::references sg13g2_ebufn_2 {A TE_B} Z $states $runs 2]
    set alone [lmap run $runs {::pisco::iddq::reference sg13g2_ebufn_2 {A TE_B} Z $states {*}$run 2}]
    list $::batches [expr {$together eq $alone}] [dict size [lindex $together 1]] \
        [expr {[dict get [lindex $together 1] 0,1 VDD] != [dict get [lindex $together 1] 1,1 VDD]}]
} -cleanup {
    rename ::pisco::ngspice::run {}
    rename ::pisco::ngspice::real_run ::pisco::ngspice::run
} -result {{4 2 2} 1 8 1}

test iddq-corner-without-run {a corner without its run is refused} -body {
    corner_kit
    ::pisco::iddq::at_corner sg13g2_inv_1 typ_1p50V_25C [::pisco::corner typ_1p50V_25C]
} -returnCodes error -result {no IDDQ reference of cell sg13g2_inv_1 at corner typ_1p50V_25C (run char_iddq -cell sg13g2_inv_1 -corner typ_1p50V_25C first)}

test iddq-corner-other-point {a corner whose point differs from its run is refused} -body {
    set ::pisco::iddq::results [dict create sg13g2_inv_1 [dict create tt [dict create corners [dict create typ_1p20V_25C \
        [dict create inputs A bus_pin {} states {{0 {}} {1 {}}} point {1.2 25} currents {}]]]]]
    ::pisco::iddq::at_corner sg13g2_inv_1 typ_1p20V_25C {process tt vdd 1.2 temp 27}
} -returnCodes error -result {the IDDQ reference of cell sg13g2_inv_1 at corner typ_1p20V_25C was run at 1.2 V 25 C, not 1.2 V 27 C}

test iddq-corner-with-process {-corner and -process together are refused} -body {
    corner_kit
    char_iddq -cell sg13g2_inv_1 -corner typ_1p20V_25C -process tt
} -returnCodes error -result {char_iddq: -corner runs at each corner's own process section, so -process cannot be given with it}

test iddq-corner-undefined {a corner that is not defined is refused} -body {
    corner_kit
    char_iddq -cell sg13g2_inv_1 -corner {typ_1p20V_25C nokit_corner}
} -returnCodes error -result {corner nokit_corner is not defined}

cleanupTests
