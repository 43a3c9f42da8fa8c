# tcllib's sha256 asks for sha256c before tcllibc, and that miss searches every package index
# on auto_path, which costs an answer more than its own work, so tcllibc is taken first
catch {package require tcllibc}
package require sha256

namespace eval ::pisco::ngspice {
    variable spiceinit {}       ;# the kit's .spiceinit
    variable sourcepath {}      ;# folders that .lib and .include names resolve in
    variable build build
    variable keys               ;# model key per list of included files
    array set keys {}
    variable version {}         ;# text of ngspice -v, once accepted
    variable version_needed ngspice-45
    variable pool
    array set pool {}
    variable templates {}       ;# deck templates by name
    variable entry_format "pisco cache 1"
    variable derived_format "pisco derived 1"
    variable lock {}            ;# path and text of the build folder lock this process holds
    variable lock_poll 250      ;# ms between looks at a lock held by another run
    variable lock_looks {}      ;# looks at one holder's lock before the run gives up
    variable lock_wake 0
}

# Folders below the build folder are made when something is written into them, so that a
# read-only command leaves no trace
proc ::pisco::ngspice::setup {kit_spiceinit kit_sourcepath build_dir looks} {
    variable spiceinit $kit_spiceinit
    variable sourcepath $kit_sourcepath
    variable build $build_dir
    variable lock_looks $looks
    variable version {}
    variable keys
    array unset keys
}

proc ::pisco::ngspice::template {name} {
    variable templates
    if {![dict exists $templates $name]} {
        dict set templates $name [read_file [file join $::pisco::home templates $name.sp]]
    }
    return [dict get $templates $name]
}

# Node names of a kit cell's ports in a deck that drives its inputs and leaves its outputs open
proc ::pisco::ngspice::cell_nodes {cell ports inputs} {
    foreach rail {VDD VSS} {
        if {$rail ni $ports} { error "cell $cell: no $rail port in the SPICE netlist" }
    }
    foreach pin $inputs {
        if {$pin ni $ports} { error "cell $cell: input $pin is not a port of the SPICE netlist" }
    }
    set nodes {}
    foreach port $ports {
        switch -- $port {
            VDD { lappend nodes vdd_pin }
            VSS { lappend nodes vss_pin }
            default {
                if {$port in $inputs} {
                    lappend nodes [input_node $port]
                } else {
                    lappend nodes out_[string tolower $port]
                }
            }
        }
    }
    return $nodes
}

proc ::pisco::ngspice::input_node {pin} {
    return in_[string tolower $pin]
}

# Source that drives an input node, with its + node on the pin
proc ::pisco::ngspice::input_source {pin} {
    return vin_[string tolower $pin]
}

proc ::pisco::ngspice::hash {text} {
    return [::sha2::sha256 -hex $text]
}

proc ::pisco::ngspice::read_file {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

proc ::pisco::ngspice::write_atomic {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary wb]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc ::pisco::ngspice::expand {text} {
    # the kit writes $PDK_ROOT and $PDK into its paths
    return [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$PDK} ihp-sg13g2] $text]
}

proc ::pisco::ngspice::resolve {name from_folder} {
    variable sourcepath
    if {[file pathtype $name] eq "absolute"} {
        if {[file exists $name]} { return $name }
        error "model file $name not found"
    }
    foreach folder [concat [list $from_folder] $sourcepath] {
        set path [file join $folder $name]
        if {[file exists $path]} { return [file normalize $path] }
    }
    error "model file $name not found in $from_folder or the source path"
}

# Every file that a deck's includes reach, in a fixed order.
proc ::pisco::ngspice::model_files {includes} {
    set seen {}
    set queue {}
    foreach name $includes {
        lappend queue [resolve $name [pwd]]
    }
    while {[llength $queue]} {
        set queue [lassign $queue path]
        if {[dict exists $seen $path]} continue
        dict set seen $path 1
        foreach line [split [read_file $path] \n] {
            if {[regexp -nocase {^\s*\.(lib|include|inc)\s+['"]?([^'"\s]+)['"]?(\s+\S+)?\s*$} $line -> kind name section]} {
                if {[string tolower $kind] eq "lib" && $section eq ""} continue
                lappend queue [resolve $name [file dirname $path]]
            }
        }
    }
    return [dict keys $seen]
}

proc ::pisco::ngspice::osdi_files {} {
    variable spiceinit
    set files {}
    foreach line [split [read_file $spiceinit] \n] {
        if {[regexp {^\s*osdi\s+'?([^'\s]+)'?} $line -> path]} {
            lappend files [expand $path]
        }
    }
    return $files
}

# Text of ngspice -v, after check_version has accepted it
proc ::pisco::ngspice::version {} {
    variable version
    if {$version eq ""} {
        if {[catch {exec ngspice -v} text]} {
            error "ngspice not runnable: $text"
        }
        check_version $text
        set version $text
    }
    return $version
}

# Only ngspice 45 is run. A revision of it (ngspice-45.2) is taken, and ngspice-450,
# ngspice-4 or a development build (ngspice-45+) are not.
proc ::pisco::ngspice::check_version {text} {
    variable version_needed
    set found ""
    foreach line [split $text \n] {
        if {[string match -nocase *ngspice* $line]} {
            set found [string trim $line " *\t\r"]
            break
        }
    }
    if {$found eq ""} {
        set shown [string map {\n { }} [string trim [string range $text 0 80]]]
        error "ngspice -v names no version ('$shown'), and the runner needs $version_needed"
    }
    if {![regexp {(?:^|\s)(ngspice-[0-9]+)(?:\.[0-9]+)?(?:\s|$)} $found -> release] || $release ne $version_needed} {
        error "ngspice -v gives '$found', and the runner needs $version_needed"
    }
}

# One SHA-256 over the run folder's .spiceinit, the OSDI files, the model files and the
# simulator's version text. It goes into every deck, so the cache follows the kit.
proc ::pisco::ngspice::model_key {includes} {
    variable keys
    if {[info exists keys($includes)]} { return $keys($includes) }
    set token [::sha2::SHA256Init]
    ::sha2::SHA256Update $token [run_folder_spiceinit]
    foreach path [concat [osdi_files] [model_files $includes]] {
        ::sha2::SHA256Update $token "[file tail $path]\n"
        ::sha2::SHA256Update $token [read_file $path]
    }
    ::sha2::SHA256Update $token [version]
    set keys($includes) [::sha2::Hex [::sha2::SHA256Final $token]]
    return $keys($includes)
}

proc ::pisco::ngspice::run_folder_spiceinit {} {
    variable spiceinit
    # ngspice starts two spinning threads otherwise, which on 2 cores slows a pool tenfold
    return "[read_file $spiceinit]\nset num_threads=1\n"
}

proc ::pisco::ngspice::prepare_folder {folder} {
    file mkdir $folder
    set text [run_folder_spiceinit]
    set path [file join $folder .spiceinit]
    if {![file exists $path] || [read_file $path] ne $text} {
        write_atomic $path $text
    }
}

proc ::pisco::ngspice::cache_path {deck_hash} {
    variable build
    return [file join $build cache $deck_hash.meas]
}

# CACHE ENTRIES

# A format line, the deck's hash and the SHA-256 of the body, then the body, which is the
# parser's result (a dict) and a newline
proc ::pisco::ngspice::entry {deck_hash result} {
    variable entry_format
    set body $result\n
    return "$entry_format\ndeck $deck_hash\nsha256 [hash $body]\n$body"
}

# A list of an even length without a repeated key. The length is taken first, so that the
# dict is made from the parsed list and the text is parsed once.
proc ::pisco::ngspice::check_dict {value} {
    if {[catch {llength $value} length] || $length % 2 || 2 * [dict size $value] != $length} {
        error "body is not a well-formed dict"
    }
}

# Result held by the cache entry at path for deck_hash, or an error that says what is wrong
proc ::pisco::ngspice::read_entry {path deck_hash} {
    variable entry_format
    set text [read_file $path]
    if {$text eq ""} { error "entry is empty" }
    if {![regexp {\A([^\n]*)\ndeck ([^\n]*)\nsha256 ([^\n]*)\n} $text header format held digest]} {
        error "entry has no header of format, deck and sha256 lines"
    }
    if {$format ne $entry_format} { error "entry starts with '$format', not '$entry_format'" }
    set name [file rootname [file tail $path]]
    if {$held ne $name} { error "entry holds deck $held but is named $name" }
    if {$held ne $deck_hash} { error "entry holds deck $held, not the deck asked for ($deck_hash)" }
    set body [string range $text [string length $header] end]
    if {[hash $body] ne $digest} { error "body does not match its SHA-256 (cut off or edited)" }
    set result [string range $body 0 end-1]
    check_dict $result
    return $result
}

# Base name under failed/ that no earlier failure of the same deck holds
proc ::pisco::ngspice::kept_name {deck_hash} {
    variable build
    set kept [file normalize [file join $build failed $deck_hash]]
    for {set count 1} {[llength [glob -nocomplain $kept.*]]} {incr count} {
        set kept [file normalize [file join $build failed $deck_hash-$count]]
    }
    return $kept
}

# A bad entry is kept under failed/ beside a note that says what was wrong with it
proc ::pisco::ngspice::discard {path name problem label {then "run again"}} {
    set kept [kept_name $name]
    set extension [file extension $path]
    file mkdir [file dirname $kept]
    file rename -force $path $kept$extension
    write_atomic $kept.note "cache entry $path: $problem\n"
    puts stderr "$label: cache entry $path was bad ($problem), moved to $kept$extension and $then"
}

# DERIVED ENTRIES

# An entry made from another file: a balanced table from a table entry, a booking list from a
# contributor model. A format line, the kind and name, the SHA-256 of the source, the SHA-256
# of the body, then the body (a dict) and a newline.
proc ::pisco::ngspice::derived_path {kind name} {
    variable build
    return [file join $build cache $name.$kind]
}

proc ::pisco::ngspice::derived_entry {kind name source result} {
    variable derived_format
    set body $result\n
    return "$derived_format\n$kind $name\nsource $source\nsha256 [hash $body]\n$body"
}

# Body of a derived entry made from the given source, or an error that says what is wrong.
# The header is read line by line and the body as bytes, so that no search runs over the body.
proc ::pisco::ngspice::read_derived {path kind name source} {
    variable derived_format
    if {![file exists $path]} { error "entry is missing" }
    set channel [open $path rb]
    set header {}
    while {[llength $header] < 4 && [gets $channel line] >= 0} { lappend header $line }
    set body [read $channel]
    close $channel
    if {![llength $header]} { error "entry is empty" }
    lassign $header format named made digest
    if {[llength $header] < 4 || ![regexp {^(\S+) (.*)$} $named -> held_kind held_name]
            || ![regexp {^source (.*)$} $made -> held_source] || ![regexp {^sha256 (.*)$} $digest -> digest]} {
        error "entry has no header of format, name, source and sha256 lines"
    }
    if {$format ne $derived_format} { error "entry starts with '$format', not '$derived_format'" }
    if {$held_kind ne $kind || $held_name ne $name} { error "entry holds the $held_kind $held_name, not the $kind $name" }
    if {[hash $body] ne $digest} { error "body does not match its SHA-256 (cut off or edited)" }
    if {$held_source ne $source} { error "entry was made from $held_source, and its source is now $source (stale)" }
    set result [string range $body 0 end-1]
    check_dict $result
    return $result
}

# SHA-256 that a table entry holds of its body, read from its header lines alone
proc ::pisco::ngspice::entry_digest {path deck_hash} {
    variable entry_format
    if {![file exists $path]} { error "table entry $path is missing" }
    set channel [open $path rb]
    set lines {}
    while {[llength $lines] < 3 && [gets $channel line] >= 0} { lappend lines $line }
    close $channel
    lassign $lines format deck digest
    if {$format ne $entry_format || $deck ne "deck $deck_hash" || ![regexp {^sha256 ([0-9a-f]{64})$} $digest -> digest]} {
        error "table entry $path has no header of format, deck and sha256 lines for deck $deck_hash"
    }
    return $digest
}

# FAULTS

# A run's output must end with the simulator's closing line, so that a cut-off output is
# never read as a short number
proc ::pisco::ngspice::complete {output} {
    if {![regexp {\nngspice-\d+ done\s*$} $output]} {
        error "output does not end with ngspice's closing line (cut off)"
    }
}

# First line of the standard output that means a run cannot be trusted, whatever its exit
# code. One search over the whole text, because a batch prints megabytes.
proc ::pisco::ngspice::output_fault {text} {
    set pattern {^[^\n]*(?:\merror\M|failed|not a valid|ignored|unknown|singular|timestep too small|no convergence)[^\n]*}
    if {[regexp -nocase -line -- $pattern $text line]} {
        return [string trim $line]
    }
    return ""
}

# ngspice writes notes, warnings and errors to stderr. Notes tell of gmin or source stepping
# that went on to converge. The warnings seen there with this kit were stepping methods that
# failed, and the errors were failed runs or measures, so any line but a note is a fault.
proc ::pisco::ngspice::error_stream_fault {text} {
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match "Note: *" $line]} { return $line }
    }
    return ""
}

# BUILD FOLDER LOCK

# A run holds BUILD/pisco.lock from before it reads the cache until it ends, so that two flows
# never share the run folders or write one entry at once. The lock holds the pid, the start
# time of the process in clock ticks since boot and the host name. The start time tells a
# holder apart from a later process that was given the same pid.

proc ::pisco::ngspice::lock_text {process start} {
    return "pid $process\nstart $start\nhost [info hostname]\n"
}

# Start time of a running process (field 22 of /proc/PID/stat), or "" when it has ended. The
# name in field 2 can hold spaces and parentheses, so the fields are counted after its last
# closing parenthesis. A zombie has ended.
proc ::pisco::ngspice::start_time {process} {
    set path /proc/$process/stat
    if {[catch {read_file $path} text]} {
        if {![file exists /proc/$process]} { return "" }
        error "cannot read $path: $text"
    }
    set fields [split [string trim [string range $text [string last ")" $text]+1 end]] " "]
    lassign $fields state
    set start [lindex $fields 19]
    if {![regexp {^[A-Za-z]$} $state] || ![regexp {^[0-9]+$} $start]} {
        error "cannot read the state and start time in $path: '[string trim $text]'"
    }
    if {$state in {Z X x}} { return "" }
    return $start
}

proc ::pisco::ngspice::pause {} {
    variable lock_poll
    after $lock_poll [list set ::pisco::ngspice::lock_wake 1]
    vwait ::pisco::ngspice::lock_wake
}

proc ::pisco::ngspice::take_lock {label} {
    variable build
    variable lock
    variable lock_poll
    variable lock_looks
    set path [file normalize [file join $build pisco.lock]]
    set folder [file dirname $path]
    if {[llength $lock]} {
        error "$label: this process holds the lock [dict get $lock path] of a run already, and a run cannot start inside another"
    }
    set own_start [start_time [pid]]
    if {$own_start eq ""} { error "$label: cannot read the start time of this process in /proc" }
    set own [lock_text [pid] $own_start]
    file mkdir $folder
    set seen ""
    set looks 0
    while 1 {
        # create it whole, or learn who holds it
        set created [catch {make_lock $path $own} message options]
        if {!$created} {
            set lock [dict create path $path text $own]
            return
        }
        if {[lindex [dict get $options -errorcode] 1] ne "EEXIST"} {
            error "$label: cannot make the lock $path: $message"
        }
        if {[catch {read_file $path} text]} {
            if {![file exists $path]} continue
            error "$label: cannot read the lock $path: $text"
        }

        # a lock is never seen half written, so one that does not parse came from elsewhere
        if {![regexp {\Apid ([0-9]+)\nstart ([0-9]+)\nhost (\S+)\n\Z} $text -> holder start host]} {
            set shown [string map {\n { }} [string trim [string range $text 0 80]]]
            error "$label: the lock $path is garbled ('$shown'); remove it when no run uses $folder"
        }

        # a holder on this host is checked in /proc, and one on another host is waited for
        if {$host eq [info hostname]} {
            if {$holder == [pid] && $start eq $own_start} {
                error "$label: the lock $path names this process, which holds no run"
            }
            set now [start_time $holder]
            if {$now eq ""} {
                take_over $label $path $text "process $holder on $host, which no longer runs"
                continue
            }
            if {$now ne $start} {
                take_over $label $path $text "process $holder on $host, whose pid now belongs to another process"
                continue
            }
        }
        # the count starts again when another run takes the lock, so a queue of live runs is
        # never cut short, while one lock that is never freed is
        if {$text ne $seen} {
            puts stderr "$label: build folder $folder is locked by process $holder on $host, waiting for the lock to be released"
            set seen $text
            set looks 0
        }
        incr looks
        if {$looks >= $lock_looks} {
            error "$label: the lock $path is still held by process $holder on $host after $looks looks $lock_poll ms apart; remove that file once no run on $host uses $folder, or wait longer with define_kit -lockwait"
        }
        pause
    }
}

# The text goes into a file of this process first and is linked to the lock's name, which
# fails when the name exists. A run killed at any moment leaves no empty lock behind.
proc ::pisco::ngspice::make_lock {path text} {
    set whole $path.[info hostname].[pid].new
    write_atomic $whole $text
    try {
        file link -hard $path $whole
    } finally {
        file delete $whole
    }
}

# A stale lock is moved aside under a name of this process and deleted only when it is still
# the text that was judged stale. Otherwise another run took it over first and it is put back.
proc ::pisco::ngspice::take_over {label path text who} {
    set aside $path.[info hostname].[pid]
    if {[catch {file rename $path $aside} message]} {
        if {![file exists $path]} return
        error "$label: cannot move the stale lock $path aside: $message"
    }
    if {[read_file $aside] ne $text} {
        if {[catch {file rename $aside $path} message]} {
            error "$label: the lock of another run was moved to $aside and cannot be put back at $path: $message"
        }
        return
    }
    file delete $aside
    puts stderr "$label: the lock $path was left by $who, so it is taken over"
}

proc ::pisco::ngspice::release_lock {label} {
    variable lock
    if {![llength $lock]} return
    set path [dict get $lock path]
    set own [dict get $lock text]
    set lock {}
    if {[catch {read_file $path} text]} {
        error "$label: the lock $path of this run is gone"
    }
    if {$text ne $own} {
        error "$label: the lock $path of this run now holds another run ([string map {\n { }} [string trim $text]])"
    }
    file delete $path
}

# RUNS

# Runs each deck once, or takes its result from the cache. A job is a dict with the deck
# text and a parser command that receives the standard output and returns a dict or raises
# an error. A job may also name a batch command. Jobs that name the same one and are not
# cached run together, at most batch_most to a run: the command receives their texts and
# returns the text of one deck and a command that cuts its output into one output per job.
# Every job keeps its own cache entry. The label starts every progress line on stderr.
proc ::pisco::ngspice::run {jobs workers {label ngspice} {batch_most 1}} {
    foreach {name value} [list "worker count" $workers "batch size" $batch_most] {
        if {![regexp {^[1-9][0-9]*$} $value]} {
            error "$label: the $name must be a positive integer, got '$value'"
        }
    }
    if {[catch version problem]} { error "$label: $problem" }
    take_lock $label
    try {
        set results [run_locked $jobs $workers $label $batch_most]
    } on error {message options} {
        # the run's own error comes first, and trouble with the lock is added to it
        if {[catch {release_lock $label} problem]} { append message "; $problem" }
        return -options $options $message
    }
    release_lock $label
    return $results
}

proc ::pisco::ngspice::run_locked {jobs workers label batch_most} {
    variable pool
    array unset pool
    set pool(label) $label
    set pool(results) [lrepeat [llength $jobs] {}]
    set pool(queue) {}
    set pool(failures) {}
    set pool(error) {}
    set pool(active) 0
    set pool(free) {}
    set pool(total) [llength $jobs]
    set pool(done) 0
    set pool(cached) 0
    set pool(tenth) 0

    # jobs not in the cache, one entry per deck text, by batch command
    set missing {}
    set index 0
    foreach job $jobs {
        set text [dict get $job text]
        set deck_hash [hash $text]
        set path [cache_path $deck_hash]
        set queued 1
        if {[file exists $path]} {
            if {[catch {read_entry $path $deck_hash} result]} {
                discard $path $deck_hash $result $label
            } else {
                lset pool(results) $index $result
                incr pool(cached)
                incr pool(done)
                set queued 0
            }
        }
        if {$queued} {
            set batch [expr {[dict exists $job batch] ? [dict get $job batch] : ""}]
            if {[dict exists $missing $batch $deck_hash]} {
                dict with missing $batch $deck_hash { lappend indices $index }
            } else {
                dict set missing $batch $deck_hash [dict create indices [list $index] text $text parser [dict get $job parser]]
            }
        }
        incr index
    }

    # runs: one per deck without a batch command, and the rest in even batches of at most
    # batch_most. The members of a batch move each other's currents within the solver's
    # tolerance, so the split follows the deck count alone and never the worker count.
    dict for {batch members} $missing {
        if {$batch eq ""} {
            dict for {deck_hash member} $members {
                lappend pool(queue) [dict create text [dict get $member text] split "" members [list $deck_hash $member]]
            }
            continue
        }
        set hashes [dict keys $members]
        set size [llength $hashes]
        set count [expr {($size + $batch_most - 1) / $batch_most}]
        for {set part 0} {$part < $count} {incr part} {
            set taken [lrange $hashes [expr {$part * $size / $count}] [expr {($part + 1) * $size / $count - 1}]]
            set texts [lmap deck_hash $taken {dict get $members $deck_hash text}]
            if {[catch {{*}$batch $texts} made]} {
                error "$label: decks [join $taken {, }] cannot run as one batch: $made"
            }
            set run [dict create text [dict get $made text] split [dict get $made split] members {}]
            foreach deck_hash $taken {
                dict set run members $deck_hash [dict get $members $deck_hash]
            }
            lappend pool(queue) $run
        }
    }

    progress
    for {set worker 0} {$worker < min($workers, [llength $pool(queue)])} {incr worker} {
        lappend pool(free) $worker
    }
    if {[catch start_next problem options]} {
        stop $problem $options
    }
    while {$pool(active) > 0} {
        vwait ::pisco::ngspice::pool(active)
    }
    if {[llength $pool(error)]} {
        lassign $pool(error) message stack
        error "$label: the runner stopped: $message" $stack
    }
    if {[llength $pool(failures)]} {
        set first [lindex $pool(failures) 0]
        error "[llength $pool(failures)] ngspice run(s) failed; first: $first"
    }
    return $pool(results)
}

proc ::pisco::ngspice::core_count {} {
    if {[catch {exec nproc} count]} { return 1 }
    return $count
}

# One line for each tenth of the decks done, the last one when all are done
proc ::pisco::ngspice::progress {} {
    variable pool
    set tenth [expr {$pool(total) ? 10 * $pool(done) / $pool(total) : 10}]
    if {$tenth == $pool(tenth) && $pool(total)} return
    set pool(tenth) $tenth
    set line "$pool(label): $pool(done) of $pool(total) decks done, $pool(cached) from the cache"
    if {[llength $pool(failures)]} { append line ", [llength $pool(failures)] failed" }
    puts stderr $line
}

# Decks that a run stands for, counted with every job that asked for them
proc ::pisco::ngspice::job_count {run} {
    set count 0
    foreach member [dict values [dict get $run members]] {
        incr count [llength [dict get $member indices]]
    }
    return $count
}

proc ::pisco::ngspice::start_next {} {
    variable pool
    variable build
    while {![llength $pool(error)] && [llength $pool(queue)] && [llength $pool(free)]} {
        set pool(queue) [lassign $pool(queue) run]
        set pool(free) [lassign $pool(free) worker]
        set text [dict get $run text]
        set deck_hash [hash $text]
        set folder [file normalize [file join $build run w$worker]]
        prepare_folder $folder
        set deck [file join $folder $deck_hash.sp]
        set errors [file join $folder $deck_hash.err]
        write_atomic $deck $text
        set command [list env -C $folder PDK=ihp-sg13g2 ngspice -b $deck_hash.sp 2> $errors]
        if {[catch {open |$command r} channel]} {
            keep_failure $run $deck_hash $deck $errors "" "ngspice did not start: $channel"
            lappend pool(free) $worker
            incr pool(done) [job_count $run]
            progress
            continue
        }
        fconfigure $channel -translation binary -blocking 0
        set pool(out,$channel) ""
        incr pool(active)
        fileevent $channel readable [list ::pisco::ngspice::collect $channel $worker $run $deck_hash $deck $errors]
    }
}

# An error raised while a run's output is read or judged, or while the next run starts, is
# kept for run to raise, so that the pool count always comes down and the wait ends.
proc ::pisco::ngspice::collect {channel worker run deck_hash deck errors} {
    variable pool
    set unread [catch {
        append pool(out,$channel) [read $channel]
        eof $channel
    } ended options]
    if {$unread} {
        stop $ended $options
    } elseif {!$ended} {
        return
    }

    # a run whose output could not be read to its end is neither judged nor kept
    catch {fconfigure $channel -blocking 1}
    set status [catch {close $channel} message]
    set output $pool(out,$channel)
    unset pool(out,$channel)
    if {!$unread && [catch {judge $run $deck_hash $deck $errors $status $message $output} problem options]} {
        stop $problem $options
    }
    incr pool(done) [job_count $run]
    lappend pool(free) $worker
    if {[catch {progress; start_next} problem options]} {
        stop $problem $options
    }
    incr pool(active) -1
}

# A run's output is checked as a whole, then cut into one output per deck for its parser.
# Nothing of a run is cached unless every deck of it parses.
proc ::pisco::ngspice::judge {run deck_hash deck errors status message output} {
    variable pool
    set error_text [expr {[file exists $errors] ? [read_file $errors] : ""}]
    set members [dict get $run members]
    set fault ""
    if {$status} {
        set fault "ngspice exited with an error: [lindex [split $message \n] end]"
        set line [error_stream_fault $error_text]
        if {$line ne ""} { append fault " ($line)" }
    } elseif {[set line [error_stream_fault $error_text]] ne ""} {
        set fault "ngspice printed on stderr: $line"
    } elseif {[set line [output_fault $output]] ne ""} {
        set fault "ngspice printed: $line"
    } elseif {[dict get $run split] eq ""} {
        set outputs [list $output]
    } elseif {[catch {{*}[dict get $run split] $output} outputs]} {
        set fault $outputs
    } elseif {[llength $outputs] != [dict size $members]} {
        set fault "the batch output was cut into [llength $outputs] outputs for [dict size $members] decks"
    }
    set results {}
    if {$fault eq ""} {
        foreach {member_hash member} $members member_output $outputs {
            if {[catch {{*}[dict get $member parser] $member_output} result]} {
                set fault $result
            } elseif {[catch {check_dict $result}]} {
                set fault "the parser returned no dict: [string range $result 0 80]"
            }
            if {$fault ne ""} {
                if {[dict get $run split] ne ""} { set fault "deck $member_hash: $fault" }
                break
            }
            lappend results $member_hash $result
        }
    }
    if {$fault eq ""} {
        foreach {member_hash result} $results {
            write_atomic [cache_path $member_hash] [entry $member_hash $result]
            foreach index [dict get $members $member_hash indices] {
                lset pool(results) $index $result
            }
        }
        file delete $deck $errors
    } else {
        keep_failure $run $deck_hash $deck $errors $output $fault
    }
}

# The first error raised in the runner's callbacks is kept with its stack. No run starts after
# it, and run raises it once the runs already started have ended.
proc ::pisco::ngspice::stop {message options} {
    variable pool
    if {![llength $pool(error)]} {
        set pool(error) [list $message [dict get $options -errorinfo]]
    }
}

# A failed run keeps its deck, standard output and stderr under failed/. A batch is named by
# the hash of its own text, and its error lists the hashes of its decks.
proc ::pisco::ngspice::keep_failure {run deck_hash deck errors output fault} {
    variable pool
    set kept [kept_name $deck_hash]
    file mkdir [file dirname $kept]
    file rename -force $deck $kept.sp
    write_atomic $kept.out $output
    if {[file exists $errors]} {
        file rename -force $errors $kept.err
    } else {
        write_atomic $kept.err ""
    }
    set where "deck $kept.sp, stdout $kept.out, stderr $kept.err"

    # each deck of a failed batch is kept as well, so that it can be run alone
    if {[dict get $run split] ne ""} {
        dict for {member_hash member} [dict get $run members] {
            write_atomic [kept_name $member_hash].sp [dict get $member text]
        }
        set where "batch $where, decks [join [dict keys [dict get $run members]] {, }]"
    }
    lappend pool(failures) "$where: $fault"
}
