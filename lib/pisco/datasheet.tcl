namespace eval ::pisco::datasheet {
    variable section_vdd 1.20           ;# V, or the grid's VDD nearest to it
    variable section_temp 25            ;# C, where a section plot picks its worst and least states
    variable ticks_most 9               ;# temperature ticks of a plot
    variable types {channel gate_on gate_off junction}
    variable plot_tolerance 1e-3        ;# drawn point against the plotted value
    variable model_tolerance 1e-5       ;# written value (six digits) against the model
    variable evaluated {}               ;# results of one cell by process, VDD and temperature
}

# STATE ORDER AND PICKS

# Order of the state table: the first input pin is the most significant bit, and bus level 0
# comes before 1
proc ::pisco::datasheet::order_key {result} {
    return "[join [dict get $result vector] {}][dict get $result bus]"
}

proc ::pisco::datasheet::ordered {results} {
    return [lsort -command [list apply {{a b} {
        string compare [::pisco::datasheet::order_key $a] [::pisco::datasheet::order_key $b]
    }}] $results]
}

# Worst and least state over every state and bus level by power. A tie goes to the state
# that comes first in the state order.
proc ::pisco::datasheet::pick {results} {
    if {![llength $results]} { error "no state to pick the worst and least from" }
    set worst ""
    set least ""
    foreach result [ordered $results] {
        if {[catch {dict get $result power} power] || ![string is double -strict $power] || $power != $power} {
            error "state [::pisco::contrib::state_name $result]: power '$power' is not a number"
        }
        if {$worst eq "" || $power > [dict get $worst power]} { set worst $result }
        if {$least eq "" || $power < [dict get $least power]} { set least $result }
    }
    return [dict create worst $worst least $least]
}

proc ::pisco::datasheet::label {result} {
    if {[dict get $result bus] eq ""} { return [dict get $result when] }
    return "[dict get $result when], bus [dict get $result bus]"
}

# EVALUATION

# A section plot and a corner plot at the same section and VDD share their points
proc ::pisco::datasheet::evaluated {model process vdd temp} {
    variable evaluated
    set key [list [dict get $model name] $process $vdd $temp]
    if {![dict exists $evaluated $key]} {
        dict set evaluated $key [::pisco::evaluate::cell $model $process $vdd $temp]
    }
    return [dict get $evaluated $key]
}

# PLOT GRID

proc ::pisco::datasheet::plot_temperatures {} {
    return [dict get [::pisco::grid] temp]
}

# The value nearest to a wanted one. A tie goes to the lower value, and distances within 1e-9
# count as a tie, so that the rounding of the grid values cannot decide it.
proc ::pisco::datasheet::nearest {values wanted} {
    if {![llength $values]} { error "no value to pick the one nearest to $wanted from" }
    foreach value [concat $values [list $wanted]] {
        if {![string is double -strict $value]} { error "'$value' is not a number" }
    }
    set best ""
    foreach value [lsort -real $values] {
        set distance [expr {abs($value - $wanted)}]
        if {$best eq "" || $distance < $best_distance - 1e-9} {
            set best $value
            set best_distance $distance
        }
    }
    return $best
}

# VDD of the section plots and the temperature that picks their states, each the wanted value
# where the grid holds it and else the grid's nearest
proc ::pisco::datasheet::section_point {} {
    variable section_vdd
    variable section_temp
    set grid [::pisco::grid]
    return [list [nearest [dict get $grid vdd] $section_vdd] [nearest [dict get $grid temp] $section_temp]]
}

# Ticks at the whole multiples of the least step of 1, 2, 2.5 or 5 times a power of ten that
# gives no more than ticks_most of them between FIRST and LAST
proc ::pisco::datasheet::temperature_ticks {first last} {
    variable ticks_most
    foreach value [list $first $last] {
        if {![string is double -strict $value]} { error "temperature '$value' is not a number" }
    }
    if {$last <= $first} { error "temperature range $first to $last does not increase" }
    set unit [expr {10.0 ** (floor(log10($last - $first)) - 1)}]
    foreach factor {1 2 2.5 5 10 20 25 50} {
        set step [expr {$factor * $unit}]
        set low [expr {int(ceil($first / $step - 1e-9))}]
        set high [expr {int(floor($last / $step + 1e-9))}]
        if {$high - $low + 1 <= $ticks_most} break
    }
    set ticks {}
    for {set index $low} {$index <= $high} {incr index} {
        lappend ticks [format %.10g [expr {$index * $step}]]
    }
    return $ticks
}

# Parts of the temperature range outside the range of the kit's corners
proc ::pisco::datasheet::extrapolated_bands {first last} {
    lassign [::pisco::check::limit extrapolated_outside_C] low high
    set bands {}
    if {$first < $low} { lappend bands [list $first [expr {min($low, $last)}]] }
    if {$last > $high} { lappend bands [list [expr {max($high, $first)}] $last] }
    return $bands
}

proc ::pisco::datasheet::sections {corners} {
    set used [lmap {name corner} $corners {dict get $corner process}]
    return [lmap process $::pisco::processes { if {$process ni $used} continue; set process }]
}

# One plot: the worst and least states picked at its own temperature, each followed over
# the whole temperature range, and the state mean
proc ::pisco::datasheet::plot {model name title process vdd pick_temp} {
    set temps [plot_temperatures]
    set by_temp {}
    set by_key {}
    foreach temp $temps {
        set results [evaluated $model $process $vdd $temp]
        dict set by_temp $temp $results
        foreach result $results {
            dict set by_key [order_key $result] $temp $result
        }
    }
    set picked [pick [evaluated $model $process $vdd $pick_temp]]
    set curves {}
    foreach role {worst least} {
        set key [order_key [dict get $picked $role]]
        set points [lmap temp $temps {
            set result [dict get $by_key $key $temp]
            list $temp [dict get $result power] [dict get $result extrapolated]
        }]
        lappend curves [dict create role $role state [dict get $picked $role] points $points \
            name "$role at [format %g $pick_temp] C: [label [dict get $picked $role]]"]
    }
    set points [lmap temp $temps {
        set results [dict get $by_temp $temp]
        list $temp [::pisco::evaluate::mean_power $results] [dict get [lindex $results 0] extrapolated]
    }]
    lappend curves [dict create role mean state {} points $points name "state mean"]
    return [dict create name $name title $title process $process vdd $vdd pick_temp $pick_temp curves $curves]
}

# Every plot of a set of corners: name, section, VDD and the temperature that picks its states
proc ::pisco::datasheet::plot_list {corners} {
    lassign [section_point] section_vdd section_temp
    set plots {}
    foreach process [sections $corners] {
        dict set plots mos_$process [list $process $section_vdd $section_temp]
    }
    dict for {name corner} $corners {
        dict set plots $name [list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
    }
    return $plots
}

proc ::pisco::datasheet::plots {model corners} {
    set cell [dict get $model name]
    set plots {}
    dict for {name point} [plot_list $corners] {
        lassign $point process vdd pick_temp
        set title [expr {$name eq "mos_$process" ? "$cell, $name, [format %.2f $vdd] V"
            : "$cell, $name (mos_$process, [format %.2f $vdd] V)"}]
        lappend plots [plot $model $name $title $process $vdd $pick_temp]
    }
    return $plots
}

proc ::pisco::datasheet::plot_svg {plot} {
    lassign [::pisco::check::limit extrapolated_outside_C] low high
    set temps [plot_temperatures]
    set first [lindex $temps 0]
    set last [lindex $temps end]
    set bands [extrapolated_bands $first $last]
    set note [expr {[llength $bands] ? "Hollow points lie outside $low to $high C, beyond the temperature range of the kit's corners." : ""}]
    set curves [lmap curve [dict get $plot curves] {
        dict create name [dict get $curve name] points [dict get $curve points]
    }]
    return [::pisco::svg::plot [dict create title [dict get $plot title] x_label "temperature (C)" \
        y_label "leakage power (pW)" x_range [list $first $last] x_ticks [temperature_ticks $first $last] \
        bands $bands band_label extrapolated curves $curves note $note]]
}

# UNSEEN-POINT REPORTS

# Worst error of each section, and outside the range of the kit's corners, from the report of
# flows/unseen.tcl. The report must cover the present unseen points and every section asked for.
proc ::pisco::datasheet::accuracy {path cell processes} {
    if {![file readable $path]} { error "unseen-point report $path cannot be read (run make unseen)" }
    set lines [split [string trimright [::pisco::ngspice::read_file $path] \n] \n]
    set run [lindex $lines 0]
    set point_count [expr {[llength [::pisco::check::limit unseen_vdd]] * [llength [::pisco::check::limit unseen_temp]]}]
    set head [lsearch -inline -regexp $lines {^unseen points of }]
    if {![regexp {^unseen points of (\S+) at (\S+): (\d+) states x (\d+) points, (\d+) values$} $head -> name sections states points values]} {
        error "unseen-point report $path has no head line"
    }
    if {$name ne $cell} { error "unseen-point report $path is of $name, not $cell" }
    if {$points != $point_count} {
        error "unseen-point report $path covers $points points, not the $point_count unseen points of the limits"
    }
    set verdict [lindex $lines end]
    if {![regexp "^UNSEEN (PASS|FAIL) $cell" $verdict]} { error "unseen-point report $path has no verdict line" }
    set range [join [::pisco::check::limit extrapolated_outside_C] " to "]
    set result [dict create run $run path $path verdict $verdict]
    foreach process $processes {
        foreach key {worst outside} pattern [list "^  mos_$process worst: (.+)$" "^  mos_$process worst outside $range C: (.+)$"] {
            set line [lsearch -inline -regexp $lines $pattern]
            if {![regexp $pattern $line -> text]} { error "unseen-point report $path has no $key line for mos_$process" }
            dict set result $process $key $text
        }
    }
    return $result
}

# WRITTEN FILES

proc ::pisco::datasheet::number {value} {
    return [format %.6g $value]
}

proc ::pisco::datasheet::csv_header {model} {
    variable types
    set pins [concat VDD VSS [dict get $model inputs] [dict keys [dict get $model three_state]]]
    return [concat corner when bus power_pW [lmap pin $pins {string cat $pin _pA}] \
        [lmap type $types {string cat $type _pct}] worst least]
}

# State rows of one corner, in the state order, with the worst and least flagged
proc ::pisco::datasheet::state_rows {model corner_name results} {
    variable types
    set pins [concat VDD VSS [dict get $model inputs] [dict keys [dict get $model three_state]]]
    set picked [pick $results]
    set rows {}
    foreach result [ordered $results] {
        set row [list $corner_name [dict get $result when] [dict get $result bus] [number [dict get $result power]]]
        foreach pin $pins {
            lappend row [number [dict get $result currents $pin]]
        }
        set power [dict get $result power]
        foreach type $types {
            set share [expr {$power == 0 ? 0.0 : 100.0 * [dict get $result type_power $type] / $power}]
            lappend row [format %.2f $share]
        }
        foreach role {worst least} {
            lappend row [expr {[order_key $result] eq [order_key [dict get $picked $role]]}]
        }
        lappend rows $row
    }
    return $rows
}

proc ::pisco::datasheet::markdown_table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat { --- |} [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join [lmap cell $row {string map {| \\|} $cell}] { | }] |"
    }
    return $lines
}

# Text shown literally in a Markdown paragraph. A line break would end the paragraph, so a
# control character is refused. The characters that older Markdown converters do not take a
# backslash before are written as character references instead.
proc ::pisco::datasheet::markdown_text {text} {
    if {[regexp {[[:cntrl:]]} $text character]} {
        error [format "holds the control character U+%04X, and a title must be one line of text" [scan $character %c]]
    }
    return [string map {\\ \\\\ ` \\` * \\* _ \\_ [ \\[ ] \\] # \\# | \\| & &amp; < &lt; ~ &#126; $ &#36;} $text]
}

proc ::pisco::datasheet::markdown {model corners capacitances tables plots accuracy title} {
    variable types
    variable section_vdd
    variable section_temp
    set cell [dict get $model name]
    set inputs [dict get $model inputs]
    set buses [dict keys [dict get $model three_state]]
    lassign [::pisco::check::limit extrapolated_outside_C] low high

    set lines [list "# $cell" ""]
    lappend lines "Leakage datasheet written by `write_datasheet` in [markdown_text $title], from the contributor model, its tables and the measured pin capacitance. No value below is taken from a shipped library. Currents flow into the cell, except VSS, which is the current leaving it. The power of a state is VDD times the current delivered by every source at 1, VDD included." ""

    # pins
    lappend lines "## Pins" ""
    set rows {}
    foreach pin [concat $inputs [dict get $model outputs]] {
        set direction [expr {$pin in $inputs ? "input" : ($pin in $buses ? "output, three-state" : "output")}]
        set row [list $pin $direction]
        dict for {name corner} $corners {
            if {[dict exists $capacitances $name $pin]} {
                lappend row [format %.3f [expr {1000.0 * [dict get $capacitances $name $pin capacitance]}]]
            } else {
                lappend row ""
            }
        }
        lappend rows $row
    }
    lappend lines {*}[markdown_table [concat pin direction [lmap name [dict keys $corners] {string cat $name " (fF)"}]] $rows] ""
    if {[llength $buses]} { lappend lines "The capacitance of a three-state output is measured with the driver off." "" }

    # functions
    lappend lines "## Function" ""
    set rows [lmap pin [dict get $model outputs] {
        list $pin "`[dict get $model functions $pin]`" \
            [expr {[dict exists $model three_state $pin] ? "`[dict get $model three_state $pin]`" : "none"}]
    }]
    lappend lines {*}[markdown_table {output function three_state} $rows] ""
    if {[llength $buses]} {
        lappend lines "A state in which a three-state output is disabled has two rows, one for each level that a bus holds the output at (bus 0 and 1). Liberty writes the greater of the two." ""
    }

    # worst and least
    lappend lines "## Worst and least states" ""
    set rows {}
    dict for {name results} $tables {
        set picked [pick $results]
        set mean [::pisco::evaluate::mean_power $results]
        lappend rows [list $name [label [dict get $picked worst]] [number [dict get $picked worst power]] \
            [label [dict get $picked least]] [number [dict get $picked least power]] [number $mean] \
            [format %.2f [expr {[dict get $picked worst power] / $mean}]]]
    }
    lappend lines {*}[markdown_table {corner worst "power (pW)" least "power (pW)" "state mean (pW)" "worst / mean"} $rows] ""
    lappend lines "The state mean takes every input vector as equally likely, at its greater bus level, as `cell_leakage_power` does. A tie goes to the state that comes first in the table order." ""

    # plots
    set grid [::pisco::grid]
    set temps [dict get $grid temp]
    lassign [section_point] vdd temp
    set text "Each plot follows the worst and the least state, picked at its own temperature, and the state mean from [format %g [lindex $temps 0]] to [format %g [lindex $temps end]] C in [dict get $grid temp_step] C steps."
    append text " The section plots are at [format %.2f $vdd] V"
    if {abs($vdd - $section_vdd) > 1e-9} { append text ", the grid's VDD nearest to [format %.2f $section_vdd] V," }
    append text " and pick their states at [format %g $temp] C"
    if {abs($temp - $section_temp) > 1e-9} { append text ", the grid's temperature nearest to [format %g $section_temp] C" }
    append text ", and the corner plots are at the corner's own VDD and temperature."
    if {[llength [extrapolated_bands [lindex $temps 0] [lindex $temps end]]]} {
        append text " Points outside $low to $high C are drawn hollow under a band labelled extrapolated, because the kit's models are used there beyond the temperature range of its corners. They still come from our own tables, and the unseen-point check covers them."
    }
    lappend lines "## Leakage against temperature" "" $text ""
    foreach plot $plots {
        lappend lines "!\[[dict get $plot title]\](${cell}_[dict get $plot name].svg)" ""
    }
    lappend lines "Every plotted point is in `${cell}_plot.csv`." ""

    # accuracy
    lappend lines "## Accuracy" ""
    lappend lines "The model was compared with direct IDDQ runs of the kit's SPICE netlist at the unseen points of the specification, for every state, bus level, pin and the power. The limit is [::pisco::check::limit iddq_error_pct]% or [::pisco::check::limit iddq_floor_pA] pA, whichever is larger. These figures are read from `[dict get $accuracy path]`, made by `[dict get $accuracy run]`, which ends with `[dict get $accuracy verdict]`." ""
    set rows {}
    foreach process [sections $corners] {
        lappend rows [list mos_$process [dict get $accuracy $process worst] [dict get $accuracy $process outside]]
    }
    lappend lines {*}[markdown_table [list section "worst error" "worst error outside $low to $high C"] $rows] ""

    # state tables
    lappend lines "## State tables" ""
    set header [list when bus "power (pW)" {*}[lmap pin [concat VDD VSS $inputs $buses] {string cat $pin " (pA)"}] \
        {*}[lmap type $types {string cat $type " (%)"}]]
    dict for {name results} $tables {
        set corner [dict get $corners $name]
        lappend lines "### $name" "" "mos_[dict get $corner process], [format %.2f [dict get $corner vdd]] V, [format %g [dict get $corner temp]] C." ""
        set rows [lmap row [state_rows $model $name $results] { lrange $row 1 end-2 }]
        lappend lines {*}[markdown_table $header $rows] ""
    }
    lappend lines "The last four columns split the power by contributor type." ""
    return [join $lines \n]
}

# Every file of one cell's datasheet, by name. Nothing is written here.
proc ::pisco::datasheet::files {model corners capacitances accuracy title} {
    variable evaluated {}
    set cell [dict get $model name]
    set tables {}
    dict for {name corner} $corners {
        dict set tables $name [::pisco::evaluate::cell $model [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
    }
    set plots [plots $model $corners]

    set csv [list [join [csv_header $model] ,]]
    dict for {name results} $tables {
        foreach row [state_rows $model $name $results] {
            lappend csv [join $row ,]
        }
    }
    set plot_csv [list plot,state,bus,temp_C,power_pW,extrapolated]
    foreach plot $plots {
        foreach curve [dict get $plot curves] {
            set state [dict get $curve state]
            set when [expr {$state eq "" ? "mean" : [dict get $state when]}]
            set bus [expr {$state eq "" ? "" : [dict get $state bus]}]
            foreach point [dict get $curve points] {
                lassign $point temp power extrapolated
                lappend plot_csv [join [list [dict get $plot name] $when $bus [format %g $temp] [number $power] $extrapolated] ,]
            }
        }
    }

    set files [dict create $cell.md [markdown $model $corners $capacitances $tables $plots $accuracy $title]\n \
        $cell.csv [join $csv \n]\n ${cell}_plot.csv [join $plot_csv \n]\n]
    foreach plot $plots {
        dict set files ${cell}_[dict get $plot name].svg [plot_svg $plot]
    }
    return $files
}

# CHECKS

# Rows of a CSV file that we wrote: a header and rows of as many fields, none quoted
proc ::pisco::datasheet::read_csv {path} {
    if {![file readable $path]} { error "$path cannot be read" }
    set lines [split [string trimright [::pisco::ngspice::read_file $path] \n] \n]
    if {![llength $lines] || [lindex $lines 0] eq ""} { error "$path is empty" }
    set header [split [lindex $lines 0] ,]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set row [split $line ,]
        if {[llength $row] != [llength $header]} {
            error "$path line $number has [llength $row] fields, not [llength $header]"
        }
        lappend rows $row
    }
    return [list $header $rows]
}

# Rows of one plot in the plot CSV, split into its worst, least and mean curves
proc ::pisco::datasheet::curve_rows {rows plot} {
    set count [llength [plot_temperatures]]
    set written [lsearch -all -inline -index 0 -exact $rows $plot]
    if {[llength $written] != 3 * $count} {
        error "plot $plot has [llength $written] rows in the plot CSV, not [expr {3 * $count}]"
    }
    set curves {}
    foreach role {worst least mean} first [list 0 $count [expr {2 * $count}]] {
        dict set curves $role [lrange $written $first [expr {$first + $count - 1}]]
    }
    return $curves
}

proc ::pisco::datasheet::close_to {written value tolerance} {
    if {![string is double -strict $written]} { return 0 }
    return [expr {abs($written - $value) <= $tolerance * max(abs($written), abs($value)) + 1e-12}]
}

# The datasheet of one cell in DIR against its model, evaluated again: every state row, the
# worst and least flags, every plotted point and every drawn point of every plot
proc ::pisco::datasheet::check {dir model corners} {
    variable types
    variable model_tolerance
    variable plot_tolerance
    variable evaluated {}
    set cell [dict get $model name]
    set pins [concat VDD VSS [dict get $model inputs] [dict keys [dict get $model three_state]]]
    lassign [::pisco::check::limit extrapolated_outside_C] low high
    set wrong {}

    # state tables
    lassign [read_csv [file join $dir $cell.csv]] header rows
    if {$header ne [csv_header $model]} { error "$cell.csv has the header '[join $header ,]'" }
    set state_rows 0
    dict for {name corner} $corners {
        set results [ordered [evaluated $model [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]]
        set written [lsearch -all -inline -index 0 -exact $rows $name]
        if {[llength $written] != [llength $results]} {
            lappend wrong "$cell.csv $name: [llength $written] rows for [llength $results] states"
            continue
        }
        set picked [pick $results]
        set flags {worst {} least {}}
        foreach row $written result $results {
            incr state_rows
            set where "$cell.csv $name [label $result]"
            if {[lindex $row 1] ne [dict get $result when] || [lindex $row 2] ne [dict get $result bus]} {
                lappend wrong "$where: row of [lindex $row 1] bus [lindex $row 2] in its place"
                continue
            }
            set values [list power [dict get $result power]]
            foreach pin $pins { lappend values $pin [dict get $result currents $pin] }
            foreach {label value} $values column [lrange $row 3 [expr {3 + [llength $pins]}]] {
                if {![close_to $column $value $model_tolerance]} { lappend wrong "$where $label: written $column, model $value" }
            }
            set column [expr {4 + [llength $pins]}]
            foreach type $types {
                set power [dict get $result power]
                set share [expr {$power == 0 ? 0.0 : 100.0 * [dict get $result type_power $type] / $power}]
                if {abs([lindex $row $column] - $share) > 0.006} { lappend wrong "$where $type: written [lindex $row $column]%, model $share%" }
                incr column
            }
            foreach role {worst least} flag [lrange $row end-1 end] {
                if {$flag eq "1"} { dict lappend flags $role [label $result] } elseif {$flag ne "0"} { lappend wrong "$where: $role flag '$flag'" }
            }
        }
        foreach role {worst least} {
            if {[dict get $flags $role] ne [list [label [dict get $picked $role]]]} {
                lappend wrong "$cell.csv $name: $role flagged on {[join [dict get $flags $role] {, }]}, model [label [dict get $picked $role]]"
            }
        }
    }

    # plotted points against the model, and drawn points against the plotted ones
    lassign [read_csv [file join $dir ${cell}_plot.csv]] header rows
    if {$header ne {plot state bus temp_C power_pW extrapolated}} { error "${cell}_plot.csv has the header '[join $header ,]'" }
    set temps [plot_temperatures]
    set plotted 0
    set drawn 0
    set hollow 0
    dict for {name point} [plot_list $corners] {
        lassign $point process vdd pick_temp
        if {[catch {curve_rows $rows $name} curves]} {
            lappend wrong "${cell}_plot.csv: $curves"
            continue
        }
        set curves [dict values $curves]
        set picked [pick [evaluated $model $process $vdd $pick_temp]]
        foreach role {worst least mean} curve $curves {
            set state [expr {$role eq "mean" ? {mean {}} : [list [dict get $picked $role when] [dict get $picked $role bus]]}]
            foreach row $curve temp $temps {
                lassign $row - when bus row_temp power flag
                incr plotted
                set where "${cell}_plot.csv $name $role $when at $temp C"
                if {[list $when $bus] ne $state || ![close_to $row_temp $temp 1e-9]} {
                    lappend wrong "$where: row of $when bus $bus at $row_temp C in its place"
                    continue
                }
                set results [evaluated $model $process $vdd $temp]
                if {$role eq "mean"} {
                    set value [::pisco::evaluate::mean_power $results]
                } else {
                    set value [dict get [lindex $results [lsearch -exact [lmap result $results {order_key $result}] \
                        [order_key [dict get $picked $role]]]] power]
                }
                if {![close_to $power $value $model_tolerance]} { lappend wrong "$where: plotted $power pW, model $value pW" }
                if {$flag ne [expr {$temp < $low || $temp > $high}]} { lappend wrong "$where: extrapolated '$flag'" }
            }
        }

        # drawn points
        set path [file join $dir ${cell}_$name.svg]
        if {![file readable $path]} { lappend wrong "${cell}_$name.svg is missing"; continue }
        set read [::pisco::svg::read_plot [::pisco::ngspice::read_file $path]]
        if {[llength [dict get $read curves]] != 3} { lappend wrong "${cell}_$name.svg draws [llength [dict get $read curves]] curves, not 3"; continue }
        foreach role {worst least mean} curve $curves drawn_curve [dict get $read curves] {
            set label [expr {$role eq "mean" ? "state mean" : "$role at [format %g $pick_temp] C: [label [dict get $picked $role]]"}]
            if {[dict get $drawn_curve name] ne $label} { lappend wrong "${cell}_$name.svg: curve '[dict get $drawn_curve name]' where '$label' belongs" }
            if {[llength [dict get $drawn_curve points]] != [llength $curve] || [llength [dict get $drawn_curve line]] != [llength $curve]} {
                lappend wrong "${cell}_$name.svg $role: [llength [dict get $drawn_curve points]] points for [llength $curve] rows"
                continue
            }
            foreach row $curve dot [dict get $drawn_curve points] vertex [dict get $drawn_curve line] {
                lassign $row - - - temp power flag
                lassign $dot x y open
                incr drawn
                incr hollow $open
                set where "${cell}_$name.svg $role at $temp C"
                if {abs($x - $temp) > 0.05 || ![close_to $y $power $plot_tolerance]} { lappend wrong "$where: drawn at $x C, $y pW" }
                if {abs([lindex $vertex 0] - $x) > 1e-9 || ![close_to [lindex $vertex 1] $y 1e-9]} { lappend wrong "$where: the line passes $vertex" }
                if {$open != $flag} { lappend wrong "$where: hollow $open, extrapolated $flag" }
            }
        }
    }
    return [dict create cell $cell wrong $wrong state_rows $state_rows plotted $plotted drawn $drawn hollow $hollow]
}

# One plotted point of a state curve against the direct IDDQ run of char_iddq -corner at the
# same process section, VDD and temperature
proc ::pisco::datasheet::direct_point {dir model plot role corner_name corner} {
    set cell [dict get $model name]
    set temp [dict get $corner temp]
    set vdd [dict get $corner vdd]
    set plots [plot_list $::pisco::corners]
    if {![dict exists $plots $plot]} { error "no plot $plot among the defined corners and sections" }
    lassign [dict get $plots $plot] process plot_vdd
    if {$process ne [dict get $corner process] || abs($plot_vdd - $vdd) > 1e-9} {
        error [format "plot %s is at mos_%s, %.2f V, not at the mos_%s, %.2f V of corner %s" $plot $process $plot_vdd \
            [dict get $corner process] $vdd $corner_name]
    }
    if {$role ni {worst least}} { error "no curve $role; worst or least" }
    lassign [read_csv [file join $dir ${cell}_plot.csv]] header rows
    set row [lsearch -inline -index 3 -exact -real [dict get [curve_rows $rows $plot] $role] $temp]
    if {$row eq ""} { error "${cell}_plot.csv has no $role point of plot $plot at [format %g $temp] C" }
    lassign $row - when bus - plotted

    set entry [::pisco::iddq::at_corner $cell $corner_name $corner]
    set matches [lmap state [dict get $model states] {
        if {[dict get $state when] ne $when || [dict get $state bus] ne $bus} continue
        set state
    }]
    if {[llength $matches] != 1} { error "cell $cell has no state $when bus '$bus'" }
    set state [lindex $matches 0]
    set position [lsearch -exact [dict get $entry states] [list [dict get $state vector] $bus]]
    if {$position < 0} { error "the IDDQ reference of $cell at $corner_name has no state $when bus '$bus'" }
    set measured [::pisco::evaluate::power $vdd [::pisco::evaluate::sources $model $state] [dict get $entry currents $position]]
    set item [::pisco::check::compare $plotted $measured [::pisco::check::limit iddq_error_pct] \
        [expr {[::pisco::check::limit iddq_floor_pA] * $vdd}]]
    dict set item where "$cell $plot $role state [label $state] at [format %g $temp] C"
    dict set item values [list $plotted $measured pW]
    return $item
}
