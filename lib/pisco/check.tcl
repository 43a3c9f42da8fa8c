namespace eval ::pisco::check {
    variable limits {}
    variable required {iddq_error_pct iddq_floor_pA shipped_median_error_pct power_sum_error_pct
        unseen_process unseen_vdd unseen_temp extrapolated_outside_C}
}

proc ::pisco::check::read_limits {path} {
    variable required
    if {![file readable $path]} { error "limits file $path cannot be read" }
    set text [::pisco::ngspice::read_file $path]
    if {[catch {dict size $text}]} { error "limits file $path is not a list of names and values" }
    foreach name $required {
        if {![dict exists $text $name]} { error "limits file $path has no $name" }
        foreach value [dict get $text $name] {
            if {$name ne "unseen_process" && ![string is double -strict $value]} {
                error "limits file $path: $name holds '$value', not a number"
            }
        }
    }
    return $text
}

proc ::pisco::check::limit {name} {
    variable limits
    if {$limits eq ""} {
        set limits [read_limits [file join $::pisco::home spec limits]]
    }
    return [dict get $limits $name]
}

# Error of one value against its reference, and the larger of the two allowances
proc ::pisco::check::compare {model reference percent floor} {
    foreach value [list $model $reference] {
        if {![string is double -strict $value]} { error "cannot compare '$model' with '$reference'" }
    }
    set error [expr {abs($model - $reference)}]
    set allowed [expr {max($percent / 100.0 * abs($reference), $floor)}]
    set signed [expr {$reference == 0 ? ($model == 0 ? 0.0 : ($model > 0 ? Inf : -Inf)) : 100.0 * ($model - $reference) / abs($reference)}]
    return [dict create error $error allowed $allowed pass [expr {$error <= $allowed}] signed_pct $signed]
}

# The comparison that uses most of its allowance; the first one wins a tie
proc ::pisco::check::worst {items} {
    if {![llength $items]} { error "no comparison to pick the worst from" }
    set pick [lindex $items 0]
    foreach item [lrange $items 1 end] {
        if {[dict get $item error] / [dict get $item allowed] > [dict get $pick error] / [dict get $pick allowed]} {
            set pick $item
        }
    }
    return $pick
}

# Signed percentage errors in 1% bins from -5% to 5%, with an under and an over bin
proc ::pisco::check::histogram {values} {
    set counts [lrepeat 12 0]
    foreach value $values {
        if {![string is double -strict $value]} { error "histogram value '$value' is not a number" }
        if {$value < -5} {
            set bin 0
        } elseif {$value > 5} {
            set bin 11
        } else {
            set bin [expr {min(int(floor($value + 5)), 9) + 1}]
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}

proc ::pisco::check::histogram_text {counts} {
    set labels {"< -5%"}
    for {set low -5} {$low < 5} {incr low} { lappend labels [format "%+d..%+d%%" $low [expr {$low + 1}]] }
    lappend labels "> 5%"
    set lines {}
    foreach label $labels count $counts {
        lappend lines [format "  %-10s %6d %s" $label $count [string repeat # [expr {min($count, 60)}]]]
    }
    return [join $lines \n]
}

proc ::pisco::check::on_grid {value axis} {
    foreach point $axis {
        if {abs($value - $point) < 1e-9} { return 1 }
    }
    return 0
}

# Every pair of unseen voltage and temperature; none may lie on a line of the grid
proc ::pisco::check::unseen_points {grid} {
    set points {}
    foreach vdd [limit unseen_vdd] {
        foreach temp [limit unseen_temp] {
            if {[on_grid $vdd [dict get $grid vdd]] || [on_grid $temp [dict get $grid temp]]} {
                error "unseen point $vdd V $temp C lies on a grid line"
            }
            lappend points [list $vdd $temp]
        }
    }
    return $points
}

# The contributor model against the direct IDDQ runs of char_iddq at the unseen points
proc ::pisco::check::unseen {cell processes report model_path {title ""}} {
    set model [::pisco::contrib::read_model $model_path]
    if {[dict get $model name] ne $cell} { error "$model_path holds [dict get $model name], not $cell" }
    set percent [limit iddq_error_pct]
    set floor [limit iddq_floor_pA]
    set points [unseen_points [dict get $model grid]]
    set inputs [dict get $model inputs]
    lassign [::pisco::iddq::model_states $model] bus_pin states
    set lines {}
    set failures 0
    set compared 0
    set items {}
    set sections {}
    foreach process $processes {
        set reference [::pisco::iddq::stored $cell $inputs $bus_pin $states $process $points]
        set section_items {}
        set outside_items {}
        set point_index 0
        foreach point $points {
            lassign $point vdd temp
            set results [::pisco::evaluate::cell $model $process $vdd $temp]
            set state_index 0
            foreach result $results {
                set measured [dict get $reference $point_index,$state_index]
                set sources [dict get $result sources]
                set delivered [::pisco::evaluate::power $vdd $sources $measured]
                set pairs [list power [dict get $result power] $delivered [expr {$floor * $vdd}]]
                foreach pin [concat VDD VSS [dict keys $sources]] {
                    if {![dict exists $measured $pin]} { error "the IDDQ reference of $cell has no current of pin $pin" }
                    lappend pairs $pin [dict get $result currents $pin] [dict get $measured $pin] $floor
                }
                set name [::pisco::contrib::state_name $result]
                foreach {pin ours theirs pin_floor} $pairs {
                    set item [compare $ours $theirs $percent $pin_floor]
                    dict set item where [format "state %s %s at %s %s V %s C" $name $pin $process $vdd $temp]
                    dict set item values [list $ours $theirs]
                    lappend section_items $item
                    if {[dict get $result extrapolated]} { lappend outside_items $item }
                    incr compared
                    if {![dict get $item pass]} {
                        incr failures
                        lappend lines [format "  miss: %s: model %.4g, reference %.4g, error %.2f%%, beyond the limit of %g%% or %g" \
                            [dict get $item where] $ours $theirs [dict get $item signed_pct] $percent $pin_floor]
                    }
                }
                incr state_index
            }
            incr point_index
        }
        lappend items {*}$section_items
        dict set sections $process [dict create worst [worst $section_items] \
            worst_outside [expr {[llength $outside_items] ? [worst $outside_items] : ""}] \
            histogram [histogram [lmap item $section_items {dict get $item signed_pct}]]]
    }
    set head [format "unseen points of %s at %s: %d states x %d points, %d values" \
        $cell [join $processes ,] [llength $states] [llength $points] $compared]
    set pick [worst $items]
    set text [list $head "  worst: [worst_text $pick]"]
    set range [join [limit extrapolated_outside_C] " to "]
    dict for {process section} $sections {
        lappend text "  mos_$process worst: [worst_text [dict get $section worst]]"
        if {[dict get $section worst_outside] eq ""} {
            lappend text "  mos_$process worst outside $range C: no unseen point lies there"
        } else {
            lappend text "  mos_$process worst outside $range C: [worst_text [dict get $section worst_outside]]"
        }
        lappend text \
            "  mos_$process signed error of every current and power:" [histogram_text [dict get $section histogram]]
    }
    lappend text {*}$lines
    if {$failures} {
        lappend text "UNSEEN FAIL $cell: $failures of $compared values beyond the limit"
    } else {
        lappend text "UNSEEN PASS $cell"
    }
    publish $text $report $title
    return [dict create cell $cell failures $failures compared $compared worst $pick sections $sections]
}

# Prints the lines of a report, and writes them after the title line when a file is named
proc ::pisco::check::publish {lines report title} {
    set text [join $lines \n]
    puts $text
    if {$report ne ""} {
        file mkdir [file dirname $report]
        ::pisco::ngspice::write_atomic $report [expr {$title eq "" ? "" : "$title\n"}]$text\n
    }
}

# One line of a worst value: where, the value under its label, the reference and the error,
# each with the unit that the item's values carry after the two numbers, if any
proc ::pisco::check::worst_text {item {label model}} {
    lassign [dict get $item values] ours theirs unit
    set unit [expr {$unit eq "" ? "" : " $unit"}]
    return [format "%s: %s %.4g%s, reference %.4g%s, error %.3g%s (%.2f%%), %.0f%% of its allowance" \
        [dict get $item where] $label $ours $unit $theirs $unit [dict get $item error] $unit [dict get $item signed_pct] \
        [expr {100.0 * [dict get $item error] / [dict get $item allowed]}]]
}
