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

cleanupTests
