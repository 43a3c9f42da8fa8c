source [file join [file dirname [file normalize [info script]]] common.tcl]

test_kit
set kit [::pisco::kit]
set kit_spiceinit [dict get $kit spiceinit]
set kit_sourcepath [list [dict get $kit models] [file join [dict get $kit root] libs.ref sg13g2_stdcell spice]]
set kit_key [::pisco::ngspice::model_key [list [file tail [dict get $kit corner_lib]]]]
set default_grid [::pisco::grid]
set runner_build [file join $::test_build runner]
file delete -force $runner_build
file mkdir $runner_build
set tight_option {.option gmin=1e-15 abstol=1e-15}

# One off NMOS: drain at VDD, gate, source and bulk at 0
set off_nmos {
    body {{top1 gate1 bottom1 bulk0 sg13_lv_nmos 1.48 0.13 2 1}}
    terminals {top1 {VDD 1} gate1 {A 0} bottom1 {VSS 0} bulk0 {VSS 0}}
}
# The four PMOS of sg13g2_nor4_2 in series from VDD to Y, every gate at 1, Y low
set pmos_stack {
    body {
        {n1 gate1 top1 bulk1 sg13_lv_pmos 2.24 0.13 2 1}
        {n2 gate2 n1 bulk1 sg13_lv_pmos 2.24 0.13 2 1}
        {n3 gate3 n2 bulk1 sg13_lv_pmos 2.24 0.13 2 1}
        {bottom1 gate4 n3 bulk1 sg13_lv_pmos 2.24 0.13 2 1}
    }
    terminals {top1 {VDD 1} gate1 {A 1} gate2 {B 1} gate3 {C 1} gate4 {D 1} bottom1 {Y 0} bulk1 {VDD 1}}
}

proc make_grid {vdd temp} {
    return [dict create vdd [::pisco::tables::axis {*}$vdd] vdd_step [lindex $vdd 2] \
        temp [::pisco::tables::axis {*}$temp] temp_step [lindex $temp 2]]
}
set two_temperatures [make_grid {0.95 1.75 0.05} {25 85 60}]
# Three voltages and three temperatures of the default grid; the sweep is the default one
set few_points [dict create vdd {0.95 1.35 1.75} vdd_step 0.05 temp {-40 25 125} temp_step 5]

# Points the runner at build/test/runner/NAME
proc use_build {name} {
    set folder [file join $::runner_build $name]
    ::pisco::ngspice::setup $::kit_spiceinit $::kit_sourcepath $folder
    return $folder
}

# A contributor job at mos_tt. The map edits the deck text and must change it.
proc contributor_job {contributor grid {map {}}} {
    set text [::pisco::tables::deck $contributor tt $grid $::kit_key]
    if {[llength $map]} {
        set edited [string map $map $text]
        if {$edited eq $text} { error "the edit $map changed nothing in the deck" }
        set text $edited
    }
    return [dict create text $text parser [list ::pisco::tables::parse [dict get $grid temp] \
        [dict get $grid vdd] [::pisco::tables::terminal_names $contributor]]]
}

proc run_one {job} {
    return [lindex [::pisco::ngspice::run [list $job] 1] 0]
}

# Relative differences between two tables of one contributor, worst first as
# {difference terminal temp vdd first second}
proc table_differences {grid first second} {
    set rows {}
    dict for {terminal table} $first {
        foreach row $table other [dict get $second $terminal] temp [dict get $grid temp] {
            foreach a $row b $other vdd [dict get $grid vdd] {
                set difference [expr {abs($b - $a) / abs($a)}]
                lappend rows [list $difference $terminal $temp $vdd $a $b]
            }
        }
    }
    return [lsort -real -decreasing -index 0 $rows]
}

# Problems with how one job that must fail was failed: the run must raise an error naming
# the deck and log kept under build/failed, with no cached output and no temporary file
proc failed_run_problems {build job pattern} {
    set deck_hash [::pisco::ngspice::hash [dict get $job text]]
    if {![catch {run_one $job} message]} { return [list "the run did not fail"] }
    set problems {}
    if {![regexp $pattern $message]} { lappend problems "the error does not say '$pattern': $message" }
    if {![regexp {deck (\S+), log (\S+):} $message -> deck log]} {
        return [lappend problems "the error names no deck and log: $message"]
    }
    set failed [file normalize [file join $build failed]]
    foreach path [list $deck $log] {
        if {[file dirname $path] ne $failed} { lappend problems "$path is not in $failed" }
        if {![file isfile $path]} { lappend problems "$path does not exist" }
    }
    if {[file isfile $deck] && [read_text $deck] ne [dict get $job text]} {
        lappend problems "the kept deck is not the deck that was run"
    }
    if {[file isfile $log] && [file size $log] == 0} { lappend problems "the kept log is empty" }
    if {[file exists [file join $build cache $deck_hash.meas]]} { lappend problems "the output was cached" }
    set temporary [glob -nocomplain -directory [file join $build cache] *.tmp]
    if {[llength $temporary]} { lappend problems "temporary files in the cache: $temporary" }
    return $problems
}

# THREADS

# Starts one ngspice in each folder as the runner does and reads Threads: from
# /proc/PID/status every 10 ms while the runs last, counting only samples of a live
# ngspice. Returns {seconds {thread counts of each job} {exit status of each job}}.
proc sample_threads {folders deck_name} {
    set start [clock milliseconds]
    set channels {}
    foreach folder $folders {
        set channel [open |[list env -C $folder PDK=ihp-sg13g2 ngspice -b $deck_name 2>@1] r]
        fconfigure $channel -blocking 0 -translation binary
        set pids($channel) [lindex [pid $channel] 0]
        set samples($channel) {}
        lappend channels $channel
    }
    set running $channels
    while {[llength $running]} {
        foreach channel $running {
            if {![catch {open /proc/$pids($channel)/status r} status_channel]} {
                set status [read $status_channel]
                close $status_channel
                if {[regexp -line {^Name:\s+ngspice$} $status] && ![regexp -line {^State:\s+Z} $status]
                        && [regexp -line {^Threads:\s+(\d+)} $status -> threads]} {
                    lappend samples($channel) $threads
                }
            }
            read $channel
            if {[eof $channel]} {
                fconfigure $channel -blocking 1
                set statuses($channel) [catch {close $channel}]
                set running [lsearch -all -inline -exact -not $running $channel]
            }
        }
        after 10
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    return [list $seconds [lmap channel $channels {set samples($channel)}] \
        [lmap channel $channels {set statuses($channel)}]]
}

# Two folders for two concurrent jobs of one deck; pinned folders get the runner's
# .spiceinit, unpinned ones the same text without the num_threads line
proc thread_folders {name grid pinned} {
    set job [contributor_job $::off_nmos $grid]
    set folders {}
    foreach worker {0 1} {
        set folder [file join $::runner_build threads $name$worker]
        ::pisco::ngspice::prepare_folder $folder
        if {!$pinned} {
            set path [file join $folder .spiceinit]
            set lines [split [read_text $path] \n]
            set kept [lsearch -all -inline -not -regexp $lines {^\s*set\s+num_threads\s*=}]
            if {[llength $kept] != [llength $lines] - 1} { error "$path has no single num_threads line" }
            ::pisco::ngspice::write_atomic $path [join $kept \n]
        }
        ::pisco::ngspice::write_atomic [file join $folder threads.sp] [dict get $job text]
        lappend folders $folder
    }
    return $folders
}

proc thread_problems {samples statuses pinned} {
    set problems {}
    foreach job_samples $samples status $statuses {
        if {$status} { lappend problems "ngspice exited with an error" }
        if {[llength $job_samples] < 10} { lappend problems "only [llength $job_samples] samples" }
        set counts [lsort -integer -unique $job_samples]
        if {$pinned && $counts ne {1}} { lappend problems "thread counts seen: $counts" }
        if {!$pinned && (![llength $counts] || [lindex $counts end] <= 1)} {
            lappend problems "no sample above one thread: $counts"
        }
    }
    return $problems
}

# A deck with 166 temperatures for sampling; one with 12 for the unpinned runs, which
# slow down many times on 2 cores
set long_grid [make_grid {0.95 1.75 0.05} {-40 125 1}]
set short_grid [make_grid {0.95 1.75 0.05} {-40 125 15}]

test runner-one-thread {two concurrent runs in the runner's folders keep one thread each} -setup {
    use_build threads
} -body {
    lassign [sample_threads [thread_folders long $long_grid 1] threads.sp] seconds samples statuses
    puts "  two concurrent jobs of 166 temperatures with num_threads=1: $seconds s wall"
    thread_problems $samples $statuses 1
} -result {}

test runner-threads-unpinned-seen {without num_threads the same probe sees more than one thread} -setup {
    use_build threads
} -body {
    lassign [sample_threads [thread_folders pinned $short_grid 1] threads.sp] pinned_seconds pinned_samples pinned_statuses
    lassign [sample_threads [thread_folders unpinned $short_grid 0] threads.sp] seconds samples statuses
    puts "  two concurrent jobs of 12 temperatures: $pinned_seconds s wall with num_threads=1, $seconds s without"
    concat [thread_problems $pinned_samples $pinned_statuses 1] [thread_problems $samples $statuses 0]
} -result {}

# MODEL KEY

# A copy of the kit's .spiceinit, OSDI files and model folder, with the osdi lines
# pointing at the copied files
proc copy_kit {} {
    set base [file join $::runner_build key]
    file delete -force $base
    file mkdir $base
    set ngspice [file dirname $::kit_spiceinit]
    file copy [file join $ngspice osdi] [file join $base osdi]
    file copy [file join $ngspice models] [file join $base models]
    set count 0
    set lines {}
    foreach line [split [read_text $::kit_spiceinit] \n] {
        if {[regexp {^(\s*osdi\s+)'?[^'\s]*/osdi/([^'/\s]+)'?(.*)$} $line -> head name tail]} {
            set line "$head'[file join $base osdi $name]'$tail"
            incr count
        }
        lappend lines $line
    }
    if {$count != 4} { error "expected 4 osdi lines in $::kit_spiceinit, found $count" }
    ::pisco::ngspice::write_atomic [file join $base .spiceinit] [join $lines \n]
    ::pisco::ngspice::setup [file join $base .spiceinit] \
        [list [file join $base models] [lindex $::kit_sourcepath 1]] [file join $base build]
    return $base
}

proc fresh_key {} {
    array unset ::pisco::ngspice::keys
    return [::pisco::ngspice::model_key {cornerMOSlv.lib}]
}

# Replaces the byte at offset with its complement and returns the byte it held
proc flip_byte {path offset} {
    set channel [open $path r+b]
    seek $channel $offset
    set old [read $channel 1]
    binary scan $old cu value
    seek $channel $offset
    puts -nonewline $channel [binary format cu [expr {$value ^ 0xff}]]
    close $channel
    return $old
}

proc put_byte {path offset byte} {
    set channel [open $path r+b]
    seek $channel $offset
    puts -nonewline $channel $byte
    close $channel
}

test runner-key-covers-copies {the copied kit's key reads the copied OSDI and model files} -body {
    set base [copy_kit]
    set problems {}
    set osdi [::pisco::ngspice::osdi_files]
    if {[llength $osdi] != 4} { lappend problems "osdi files: $osdi" }
    foreach path $osdi {
        if {![string match [file join $base osdi]/* $path] || ![file isfile $path]} {
            lappend problems "osdi file $path is not a copy"
        }
    }
    set models [::pisco::ngspice::model_files {cornerMOSlv.lib}]
    foreach path $models {
        if {![string match [file join $base models]/* $path]} { lappend problems "model file $path is not a copy" }
    }
    if {[file join $base models sg13g2_moslv_parm.lib] ni $models} { lappend problems "parm file not reached: $models" }
    set problems
} -result {}

test runner-key-unchanged {the key is the same when nothing changed} -body {
    copy_kit
    set first [fresh_key]
    set second [fresh_key]
    list [string length $first] [expr {$first eq $second}]
} -result {64 1}

test runner-key-osdi-byte {one changed byte of psp103.osdi changes the key; restoring it restores the key} -body {
    set base [copy_kit]
    set path [file join $base osdi psp103.osdi]
    set first [fresh_key]
    set old [flip_byte $path 4096]
    set changed [fresh_key]
    put_byte $path 4096 $old
    set restored [fresh_key]
    list [expr {$changed ne $first}] [expr {$restored eq $first}]
} -result {1 1}

test runner-key-model-byte {one changed byte of a model file changes the key; restoring it restores the key} -body {
    set base [copy_kit]
    set path [file join $base models sg13g2_moslv_parm.lib]
    set first [fresh_key]
    set old [flip_byte $path 1000]
    set changed [fresh_key]
    put_byte $path 1000 $old
    set restored [fresh_key]
    list [expr {$changed ne $first}] [expr {$restored eq $first}]
} -result {1 1}

test runner-key-spiceinit {a changed .spiceinit line changes the key} -body {
    set base [copy_kit]
    set path [file join $base .spiceinit]
    set first [fresh_key]
    set text [read_text $path]
    ::pisco::ngspice::write_atomic $path [string map {{*option tnom=28} {option tnom=28}} $text]
    if {[read_text $path] eq $text} { error "the .spiceinit edit changed nothing" }
    set changed [fresh_key]
    ::pisco::ngspice::write_atomic $path $text
    set restored [fresh_key]
    list [expr {$changed ne $first}] [expr {$restored eq $first}]
} -result {1 1}

# FAILURE RULES

test runner-fail-unknown-model {a deck with an unknown model fails, kept under build/failed, not cached} -body {
    set build [use_build fail-model]
    set job [contributor_job $off_nmos $two_temperatures {sg13_lv_nmos sg13_lv_nokit}]
    failed_run_problems $build $job {exited with an error|printed}
} -result {}

test runner-fail-measure-outside {a measure at= outside the sweep fails the run} -body {
    set build [use_build fail-measure]
    set job [contributor_job $off_nmos $two_temperatures \
        [list "  destroy all" "  meas dc outside find i(vtop1) at=2.5\n  destroy all"]]
    failed_run_problems $build $job {ngspice printed}
} -result {}

test runner-fail-parser {a parser that raises an error fails the run} -body {
    set build [use_build fail-parser]
    set job [contributor_job $off_nmos $two_temperatures]
    dict set job parser [list apply {{output} { error "parser refused the output" }}]
    failed_run_problems $build $job {parser refused the output}
} -result {}

# CACHE

test runner-cache-write {a good run is cached under the SHA-256 of its deck, with no temporary file left} -body {
    set build [use_build cache]
    set job [contributor_job $off_nmos $two_temperatures]
    set table [run_one $job]
    set path [file join $build cache [::sha2::sha256 -hex [dict get $job text]].meas]
    set problems {}
    if {![file isfile $path]} {
        lappend problems "no cache file $path"
    } elseif {[{*}[dict get $job parser] [read_text $path]] ne $table} {
        lappend problems "the cached output does not parse to the run's table"
    }
    set temporary [glob -nocomplain -directory [file join $build cache] *.tmp]
    if {[llength $temporary]} { lappend problems "temporary files: $temporary" }
    set problems
} -result {}

proc child_run {build job grid terminals} {
    set deck [file join $build child.sp]
    ::pisco::ngspice::write_atomic $deck [dict get $job text]
    set script [file join $::tests_dir cases runner read_cache.tcl]
    set status [catch {exec [info nameofexecutable] $script [file join $::tests_dir .. lib] \
        $::kit_spiceinit $::kit_sourcepath $build $deck [dict get $grid temp] [dict get $grid vdd] $terminals} output]
    return [list $status $output]
}

test runner-cache-read-without-ngspice {a second run reads the cached output in a process that cannot start ngspice} -body {
    set build [use_build cache]
    set job [contributor_job $off_nmos $two_temperatures]
    set table [run_one $job]
    set path [::pisco::ngspice::cache_path [::pisco::ngspice::hash [dict get $job text]]]
    file stat $path before
    lassign [child_run $build $job $two_temperatures [::pisco::tables::terminal_names $off_nmos]] status output
    file stat $path after
    set problems {}
    if {$status} { lappend problems "the child failed: $output" }
    if {$output ne $table} { lappend problems "the child read a different table" }
    if {$before(ino) != $after(ino) || $before(mtime) != $after(mtime)} { lappend problems "the cache file was rewritten" }
    set problems
} -result {}

test runner-cache-child-cannot-run {the same child process fails on a deck that is not cached} -body {
    set build [use_build cache]
    set job [contributor_job $off_nmos $two_temperatures [list "* pisco contributor deck" "* pisco contributor deck, not cached"]]
    lassign [child_run $build $job $two_temperatures [::pisco::tables::terminal_names $off_nmos]] status output
    list $status [regexp {^failed: 1 ngspice run\(s\) failed} $output] \
        [file exists [::pisco::ngspice::cache_path [::pisco::ngspice::hash [dict get $job text]]]]
} -result {1 1 0}

test runner-fail-not-started {a run whose ngspice cannot start names a deck and log kept under build/failed} -body {
    set build [use_build cache]
    set job [contributor_job $off_nmos $two_temperatures [list "* pisco contributor deck" "* pisco contributor deck, not started"]]
    lassign [child_run $build $job $two_temperatures [::pisco::tables::terminal_names $off_nmos]] status output
    set problems {}
    if {!$status} { lappend problems "the child did not fail" }
    if {![regexp {deck (\S+), log (\S+):} $output -> deck log]} {
        lappend problems "the error names no deck and log: [lindex [split $output \n] 0]"
    } else {
        set failed [file normalize [file join $build failed]]
        foreach path [list $deck $log] {
            if {[file dirname $path] ne $failed || ![file isfile $path]} { lappend problems "$path is not kept in $failed" }
        }
    }
    set problems
} -result {}

# CONTRIBUTOR DECK AT TWO TEMPERATURES

proc two_temperature_output {} {
    use_build parse
    set job [contributor_job $::off_nmos $::two_temperatures]
    run_one $job
    return [read_text [::pisco::ngspice::cache_path [::pisco::ngspice::hash [dict get $job text]]]]
}

proc parse_two {output} {
    return [::pisco::tables::parse [dict get $::two_temperatures temp] [dict get $::two_temperatures vdd] \
        [::pisco::tables::terminal_names $::off_nmos] $output]
}

# The output split before the header of the block at 85 C
proc split_at_second_block {output} {
    set index [string first "Doing analysis at TEMP = 85.000000" $output]
    if {$index < 0} { error "no block at 85 C in the output" }
    return [list [string range $output 0 [expr {$index - 1}]] [string range $output $index end]]
}

test runner-two-temperatures {a deck at two temperatures gives two rows of 17 currents per terminal} -body {
    use_build parse
    set job [contributor_job $off_nmos $two_temperatures]
    set table [run_one $job]
    set shape {}
    dict for {terminal rows} $table {
        lappend shape $terminal [llength $rows] [lsort -unique [lmap row $rows {llength $row}]]
    }
    set shape
} -result {bottom1 2 17 bulk0 2 17 gate1 2 17 top1 2 17}

test runner-two-temperatures-rows {the rows of the two-temperature deck are those of 25 C and 85 C in the full grid} -body {
    use_build physics
    set full [run_one [contributor_job $off_nmos $default_grid]]
    use_build parse
    set two [run_one [contributor_job $off_nmos $two_temperatures]]
    set temps [dict get $default_grid temp]
    set problems {}
    dict for {terminal rows} $two {
        foreach row $rows temp {25 85} {
            set other [lindex [dict get $full $terminal] [lsearch -exact $temps $temp]]
            if {$row ne $other} { lappend problems "$terminal at $temp C: $row against $other" }
        }
    }
    set problems
} -result {}

test runner-parse-real-output {the unedited two-temperature output parses} -body {
    set table [parse_two [two_temperature_output]]
    dict size $table
} -result 4

test runner-parse-third-block {a third block at the last temperature, as a stray .dc card would print, fails} -body {
    set output [two_temperature_output]
    parse_two "$output\nDoing analysis at TEMP = 85.000000 and TNOM = 27.000000\n"
} -returnCodes error -result {output has two blocks at 85.000000 C}

test runner-parse-third-block-default-temperature {a third block at the default 27 C fails} -body {
    set output [two_temperature_output]
    parse_two "$output\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
} -returnCodes error -result {output has a block at 27.000000 C that the deck did not ask for}

test runner-parse-unasked-temperature {a block at a temperature that was not asked for fails} -body {
    lassign [split_at_second_block [two_temperature_output]] head tail
    parse_two $head[string map {{TEMP = 85.000000} {TEMP = 27.000000}} $tail]
} -returnCodes error -result {output has a block at 27.000000 C that the deck did not ask for}

test runner-parse-missing-measure {a measure missing from one block fails} -body {
    lassign [split_at_second_block [two_temperature_output]] head tail
    if {[regsub -line {^top1_3\s+=.*\n} $tail {} tail] != 1} { error "no top1_3 line at 85 C" }
    parse_two $head$tail
} -returnCodes error -result {measure top1_3 missing at 85 C}

test runner-parse-garbled-number {a garbled number fails} -body {
    lassign [split_at_second_block [two_temperature_output]] head tail
    if {[regsub -line {^(top1_3\s+=\s+)\S+} $tail {\1-6.01l718e-10} tail] != 1} { error "no top1_3 line at 85 C" }
    parse_two $head$tail
} -returnCodes error -result {measure top1_3 has no number: '-6.01l718e-10'}

test runner-parse-cut-in-block {output cut off in the middle of a line of the second block fails} -body {
    lassign [split_at_second_block [two_temperature_output]] head tail
    set index [string first gate1_0 $tail]
    if {$index < 0} { error "no gate1_0 line at 85 C" }
    parse_two $head[string range $tail 0 [expr {$index + 3}]]
} -returnCodes error -result {measure gate1_0 missing at 85 C}

test runner-parse-cut-in-number {output cut off inside the last number fails} -body {
    set output [two_temperature_output]
    set found [regexp -all -indices -inline -line {^top1_16\s+=\s+(\S+)$} $output]
    if {[llength $found] != 4} { error "expected two top1_16 lines, found [expr {[llength $found] / 2}]" }
    set number [lindex $found end]
    # the first four characters of the number are kept and nothing after them
    set cut [string range $output 0 [expr {[lindex $number 0] + 3}]]
    if {[catch {parse_two $cut} table]} {
        set outcome failed
    } else {
        set outcome "parsed output ending '[string range $cut end-30 end]': top1 at 85 C, 1.75 V reads [lindex [dict get $table top1] 1 16] A"
    }
} -result failed

test runner-parse-empty {empty output fails} -body {
    parse_two ""
} -returnCodes error -result {output has 0 temperature blocks, the deck asked for 2}

test runner-stray-dc-card {a stray .dc card outside .control never changes the table: the run fails or gives the clean table} -body {
    use_build stray
    set clean [run_one [contributor_job $off_nmos $two_temperatures]]
    set job [contributor_job $off_nmos $two_temperatures [list ".control\n" ".dc vsup 0.95 1.75 0.05\n.control\n"]]
    if {[catch {run_one $job} result]} {
        puts "  stray .dc card: the run failed: [string range $result 0 200]"
        set outcome failed
    } elseif {$result eq $clean} {
        puts "  stray .dc card: the run passed with the table of the clean deck"
        set outcome same
    } else {
        set outcome "a different table"
    }
    expr {$outcome in {failed same}}
} -result 1

# GMIN AND ABSTOL

# Measures of an ngspice log by block temperature, whatever failed: {temp {name value ...} ...}
proc log_measures {path} {
    set blocks {}
    set temp ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^Doing analysis at TEMP = (\S+)} $line -> value]} {
            set temp [format %.10g $value]
            dict set blocks $temp {}
        } elseif {$temp ne "" && [regexp {^(\S+)\s+=\s+(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set blocks $temp $name $value
        }
    }
    return $blocks
}

# For a failed variant run: how many measures its kept log lacks, and the largest
# difference from the base table where the log has a number
proc failed_variant_figures {message grid base} {
    if {![regexp {log (\S+):} $message -> log]} { return "no log named" }
    set blocks [log_measures $log]
    set missing 0
    set rows {}
    dict for {terminal table} $base {
        foreach row $table temp [dict get $grid temp] {
            set k 0
            foreach a $row vdd [dict get $grid vdd] {
                if {[dict exists $blocks $temp ${terminal}_$k]} {
                    set b [dict get $blocks $temp ${terminal}_$k]
                    lappend rows [list [expr {abs($b - $a) / abs($a)}] $terminal $temp $vdd $a $b]
                } else {
                    incr missing
                }
                incr k
            }
        }
    }
    set text "the kept log lacks $missing of [expr {$missing + [llength $rows]}] measures"
    if {[llength $rows]} {
        lassign [lindex [lsort -real -decreasing -index 0 $rows] 0] difference terminal temp vdd a b
        append text [format "; where it has them, the largest difference is %.3g%% at %s, %s C, %s V (%.6g A against %.6g A)" \
            [expr {100 * $difference}] $terminal $temp $vdd $a $b]
    }
    return $text
}

proc sensitivity_problems {contributor grid option limit} {
    use_build physics
    set base [run_one [contributor_job $contributor $grid]]
    if {[catch {run_one [contributor_job $contributor $grid [list $::tight_option $option]]} variant]} {
        return [list "the run with $option failed: $variant" [failed_variant_figures $variant $grid $base]]
    }
    set worst [lindex [table_differences $grid $base $variant] 0]
    lassign $worst difference terminal temp vdd a b
    puts [format "  %s: largest difference %.3g%% at %s, %s C, %s V (%.6g A against %.6g A)" \
        $option [expr {100 * $difference}] $terminal $temp $vdd $a $b]
    if {$difference > $limit} { return [list "$option: $worst"] }
    return {}
}

test runner-gmin-stack {the nor4_2 PMOS stack gives the same currents with gmin 1e-12, 1e-15 and 1e-18 within 0.1%} -body {
    concat [sensitivity_problems $pmos_stack $few_points {.option gmin=1e-12 abstol=1e-15} 1e-3] \
        [sensitivity_problems $pmos_stack $few_points {.option gmin=1e-18 abstol=1e-15} 1e-3]
} -result {}

test runner-abstol-stack {the nor4_2 PMOS stack gives the same currents with abstol 1e-15 and 1e-17 within 0.1%} -body {
    sensitivity_problems $pmos_stack $few_points {.option gmin=1e-15 abstol=1e-17} 1e-3
} -result {}

test runner-abstol-stack-one-decade {the nor4_2 PMOS stack gives the same currents with abstol 1e-15 and 1e-16 within 0.1%} -body {
    sensitivity_problems $pmos_stack $few_points {.option gmin=1e-15 abstol=1e-16} 1e-3
} -result {}

test runner-abstol-default-differs {the default abstol gives another bulk current for the off NMOS at -40 C and 1.70 V} -body {
    use_build physics
    set tight [run_one [contributor_job $off_nmos $default_grid]]
    set loose [run_one [contributor_job $off_nmos $default_grid [list $tight_option {.option gmin=1e-15}]]]
    set row [lsearch -exact [dict get $default_grid temp] -40]
    set column [lsearch -exact [dict get $default_grid vdd] 1.7]
    if {$row < 0 || $column < 0} { error "-40 C or 1.70 V is not on the default grid" }
    set a [lindex [dict get $tight bulk0] $row $column]
    set b [lindex [dict get $loose bulk0] $row $column]
    puts [format "  bulk current at -40 C, 1.70 V: %.4g pA with abstol 1e-15, %.4g pA with the default" \
        [expr {-$a * 1e12}] [expr {-$b * 1e12}]]
    set worst [lindex [table_differences $default_grid $tight $loose] 0]
    puts [format "  largest difference over the grid: %.3g%% at %s, %s C, %s V" \
        [expr {100 * [lindex $worst 0]}] {*}[lrange $worst 1 3]]
    expr {abs($b - $a) / abs($a) > 1e-3}
} -result 1

cleanupTests
