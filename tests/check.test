source [file join [file dirname [file normalize [info script]]] common.tcl]

test_kit
set cases [file join $::tests_dir cases check]
set limits_path [file join $::tests_dir .. spec limits]

proc passes {model reference percent floor} {
    return [dict get [::pisco::check::compare $model $reference $percent $floor] pass]
}

# COMPARE

test check-compare-above-percent {5% of 100 pA: 105.01 fails, 104.99 passes} -body {
    list [passes 105.01 100 5 2] [passes 104.99 100 5 2]
} -result {0 1}

test check-compare-below-percent {5% of 100 pA: 94.99 fails, 95.01 passes} -body {
    list [passes 94.99 100 5 2] [passes 95.01 100 5 2]
} -result {0 1}

test check-compare-above-floor {the 2 pA floor at 10 pA: 12.01 fails, 11.99 passes} -body {
    list [passes 12.01 10 5 2] [passes 11.99 10 5 2]
} -result {0 1}

test check-compare-below-floor {the 2 pA floor at 10 pA: 7.99 fails, 8.01 passes} -body {
    list [passes 7.99 10 5 2] [passes 8.01 10 5 2]
} -result {0 1}

test check-compare-power-floor {the power floor of 2 pA x 1.735 V is 3.47 pW} -body {
    set floor [expr {2 * 1.735}]
    set result [::pisco::check::compare 23.46 20 5 $floor]
    list [format %.6g [dict get $result allowed]] [passes 23.48 20 5 $floor] [passes 23.46 20 5 $floor] \
        [passes 16.52 20 5 $floor] [passes 16.54 20 5 $floor]
} -result {3.47 0 1 0 1}

test check-compare-fields {compare gives the error, the allowance and the signed percentage} -body {
    set result [::pisco::check::compare 104 100 5 2]
    list [format %.6g [dict get $result error]] [format %.6g [dict get $result allowed]] \
        [dict get $result pass] [format %.6g [dict get $result signed_pct]]
} -result {4 5 1 4}

test check-compare-missing-model {a missing model value fails} -body {
    ::pisco::check::compare {} 100 5 2
} -returnCodes error -result {cannot compare '' with '100'}

test check-compare-garbled-model {a garbled model value fails} -body {
    ::pisco::check::compare 1O4.2 100 5 2
} -returnCodes error -result {cannot compare '1O4.2' with '100'}

test check-compare-missing-reference {a missing reference value fails} -body {
    ::pisco::check::compare 100 {} 5 2
} -returnCodes error -result {cannot compare '100' with ''}

test check-compare-garbled-reference {a garbled reference value fails} -body {
    ::pisco::check::compare 100 9.9e-1x 5 2
} -returnCodes error -result {cannot compare '100' with '9.9e-1x'}

test check-compare-nan-model {a model value of NaN does not pass} -body {
    if {[catch {::pisco::check::compare NaN 100 5 2} result]} {
        set outcome failed
    } elseif {![dict get $result pass]} {
        set outcome failed
    } else {
        set outcome passed
    }
} -result failed

# WORST

set small_share {where a error 4.0 allowed 5.0}
set large_share {where b error 3.0 allowed 2.0}
set middle_share {where c error 1.0 allowed 2.0}

test check-worst-first-order {the item using most of its allowance wins, not the largest error} -body {
    dict get [::pisco::check::worst [list $small_share $large_share $middle_share]] where
} -result b

test check-worst-other-order {the same items in the other order give the same pick} -body {
    dict get [::pisco::check::worst [list $middle_share $large_share $small_share]] where
} -result b

test check-worst-tie {a tie goes to the first} -body {
    set first {where first error 1.0 allowed 2.0}
    set second {where second error 2.0 allowed 4.0}
    list [dict get [::pisco::check::worst [list $first $second]] where] \
        [dict get [::pisco::check::worst [list $second $first]] where]
} -result {first second}

test check-worst-empty {an empty list fails} -body {
    ::pisco::check::worst {}
} -returnCodes error -result {no comparison to pick the worst from}

# HISTOGRAM

test check-histogram-each-bin {one value in each bin} -body {
    ::pisco::check::histogram {-6 -4.5 -3.5 -2.5 -1.5 -0.5 0.5 1.5 2.5 3.5 4.5 6}
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test check-histogram-edges {-5 and 5 in the first and last 1% bins, just beyond them under and over} -body {
    list [::pisco::check::histogram {-5}] [::pisco::check::histogram {5}] \
        [::pisco::check::histogram {-5.0001}] [::pisco::check::histogram {5.0001}]
} -result {{0 1 0 0 0 0 0 0 0 0 0 0} {0 0 0 0 0 0 0 0 0 0 1 0} {1 0 0 0 0 0 0 0 0 0 0 0} {0 0 0 0 0 0 0 0 0 0 0 1}}

test check-histogram-zero {0 falls in the 0..+1 bin} -body {
    set lines [split [::pisco::check::histogram_text [::pisco::check::histogram {0}]] \n]
    set labels {}
    foreach line $lines {
        if {![regexp {^\s*(.+?)\s+(\d+)} $line -> label count]} { error "unread line '$line'" }
        if {$count} { lappend labels $label }
    }
    set labels
} -result {+0..+1%}

test check-histogram-labels {the twelve bins are labelled from under -5% to over 5%} -body {
    lmap line [split [::pisco::check::histogram_text [lrepeat 12 0]] \n] { string trim [string range $line 0 12] }
} -result {{< -5%} -5..-4% -4..-3% -3..-2% -2..-1% -1..+0% +0..+1% +1..+2% +2..+3% +3..+4% +4..+5% {> 5%}}

test check-histogram-garbled {a garbled value fails} -body {
    ::pisco::check::histogram {1.5 2,5}
} -returnCodes error -result {histogram value '2,5' is not a number}

# LIMITS FILE

test check-limits-real {spec/limits holds 5, 2, 50 and 1, five sections, four voltages and five temperatures} -body {
    set limits [::pisco::check::read_limits $limits_path]
    list [dict get $limits iddq_error_pct] [dict get $limits iddq_floor_pA] \
        [dict get $limits shipped_median_error_pct] [dict get $limits power_sum_error_pct] \
        [lsort [dict get $limits unseen_process]] [llength [dict get $limits unseen_vdd]] \
        [llength [dict get $limits unseen_temp]]
} -result {5 2 50 1 {ff fs sf ss tt} 4 5}

test check-limits-missing-file {a missing limits file fails} -body {
    ::pisco::check::read_limits [file join $cases no-such-limits]
} -returnCodes error -match glob -result {limits file */no-such-limits cannot be read}

test check-limits-missing-name {a limits file without iddq_floor_pA fails} -body {
    ::pisco::check::read_limits [file join $cases limits-no-floor]
} -returnCodes error -match glob -result {limits file */limits-no-floor has no iddq_floor_pA}

test check-limits-each-name-required {a file without any one of the required names fails} -body {
    set folder [file join $::test_build check]
    file mkdir $folder
    set lines [split [string trim [read_text $limits_path]] \n]
    set accepted {}
    foreach name $::pisco::check::required {
        set path [file join $folder limits-without-$name]
        ::pisco::ngspice::write_atomic $path [join [lsearch -all -inline -not -regexp $lines "^$name\\s"] \n]\n
        if {[read_text $path] eq [read_text $limits_path]} { error "no line of $name in $limits_path" }
        if {![catch {::pisco::check::read_limits $path} message]} { lappend accepted $name }
    }
    list [llength $::pisco::check::required] $accepted
} -result {8 {}}

test check-limits-garbled-number {a garbled number fails} -body {
    ::pisco::check::read_limits [file join $cases limits-garbled-number]
} -returnCodes error -match glob -result {limits file */limits-garbled-number: iddq_error_pct holds '5%', not a number}

test check-limits-garbled-list-number {a garbled number in a list fails} -body {
    ::pisco::check::read_limits [file join $cases limits-garbled-list]
} -returnCodes error -match glob -result {limits file */limits-garbled-list: unseen_vdd holds '1,37', not a number}

test check-limits-not-a-list {a file that is not a list of names and values fails} -body {
    ::pisco::check::read_limits [file join $cases limits-not-a-list]
} -returnCodes error -match glob -result {limits file */limits-not-a-list is not a list of names and values}

# GRID

test check-on-grid-point {a value on an axis is on the grid, one just off it is not} -body {
    set volts [dict get [::pisco::grid] vdd]
    list [::pisco::check::on_grid 1.35 $volts] [::pisco::check::on_grid 1.3500001 $volts] \
        [::pisco::check::on_grid 1.35e0 $volts] [::pisco::check::on_grid -40 [dict get [::pisco::grid] temp]]
} -result {1 0 1 1}

test check-unseen-off-grid {no unseen point of spec/limits lies on the default grid} -body {
    set limits [::pisco::check::read_limits $limits_path]
    set grid [::pisco::grid]
    set on {}
    foreach vdd [dict get $limits unseen_vdd] {
        if {[::pisco::check::on_grid $vdd [dict get $grid vdd]]} { lappend on "$vdd V" }
    }
    foreach temp [dict get $limits unseen_temp] {
        if {[::pisco::check::on_grid $temp [dict get $grid temp]]} { lappend on "$temp C" }
    }
    list [llength [dict get $grid vdd]] [llength [dict get $grid temp]] $on
} -result {19 42 {}}

test check-unseen-last-interval {1.785 V and 147.5 C lie inside the last interval of each axis} -body {
    set grid [::pisco::grid]
    set result {}
    foreach axis [list [dict get $grid vdd] [dict get $grid temp]] value {1.785 147.5} {
        lassign [::pisco::tables::locate $axis $value] index fraction
        lappend result [expr {$index == [llength $axis] - 2}] [format %.9f $fraction] \
            [expr {[lindex $axis end-1] < $value && $value < [lindex $axis end]}]
    }
    set result
} -result {1 0.700000000 1 1 0.500000000 1}

test check-unseen-first-interval {0.93 V and -52 C lie inside the first interval of each axis} -body {
    set grid [::pisco::grid]
    set result {}
    foreach axis [list [dict get $grid vdd] [dict get $grid temp]] value {0.93 -52} {
        lassign [::pisco::tables::locate $axis $value] index fraction
        lappend result $index [format %.9f $fraction] [expr {[lindex $axis 0] < $value && $value < [lindex $axis 1]}]
    }
    set result
} -result {0 0.600000000 1 0 0.600000000 1}

test check-unseen-in-spec {the first and last intervals and both ends outside -40 to 125 C hold unseen points of spec/limits} -body {
    set limits [::pisco::check::read_limits $limits_path]
    lassign [dict get $limits extrapolated_outside_C] low high
    list [expr {0.93 in [dict get $limits unseen_vdd]}] [expr {1.785 in [dict get $limits unseen_vdd]}] \
        [expr {-52 in [dict get $limits unseen_temp]}] [expr {147.5 in [dict get $limits unseen_temp]}] \
        [expr {-52 < $low}] [expr {147.5 > $high}]
} -result {1 1 1 1 1 1}

# REPORT BY SECTION

test check-unseen-each-section {each process section gets its own worst value, its worst outside -40 to 125 C and a histogram} -body {
    define_cell sg13g2_inv_1
    char_leakage -process {tt ss} -jobs 2
    set folder [file join $::test_build check_sections]
    write_contributors -dir $folder
    char_iddq -cell sg13g2_inv_1 -process {tt ss} -jobs 2
    set report [file join $folder unseen.txt]
    set result [check_iddq -cell sg13g2_inv_1 -process {tt ss} -model [file join $folder sg13g2_inv_1.xml] -report $report]
    set text [read_text $report]
    set counts {}
    dict for {process section} [dict get $result sections] {
        lappend counts $process [::tcl::mathop::+ {*}[dict get $section histogram]] \
            [string match "* at $process *" [dict get $section worst where]] \
            [regexp -line "^  mos_$process worst: state " $text] \
            [regexp {at [a-z]+ [0-9.]+ V (-52|147.5) C$} [dict get $section worst_outside where]] \
            [regexp -line "^  mos_$process worst outside -40 to 125 C: state .* (-52|147.5) C: model " $text] \
            [regexp -line "^  mos_$process signed error of every current and power:" $text]
    }
    list [dict get $result compared] $counts [lindex [split $text \n] end-1]
} -cleanup {
    dict unset ::pisco::cells sg13g2_inv_1
} -result {320 {tt 160 1 1 1 1 1 ss 160 1 1 1 1 1} {UNSEEN PASS sg13g2_inv_1}}

# The model of the case above against its own reference with every current doubled
test check-command-keeps-failure {check_iddq keeps a failing verdict with its cell and sections for bin/pisco, and a passing one not} -body {
    set ::pisco::failed_checks {}
    set folder [file join $::test_build check_sections]
    set model [file join $folder sg13g2_inv_1.xml]
    check_iddq -cell sg13g2_inv_1 -process tt -model $model
    set passed $::pisco::failed_checks
    set saved $::pisco::iddq::results
    set currents [dict get $saved sg13g2_inv_1 tt unseen currents]
    dict for {key values} $currents {
        dict set currents $key [dict map {pin value} $values { expr {2.0 * $value} }]
    }
    dict set ::pisco::iddq::results sg13g2_inv_1 tt unseen currents $currents
    check_iddq -cell sg13g2_inv_1 -process tt -model $model
    set ::pisco::iddq::results $saved
    set failed $::pisco::failed_checks
    set ::pisco::failed_checks {}
    list $passed $failed
} -result {{} {{check_iddq sg13g2_inv_1 at tt}}} -output {*UNSEEN PASS sg13g2_inv_1*UNSEEN FAIL sg13g2_inv_1*} -match glob

cleanupTests
