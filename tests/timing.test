source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::cases [file join $::tests_dir cases timing]
set cells {sg13g2_a221oi_1 sg13g2_mux4_1 sg13g2_xnor2_1 sg13g2_nor4_2 sg13g2_ebufn_2 sg13g2_buf_8 sg13g2_inv_1 sg13g2_nand2_1}
set typical {process tt vdd 1.20 temp 25}

test_kit
foreach cell $cells { define_cell $cell }
set shipped [file join [dict get [::pisco::kit] liberty] sg13g2_stdcell_typ_1p20V_25C.lib]
set kit_thresholds [::pisco::timing::thresholds [::pisco::liberty::shipped_header $shipped]]

# A kit of its own build folder with the typical corner, for the runs of char_timing
proc timing_kit {build} {
    ::pisco::reset
    define_kit ihp-sg13g2 -build $build
    define_grid -vdd {0.9 1.8 0.05} -temp {-55 150 5}
    define_corner typ_1p20V_25C -process tt -vdd 1.20 -temp 25
}

# Text of a case file with one edit, which must change something
proc edited {name map} {
    set text [read_text [file join $::cases $name]]
    set changed [string map $map $text]
    if {$changed eq $text} { error "the edit $map changed nothing in $name" }
    return $changed
}

proc near {a b} {
    return [expr {abs($a - $b) <= 1e-12 * max(1.0, abs($a), abs($b))}]
}

# Files below a folder, which need not exist
proc files_below {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[files_below $path]
        } else {
            lappend found $path
        }
    }
    return $found
}

# ARCS

# Per arc: pin, output, data or enable, and the counts of positive and negative side states
proc arc_summary {arcs} {
    lmap arc $arcs {
        set senses [lmap side [dict get $arc sides] {dict get $side sense}]
        list [dict get $arc pin] [dict get $arc output] [expr {[dict get $arc enable] ? "enable" : "data"}] \
            [llength [lsearch -all -exact $senses positive_unate]] [llength [lsearch -all -exact $senses negative_unate]]
    }
}

# Counted from each function. a221oi: Y = !(A1&A2 | B1&B2 | C1), so A1 needs A2=1, C1=0 and
# B1&B2=0 (3 states), and C1 needs both pairs not 11 (3 x 3). mux4: a data input is selected at
# one S0 S1 pair, with the other three data inputs free (8). S0 toggles between A0 and A1 (or
# A2 and A3), which must differ (2), with the other pair free (4), at either S1: 8 of each
# sense. ebufn_2: TE_B=1 turns the driver off, so TE_B falling enables it.
test timing-arcs-eight-cells {pins, outputs and side-state counts of the eight cells} -body {
    lmap cell $::cells {
        set model [::pisco::cell_model $cell]
        list $cell [dict get $model inputs] [dict get $model outputs] [arc_summary [::pisco::timing::arcs $model]]
    }
} -result {{sg13g2_a221oi_1 {A1 A2 B1 B2 C1} Y {{A1 Y data 0 3} {A2 Y data 0 3} {B1 Y data 0 3} {B2 Y data 0 3} {C1 Y data 0 9}}} {sg13g2_mux4_1 {A0 A1 A2 A3 S0 S1} X {{A0 X data 8 0} {A1 X data 8 0} {A2 X data 8 0} {A3 X data 8 0} {S0 X data 8 8} {S1 X data 8 8}}} {sg13g2_xnor2_1 {A B} Y {{A Y data 1 1} {B Y data 1 1}}} {sg13g2_nor4_2 {A B C D} Y {{A Y data 0 1} {B Y data 0 1} {C Y data 0 1} {D Y data 0 1}}} {sg13g2_ebufn_2 {A TE_B} Z {{A Z data 1 0} {TE_B Z enable 0 2}}} {sg13g2_buf_8 A X {{A X data 1 0}}} {sg13g2_inv_1 A Y {{A Y data 0 1}}} {sg13g2_nand2_1 {A B} Y {{A Y data 0 1} {B Y data 0 1}}}}

test timing-arcs-nand2-nor4 {side levels of sg13g2_nand2_1 and sg13g2_nor4_2} -body {
    list [::pisco::timing::arcs [::pisco::cell_model sg13g2_nand2_1]] [::pisco::timing::arcs [::pisco::cell_model sg13g2_nor4_2]]
} -result {{{output Y pin A three_state 0 enable 0 sides {{levels {B 1} sense negative_unate}}} {output Y pin B three_state 0 enable 0 sides {{levels {A 1} sense negative_unate}}}} {{output Y pin A three_state 0 enable 0 sides {{levels {B 0 C 0 D 0} sense negative_unate}}} {output Y pin B three_state 0 enable 0 sides {{levels {A 0 C 0 D 0} sense negative_unate}}} {output Y pin C three_state 0 enable 0 sides {{levels {A 0 B 0 D 0} sense negative_unate}}} {output Y pin D three_state 0 enable 0 sides {{levels {A 0 B 0 C 0} sense negative_unate}}}}}

# xnor2: Y = A&B | !A&!B falls with A at B=0 and rises at B=1
test timing-arcs-xnor2-ebufn2 {side levels of sg13g2_xnor2_1 and sg13g2_ebufn_2} -body {
    list [::pisco::timing::arcs [::pisco::cell_model sg13g2_xnor2_1]] [::pisco::timing::arcs [::pisco::cell_model sg13g2_ebufn_2]]
} -result {{{output Y pin A three_state 0 enable 0 sides {{levels {B 0} sense negative_unate} {levels {B 1} sense positive_unate}}} {output Y pin B three_state 0 enable 0 sides {{levels {A 0} sense negative_unate} {levels {A 1} sense positive_unate}}}} {{output Z pin A three_state 1 enable 0 sides {{levels {TE_B 0} sense positive_unate}}} {output Z pin TE_B three_state 1 enable 1 sides {{levels {A 0} sense negative_unate} {levels {A 1} sense negative_unate}}}}}

# A2 drives X at S1=1, S0=0
test timing-arcs-mux4-select {every side state of sg13g2_mux4_1 A2 selects A2, with the other data free} -body {
    set arc [lindex [::pisco::timing::arcs [::pisco::cell_model sg13g2_mux4_1]] 2]
    set selects [lsort -unique [lmap side [dict get $arc sides] {
        list [dict get $side levels S0] [dict get $side levels S1]
    }]]
    set data [lsort -unique [lmap side [dict get $arc sides] {
        list [dict get $side levels A0] [dict get $side levels A1] [dict get $side levels A3]
    }]]
    list [dict get $arc pin] $selects [llength $data]
} -result {A2 {{0 1}} 8}

test timing-unbuilt-eight-cells {kinds of arc that char_timing cannot build, by cell} -body {
    lmap cell $::cells {
        list $cell [::pisco::timing::unbuilt [::pisco::timing::arcs [::pisco::cell_model $cell]]]
    }
} -result {{sg13g2_a221oi_1 {{arcs with several sensitising side states} {{A1 to Y} {A2 to Y} {B1 to Y} {B2 to Y} {C1 to Y}}}} {sg13g2_mux4_1 {{arcs with several sensitising side states} {{A0 to X} {A1 to X} {A2 to X} {A3 to X}} {non-unate arcs} {{S0 to X} {S1 to X}}}} {sg13g2_xnor2_1 {{non-unate arcs} {{A to Y} {B to Y}}}} {sg13g2_nor4_2 {}} {sg13g2_ebufn_2 {{three-state arcs} {{A to Z} {TE_B to Z}}}} {sg13g2_buf_8 {}} {sg13g2_inv_1 {}} {sg13g2_nand2_1 {}}}

# THRESHOLDS

test timing-thresholds-kit {the kit header: 50% delay thresholds and a ramp of 1/0.6 of the index} -body {
    set result {}
    foreach name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} {
        lappend result [dict get $kit_thresholds $name]
    }
    foreach name {ramp_rise ramp_fall} {
        lappend result [expr {abs([dict get $kit_thresholds $name] - 1 / 0.6) <= 1e-12}]
    }
    set result
} -result {0.5 0.5 0.5 0.5 1 1}

test timing-thresholds-missing {a header without any one of the nine attributes is refused} -body {
    set header [::pisco::liberty::shipped_header $shipped]
    set messages {}
    foreach name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
                  slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise slew_lower_threshold_pct_fall
                  slew_upper_threshold_pct_fall slew_derate_from_library} {
        catch {::pisco::timing::thresholds [dict remove $header $name]} message
        lappend messages $message
    }
    join $messages \n
} -result {shipped header has no input_threshold_pct_rise
shipped header has no input_threshold_pct_fall
shipped header has no output_threshold_pct_rise
shipped header has no output_threshold_pct_fall
shipped header has no slew_lower_threshold_pct_rise
shipped header has no slew_upper_threshold_pct_rise
shipped header has no slew_lower_threshold_pct_fall
shipped header has no slew_upper_threshold_pct_fall
shipped header has no slew_derate_from_library}

test timing-thresholds-limits {thresholds at 0 and 100, an upper slew threshold at or below the lower, and a zero derate are refused} -body {
    set header [::pisco::liberty::shipped_header $shipped]
    set results {}
    foreach {name value} {input_threshold_pct_rise 0 input_threshold_pct_rise 0.1 output_threshold_pct_fall 100
                          output_threshold_pct_fall 99.9 slew_upper_threshold_pct_fall 15 slew_upper_threshold_pct_rise 20
                          slew_upper_threshold_pct_rise 20.1 slew_derate_from_library 0 input_threshold_pct_fall 50%} {
        if {[catch {::pisco::timing::thresholds [dict replace $header $name $value]} result]} {
            lappend results $result
        } else {
            lappend results [format "%s %.6g ramp %.6g" $name [dict get $result $name] [dict get $result ramp_rise]]
        }
    }
    join $results \n
} -result {shipped header input_threshold_pct_rise 0.0 lies outside 0 to 100
input_threshold_pct_rise 0.001 ramp 1.66667
shipped header output_threshold_pct_fall 100.0 lies outside 0 to 100
output_threshold_pct_fall 0.999 ramp 1.66667
shipped header: the upper slew threshold of fall lies at or below the lower
shipped header: the upper slew threshold of rise lies at or below the lower
slew_upper_threshold_pct_rise 0.201 ramp 1000
shipped header slew_derate_from_library 0.0 is not positive
shipped header input_threshold_pct_fall: '50%' is not a number}

# AXES

test timing-axes-kit {the transition index of the template and each cell's own load index} -body {
    set inverter [::pisco::timing::kit_axes $shipped sg13g2_inv_1]
    list [dict get $inverter index_1] [dict get $inverter index_2] \
        [dict get [::pisco::timing::kit_axes $shipped sg13g2_buf_8] index_2] \
        [dict get [::pisco::timing::kit_axes $shipped sg13g2_nor4_2] index_2]
} -result {{0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3} {0.001 0.1872 0.312 0.5184 0.864 1.44 2.4} {0.001 0.0468 0.078 0.1296 0.216 0.36 0.6}}

# The kit's rise axis of sg13g2_ebufn_2 adds 0.0044993 pF of its own pin to each external load
# (0.0054993 to 0.604499 pF), its fall axis 0.00740361 pF. The external load alone is 0.001 to
# 0.6 pF, as for sg13g2_nor4_2.
test timing-axes-ebufn2-external-load {sg13g2_ebufn_2 takes the external load alone, one axis for both edges} -body {
    dict get [::pisco::timing::kit_axes $shipped sg13g2_ebufn_2] index_2
} -result {0.001 0.0468 0.078 0.1296 0.216 0.36 0.6}

test timing-axes-small {a small Liberty in the kit's form gives its template's index_1 and its table's index_2} -body {
    ::pisco::timing::kit_axes [file join $::cases small.lib] small_inv_1
} -result {index_1 {0.025 0.25 2.5} index_2 {0.002 0.03 0.4}}

test timing-axes-faults {a missing cell, two index_2, an undefined template, a descending axis and a missing file are refused} -body {
    set messages {}
    foreach {name cell} {small.lib sg13g2_inv_1 two_index_2.lib small_inv_1 no_template.lib small_inv_1
                         descending.lib small_inv_1 nofile.lib small_inv_1} {
        set path [file join $::cases $name]
        catch {::pisco::timing::kit_axes $path $cell} message
        lappend messages [string map [list $::cases CASES] $message]
    }
    catch {::pisco::timing::kit_axes $shipped sg13g2_nocell_1} message
    lappend messages [string map [list $shipped SHIPPED] $message]
    join $messages \n
} -result {cell sg13g2_inv_1 is not in CASES/small.lib
CASES/two_index_2.lib cell small_inv_1 cell_rise has 2 index_2, not one
CASES/no_template.lib cell small_inv_1: template TIMING_DELAY_5x5ds1 is not in the library
CASES/descending.lib cell small_inv_1 cell_rise index_2: 0.03 does not follow 0.4 upwards
Liberty CASES/nofile.lib cannot be read
cell sg13g2_nocell_1 is not in SHIPPED}

test timing-check-axis {an axis of one value, a zero, a repeat or a step down is refused} -body {
    set messages {}
    foreach axis {{0.1} {0 0.1 0.2} {0.1 0.2 0.2} {0.1 0.3 0.2}} {
        catch {::pisco::timing::check_axis $axis AXIS} message
        lappend messages $message
    }
    lappend messages [::pisco::timing::check_axis {0.1 0.2 0.3} AXIS]
} -result {{AXIS has fewer than two values} {AXIS: 0 is not positive} {AXIS: 0.2 does not follow 0.2 upwards} {AXIS: 0.2 does not follow 0.3 upwards} {}}

test timing-dense {the kit axis with every interval's midpoint} -body {
    set dense [::pisco::timing::dense {0.0186 0.0966 0.174 2.5074}]
    list [llength $dense] [lmap value $dense wanted {0.0186 0.0576 0.0966 0.1353 0.174 1.3407 2.5074} {near $value $wanted}]
} -result {7 {1 1 1 1 1 1 1}}

# INTERPOLATION

# Rows over index_1 {1 2 4}, columns over index_2 {10 20 50}
set table {{1 3 8} {2 5 11} {6 10 19}}

test timing-lookup-grid {every grid point returns its entry exactly} -body {
    set wrong {}
    foreach x {1 2 4} row $table {
        foreach y {10 20 50} entry $row {
            set value [::pisco::timing::lookup {1 2 4} {10 20 50} $table $x $y]
            if {$value != $entry} { lappend wrong "$x $y: $value" }
        }
    }
    set wrong
} -result {}

# By hand, u along index_1 and v along index_2:
#   (1.5, 14): u 0.5, v 0.4; rows 1 + 0.4 * 2 = 1.8 and 2 + 0.4 * 3 = 3.2; 1.8 + 0.5 * 1.4 = 2.5
#   (3, 35), last intervals: u 0.5, v 0.5; 5 + 0.5 * 6 = 8 and 10 + 0.5 * 9 = 14.5; 11.25
#   (3, 14): u 0.5 in the last row interval, v 0.4; 3.2 and 6 + 0.4 * 4 = 7.6; 5.4
#   (1.5, 35): u 0.5, v 0.5 in the last column interval; 3 + 0.5 * 5 = 5.5 and 8; 6.75
#   (5, 60), past both ends: u (5 - 2) / 2 = 1.5, v (60 - 20) / 30 = 4/3; 5 + 8 = 13 and
#     10 + 12 = 22; 13 + 1.5 * 9 = 26.5
#   (0.5, 5), before both starts: u -0.5, v -0.5; 1 - 1 = 0 and 2 - 1.5 = 0.5; 0 - 0.25 = -0.25
test timing-lookup-off-grid {bilinear lookup inside, in the last intervals, and extended past either end} -body {
    lmap {x y wanted} {1.5 14 2.5 3 35 11.25 3 14 5.4 1.5 35 6.75 5 60 26.5 0.5 5 -0.25} {
        set value [::pisco::timing::lookup {1 2 4} {10 20 50} $table $x $y]
        expr {abs($value - $wanted) <= 1e-12 ? "ok" : "$x $y: $value"}
    }
} -result {ok ok ok ok ok ok}

test timing-lookup-missing {a missing entry or a one-value axis fails} -body {
    set messages {}
    catch {::pisco::timing::lookup {1 2 4} {10 20 50} {{1 3 8} {2 5 11} {6 10}} 3 35} message
    lappend messages $message
    catch {::pisco::timing::lookup {1} {10 20 50} $table 1 35} message
    lappend messages $message
} -result {{can't use empty string as operand of "-"} {an axis needs two values}}

# REFINEMENT

# A 3 x 3 dense table of 100 with the two ends of one midpoint raised, so that only that
# midpoint misses
proc raised {axis level} {
    set table [lrepeat 3 [lrepeat 3 100]]
    if {$axis eq "rows"} {
        lset table 0 0 $level
        lset table 2 0 $level
    } else {
        lset table 0 0 $level
        lset table 0 2 $level
    }
    return $table
}

# Raised ends of 102.01 put the line 2.01% above the simulated 100, and 101.99 1.99%. The
# other axis then meets the raised corner halfway, 1.005% off.
test timing-refine-rows {a midpoint of index_1 missed by 2.01% is added, by 1.99% not} -body {
    list [::pisco::timing::refine [list [raised rows 102.01]] 3 3] [::pisco::timing::refine [list [raised rows 101.99]] 3 3]
} -result {{{0 1 2} {0 2}} {{0 2} {0 2}}}

test timing-refine-columns {a midpoint of index_2 missed by 2.01% is added, by 1.99% not} -body {
    list [::pisco::timing::refine [list [raised columns 102.01]] 3 3] [::pisco::timing::refine [list [raised columns 101.99]] 3 3]
} -result {{{0 2} {0 1 2}} {{0 2} {0 2}}}

test timing-refine-two-tables {one table that misses adds its midpoint in either order} -body {
    set miss [raised rows 102.01]
    set flat [raised rows 101.99]
    list [::pisco::timing::refine [list $miss $flat] 3 3] [::pisco::timing::refine [list $flat $miss] 3 3]
} -result {{{0 1 2} {0 2}} {{0 1 2} {0 2}}}

test timing-refine-even {a 5 x 7 dense table keeps every even index with or without a miss} -body {
    set table [lrepeat 5 [lrepeat 7 100]]
    set flat [::pisco::timing::refine [list $table] 5 7]
    lset table 2 6 102.01
    lset table 4 6 102.01
    set row_miss [::pisco::timing::refine [list $table] 5 7]
    set table [lrepeat 5 [lrepeat 7 100]]
    lset table 4 4 102.01
    lset table 4 6 102.01
    list $flat $row_miss [::pisco::timing::refine [list $table] 5 7]
} -result {{{0 2 4} {0 2 4 6}} {{0 2 3 4} {0 2 4 6}} {{0 2 4} {0 2 4 5 6}}}

test timing-refine-garbled {an entry that is no number, an even count and a short row fail} -body {
    set messages {}
    catch {::pisco::timing::refine {{{100 100 100} {100 100 x} {100 100 100}}} 3 3} message
    lappend messages $message
    catch {::pisco::timing::refine {{{100 100 100} {100 100 100}}} 2 3} message
    lappend messages $message
    catch {::pisco::timing::refine {{{100 100 100} {100 100} {100 100 100}}} 3 3} message
    lappend messages $message
} -result {{cannot compare '100.0' with 'x'} {a dense axis has an odd count of at least three values, not 2} {cannot compare '100.0' with ''}}

# WORST OF A RUN

# Written corners of 100 on dense axes {1 2 3} and {10 20 30}. A point simulated at 80 is
# missed by 20 / 80 = 25%, one at 125 by 25 / 125 = 20%.
test timing-between-order {the worst miss off the written grid in either order} -body {
    set first [lrepeat 3 [lrepeat 3 100]]
    lset first 0 1 80
    lset first 1 0 125
    set second [lrepeat 3 [lrepeat 3 100]]
    lset second 0 1 125
    lset second 1 0 80
    lmap table [list $first $second] {
        lassign [::pisco::timing::between $table {1 2 3} {10 20 30} {0 2} {0 2}] miss where
        list [format %.9g $miss] $where
    }
} -result {{25 {0 1}} {25 {1 0}}}

test timing-between-all-written {a table that writes every simulated point has no miss} -body {
    set table [lrepeat 3 [lrepeat 3 100]]
    lset table 1 0 80
    ::pisco::timing::between $table {1 2 3} {10 20 30} {0 1 2} {0 1 2}
} -result {0.0 {}}

proc run_points {values} {
    set points {}
    foreach {index delay_1 transition_1 delay_2 transition_2} $values {
        dict set points $index [dict create window 1e-9 tries 1 delay_1 $delay_1 transition_1 $transition_1 \
            delay_2 $delay_2 transition_2 $transition_2]
    }
    return [dict create points $points]
}

# Against the finer run: 0.202 for 0.2 is 1% off, 0.515 for 0.5 3% (2.91% of the coarse value)
test timing-step-order {the worst difference from the finer step in either order} -body {
    set fine [run_points {0 0.2 0.5 0.3 0.5 1 0.1 0.2 0.3 0.5}]
    lmap coarse [list [run_points {0 0.202 0.5 0.3 0.5 1 0.1 0.2 0.3 0.515}] \
                      [run_points {0 0.2 0.5 0.3 0.515 1 0.101 0.2 0.3 0.5}]] {
        format %.9g [::pisco::timing::step_difference $coarse $fine]
    }
} -result {3 3}

test timing-step-missing {a point or a value of the finer run that the table's run lacks fails} -body {
    set fine [run_points {0 0.2 0.5 0.3 0.4 1 0.1 0.2 0.3 0.5}]
    set codes {}
    lappend codes [catch {::pisco::timing::step_difference [run_points {0 0.2 0.5 0.3 0.4}] $fine}]
    set short [run_points {0 0.2 0.5 0.3 0.4 1 0.1 0.2 0.3 0.5}]
    dict unset short points 1 delay_2
    lappend codes [catch {::pisco::timing::step_difference $short $fine}]
    lappend codes [catch {::pisco::timing::step_difference [run_points {0 0.2 0.5 x 0.4 1 0.1 0.2 0.3 0.5}] $fine}]
} -result {1 1 1}

test timing-step-empty {a finer run without points is no check and fails} -body {
    ::pisco::timing::step_difference [run_points {0 0.2 0.5 0.3 0.4}] {points {}}
} -returnCodes error -match glob -result *

# OUTPUT

# three_points.out: delays and transitions of each window in s, read in ns
test timing-parse-good {a stand-in output of three points against its echo lines} -body {
    set result [::pisco::timing::parse 3 [read_text [file join $::cases three_points.out]]]
    set wanted {
        0 {window 8.041e-9 tries 2 delay_1 0.6512 transition_1 0.8924 delay_2 0.8437 transition_2 1.208}
        1 {window 2.01e-10 tries 1 delay_1 0.01805 transition_1 0.00819 delay_2 0.0194 transition_2 0.01093}
        2 {window 1.34e-9 tries 1 delay_1 0.1732 transition_1 0.1257 delay_2 0.1927 transition_2 0.1658}
    }
    set wrong {}
    dict for {index values} $wanted {
        dict for {name value} $values {
            set read [dict get $result points $index $name]
            if {abs($read - $value) > 1e-9 * abs($value)} { lappend wrong "$index $name $read" }
        }
        if {[dict size [dict get $result points $index]] != 6} { lappend wrong "$index has [dict get $result points $index]" }
    }
    list [dict keys [dict get $result points]] $wrong
} -result {{0 1 2} {}}

set point_1 {pisco point 1 window 2.01E-10 tries 1 delay_1 1.805E-11 transition_1 8.19E-12 delay_2 1.94E-11 transition_2 1.093E-11}
set point_2 {pisco point 2 window 1.34E-09 tries 1 delay_1 1.732E-10 transition_1 1.257E-10 delay_2 1.927E-10 transition_2 1.658E-10}

test timing-parse-missing-point {a point that is not printed fails} -body {
    ::pisco::timing::parse 3 [edited three_points.out [list $point_1\n ""]]
} -returnCodes error -result {point 1 is missing}

test timing-parse-point-twice {a point printed twice fails} -body {
    ::pisco::timing::parse 3 [edited three_points.out [list $point_2 $point_2\n$point_2]]
} -returnCodes error -result {point 2 appears twice}

test timing-parse-past-count {a point past the deck's count fails} -body {
    ::pisco::timing::parse 3 [edited three_points.out [list "pisco point 2 " "pisco point 3 "]]
} -returnCodes error -result {output names point '3' of 3}

test timing-parse-unsettled {an unsettled point fails with its last window} -body {
    ::pisco::timing::parse 3 [edited three_points.out [list $point_1 "pisco point 1 unsettled window 6.4E-08"]]
} -returnCodes error -result {point 1: the output does not settle within its rail in a window of 6.4E-08 s}

test timing-parse-not-a-number {a value that is no number fails} -body {
    ::pisco::timing::parse 3 [edited three_points.out {"delay_2 1.927E-10" "delay_2 1.927E-1O"}]
} -returnCodes error -result {point 2: delay_2 is not a number: '1.927E-1O'}

test timing-parse-missing-word {a point line without one word fails} -body {
    ::pisco::timing::parse 3 [edited three_points.out {"2.01E-10 tries 1" "2.01E-10 1"}]
} -returnCodes error -result {point 1: cannot read 'pisco point 1 window 2.01E-10 1 delay_1 1.805E-11 transition_1 8.19E-12 delay_2 1.94E-11 transition_2 1.093E-11'}

test timing-parse-misnamed {a point line with a name misspelt fails} -body {
    ::pisco::timing::parse 3 [edited three_points.out {"8.041E-09 tries 2" "8.041E-09 trys 2"}]
} -returnCodes error -result {point 0 has no tries}

test timing-parse-transition-zero {a transition of zero fails} -body {
    ::pisco::timing::parse 3 [edited three_points.out {"transition_1 8.19E-12" "transition_1 0"}]
} -returnCodes error -result {point 1: transition_1 0.0 ns is not positive}

test timing-parse-transition-negative {a negative transition fails} -body {
    ::pisco::timing::parse 3 [edited three_points.out {"transition_2 1.658E-10" "transition_2 -1.658E-10"}]
} -returnCodes error -match glob -result {point 2: transition_2 -0.1658* ns is not positive}

test timing-parse-cut-off {output without the closing line fails} -body {
    ::pisco::timing::parse 3 [edited three_points.out {"ngspice-45 done" ""}]
} -returnCodes error -result {output does not end with ngspice's closing line (cut off)}

# DECK

# Point blocks of a deck by index: the comment line and the lines up to the next point
proc point_blocks {text} {
    set blocks {}
    set index ""
    foreach line [split $text \n] {
        if {[regexp {^\* point (\d+): } $line -> index]} {
            dict set blocks $index [list $line]
        } elseif {$index ne "" && $line ne "quit"} {
            dict lappend blocks $index $line
        } elseif {$line eq "quit"} {
            set index ""
        }
    }
    return $blocks
}

# Trigger and target of each measure as node, level and edge, levels in V
proc measures {block} {
    set found {}
    foreach line $block {
        if {[regexp {^\s*meas tran (\S+) trig v\((\S+)\) val=(\S+) (rise|fall)=1 targ v\((\S+)\) val=(\S+) (rise|fall)=1$} \
            $line -> name from from_level from_edge to to_level to_edge]} {
            lappend found [format "%s %s %.6g %s %s %.6g %s" $name $from $from_level $from_edge $to $to_level $to_edge]
        }
    }
    return $found
}

# The 0.174 ns index ramps 0.174 / 0.6 = 0.29 ns from rail to rail, after the 10 ps lead-in.
# 20, 50 and 80% of 1.20 V are 0.24, 0.6 and 0.96 V.
test timing-deck-nand2 {deck of sg13g2_nand2_1 A to Y at typ: side level, first point, ramp, thresholds and step} -body {
    set model [::pisco::cell_model sg13g2_nand2_1]
    set arc [lindex [::pisco::timing::arcs $model] 0]
    set axes [::pisco::timing::kit_axes $shipped sg13g2_nand2_1]
    set dense_1 [::pisco::timing::dense [dict get $axes index_1]]
    set dense_2 [::pisco::timing::dense [dict get $axes index_2]]
    lassign [::pisco::timing::grid_points $dense_1 $dense_2] points
    set text [::pisco::timing::deck sg13g2_nand2_1 [::pisco::timing::ports sg13g2_nand2_1] {A B} $arc {B 1} \
        $typical $kit_thresholds KEY $points 1000]
    set lines [split $text \n]
    set faults {}

    # side input and instance
    set side [lsearch -all -inline -regexp $lines {^vin_b }]
    if {[llength $side] != 1 || ![regexp {^vin_b in_b 0 (\S+)$} [lindex $side 0] -> level] || $level != 1.2} {
        lappend faults "side source: $side"
    }
    if {[lsearch -exact $lines {x1 out_y in_a in_b vdd_pin vss_pin sg13g2_nand2_1}] < 0} { lappend faults "no instance line" }

    # first point
    set blocks [point_blocks $text]
    set first [dict get $blocks 0]
    if {[lindex $first 0] ne "* point 0: transition 0.0186 ns, load 0.3 pF" || [lsearch -exact $first "alter cload = 0.3p"] < 0} {
        lappend faults "first point: [lrange $first 0 2]"
    }

    # ramp, window and measures of every point
    set ramps {}
    set shared {}
    dict for {index block} $blocks {
        set comment [lindex $block 0]
        regexp {transition (\S+) ns, load (\S+) pF} $comment -> transition load
        if {[lsearch -exact $block "alter cload = ${load}p"] < 0} { lappend faults "point $index: no load $load" }
        set alter [lsearch -inline -glob $block {*alter @vin_a\[pwl\] = *}]
        if {![regexp {\[ 0 0 10e-12 0 (\S+) (\S+) \$&second (\S+) \$&fallen 0 \$&stop 0 \]$} $alter -> top high held]} {
            lappend faults "point $index: $alter"
            continue
        }
        set fallen [lsearch -inline -glob $block {*let fallen = second + *}]
        set rise [expr {$top - 10e-12}]
        set fall [expr {[lindex $fallen end] * 1.0}]
        if {$high != 1.2 || $held != 1.2} { lappend faults "point $index: rail $high $held" }
        if {abs($rise - $transition * 1e-9 / 0.6) > 1e-9 * $rise || abs($fall - $transition * 1e-9 / 0.6) > 1e-9 * $fall} {
            lappend faults "point $index: ramps $rise and $fall s for $transition ns"
        }
        if {$transition == 0.174} { lappend ramps [format %.6g [expr {$rise * 1e9}]] [format %.6g [expr {$fall * 1e9}]] }
        set window [lsearch -inline -glob $block {*let window = *}]
        if {![regexp {let window = 10e-12 \+ (\S+) \+ settle$} $window -> longest] || abs($longest - $rise) > 1e-9 * $rise} {
            lappend faults "point $index: $window"
        }
        dict set shared [list [lmap line $block {
            set line [string trim $line]
            expr {$line in {{let stop = 2 * window} {let step = window / 1000} {tran $&step $&stop 0 $&step}} ? $line : [continue]}
        }] [measures $block]] $index
    }
    set counts [list [dict size $blocks] [llength $points] [llength [lsort -unique $ramps]] [lindex $ramps 0]]
    list $faults $counts [dict keys $shared]
} -result {{} {169 169 1 0.29} {{{{let stop = 2 * window} {let step = window / 1000} {tran $&step $&stop 0 $&step}} {{delay_1 in_a 0.6 rise out_y 0.6 fall} {transition_1 out_y 0.96 fall out_y 0.24 fall} {delay_2 in_a 0.6 fall out_y 0.6 rise} {transition_2 out_y 0.24 rise out_y 0.96 rise}}}}}

test timing-deck-side-state {a side state that does not sensitise the arc is refused} -body {
    set arc [lindex [::pisco::timing::arcs [::pisco::cell_model sg13g2_nand2_1]] 0]
    ::pisco::timing::deck sg13g2_nand2_1 [::pisco::timing::ports sg13g2_nand2_1] {A B} $arc {B 0} \
        $typical $kit_thresholds KEY {{0.0186 0.3}} 1000
} -returnCodes error -result {side state !B does not sensitise A to Y}

# TABLES

test timing-grid-points {the least transition at the greatest load first, then every point once} -body {
    lassign [::pisco::timing::grid_points {1 2 3} {10 20 30 40 50}] points cells
    set pairs [lmap point $points cell $cells {
        lassign $cell row column
        expr {$point eq [list [lindex {1 2 3} $row] [lindex {10 20 30 40 50} $column]] ? $cell : "wrong $point $cell"}
    }]
    list [lindex $points 0] [llength $pairs] [llength [lsort -unique $pairs]] [lsearch -all -inline -glob $pairs wrong*]
} -result {{1 50} 15 15 {}}

# A made-up result on a 3 x 5 grid: each value is window digit . row digit column digit,
# delay_1 1.rc, transition_1 2.rc, delay_2 3.rc and transition_2 4.rc
proc made_up_result {cells} {
    set points {}
    set index 0
    foreach cell $cells {
        lassign $cell row column
        dict set points $index [dict create window 1e-9 tries 1 delay_1 1.$row$column transition_1 2.$row$column \
            delay_2 3.$row$column transition_2 4.$row$column]
        incr index
    }
    return [dict create points $points]
}

test timing-tables-positive {a positive_unate arc puts window 1 into cell_rise and rise_transition} -body {
    lassign [::pisco::timing::grid_points {1 2 3} {10 20 30 40 50}] points cells
    ::pisco::timing::tables positive_unate [made_up_result $cells] $cells 3 5
} -result {cell_rise {{1.00 1.01 1.02 1.03 1.04} {1.10 1.11 1.12 1.13 1.14} {1.20 1.21 1.22 1.23 1.24}} cell_fall {{3.00 3.01 3.02 3.03 3.04} {3.10 3.11 3.12 3.13 3.14} {3.20 3.21 3.22 3.23 3.24}} rise_transition {{2.00 2.01 2.02 2.03 2.04} {2.10 2.11 2.12 2.13 2.14} {2.20 2.21 2.22 2.23 2.24}} fall_transition {{4.00 4.01 4.02 4.03 4.04} {4.10 4.11 4.12 4.13 4.14} {4.20 4.21 4.22 4.23 4.24}}}

test timing-tables-negative {a negative_unate arc puts window 1 into cell_fall and fall_transition} -body {
    lassign [::pisco::timing::grid_points {1 2 3} {10 20 30 40 50}] points cells
    ::pisco::timing::tables negative_unate [made_up_result $cells] $cells 3 5
} -result {cell_rise {{3.00 3.01 3.02 3.03 3.04} {3.10 3.11 3.12 3.13 3.14} {3.20 3.21 3.22 3.23 3.24}} cell_fall {{1.00 1.01 1.02 1.03 1.04} {1.10 1.11 1.12 1.13 1.14} {1.20 1.21 1.22 1.23 1.24}} rise_transition {{4.00 4.01 4.02 4.03 4.04} {4.10 4.11 4.12 4.13 4.14} {4.20 4.21 4.22 4.23 4.24}} fall_transition {{2.00 2.01 2.02 2.03 2.04} {2.10 2.11 2.12 2.13 2.14} {2.20 2.21 2.22 2.23 2.24}}}

test timing-tables-missing-point {a result without one of its points fails} -body {
    lassign [::pisco::timing::grid_points {1 2 3} {10 20 30 40 50}] points cells
    set result [made_up_result $cells]
    dict unset result points 14
    ::pisco::timing::tables negative_unate $result $cells 3 5
} -returnCodes error -match glob -result *

# REFUSED CELLS

test timing-refuse-four-cells {char_timing refuses cells with arcs it cannot build and runs nothing} -setup {
    set build [file join $::test_build timing_refused]
    file delete -force $build
    timing_kit $build
    foreach cell {sg13g2_xnor2_1 sg13g2_a221oi_1 sg13g2_mux4_1 sg13g2_ebufn_2 sg13g2_inv_1} { define_cell $cell }
    rename ::pisco::ngspice::run ::pisco::ngspice::real_run
    set ::calls 0
    proc ::pisco::ngspice::run {args} {
        incr ::calls
        return -code error "no run is expected"
    }
} -body {
    set messages {}
    foreach cell {sg13g2_xnor2_1 sg13g2_a221oi_1 sg13g2_mux4_1 sg13g2_ebufn_2 {sg13g2_inv_1 sg13g2_xnor2_1}} {
        catch {char_timing -cell $cell -corner typ_1p20V_25C -jobs 2} message
        lappend messages $message
    }
    lappend messages "$::calls runs, [llength [files_below $build]] files in the build folder"
    lappend messages [::pisco::timing::stored typ_1p20V_25C sg13g2_inv_1]
    join $messages \n
} -cleanup {
    rename ::pisco::ngspice::run {}
    rename ::pisco::ngspice::real_run ::pisco::ngspice::run
} -result {char_timing: cell sg13g2_xnor2_1 has non-unate arcs (A to Y, B to Y), which char_timing does not build yet
char_timing: cell sg13g2_a221oi_1 has arcs with several sensitising side states (A1 to Y, A2 to Y, B1 to Y, B2 to Y, C1 to Y), which char_timing does not build yet
char_timing: cell sg13g2_mux4_1 has arcs with several sensitising side states (A0 to X, A1 to X, A2 to X, A3 to X) and non-unate arcs (S0 to X, S1 to X), which char_timing does not build yet
char_timing: cell sg13g2_ebufn_2 has three-state arcs (A to Z, TE_B to Z), which char_timing does not build yet
char_timing: cell sg13g2_xnor2_1 has non-unate arcs (A to Y, B to Y), which char_timing does not build yet
0 runs, 0 files in the build folder
}

# ONE REAL RUN

# Delays and transitions in ns of the long-window deck inv_1_long_window.sp. Its input crosses
# 0.6 V at 1 + 0.29 / 2 = 1.145 ns rising and at 21.145 ns falling.
proc hand_measures {output} {
    set names {fall_at fall_upper fall_lower rise_at rise_lower rise_upper low_end high_end}
    set found {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+)\s+=\s+(\S+)} $line -> name value] || $name ni $names} continue
        if {[dict exists $found $name]} { error "hand deck measure $name appears twice" }
        if {![string is double -strict $value]} { error "hand deck measure $name is not a number: '$value'" }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} { error "hand deck measure $name is missing" }
    }
    ::pisco::ngspice::complete $output
    dict with found {
        if {abs($low_end) > 1e-3 || abs($high_end - 1.2) > 1e-3} {
            error "hand deck output ends at $low_end and $high_end V, not within 1 mV of its rails"
        }
        return [dict create cell_fall [expr {($fall_at - 1.145e-9) * 1e9}] fall_transition [expr {($fall_lower - $fall_upper) * 1e9}] \
            cell_rise [expr {($rise_at - 21.145e-9) * 1e9}] rise_transition [expr {($rise_upper - $rise_lower) * 1e9}]]
    }
}

# Tables whose entry differs from the hand deck by more than percent of the hand value
proc hand_misses {stored hand percent} {
    set misses {}
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        foreach {source values} [list stored $stored hand $hand] {
            if {![dict exists $values $name]} { error "$source has no $name" }
            if {![string is double -strict [dict get $values $name]]} { error "$source $name is not a number" }
        }
        set value [dict get $stored $name]
        set reference [dict get $hand $name]
        if {abs($value - $reference) > $percent / 100.0 * abs($reference)} {
            lappend misses [format "%s %.6g ns, hand deck %.6g ns" $name $value $reference]
        }
    }
    return $misses
}

proc hand_output {values} {
    set lines {}
    foreach {name value} $values {
        lappend lines [format "%-20s=  %s" $name $value]
    }
    return [join [concat $lines {{ngspice-45 done}}] \n]
}

set hand_good {fall_at 1.318e-09 fall_upper 1.258e-09 fall_lower 1.384e-09 rise_at 2.1338e-08 rise_lower 2.1265e-08
    rise_upper 2.1431e-08 low_end 5.4e-08 high_end 1.2}

# The ends 1.1 mV off a rail lie just past the settle limit
test timing-hand-measures {the long-window measures in ns, and a missing, doubled, garbled or unsettled measure fails} -body {
    set result [lmap {name value} [hand_measures [hand_output $hand_good]] { list $name [format %.6g $value] }]
    foreach values [list [dict remove $hand_good fall_at] [concat {fall_at 1.318e-09} $hand_good] \
                        [dict replace $hand_good fall_at failed] [dict replace $hand_good high_end 1.1989] \
                        [dict replace $hand_good low_end 0.0011]] {
        catch {hand_measures [hand_output $values]} message
        lappend result $message
    }
    catch {hand_measures [string map {"ngspice-45 done" ""} [hand_output $hand_good]]} message
    lappend result $message
    join $result \n
} -result {cell_fall 0.173
fall_transition 0.126
cell_rise 0.193
rise_transition 0.166
hand deck measure fall_at is missing
hand deck measure fall_at appears twice
hand deck measure fall_at is not a number: 'failed'
hand deck output ends at 5.4e-08 and 1.1989 V, not within 1 mV of its rails
hand deck output ends at 0.0011 and 1.2 V, not within 1 mV of its rails
output does not end with ngspice's closing line (cut off)}

test timing-hand-misses {a 1.01% difference, swapped edges and a factor of 2 are misses, 0.99% is not} -body {
    set hand {cell_rise 0.2 cell_fall 0.1 rise_transition 0.4 fall_transition 0.3}
    set result {}
    foreach stored [list \
        {cell_rise 0.20198 cell_fall 0.09901 rise_transition 0.40396 fall_transition 0.29703} \
        {cell_rise 0.20202 cell_fall 0.1 rise_transition 0.4 fall_transition 0.3} \
        {cell_rise 0.2 cell_fall 0.1 rise_transition 0.4 fall_transition 0.29697} \
        {cell_rise 0.1 cell_fall 0.2 rise_transition 0.4 fall_transition 0.3} \
        {cell_rise 0.2 cell_fall 0.1 rise_transition 0.8 fall_transition 0.3}] {
        lappend result [hand_misses $stored $hand 1.0]
    }
    foreach stored {{cell_rise 0.2 cell_fall 0.1 rise_transition 0.4}
                    {cell_rise 0.2 cell_fall x rise_transition 0.4 fall_transition 0.3}} {
        catch {hand_misses $stored $hand 1.0} message
        lappend result $message
    }
    join $result \n
} -result {
{cell_rise 0.20202 ns, hand deck 0.2 ns}
{fall_transition 0.29697 ns, hand deck 0.3 ns}
{cell_rise 0.1 ns, hand deck 0.2 ns} {cell_fall 0.2 ns, hand deck 0.1 ns}
{rise_transition 0.8 ns, hand deck 0.4 ns}
stored has no fall_transition
stored cell_fall is not a number}

test timing-real-inv1 {char_timing of sg13g2_inv_1 at typ_1p20V_25C stores one negative_unate arc} -setup {
    timing_kit [file join $::test_build timing]
    define_cell sg13g2_inv_1
} -body {
    set count [char_timing -cell sg13g2_inv_1 -corner typ_1p20V_25C -jobs 2]
    set stored [::pisco::timing::stored typ_1p20V_25C sg13g2_inv_1]
    set groups [dict get $stored groups]
    list $count [llength $groups] [dict remove [lindex $groups 0] tables] [lsort [dict keys [dict get [lindex $groups 0] tables]]]
} -result {1 1 {output Y pin A sense negative_unate levels {}} {cell_fall cell_rise fall_transition rise_transition}}

test timing-real-axes {the stored axes hold every kit value, and every table fills them} -body {
    set stored [::pisco::timing::stored typ_1p20V_25C sg13g2_inv_1]
    set kit [::pisco::timing::kit_axes $shipped sg13g2_inv_1]
    set faults {}
    foreach axis {index_1 index_2} {
        set written [dict get $stored $axis]
        foreach value [dict get $kit $axis] {
            if {![llength [lmap item $written { expr {[near $item $value] ? 1 : [continue]} }]]} {
                lappend faults "$axis lacks $value"
            }
        }
        if {[catch {::pisco::timing::check_axis $written $axis} problem]} { lappend faults $problem }
    }
    dict for {name values} [dict get [lindex [dict get $stored groups] 0] tables] {
        if {[llength $values] != [llength [dict get $stored index_1]]} { lappend faults "$name has [llength $values] rows" }
        foreach row $values {
            if {[llength $row] != [llength [dict get $stored index_2]]} { lappend faults "$name row of [llength $row]" }
            foreach value $row {
                if {![string is double -strict $value] || $value <= 0} { lappend faults "$name entry $value" }
            }
        }
    }
    set faults
} -result {}

test timing-real-hand-check {the stored tables at 0.174 ns and 0.039 pF agree with the long-window deck within 1%} -body {
    set stored [::pisco::timing::stored typ_1p20V_25C sg13g2_inv_1]
    set row [lsearch -exact [lmap value [dict get $stored index_1] { near $value 0.174 }] 1]
    set column [lsearch -exact [lmap value [dict get $stored index_2] { near $value 0.039 }] 1]
    set tables [dict get [lindex [dict get $stored groups] 0] tables]
    set entries [dict map {name values} $tables { lindex $values $row $column }]

    set folder [file join $::test_build timing hand]
    ::pisco::ngspice::prepare_folder $folder
    file copy -force [file join $::cases inv_1_long_window.sp] $folder
    set output [exec env -C $folder PDK=ihp-sg13g2 ngspice -b inv_1_long_window.sp 2>@1]
    foreach line [split $output \n] {
        if {[regexp -nocase {error|warning|fatal|abort|not found|singular|no convergence} $line]} {
            error "inv_1_long_window.sp: ngspice printed '$line'"
        }
    }
    hand_misses $entries [hand_measures $output] 1.0
} -result {}

cleanupTests
