package require Tcl 8.6

namespace eval ::pisco {
    variable home [file normalize [file join [file dirname [info script]] .. ..]]
    variable kit {}
    variable grid {}
    variable corners {}         ;# name -> process vdd temp
    variable cells {}           ;# name -> contributor model
    variable flats {}           ;# name -> flattened CDL cell
    variable build build
    variable processes {tt ss ff sf fs}
}

foreach module {ngspice netlist logic contrib tables evaluate capacitance liberty iddq check} {
    source [file join [file dirname [info script]] $module.tcl]
}

# Options of a command as a dict; every name must be known and take a value
proc ::pisco::options {command arguments known} {
    if {[llength $arguments] % 2} { error "$command: options come in pairs: $arguments" }
    set result {}
    foreach {name value} $arguments {
        if {[string index $name 0] ne "-" || [string range $name 1 end] ni $known} {
            error "$command: unknown option $name (known: -[join $known {, -}])"
        }
        dict set result [string range $name 1 end] $value
    }
    return $result
}

proc ::pisco::require {command options names} {
    foreach name $names {
        if {![dict exists $options $name]} { error "$command: -$name is required" }
    }
}

proc ::pisco::number {command name value} {
    if {![string is double -strict $value]} { error "$command: -$name needs a number, got '$value'" }
    return $value
}

# COMMANDS

proc ::define_kit {name args} {
    set options [::pisco::options define_kit $args {build}]
    if {$name ne "ihp-sg13g2"} { error "define_kit: kit $name is not supported (only ihp-sg13g2)" }
    if {![info exists ::env(PDK_ROOT)]} { error "define_kit: PDK_ROOT is not set" }
    set root [file join $::env(PDK_ROOT) $name]
    if {![file isdirectory $root]} { error "define_kit: kit $name not found below $::env(PDK_ROOT)" }
    set cells [file join $root libs.ref sg13g2_stdcell]
    set models [file join $root libs.tech ngspice models]
    set kit [dict create name $name root $root \
        cdl [file join $cells cdl sg13g2_stdcell.cdl] \
        spice [file join $cells spice sg13g2_stdcell.spice] \
        lef [file join $cells lef sg13g2_stdcell.lef] \
        liberty [file join $cells lib] \
        verilog [file join $cells verilog sg13g2_stdcell.v] \
        models $models \
        corner_lib [file join $models cornerMOSlv.lib] \
        spiceinit [file join $root libs.tech ngspice .spiceinit]]
    foreach key {cdl spice lef liberty models corner_lib spiceinit} {
        if {![file exists [dict get $kit $key]]} { error "define_kit: $key [dict get $kit $key] is missing" }
    }
    set ::pisco::kit $kit
    if {[dict exists $options build]} { set ::pisco::build [dict get $options build] }
    ::pisco::ngspice::setup [dict get $kit spiceinit] [list $models [file join $cells spice]] $::pisco::build
    set ::pisco::flats {}
    set ::pisco::cells {}
    return $name
}

proc ::define_grid {args} {
    set options [::pisco::options define_grid $args {vdd temp}]
    ::pisco::require define_grid $options {vdd temp}
    set grid {}
    foreach axis {vdd temp} {
        set triple [dict get $options $axis]
        if {[llength $triple] != 3} { error "define_grid: -$axis needs {start stop step}" }
        lassign $triple start stop step
        dict set grid $axis [::pisco::tables::axis $start $stop $step]
        dict set grid ${axis}_step $step
    }
    set ::pisco::grid $grid
    return
}

proc ::define_corner {name args} {
    set options [::pisco::options define_corner $args {process vdd temp}]
    ::pisco::require define_corner $options {process vdd temp}
    set process [dict get $options process]
    if {$process ni $::pisco::processes} {
        error "define_corner $name: process $process is not one of $::pisco::processes"
    }
    ::pisco::number define_corner vdd [dict get $options vdd]
    ::pisco::number define_corner temp [dict get $options temp]
    dict set ::pisco::corners $name $options
    return $name
}

proc ::pisco::kit {} {
    variable kit
    if {$kit eq ""} { error "no kit defined (call define_kit first)" }
    return $kit
}

proc ::pisco::grid {} {
    variable grid
    if {$grid eq ""} { error "no grid defined (call define_grid first)" }
    return $grid
}

proc ::pisco::corner {name} {
    variable corners
    if {![dict exists $corners $name]} { error "corner $name is not defined" }
    return [dict get $corners $name]
}

proc ::pisco::cell_model {name} {
    variable cells
    if {![dict exists $cells $name]} { error "cell $name is not defined (call define_cell)" }
    return [dict get $cells $name]
}

proc ::pisco::cdl {} {
    variable cdl_cells
    if {![info exists cdl_cells]} {
        set cdl_cells [::pisco::netlist::read [dict get [kit] cdl]]
    }
    return $cdl_cells
}

proc ::define_cell {name} {
    set flat [::pisco::netlist::flatten [::pisco::cdl] $name]
    set analysis [::pisco::logic::analyse $flat $name]
    set model [::pisco::contrib::model $name $flat $analysis [::pisco::grid]]
    dict set ::pisco::flats $name $flat
    dict set ::pisco::cells $name $model
    return $name
}

# Builds every contributor table that the defined cells need at the process sections of
# the defined corners (or of -process)
proc ::char_leakage {args} {
    set options [::pisco::options char_leakage $args {jobs process}]
    set jobs [dict get [dict merge [list jobs [::pisco::ngspice::core_count]] $options] jobs]
    if {[dict exists $options process]} {
        set processes [dict get $options process]
    } else {
        set processes [lsort -unique [lmap {name corner} $::pisco::corners {dict get $corner process}]]
    }
    if {![llength $processes]} { error "char_leakage: no corner or -process given" }
    foreach process $processes {
        if {$process ni $::pisco::processes} { error "char_leakage: unknown process $process" }
    }
    if {![dict size $::pisco::cells]} { error "char_leakage: no cell defined" }
    set grid [::pisco::grid]
    set key [::pisco::ngspice::model_key [list [file tail [dict get [::pisco::kit] corner_lib]]]]

    # one job for each distinct deck, and each contributor learns its deck at every process section
    set decks {}
    set cells {}
    dict for {name model} $::pisco::cells {
        set states {}
        foreach state [dict get $model states] {
            set contributors {}
            foreach contributor [dict get $state contributors] {
                dict for {process deck} [::pisco::tables::decks $contributor $processes $grid $key] {
                    dict set contributor decks $process [dict get $deck hash]
                    dict set decks [dict get $deck hash] [dict get $deck job]
                }
                lappend contributors $contributor
            }
            dict set state contributors $contributors
            lappend states $state
        }
        dict set model states $states
        dict set cells $name $model
    }
    set results [::pisco::ngspice::run [dict values $decks] $jobs char_leakage]
    foreach deck_hash [dict keys $decks] result $results {
        ::pisco::tables::remember $deck_hash $result
    }
    set ::pisco::cells $cells
    return [dict size $decks]
}

proc ::write_contributors {args} {
    set options [::pisco::options write_contributors $args {dir}]
    ::pisco::require write_contributors $options {dir}
    set dir [dict get $options dir]
    set texts {}
    dict for {name model} $::pisco::cells {
        dict set texts $name [::pisco::contrib::model_xml $model]
    }
    file mkdir $dir
    dict for {name text} $texts {
        ::pisco::ngspice::write_atomic [file join $dir $name.xml] $text
    }
    return [dict keys $texts]
}

proc ::write_liberty {args} {
    set options [::pisco::options write_liberty $args {corner dir jobs}]
    ::pisco::require write_liberty $options {corner dir}
    set name [dict get $options corner]
    set corner [::pisco::corner $name]
    set jobs [dict get [dict merge [list jobs [::pisco::ngspice::core_count]] $options] jobs]
    set text [::pisco::liberty::library $name $corner [dict values $::pisco::cells] $jobs]
    set dir [dict get $options dir]
    file mkdir $dir
    set path [file join $dir pisco_sg13g2_stdcell_$name.lib]
    ::pisco::ngspice::write_atomic $path $text
    return $path
}

proc ::check_iddq {args} {
    set options [::pisco::options check_iddq $args {cell process report title jobs model}]
    ::pisco::require check_iddq $options {cell}
    set cell [dict get $options cell]
    set options [dict merge [dict create process [::pisco::check::limit unseen_process] jobs [::pisco::ngspice::core_count] report "" title "" \
        model [file join $::pisco::build contrib $cell.xml]] $options]
    dict with options {
        return [::pisco::check::unseen $cell $process $jobs $report $model $title]
    }
}

package provide pisco 0.1
