source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::tests_dir .. tools tat.tcl]

set cases [file join $::tests_dir cases tat]
set reports [file join $::tests_dir .. reports]

proc case {name} {
    return [read_text [file join $::cases $name]]
}

proc cpu_case {side name keys} {
    return [::tat::cpu_line $side [case $name] $keys]
}

proc answer_case {name} {
    return [lmap line [split [string trim [case $name]] \n] {::tat::time_line $line}]
}

proc pick {figures keys} {
    return [lmap key $keys {dict get $figures $key}]
}

# The made-up CPU times of the case files as the parent reads them
proc case_figures {} {
    set contributor [cpu_case contributor contributor.out {tables points evaluation,cell_a evaluation,cell_b}]
    set direct [cpu_case direct direct.out brute]
    set runs {run1 run2 run3 run4 run5}
    set a [cpu_case added added_a.out $runs]
    set b [cpu_case added added_b.out $runs]
    return [dict create \
        sides [::tat::side_figures [dict get $contributor tables] [dict get $contributor points] [dict get $direct brute] 125] \
        cell_a [::tat::cell_figures 16 [pick $a $runs] [dict get $contributor evaluation,cell_a] 500 [answer_case answers_a.txt]] \
        cell_b [::tat::cell_figures 64 [pick $b $runs] [dict get $contributor evaluation,cell_b] 500 [answer_case answers_b.txt]]]
}

# FIGURES FROM THE CASE FILES

test tat-sides-by-hand {T 40.00 s and 125 E 0.50 s against 125 B 300.00 s: 40.50 s, ratio 7.41, break-even 17} -body {
    # 40.00 + 0.50 = 40.50, 300 / 40.5 = 7.407, 40 / (2.4 - 0.004) = 16.69 rounded up
    set sides [dict get [case_figures] sides]
    list [format %.2f [dict get $sides contributor]] [format %.2f [dict get $sides ratio]] \
        [format %.4f [dict get $sides point_brute]] [format %.4f [dict get $sides point_evaluation]] [dict get $sides break_even]
} -result {40.50 7.41 2.4000 0.0040 17}

test tat-cell-met-by-hand {16 states: direct 0.600 s and evaluation 1.500 ms give 400.0, answer 150 ms gives 4.00, both met} -body {
    # (0.60 + 0.62 + 0.58 + 0.60 + 0.60) / 5 = 0.600, 0.75 s / 500 = 1.5 ms, 0.600 / 0.0015 = 400,
    # answers 0.150 0.160 0.140 0.155 0.145 have the median 0.150, 0.600 / 0.150 = 4
    set cell [dict get [case_figures] cell_a]
    list [format %.3f [dict get $cell direct]] [format %.3f [dict get $cell evaluation_ms]] \
        [format %.1f [dict get $cell flow_ratio]] [dict get $cell target] [dict get $cell flow_met] \
        [format %.1f [dict get $cell answer_ms]] [format %.2f [dict get $cell answer_ratio]] [dict get $cell answer_met]
} -result {0.600 1.500 400.0 67 1 150.0 4.00 1}

test tat-cell-missed-by-hand {64 states: 0.900 s against 4.000 ms gives 225.0 < 305, needing 2.951 ms; 400 ms gives 2.25 < 3} -body {
    # 0.9 / 0.004 = 225, 900 ms / 305 = 2.951 ms, answers 0.400 0.400 0.400 0.410 0.410 have the median 0.400
    set cell [dict get [case_figures] cell_b]
    list [format %.1f [dict get $cell flow_ratio]] [dict get $cell target] [dict get $cell flow_met] \
        [format %.3f [dict get $cell needed_ms]] [format %.1f [dict get $cell answer_ms]] \
        [format %.2f [dict get $cell answer_ratio]] [dict get $cell answer_met]
} -result {225.0 305 0 2.951 400.0 2.25 0}

# TARGETS

test tat-target-by-count {the lowest reference ratio of each count, none for a count the reference lacks} -body {
    lmap states {2 4 8 16 32 64 128 256 3 512} { ::tat::target $states }
} -result {4 4 20 67 145 305 640 1338 {} {}}

test tat-flow-limit {a flow ratio of 66.9 against 67 is missed and 67.0 met} -body {
    list [::tat::met 66.9 67] [::tat::met 67.0 67] \
        [dict get [::tat::cell_figures 16 0.669 0.01 1 0.2] flow_met] [dict get [::tat::cell_figures 16 0.670 0.01 1 0.2] flow_met]
} -result {0 1 0 1}

test tat-answer-limit {an answer ratio of 2.99 is missed and 3.00 met} -body {
    list [dict get [::tat::cell_figures 2 0.299 0.01 1 0.100] answer_met] \
        [dict get [::tat::cell_figures 2 0.300 0.01 1 0.100] answer_met]
} -result {0 1}

test tat-no-flow-target {a state count without a reference ratio has no flow target} -body {
    pick [::tat::cell_figures 3 0.3 0.01 1 0.1] {target flow_met needed_ms}
} -result {{} {} {}}

test tat-evaluation-under-a-tick {evaluations that took no tick give no ratio, which misses its target} -body {
    pick [::tat::cell_figures 16 0.6 0.00 500 0.1] {flow_ratio flow_met}
} -result {{} 0}

test tat-break-even-equal {break-even is never when B equals E} -body {
    ::tat::break_even 10.00 1.25 1.25 125
} -result never

test tat-break-even-below {break-even is never when B is below E} -body {
    ::tat::break_even 10.00 1.26 1.25 125
} -result never

test tat-break-even-just-above {B 1 ms above E over 125 points: 10 s take 125 x 10000 / 1 = 1250000 points} -body {
    ::tat::break_even 10.00 1.250 1.251 125
} -result 1250000

test tat-break-even-exact {a count that comes out whole is not rounded up: 2.40 s over 125 x 0.024 s per point is 100} -body {
    # B - E = (3.50 - 0.50) / 125 = 0.024 s
    ::tat::break_even 2.40 0.50 3.50 125
} -result 100

test tat-garbled-time {a CPU time that is not a number fails} -body {
    ::tat::break_even 40 0.5 3OO 125
} -returnCodes error -result {CPU time '3OO' is not a time}

# WORST ERROR

proc one_state {vdd_pA} {
    return [dict create name A power [expr {1.2 * $vdd_pA}] currents [dict create VDD $vdd_pA VSS $vdd_pA A 0.0] sources {A 0}]
}

set error_points {{tt 1.20 25}}
set error_reference {x {0,0 {VDD 100.0 VSS 100.0 A 0.0}} y {0,0 {VDD 100.0 VSS 100.0 A 0.0}}}

test tat-worst-first-order {x is 10% off and y 4% off: x is the worst, with 3 values beyond 5%} -body {
    set errors [::tat::errors $error_points [dict create x [list [list [one_state 110.0]]] y [list [list [one_state 104.0]]]] \
        $error_reference 5 2]
    list [dict get $errors worst where] [dict get $errors beyond] [dict get $errors compared]
} -result {{x state A power at mos_tt 1.20 V 25 C} 3 8}

test tat-worst-other-order {the same two cells in the other order give the same pick} -body {
    set errors [::tat::errors $error_points [dict create y [list [list [one_state 104.0]]] x [list [list [one_state 110.0]]]] \
        $error_reference 5 2]
    list [dict get $errors worst where] [dict get $errors beyond] [dict get $errors compared]
} -result {{x state A power at mos_tt 1.20 V 25 C} 3 8}

test tat-worst-power-floor {power is compared with the reference power from the same sources and a floor of 2 pA x VDD} -body {
    # 1 pA on a 10 pA VDD current: 10%, but within the 2 pA floor and the 2.4 pW power floor
    set errors [::tat::errors $error_points [dict create x [list [list [one_state 11.0]]]] \
        {x {0,0 {VDD 10.0 VSS 10.0 A 0.0}}} 5 2]
    list [dict get $errors beyond] [format %.3g [dict get $errors worst allowed]] [dict get $errors worst where]
} -result {0 2 {x state A VDD at mos_tt 1.20 V 25 C}}

test tat-worst-missing-state {a state that the brute-force side lacks fails} -body {
    ::tat::errors $error_points [dict create x [list [list [one_state 100.0] [one_state 100.0]]]] $error_reference 5 2
} -returnCodes error -result {the brute-force side has no currents of x at point 0, state 1}

test tat-worst-missing-cell {a cell that the brute-force side lacks fails} -body {
    ::tat::errors $error_points [dict create z [list [list [one_state 100.0]]]] $error_reference 5 2
} -returnCodes error -result {the brute-force side has no currents of z}

test tat-worst-missing-point {a contributor side with too few points fails} -body {
    ::tat::errors {{tt 1.20 25} {tt 1.20 85}} [dict create x [list [list [one_state 100.0]]]] $error_reference 5 2
} -returnCodes error -result {the contributor side has 1 points of x, not 2}

test tat-worst-missing-pin {a pin that the brute-force side lacks fails} -body {
    ::tat::errors $error_points [dict create x [list [list [one_state 100.0]]]] {x {0,0 {VDD 100.0 VSS 100.0}}} 5 2
} -returnCodes error -result {the brute-force side has no current of x pin A}

test tat-worst-garbled-current {a garbled current fails} -body {
    ::tat::errors $error_points [dict create x [list [list [one_state 100.0]]]] {x {0,0 {VDD 1OO VSS 100.0 A 0.0}}} 5 2
} -returnCodes error -result {the brute-force side gave '1OO' for x pin VDD}

# CHILD OUTPUT

test tat-cpu-line {the CPU line is found among other lines} -body {
    cpu_case contributor contributor.out tables
} -result {tables 40.00 points 0.50 evaluation,cell_a 0.75 evaluation,cell_b 2.00}

test tat-cpu-line-missing {a side that prints no CPU line fails} -body {
    cpu_case contributor contributor_no_line.out tables
} -returnCodes error -result {the contributor side printed no CPU line}

test tat-cpu-line-garbled {a CPU line with a value that is not a number fails} -body {
    cpu_case contributor contributor_garbled.out tables
} -returnCodes error -result {the contributor side printed a garbled CPU line: points is '0,50'}

test tat-cpu-line-odd {a CPU line with a name and no value fails} -body {
    cpu_case contributor contributor_odd.out tables
} -returnCodes error -result {the contributor side printed a garbled CPU line: 'tat-cpu contributor tables 40.00 points'}

test tat-cpu-line-short {a CPU line without a figure that the parent needs fails} -body {
    cpu_case contributor contributor_short.out {tables points evaluation,cell_a evaluation,cell_b}
} -returnCodes error -result {the CPU line of the contributor side has no evaluation,cell_b}

test tat-cpu-line-twice {two CPU lines from one side fail} -body {
    cpu_case contributor contributor_twice.out tables
} -returnCodes error -result {the contributor side printed 2 CPU lines}

test tat-cpu-line-other-side {the line of another side is not taken} -body {
    cpu_case direct contributor.out brute
} -returnCodes error -result {the direct side printed no CPU line}

test tat-stat {utime + stime + cutime + cstime after the last parenthesis of the name: 150 + 20 + 3000 + 400} -body {
    ::tat::stat_ticks [case stat.txt]
} -result 3570

test tat-stat-garbled {a stat line with a time that is not a number fails} -body {
    ::tat::stat_ticks [case stat_garbled.txt]
} -returnCodes error -match glob -result {cannot read the CPU times in *}

test tat-stat-short {a stat line cut off before cstime fails} -body {
    ::tat::stat_ticks [case stat_short.txt]
} -returnCodes error -match glob -result {cannot read the CPU times in *}

test tat-time {bash's time line gives user plus system} -body {
    ::tat::time_line "0.123 0.045\n"
} -result 0.168

test tat-time-garbled {bash's time in its default format is refused} -body {
    ::tat::time_line [case time_garbled.txt]
} -returnCodes error -result {bash's time printed 'sys	0m0.030s', not user and system seconds}

test tat-time-missing {no time line fails} -body {
    ::tat::time_line ""
} -returnCodes error -result {bash's time printed '', not user and system seconds}

# ANSWERS

set ebufn_whens {!A&!TE_B A&!TE_B !A&TE_B !A&TE_B A&TE_B A&TE_B}
set ebufn_buses {{} {} 0 1 0 1}

test tat-answer-rows {every state of sg13g2_ebufn_2 with both bus levels} -body {
    ::tat::answer_rows sg13g2_ebufn_2 [case answer_ebufn_2.csv] $ebufn_whens $ebufn_buses
} -result 6

test tat-answer-missing-row {an answer without the row of one state and bus level fails} -body {
    ::tat::answer_rows sg13g2_ebufn_2 [case answer_ebufn_2_missing.csv] $ebufn_whens $ebufn_buses
} -returnCodes error -result {bin/pisco leakage -cell sg13g2_ebufn_2 printed no row for state A&TE_B (bus 1)}

test tat-answer-twice {an answer with one state twice fails} -body {
    ::tat::answer_rows sg13g2_ebufn_2 [case answer_ebufn_2_twice.csv] $ebufn_whens $ebufn_buses
} -returnCodes error -result {bin/pisco leakage -cell sg13g2_ebufn_2 printed state A&TE_B bus '0' twice}

test tat-answer-no-header {an answer without its header fails} -body {
    ::tat::answer_rows sg13g2_ebufn_2 [case answer_ebufn_2_no_header.csv] $ebufn_whens $ebufn_buses
} -returnCodes error -result {bin/pisco leakage -cell sg13g2_ebufn_2 printed no CSV header}

test tat-answer-extra-row {an answer with a state that the model lacks fails} -body {
    ::tat::answer_rows sg13g2_ebufn_2 [case answer_ebufn_2.csv] [lrange $ebufn_whens 0 end-1] [lrange $ebufn_buses 0 end-1]
} -returnCodes error -result {bin/pisco leakage -cell sg13g2_ebufn_2 printed 6 states, not 5}

# OPTIONS

test tat-options-default {the defaults, with the cells left to the default list} -body {
    ::tat::options {}
} -result {jobs 2 repeats 5 evaluations 500 dir build/tat report reports}

foreach {name words message} {
    unknown   {-core 2}            {tat: unknown option -core}
    no-dash   {sg13g2_inv_1}       {tat: unexpected argument 'sg13g2_inv_1'}
    no-value  {-repeats}           {tat: -repeats needs a value}
    twice     {-jobs 2 -jobs 3}    {tat: -jobs is given twice}
    zero      {-jobs 0}            {tat: -jobs needs a positive integer up to 1024, got '0'}
    decimal   {-evaluations 2.5}   {tat: -evaluations needs a positive integer up to 100000, got '2.5'}
    too-many  {-evaluations 100001} {tat: -evaluations needs a positive integer up to 100000, got '100001'}
    cell      {-cell ../sg13g2}    {tat: -cell needs a letter or underscore, then letters, digits and underscores, got '../sg13g2'}
    same-cell {-cell {sg13g2_inv_1 sg13g2_inv_1}} {tat: -cell needs each value once, got 'sg13g2_inv_1 sg13g2_inv_1'}
    empty-dir {-dir {}}            {tat: -dir needs a path that is not empty, got ''}
} {
    test tat-option-$name "a bad option fails with the synopsis: $words" -body {
        ::tat::options $words
    } -returnCodes error -result "$message\n[::pisco::synopsis tat]"
}

test tat-option-most-evaluations {100000 evaluations, past the job limit, are taken} -body {
    dict get [::tat::options {-evaluations 100000}] evaluations
} -result 100000

test tat-option-writes-nothing {the script refuses a bad value before it writes anything} -body {
    set folder [file join $::test_build tat-bad-option]
    file delete -force $folder
    set status [catch {exec [info nameofexecutable] [file join $::tests_dir .. tools tat.tcl] -repeats none \
        -dir [file join $folder dir] -report [file join $folder report]} message]
    list $status [lindex [split $message \n] 0] [file exists $folder]
} -result {1 {tat: -repeats needs a positive integer up to 1024, got 'none'} 0}

test tat-option-help {-help prints the synopsis of the option table and runs nothing} -body {
    set output [exec [info nameofexecutable] [file join $::tests_dir .. tools tat.tcl] -help]
    list [lindex [split $output \n] 0] [expr {$output eq [::pisco::synopsis tat]}]
} -result {{tat [-cell NAMES] [-jobs COUNT] [-repeats COUNT] [-evaluations COUNT] [-dir PATH] [-report PATH]} 1}

test tat-option-unknown-cell {a cell that the kit lacks is refused before anything is written} -body {
    set folder [file join $::test_build tat-nokit]
    file delete -force $folder
    set status [catch {exec [info nameofexecutable] [file join $::tests_dir .. tools tat.tcl] -cell sg13g2_nokit_1 \
        -dir [file join $folder dir] -report [file join $folder report]} message]
    list $status [lindex [split $message \n] end] [file exists $folder]
} -result {1 {tat: sg13g2_nokit_1 is not a cell of the kit} 0}

test tat-side-fails {a side that fails stops the benchmark with its own message} -body {
    set folder [file join $::test_build tat-no-states]
    file delete -force $folder
    file mkdir $folder
    ::tat::child direct [dict create cell sg13g2_inv_1 jobs 1 dir $folder] brute
} -returnCodes error -match glob -result {the direct side failed: tat: */tat-no-states/states.txt cannot be read}

# THE COMMITTED REPORT

# A printed figure agrees with a value when it is that value rounded to its own last digit
proc agrees {printed value} {
    set decimals [expr {[string first . $printed] < 0 ? 0 : [string length $printed] - [string first . $printed] - 1}]
    return [expr {abs($printed - $value) <= 0.5 * 10.0 ** -$decimals + 1e-9}]
}

proc plain_median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count % 2} { return [lindex $sorted [expr {$count / 2}]] }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

# Every ratio and the break-even of reports/tat.txt and reports/tat.csv worked again from the
# CPU times printed in tat.txt. Returns the figures that do not agree, so an empty list passes.
proc report_faults {text csv} {
    set faults {}
    set lines [split $text \n]
    if {![regexp {^.+, commit (\S+|outside git)$} [lindex $lines 0]]} { lappend faults "first line '[lindex $lines 0]'" }

    # end to end
    foreach {label name} {
        {tables T } tables {evaluation of the } points {contributor side, } contributor {brute-force side, } brute
    } {
        set line [lsearch -inline -glob $lines "  $label*"]
        if {![regexp {\s(\d+\.\d\d) s$} $line -> value]} { return [list "no line '$label'"] }
        set $name $value
    }
    if {![regexp -line {^  ratio brute force / contributor\s+(\S+)$} $text -> side_ratio]} { return {"no side ratio"} }
    if {![regexp -line {^END TO END, (\d+) points} $text -> count]} { return {"no point count"} }
    if {![agrees $contributor [expr {$tables + $points}]]} { lappend faults "contributor $contributor" }
    if {![agrees $side_ratio [expr {$brute / ($tables + $points)}]]} { lappend faults "side ratio $side_ratio" }

    # break-even in whole centiseconds: the least n with T + n E <= n B
    set table_cs [expr {round($tables * 100)}]
    set gain_cs [expr {round($brute * 100) - round($points * 100)}]
    if {$gain_cs <= 0} {
        set expected never
    } else {
        set expected [expr {($count * $table_cs + $gain_cs - 1) / $gain_cs}]
    }
    if {![regexp -line {^  break-even: (\d+ points|never)} $text -> printed]} { return {"no break-even"} }
    if {[lindex $printed 0] ne $expected} { lappend faults "break-even '$printed', worked $expected" }

    # CPU times behind the per-cell figures
    set runs {}
    foreach line $lines {
        if {[regexp {^  (direct|evaluation|answer|help)\s+(\S+)\s+(\d+) runs  (.+)$} $line -> kind cell count values]} {
            dict set runs $cell $kind [dict create count $count values $values]
        }
    }
    if {![dict exists $runs - help]} { return {"no help runs"} }
    set help [plain_median [dict get $runs - help values]]

    # per cell
    set start [lsearch -glob $lines "ADDED POINT *"]
    set rows {}
    foreach line [lrange $lines $start+2 end] {
        if {![regexp {^  (\S+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> cell states direct evaluation flow target answer answer_ratio]} break
        dict set rows $cell [list $states $direct $evaluation $flow $target $answer $answer_ratio]
        foreach kind {direct evaluation answer} {
            if {![dict exists $runs $cell $kind]} { lappend faults "$cell: no $kind runs"; continue }
        }
        set direct_runs [dict get $runs $cell direct values]
        set mean [expr {[tcl::mathop::+ {*}$direct_runs] / [llength $direct_runs]}]
        set eval_ms [expr {1000.0 * [dict get $runs $cell evaluation values] / [dict get $runs $cell evaluation count]}]
        set median [plain_median [dict get $runs $cell answer values]]
        if {[llength $direct_runs] != [dict get $runs $cell direct count]} { lappend faults "$cell: direct run count" }
        if {![agrees $direct $mean]} { lappend faults "$cell direct $direct, worked $mean" }
        if {![agrees $evaluation $eval_ms]} { lappend faults "$cell evaluation $evaluation, worked $eval_ms" }
        if {![agrees $answer [expr {1000 * $median}]]} { lappend faults "$cell answer $answer, worked $median" }
        if {$eval_ms > 0 && ![agrees $flow [expr {$mean / ($eval_ms / 1000.0)}]]} { lappend faults "$cell flow ratio $flow" }
        if {![agrees $answer_ratio [expr {$mean / $median}]]} { lappend faults "$cell answer ratio $answer_ratio" }

        # verdicts
        if {$target ne "-"} {
            set verdict [expr {$eval_ms > 0 && $mean / ($eval_ms / 1000.0) >= $target ? "met" : "missed"}]
            if {![regexp -line "^  $verdict: [string map {. \\.} $cell] flow ratio" $text]} { lappend faults "$cell flow not $verdict" }
        }
        set verdict [expr {$mean / $median >= 3 ? "met" : "missed"}]
        if {![regexp -line "^  $verdict: [string map {. \\.} $cell] answer ratio" $text]} { lappend faults "$cell answer not $verdict" }
        set pattern [format {^  missed: %s answer ratio .* fixed cost of bin/pisco \(help leakage\) is ([0-9.]+) ms} $cell]
        if {$verdict eq "missed" && ![regexp -line $pattern $text -> fixed]} {
            lappend faults "$cell: no fixed cost beside the missed answer"
        } elseif {$verdict eq "missed" && ![agrees $fixed [expr {1000 * $help}]]} {
            lappend faults "$cell fixed cost $fixed"
        }
    }
    if {![dict size $rows]} { lappend faults "no cell row" }

    # the CSV against the same figures
    set csv_lines [split [string trim $csv] \n]
    if {[lindex $csv_lines 0] ne "cell,states,direct_cpu_s,evaluation_ms,flow_ratio,answer_ratio"} { lappend faults "CSV header" }
    set state_sum 0
    foreach line [lrange $csv_lines 1 end-1] {
        lassign [split $line ,] cell states direct evaluation flow answer_ratio
        if {![dict exists $rows $cell]} { lappend faults "CSV cell $cell not in the text"; continue }
        lassign [dict get $rows $cell] text_states text_direct text_evaluation text_flow - - text_answer_ratio
        incr state_sum $states
        if {$states != $text_states || $flow ne $text_flow || $answer_ratio ne $text_answer_ratio} { lappend faults "CSV row $cell" }
        if {![agrees $text_direct $direct] || ![agrees $text_evaluation $evaluation]} { lappend faults "CSV times of $cell" }
        if {$evaluation > 0 && ![agrees $flow [expr {$direct / ($evaluation / 1000.0)}]]} { lappend faults "CSV flow ratio of $cell" }
    }
    if {[llength $csv_lines] - 2 != [dict size $rows]} { lappend faults "CSV has [expr {[llength $csv_lines] - 2}] cells" }
    lassign [split [lindex $csv_lines end] ,] cell states direct evaluation flow answer_ratio
    if {$cell ne "all" || $states != $state_sum || $answer_ratio ne ""} { lappend faults "CSV row all '[lindex $csv_lines end]'" }
    if {![agrees $direct $brute] || ![agrees $evaluation [expr {1000 * $contributor}]]} { lappend faults "CSV times of all" }
    if {![agrees $flow [expr {$brute / $contributor}]]} { lappend faults "CSV ratio of all" }
    return $faults
}

# The report of the case files' CPU times, as the parent writes it
proc case_report {} {
    set contributor [cpu_case contributor contributor.out {tables points evaluation,cell_a evaluation,cell_b}]
    set cases [dict create cell_a {16 added_a.out answers_a.txt} cell_b {64 added_b.out answers_b.txt}]
    set runs {}
    set by_cell {}
    set cell_states {}
    dict for {cell case} $cases {
        lassign $case states added answers
        set direct [dict values [cpu_case added $added {run1 run2 run3 run4 run5}]]
        set evaluation [dict get $contributor evaluation,$cell]
        dict set runs $cell [dict create direct $direct evaluation $evaluation answer [answer_case $answers]]
        dict set by_cell $cell [::tat::cell_figures $states $direct $evaluation 500 [answer_case $answers]]
        dict set cell_states $cell states [lrepeat $states {{0 0 0 0} {}}]
    }
    set errors [::tat::errors {{tt 1.20 25}} [dict create x [list [list [one_state 104.0]]]] $::error_reference 5 2]
    set grid [dict create vdd [::pisco::tables::axis 0.9 1.8 0.05] temp [::pisco::tables::axis -55 150 5] vdd_step 0.05 temp_step 5]
    set help_runs {0.070 0.072 0.071 0.069 0.075}
    set context [dict create command "tclsh tools/tat.tcl" commit 0123abc cells {cell_a cell_b} default_cells {cell_a cell_b} \
        options [::tat::options {}] ticks 100 points [::tat::points] tables [dict get $contributor tables] \
        points_cpu [dict get $contributor points] brute_cpu [dict get [cpu_case direct direct.out brute] brute] \
        by_cell $by_cell runs $runs help_runs $help_runs help [::pisco::shipped::median $help_runs] errors $errors grid $grid \
        cell_states $cell_states]
    return [::tat::report $context]
}

test tat-report-made-up {the report of the case files passes the check of the committed report} -body {
    report_faults {*}[case_report]
} -result {}

test tat-report-made-up-lines {the report of the case files prints the hand-worked figures and verdicts} -body {
    set text [lindex [case_report] 0]
    lmap pattern {
        {^  break-even: 17 points}
        {^  ratio brute force / contributor +7\.41$}
        {^  cell_a +16 +0\.600 +1\.500 +400\.0 +67 +150\.0 +4\.00$}
        {^  missed: cell_b flow ratio 225\.0 < 305 .* at most 2\.951 ms$}
        {^  missed: cell_b answer ratio 2\.25 < 3: .* is 71\.0 ms, and 300\.0 ms is needed$}
        {^  The shortest time read from /proc, 0\.50 s \(evaluation of the 125 points\), is 50 ticks, so one tick is 2% of it\.$}
    } { regexp -line -- $pattern $text }
} -result {1 1 1 1 1 1}

test tat-report-made-up-csv {the CSV of the case files} -body {
    lindex [case_report] 1
} -result {cell,states,direct_cpu_s,evaluation_ms,flow_ratio,answer_ratio
cell_a,16,0.6,1.5,400.0,4.00
cell_b,64,0.9,4,225.0,2.25
all,80,300.00,40500,7.41,
}

test tat-report-figures {every ratio and the break-even of the committed reports against the CPU times they print} -body {
    report_faults [read_text [file join $reports tat.txt]] [read_text [file join $reports tat.csv]]
} -result {}

test tat-report-check-catches {the same check finds a flow ratio and a break-even off by a factor of 2} -body {
    set text [read_text [file join $reports tat.txt]]
    regexp -line {^  break-even: (\d+) points} $text -> count
    set text [regsub -line {^  break-even: \d+ points} $text "  break-even: [expr {2 * $count}] points"]
    set csv [read_text [file join $reports tat.csv]]
    set line [lindex [split $csv \n] 1]
    lassign [split $line ,] cell - - - flow
    set doubled [join [lreplace [split $line ,] 4 4 [format %.1f [expr {2 * $flow}]]] ,]
    set faults [report_faults $text [string map [list $line $doubled] $csv]]
    list [llength [lsearch -all -glob $faults "break-even *"]] [llength [lsearch -all $faults "CSV flow ratio of $cell"]]
} -result {1 1}

cleanupTests
