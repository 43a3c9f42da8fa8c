source [file join [file dirname [file normalize [info script]]] common.tcl]

test_kit
set cases [file join $::tests_dir cases tables]

proc relative {a b} {
    return [expr {abs($a - $b) / abs($b)}]
}

# AXIS

test tables-axis-values {an axis holds every step from start to stop} -body {
    set values [::pisco::tables::axis 0.95 1.75 0.05]
    list [llength $values] [lindex $values 0] [lindex $values 8] [lindex $values end]
} -result {17 0.95 1.35 1.75}

test tables-axis-temperatures {the default temperature axis} -body {
    set values [::pisco::tables::axis -40 125 5]
    list [llength $values] [lindex $values 0] [lindex $values 13] [lindex $values end]
} -result {34 -40 25 125}

test tables-axis-zero-step {a zero step fails} -body {
    ::pisco::tables::axis 0.95 1.75 0
} -returnCodes error -result {grid axis 0.95 to 1.75 by 0 is empty}

test tables-axis-negative-step {a negative step fails} -body {
    ::pisco::tables::axis 0.95 1.75 -0.05
} -returnCodes error -result {grid axis 0.95 to 1.75 by -0.05 is empty}

test tables-axis-reversed {a stop below the start fails} -body {
    ::pisco::tables::axis 1.75 0.95 0.05
} -returnCodes error -result {grid axis 1.75 to 0.95 by 0.05 is empty}

test tables-axis-not-a-number {a value that is not a number fails} -body {
    ::pisco::tables::axis 0.95 1.75 0.05V
} -returnCodes error -result {grid axis needs numbers, got '0.05V'}

test tables-axis-not-whole-steps {a range that is not a whole number of steps fails} -body {
    ::pisco::tables::axis 0.95 1.75 0.3
} -returnCodes error -result {grid axis 0.95 to 1.75 is not a whole number of 0.3 steps}

# INTERPOLATION

# A table of 3 voltages by 3 temperatures with distinct positive values, rows by temperature
set volts {1.0 1.2 1.4}
set temps {0 50 100}
set rows {
    {2.0e-12 3.0e-12 5.0e-12}
    {7.0e-12 1.1e-11 1.3e-11}
    {1.7e-11 1.9e-11 2.3e-11}
}

# exp of the bilinear mix of the logs, written as a product of powers of the corners;
# f00 is at the lower voltage and temperature, f01 at the higher voltage
proc log_mix {f00 f01 f10 f11 u w} {
    return [expr {pow($f00, (1 - $u) * (1 - $w)) * pow($f01, $u * (1 - $w))
                  * pow($f10, (1 - $u) * $w) * pow($f11, $u * $w)}]
}

proc linear_mix {f00 f01 f10 f11 u w} {
    return [expr {(1 - $u) * (1 - $w) * $f00 + $u * (1 - $w) * $f01 + (1 - $u) * $w * $f10 + $u * $w * $f11}]
}

test tables-interpolate-first-interval {off the grid in the first interval of both axes} -body {
    # 1.07 V is 0.35 of the way from 1.0 to 1.2 V, 20 C is 0.4 of the way from 0 to 50 C
    lassign [::pisco::tables::interpolate $volts $temps $rows 1.07 20] value flag
    set expected [log_mix 2.0e-12 3.0e-12 7.0e-12 1.1e-11 0.35 0.4]
    list [expr {[relative $value $expected] < 1e-9}] $flag
} -result {1 0}

test tables-interpolate-last-interval {off the grid in the last interval of both axes} -body {
    # 1.33 V is 0.65 of the way from 1.2 to 1.4 V, 71 C is 0.42 of the way from 50 to 100 C
    lassign [::pisco::tables::interpolate $volts $temps $rows 1.33 71] value flag
    set expected [log_mix 1.1e-11 1.3e-11 1.9e-11 2.3e-11 0.65 0.42]
    list [expr {[relative $value $expected] < 1e-9}] $flag
} -result {1 0}

test tables-interpolate-not-linear {the log mix differs from the linear mix on these corners} -body {
    lassign [::pisco::tables::interpolate $volts $temps $rows 1.07 20] value flag
    expr {[relative $value [linear_mix 2.0e-12 3.0e-12 7.0e-12 1.1e-11 0.35 0.4]] > 1e-3}
} -result 1

test tables-interpolate-other-sign {a corner of the other sign makes the mix linear on the current} -body {
    set mixed {
        {2.0e-12 -3.0e-12 5.0e-12}
        {7.0e-12 1.1e-11 1.3e-11}
        {1.7e-11 1.9e-11 2.3e-11}
    }
    lassign [::pisco::tables::interpolate $volts $temps $mixed 1.07 20] value flag
    set expected [linear_mix 2.0e-12 -3.0e-12 7.0e-12 1.1e-11 0.35 0.4]
    list [expr {[relative $value $expected] < 1e-9}] $flag
} -result {1 0}

test tables-interpolate-zero-corner {a zero corner makes the mix linear on the current} -body {
    set zero {
        {2.0e-12 3.0e-12 5.0e-12}
        {7.0e-12 1.1e-11 1.3e-11}
        {1.7e-11 1.9e-11 0.0}
    }
    lassign [::pisco::tables::interpolate $volts $temps $zero 1.33 71] value flag
    set expected [linear_mix 1.1e-11 1.3e-11 1.9e-11 0.0 0.65 0.42]
    list [expr {[relative $value $expected] < 1e-9}] $flag
} -result {1 0}

test tables-interpolate-all-negative {all-negative corners mix on the log of the magnitude and keep the sign} -body {
    set negative [lmap row $rows {lmap value $row {expr {-$value}}}]
    lassign [::pisco::tables::interpolate $volts $temps $negative 1.07 20] value flag
    set expected [expr {-[log_mix 2.0e-12 3.0e-12 7.0e-12 1.1e-11 0.35 0.4]}]
    list [expr {$value < 0}] [expr {[relative $value $expected] < 1e-9}] $flag
} -result {1 1 0}

test tables-interpolate-below-voltage {below the voltage axis: extrapolated from the first interval, flagged} -body {
    # 0.9 V is -0.5 of the way from 1.0 to 1.2 V
    lassign [::pisco::tables::interpolate $volts $temps $rows 0.9 20] value flag
    list [expr {[relative $value [log_mix 2.0e-12 3.0e-12 7.0e-12 1.1e-11 -0.5 0.4]] < 1e-9}] $flag
} -result {1 1}

test tables-interpolate-above-voltage {above the voltage axis: extrapolated from the last interval, flagged} -body {
    # 1.5 V is 1.5 of the way from 1.2 to 1.4 V
    lassign [::pisco::tables::interpolate $volts $temps $rows 1.5 71] value flag
    list [expr {[relative $value [log_mix 1.1e-11 1.3e-11 1.9e-11 2.3e-11 1.5 0.42]] < 1e-9}] $flag
} -result {1 1}

test tables-interpolate-below-temperature {below the temperature axis: extrapolated from the first interval, flagged} -body {
    # -10 C is -0.2 of the way from 0 to 50 C
    lassign [::pisco::tables::interpolate $volts $temps $rows 1.07 -10] value flag
    list [expr {[relative $value [log_mix 2.0e-12 3.0e-12 7.0e-12 1.1e-11 0.35 -0.2]] < 1e-9}] $flag
} -result {1 1}

test tables-interpolate-above-temperature {above the temperature axis: extrapolated from the last interval, flagged} -body {
    # 110 C is 1.2 of the way from 50 to 100 C
    lassign [::pisco::tables::interpolate $volts $temps $rows 1.33 110] value flag
    list [expr {[relative $value [log_mix 1.1e-11 1.3e-11 1.9e-11 2.3e-11 0.65 1.2]] < 1e-9}] $flag
} -result {1 1}

test tables-interpolate-edges-not-flagged {the ends of both axes are inside, not flagged} -body {
    lmap point {{1.0 0} {1.4 0} {1.0 100} {1.4 100}} {
        lindex [::pisco::tables::interpolate $volts $temps $rows {*}$point] 1
    }
} -result {0 0 0 0}

test tables-interpolate-grid-points {every grid point gives its table value exactly} -body {
    set problems {}
    foreach temp $temps row $rows {
        foreach volt $volts expected $row {
            lassign [::pisco::tables::interpolate $volts $temps $rows $volt $temp] value flag
            if {$value != $expected || $flag} {
                lappend problems [format "%s V %s C: %.17g, flag %s, table %s (relative %.2g)" \
                    $volt $temp $value $flag $expected [relative $value $expected]]
            }
        }
    }
    set problems
} -result {}

test tables-interpolate-grid-points-linear {grid points of a table with a zero corner give their values exactly} -body {
    set zero {
        {2.0e-12 0.0 5.0e-12}
        {7.0e-12 -1.1e-11 1.3e-11}
        {1.7e-11 1.9e-11 2.3e-11}
    }
    set problems {}
    foreach temp {0 50} row [lrange $zero 0 1] {
        foreach volt {1.0 1.2} expected [lrange $row 0 1] {
            lassign [::pisco::tables::interpolate $volts $temps $zero $volt $temp] value flag
            if {$value != $expected || $flag} { lappend problems "$volt V $temp C: $value, flag $flag" }
        }
    }
    set problems
} -result {}

test tables-interpolate-not-a-number {a corner that is not a number fails} -body {
    set garbled {
        {2.0e-12 3.0e-12 5.0e-12}
        {7.0e-12 1.1e-11 1.3e-11}
        {1.7e-11 1.9e-11 2.3e-1l}
    }
    ::pisco::tables::interpolate $volts $temps $garbled 1.33 71
} -returnCodes error -result {table holds a value that is not a number: '2.3e-1l'}

test tables-interpolate-one-point-axis {an axis of one point fails} -body {
    ::pisco::tables::interpolate {1.0} $temps {{2.0e-12} {7.0e-12} {1.7e-11}} 1.0 20
} -returnCodes error -result {an axis needs two points at least}

# PARSER

set parse_volts {1.0 1.2}
set parse_temps {25 85}
set good_table [list \
    bulk0 {{-1.250000e-15 -3.500000e-15} {-4.500000e-13 -9.750000e-13}} \
    top1 {{2.000000e-10 2.400000e-10} {3.100000e-09 3.300000e-09}}]

test tables-parse-two-temperatures {a hand-written output at two temperatures parses to two rows per terminal} -body {
    ::pisco::tables::parse $parse_temps $parse_volts {bulk0 top1} [read_text [file join $cases two-temperatures.out]]
} -result $good_table

test tables-parse-reversed-blocks {blocks are keyed by their TEMP line, not by their order} -body {
    ::pisco::tables::parse $parse_temps $parse_volts {bulk0 top1} [read_text [file join $cases reversed.out]]
} -result $good_table

test tables-parse-temperature-written-otherwise {temperatures given as 25.0 and 85.00 match the blocks} -body {
    ::pisco::tables::parse {25.0 85.00} $parse_volts {bulk0 top1} [read_text [file join $cases two-temperatures.out]]
} -result $good_table

test tables-parse-repeated-measure {a measure twice in one block fails} -body {
    ::pisco::tables::parse $parse_temps $parse_volts {bulk0 top1} [read_text [file join $cases repeated-measure.out]]
} -returnCodes error -result {measure top1_1 appears twice in one block}

test tables-parse-missing-terminal {a terminal the output does not hold fails} -body {
    ::pisco::tables::parse $parse_temps $parse_volts {bulk0 gate1 top1} [read_text [file join $cases two-temperatures.out]]
} -returnCodes error -result {measure gate1_0 missing at 25 C}

test tables-parse-fewer-temperatures {an output with fewer blocks than temperatures asked for fails} -body {
    ::pisco::tables::parse {25 55 85} $parse_volts {bulk0 top1} [read_text [file join $cases two-temperatures.out]]
} -returnCodes error -result {output has 2 temperature blocks, the deck asked for 3}

# DECK

set key [::pisco::ngspice::model_key {cornerMOSlv.lib}]
set grid [::pisco::grid]
set off_nmos {
    body {{top1 gate1 bottom1 bulk0 sg13_lv_nmos 1.48 0.13 2 1}}
    terminals {top1 {VDD 1} gate1 {A 0} bottom1 {VSS 0} bulk0 {VSS 0}}
}

# Lines of a deck outside its .control block
proc outside_control {text} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set word [string tolower [lindex [regexp -inline {^\s*\S+} $line] 0]]
        if {[string trim $word] eq ".control"} { set inside 1; continue }
        if {[string trim $word] eq ".endc"} { set inside 0; continue }
        if {!$inside} { lappend lines $line }
    }
    return $lines
}

proc analysis_cards {text} {
    return [lsearch -all -inline -regexp [outside_control $text] {(?i)^\s*\.(dc|op|tran|ac|noise|tf|pz|sens|disto|pss|sp)\M}]
}

# Every contributor of every state of sg13g2_nor4_2
proc nor4_contributors {} {
    define_cell sg13g2_nor4_2
    set contributors {}
    foreach state [dict get [::pisco::cell_model sg13g2_nor4_2] states] {
        lappend contributors {*}[dict get $state contributors]
    }
    return $contributors
}

test tables-deck-no-analysis-card {no analysis card outside .control, for the off NMOS and every contributor of sg13g2_nor4_2} -body {
    set found {}
    foreach contributor [concat [list $off_nmos] [nor4_contributors]] {
        foreach process {tt ss} {
            set text [::pisco::tables::deck $contributor $process $grid $key]
            if {[string first .control $text] < 0 || [string first .endc $text] < 0} { lappend found "no .control block" }
            lappend found {*}[analysis_cards $text]
        }
    }
    set found
} -result {}

test tables-deck-finds-analysis-card {the card search sees a .dc card put outside .control} -body {
    set text [::pisco::tables::deck $off_nmos tt $grid $key]
    analysis_cards [string map [list ".control\n" ".dc vsup 0.95 1.75 0.05\n.control\n"] $text]
} -result {{.dc vsup 0.95 1.75 0.05}}

test tables-deck-names-no-cell {no deck of a sg13g2_nor4_2 contributor names the cell or a device of it} -body {
    set found {}
    set contributors [nor4_contributors]
    if {![llength $contributors]} { error "sg13g2_nor4_2 has no contributor" }
    foreach contributor $contributors {
        set text [::pisco::tables::deck $contributor tt $grid $key]
        lappend found {*}[regexp -all -inline {sg13g2_\w+|nor4\w*|\mM[PN]\d+\M} $text]
    }
    lsort -unique $found
} -result {}

test tables-deck-key-line {the deck carries the model key on a comment line} -body {
    set lines [split [::pisco::tables::deck $off_nmos tt $grid $key] \n]
    list [string length $key] [llength [lsearch -all -exact $lines "* model key $key"]]
} -result {64 1}

test tables-deck-process {the deck loads mos_tt from cornerMOSlv.lib} -body {
    set lines [split [::pisco::tables::deck $off_nmos tt $grid $key] \n]
    lsearch -all -inline -regexp $lines {^\.lib }
} -result {{.lib cornerMOSlv.lib mos_tt}}

test tables-deck-grid {the deck sweeps the voltage axis, loops over every temperature and measures every terminal at every voltage} -body {
    set text [::pisco::tables::deck $off_nmos tt $grid $key]
    set lines [split $text \n]
    set loop [lsearch -inline -regexp $lines {^foreach temp_c }]
    set measures [lsearch -all -inline -regexp $lines {^\s*meas dc }]
    list [expr {[lrange $loop 2 end] eq [dict get $grid temp]}] \
        [llength [lsearch -all -regexp $lines {^\s*dc vsup 0.95 1.75 0.05$}]] \
        [llength $measures] [lindex $measures 0] [lindex $measures end]
} -result {1 1 68 {  meas dc bottom1_0 find i(vbottom1) at=0.95} {  meas dc top1_16 find i(vtop1) at=1.75}}

test tables-deck-identical {two identical contributors from different places give identical text} -body {
    set first [dict create lk_type gate_off devices MN0 count 1 \
        body {{top1 gate1 bottom1 bulk0 sg13_lv_nmos 1.48 0.13 2 1}} \
        terminals {top1 {VDD 1} gate1 {A 0} bottom1 {VSS 0} bulk0 {VSS 0}}]
    set second [dict create terminals {bulk0 {VSS 0} bottom1 {VSS 0} gate1 {B 0} top1 {Y 1}} \
        body {{top1 gate1 bottom1 bulk0 sg13_lv_nmos 1.48 0.13 2 1}} devices MN3 lk_type gate_off count 2]
    string equal [::pisco::tables::deck $first tt $grid $key] [::pisco::tables::deck $second tt $grid $key]
} -result 1

test tables-deck-other-process {another process section gives another text, differing in the .lib line only} -body {
    set tt [split [::pisco::tables::deck $off_nmos tt $grid $key] \n]
    set ss [split [::pisco::tables::deck $off_nmos ss $grid $key] \n]
    set differing {}
    foreach a $tt b $ss {
        if {$a ne $b} { lappend differing $a $b }
    }
    set differing
} -result {{.lib cornerMOSlv.lib mos_tt} {.lib cornerMOSlv.lib mos_ss}}

cleanupTests
