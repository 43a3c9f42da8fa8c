set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $home lib]
package require pisco

namespace eval ::tat {
    variable home $::home
    variable processes {tt ss ff sf fs}
    variable volts {1.08 1.20 1.32 1.50 1.65}
    variable temps {-40 0 25 85 125}
    variable added {tt 1.27 88.3}
    variable warm {tt 1.20 25}          ;# loads the tables before the added point is timed
    variable answer_least 3
    variable sides {contributor direct added}

    # per-point ratio of the reference presentation by state count; the lowest is the target
    variable reference_ratios {2 {4} 4 {4 5 14} 8 {20} 16 {67 69} 32 {145} 64 {305} 128 {640} 256 {1338}}
}

::pisco::command tat "characterises the default cells by their contributor tables and by direct IDDQ runs at the reference's 125 points, and reports the CPU time of each" \
    "every contributor table from an empty cache, every state of every cell at every point, and each cell at one added point" \
    "REPORT/tat.txt and REPORT/tat.csv" {
    -cell        {kind names default "the default cells of flows/setup.tcl" help "cells"}
    -jobs        {kind count value 2 help "ngspice runs at a time"}
    -repeats     {kind count value 5 help "direct runs and answers of each cell at the added point"}
    -evaluations {kind repeats value 500 help "evaluations of each cell at the added point in one loaded process"}
    -dir         {kind path value build/tat help "build folder of the sides"}
    -report      {kind path value reports help "folder of tat.txt and tat.csv"}
}

# OPTIONS

proc ::tat::options {arguments} {
    return [::pisco::arguments tat $arguments]
}

# The command line as typed, with the cores it was pinned to
proc ::tat::command_line {script arguments} {
    set words [list tclsh $script]
    foreach argument $arguments {
        lappend words [expr {[regexp {^[-A-Za-z0-9_./,=+]+$} $argument] ? $argument : "'$argument'"}]
    }
    set allowed ""
    if {![catch {::pisco::ngspice::read_file /proc/self/status} status]} {
        regexp -line {^Cpus_allowed_list:\s*(\S+)} $status -> allowed
    }
    if {$allowed ne "" && ![catch {exec nproc --all} count] && $allowed ne "0-[expr {$count - 1}]"} {
        set cores {}
        foreach part [split $allowed ,] {
            if {[regexp {^(\d+)-(\d+)$} $part -> low high]} {
                for {set core $low} {$core <= $high} {incr core} { lappend cores $core }
            } else {
                lappend cores $part
            }
        }
        set words [concat [list taskset -c [join $cores ,]] $words]
    }
    return [join $words]
}

# CPU TIME

proc ::tat::clock_ticks {} {
    variable ticks_per_second
    if {![info exists ticks_per_second]} {
        set text [exec getconf CLK_TCK]
        if {![regexp {^[1-9][0-9]*$} $text]} { error "getconf CLK_TCK gave '$text'" }
        set ticks_per_second $text
    }
    return $ticks_per_second
}

# utime + stime + cutime + cstime of /proc/PID/stat, counted after the name's last parenthesis
proc ::tat::stat_ticks {text} {
    set close [string last ")" $text]
    set fields [regexp -all -inline {\S+} [string range $text $close+1 end]]
    set times [lrange $fields 11 14]
    if {$close < 0 || [llength $times] != 4} { error "cannot read the CPU times in '[string trim $text]'" }
    foreach value $times {
        if {![regexp {^[0-9]+$} $value]} { error "cannot read the CPU times in '[string trim $text]'" }
    }
    return [tcl::mathop::+ {*}$times]
}

# Seconds of CPU of this process and the children that it has waited for
proc ::tat::cpu {} {
    return [expr {double([stat_ticks [::pisco::ngspice::read_file /proc/self/stat]]) / [clock_ticks]}]
}

proc ::tat::cpu_since {start} {
    return [format %.2f [expr {[cpu] - $start}]]
}

# The one line of figures that a side prints, as a dict of numbers
proc ::tat::cpu_line {side output keys} {
    set lines [lsearch -all -inline -regexp [split $output \n] "^tat-cpu ${side}( |\$)"]
    if {![llength $lines]} { error "the $side side printed no CPU line" }
    if {[llength $lines] > 1} { error "the $side side printed [llength $lines] CPU lines" }
    set words [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end]
    if {![llength $words] || [llength $words] % 2} { error "the $side side printed a garbled CPU line: '[lindex $lines 0]'" }
    foreach {key value} $words {
        if {![regexp {^[0-9]+(\.[0-9]+)?$} $value]} {
            error "the $side side printed a garbled CPU line: $key is '$value'"
        }
    }
    foreach key $keys {
        if {![dict exists $words $key]} { error "the CPU line of the $side side has no $key" }
    }
    return $words
}

# User plus system seconds of bash's time with TIMEFORMAT='%3U %3S', its last line
proc ::tat::time_line {text} {
    set line [lindex [split [string trimright $text] \n] end]
    if {![regexp {^([0-9]+\.[0-9]{3}) ([0-9]+\.[0-9]{3})$} $line -> user system]} {
        error "bash's time printed '$line', not user and system seconds"
    }
    return [format %.3f [expr {$user + $system}]]
}

# Every state's row of a bin/pisco leakage answer, each once
proc ::tat::answer_rows {cell output whens buses} {
    set lines [split [string trim $output] \n]
    if {[lindex [split [lindex $lines 0] ,] 0] ne "when"} { error "bin/pisco leakage -cell $cell printed no CSV header" }
    set rows {}
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] when bus
        if {[dict exists $rows $when,$bus]} { error "bin/pisco leakage -cell $cell printed state $when bus '$bus' twice" }
        dict set rows $when,$bus 1
    }
    foreach when $whens bus $buses {
        if {![dict exists $rows $when,$bus]} {
            error "bin/pisco leakage -cell $cell printed no row for state $when[expr {$bus eq "" ? "" : " (bus $bus)"}]"
        }
    }
    if {[dict size $rows] != [llength $whens]} {
        error "bin/pisco leakage -cell $cell printed [dict size $rows] states, not [llength $whens]"
    }
    return [dict size $rows]
}

# FIGURES

# CPU times are whole milliseconds (ticks of 10 ms, bash's time to 1 ms), so every ratio is
# one division of two exact integers, and a ratio that equals its target in decimals is met.
proc ::tat::ms {seconds} {
    if {![string is double -strict $seconds] || $seconds < 0 || $seconds == Inf} {
        error "CPU time '$seconds' is not a time"
    }
    return [expr {round($seconds * 1000)}]
}


# Points from which the contributor side costs no more: T + n E <= n B
proc ::tat::break_even {tables points_cpu brute_cpu count} {
    set table_ms [ms $tables]
    set gain [expr {[ms $brute_cpu] - [ms $points_cpu]}]
    if {$gain <= 0} { return never }
    return [expr {($count * $table_ms + $gain - 1) / $gain}]
}

# numerator / denominator, or "" when there is nothing to divide by
proc ::tat::ratio {numerator denominator} {
    if {$denominator <= 0} { return "" }
    return [expr {double($numerator) / $denominator}]
}

proc ::tat::side_figures {tables points_cpu brute_cpu count} {
    set contributor_ms [expr {[ms $tables] + [ms $points_cpu]}]
    return [dict create contributor [expr {$contributor_ms / 1000.0}] brute [expr {[ms $brute_cpu] / 1000.0}] \
        ratio [ratio [ms $brute_cpu] $contributor_ms] \
        point_brute [expr {[ms $brute_cpu] / 1000.0 / $count}] point_evaluation [expr {[ms $points_cpu] / 1000.0 / $count}] \
        break_even [break_even $tables $points_cpu $brute_cpu $count]]
}

proc ::tat::target {states} {
    variable reference_ratios
    if {![dict exists $reference_ratios $states]} { return "" }
    return [tcl::mathfunc::min {*}[dict get $reference_ratios $states]]
}

# 1 met, 0 missed; a ratio that could not be formed is never met
proc ::tat::met {ratio least} {
    if {$ratio eq ""} { return 0 }
    return [expr {$ratio >= $least}]
}

# One cell at the added point: the mean of the direct runs, the mean of the evaluations
# (their total CPU over their count) and the median of the answers, all in seconds
proc ::tat::cell_figures {states direct_runs evaluation_cpu evaluations answer_runs} {
    variable answer_least
    if {![llength $direct_runs]} { error "no direct run" }
    set runs [llength $direct_runs]
    set direct_ms [tcl::mathop::+ {*}[lmap run $direct_runs {ms $run}]]
    set evaluation_ms [ms $evaluation_cpu]
    set answer_ms [expr {[::pisco::shipped::median [lmap run $answer_runs {ms $run}]] * 2}]   ;# twice, so that it stays whole
    set target [target $states]
    set flow [ratio [expr {$direct_ms * $evaluations}] [expr {$runs * $evaluation_ms}]]
    set answer [ratio [expr {$direct_ms * 2}] [expr {$runs * $answer_ms}]]
    set direct [expr {$direct_ms / 1000.0 / $runs}]
    return [dict create states $states direct $direct evaluation_ms [expr {double($evaluation_ms) / $evaluations}] \
        flow_ratio $flow target $target answer_ms [expr {$answer_ms / 2.0}] answer_ratio $answer \
        needed_ms [expr {$target eq "" ? "" : 1000 * $direct / $target}] \
        flow_met [expr {$target eq "" ? "" : [met $flow $target]}] answer_met [met $answer $answer_least]]
}

# Input vectors, as the reference counts states
proc ::tat::vector_count {states} {
    return [llength [lsort -unique [lmap state $states {lindex $state 0}]]]
}

# ERRORS

# The 125 points, process section first
proc ::tat::points {} {
    variable processes
    variable volts
    variable temps
    set points {}
    foreach process $processes {
        foreach vdd $volts {
            foreach temp $temps { lappend points [list $process $vdd $temp] }
        }
    }
    return $points
}

# Every state, pin and state power of the contributor side against the brute-force runs.
# contributor: cell -> one list per point of results {name power currents sources};
# reference: cell -> "point,state" -> currents, both in the order of points.
proc ::tat::errors {points contributor reference percent floor} {
    set items {}
    set beyond 0
    set worst_by_cell {}
    dict for {cell by_point} $contributor {
        if {![dict exists $reference $cell]} { error "the brute-force side has no currents of $cell" }
        if {[llength $by_point] != [llength $points]} {
            error "the contributor side has [llength $by_point] points of $cell, not [llength $points]"
        }
        set cell_items {}
        set point_index 0
        foreach point $points results $by_point {
            lassign $point process vdd temp
            set state_index 0
            foreach result $results {
                if {![dict exists $reference $cell $point_index,$state_index]} {
                    error "the brute-force side has no currents of $cell at point $point_index, state $state_index"
                }
                set measured [dict get $reference $cell $point_index,$state_index]
                dict for {pin value} $measured {
                    if {![string is double -strict $value]} { error "the brute-force side gave '$value' for $cell pin $pin" }
                }
                set sources [dict get $result sources]
                set pairs [list power [dict get $result power] \
                    [::pisco::evaluate::power $vdd $sources $measured] [expr {$floor * $vdd}]]
                foreach pin [concat VDD VSS [dict keys $sources]] {
                    if {![dict exists $measured $pin]} { error "the brute-force side has no current of $cell pin $pin" }
                    lappend pairs $pin [dict get $result currents $pin] [dict get $measured $pin] $floor
                }
                foreach {pin ours theirs pin_floor} $pairs {
                    set item [::pisco::check::compare $ours $theirs $percent $pin_floor]
                    dict set item where [format "%s state %s %s at mos_%s %s V %s C" $cell [dict get $result name] $pin $process $vdd $temp]
                    dict set item values [list $ours $theirs]
                    lappend cell_items $item
                    if {![dict get $item pass]} { incr beyond }
                }
                incr state_index
            }
            set expected [llength [lsearch -all [dict keys [dict get $reference $cell]] $point_index,*]]
            if {$expected != $state_index} {
                error "the contributor side has $state_index states of $cell at point $point_index, the brute-force side $expected"
            }
            incr point_index
        }
        dict set worst_by_cell $cell [::pisco::check::worst $cell_items]
        lappend items {*}$cell_items
    }
    return [dict create worst [::pisco::check::worst $items] by_cell $worst_by_cell beyond $beyond compared [llength $items]]
}

# FILES

proc ::tat::write_dict {path value} {
    ::pisco::ngspice::write_atomic $path $value\n
}

# A dict written by another side, with the keys that it must hold
proc ::tat::read_dict {path keys} {
    if {![file readable $path]} { error "$path cannot be read" }
    set value [::pisco::ngspice::read_file $path]
    if {[catch {::pisco::ngspice::check_dict $value}]} { error "$path is not a dict" }
    foreach key $keys {
        if {![dict exists $value $key]} { error "$path holds no $key" }
    }
    return $value
}

proc ::tat::read_states {dir cells} {
    set states [read_dict [file join $dir states.txt] $cells]
    foreach cell $cells {
        foreach key {inputs bus_pin states whens} {
            if {[catch {dict exists [dict get $states $cell] $key} found] || !$found} {
                error "[file join $dir states.txt] holds no $key of $cell"
            }
        }
    }
    return $states
}

# SIDES

# A side's own build folder, emptied, as the kit's build folder
proc ::tat::empty_build {dir name} {
    set build [file join $dir $name]
    file delete -force $build
    define_kit ihp-sg13g2 -build $build
    return $build
}

# Tables from an empty build folder and every cell at every point, each timed apart. The
# added point is timed afterwards on the loaded tables.
proc ::tat::contributor_side {options} {
    variable processes
    variable added
    variable warm
    set dir [dict get $options dir]
    uplevel #0 [list source [file join $::tat::home flows setup.tcl]]
    set build [empty_build $dir contributor]
    set cells [dict get $options cell]
    clock_ticks

    set start [cpu]
    foreach cell $cells { define_cell $cell }
    char_leakage -process $processes -jobs [dict get $options jobs]
    set tables [cpu_since $start]

    set points [points]
    set evaluated {}
    set start [cpu]
    foreach cell $cells {
        set model [::pisco::cell_model $cell]
        foreach point $points {
            dict lappend evaluated $cell [::pisco::evaluate::cell $model {*}$point]
        }
    }
    set points_cpu [cpu_since $start]

    set line [list tat-cpu contributor tables $tables points $points_cpu]
    foreach cell $cells {
        set model [::pisco::cell_model $cell]
        ::pisco::evaluate::cell $model {*}$warm
        set start [cpu]
        for {set run 0} {$run < [dict get $options evaluations]} {incr run} {
            ::pisco::evaluate::cell $model {*}$added
        }
        lappend line evaluation,$cell [cpu_since $start]
    }

    write_contributors -dir [file join $build contrib]
    set states {}
    set results {}
    foreach cell $cells {
        set model [::pisco::cell_model $cell]
        lassign [::pisco::iddq::model_states $model] bus_pin cell_states
        dict set states $cell [dict create inputs [dict get $model inputs] bus_pin $bus_pin states $cell_states \
            whens [lmap state [dict get $model states] {dict get $state when}]]
        dict set results $cell [lmap by_state [dict get $evaluated $cell] {
            lmap result $by_state {
                dict create name [::pisco::contrib::state_name $result] power [dict get $result power] \
                    currents [dict get $result currents] sources [dict get $result sources]
            }
        }]
    }
    write_dict [file join $dir states.txt] $states
    write_dict [file join $dir contributor.txt] [dict create points $points cells $results]
    puts [join $line]
}

# Every state of every cell at the 125 points from the state lists of the contributor side
proc ::tat::direct_side {options} {
    variable processes
    set dir [dict get $options dir]
    empty_build $dir direct
    set cells [dict get $options cell]
    set lists [read_states $dir $cells]
    set points [points]
    set runs [lmap process $processes {
        list $process [lmap point [lsearch -all -inline -index 0 $points $process] {lrange $point 1 2}]
    }]
    set currents {}
    clock_ticks

    set start [cpu]
    foreach cell $cells {
        set entry [dict get $lists $cell]
        dict set currents $cell [::pisco::iddq::references $cell [dict get $entry inputs] [dict get $entry bus_pin] \
            [dict get $entry states] $runs [dict get $options jobs]]
    }
    set brute [cpu_since $start]

    # one "point,state" dict per cell over the 125 points in order
    set merged {}
    dict for {cell sections} $currents {
        set offset 0
        foreach section $sections run $runs {
            dict for {key value} $section {
                lassign [split $key ,] point state
                dict set merged $cell [expr {$offset + $point}],$state $value
            }
            incr offset [llength [lindex $run 1]]
        }
    }
    write_dict [file join $dir direct.txt] [dict create points $points cells $merged]
    puts "tat-cpu direct brute $brute"
}

# One cell at the added point, K times, each from an empty cache
proc ::tat::added_side {options} {
    variable added
    set dir [dict get $options dir]
    set build [empty_build $dir added]
    set cell [dict get $options cell]
    if {[llength $cell] != 1} { error "the added side runs one cell, not [llength $cell]" }
    set entry [dict get [read_states $dir $cell] $cell]
    dict with entry {}
    lassign $added process vdd temp
    set line [list tat-cpu added]
    clock_ticks

    # the cache key hashes the kit's model files once a process, which no direct run needs
    ::pisco::ngspice::model_key {cornerMOSlv.lib sg13g2_stdcell.spice}
    for {set run 1} {$run <= [dict get $options repeats]} {incr run} {
        file delete -force [file join $build cache]
        set start [cpu]
        set result [::pisco::iddq::reference $cell $inputs $bus_pin $states $process [list [list $vdd $temp]] [dict get $options jobs]]
        lappend line run$run [cpu_since $start]
        if {[dict size $result] != [llength $states]} {
            error "the direct run of $cell gave [dict size $result] states, not [llength $states]"
        }
    }
    puts [join $line]
}

# JOB CONTROL

# Runs one side in a child tclsh; its progress goes to stderr and its CPU line is returned
proc ::tat::child {side options keys} {
    set arguments [list $side]
    dict for {key value} $options { lappend arguments -$key $value }
    puts stderr "tat: $side side, [join [dict get $options cell]]"
    if {[catch {exec [info nameofexecutable] [file join $::tat::home tools tat.tcl] {*}$arguments 2>@ stderr} output]} {
        set problem [lsearch -all -inline -glob [split $output \n] "tat: *"]
        error "the $side side failed: [expr {[llength $problem] ? [join $problem \n] : $output}]"
    }
    return [cpu_line $side $output $keys]
}

# CPU seconds of one command, a whole process under bash's time, and its standard output
proc ::tat::timed {dir command} {
    set out [file join $dir timed.out]
    set err [file join $dir timed.err]
    set script {out=$1; err=$2; shift 2; TIMEFORMAT='%3U %3S'; time "$@" >"$out" 2>"$err"}
    if {[catch {exec bash -c $script tat $out $err {*}$command 2>@1} text]} {
        set problem [expr {[file exists $err] ? [string trim [::pisco::ngspice::read_file $err]] : ""}]
        error "[join $command] failed: [expr {$problem eq "" ? $text : $problem}]"
    }
    return [list [time_line $text] [::pisco::ngspice::read_file $out]]
}

# REPORT

proc ::tat::number {value format} {
    if {$value eq ""} { return - }
    return [format $format $value]
}

proc ::tat::report {context} {
    variable added
    variable volts
    variable temps
    variable processes
    variable answer_least
    dict with context {}
    lassign $added added_process added_vdd added_temp
    set count [llength $points]
    set sides [side_figures $tables $points_cpu $brute_cpu $count]
    set jobs [dict get $options jobs]
    set repeats [dict get $options repeats]
    set evaluations [dict get $options evaluations]

    set lines [list "$command, commit $commit"]
    if {[llength $cells] < [llength $default_cells]} {
        lappend lines "This run covers [llength $cells] of the [llength $default_cells] default cells ([join $cells {, }]), so its end-to-end figures are not those of the whole set."
    }
    lappend lines "" \
        "Every figure is CPU time (user plus system) in seconds unless marked ms, never wall time. A side and a direct run read\
their own /proc/self/stat (utime, stime, cutime and cstime in ticks of 1/$ticks s), which counts every ngspice run that\
they waited for. A bin/pisco answer is timed as a whole process with bash's time, so its start-up counts. Each side ran\
once. A direct figure is the mean of $repeats runs, an evaluation the mean of $evaluations, and an answer the median of\
$repeats runs."

    # END TO END
    lappend lines "" "END TO END, $count points (mos_[join $processes {, mos_}] by [join $volts {, }] V by [join $temps {, }] C)"
    lappend lines [format "  %-58s %10.2f s" "tables T (define_cell, char_leakage -jobs $jobs)" $tables]
    lappend lines [format "  %-58s %10.2f s" "evaluation of the $count points, $count E" $points_cpu]
    lappend lines [format "  %-58s %10.2f s" "contributor side, T + $count E" [dict get $sides contributor]]
    lappend lines [format "  %-58s %10.2f s" "brute-force side, $count B (iddq::references -jobs $jobs)" $brute_cpu]
    lappend lines [format "  %-58s %10.2f" "ratio brute force / contributor" [dict get $sides ratio]]
    set break_even [dict get $sides break_even]
    if {$break_even eq "never"} {
        lappend lines [format "  break-even: never, because B = %.5f s is not above E = %.5f s" \
            [dict get $sides point_brute] [dict get $sides point_evaluation]]
    } else {
        lappend lines [format "  break-even: %d points, T / (B - E) = %.2f / (%.5f - %.5f) rounded up" $break_even \
            $tables [dict get $sides point_brute] [dict get $sides point_evaluation]]
    }

    # PER CELL
    lappend lines "" "ADDED POINT mos_$added_process, $added_vdd V, $added_temp C, per cell" \
        [format "  %-16s %6s %10s %14s %10s %7s %10s %8s" cell states "direct s" "evaluation ms" "flow ratio" target "answer ms" "answer ratio"]
    set csv [list cell,states,direct_cpu_s,evaluation_ms,flow_ratio,answer_ratio]
    set state_sum 0
    set notes {}
    foreach cell $cells {
        set figures [dict get $by_cell $cell]
        dict with figures {}
        incr state_sum $states
        lappend lines [format "  %-16s %6d %10.3f %14.3f %10s %7s %10.1f %8s" $cell $states $direct $evaluation_ms \
            [number $flow_ratio %.1f] [number $target %g] $answer_ms [number $answer_ratio %.2f]]
        lappend csv [join [list $cell $states [format %.6g $direct] [format %.6g $evaluation_ms] \
            [number $flow_ratio %.1f] [number $answer_ratio %.2f]] ,]
        set solved [llength [dict get $cell_states $cell states]]
        if {$solved != $states} {
            lappend notes "  $cell has $states input vectors, which is its state count here as in the reference, and $solved solved states, because each disabled vector is solved at both bus levels."
        }
    }
    lappend csv [join [list all $state_sum [format %.2f $brute_cpu] [format %.0f [expr {1000 * [dict get $sides contributor]}]] \
        [number [dict get $sides ratio] %.2f] ""] ,]
    lappend lines {*}$notes
    lappend lines "  The flow ratio is direct / evaluation, the answer ratio direct / answer. The row 'all' of the CSV holds the\
brute-force side as direct_cpu_s, the contributor side in ms as evaluation_ms and their ratio, and no answer ratio,\
because bin/pisco leakage answers one cell at one point."

    lappend lines "" "CPU TIMES BEHIND THE FIGURES (s, each run)"
    foreach cell $cells {
        lappend lines [format "  direct     %-16s %4d runs  %s" $cell $repeats [dict get $runs $cell direct]]
        lappend lines [format "  evaluation %-16s %4d runs  %s" $cell $evaluations [dict get $runs $cell evaluation]]
        lappend lines [format "  answer     %-16s %4d runs  %s" $cell $repeats [dict get $runs $cell answer]]
    }
    lappend lines [format "  help       %-16s %4d runs  %s" - $repeats $help_runs]
    lappend lines "  help is bin/pisco help leakage, which starts tclsh and loads the package but evaluates nothing." \
        "  The cache key of the direct runs hashes the kit's model files before the first run, and no run counts it."

    # tick resolution of the shortest time read from /proc
    set shortest [list $points_cpu "evaluation of the $count points"]
    foreach cell $cells {
        set times [list [dict get $runs $cell evaluation] "evaluation of $cell"]
        foreach run [dict get $runs $cell direct] { lappend times $run "a direct run of $cell" }
        foreach {seconds label} $times {
            if {$seconds < [lindex $shortest 0]} { set shortest [list $seconds $label] }
        }
    }
    lassign $shortest seconds label
    set tick_count [expr {round($seconds * $ticks)}]
    if {$tick_count} {
        lappend lines [format "  The shortest time read from /proc, %.2f s (%s), is %d ticks, so one tick is %.0f%% of it." \
            $seconds $label $tick_count [expr {100.0 / $tick_count}]]
    } else {
        lappend lines "  The shortest time read from /proc ($label) is under one tick."
    }

    # TARGETS
    set met {}
    set missed {}
    set untargeted {}
    foreach cell $cells {
        set figures [dict get $by_cell $cell]
        dict with figures {}
        if {$target eq ""} {
            lappend untargeted "  none: $cell flow ratio, because the reference gives no ratio for $states states"
        } elseif {$flow_met} {
            lappend met [format "  met: %s flow ratio %.1f >= %g (reference, %d states)" $cell $flow_ratio $target $states]
        } elseif {$flow_ratio eq ""} {
            lappend missed [format "  missed: %s flow ratio undecided against %g: %d evaluations took under one tick, and %.3f ms each is needed" \
                $cell $target $evaluations $needed_ms]
        } else {
            lappend missed [format "  missed: %s flow ratio %.1f < %g (reference, %d states): the evaluation takes %.3f ms and would need at most %.3f ms" \
                $cell $flow_ratio $target $states $evaluation_ms $needed_ms]
        }
        if {$answer_met} {
            lappend met [format "  met: %s answer ratio %.2f >= %d" $cell $answer_ratio $answer_least]
        } else {
            lappend missed [format "  missed: %s answer ratio %.2f < %d: the answer takes %.1f ms, of which the fixed cost of bin/pisco (help leakage) is %.1f ms, and %.1f ms is needed" \
                $cell $answer_ratio $answer_least $answer_ms [expr {1000 * $help}] [expr {1000 * $direct / $answer_least}]]
        }
    }
    lappend lines "" "TARGETS (flow ratio at least the reference's per-point ratio for the state count, the lowest where a count has several; answer ratio at least $answer_least)"
    lappend lines {*}$met {*}$missed {*}$untargeted
    lappend lines "  [llength $met] met, [llength $missed] missed"

    # ERRORS
    set percent [::pisco::check::limit iddq_error_pct]
    set floor [::pisco::check::limit iddq_floor_pA]
    lappend lines "" "WORST ERROR of the contributor side against the brute-force runs at the $count points"
    lappend lines "  [dict get $errors compared] values (every state, pin and state power), limit $percent% or $floor pA, $floor pA x VDD for power"
    lappend lines "  worst: [::pisco::check::worst_text [dict get $errors worst]]"
    lappend lines "  worst of each cell:"
    dict for {cell item} [dict get $errors by_cell] {
        lappend lines "    [::pisco::check::worst_text $item]"
    }
    lappend lines "  values beyond the limit: [dict get $errors beyond] of [dict get $errors compared]"
    set on_volts [lmap vdd $volts { if {![::pisco::check::on_grid $vdd [dict get $grid vdd]]} continue; set vdd }]
    set on_temps [lmap temp $temps { if {![::pisco::check::on_grid $temp [dict get $grid temp]]} continue; set temp }]
    lappend lines "  Note that [join $on_volts {, }] V and [expr {[llength $on_temps] == [llength $temps] ? "all [llength $temps] temperatures" : "[join $on_temps {, }] C"}]\
lie on grid lines of the [lindex [dict get $grid vdd] 0]..[lindex [dict get $grid vdd] end] V by [dict get $grid vdd_step] V and\
[lindex [dict get $grid temp] 0]..[lindex [dict get $grid temp] end] C by [dict get $grid temp_step] C grid, so\
[expr {[llength $processes] * [llength $on_volts] * [llength $on_temps]}] of the $count points are table nodes and the rest are interpolated in VDD only."
    return [list [join $lines \n]\n [join $csv \n]\n]
}

# MAIN

proc ::tat::side {side options} {
    switch -- $side {
        contributor { contributor_side $options }
        direct { direct_side $options }
        added { added_side $options }
    }
}

proc ::tat::main {script arguments} {
    variable sides
    variable added
    variable warm
    if {[lindex $arguments 0] in $sides} {
        return [side [lindex $arguments 0] [options [lrange $arguments 1 end]]]
    }
    if {$arguments eq "-help"} {
        puts [::pisco::synopsis tat]
        return
    }
    set options [options $arguments]

    # cells of the kit, the default eight unless named
    uplevel #0 [list source [file join $::tat::home flows setup.tcl]]
    set default_cells $::default_cells
    if {![dict exists $options cell]} { dict set options cell $default_cells }
    set cells [dict get $options cell]
    foreach cell $cells {
        if {![dict exists [::pisco::cdl] $cell]} { error "$cell is not a cell of the kit" }
    }
    set grid [::pisco::grid]
    lassign $added process vdd temp
    if {[::pisco::check::on_grid $vdd [dict get $grid vdd]] || [::pisco::check::on_grid $temp [dict get $grid temp]]} {
        error "the added point $vdd V, $temp C lies on a grid line"
    }

    set command [command_line $script $arguments]
    if {[catch {exec git -C $::tat::home rev-parse --short HEAD} commit]} { set commit "outside git" }
    set ticks [clock_ticks]
    set dir [dict get $options dir]
    foreach name {contributor direct added states.txt contributor.txt direct.txt timed.out timed.err} {
        file delete -force [file join $dir $name]
    }
    file mkdir $dir

    # SIDES
    set side_options [dict remove $options report repeats evaluations]
    set figures [child contributor [dict merge $side_options [dict create evaluations [dict get $options evaluations]]] \
        [concat tables points [lmap cell $cells {string cat evaluation, $cell}]]]
    set brute [child direct $side_options brute]
    set cell_states [read_states $dir $cells]
    set contributor [read_dict [file join $dir contributor.txt] {points cells}]
    set direct [read_dict [file join $dir direct.txt] {points cells}]
    set points [points]
    foreach side {contributor direct} {
        if {[dict get [set $side] points] ne $points} { error "the $side side ran other points" }
    }

    # ADDED POINT
    set repeats [dict get $options repeats]
    set run_keys {}
    for {set run 1} {$run <= $repeats} {incr run} { lappend run_keys run$run }
    set pisco [file join $::tat::home bin pisco]
    set build [file join $dir contributor]
    set help_runs {}
    for {set run 0} {$run < $repeats} {incr run} {
        lappend help_runs [lindex [timed $dir [list $pisco help leakage]] 0]
    }
    set runs {}
    set by_cell {}
    foreach cell $cells {
        set line [child added [dict merge $side_options [dict create cell $cell repeats $repeats]] $run_keys]
        set direct_runs [lmap key $run_keys {dict get $line $key}]
        set answer_runs {}
        for {set run 0} {$run < $repeats} {incr run} {
            lassign [timed $dir [list $pisco leakage -cell $cell -process $process -vdd $vdd -temp $temp -build $build]] seconds output
            set whens [dict get $cell_states $cell whens]
            answer_rows $cell $output $whens [lmap state [dict get $cell_states $cell states] {lindex $state 1}]
            lappend answer_runs $seconds
        }
        set evaluation [dict get $figures evaluation,$cell]
        dict set runs $cell [dict create direct $direct_runs evaluation $evaluation answer $answer_runs]
        dict set by_cell $cell [cell_figures [vector_count [dict get $cell_states $cell states]] \
            $direct_runs $evaluation [dict get $options evaluations] $answer_runs]
    }

    # ERRORS
    set errors [errors $points [dict get $contributor cells] [dict get $direct cells] \
        [::pisco::check::limit iddq_error_pct] [::pisco::check::limit iddq_floor_pA]]

    set context [dict create command $command commit $commit cells $cells default_cells $default_cells \
        options $options ticks $ticks points $points tables [dict get $figures tables] \
        points_cpu [dict get $figures points] brute_cpu [dict get $brute brute] by_cell $by_cell runs $runs \
        help_runs $help_runs help [::pisco::shipped::median $help_runs] errors $errors grid $grid cell_states $cell_states]
    lassign [report $context] text csv
    set folder [dict get $options report]
    ::pisco::ngspice::write_atomic [file join $folder tat.txt] $text
    ::pisco::ngspice::write_atomic [file join $folder tat.csv] $csv
    puts -nonewline $text
}

# A side's error goes to its standard output, which the parent reads
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::tat::main $argv0 $argv} message options]} {
        if {[lrange [dict get $options -errorcode] 0 1] ne {PISCO USAGE}} { set message "tat: $message" }
        puts [expr {[lindex $argv 0] in $::tat::sides ? "stdout" : "stderr"}] $message
        exit 1
    }
}
