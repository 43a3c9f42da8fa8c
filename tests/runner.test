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
# The default sweep at three temperatures; the sensitivity cases compare three of its voltages
set few_points [dict create vdd [dict get $default_grid vdd] vdd_step 0.05 temp {-40 25 125} temp_step 5]
set compared_volts {0.95 1.35 1.75}

# Points the runner at build/test/runner/NAME
proc use_build {name} {
    set folder [file join $::runner_build $name]
    ::pisco::ngspice::setup $::kit_spiceinit $::kit_sourcepath $folder
    return $folder
}

# The same with the folder emptied first
proc fresh_build {name} {
    file delete -force [file join $::runner_build $name]
    return [use_build $name]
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

# The same deck under another title, so that it hashes apart
proc titled_job {contributor grid title} {
    return [contributor_job $contributor $grid [list "* pisco contributor deck" "* pisco contributor deck, $title"]]
}

proc run_one {job} {
    return [lindex [::pisco::ngspice::run [list $job] 1 runner] 0]
}

proc job_hash {job} {
    return [::pisco::ngspice::hash [dict get $job text]]
}

# Text written to stderr while the script runs, kept from the terminal
namespace eval ::capture { variable text "" }
proc ::capture::transform {command channel args} {
    switch -- $command {
        initialize { return {initialize finalize write} }
        write { append ::capture::text [lindex $args 0] }
    }
    return ""
}
proc capture_stderr {script} {
    set ::capture::text ""
    chan push stderr ::capture::transform
    set status [catch {uplevel 1 $script} result options]
    chan pop stderr
    if {$status} { return -options $options $result }
    return $::capture::text
}

# Runs a deck as the runner does, but outside it: {exit status, stdout, stderr}
proc direct_run {text} {
    set folder [file join $::runner_build direct]
    ::pisco::ngspice::prepare_folder $folder
    ::pisco::ngspice::write_atomic [file join $folder direct.sp] $text
    set status [catch {exec env -C $folder PDK=ihp-sg13g2 ngspice -b direct.sp \
        > [file join $folder direct.out] 2> [file join $folder direct.err]}]
    return [list $status [read_text [file join $folder direct.out]] [read_text [file join $folder direct.err]]]
}

# Relative differences between the currents of two tables of one contributor at the
# given voltages, worst first as {difference terminal temp vdd first second}
proc table_differences {grid volts first second} {
    set rows {}
    dict for {terminal table} [dict get $first currents] {
        foreach row $table other [dict get $second currents $terminal] temp [dict get $grid temp] {
            foreach a $row b $other vdd [dict get $grid vdd] {
                if {$vdd ni $volts} continue
                set difference [expr {abs($b - $a) / abs($a)}]
                lappend rows [list $difference $terminal $temp $vdd $a $b]
            }
        }
    }
    return [lsort -real -decreasing -index 0 $rows]
}

# Problems with how one job that must fail was failed: the run must raise an error naming
# the deck, stdout and stderr kept under build/failed, with no cache entry and no temporary file
proc failed_run_problems {build job pattern} {
    set deck_hash [job_hash $job]
    if {![catch {run_one $job} message]} { return [list "the run did not fail"] }
    set problems {}
    if {![regexp $pattern $message]} { lappend problems "the error does not say '$pattern': $message" }
    if {![regexp {deck (\S+), stdout (\S+), stderr (\S+):} $message -> deck out err]} {
        return [lappend problems "the error names no deck, stdout and stderr: $message"]
    }
    set failed [file normalize [file join $build failed]]
    foreach path [list $deck $out $err] {
        if {[file dirname $path] ne $failed} { lappend problems "$path is not in $failed" }
        if {![file isfile $path]} { lappend problems "$path does not exist" }
    }
    if {[file isfile $deck] && [read_text $deck] ne [dict get $job text]} {
        lappend problems "the kept deck is not the deck that was run"
    }
    if {[file isfile $out] && [file size $out] == 0} { lappend problems "the kept stdout is empty" }
    if {[file exists [file join $build cache $deck_hash.meas]]} { lappend problems "the result was cached" }
    set temporary [glob -nocomplain -directory [file join $build cache] *.tmp]
    if {[llength $temporary]} { lappend problems "temporary files in the cache: $temporary" }
    set left [glob -nocomplain -directory [file join $build run] */$deck_hash.*]
    if {[llength $left]} { lappend problems "files left in the run folder: $left" }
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

test runner-fail-unknown-model {a deck with an unknown model fails, kept under build/failed with its error stream, not cached} -body {
    set build [use_build fail-model]
    set job [contributor_job $off_nmos $two_temperatures {sg13_lv_nmos sg13_lv_nokit}]
    set problems [failed_run_problems $build $job {exited with an error}]
    set err [file join $build failed [job_hash $job].err]
    if {![file isfile $err] || ![string match "*Error: unknown subckt*" [read_text $err]]} {
        lappend problems "the kept stderr does not hold ngspice's error"
    }
    set problems
} -result {}

test runner-fail-measure-outside {an error on stderr fails the run though ngspice exits with 0} -body {
    set build [use_build fail-measure]
    set job [contributor_job $off_nmos $two_temperatures \
        [list "  destroy all" "  meas dc outside find i(vtop1) at=2.5\n  destroy all"]]
    lassign [direct_run [dict get $job text]] status
    concat $status [failed_run_problems $build $job {ngspice printed on stderr: Error: measure\s+outside}]
} -result 0

test runner-fail-parser {a parser that raises an error fails the run} -body {
    set build [use_build fail-parser]
    set job [contributor_job $off_nmos $two_temperatures]
    dict set job parser [list apply {{output} { error "parser refused the output" }}]
    failed_run_problems $build $job {parser refused the output}
} -result {}

test runner-fail-not-a-dict {a parser result that is no dict fails the run, so that no entry is written that cannot be read} -body {
    set build [use_build fail-parser]
    set job [titled_job $off_nmos $two_temperatures "odd result"]
    dict set job parser [list apply {{output} { return {one two three} }}]
    failed_run_problems $build $job {the parser returned no dict}
} -result {}

# STDERR

test runner-stderr-rule-notes {notes and blank lines on stderr are no fault} -body {
    ::pisco::ngspice::error_stream_fault "Note: Starting dynamic gmin stepping\n\nNote: Dynamic gmin stepping completed\n"
} -result {}

test runner-stderr-rule-warning {a warning among notes on stderr is a fault} -body {
    ::pisco::ngspice::error_stream_fault "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
} -result {Warning: Dynamic gmin stepping failed}

test runner-stderr-rule-error {an error on stderr is a fault, and so is any other line} -body {
    list [::pisco::ngspice::error_stream_fault "\nError: measure  top1_3  find(AT) : out of interval\n"] \
        [::pisco::ngspice::error_stream_fault "doAnalyses: DC:  Timestep too small\n"]
} -result {{Error: measure  top1_3  find(AT) : out of interval} {doAnalyses: DC:  Timestep too small}}

# Every state of sg13g2_nor4_2 at three points at 150 C and two at -55 C, where one operating
# point needs dynamic gmin stepping and ngspice notes it on stderr
proc nor4_iddq_job {} {
    set kit [::pisco::kit]
    set cell sg13g2_nor4_2
    set vectors {}
    for {set state 0} {$state < 16} {incr state} { lappend vectors [split [format %04b $state] {}] }
    set points {{1.2 150} {1.75 150} {0.95 150} {1.8 -55} {0.9 -55}}
    set key [::pisco::ngspice::model_key {cornerMOSlv.lib sg13g2_stdcell.spice}]
    set text [::pisco::iddq::deck $cell [::pisco::iddq::ports [dict get $kit spice] $cell] {A B C D} $vectors tt $points $key]
    return [dict create text $text parser [list ::pisco::iddq::parse {A B C D} $points 16]]
}

# Where a note lands in a stream that joins stderr to stdout depends on when ngspice flushes
# its output, so the parser is handed the text to check that no note reaches it
test runner-stderr-notes-apart {an IDDQ run whose stderr holds gmin stepping notes parses from a stdout without them} -body {
    fresh_build stderr
    set job [nor4_iddq_job]
    lassign [direct_run [dict get $job text]] status out err
    set problems {}
    if {$status} { lappend problems "the direct run failed" }
    if {![string match "*Note: Starting dynamic gmin stepping*" $err]} { lappend problems "no gmin stepping note on stderr: $err" }
    dict set job parser [list apply {{parser output} {
        if {[string match "*gmin stepping*" $output]} { error "a note of stderr reached the parser" }
        {*}$parser $output
    }} [dict get $job parser]]
    if {[catch {run_one $job} result]} {
        lappend problems "the run failed: $result"
    } elseif {[dict size $result] != 80} {
        lappend problems "[dict size $result] blocks"
    }
    set problems
} -result {}

# CACHE

test runner-cache-write {a good run is cached under the SHA-256 of its deck as its parsed result, with no temporary file left} -body {
    set build [fresh_build cache]
    set job [contributor_job $off_nmos $two_temperatures]
    set table [run_one $job]
    set deck_hash [::sha2::sha256 -hex [dict get $job text]]
    set path [file join $build cache $deck_hash.meas]
    set problems {}
    if {![file isfile $path]} {
        lappend problems "no cache file $path"
    } else {
        set lines [split [read_text $path] \n]
        set body [join [lrange $lines 3 end] \n]
        if {[lindex $lines 0] ne "pisco cache 1"} { lappend problems "format line [lindex $lines 0]" }
        if {[lindex $lines 1] ne "deck $deck_hash"} { lappend problems "deck line [lindex $lines 1]" }
        if {[lindex $lines 2] ne "sha256 [::sha2::sha256 -hex $body]"} { lappend problems "digest line [lindex $lines 2]" }
        if {$body ne "$table\n"} { lappend problems "the body is not the run's table" }
        if {[string first "Doing analysis" $body] >= 0} { lappend problems "the entry holds raw output" }
    }
    set temporary [glob -nocomplain -directory [file join $build cache] *.tmp]
    if {[llength $temporary]} { lappend problems "temporary files: $temporary" }
    set problems
} -result {}

test runner-cache-identical {the same deck run twice from an empty cache gives a byte-identical entry} -body {
    set job [contributor_job $off_nmos $two_temperatures]
    set entries {}
    foreach attempt {1 2} {
        set build [fresh_build identical]
        run_one $job
        lappend entries [::pisco::ngspice::read_file [::pisco::ngspice::cache_path [job_hash $job]]]
    }
    list [expr {[string length [lindex $entries 0]] > 1000}] [string equal {*}$entries]
} -result {1 1}

# Damages the entry of a cached run and runs it again. Returns the problems: the run must
# give the clean table, write a good entry, and keep the damaged one under failed/ beside a
# note that gives the reason.
proc repair_problems {damage reason} {
    set build [fresh_build repair]
    set job [contributor_job $::off_nmos $::two_temperatures]
    set clean [run_one $job]
    set deck_hash [job_hash $job]
    set path [::pisco::ngspice::cache_path $deck_hash]
    set damaged [apply $damage [::pisco::ngspice::read_file $path]]
    ::pisco::ngspice::write_atomic $path $damaged
    set log [capture_stderr { set again [run_one $job] }]
    set problems {}
    if {$again ne $clean} { lappend problems "the run gave another table" }
    if {[catch {::pisco::ngspice::read_entry $path $deck_hash} result] || $result ne $clean} {
        lappend problems "the entry was not written again: $result"
    }
    set kept [file join $build failed $deck_hash]
    if {![file isfile $kept.meas] || [::pisco::ngspice::read_file $kept.meas] ne $damaged} {
        lappend problems "the damaged entry is not kept as $kept.meas"
    }
    if {![file isfile $kept.note] || ![string match "*$reason*" [read_text $kept.note]]} {
        lappend problems "the note does not say '$reason'"
    }
    if {![string match "runner: cache entry $path was bad ($reason*" $log]} { lappend problems "stderr: $log" }
    return $problems
}

# The entry of another deck, run in the same build folder
proc other_entry {} {
    set job [titled_job $::off_nmos $::two_temperatures "another deck"]
    run_one $job
    return [::pisco::ngspice::read_file [::pisco::ngspice::cache_path [job_hash $job]]]
}

test runner-fail-twice-kept "a deck that fails twice keeps both failures under build/failed" -body {
    set build [use_build fail-twice]
    set job [contributor_job $off_nmos $two_temperatures {sg13_lv_nmos sg13_lv_nokit}]
    set deck_hash [job_hash $job]
    catch {run_one $job}
    catch {run_one $job} message
    set kept [lsort [glob -nocomplain -tails -directory [file join $build failed] $deck_hash*]]
    list [string match "*[file join $build failed $deck_hash-1].sp*" $message] \
        [lmap name $kept {string map [list $deck_hash HASH] $name}]
} -result {1 {HASH-1.err HASH-1.out HASH-1.sp HASH.err HASH.out HASH.sp}}

test runner-cache-repair-copied {another deck's entry copied over the file is moved aside and the deck runs again} -body {
    repair_problems {{text} { other_entry }} "entry holds deck"
} -result {}

test runner-cache-repair-edited {an entry with one value edited is moved aside and the deck runs again} -body {
    repair_problems {{text} {
        if {![regexp -indices {e-1[0-9]} $text where]} { error "no current in the entry" }
        string replace $text [lindex $where 0] [lindex $where 0] E
    }} "body does not match its SHA-256"
} -result {}

test runner-cache-repair-truncated {a truncated entry is moved aside and the deck runs again} -body {
    repair_problems {{text} { string range $text 0 [expr {[string length $text] / 2}] }} "body does not match its SHA-256"
} -result {}

test runner-cache-repair-empty {an empty entry is moved aside and the deck runs again} -body {
    repair_problems {{text} { return "" }} "entry is empty"
} -result {}

test runner-cache-repair-garbled {a garbled entry is moved aside and the deck runs again} -body {
    repair_problems {{text} { string map {deck dekc} $text }} "entry has no header"
} -result {}

test runner-cache-repair-not-a-dict {an entry whose body is no dict under a correct digest is moved aside} -body {
    repair_problems {{text} {
        set deck_line [lindex [split $text \n] 1]
        set body "\{unbalanced\n"
        return "pisco cache 1\n$deck_line\nsha256 [::pisco::ngspice::hash $body]\n$body"
    }} "body is not a well-formed dict"
} -result {}

test runner-char-leakage-repairs {char_leakage repairs a damaged entry of sg13g2_inv_1 and writes the same table again} -body {
    set build [fresh_build flow]
    define_kit ihp-sg13g2 -build $build
    define_grid -vdd {0.95 1.75 0.05} -temp {-40 125 5}
    define_cell sg13g2_inv_1
    capture_stderr { char_leakage -process tt -jobs 2 }
    set deck_hash [dict get [lindex [dict get [lindex [dict get [::pisco::cell_model sg13g2_inv_1] states] 0] contributors] 0] decks tt]
    set path [::pisco::ngspice::cache_path $deck_hash]
    set clean [::pisco::ngspice::read_file $path]
    ::pisco::ngspice::write_atomic $path [string range $clean 0 end-100]
    ::pisco::tables::forget
    set log [capture_stderr { char_leakage -process tt -jobs 2 }]
    set problems {}
    if {[::pisco::ngspice::read_file $path] ne $clean} { lappend problems "the entry differs from the clean one" }
    if {![file isfile [file join $build failed $deck_hash.note]]} { lappend problems "no note" }
    if {![string match "*char_leakage: cache entry $path was bad*" $log]} { lappend problems "stderr: $log" }
    test_kit
    set problems
} -result {}

# Runs one contributor job in a child process that cannot start ngspice; the result can only come
# from the cache. Returns {status stdout stderr}.
proc child_run {build job grid terminals} {
    set deck [file join $build child.sp]
    ::pisco::ngspice::write_atomic $deck [dict get $job text]
    set script [file join $::tests_dir cases runner read_cache.tcl]
    set errors [file join $build child.err]
    set status [catch {exec [info nameofexecutable] $script [file join $::tests_dir .. lib] \
        $::kit_spiceinit $::kit_sourcepath $build $deck [dict get $grid temp] [dict get $grid vdd] $terminals 2> $errors} output]
    return [list $status $output [read_text $errors]]
}

test runner-cache-read-without-ngspice {a second run reads the cached result in a process that cannot start ngspice} -body {
    set build [use_build cache]
    set job [contributor_job $off_nmos $two_temperatures]
    set table [run_one $job]
    set path [::pisco::ngspice::cache_path [job_hash $job]]
    file stat $path before
    lassign [child_run $build $job $two_temperatures [::pisco::tables::terminal_names $off_nmos]] status output errors
    file stat $path after
    set problems {}
    if {$status} { lappend problems "the child failed: $output" }
    if {$output ne $table} { lappend problems "the child read a different table" }
    if {$errors ne "runner: 1 of 1 decks done, 1 from the cache\n"} { lappend problems "stderr: $errors" }
    if {$before(ino) != $after(ino) || $before(mtime) != $after(mtime)} { lappend problems "the cache file was rewritten" }
    set problems
} -result {}

test runner-cache-child-cannot-run {the same child process fails on a deck that is not cached} -body {
    set build [use_build cache]
    set job [titled_job $off_nmos $two_temperatures "not cached"]
    lassign [child_run $build $job $two_temperatures [::pisco::tables::terminal_names $off_nmos]] status output
    list $status [regexp {^failed: 1 ngspice run\(s\) failed} $output] \
        [file exists [::pisco::ngspice::cache_path [job_hash $job]]]
} -result {1 1 0}

test runner-fail-not-started {a run whose ngspice cannot start names a deck, stdout and stderr kept under build/failed} -body {
    set build [use_build cache]
    set job [titled_job $off_nmos $two_temperatures "not started"]
    lassign [child_run $build $job $two_temperatures [::pisco::tables::terminal_names $off_nmos]] status output
    set problems {}
    if {!$status} { lappend problems "the child did not fail" }
    if {![regexp {deck (\S+), stdout (\S+), stderr (\S+): ngspice did not start} $output -> deck out err]} {
        lappend problems "the error names no deck, stdout and stderr: [lindex [split $output \n] 0]"
    } else {
        set failed [file normalize [file join $build failed]]
        foreach path [list $deck $out $err] {
            if {[file dirname $path] ne $failed || ![file isfile $path]} { lappend problems "$path is not kept in $failed" }
        }
    }
    set problems
} -result {}

# WORKERS AND PROGRESS

test runner-workers-refused {a worker count that is not a positive integer fails before any run} -body {
    set build [fresh_build workers]
    set job [titled_job $off_nmos $two_temperatures workers]
    set found {}
    foreach workers {0 -1 2.5 abc {} 0x2 { 2}} {
        catch {::pisco::ngspice::run [list $job] $workers char_leakage} message
        lappend found $message
    }
    lappend found [glob -nocomplain -tails -directory $build *]
} -result {{char_leakage: the worker count must be a positive integer, got '0'} {char_leakage: the worker count must be a positive integer, got '-1'} {char_leakage: the worker count must be a positive integer, got '2.5'} {char_leakage: the worker count must be a positive integer, got 'abc'} {char_leakage: the worker count must be a positive integer, got ''} {char_leakage: the worker count must be a positive integer, got '0x2'} {char_leakage: the worker count must be a positive integer, got ' 2'} {}}

test runner-workers-command {char_leakage -jobs 0 fails before any run} -body {
    set build [fresh_build workers]
    define_kit ihp-sg13g2 -build $build
    define_grid -vdd {0.95 1.75 0.05} -temp {-40 125 5}
    define_cell sg13g2_inv_1
    catch {char_leakage -process tt -jobs 0} message
    test_kit
    list [lindex [split $message \n] 0] [glob -nocomplain -tails -directory $build *]
} -result {{char_leakage: -jobs needs a positive integer up to 1024, got '0'} {}}

test runner-progress {twelve decks, three of them cached, give one line for each tenth done and a last line} -body {
    fresh_build progress
    set jobs {}
    for {set index 1} {$index <= 12} {incr index} {
        lappend jobs [titled_job $off_nmos $two_temperatures "progress $index"]
    }
    capture_stderr { ::pisco::ngspice::run [lrange $jobs 0 2] 2 char_leakage }
    split [string trimright [capture_stderr { ::pisco::ngspice::run $jobs 2 char_leakage }] \n] \n
} -result {{char_leakage: 3 of 12 decks done, 3 from the cache} {char_leakage: 4 of 12 decks done, 3 from the cache} {char_leakage: 5 of 12 decks done, 3 from the cache} {char_leakage: 6 of 12 decks done, 3 from the cache} {char_leakage: 8 of 12 decks done, 3 from the cache} {char_leakage: 9 of 12 decks done, 3 from the cache} {char_leakage: 10 of 12 decks done, 3 from the cache} {char_leakage: 11 of 12 decks done, 3 from the cache} {char_leakage: 12 of 12 decks done, 3 from the cache}}

test runner-progress-cached {the same twelve decks from the cache give the last line only} -body {
    use_build progress
    set jobs {}
    for {set index 1} {$index <= 12} {incr index} {
        lappend jobs [titled_job $off_nmos $two_temperatures "progress $index"]
    }
    capture_stderr { ::pisco::ngspice::run $jobs 2 char_leakage }
} -result "char_leakage: 12 of 12 decks done, 12 from the cache\n"

test runner-progress-failed {a failed deck is counted as done and as failed} -body {
    fresh_build progress-failed
    set job [contributor_job $off_nmos $two_temperatures]
    dict set job parser [list apply {{output} { error "parser refused the output" }}]
    capture_stderr { catch {::pisco::ngspice::run [list $job] 1 char_leakage} }
} -result "char_leakage: 1 of 1 decks done, 0 from the cache, 1 failed\n"

# FOLDERS

test runner-setup-no-folder {setup makes no folder} -body {
    set build [file join $runner_build untouched]
    file delete -force $build
    use_build untouched
    file exists $build
} -result 0

test runner-folders-on-write {a good run makes the cache and run folders and no failed folder} -body {
    set build [fresh_build folders]
    run_one [contributor_job $off_nmos $two_temperatures]
    lsort [glob -nocomplain -tails -directory $build *]
} -result {cache run}

test runner-leakage-no-folder {bin/pisco leakage in an empty folder fails and leaves the folder empty} -body {
    set folder [file join $runner_build elsewhere]
    file delete -force $folder
    file mkdir $folder
    set status [catch {exec env -C $folder [info nameofexecutable] [file join $::tests_dir .. bin pisco] \
        leakage -cell sg13g2_nor4_2 -process tt -vdd 1.27 -temp 88.3} output]
    list $status $output [glob -nocomplain -tails -directory $folder *]
} -result {1 {pisco: leakage: no contributor model for cell sg13g2_nor4_2 (build/contrib/sg13g2_nor4_2.xml)} {}}

# CONTRIBUTOR DECK AT TWO TEMPERATURES

# Standard output of the two-temperature deck of the off NMOS, run once
proc two_temperature_output {} {
    if {![info exists ::two_temperature_stdout]} {
        lassign [direct_run [dict get [contributor_job $::off_nmos $::two_temperatures] text]] status ::two_temperature_stdout
        if {$status} { error "the two-temperature deck failed" }
    }
    return $::two_temperature_stdout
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

proc shape {table} {
    set shape {}
    dict for {terminal rows} [dict get $table currents] {
        lappend shape $terminal [llength $rows] [lsort -unique [lmap row $rows {llength $row}]]
    }
    return $shape
}

test runner-two-temperatures {a deck at two temperatures gives two rows of 17 currents per terminal} -body {
    use_build parse
    shape [run_one [contributor_job $off_nmos $two_temperatures]]
} -result {bottom1 2 17 bulk0 2 17 gate1 2 17 top1 2 17}

test runner-two-temperatures-rows {the rows of the two-temperature deck are those of 25 C and 85 C in the full grid} -body {
    use_build physics
    set full [run_one [contributor_job $off_nmos $default_grid]]
    use_build parse
    set two [run_one [contributor_job $off_nmos $two_temperatures]]
    set temps [dict get $default_grid temp]
    set problems {}
    dict for {terminal rows} [dict get $two currents] {
        foreach row $rows temp {25 85} {
            set other [lindex [dict get $full currents $terminal] [lsearch -exact $temps $temp]]
            if {$row ne $other} { lappend problems "$terminal at $temp C: $row against $other" }
        }
    }
    set problems
} -result {}

test runner-parse-real-output {the unedited two-temperature output parses, with the grid's axes} -body {
    set table [parse_two [two_temperature_output]]
    list [dict get $table vdd] [dict get $table temp] [dict size [dict get $table currents]]
} -result [list [dict get $two_temperatures vdd] {25 85} 4]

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

test runner-parse-missing-row {a row missing from one block fails} -body {
    lassign [split_at_second_block [two_temperature_output]] head tail
    if {[regsub -line {^3\t.*\n} $tail {} tail] != 1} { error "no row 3 at 85 C" }
    parse_two $head$tail
} -returnCodes error -result {the table at 85 C has row 4 where row 3 belongs}

test runner-parse-garbled-number {a garbled number fails} -body {
    lassign [split_at_second_block [two_temperature_output]] head tail
    if {[regsub -line {^(3\t\S+\t\S+\t)\S+} $tail {\1-6.01l718e-10} tail] != 1} { error "no row 3 at 85 C" }
    parse_two $head$tail
} -returnCodes error -result {the table at 85 C, row 3: '-6.01l718e-10' is not a number}

test runner-parse-cut-in-block {output cut off in the header of the second block fails} -body {
    lassign [split_at_second_block [two_temperature_output]] head tail
    set index [string first Index $tail]
    if {$index < 0} { error "no header at 85 C" }
    parse_two $head[string range $tail 0 [expr {$index + 3}]]
} -returnCodes error -result {the table at 85 C has rows for 0 of the 17 grid voltages}

test runner-parse-cut-in-number {output cut off inside the last number fails} -body {
    set output [two_temperature_output]
    set found [regexp -all -indices -inline -line {^16\t\S+\t\S+\t\S+\t\S+\t(\S+)\t$} $output]
    if {[llength $found] != 4} { error "expected two rows 16, found [expr {[llength $found] / 2}]" }
    set number [lindex $found end]
    # the first four characters of the number are kept and nothing after them
    set cut [string range $output 0 [expr {[lindex $number 0] + 3}]]
    if {[catch {parse_two $cut} table]} {
        set outcome failed
    } else {
        set outcome "parsed output ending '[string range $cut end-30 end]': top1 at 85 C, 1.75 V reads [lindex [dict get $table currents top1] 1 16] A"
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

# SWEEP POINTS

# Currents of a table at one temperature and voltage of its own axes
proc table_point {table terminal temp vdd} {
    set row [lsearch -exact -real [dict get $table temp] $temp]
    set column [lsearch -exact -real [dict get $table vdd] $vdd]
    if {$row < 0 || $column < 0} { error "$temp C or $vdd V is not on the table's axes" }
    return [lindex [dict get $table currents $terminal] $row $column]
}

# Problems of a table against the default grid's table at the given voltages, to 1e-4
proc against_default {table volts} {
    use_build physics
    set full [run_one [contributor_job $::off_nmos $::default_grid]]
    set problems {}
    foreach terminal {top1 bulk0} {
        foreach temp {25 85} {
            foreach vdd $volts {
                set a [table_point $table $terminal $temp $vdd]
                set b [table_point $full $terminal $temp $vdd]
                if {![close_enough $a $b 1e-4]} { lappend problems "$terminal at $temp C, $vdd V: $a A against $b A" }
            }
        }
    }
    return $problems
}

test runner-two-point-grid {voltage axes of two points, 1.20 and 1.25 V or 0.95 and 1.75 V, give tables equal to the default grid's} -body {
    use_build sweep
    set found {}
    foreach axis {{1.2 1.25 0.05} {0.95 1.75 0.8}} {
        set table [run_one [contributor_job $off_nmos [make_grid $axis {25 85 60}]]]
        lappend found [shape $table] [against_default $table [lrange $axis 0 1]]
    }
    set found
} -result {{bottom1 2 2 bulk0 2 2 gate1 2 2 top1 2 2} {} {bottom1 2 2 bulk0 2 2 gate1 2 2 top1 2 2} {}}

test runner-fine-grid-end {1.70 to 1.75 V in 1 mV steps gives 51 voltages, equal to the default grid's at 1.70 and 1.75 V} -body {
    use_build sweep
    set grid [make_grid {1.70 1.75 0.001} {25 85 60}]
    set table [run_one [contributor_job $off_nmos $grid]]
    list [shape $table] [lindex [dict get $table vdd] end] [against_default $table {1.7 1.75}]
} -result {{bottom1 2 51 bulk0 2 51 gate1 2 51 top1 2 51} 1.75 {}}

# GMIN AND ABSTOL

# Currents of a kept stdout by block temperature, whatever failed: {temp {terminal,vdd value ...} ...}
proc log_currents {path} {
    set blocks {}
    set temp ""
    set columns {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^Doing analysis at TEMP = (\S+)} $line -> value]} {
            set temp [format %.10g $value]
            set columns {}
            dict set blocks $temp {}
        } elseif {$temp ne "" && [regexp {^Index\s} $line]} {
            set columns [lrange [regexp -all -inline {\S+} $line] 1 end]
        } elseif {$temp ne "" && [llength $columns] && [regexp {^\d+\t(.*)$} $line -> fields]} {
            set values [split [string trimright $fields \t] \t]
            set vdd [format %.10g [lindex $values 0]]
            foreach column [lrange $columns 1 end] value [lrange $values 1 end] {
                if {[string is double -strict $value] && [regexp {^i\(v(\S+)\)$} $column -> terminal]} {
                    dict set blocks $temp $terminal,$vdd $value
                }
            }
        }
    }
    return $blocks
}

# For a failed variant run: how many currents its kept stdout lacks at the compared voltages,
# and the largest difference from the base table where it has a number
proc failed_variant_figures {message grid base} {
    if {![regexp {stdout (\S+),} $message -> log]} { return "no stdout named" }
    set blocks [log_currents $log]
    set missing 0
    set rows {}
    dict for {terminal table} [dict get $base currents] {
        foreach row $table temp [dict get $grid temp] {
            foreach a $row vdd [dict get $grid vdd] {
                if {$vdd ni $::compared_volts} continue
                if {[dict exists $blocks $temp $terminal,$vdd]} {
                    set b [dict get $blocks $temp $terminal,$vdd]
                    lappend rows [list [expr {abs($b - $a) / abs($a)}] $terminal $temp $vdd $a $b]
                } else {
                    incr missing
                }
            }
        }
    }
    set text "the kept stdout lacks $missing of [expr {$missing + [llength $rows]}] currents"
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
    set worst [lindex [table_differences $grid $::compared_volts $base $variant] 0]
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
    set a [table_point $tight bulk0 -40 1.7]
    set b [table_point $loose bulk0 -40 1.7]
    puts [format "  bulk current at -40 C, 1.70 V: %.4g pA with abstol 1e-15, %.4g pA with the default" \
        [expr {-$a * 1e12}] [expr {-$b * 1e12}]]
    set worst [lindex [table_differences $default_grid [dict get $default_grid vdd] $tight $loose] 0]
    puts [format "  largest difference over the grid: %.3g%% at %s, %s C, %s V" \
        [expr {100 * [lindex $worst 0]}] {*}[lrange $worst 1 3]]
    expr {abs($b - $a) / abs($a) > 1e-3}
} -result 1

cleanupTests
