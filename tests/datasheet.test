source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::tests_dir cases datasheet]
set scratch [file join $::test_build datasheet]
file delete -force $scratch
file mkdir $scratch

proc state {vector bus power} {
    return [dict create vector $vector bus $bus when [::pisco::logic::when $vector [lrange {A B C D} 0 [llength $vector]-1]] power $power]
}

proc picked {results} {
    set pick [::pisco::datasheet::pick $results]
    return [list [::pisco::datasheet::label [dict get $pick worst]] [::pisco::datasheet::label [dict get $pick least]]]
}

# WORST AND LEAST

test datasheet-pick-both-orders "unequal powers give the same worst and least in either order" -body {
    set results [list [state {0 0} {} 12.0] [state {0 1} {} 30.5] [state {1 0} {} 3.25] [state {1 1} {} 7.0]]
    list [picked $results] [picked [lreverse $results]]
} -result {{!A&B A&!B} {!A&B A&!B}}

test datasheet-pick-tie "a tie goes to the state first in the state order, given in either order" -body {
    set results [list [state {0 1} {} 30.5] [state {1 0} {} 30.5] [state {0 0} {} 2.0] [state {1 1} {} 2.0]]
    list [picked $results] [picked [lreverse $results]]
} -result {{!A&B !A&!B} {!A&B !A&!B}}

test datasheet-pick-bus-tie "bus level 0 comes before 1 on a tie, and a greater bus 1 still wins" -body {
    list [picked [list [state {1 1} 1 40.0] [state {1 1} 0 40.0]]] \
        [picked [list [state {1 1} 0 40.0] [state {1 1} 1 40.1]]]
} -result {{{A&B, bus 0} {A&B, bus 0}} {{A&B, bus 1} {A&B, bus 0}}}

test datasheet-pick-msb-first "the first input pin is the most significant bit of the state order" -body {
    ::pisco::datasheet::order_key [lindex [::pisco::datasheet::ordered [list [state {1 0} {} 1] [state {0 1} {} 1]]] 0]
} -result 01

test datasheet-pick-one-state "a one-state table is its own worst and least" -body {
    picked [list [state {1} {} 5.0]]
} -result {A A}

test datasheet-pick-empty "an empty table fails" -body {
    ::pisco::datasheet::pick {}
} -returnCodes error -result {no state to pick the worst and least from}

test datasheet-pick-garbled "a power that is not a number fails, naming the state" -body {
    ::pisco::datasheet::pick [list [state {0} {} 5.0] [state {1} {} 5.O]]
} -returnCodes error -result {state A: power '5.O' is not a number}

test datasheet-pick-nan "a power of NaN fails" -body {
    ::pisco::datasheet::pick [list [state {0} {} NaN] [state {1} {} 5.0]]
} -returnCodes error -result {state !A: power 'NaN' is not a number}

test datasheet-pick-no-power "a state without a power fails" -body {
    ::pisco::datasheet::pick [list [dict create vector {1} bus {} when A]]
} -returnCodes error -match glob -result {state A: power '*' is not a number}

# UNSEEN-POINT REPORTS

proc report_copy {name edit} {
    set text [read_text [file join $::cases unseen_sg13g2_inv_1.txt]]
    set path [file join $::scratch $name]
    ::pisco::ngspice::write_atomic $path [{*}$edit $text]
    return $path
}

test datasheet-accuracy-read "the worst line of a section and its line outside -40 to 125 C are read with the run" -body {
    set accuracy [::pisco::datasheet::accuracy [file join $cases unseen_sg13g2_inv_1.txt] sg13g2_inv_1 tt]
    list [dict get $accuracy run] [dict get $accuracy verdict] [string range [dict get $accuracy tt worst] 0 24] \
        [string range [dict get $accuracy tt outside] 0 24]
} -result {{bin/pisco flows/unseen.tcl sg13g2_inv_1 tt, a test input of the datasheet suite and not the output of a run} {UNSEEN PASS sg13g2_inv_1} {state A VSS at tt 1.785 V} {state A VSS at tt 1.785 V}}

test datasheet-accuracy-missing "a missing report fails and says how to make it" -body {
    ::pisco::datasheet::accuracy [file join $scratch nothing.txt] sg13g2_inv_1 tt
} -returnCodes error -match glob -result {unseen-point report */nothing.txt cannot be read (run make unseen)}

test datasheet-accuracy-section "a section that the report lacks fails" -body {
    ::pisco::datasheet::accuracy [file join $cases unseen_sg13g2_inv_1.txt] sg13g2_inv_1 {tt ss}
} -returnCodes error -match glob -result {unseen-point report * has no worst line for mos_ss}

test datasheet-accuracy-old-points "a report of nine points, made before the grid widened, fails" -body {
    ::pisco::datasheet::accuracy [report_copy old.txt {string map {"x 20 points" "x 9 points"}}] sg13g2_inv_1 tt
} -returnCodes error -match glob -result {unseen-point report * covers 9 points, not the 20 unseen points of the limits}

test datasheet-accuracy-other-cell "a report of another cell fails" -body {
    ::pisco::datasheet::accuracy [file join $cases unseen_sg13g2_nor4_2.txt] sg13g2_inv_1 tt
} -returnCodes error -match glob -result {unseen-point report * is of sg13g2_nor4_2, not sg13g2_inv_1}

test datasheet-accuracy-garbled "a report without its head or its verdict fails" -body {
    list [catch {::pisco::datasheet::accuracy [report_copy head.txt {string map {"unseen points of" "points of"}}] sg13g2_inv_1 tt} one] $one \
        [catch {::pisco::datasheet::accuracy [report_copy verdict.txt {string map {"UNSEEN PASS" "UNSEEN"}}] sg13g2_inv_1 tt} two] $two
} -match glob -result {1 {unseen-point report * has no head line} 1 {unseen-point report * has no verdict line}}

test datasheet-accuracy-outside-line "a section without its line outside -40 to 125 C fails" -body {
    ::pisco::datasheet::accuracy [report_copy outside.txt {apply {{text} { regsub -all -line {^  mos_tt worst outside.*$} $text "" }}}] sg13g2_inv_1 tt
} -returnCodes error -match glob -result {unseen-point report * has no outside line for mos_tt}

# CSV READER

test datasheet-csv-fields "a row with a field too many fails, naming its line" -body {
    set path [file join $scratch fields.csv]
    ::pisco::ngspice::write_atomic $path "a,b\n1,2\n1,2,3\n"
    ::pisco::datasheet::read_csv $path
} -returnCodes error -match glob -result {*fields.csv line 3 has 3 fields, not 2}

test datasheet-csv-empty "an empty file fails" -body {
    set path [file join $scratch empty.csv]
    ::pisco::ngspice::write_atomic $path ""
    ::pisco::datasheet::read_csv $path
} -returnCodes error -match glob -result {*empty.csv is empty}

# PLOT GRID

test datasheet-nearest-held "1.20 V is taken where the grid holds it, though the grid writes it 1.2" -body {
    ::pisco::datasheet::nearest [::pisco::tables::axis 0.9 1.8 0.05] 1.20
} -result 1.2

test datasheet-nearest-outside "a grid above 1.20 V gives its least VDD, one below gives its greatest" -body {
    list [::pisco::datasheet::nearest [::pisco::tables::axis 1.3 1.8 0.05] 1.20] \
        [::pisco::datasheet::nearest [::pisco::tables::axis 0.6 1.0 0.1] 1.20]
} -result {1.3 1}

test datasheet-nearest-unequal "the nearer value wins in either order, the lower and the greater" -body {
    list [::pisco::datasheet::nearest {1.19 1.22} 1.20] [::pisco::datasheet::nearest {1.22 1.19} 1.20] \
        [::pisco::datasheet::nearest {1.18 1.21} 1.20] [::pisco::datasheet::nearest {1.21 1.18} 1.20]
} -result {1.19 1.19 1.21 1.21}

test datasheet-nearest-tie "a tie goes to the lower value in either order" -body {
    list [::pisco::datasheet::nearest {1.1 1.3} 1.20] [::pisco::datasheet::nearest {1.3 1.1} 1.20] \
        [::pisco::datasheet::nearest {1.15 1.25} 1.20] [::pisco::datasheet::nearest {1.25 1.15} 1.20]
} -result {1.1 1.1 1.15 1.15}

test datasheet-nearest-tie-limit "a lower value farther by 0.5e-9 still ties, one farther by 2e-9 loses" -body {
    list [::pisco::datasheet::nearest {1.0999999995 1.3} 1.20] [::pisco::datasheet::nearest {1.3 1.0999999995} 1.20] \
        [::pisco::datasheet::nearest {1.099999998 1.3} 1.20] [::pisco::datasheet::nearest {1.3 1.099999998} 1.20]
} -result {1.0999999995 1.0999999995 1.3 1.3}

test datasheet-nearest-garbled "an empty list or a value that is not a number fails" -body {
    list [catch {::pisco::datasheet::nearest {} 1.20} one] $one [catch {::pisco::datasheet::nearest {1.1 1,3} 1.20} two] $two
} -result {1 {no value to pick the one nearest to 1.20 from} 1 {'1,3' is not a number}}

test datasheet-ticks-default "-55 to 150 C takes ticks every 25 C, since 20 C would give ten" -body {
    ::pisco::datasheet::temperature_ticks -55 150
} -result {-50 -25 0 25 50 75 100 125 150}

test datasheet-ticks-limit "0 to 160 C takes its nine ticks every 20 C, 0 to 180 C would take ten and goes to 25 C" -body {
    list [::pisco::datasheet::temperature_ticks 0 160] [::pisco::datasheet::temperature_ticks 0 180]
} -result {{0 20 40 60 80 100 120 140 160} {0 25 50 75 100 125 150 175}}

test datasheet-ticks-small "0 to 100 C ticks every 20 C and 20 to 30 C every 2 C" -body {
    list [::pisco::datasheet::temperature_ticks 0 100] [::pisco::datasheet::temperature_ticks 20 30]
} -result {{0 20 40 60 80 100} {20 22 24 26 28 30}}

test datasheet-ticks-garbled "a range that does not increase or is not a number fails" -body {
    list [catch {::pisco::datasheet::temperature_ticks 100 0} one] $one [catch {::pisco::datasheet::temperature_ticks 0 1O0} two] $two
} -result {1 {temperature range 100 to 0 does not increase} 1 {temperature '1O0' is not a number}}

test datasheet-bands "a band lies outside -40 to 125 C only where the range reaches there" -body {
    lmap range {{-55 150} {-40 125} {0 100} {-41 100} {0 126} {-55 -45} {130 150}} {
        ::pisco::datasheet::extrapolated_bands {*}$range
    }
} -result {{{-55 -40} {125 150}} {} {} {{-41 -40}} {{125 126}} {{-55 -45}} {{130 150}}}

# CLOSENESS

# 2^40 against 2^39 at a tolerance of 0.5, where the allowance 2^39 + 1e-12 rounds to 2^39, and
# 1e-12 against 0 at no tolerance, where the allowance is the floor alone
test datasheet-close-to-bound "a difference exactly equal to the allowance is close, and one just beyond is not, in both signs" -body {
    set exact {}
    set close {}
    foreach {written value tolerance} {
        1099511627776 549755813888 0.5  549755813888 1099511627776 0.5  -1099511627776 -549755813888 0.5
        1e-12 0 0  0 1e-12 0  -1e-12 0 0
        1099511627776 549755813887 0.5  549755813887 1099511627776 0.5  -1099511627776 -549755813887 0.5
        1.000001e-12 0 0  0 1.000001e-12 0  -1.000001e-12 0 0
    } {
        lappend exact [expr {abs($written - $value) == $tolerance * max(abs($written), abs($value)) + 1e-12}]
        lappend close [::pisco::datasheet::close_to $written $value $tolerance]
    }
    list $exact $close
} -result {{1 1 1 1 1 1 0 0 0 0 0 0} {1 1 1 1 1 1 0 0 0 0 0 0}}

test datasheet-close-to-garbled "a written value that is not a number is never close" -body {
    list [::pisco::datasheet::close_to 5.O 5.0 0.5] [::pisco::datasheet::close_to "" 0 1]
} -result {0 0}

# WRITTEN DATASHEET

proc datasheet_kit {} {
    test_kit
    define_corner typ_1p20V_25C -process tt -vdd 1.20 -temp 25
    define_corner typ_1p20V_125C -process tt -vdd 1.20 -temp 125
    define_cell sg13g2_inv_1
    define_cell sg13g2_nor4_2
    char_leakage -process tt -jobs 2
    char_capacitance -jobs 2
}

proc written_copy {name} {
    set copy [file join $::scratch $name]
    file delete -force $copy
    file copy [file join $::scratch written] $copy
    return $copy
}

proc edit_file {path edit} {
    ::pisco::ngspice::write_atomic $path [{*}$edit [read_text $path]]
}

test datasheet-write-files "write_datasheet writes the Markdown, both CSV files and one plot per section and corner" -body {
    datasheet_kit
    set dir [file join $scratch written]
    write_datasheet -cell {sg13g2_inv_1 sg13g2_nor4_2} -dir $dir -unseen $cases -title "tests/datasheet.test"
    lsort [glob -tails -directory $dir sg13g2_nor4_2*]
} -result {sg13g2_nor4_2.csv sg13g2_nor4_2.md sg13g2_nor4_2_mos_tt.svg sg13g2_nor4_2_plot.csv sg13g2_nor4_2_typ_1p20V_125C.svg sg13g2_nor4_2_typ_1p20V_25C.svg}

test datasheet-check-written "the written datasheet of each cell equals its model, and every drawn point its plotted one" -body {
    set counts {}
    foreach cell {sg13g2_inv_1 sg13g2_nor4_2} {
        set result [::pisco::datasheet::check [file join $scratch written] [::pisco::cell_model $cell] $::pisco::corners]
        lappend counts $cell [dict get $result state_rows] [dict get $result plotted] [dict get $result drawn] \
            [dict get $result hollow] [dict get $result wrong]
    }
    set counts
} -result {sg13g2_inv_1 4 378 378 72 {} sg13g2_nor4_2 32 378 378 72 {}}

test datasheet-csv-header "the state CSV of sg13g2_nor4_2 has the named header and one worst and one least row a corner" -body {
    lassign [::pisco::datasheet::read_csv [file join $scratch written sg13g2_nor4_2.csv]] header rows
    set flags {}
    foreach corner {typ_1p20V_25C typ_1p20V_125C} {
        set corner_rows [lsearch -all -inline -index 0 -exact $rows $corner]
        lappend flags $corner [llength $corner_rows] [::tcl::mathop::+ {*}[lmap row $corner_rows {lindex $row end-1}]] \
            [::tcl::mathop::+ {*}[lmap row $corner_rows {lindex $row end}]]
    }
    list [join $header ,] $flags
} -result {corner,when,bus,power_pW,VDD_pA,VSS_pA,A_pA,B_pA,C_pA,D_pA,channel_pct,gate_on_pct,gate_off_pct,junction_pct,worst,least {typ_1p20V_25C 16 1 1 typ_1p20V_125C 16 1 1}}

test datasheet-shares-add-up "the contributor shares of every state row add up to 100%" -body {
    lassign [::pisco::datasheet::read_csv [file join $scratch written sg13g2_nor4_2.csv]] header rows
    set wrong {}
    foreach row $rows {
        set sum [::tcl::mathop::+ {*}[lrange $row end-5 end-2]]
        if {abs($sum - 100.0) > 0.05} { lappend wrong "[lindex $row 0] [lindex $row 1]: $sum" }
    }
    set wrong
} -result {}

test datasheet-svg-read-back "one SVG read back: drawn points equal the plot CSV and the model, hollow exactly outside -40 to 125 C" -body {
    set dir [file join $scratch written]
    set read [::pisco::svg::read_plot [read_text [file join $dir sg13g2_nor4_2_mos_tt.svg]]]
    lassign [::pisco::datasheet::read_csv [file join $dir sg13g2_nor4_2_plot.csv]] header rows
    set rows [lsearch -all -inline -index 0 -exact $rows mos_tt]
    set model [::pisco::cell_model sg13g2_nor4_2]
    set wrong {}
    set hollow {}
    set index 0
    foreach curve [dict get $read curves] {
        foreach point [dict get $curve points] {
            lassign $point x y open
            lassign [lindex $rows $index] - when bus temp power
            incr index
            if {abs($x - $temp) > 0.05 || abs($y - $power) > 1e-3 * $power} { lappend wrong "$when $temp C: drawn $x, $y" }
            set results [::pisco::evaluate::cell $model tt 1.2 $temp]
            if {$when eq "mean"} {
                set value [::pisco::evaluate::mean_power $results]
            } else {
                set value [lindex [lmap result $results {
                    if {[dict get $result when] ne $when} continue
                    dict get $result power
                }] 0]
            }
            if {abs($y - $value) > 1e-3 * $value} { lappend wrong "$when $temp C: drawn $y, model $value" }
            if {$open} { lappend hollow $x }
        }
    }
    list $index $wrong [lsort -unique -real [lmap x $hollow {format %.0f $x}]] [llength $hollow]
} -result {126 {} {-55 -50 -45 130 135 140 145 150} 24}

test datasheet-worst-direct-run "the worst state of sg13g2_nor4_2 at mos_tt, 1.20 V and 150 C against a direct IDDQ run" -body {
    define_corner point_tt_1p20V_150C -process tt -vdd 1.20 -temp 150
    char_iddq -cell sg13g2_nor4_2 -corner point_tt_1p20V_150C -jobs 1
    set item [::pisco::datasheet::direct_point [file join $scratch written] [::pisco::cell_model sg13g2_nor4_2] mos_tt worst \
        point_tt_1p20V_150C [::pisco::corner point_tt_1p20V_150C]]
    puts "direct run: [::pisco::check::worst_text $item plotted]"
    list [dict get $item pass] [string match "sg13g2_nor4_2 mos_tt worst state * at 150 C" [dict get $item where]]
} -cleanup {
    dict unset ::pisco::corners point_tt_1p20V_150C
} -result {1 1}

test datasheet-direct-run-doubled "a plotted worst point made twice as large misses the direct run" -body {
    define_corner point_tt_1p20V_150C -process tt -vdd 1.20 -temp 150
    set copy [written_copy doubled]
    set model [::pisco::cell_model sg13g2_nor4_2]
    set before [::pisco::datasheet::direct_point $copy $model mos_tt worst point_tt_1p20V_150C [::pisco::corner point_tt_1p20V_150C]]
    edit_file [file join $copy sg13g2_nor4_2_plot.csv] {apply {{text} {
        set lines [split $text \n]
        set index [lsearch -regexp $lines {^mos_tt,[^,]*,,150,}]
        set fields [split [lindex $lines $index] ,]
        lset fields 4 [expr {2 * [lindex $fields 4]}]
        lset lines $index [join $fields ,]
        join $lines \n
    }}}
    set after [::pisco::datasheet::direct_point $copy $model mos_tt worst point_tt_1p20V_150C [::pisco::corner point_tt_1p20V_150C]]
    list [dict get $before pass] [dict get $after pass] [format %.0f [dict get $after signed_pct]]
} -cleanup {
    dict unset ::pisco::corners point_tt_1p20V_150C
} -result {1 0 100}

test datasheet-direct-run-other-plot "a corner plot at another VDD than the corner is refused" -body {
    define_corner point_tt_1p50V_150C -process tt -vdd 1.50 -temp 150
    ::pisco::datasheet::direct_point [file join $scratch written] [::pisco::cell_model sg13g2_nor4_2] mos_tt worst \
        point_tt_1p50V_150C [::pisco::corner point_tt_1p50V_150C]
} -cleanup {
    dict unset ::pisco::corners point_tt_1p50V_150C
} -returnCodes error -result {plot mos_tt is at mos_tt, 1.20 V, not at the mos_tt, 1.50 V of corner point_tt_1p50V_150C}

# PLANTED ERRORS IN A COPY

test datasheet-check-swapped-flags "worst and least flags swapped in the state CSV are found" -body {
    set copy [written_copy swapped]
    edit_file [file join $copy sg13g2_nor4_2.csv] {apply {{text} {
        join [lmap line [split $text \n] {
            if {[regexp {^(.*),([01]),([01])$} $line -> head worst least]} { set line "$head,$least,$worst" }
            set line
        }] \n
    }}}
    set wrong [dict get [::pisco::datasheet::check $copy [::pisco::cell_model sg13g2_nor4_2] $::pisco::corners] wrong]
    list [llength $wrong] [lindex $wrong 0]
} -match glob -result {4 {sg13g2_nor4_2.csv typ_1p20V_25C: worst flagged on {*}, model *}}

test datasheet-check-moved-point "a drawn point moved by a factor of 2 and a filled point outside the range are found" -body {
    set copy [written_copy moved]
    set path [file join $copy sg13g2_nor4_2_typ_1p20V_25C.svg]
    set read [::pisco::svg::read_plot [read_text $path]]
    edit_file $path {apply {{text} {
        # the first circle of the first curve, at -55 C, goes up by about 0.3 decades and is filled
        regexp {<circle class="point" cx="([0-9.]+)" cy="([0-9.]+)"[^>]*/>} $text circle cx cy
        set moved [string map [list "cy=\"$cy\"" "cy=\"[format %.2f [expr {$cy - 25.0}]]\"" {fill="white"} "fill=\"#b03a2e\""] $circle]
        set start [string first $circle $text]
        string replace $text $start [expr {$start + [string length $circle] - 1}] $moved
    }}}
    lmap line [dict get [::pisco::datasheet::check $copy [::pisco::cell_model sg13g2_nor4_2] $::pisco::corners] wrong] {
        lindex [split $line :] 0
    }
} -result {{sg13g2_nor4_2_typ_1p20V_25C.svg worst at -55 C} {sg13g2_nor4_2_typ_1p20V_25C.svg worst at -55 C} {sg13g2_nor4_2_typ_1p20V_25C.svg worst at -55 C}}

test datasheet-check-plotted-value "a plotted value off the model by 0.01% is found, one off by 0.0001% is not" -body {
    set found {}
    foreach factor {1.0001 1.000001} {
        set copy [written_copy value]
        edit_file [file join $copy sg13g2_inv_1_plot.csv] [list apply {{factor text} {
            set lines [split $text \n]
            set fields [split [lindex $lines 1] ,]
            lset fields 4 [format %.9g [expr {$factor * [lindex $fields 4]}]]
            lset lines 1 [join $fields ,]
            join $lines \n
        }} $factor]
        set wrong [dict get [::pisco::datasheet::check $copy [::pisco::cell_model sg13g2_inv_1] $::pisco::corners] wrong]
        lappend found [llength [lsearch -all -glob $wrong "sg13g2_inv_1_plot.csv *"]]
    }
    set found
} -result {1 0}

test datasheet-check-missing-svg "a missing plot is found" -body {
    set copy [written_copy missing]
    file delete [file join $copy sg13g2_inv_1_mos_tt.svg]
    dict get [::pisco::datasheet::check $copy [::pisco::cell_model sg13g2_inv_1] $::pisco::corners] wrong
} -result {{sg13g2_inv_1_mos_tt.svg is missing}}

test datasheet-nothing-written-on-error "a missing unseen-point report stops write_datasheet before any file is written" -body {
    set dir [file join $scratch refused]
    file delete -force $dir
    set empty [file join $scratch no_reports]
    file mkdir $empty
    file copy -force [file join $cases unseen_sg13g2_inv_1.txt] $empty
    list [catch {write_datasheet -cell {sg13g2_inv_1 sg13g2_nor4_2} -dir $dir -unseen $empty} message] \
        [string match "unseen-point report *unseen_sg13g2_nor4_2.txt cannot be read (run make unseen)" $message] [file exists $dir]
} -result {1 1 0}

test datasheet-missing-section "a corner whose section has no table stops write_datasheet before any file is written" -body {
    set dir [file join $scratch no_section]
    file delete -force $dir
    define_corner slow_1p08V_125C -process ss -vdd 1.08 -temp 125
    # the capacitance of another corner stands in, so that only the missing table can stop it
    dict set ::pisco::capacitance::results slow_1p08V_125C sg13g2_inv_1 [::pisco::capacitance::stored typ_1p20V_25C sg13g2_inv_1]
    set reports [file join $scratch two_sections]
    set text [read_text [file join $cases unseen_sg13g2_inv_1.txt]]
    regsub -all -line {^  mos_tt (worst.*)$} $text "&\n  mos_ss \\1" text
    ::pisco::ngspice::write_atomic [file join $reports unseen_sg13g2_inv_1.txt] $text
    list [catch {write_datasheet -cell sg13g2_inv_1 -dir $dir -unseen $reports} message] \
        [string match "cell sg13g2_inv_1, state *: contributor has no deck at process ss (characterise it first)" $message] \
        [file exists $dir]
} -cleanup {
    dict unset ::pisco::corners slow_1p08V_125C
    dict unset ::pisco::capacitance::results slow_1p08V_125C
} -result {1 1 0}

test datasheet-markdown-parts "the Markdown holds pins, function, worst and least, plots, accuracy and one state table a corner" -body {
    set text [read_text [file join $scratch written sg13g2_nor4_2.md]]
    list [regexp -all -line {^## (Pins|Function|Worst and least states|Leakage against temperature|Accuracy|State tables)$} $text] \
        [regexp -all -line {^### typ_1p20V_(25|125)C$} $text] [regexp -all {!\[[^]]+\]\(sg13g2_nor4_2_[A-Za-z0-9_]+\.svg\)} $text] \
        [string match "*a test input of the datasheet suite and not the output of a run*" $text]
} -result {6 2 3 1}

test datasheet-markdown-grid-text "on the grid of -55 to 150 C the plot text names the range, 1.20 V, 25 C and the hollow points" -body {
    set text [read_text [file join $scratch written sg13g2_nor4_2.md]]
    string match "*the state mean from -55 to 150 C in 5 C steps. The section plots are at 1.20 V and pick their states at 25 C, and the corner plots are at the corner's own VDD and temperature. Points outside -40 to 125 C are drawn hollow *" $text
} -result 1

# TITLE

set odd_title {run | one * two _three_ `four` [five](six) #seven <eight> back\slash ~nine~ &amp; $ten$}

test datasheet-markdown-text "Markdown's own characters are escaped, and a plain title is left alone" -body {
    list [::pisco::datasheet::markdown_text $odd_title] [::pisco::datasheet::markdown_text {make lib at commit a31901a (tt, 1.20 V)}]
} -result {{run \| one \* two \_three\_ \`four\` \[five\](six) \#seven &lt;eight> back\\slash &#126;nine&#126; &amp;amp; &#36;ten&#36;} {make lib at commit a31901a (tt, 1.20 V)}}

test datasheet-title-literal "a title with Markdown's own characters gives a one-line head that converts back to the title" -body {
    package require Markdown
    set dir [file join $scratch odd_title]
    file delete -force $dir
    write_datasheet -cell sg13g2_inv_1 -dir $dir -unseen $cases -title $odd_title
    set lines [split [read_text [file join $dir sg13g2_inv_1.md]] \n]
    set html [string trim [Markdown::convert [lindex $lines 2]]]
    regexp {^<p>(.*)</p>$} $html -> html
    set text [string map {<code> "" </code> "" &lt; < &gt; > &quot; \" &#126; ~ &#36; $ &amp; &} $html]
    list [lindex $lines 1] [lindex $lines 3] [string first "Leakage datasheet written by write_datasheet in $odd_title, from the contributor model," $text]
} -result {{} {} 0}

test datasheet-title-tables "with that title every other line equals the datasheet of a plain title, and every table row has its header's columns" -body {
    set odd [split [read_text [file join $scratch odd_title sg13g2_inv_1.md]] \n]
    set plain [split [read_text [file join $scratch written sg13g2_inv_1.md]] \n]
    set differ [lmap line $odd other $plain { if {$line eq $other} continue; list $line $other }]
    set columns {}
    set rows 0
    foreach line $odd {
        if {![string match "|*" $line]} { set columns {}; continue }
        set count [llength [regexp -all -inline {(?:^|[^\\])\|} $line]]
        if {$columns eq ""} { set columns $count } elseif {$count != $columns} { lappend differ "$count columns: $line" }
        incr rows
    }
    list [llength $odd] [llength $plain] [llength $differ] $rows
} -result {69 69 1 22}

test datasheet-title-line-break "a title with a line break or a carriage return is refused before any file is written" -body {
    set found {}
    foreach {title code} [list "first\nsecond" 000A "first\rsecond" 000D] {
        set dir [file join $scratch title_break]
        file delete -force $dir
        lappend found [catch {write_datasheet -cell sg13g2_inv_1 -dir $dir -unseen $cases -title $title} message] \
            [expr {$message eq "write_datasheet: -title holds the control character U+$code, and a title must be one line of text"}] [file exists $dir]
    }
    set found
} -result {1 1 0 1 1 0}

# ANOTHER GRID

test datasheet-section-point "section plots take 1.20 V and 25 C where the grid holds them, else the nearest, the lower on a tie" -body {
    set points {}
    foreach {vdd temp} {{0.9 1.8 0.05} {-55 150 5} {1.3 1.8 0.05} {0 100 5} {1.1 1.3 0.2} {20 30 10} {0.6 1.0 0.1} {30 100 10}} {
        ::pisco::reset
        define_grid -vdd $vdd -temp $temp
        lappend points [::pisco::datasheet::section_point]
    }
    set points
} -result {{1.2 25} {1.3 25} {1.1 20} {1 30}}

proc other_grid_kit {} {
    ::pisco::reset
    define_kit ihp-sg13g2 -build $::test_build
    define_grid -vdd {1.3 1.8 0.05} -temp {0 100 5}
    define_corner typ_1p50V_25C -process tt -vdd 1.50 -temp 25
    define_cell sg13g2_inv_1
    char_leakage -process tt -jobs 2
    char_capacitance -jobs 2
}

test datasheet-other-grid-files "on a grid of 0 to 100 C and 1.3 to 1.8 V, sg13g2_inv_1 gets its datasheet after char_leakage and char_capacitance" -body {
    other_grid_kit
    set dir [file join $scratch other_grid]
    file delete -force $dir
    write_datasheet -dir $dir -unseen $cases -title "tests/datasheet.test on a grid of 0 to 100 C"
} -result {sg13g2_inv_1.csv sg13g2_inv_1.md sg13g2_inv_1_mos_tt.svg sg13g2_inv_1_plot.csv sg13g2_inv_1_typ_1p50V_25C.svg}

test datasheet-other-grid-check "the datasheet on that grid equals its model, with 21 points a curve and none hollow" -body {
    dict remove [::pisco::datasheet::check [file join $scratch other_grid] [::pisco::cell_model sg13g2_inv_1] $::pisco::corners] cell
} -result {wrong {} state_rows 2 plotted 126 drawn 126 hollow 0}

test datasheet-other-grid-axis "both plots span 0 to 100 C with ticks every 20 C, no band and no note, and the section plot names 1.30 V" -body {
    set found {}
    foreach name {mos_tt typ_1p50V_25C} {
        set text [read_text [file join $scratch other_grid sg13g2_inv_1_$name.svg]]
        set read [::pisco::svg::read_plot $text]
        set xs [lsort -real -unique [lmap point [concat {*}[lmap curve [dict get $read curves] { dict get $curve points }]] {
            format %.2f [lindex $point 0]
        }]]
        lappend found [dict get $read title] [dict get $read x_ticks] [llength $xs] [lindex $xs 0] [lindex $xs end] \
            [dict get $read bands] [regexp {class="note"} $text]
    }
    set found
} -result {{sg13g2_inv_1, mos_tt, 1.30 V} {0 20 40 60 80 100} 21 0.00 100.00 {} 0 {sg13g2_inv_1, typ_1p50V_25C (mos_tt, 1.50 V)} {0 20 40 60 80 100} 21 0.00 100.00 {} 0}

test datasheet-other-grid-pixels "0, 50 and 100 C are drawn at 78, 384 and 690 px, that is 78 + T x 612 / 100" -body {
    set text [read_text [file join $scratch other_grid sg13g2_inv_1_mos_tt.svg]]
    set cx [lmap {- x} [regexp -all -inline {<circle class="point" cx="([^"]*)"} $text] { set x }]
    list [llength $cx] [lindex $cx 0] [lindex $cx 10] [lindex $cx 20]
} -result {63 78.00 384.00 690.00}

test datasheet-other-grid-section-power "the worst and least points of the section plot at 25 C are 1.30 V times the currents of their sources at 1" -body {
    lassign [::pisco::datasheet::read_csv [file join $scratch other_grid sg13g2_inv_1_plot.csv]] header rows
    set results [::pisco::evaluate::cell [::pisco::cell_model sg13g2_inv_1] tt 1.30 25]
    set found {}
    foreach row [lrange [lsearch -all -inline -regexp $rows {^mos_tt \S+ \{\} 25 }] 0 1] {
        lassign $row - when - - plotted
        set result [lindex $results [lsearch -exact [lmap result $results { dict get $result when }] $when]]
        set current [dict get $result currents VDD]
        if {[dict get $result vector] eq "1"} { set current [expr {$current + [dict get $result currents A]}] }
        set hand [expr {1.30 * $current}]
        puts [format "section plot at 25 C, state %s: plotted %s pW, 1.30 V x %.6g pA = %.6g pW" $when $plotted $current $hand]
        lappend found $when [::pisco::datasheet::close_to $plotted $hand 1e-5]
    }
    lsort -stride 2 $found
} -result {!A 1 A 1}

test datasheet-other-grid-text "the datasheet names 0 to 100 C in 5 C steps and 1.30 V as the grid's VDD nearest to 1.20 V, with no hollow points" -body {
    set text [read_text [file join $scratch other_grid sg13g2_inv_1.md]]
    list [string match "*the state mean from 0 to 100 C in 5 C steps. The section plots are at 1.30 V, the grid's VDD nearest to 1.20 V, and pick their states at 25 C, and the corner plots are at the corner's own VDD and temperature.\n*" $text] \
        [string match *hollow* $text]
} -result {1 0}

test datasheet-warm-grid "on a grid of 30 to 130 C the states are picked at 30 C, only 130 C is hollow, and 1.20 V is held" -body {
    ::pisco::reset
    define_kit ihp-sg13g2 -build $::test_build
    define_grid -vdd {1.0 1.4 0.1} -temp {30 130 10}
    define_corner typ_1p20V_50C -process tt -vdd 1.20 -temp 50
    define_cell sg13g2_inv_1
    char_leakage -process tt -jobs 2
    char_capacitance -jobs 2
    set dir [file join $scratch warm_grid]
    file delete -force $dir
    write_datasheet -dir $dir -unseen $cases -title "tests/datasheet.test on a grid of 30 to 130 C"
    set result [::pisco::datasheet::check $dir [::pisco::cell_model sg13g2_inv_1] $::pisco::corners]
    set read [::pisco::svg::read_plot [read_text [file join $dir sg13g2_inv_1_mos_tt.svg]]]
    set hollow [lsort -unique [lmap point [concat {*}[lmap curve [dict get $read curves] { dict get $curve points }]] {
        if {![lindex $point 2]} continue
        format %.0f [lindex $point 0]
    }]]
    set text [read_text [file join $dir sg13g2_inv_1.md]]
    list [dict get $result wrong] [dict get $result plotted] [dict get $result hollow] $hollow [dict get $read title] \
        [dict get $read x_ticks] [lmap band [dict get $read bands] { lmap x $band { format %.2f $x } }] \
        [string match "worst at 30 C: *" [dict get [lindex [dict get $read curves] 0] name]] \
        [string match "*from 30 to 130 C in 10 C steps. The section plots are at 1.20 V and pick their states at 30 C, the grid's temperature nearest to 25 C, and the corner plots *" $text]
} -result {{} 66 6 130 {sg13g2_inv_1, mos_tt, 1.20 V} {40 60 80 100 120} {{125.00 130.00}} 1 1}

cleanupTests
