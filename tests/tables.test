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

test tables-axis-most-points {an axis of 401 points is accepted} -body {
    set values [::pisco::tables::axis 0 400 1]
    list [llength $values] [lindex $values end]
} -result {401 400}

test tables-axis-too-many-points {an axis of 402 points fails and names its count} -body {
    ::pisco::tables::axis 0 401 1
} -returnCodes error -result {grid axis 0 to 401 by 1 has 402 points, more than 401}

test tables-axis-millivolt-steps {0.95 to 1.75 V fits in 2 mV steps and not in 1 mV steps} -body {
    set fits [llength [::pisco::tables::axis 0.95 1.75 0.002]]
    catch {::pisco::tables::axis 0.95 1.75 0.001} message
    list $fits $message
} -result {401 {grid axis 0.95 to 1.75 by 0.001 has 801 points, more than 401}}

test tables-axis-fine-end {1.70 to 1.75 V in 1 mV steps ends on 1.75 V} -body {
    set values [::pisco::tables::axis 1.70 1.75 0.001]
    list [llength $values] [lindex $values 1] [lindex $values end]
} -result {51 1.701 1.75}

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
    lassign [::pisco::tables::interpolate $volts $temps $rows 1.07 20] value
    set expected [log_mix 2.0e-12 3.0e-12 7.0e-12 1.1e-11 0.35 0.4]
    expr {[relative $value $expected] < 1e-9}
} -result 1

test tables-interpolate-last-interval {off the grid in the last interval of both axes} -body {
    # 1.33 V is 0.65 of the way from 1.2 to 1.4 V, 71 C is 0.42 of the way from 50 to 100 C
    lassign [::pisco::tables::interpolate $volts $temps $rows 1.33 71] value
    set expected [log_mix 1.1e-11 1.3e-11 1.9e-11 2.3e-11 0.65 0.42]
    expr {[relative $value $expected] < 1e-9}
} -result 1

test tables-interpolate-not-linear {the log mix differs from the linear mix on these corners} -body {
    lassign [::pisco::tables::interpolate $volts $temps $rows 1.07 20] value
    expr {[relative $value [linear_mix 2.0e-12 3.0e-12 7.0e-12 1.1e-11 0.35 0.4]] > 1e-3}
} -result 1

test tables-interpolate-other-sign {a corner of the other sign makes the mix linear on the current} -body {
    set mixed {
        {2.0e-12 -3.0e-12 5.0e-12}
        {7.0e-12 1.1e-11 1.3e-11}
        {1.7e-11 1.9e-11 2.3e-11}
    }
    lassign [::pisco::tables::interpolate $volts $temps $mixed 1.07 20] value
    set expected [linear_mix 2.0e-12 -3.0e-12 7.0e-12 1.1e-11 0.35 0.4]
    expr {[relative $value $expected] < 1e-9}
} -result 1

test tables-interpolate-zero-corner {a zero corner makes the mix linear on the current} -body {
    set zero {
        {2.0e-12 3.0e-12 5.0e-12}
        {7.0e-12 1.1e-11 1.3e-11}
        {1.7e-11 1.9e-11 0.0}
    }
    lassign [::pisco::tables::interpolate $volts $temps $zero 1.33 71] value
    set expected [linear_mix 1.1e-11 1.3e-11 1.9e-11 0.0 0.65 0.42]
    expr {[relative $value $expected] < 1e-9}
} -result 1

test tables-interpolate-all-negative {all-negative corners mix on the log of the magnitude and keep the sign} -body {
    set negative [lmap row $rows {lmap value $row {expr {-$value}}}]
    lassign [::pisco::tables::interpolate $volts $temps $negative 1.07 20] value
    set expected [expr {-[log_mix 2.0e-12 3.0e-12 7.0e-12 1.1e-11 0.35 0.4]}]
    list [expr {$value < 0}] [expr {[relative $value $expected] < 1e-9}]
} -result {1 1}

test tables-interpolate-below-voltage {just below the voltage axis is refused, its first point is not} -body {
    list [catch {::pisco::tables::interpolate $volts $temps $rows 0.9999 20} message] $message \
        [expr {[::pisco::tables::interpolate $volts $temps $rows 1.0 20] > 0}]
} -result {1 {0.9999 lies outside the grid axis 1.0 to 1.4} 1}

test tables-interpolate-above-voltage {just above the voltage axis is refused, its last point is not} -body {
    list [catch {::pisco::tables::interpolate $volts $temps $rows 1.4001 71} message] $message \
        [expr {[::pisco::tables::interpolate $volts $temps $rows 1.4 71] > 0}]
} -result {1 {1.4001 lies outside the grid axis 1.0 to 1.4} 1}

test tables-interpolate-below-temperature {just below the temperature axis is refused, its first point is not} -body {
    list [catch {::pisco::tables::interpolate $volts $temps $rows 1.07 -0.001} message] $message \
        [expr {[::pisco::tables::interpolate $volts $temps $rows 1.07 0] > 0}]
} -result {1 {-0.001 lies outside the grid axis 0 to 100} 1}

test tables-interpolate-above-temperature {just above the temperature axis is refused, its last point is not} -body {
    list [catch {::pisco::tables::interpolate $volts $temps $rows 1.33 100.001} message] $message \
        [expr {[::pisco::tables::interpolate $volts $temps $rows 1.33 100] > 0}]
} -result {1 {100.001 lies outside the grid axis 0 to 100} 1}

test tables-interpolate-edges {the four corners of the grid give their table values} -body {
    lmap point {{1.0 0} {1.4 0} {1.0 100} {1.4 100}} {
        ::pisco::tables::interpolate $volts $temps $rows {*}$point
    }
} -result {2.0e-12 5.0e-12 1.7e-11 2.3e-11}

test tables-interpolate-grid-points {every grid point gives its table value exactly} -body {
    set problems {}
    foreach temp $temps row $rows {
        foreach volt $volts expected $row {
            lassign [::pisco::tables::interpolate $volts $temps $rows $volt $temp] value
            if {$value != $expected} {
                lappend problems [format "%s V %s C: %.17g, table %s (relative %.2g)" \
                    $volt $temp $value $expected [relative $value $expected]]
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
            lassign [::pisco::tables::interpolate $volts $temps $zero $volt $temp] value
            if {$value != $expected} { lappend problems "$volt V $temp C: $value" }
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
set good_currents [list \
    bulk0 {{-1.250000000e-15 -3.500000000e-15} {-4.500000000e-13 -9.750000000e-13}} \
    top1 {{2.0000000000e-10 2.4000000000e-10} {3.1000000000e-09 3.3000000000e-09}}]
set good_table [list vdd $parse_volts temp $parse_temps currents $good_currents]
set two_temperatures [read_text [file join $cases two-temperatures.out]]

proc parse_case {output {terminals {bulk0 top1}}} {
    return [::pisco::tables::parse $::parse_temps $::parse_volts $terminals $output]
}

# The two-temperature case with one edit that must change it
proc edited_case {old new} {
    set output [string map [list $old $new] $::two_temperatures]
    if {$output eq $::two_temperatures} { error "the edit of '$old' changed nothing" }
    return $output
}

# Row 1 at 85 C, and the same row with the swept voltage moved by the given text
set row_85 "1\t1.2000000000e+00\t-9.750000000e-13\t3.3000000000e-09\t\n"
proc moved_row {voltage} {
    return [string map [list 1.2000000000e+00 $voltage] $::row_85]
}

test tables-parse-two-temperatures {a hand-written output at two temperatures parses to two rows per terminal, with its axes} -body {
    parse_case $two_temperatures
} -result $good_table

test tables-parse-reversed-blocks {blocks are keyed by their TEMP line, not by their order} -body {
    parse_case [read_text [file join $cases reversed.out]]
} -result $good_table

test tables-parse-temperature-written-otherwise {temperatures given as 25.0 and 85.00 match the blocks} -body {
    ::pisco::tables::parse {25.0 85.00} $parse_volts {bulk0 top1} $two_temperatures
} -result $good_table

test tables-parse-missing-terminal {a terminal the output does not print fails} -body {
    parse_case $two_temperatures {bulk0 gate1 top1}
} -returnCodes error -result {the table at 25 C has the columns {Index v-sweep i(vbulk0) i(vtop1)}, not {Index v-sweep i(vbulk0) i(vgate1) i(vtop1)}}

test tables-parse-fewer-temperatures {an output with fewer blocks than temperatures asked for fails} -body {
    ::pisco::tables::parse {25 55 85} $parse_volts {bulk0 top1} $two_temperatures
} -returnCodes error -result {output has 2 temperature blocks, the deck asked for 3}

test tables-parse-sweep-high {a swept voltage 1.1 uV above the grid's fails} -body {
    parse_case [edited_case $row_85 [moved_row 1.2000011000e+00]]
} -returnCodes error -result {the table at 85 C, row 1: the sweep is at 1.2000011000e+00 V, not at the grid's 1.2 V}

test tables-parse-sweep-low {a swept voltage 1.1 uV below the grid's fails} -body {
    parse_case [edited_case $row_85 [moved_row 1.1999989000e+00]]
} -returnCodes error -result {the table at 85 C, row 1: the sweep is at 1.1999989000e+00 V, not at the grid's 1.2 V}

test tables-parse-sweep-within {a swept voltage 0.9 uV above or below the grid's parses to the same table} -body {
    list [parse_case [edited_case $row_85 [moved_row 1.2000009000e+00]]] \
        [parse_case [edited_case $row_85 [moved_row 1.1999991000e+00]]]
} -result [list $good_table $good_table]

test tables-parse-missing-last-row {a block without the row of its last voltage fails} -body {
    parse_case [edited_case $row_85 ""]
} -returnCodes error -result {the table at 85 C has rows for 1 of the 2 grid voltages}

test tables-parse-missing-first-row {a block without the row of its first voltage fails} -body {
    parse_case [edited_case "0\t1.0000000000e+00\t-4.500000000e-13\t3.1000000000e-09\t\n" ""]
} -returnCodes error -result {the table at 85 C has row 1 where row 0 belongs}

test tables-parse-extra-row {a row beyond the grid's last voltage fails} -body {
    parse_case [edited_case $row_85 "$row_85[string map {1\t1.2 2\t1.4} $row_85]"]
} -returnCodes error -result {the table at 85 C has a row 2 beyond the 2 grid voltages}

test tables-parse-repeated-row {a row printed twice fails} -body {
    parse_case [edited_case $row_85 $row_85$row_85]
} -returnCodes error -result {the table at 85 C has row 1 where row 2 belongs}

test tables-parse-rows-out-of-order {rows whose voltages come in reverse order fail} -body {
    set first "0\t1.0000000000e+00\t-4.500000000e-13\t3.1000000000e-09\t\n"
    set swapped "0\t1.2000000000e+00\t-9.750000000e-13\t3.3000000000e-09\t\n1\t1.0000000000e+00\t-4.500000000e-13\t3.1000000000e-09\t\n"
    parse_case [edited_case $first$row_85 $swapped]
} -returnCodes error -result {the table at 85 C, row 0: the sweep is at 1.2000000000e+00 V, not at the grid's 1.0 V}

test tables-parse-garbled-number {a garbled current fails} -body {
    parse_case [edited_case 3.3000000000e-09 3.30000O0000e-09]
} -returnCodes error -result {the table at 85 C, row 1: '3.30000O0000e-09' is not a number}

test tables-parse-short-row {a row that lacks a value fails} -body {
    parse_case [edited_case "\t3.3000000000e-09\t\n" "\t\n"]
} -returnCodes error -result {the table at 85 C, row 1: 2 values, not 3}

test tables-parse-no-header {rows without their header line fail} -body {
    set header "Index   v-sweep         i(vbulk0)       i(vtop1)        \n"
    set index [string last $header $two_temperatures]
    parse_case [string replace $two_temperatures $index [expr {$index + [string length $header] - 1}]]
} -returnCodes error -result {the table at 85 C has a row before its header line}

test tables-parse-reference-value "a progress line of the sweep before the table is passed over" -body {
    set progress " Reference value :  9.50000e-01\r"
    parse_case [edited_case "\nNo. of Data Rows : 2\n" "\n$progress\nNo. of Data Rows : 2\n$progress"]
} -result $good_table

test tables-parse-not-done {an output without the closing line fails} -body {
    parse_case [edited_case "ngspice-45 done\n" ""]
} -returnCodes error -result {output does not end with ngspice's closing line (cut off)}

test tables-parse-empty {empty output fails} -body {
    parse_case ""
} -returnCodes error -result {output has 0 temperature blocks, the deck asked for 2}

# LOAD

# Entries written by hand into a cache of their own; a table of 3 voltages by 3 temperatures
set load_build [file join $::test_build tables]
file delete -force $load_build
define_kit ihp-sg13g2 -build $load_build
set load_grid [dict create vdd {1.0 1.2 1.4} vdd_step 0.2 temp {0 50 100} temp_step 50]
set load_currents [dict create \
    bulk0 {{-2.0e-12 -3.0e-12 -5.0e-12} {-7.0e-12 -1.1e-11 -1.3e-11} {-1.7e-11 -1.9e-11 -2.3e-11}} \
    top1 {{2.0e-12 3.0e-12 5.0e-12} {7.0e-12 1.1e-11 1.3e-11} {1.7e-11 1.9e-11 2.3e-11}}]
set load_result [dict create vdd {1.0 1.2 1.4} temp {0 50 100} currents $load_currents]
set load_hash [::pisco::ngspice::hash "a table written by hand"]
set other_hash [::pisco::ngspice::hash "another table written by hand"]

proc write_entry {deck_hash text} {
    ::pisco::tables::forget
    set path [::pisco::ngspice::cache_path $deck_hash]
    ::pisco::ngspice::write_atomic $path $text
    return $path
}

proc good_entry {deck_hash result} {
    return [::pisco::ngspice::entry $deck_hash $result]
}

# Loads the hand-written table; returns the error with the cache path written as PATH
proc load_error {{grid {}} {terminals {bulk0 top1}}} {
    if {$grid eq ""} { set grid $::load_grid }
    set path [::pisco::ngspice::cache_path $::load_hash]
    if {![catch {::pisco::tables::load $::load_hash $grid $terminals} message]} { return "loaded" }
    return [string map [list $path PATH] $message]
}

# An entry whose body is the given text under a correct digest
proc entry_with_body {deck_hash body} {
    set body $body\n
    return "$::pisco::ngspice::entry_format\ndeck $deck_hash\nsha256 [::pisco::ngspice::hash $body]\n$body"
}

test tables-load-good {a good entry loads to its currents} -body {
    write_entry $load_hash [good_entry $load_hash $load_result]
    expr {[::pisco::tables::load $load_hash $load_grid {bulk0 top1}] eq $load_currents}
} -result 1

test tables-load-entry-lines {an entry holds a format line, its deck hash, the SHA-256 of its body and the body} -body {
    set lines [split [good_entry $load_hash $load_result] \n]
    set body [join [lrange $lines 3 end] \n]
    list [lindex $lines 0] [expr {[lindex $lines 1] eq "deck $load_hash"}] \
        [expr {[lindex $lines 2] eq "sha256 [::pisco::ngspice::hash $body]"}] [expr {$body eq "$load_result\n"}]
} -result {{pisco cache 1} 1 1 1}

test tables-load-copied-entry {another deck's entry copied over the file fails and names the file} -body {
    write_entry $load_hash [good_entry $other_hash $load_result]
    load_error
} -result "table PATH: entry holds deck $other_hash but is named $load_hash"

test tables-load-edited-value {one edited value fails} -body {
    set text [good_entry $load_hash $load_result]
    write_entry $load_hash [string map {1.1e-11 1.2e-11} $text]
    load_error
} -result {table PATH: body does not match its SHA-256 (cut off or edited)}

test tables-load-truncated {a truncated entry fails} -body {
    set text [good_entry $load_hash $load_result]
    write_entry $load_hash [string range $text 0 end-40]
    load_error
} -result {table PATH: body does not match its SHA-256 (cut off or edited)}

test tables-load-empty {an empty entry fails} -body {
    write_entry $load_hash ""
    load_error
} -result {table PATH: entry is empty}

test tables-load-garbled {a garbled entry fails} -body {
    write_entry $load_hash "%PDF-1.4 \x00\x01 garbage\n"
    load_error
} -result {table PATH: entry has no header of format, deck and sha256 lines}

test tables-load-raw-output {an entry of raw ngspice output, as the cache held before, fails} -body {
    write_entry $load_hash $two_temperatures
    load_error
} -result {table PATH: entry has no header of format, deck and sha256 lines}

test tables-load-other-format {an entry of another format fails} -body {
    write_entry $load_hash [string map {{pisco cache 1} {pisco cache 0}} [good_entry $load_hash $load_result]]
    load_error
} -result {table PATH: entry starts with 'pisco cache 0', not 'pisco cache 1'}

test tables-load-not-a-dict {a body that is no dict fails, even under a correct digest} -body {
    set found {}
    foreach body [list "vdd {1.0 1.2 1.4} temp" "vdd {1.0} vdd {1.2}" "vdd \{1.0"] {
        write_entry $load_hash [entry_with_body $load_hash $body]
        lappend found [load_error]
    }
    lsort -unique $found
} -result {{table PATH: body is not a well-formed dict}}

test tables-load-shortened-voltage-axis {a grid without its last voltage fails} -body {
    write_entry $load_hash [good_entry $load_hash $load_result]
    load_error [dict replace $load_grid vdd {1.0 1.2}]
} -result {table PATH: its voltage axis {1.0 1.2 1.4} (3 points) differs from the model's grid {1.0 1.2} (2 points)}

test tables-load-shortened-temperature-axis {a grid without its first temperature fails} -body {
    write_entry $load_hash [good_entry $load_hash $load_result]
    load_error [dict replace $load_grid temp {50 100}]
} -result {table PATH: its temperature axis {0 50 100} (3 points) differs from the model's grid {50 100} (2 points)}

test tables-load-moved-axis {a grid of as many voltages that differ fails} -body {
    write_entry $load_hash [good_entry $load_hash $load_result]
    load_error [dict replace $load_grid vdd {1.0 1.2 1.5}]
} -result {table PATH: its voltage axis {1.0 1.2 1.4} (3 points) differs from the model's grid {1.0 1.2 1.5} (3 points)}

test tables-load-axis-written-otherwise {a grid written as 1 1.20 1.4 matches the table's 1.0 1.2 1.4} -body {
    write_entry $load_hash [good_entry $load_hash $load_result]
    load_error [dict replace $load_grid vdd {1 1.20 1.4}]
} -result loaded

test tables-load-other-terminals {a contributor with one terminal more or less fails} -body {
    write_entry $load_hash [good_entry $load_hash $load_result]
    list [load_error {} {bulk0 gate1 top1}] [load_error {} {top1}]
} -result {{table PATH: it holds the terminals {bulk0 top1}, the contributor has {bulk0 gate1 top1}} {table PATH: it holds the terminals {bulk0 top1}, the contributor has {top1}}}

test tables-load-missing-row {a terminal with a row missing fails} -body {
    set result $load_result
    dict set result currents top1 [lrange [dict get $load_currents top1] 0 1]
    write_entry $load_hash [good_entry $load_hash $result]
    load_error
} -result {table PATH: terminal top1 has 2 rows, not 3}

test tables-load-missing-column {a row with a value missing fails} -body {
    set result $load_result
    dict set result currents bulk0 [lreplace [dict get $load_currents bulk0] 2 2 {-1.7e-11 -1.9e-11}]
    write_entry $load_hash [good_entry $load_hash $result]
    load_error
} -result {table PATH: terminal bulk0 has a row of 2 values, not 3}

test tables-load-no-axes {a result without its axes fails} -body {
    write_entry $load_hash [good_entry $load_hash [dict create currents $load_currents]]
    load_error
} -result {table PATH: it holds no vdd}

test tables-load-leaves-entry {the read-only load moves nothing and makes no folder} -body {
    set text [string map {1.1e-11 1.2e-11} [good_entry $load_hash $load_result]]
    set path [write_entry $load_hash $text]
    load_error
    list [expr {[read_text $path] eq $text}] [file exists [file join $load_build failed]] [file exists [file join $load_build run]]
} -result {1 0 0}

test tables-load-remembered-checked {a table remembered after a load is checked again} -body {
    write_entry $load_hash [good_entry $load_hash $load_result]
    ::pisco::tables::load $load_hash $load_grid {bulk0 top1}
    set result $load_result
    dict set result currents top1 [lrange [dict get $load_currents top1] 0 1]
    ::pisco::tables::remember $load_hash $result
    load_error
} -result {table PATH: terminal top1 has 2 rows, not 3}

# A one-state model of one contributor on the hand-written table, as read from a contributor XML
set load_model [dict create name synthetic inputs {A} three_state {} grid $load_grid states [list [dict create \
    vector {1} bus {} when A contributors [list [dict create count 2 lk_type channel \
        terminals {top1 {VDD 1} bulk0 {VSS 0}} decks [dict create tt $load_hash]]]]]]

test tables-model-evaluates {the model evaluates on the table at a grid point: VDD and VSS twice the table's currents} -body {
    write_entry $load_hash [good_entry $load_hash $load_result]
    set result [lindex [::pisco::evaluate::cell $load_model tt 1.2 50] 0]
    list [format %.4g [dict get $result currents VDD]] [format %.4g [dict get $result currents VSS]]
} -result {22 22}

test tables-model-grid-shortened {a model whose grid lost its last voltage fails on load, naming the file} -body {
    write_entry $load_hash [good_entry $load_hash $load_result]
    set model $load_model
    dict set model grid vdd {1.0 1.2}
    set path [::pisco::ngspice::cache_path $load_hash]
    catch {::pisco::evaluate::cell $model tt 1.1 50} message
    string map [list $path PATH] $message
} -result {table PATH: its voltage axis {1.0 1.2 1.4} (3 points) differs from the model's grid {1.0 1.2} (2 points)}

# BALANCE

# Two terminals that miss balance by the given residual at the voltage 1.2 V and 50 C
proc residual_table {residual {order {top1 bulk0}}} {
    set top {{2.0e-12 3.0e-12 5.0e-12} {7.0e-12 1.1e-11 1.3e-11} {1.7e-11 1.9e-11 2.3e-11}}
    set bulk [lmap row $top {lmap value $row {expr {-$value}}}]
    lset top 1 1 [expr {1.1e-11 + $residual}]
    set currents {}
    foreach terminal $order {
        dict set currents $terminal [expr {$terminal eq "top1" ? $top : $bulk}]
    }
    return $currents
}

proc balanced_load {currents} {
    write_entry $::load_hash [good_entry $::load_hash [dict create vdd {1.0 1.2 1.4} temp {0 50 100} currents $currents]]
    return [::pisco::tables::load $::load_hash $::load_grid {bulk0 top1}]
}

test tables-balance-largest-takes {a residual of 3 fA goes to the larger terminal, whichever comes first} -body {
    set result {}
    foreach order {{top1 bulk0} {bulk0 top1}} {
        set table [balanced_load [residual_table 3e-15 $order]]
        lappend result [format %.6g [lindex [dict get $table top1] 1 1]] [format %.6g [lindex [dict get $table bulk0] 1 1]] \
            [format %.6g [lindex [dict get $table top1] 2 2]]
    }
    set result
} -result {1.1e-11 -1.1e-11 2.3e-11 1.1e-11 -1.1e-11 2.3e-11}

test tables-balance-smaller-terminal {the residual goes to bulk0 where bulk0 is the larger one} -body {
    set currents [residual_table 0]
    dict set currents bulk0 [lreplace [dict get $currents bulk0] 1 1 {-7.0e-12 -1.1003e-11 -1.3e-11}]
    set table [balanced_load $currents]
    list [format %.6g [lindex [dict get $table top1] 1 1]] [format %.6g [lindex [dict get $table bulk0] 1 1]]
} -result {1.1e-11 -1.1e-11}

test tables-balance-inside-limit {a residual just inside 1e-14 A plus 1e-6 of the largest current loads} -body {
    set table [balanced_load [residual_table 1.0010e-14]]
    format %.6g [expr {[lindex [dict get $table top1] 1 1] + [lindex [dict get $table bulk0] 1 1]}]
} -result 0

test tables-balance-garbled "a value that is not a number names its terminal" -body {
    set currents [residual_table 0]
    dict set currents bulk0 [lreplace [dict get $currents bulk0] 1 1 {-7.0e-12 -1.1e-1l -1.3e-11}]
    write_entry $load_hash [good_entry $load_hash [dict create vdd {1.0 1.2 1.4} temp {0 50 100} currents $currents]]
    catch {::pisco::tables::load $load_hash $load_grid {bulk0 top1}} message
    string map [list [::pisco::ngspice::cache_path $load_hash] PATH] $message
} -result {table PATH: terminal bulk0 holds '-1.1e-1l', not a number}

test tables-balance-past-limit {a residual just past 1e-14 A plus 1e-6 of the largest current fails, naming the point} -body {
    write_entry $load_hash [good_entry $load_hash [dict create vdd {1.0 1.2 1.4} temp {0 50 100} currents [residual_table 1.0012e-14]]]
    catch {::pisco::tables::load $load_hash $load_grid {bulk0 top1}} message
    string map [list [::pisco::ngspice::cache_path $load_hash] PATH] $message
} -result {table PATH: its terminal currents sum to 1e-14 A at row 1, column 1, beyond the 1e-14 A plus 1e-6 of the largest}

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

test tables-deck-grid {the deck sweeps the voltage axis, loops over every temperature and prints every terminal's current} -body {
    set text [::pisco::tables::deck $off_nmos tt $grid $key]
    set lines [split $text \n]
    set loop [lsearch -inline -regexp $lines {^foreach temp_c }]
    list [expr {[lrange $loop 2 end] eq [dict get $grid temp]}] \
        [llength [lsearch -all -regexp $lines {^\s*dc vsup 0.9 1.8 0.05$}]] \
        [lsearch -all -inline -regexp $lines {^\s*print }] [llength [lsearch -all -regexp $lines {(?i)^\s*meas}]]
} -result {1 1 {{  print i(vbottom1) i(vbulk0) i(vgate1) i(vtop1)}} 0}

test tables-deck-print-width {the print width leaves 32 characters for the index, the sweep and each current, set just before the print} -body {
    set lines [split [::pisco::tables::deck $off_nmos tt $grid $key] \n]
    set print [lsearch -regexp $lines {^\s*print }]
    list [lsearch -all -inline -regexp $lines {^\s*set (width|nobreak|numdgt)}] [lindex $lines [expr {$print - 1}]]
} -result {{{set nobreak} {set numdgt=10} {  set width=192}} {  set width=192}}

test tables-decks-once {decks gives each process section's deck text, its SHA-256 and a parser of its terminals} -body {
    set decks [::pisco::tables::decks $off_nmos {tt ss} $grid $key]
    set problems {}
    foreach process {tt ss} {
        set text [::pisco::tables::deck $off_nmos $process $grid $key]
        set deck [dict get $decks $process]
        if {[dict get $deck job text] ne $text} { lappend problems "$process: another text" }
        if {[dict get $deck hash] ne [::sha2::sha256 -hex $text]} { lappend problems "$process: another hash" }
        set parser [list ::pisco::tables::parse [dict get $grid temp] [dict get $grid vdd] {bottom1 bulk0 gate1 top1}]
        if {[dict get $deck job parser] ne $parser} { lappend problems "$process: parser [dict get $deck job parser]" }
    }
    list [dict keys $decks] $problems
} -result {{tt ss} {}}

test tables-decks-batch-command {decks of one section share a batch command, and the two sections have two} -body {
    set stack [dict create body {{top1 gate1 n1 bulk1 sg13_lv_pmos 2.24 0.13 2 1} {n1 gate2 bottom1 bulk1 sg13_lv_pmos 2.24 0.13 2 1}} \
        terminals {top1 {VDD 1} gate1 {A 1} gate2 {B 0} bottom1 {Y 0} bulk1 {VDD 1}}]
    set first [::pisco::tables::decks $off_nmos {tt ss} $grid $key]
    set second [::pisco::tables::decks $stack {tt ss} $grid $key]
    set tt [dict get $first tt job batch]
    set ss [dict get $first ss job batch]
    list [lindex $tt 0] [expr {$tt eq [dict get $second tt job batch]}] [expr {$ss eq [dict get $second ss job batch]}] \
        [expr {$tt ne $ss}] [expr {[dict get $first tt hash] ne [dict get $second tt hash]}]
} -result {::pisco::tables::batch 1 1 1 1}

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

# BATCH DECK

set stack_contributor [dict create \
    body {{top1 gate1 n1 bulk1 sg13_lv_pmos 2.24 0.13 2 1} {n1 gate2 bottom1 bulk1 sg13_lv_pmos 2.24 0.13 2 1}} \
    terminals {top1 {VDD 1} gate1 {A 1} gate2 {B 0} bottom1 {Y 0} bulk1 {VDD 1}}]

proc batch_of {texts} {
    return [::pisco::tables::batch [::pisco::tables::shared_hash [lindex $texts 0]] $texts]
}

proc tt_texts {} {
    return [list [::pisco::tables::deck $::off_nmos tt $::grid $::key] [::pisco::tables::deck $::stack_contributor tt $::grid $::key]]
}

test tables-batch-shared-once {a batch of two decks holds the model line, options, supply, sweep and loop once, and an echo and a print per deck in order} -body {
    set texts [tt_texts]
    set lines [split [dict get [batch_of $texts] text] \n]
    set counts [lmap pattern {{^\.lib } {^\.option } {^vsup } {^foreach } {^\s*dc vsup } {^\s*destroy all$} {^\.control$} {^\.endc$} {^\s*set width=}} {
        llength [lsearch -all -regexp $lines $pattern]
    }]
    set echoes [lmap line [lsearch -all -inline -regexp $lines {^\s*echo }] {lindex $line 3}]
    list $counts [expr {$echoes eq [lmap text $texts {::pisco::ngspice::hash $text}]}] \
        [lsearch -all -inline -regexp $lines {^\s*print }] [lindex $lines 0]
} -result {{1 1 1 1 1 1 1 1 2} 1 {{  print i(vbottom1_m1) i(vbulk0_m1) i(vgate1_m1) i(vtop1_m1)} {  print i(vbottom1_m2) i(vbulk1_m2) i(vgate1_m2) i(vgate2_m2) i(vtop1_m2)}} {* pisco contributor deck}}

test tables-batch-names {every own source, device and node of deck K ends in _mK, and only sup and ground are shared} -body {
    set problems {}
    set member 0
    foreach line [split [dict get [batch_of [tt_texts]] text] \n] {
        if {[regexp {^\* deck } $line]} { incr member; continue }
        if {![regexp {^[vx]} $line] || [string match "vsup *" $line]} continue
        foreach name [::pisco::tables::element_names $line] {
            if {![string match *_m$member $name]} { lappend problems "deck $member: $name" }
        }
        foreach node [::pisco::tables::element_nodes $line] {
            if {$node ni {0 sup} && ![string match *_m$member $node]} { lappend problems "deck $member: node $node" }
        }
    }
    list $member $problems
} -result {2 {}}

# Ten decks of the off NMOS with other widths, the terminal bottom1 renamed as given
proc ten_texts {bottom} {
    set texts {}
    foreach width {1.40 1.41 1.42 1.43 1.44 1.45 1.46 1.47 1.48 1.49} {
        set contributor [dict create body [list [list top1 gate1 $bottom bulk0 sg13_lv_nmos $width 0.13 2 1]] \
            terminals [list top1 {VDD 1} gate1 {A 0} $bottom {VSS 0} bulk0 {VSS 0}]]
        lappend texts [::pisco::tables::deck $contributor tt $::grid $::key]
    }
    return $texts
}

test tables-batch-column-fifteen {the tenth deck's column i(vbottom1_m10) has the 15 characters that ngspice prints} -body {
    regexp -inline {i\(vbottom1_m10\)} [dict get [batch_of [ten_texts bottom1]] text]
} -result {i(vbottom1_m10)}

test tables-batch-column-sixteen {a column of 16 characters, i(vbottom10_m10), is refused before any run} -body {
    set texts [ten_texts bottom10]
    catch {batch_of $texts} message
    string map [list [::pisco::ngspice::hash [lindex $texts end]] HASH] $message
} -result {deck HASH: the batch column i(vbottom10_m10) is longer than the 15 characters that ngspice prints}

test tables-batch-one-deck {a batch of one deck, less the suffix _m1, its deck comment and its echo, is the deck's own text} -body {
    set text [::pisco::tables::deck $stack_contributor tt $grid $key]
    set deck_hash [::pisco::ngspice::hash $text]
    set lines [split [dict get [batch_of [list $text]] text] \n]
    set lines [lsearch -all -inline -not -exact $lines "* deck $deck_hash"]
    set lines [lsearch -all -inline -not -exact $lines "  echo pisco deck $deck_hash"]
    set back [string map {_m1 ""} [join $lines \n]]
    list [expr {$back eq $text}] [expr {[join $lines \n] ne $text}]
} -result {1 1}

test tables-batch-other-section {decks of mos_tt and mos_ss are refused as one batch, naming the differing line} -body {
    set tt [::pisco::tables::deck $off_nmos tt $grid $key]
    set ss [::pisco::tables::deck $stack_contributor ss $grid $key]
    batch_of [list $tt $ss]
} -returnCodes error -match glob -result {deck * cannot join the batch: its shared line '.lib cornerMOSlv.lib mos_ss' differs from '.lib cornerMOSlv.lib mos_tt' of deck *}

test tables-batch-other-temperatures {decks that write other temperatures are refused as one batch} -body {
    set few [dict replace $grid temp {25 85} temp_step 60]
    batch_of [list [::pisco::tables::deck $off_nmos tt $grid $key] [::pisco::tables::deck $stack_contributor tt $few $key]]
} -returnCodes error -match glob -result {deck * cannot join the batch: its shared line 'foreach temp_c 25 85' differs from 'foreach temp_c -55 -50 *' of deck *}

test tables-batch-other-options {decks with other options are refused as one batch} -body {
    set text [::pisco::tables::deck $stack_contributor tt $grid $key]
    set edited [string map {abstol=1e-15 abstol=1e-16} $text]
    if {$edited eq $text} { error "the edit changed nothing" }
    batch_of [list [::pisco::tables::deck $off_nmos tt $grid $key] $edited]
} -returnCodes error -match glob -result {deck * cannot join the batch: its shared line '.option gmin=1e-15 abstol=1e-16' differs from '.option gmin=1e-15 abstol=1e-15' of deck *}

test tables-batch-other-group {decks under the shared hash of another group are refused} -body {
    set ss [::pisco::tables::shared_hash [::pisco::tables::deck $off_nmos ss $grid $key]]
    ::pisco::tables::batch $ss [tt_texts]
} -returnCodes error -match glob -result {deck * does not belong to the batch of shared lines *}

test tables-batch-twice {one deck twice in a batch is refused} -body {
    set text [::pisco::tables::deck $off_nmos tt $grid $key]
    batch_of [list $text $text]
} -returnCodes error -result "deck [::pisco::ngspice::hash [::pisco::tables::deck $off_nmos tt $grid $key]] is twice in the batch"

test tables-batch-foreign-print {a deck that prints a current of a source not its own is refused} -body {
    set text [::pisco::tables::deck $off_nmos tt $grid $key]
    batch_of [list [string map {"print i(vbottom1)" "print i(vsup) i(vbottom1)"} $text]]
} -returnCodes error -match glob -result {deck * prints 'i(vsup)', which is no current of its own sources}

test tables-batch-no-print {a deck without a print is refused} -body {
    set text [::pisco::tables::deck $off_nmos tt $grid $key]
    batch_of [list [regsub -line {^\s*print .*$} $text {}]]
} -returnCodes error -result {the deck has 0 print lines of its own, not one}

test tables-batch-other-element {a line that is neither a source nor a subcircuit instance is refused} -body {
    set text [::pisco::tables::deck $off_nmos tt $grid $key]
    batch_of [list [string map [list "vsup sup 0" "rleak top1 0 1e12\nvsup sup 0"] $text]]
} -returnCodes error -result {line 'rleak top1 0 1e12' is neither a voltage source nor a subcircuit instance}

# BATCH OUTPUT

# Two decks written by hand, each with two terminals at two temperatures, as a batch prints them
set first_hash [::pisco::ngspice::hash "first deck written by hand"]
set second_hash [::pisco::ngspice::hash "second deck written by hand"]
set batch_members [list \
    [dict create hash $first_hash columns {i(vbulk0_m1) i(vbulk0) i(vtop1_m1) i(vtop1)}] \
    [dict create hash $second_hash columns {i(vgate1_m2) i(vgate1) i(vtop1_m2) i(vtop1)}]]
set second_table [list vdd $parse_volts temp $parse_temps currents [list \
    gate1 {{6.2500000000e-14 8.7500000000e-14} {2.5000000000e-12 3.7500000000e-12}} \
    top1 {{-1.100000000e-12 -1.300000000e-12} {-4.700000000e-11 -5.300000000e-11}}]]
set batch_output [read_text [file join $cases batch-two-decks.out]]

proc split_case {output} {
    return [::pisco::tables::split_batch $::batch_members $output]
}

proc parse_split {output} {
    lassign [split_case $output] first second
    return [list [parse_case $first] [parse_case $second {gate1 top1}]]
}

# The hand-written batch output with one edit that must change it
proc edited_batch {old new} {
    set output [string map [list $old $new] $::batch_output]
    if {$output eq $::batch_output} { error "the edit of '$old' changed nothing" }
    return $output
}

# The block at 85 C of the hand-written batch output, and the output before it
proc batch_at_85 {} {
    set at [string first "Doing analysis at TEMP = 85" $::batch_output]
    return [list [string range $::batch_output 0 [expr {$at - 1}]] [string range $::batch_output $at end]]
}

test tables-split-two-decks {a batch output of two decks splits into two outputs that parse to each deck's table} -body {
    parse_split $batch_output
} -result [list $good_table $second_table]

test tables-split-same-as-single {the first deck's split output parses to the table of the single output written by hand} -body {
    expr {[parse_case [lindex [split_case $batch_output] 0]] eq [parse_case $two_temperatures]}
} -result 1

test tables-split-keeps-temperature-lines {every split output holds each TEMP line once and ends with the closing line} -body {
    lmap output [split_case $batch_output] {
        list [regexp -all -line {^Doing analysis at TEMP} $output] [regexp {\nngspice-45 done\n$} $output] \
            [regexp -all -line {^pisco deck} $output]
    }
} -result {{2 1 0} {2 1 0}}

test tables-split-missing-print {a TEMP block without the second deck's print fails} -body {
    lassign [batch_at_85] head tail
    set at [string first "pisco deck $second_hash" $tail]
    split_case "$head[string range $tail 0 [expr {$at - 1}]]ngspice-45 done\n"
} -returnCodes error -result "batch output has no print of deck $second_hash at 85.000000 C"

test tables-split-repeated-print {a print of the first deck twice in one TEMP block fails} -body {
    lassign [batch_at_85] head tail
    set at [string first "pisco deck $second_hash" $tail]
    set first [string range $tail [string first "pisco deck $first_hash" $tail] [expr {$at - 1}]]
    split_case "$head[string range $tail 0 [expr {$at - 1}]]$first[string range $tail $at end]"
} -returnCodes error -result "batch output has two prints of deck $first_hash at 85.000000 C"

test tables-split-foreign-print {a print of a deck that is not in the batch fails} -body {
    set other [::pisco::ngspice::hash "a third deck"]
    lassign [batch_at_85] head tail
    split_case $head[string map [list $second_hash $other] $tail]
} -returnCodes error -result "batch output has a print of deck [::pisco::ngspice::hash {a third deck}], which is not in the batch"

test tables-split-garbled-deck-line {a cut deck line fails} -body {
    split_case [edited_batch "pisco deck $second_hash" "pisco deck [string range $second_hash 0 40]"]
} -returnCodes error -result "batch output has a garbled deck line 'pisco deck [string range $second_hash 0 40]'"

test tables-split-deck-before-temperature {a print before any TEMP line fails} -body {
    split_case [edited_batch "Circuit: *" "pisco deck $first_hash\nCircuit: *"]
} -returnCodes error -result {batch output has a deck line before any TEMP line}

test tables-split-stray-block {a third TEMP block without prints, as a stray analysis card would print, fails} -body {
    split_case [edited_batch "ngspice-45 done\n" "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\nngspice-45 done\n"]
} -returnCodes error -result "batch output has no print of deck $first_hash at 85.000000 C"

test tables-split-not-done {a batch output without the closing line fails} -body {
    split_case [edited_batch "ngspice-45 done\n" ""]
} -returnCodes error -result {output does not end with ngspice's closing line (cut off)}

test tables-split-other-deck-columns {a print under the first deck's echo with the second deck's columns fails in the first deck's parser} -body {
    lassign [batch_at_85] head tail
    set tail [string map [list "i(vbulk0_m1)    i(vtop1_m1)" "i(vgate1_m2)    i(vtop1_m2)"] $tail]
    parse_case [lindex [split_case $head$tail] 0]
} -returnCodes error -result {the table at 85 C has the columns {Index v-sweep i(vgate1_m2) i(vtop1_m2)}, not {Index v-sweep i(vbulk0) i(vtop1)}}

test tables-split-swapped-decks {prints in the other order at one temperature give the same tables} -body {
    lassign [batch_at_85] head tail
    set first_at [string first "pisco deck $first_hash" $tail]
    set second_at [string first "pisco deck $second_hash" $tail]
    set done_at [string first "ngspice-45 done" $tail]
    set swapped [string range $tail 0 [expr {$first_at - 1}]][string range $tail $second_at [expr {$done_at - 1}]]
    append swapped [string range $tail $first_at [expr {$second_at - 1}]] [string range $tail $done_at end]
    parse_split $head$swapped
} -result [list $good_table $second_table]

cleanupTests
