package require Tcl 8.6

namespace eval ::pisco {
    variable home [file normalize [file join [file dirname [info script]] .. ..]]
    variable kit {}
    variable grid {}
    variable corners {}         ;# name -> process vdd temp
    variable cells {}           ;# name -> contributor model
    variable build build
    variable processes {tt ss ff sf fs}
    variable commands {}        ;# name -> summary, simulates, writes, table
    variable jobs_limit 1024
    variable repeats_limit 100000
    variable failed_checks {}   ;# one line per failing or left-out verdict, named by bin/pisco
}

foreach module {ngspice netlist logic contrib tables evaluate capacitance timing liberty svg datasheet iddq check written shipped power} {
    source [file join [file dirname [info script]] $module.tcl]
}

# OPTION TABLES

# Declares a command's arguments. Each row of the table is a name (with a dash for an option,
# without one for a positional argument) and a dict: kind, help, and either required, a
# literal value, or a default that the command works out when the option is absent.
proc ::pisco::command {name summary simulates writes table} {
    variable commands
    dict set commands $name [dict create summary $summary simulates $simulates writes $writes table $table]
}

proc ::pisco::kinds {} {
    variable jobs_limit
    variable repeats_limit
    return [subst -nocommands {
        number      {NUMBER    "a decimal number"}
        range       {{START STOP STEP} "three decimal numbers"}
        count       {COUNT     "a positive integer up to $jobs_limit"}
        repeats     {COUNT     "a positive integer up to $repeats_limit"}
        name        {NAME      "a letter or underscore, then letters, digits and underscores"}
        process     {PROCESS   "one of tt ss ff sf fs"}
        processes   {PROCESSES "a list of tt ss ff sf fs, each once"}
        names       {NAMES     "a list of names, each once"}
        text        {TEXT      "any text"}
        path        {PATH      "a file or folder"}
        kit         {NAME      "ihp-sg13g2, the one kit supported"}
    }]
}

proc ::pisco::synopsis {name} {
    variable commands
    if {![dict exists $commands $name]} { error "no command $name" }
    set table [dict get $commands $name table]
    set words [list $name]
    foreach {argument row} $table {
        set word [lindex [dict get [kinds] [dict get $row kind]] 0]
        if {[string index $argument 0] eq "-"} { set word "$argument $word" } else { set word [string toupper $argument] }
        if {![dict exists $row required]} { set word "\[$word\]" }
        lappend words $word
    }
    set lines [list [join $words] "  [dict get $commands $name summary]"]
    set width [tcl::mathfunc::max 0 {*}[lmap {argument row} $table {string length $argument}]]
    foreach {argument row} $table {
        if {[string index $argument 0] ne "-"} { set argument [string toupper $argument] }
        set text "[dict get $row help], [lindex [dict get [kinds] [dict get $row kind]] 1]"
        if {[dict exists $row value]} {
            append text " (default [expr {[dict get $row value] eq "" ? "empty" : [dict get $row value]}])"
        } elseif {[dict exists $row default]} {
            append text " (default [dict get $row default])"
        }
        lappend lines [format "  %-*s  %s" $width $argument $text]
    }
    return [join $lines \n]
}

# A value of one kind, in its canonical form. Numbers are read as decimals only, because Tcl
# reads 012 as octal and 0x19 as hexadecimal.
proc ::pisco::value {kind text} {
    variable processes
    variable jobs_limit
    variable repeats_limit
    set decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    switch -- $kind {
        number {
            if {![regexp $decimal $text] || [scan $text %g value] != 1 || ![string is double -strict $value]
                || $value in {Inf -Inf}} {
                error "a decimal number"
            }
            return $value
        }
        range {
            if {[catch {llength $text} count] || $count != 3} { error "three decimal numbers" }
            return [lmap item $text { value number $item }]
        }
        count - repeats {
            set most [expr {$kind eq "count" ? $jobs_limit : $repeats_limit}]
            if {![regexp {^[0-9]+$} $text] || [scan $text %d value] != 1 || $value < 1 || $value > $most} {
                error "a positive integer up to $most"
            }
            return $value
        }
        name {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $text]} {
                error "a letter or underscore, then letters, digits and underscores"
            }
            return $text
        }
        process {
            if {$text ni $processes} { error "one of $processes" }
            return $text
        }
        processes - names {
            set single [expr {$kind eq "processes" ? "process" : "name"}]
            if {[catch {llength $text} count] || $count == 0} { error "a list of one or more" }
            set values [lmap item $text { value $single $item }]
            if {[llength [lsort -unique $values]] != [llength $values]} { error "each value once" }
            return $values
        }
        text { return $text }
        kit {
            if {$text ne "ihp-sg13g2"} { error "ihp-sg13g2, the one kit supported" }
            return $text
        }
        path {
            if {$text eq ""} { error "a path that is not empty" }
            return $text
        }
    }
    error "no kind $kind"
}

# Arguments of a command checked against its table. '-help' alone prints the synopsis and
# returns from the command itself with an empty result. Every other fault raises an error whose first line names the argument,
# followed by the synopsis.
proc ::pisco::arguments {name arguments} {
    variable commands
    set table [dict get $commands $name table]
    if {$arguments eq "-help"} {
        puts [synopsis $name]
        return -level 2 ""
    }
    set result {}
    set positional [lmap {argument row} $table {
        if {[string index $argument 0] eq "-"} continue
        set argument
    }]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string index $word 0] eq "-" && ![string is double -strict $word]} {
            if {![dict exists $table $word]} {
                usage $name "unknown option $word"
            }
            if {![llength $arguments]} { usage $name "$word needs a value" }
            set arguments [lassign $arguments text]
            set argument $word
        } else {
            if {![llength $positional]} { usage $name "unexpected argument '$word'" }
            set positional [lassign $positional argument]
            set text $word
        }
        set key [string trimleft $argument -]
        if {[dict exists $result $key]} { usage $name "$argument is given twice" }
        set row [dict get $table $argument]
        if {[catch {value [dict get $row kind] $text} value]} {
            usage $name "$argument needs $value, got '$text'"
        }
        dict set result $key $value
    }
    foreach {argument row} $table {
        set key [string trimleft $argument -]
        if {[dict exists $result $key]} continue
        if {[dict exists $row required]} { usage $name "$argument is required" }
        if {[dict exists $row value]} { dict set result $key [dict get $row value] }
    }
    return $result
}

proc ::pisco::usage {name message} {
    return -code error -errorcode [list PISCO USAGE $name] "$name: $message\n[synopsis $name]"
}

# STATE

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

proc ::pisco::unseen_processes {options} {
    if {[dict exists $options process]} { return [dict get $options process] }
    return [::pisco::check::limit unseen_process]
}

proc ::pisco::jobs {options} {
    if {[dict exists $options jobs]} { return [dict get $options jobs] }
    return [::pisco::ngspice::core_count]
}

# A checking command's result, kept in failed_checks when it fails or leaves a cell out, so
# that bin/pisco ends the flow with status 1 even where the flow reads no verdict
proc ::pisco::verdict {command where result} {
    variable failed_checks
    if {[dict exists $result left_out]} {
        lappend failed_checks "$command $where (left out)"
    } elseif {[dict get $result failures]} {
        lappend failed_checks "$command $where"
    }
    return $result
}

# Forgets every definition, as a new tclsh would start
proc ::pisco::reset {} {
    variable kit {}
    variable grid {}
    variable corners {}
    variable cells {}
    variable build build
    variable failed_checks {}
    variable cdl_cells
    unset -nocomplain cdl_cells
    set ::pisco::iddq::results {}
    set ::pisco::capacitance::results {}
    set ::pisco::timing::results {}
    ::pisco::tables::forget
    ::pisco::evaluate::forget
}

# COMMANDS

::pisco::command define_kit "finds the kit below \$PDK_ROOT" - - {
    name        {kind kit required 1 help "kit name"}
    -build      {kind path value build help "folder of the cache, run folders and results"}
    -lockwait   {kind repeats value 57600 help "looks at the build folder lock of another run, 250 ms apart, before a run gives up"}
}
proc ::define_kit {args} {
    set options [::pisco::arguments define_kit $args]
    set name [dict get $options name]
    if {[dict size $::pisco::cells]} {
        error "define_kit: cells are defined already ([join [dict keys $::pisco::cells]]); define the kit first"
    }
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
    # every cache entry and model is checked by its SHA-256, which pure Tcl makes slower than ngspice
    if {!$::sha2::accel(critcl)} {
        puts stderr "define_kit: tcllib's sha256 runs without its C accelerator (install tcllib-critcl), so every answer reads slowly"
    }
    set ::pisco::kit $kit
    set ::pisco::build [dict get $options build]
    ::pisco::ngspice::setup [dict get $kit spiceinit] [list $models [file join $cells spice]] $::pisco::build \
        [dict get $options lockwait]
    return $name
}

::pisco::command define_grid "sets the voltage and temperature axes of every contributor table" - - {
    -vdd  {kind range required 1 help "supply axis in V"}
    -temp {kind range required 1 help "temperature axis in C"}
}
proc ::define_grid {args} {
    set options [::pisco::arguments define_grid $args]
    if {[dict size $::pisco::cells]} {
        error "define_grid: cells are defined already on the present grid ([join [dict keys $::pisco::cells]]); define the grid first"
    }
    set grid {}
    foreach axis {vdd temp} {
        lassign [dict get $options $axis] start stop step
        if {[catch {::pisco::tables::axis $start $stop $step} values]} { error "define_grid: -$axis: $values" }
        dict set grid $axis $values
        dict set grid ${axis}_step [format %.10g $step]
    }
    set ::pisco::grid $grid
    return
}

::pisco::command define_corner "defines a Liberty corner" - - {
    name     {kind name required 1 help "corner name, also the library's suffix"}
    -process {kind process required 1 help "process section of cornerMOSlv.lib"}
    -vdd     {kind number required 1 help "supply in V"}
    -temp    {kind number required 1 help "temperature in C"}
}
proc ::define_corner {args} {
    set options [::pisco::arguments define_corner $args]
    set name [dict get $options name]
    set corner [dict remove $options name]

    # a corner is evaluated from the tables, so it must lie on the grid
    if {[catch {::pisco::grid} grid]} { error "define_corner: $grid" }
    foreach axis {vdd temp} unit {V C} {
        set values [dict get $grid $axis]
        set value [dict get $corner $axis]
        if {$value < [lindex $values 0] || $value > [lindex $values end]} {
            error "define_corner: -$axis $value $unit lies outside the grid, [lindex $values 0] to [lindex $values end] $unit"
        }
    }
    if {[dict exists $::pisco::corners $name] && [dict get $::pisco::corners $name] ne $corner} {
        error "define_corner: corner $name is defined already as [dict get $::pisco::corners $name]"
    }
    dict set ::pisco::corners $name $corner
    return $name
}

::pisco::command define_cell "reads a cell from the kit CDL and runs its logical analysis" - - {
    name {kind name required 1 help "cell name"}
}
proc ::define_cell {args} {
    set options [::pisco::arguments define_cell $args]
    set name [dict get $options name]
    set flat [::pisco::netlist::flatten [::pisco::cdl] $name]
    set analysis [::pisco::logic::analyse $flat $name]
    dict set ::pisco::cells $name [::pisco::contrib::model $name $flat $analysis [::pisco::grid]]
    return $name
}

::pisco::command char_leakage "builds every contributor table that the defined cells need" \
    "one dc sweep over the grid per distinct contributor deck and process section" \
    "each table as a cache entry in BUILD/cache, with the table closed by Kirchhoff's law beside it" {
    -process {kind processes default "the sections of the defined corners" help "process sections"}
    -jobs    {kind count default "the core count" help "ngspice runs at a time"}
}
proc ::char_leakage {args} {
    set options [::pisco::arguments char_leakage $args]
    set jobs [::pisco::jobs $options]
    if {[dict exists $options process]} {
        set processes [dict get $options process]
    } else {
        set processes [lsort -unique [lmap {name corner} $::pisco::corners {dict get $corner process}]]
    }
    if {![llength $processes]} { error "char_leakage: no corner or -process given" }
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
    set results [::pisco::ngspice::run [dict values $decks] $jobs char_leakage $::pisco::tables::batch_most]
    foreach deck_hash [dict keys $decks] result $results {
        ::pisco::tables::settle $deck_hash $result char_leakage
    }
    set ::pisco::cells $cells
    return [dict size $decks]
}

::pisco::command char_capacitance "measures the pin capacitance of every defined cell at each corner, as the mean over every side state of each pin" \
    "one ngspice run of the kit SPICE netlist per cell and corner, with a transient of its own for each pin and side state" \
    "cache entries in BUILD/cache" {
    -corner {kind names default "every defined corner" help "defined corners"}
    -jobs   {kind count default "the core count" help "ngspice runs at a time"}
}
proc ::char_capacitance {args} {
    set options [::pisco::arguments char_capacitance $args]
    set corners [dict get [dict merge [dict create corner [dict keys $::pisco::corners]] $options] corner]
    return [::pisco::capacitance::characterise $corners [dict values $::pisco::cells] [::pisco::jobs $options]]
}

::pisco::command char_timing "measures the delay and transition tables of every arc of the named cells at each corner" \
    "one ngspice run of the kit SPICE netlist per side state of each arc, corner and round of refinement, with a transient from the operating point for each input edge at every new point, and one run per cell and corner at a four times finer step" \
    "cache entries in BUILD/cache" {
    -cell   {kind names default "every defined cell" help "defined cells whose arcs are unate with one sensitising side state each"}
    -corner {kind names default "every defined corner" help "defined corners"}
    -jobs   {kind count default "the core count" help "ngspice runs at a time"}
}
proc ::char_timing {args} {
    set options [::pisco::arguments char_timing $args]
    set options [dict merge [dict create cell [dict keys $::pisco::cells] corner [dict keys $::pisco::corners]] $options]
    set lines [::pisco::timing::characterise [dict get $options cell] [dict get $options corner] [::pisco::jobs $options]]
    foreach line $lines {
        puts $line
    }
    return [llength $lines]
}

::pisco::command write_contributors "writes one contributor model per defined cell, and its booking list for bin/pisco leakage" - \
    "DIR/CELL.xml, and the booking list compiled from it in BUILD/cache" {
    -dir {kind path required 1 help "output folder"}
}
proc ::write_contributors {args} {
    set options [::pisco::arguments write_contributors $args]
    set dir [dict get $options dir]
    if {![dict size $::pisco::cells]} { error "write_contributors: no cell defined" }
    set texts {}
    dict for {name model} $::pisco::cells {
        dict set texts $name [::pisco::contrib::model_xml $model]
    }
    file mkdir $dir
    dict for {name text} $texts {
        set path [file join $dir $name.xml]
        ::pisco::ngspice::write_atomic $path $text
        ::pisco::evaluate::keep $path write_contributors
    }
    return [dict keys $texts]
}

::pisco::command write_liberty "writes the Liberty of one corner with every defined cell, and the delay and transition tables that char_timing measured there" - \
    "DIR/pisco_sg13g2_stdcell_CORNER.lib" {
    -corner {kind name required 1 help "a defined corner"}
    -dir    {kind path required 1 help "output folder"}
}
proc ::write_liberty {args} {
    set options [::pisco::arguments write_liberty $args]
    set name [dict get $options corner]
    set corner [::pisco::corner $name]
    set text [::pisco::liberty::library $name $corner [dict values $::pisco::cells]]
    set dir [dict get $options dir]
    file mkdir $dir
    set path [file join $dir pisco_sg13g2_stdcell_$name.lib]
    ::pisco::ngspice::write_atomic $path $text
    return $path
}

::pisco::command write_datasheet "writes one datasheet per defined cell: state tables, worst and least states, plots and accuracy" - \
    "DIR/CELL.md, DIR/CELL.csv, DIR/CELL_plot.csv and one DIR/CELL_PLOT.svg per section and corner" {
    -cell   {kind names default "every defined cell" help "defined cells"}
    -dir    {kind path required 1 help "output folder"}
    -unseen {kind path value reports help "folder of the unseen-point reports of make unseen (unseen_CELL.txt)"}
    -title  {kind text value "this flow" help "the run that made the datasheet, shown literally on one line of its head"}
}
proc ::write_datasheet {args} {
    set options [::pisco::arguments write_datasheet $args]
    if {[catch {::pisco::datasheet::markdown_text [dict get $options title]} message]} { error "write_datasheet: -title $message" }
    set cells [dict get [dict merge [dict create cell [dict keys $::pisco::cells]] $options] cell]
    if {![llength $cells]} { error "write_datasheet: no cell defined" }
    set corners $::pisco::corners
    if {![dict size $corners]} { error "write_datasheet: no corner defined" }
    set processes [::pisco::datasheet::sections $corners]

    # every file of every cell before any is written
    set files {}
    foreach cell $cells {
        set model [::pisco::cell_model $cell]
        set capacitances {}
        foreach name [dict keys $corners] {
            dict set capacitances $name [::pisco::capacitance::stored $name $cell]
        }
        set accuracy [::pisco::datasheet::accuracy [file join [dict get $options unseen] unseen_$cell.txt] $cell $processes]
        set files [dict merge $files [::pisco::datasheet::files $model $corners $capacitances $accuracy [dict get $options title]]]
    }
    set dir [dict get $options dir]
    file mkdir $dir
    dict for {name text} $files {
        ::pisco::ngspice::write_atomic [file join $dir $name] $text
    }
    return [lsort [dict keys $files]]
}

::pisco::command char_iddq "runs the direct IDDQ reference of a defined cell at the unseen points or at defined corners" \
    "one run of the kit SPICE netlist per process section, every state at every unseen point or at the points of the named corners in that section, and one more for the states of a three-state output on a bus" "cache entries in BUILD/cache" {
    -cell    {kind name required 1 help "a defined cell"}
    -process {kind processes default "unseen_process of the limits" help "process sections of the unseen points"}
    -corner  {kind names default "none (the unseen points)" help "defined corners, each run at its own process section, VDD and temperature instead of the unseen points"}
    -jobs    {kind count default "the core count" help "ngspice runs at a time"}
}
proc ::char_iddq {args} {
    set options [::pisco::arguments char_iddq $args]
    set cell [dict get $options cell]
    set model [::pisco::cell_model $cell]
    lassign [::pisco::iddq::model_states $model] bus_pin states
    set jobs [::pisco::jobs $options]
    if {[dict exists $options corner]} {
        if {[dict exists $options process]} {
            error "char_iddq: -corner runs at each corner's own process section, so -process cannot be given with it"
        }
        set corners {}
        foreach name [dict get $options corner] {
            dict set corners $name [::pisco::corner $name]
        }
        return [::pisco::iddq::characterise_corners $cell [dict get $model inputs] $bus_pin $states $corners $jobs]
    }
    set processes [::pisco::unseen_processes $options]
    set points [::pisco::check::unseen_points [::pisco::grid]]
    ::pisco::iddq::characterise $cell [dict get $model inputs] $bus_pin $states $processes $points $jobs
    return [llength $processes]
}

::pisco::command check_iddq "compares a contributor model with the IDDQ reference of char_iddq" - \
    "the report, when -report is given" {
    -cell    {kind name required 1 help "cell name"}
    -process {kind processes default "unseen_process of the limits" help "process sections"}
    -model   {kind path default "BUILD/contrib/CELL.xml" help "contributor model"}
    -report  {kind path default "none" help "report file"}
    -title   {kind text value "" help "first line of the report"}
}
proc ::check_iddq {args} {
    set options [::pisco::arguments check_iddq $args]
    set cell [dict get $options cell]
    set options [dict merge [dict create report "" model [file join $::pisco::build contrib $cell.xml]] $options]
    set processes [::pisco::unseen_processes $options]
    return [::pisco::verdict check_iddq "$cell at $processes" [::pisco::check::unseen $cell $processes \
        [dict get $options report] [dict get $options model] [dict get $options title]]]
}

::pisco::command check_liberty "reads a written Liberty back by OpenSTA's rule and compares every state with the IDDQ reference of char_iddq -corner" - \
    "the report, when -report is given" {
    -lib    {kind path required 1 help "written Liberty file"}
    -corner {kind name required 1 help "the defined corner that the file was written for"}
    -cell   {kind names default "every cell of the file" help "cells to check"}
    -report {kind path default "none" help "report file"}
    -title  {kind text value "" help "first line of the report"}
}
proc ::check_liberty {args} {
    set options [::pisco::arguments check_liberty $args]
    set name [dict get $options corner]
    set options [dict merge [dict create cell {} report ""] $options]
    return [::pisco::verdict check_liberty $name [::pisco::written::check [dict get $options lib] $name [::pisco::corner $name] \
        [dict get $options cell] [dict get $options report] [dict get $options title]]]
}

::pisco::command compare_shipped "compares the leakage_power of every state of a written Liberty with the kit's shipped Liberty of the same corner by their median error" - \
    "the report, when -report is given" {
    -lib     {kind path required 1 help "written Liberty file"}
    -corner  {kind name required 1 help "the defined corner that the file was written for"}
    -cell    {kind names default "every cell of the written file" help "cells to compare"}
    -shipped {kind path default "the kit's lib/sg13g2_stdcell_CORNER.lib" help "shipped Liberty file"}
    -report  {kind path default "none" help "report file"}
    -title   {kind text value "" help "first line of the report"}
}
proc ::compare_shipped {args} {
    set options [::pisco::arguments compare_shipped $args]
    set name [dict get $options corner]
    set corner [::pisco::corner $name]
    set options [dict merge [dict create cell {} report ""] $options]
    if {[dict exists $options shipped]} {
        set shipped [dict get $options shipped]
    } else {
        set shipped [::pisco::shipped::kit_path $name]
        if {![file exists $shipped]} { error "compare_shipped: the kit ships no Liberty of corner $name ($shipped is missing)" }
    }
    return [::pisco::verdict compare_shipped $name [::pisco::shipped::compare [dict get $options lib] $shipped $name $corner \
        [dict get $options cell] [dict get $options report] [dict get $options title]]]
}

::pisco::command check_power "maps a design onto a written Liberty with Yosys and compares OpenSTA's report_power leakage with our own sum over every input vector" - \
    "DIR/CORNER.ys, DIR/CORNER.yosys.txt, DIR/CORNER.v, DIR/duties.txt, DIR/CORNER_nets.txt, DIR/CORNER_sta.txt, and the report when -report is given. Yosys and OpenSTA run, ngspice does not" [subst -nocommands {
    -lib    {kind path required 1 help "written Liberty file"}
    -corner {kind name required 1 help "the defined corner that the file was written for"}
    -design {kind path required 1 help "Verilog design of kit cells in which no input reaches one cell by two paths ($::pisco::power::rule)"}
    -top    {kind name default "the design file's name without .v" help "top module"}
    -dir    {kind path default "BUILD/power" help "folder of the mapped netlist, the duties and the OpenSTA output"}
    -report {kind path default "none" help "report file"}
    -title  {kind text value "" help "first line of the report"}
}]
proc ::check_power {args} {
    set options [::pisco::arguments check_power $args]
    set name [dict get $options corner]
    set design [dict get $options design]
    set options [dict merge [dict create top [file rootname [file tail $design]] dir [file join $::pisco::build power] report ""] $options]
    return [::pisco::verdict check_power $name [::pisco::power::check [dict get $options lib] $name [::pisco::corner $name] \
        $design [dict get $options top] [dict get $options dir] [dict get $options report] [dict get $options title]]]
}

::pisco::command leakage "prints the evaluated states of one cell at one PVT point as CSV (bin/pisco leakage)" - \
    "standard output only, one row per state and bus level. Its extrapolated column is 1 where the temperature lies outside extrapolated_outside_C of the limits (-40 to 125 C), because the kit's models are used there beyond the range of its corners. The value still comes from the tables" {
    -cell    {kind name required 1 help "a cell with a contributor model in BUILD/contrib"}
    -process {kind process required 1 help "process section"}
    -vdd     {kind number required 1 help "supply in V, inside the grid of the model (0.9 to 1.8 from make lib)"}
    -temp    {kind number required 1 help "temperature in C, inside the grid of the model (-55 to 150 from make lib)"}
    -build   {kind path value build help "folder that holds contrib and cache"}
}

# Rows of the CSV, reading the model's bytes for their digest, its booking list and the
# balanced tables, and neither the model's elements nor the tables as simulated
proc ::pisco::leakage {args} {
    set options [arguments leakage $args]
    define_kit ihp-sg13g2 -build [dict get $options build]
    set cell [dict get $options cell]
    set path [file join [dict get $options build] contrib $cell.xml]
    if {![file exists $path]} {
        if {![dict exists [cdl] $cell]} {
            error "leakage: $cell is not a cell of the kit (none in [dict get [kit] cdl])"
        }
        error "leakage: cell $cell of the kit has not been characterised (no contributor model $path)"
    }
    set booking [::pisco::evaluate::stored $path [dict get $options process]]
    set results [::pisco::evaluate::at_point $booking [dict get $options process] [dict get $options vdd] [dict get $options temp]]
    set pins [dict get $booking pins]
    set rows [list [join [concat when bus power_pW [lmap pin $pins {string cat $pin _pA}] extrapolated] ,]]
    foreach result $results {
        set row [list [dict get $result when] [dict get $result bus] [format %.6g [dict get $result power]]]
        foreach pin $pins {
            if {![dict exists $result currents $pin]} {
                error "leakage: cell $cell has no current for pin $pin in state [dict get $result when]"
            }
            lappend row [format %.6g [dict get $result currents $pin]]
        }
        lappend row [dict get $result extrapolated]
        lappend rows [join $row ,]
    }
    return [join $rows \n]
}

package provide pisco 0.1
