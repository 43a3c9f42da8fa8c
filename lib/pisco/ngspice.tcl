package require sha256

namespace eval ::pisco::ngspice {
    variable spiceinit {}       ;# the kit's .spiceinit
    variable sourcepath {}      ;# folders that .lib and .include names resolve in
    variable build build
    variable keys               ;# model key per list of included files
    array set keys {}
    variable version {}
    variable pool
    array set pool {}
    variable templates {}       ;# deck templates by name
}

proc ::pisco::ngspice::setup {kit_spiceinit kit_sourcepath build_dir} {
    variable spiceinit $kit_spiceinit
    variable sourcepath $kit_sourcepath
    variable build $build_dir
    variable keys
    array unset keys
    foreach folder [list cache run failed] {
        file mkdir [file join $build $folder]
    }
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

proc ::pisco::ngspice::version {} {
    variable version
    if {$version eq ""} {
        if {[catch {exec ngspice -v} text]} {
            error "ngspice not runnable: $text"
        }
        set version $text
    }
    return $version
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

# A run's output must end with the simulator's closing line, so that a cut-off output is
# never read as a short number
proc ::pisco::ngspice::complete {output} {
    if {![regexp {\nngspice-\d+ done\s*$} $output]} {
        error "output does not end with ngspice's closing line (cut off)"
    }
}

# Lines that mean a run cannot be trusted, whatever its exit code.
proc ::pisco::ngspice::output_fault {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {\merror\M|failed|not a valid|ignored|unknown|singular|timestep too small|no convergence} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# Runs each deck once, or takes its output from the cache. A job is a dict with the deck
# text and a parser command that receives the output and returns a result or raises an error.
proc ::pisco::ngspice::run {jobs {workers 0}} {
    variable pool
    if {$workers <= 0} { set workers [core_count] }
    array unset pool
    set pool(results) [lrepeat [llength $jobs] {}]
    set pool(queue) {}
    set pool(failures) {}
    set pool(active) 0
    set pool(free) {}
    set index 0
    foreach job $jobs {
        set text [dict get $job text]
        set deck_hash [hash $text]
        set cached [cache_path $deck_hash]
        if {[file exists $cached]} {
            set output [read_file $cached]
            if {[catch {{*}[dict get $job parser] $output} result]} {
                error "cached output $cached does not parse: $result"
            }
            lset pool(results) $index $result
        } else {
            lappend pool(queue) [list $index $deck_hash $text [dict get $job parser]]
        }
        incr index
    }
    for {set worker 0} {$worker < $workers} {incr worker} {
        lappend pool(free) $worker
    }
    start_next
    while {$pool(active) > 0} {
        vwait ::pisco::ngspice::pool(active)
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

proc ::pisco::ngspice::start_next {} {
    variable pool
    variable build
    while {[llength $pool(queue)] && [llength $pool(free)]} {
        set pool(queue) [lassign $pool(queue) job]
        set pool(free) [lassign $pool(free) worker]
        lassign $job index deck_hash text parser
        set folder [file normalize [file join $build run w$worker]]
        prepare_folder $folder
        set deck [file join $folder $deck_hash.sp]
        write_atomic $deck $text
        set command [list env -C $folder PDK=ihp-sg13g2 ngspice -b $deck_hash.sp 2>@1]
        if {[catch {open |$command r} channel]} {
            set kept [file join $build failed $deck_hash]
            file copy -force $deck $kept.sp
            write_atomic $kept.log "ngspice did not start: $channel\n"
            lappend pool(failures) "deck [file normalize $kept.sp], log [file normalize $kept.log]: ngspice did not start: $channel"
            lappend pool(free) $worker
            continue
        }
        fconfigure $channel -translation binary -blocking 0
        set pool(out,$channel) ""
        incr pool(active)
        fileevent $channel readable [list ::pisco::ngspice::collect $channel $worker $index $deck_hash $deck $parser]
    }
}

proc ::pisco::ngspice::collect {channel worker index deck_hash deck parser} {
    variable pool
    variable build
    append pool(out,$channel) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set output $pool(out,$channel)
    unset pool(out,$channel)
    set fault ""
    if {$status} {
        set fault "ngspice exited with an error: [lindex [split $message \n] end]"
    } elseif {[set line [output_fault $output]] ne ""} {
        set fault "ngspice printed: $line"
    } elseif {[catch {{*}$parser $output} result]} {
        set fault $result
    }
    if {$fault eq ""} {
        write_atomic [cache_path $deck_hash] $output
        lset pool(results) $index $result
        file delete $deck
    } else {
        set kept [file join $build failed $deck_hash]
        file copy -force $deck $kept.sp
        write_atomic $kept.log $output
        lappend pool(failures) "deck [file normalize $kept.sp], log [file normalize $kept.log]: $fault"
    }
    lappend pool(free) $worker
    start_next
    incr pool(active) -1
}
