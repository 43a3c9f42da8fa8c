namespace eval ::pisco::liberty {
    variable units {capacitive_load_unit current_unit leakage_power_unit pulling_resistance_unit time_unit voltage_unit}
    variable thresholds {input_threshold_pct_fall input_threshold_pct_rise output_threshold_pct_fall
        output_threshold_pct_rise slew_derate_from_library slew_lower_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise}
}

# Top-level attributes of a shipped Liberty file, read up to its first cell
proc ::pisco::liberty::shipped_header {path} {
    if {![file readable $path]} { error "shipped Liberty $path cannot be read" }
    set text [::pisco::ngspice::read_file $path]
    set end [string first "cell (" $text]
    if {$end < 0} { error "shipped Liberty $path has no cell" }
    set header {}
    foreach line [split [string range $text 0 $end] \n] {
        if {[regexp {^\s*([a-z_]+)\s*:\s*(.+?)\s*;\s*$} $line -> name value]} {
            dict set header $name [string trim $value \"]
        } elseif {[regexp {^\s*(capacitive_load_unit)\s*(\([^)]*\))\s*;\s*$} $line -> name value]} {
            dict set header $name $value
        }
    }
    return $header
}

# Factor from our unit (pA, pW, pF, ns) to the library's
proc ::pisco::liberty::scale {header name} {
    if {![dict exists $header $name]} { error "shipped header has no $name" }
    set value [dict get $header $name]
    switch -- $name {
        current_unit {
            if {![regexp {^1([munp]?)A$} $value -> prefix]} { error "current_unit $value is not understood" }
            return [dict get {m 1e-9 u 1e-6 n 1e-3 p 1.0 {} 1e-12} $prefix]
        }
        leakage_power_unit {
            if {![regexp {^1([munp]?)W$} $value -> prefix]} { error "leakage_power_unit $value is not understood" }
            return [dict get {m 1e-9 u 1e-6 n 1e-3 p 1.0 {} 1e-12} $prefix]
        }
        capacitive_load_unit {
            if {![regexp {^\(\s*1\s*,\s*(pf|ff)\s*\)$} [string tolower $value] -> unit]} {
                error "capacitive_load_unit $value is not understood"
            }
            return [dict get {pf 1.0 ff 1e3} $unit]
        }
        time_unit {
            if {![regexp {^(1|10|100)([fpnum]?)s$} $value -> multiplier prefix]} { error "time_unit $value is not understood" }
            set exponent [expr {-9 - [dict get {f -15 p -12 n -9 u -6 m -3 {} 0} $prefix] - [string length $multiplier] + 1}]
            return [expr "1e$exponent"]
        }
    }
    error "no scale for $name"
}

proc ::pisco::liberty::lef_areas {path} {
    if {![file readable $path]} { error "LEF $path cannot be read" }
    set areas {}
    set macro ""
    foreach line [split [::pisco::ngspice::read_file $path] \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> macro]} continue
        if {$macro ne "" && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> width height]} {
            dict set areas $macro [expr {$width * $height}]
            set macro ""
        }
    }
    return $areas
}

proc ::pisco::liberty::format_value {value} {
    return [format %.6g $value]
}

# Library header of one corner. Voltage, temperature and operating conditions come from the
# corner; only units and thresholds follow the shipped typical file.
proc ::pisco::liberty::header {corner_name corner shipped {timed 0}} {
    variable units
    variable thresholds
    set header [shipped_header $shipped]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set name pisco_sg13g2_stdcell_$corner_name
    if {[info exists ::pisco::flow]} {
        set writer "bin/pisco $::pisco::flow"
    } else {
        set writer "the pisco package"
    }
    if {$timed} {
        set measured "pin capacitance, delay and transition tables"
    } else {
        set measured "pin capacitance"
    }
    set lines [list "/* written by $writer (write_liberty -corner $corner_name) */" \
        "library ($name) \{" \
        "  comment : \"state-dependent leakage from PISCO contributor tables, $measured from ngspice transients\";" \
        "  delay_model : table_lookup;"]
    foreach attribute [concat $units $thresholds] {
        if {![dict exists $header $attribute]} { error "shipped Liberty $shipped has no $attribute" }
        set value [dict get $header $attribute]
        if {$attribute eq "capacitive_load_unit"} {
            lappend lines "  $attribute $value;"
        } elseif {[string is double -strict $value]} {
            lappend lines "  $attribute : $value;"
        } else {
            lappend lines "  $attribute : \"$value\";"
        }
    }
    lappend lines "  nom_process : 1;" "  nom_temperature : [format_value $temp];" "  nom_voltage : [format_value $vdd];" \
        "  voltage_map (VDD, [format_value $vdd]);" "  voltage_map (VSS, 0);" \
        "  operating_conditions ($name) \{" "    process : 1;" "    temperature : [format_value $temp];" \
        "    voltage : [format_value $vdd];" "  \}" "  default_operating_conditions : $name;"
    return $lines
}

proc ::pisco::liberty::library {corner_name corner models {shipped ""}} {
    set process [dict get $corner process]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]

    # grid and stored measurements first
    set capacitances {}
    set timings {}
    foreach model $models {
        set cell [dict get $model name]
        set grid [dict get $model grid]
        if {$vdd < [lindex [dict get $grid vdd] 0] || $vdd > [lindex [dict get $grid vdd] end]
            || $temp < [lindex [dict get $grid temp] 0] || $temp > [lindex [dict get $grid temp] end]} {
            error "corner $corner_name lies outside the grid of $cell"
        }
        dict set capacitances $cell [::pisco::capacitance::stored $corner_name $cell]
        set timing [stored_timing $corner_name $model]
        if {[dict size $timing]} { dict set timings $cell $timing }
    }

    set kit [::pisco::kit]
    if {$shipped eq ""} {
        set shipped [::pisco::shipped::kit_path typ_1p20V_25C]
    }
    set header [shipped_header $shipped]
    set areas [lef_areas [dict get $kit lef]]
    set scales [dict create current [scale $header current_unit] power [scale $header leakage_power_unit] \
        capacitance [scale $header capacitive_load_unit]]
    if {[dict size $timings]} { dict set scales time [scale $header time_unit] }

    set lines [header $corner_name $corner $shipped [dict size $timings]]
    dict for {cell timing} $timings {
        lappend lines "  lu_table_template (delay_$cell) \{" "    variable_1 : input_net_transition;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 (\"[number_list [dict get $timing index_1] [dict get $scales time]]\");" \
            "    index_2 (\"[number_list [dict get $timing index_2] [dict get $scales capacitance]]\");" "  \}"
    }
    foreach model $models {
        set cell [dict get $model name]
        if {![dict exists $areas $cell]} { error "cell $cell has no SIZE in the kit LEF" }
        set results [::pisco::evaluate::cell $model $process $vdd $temp]
        set timing [expr {[dict exists $timings $cell] ? [dict get $timings $cell] : {}}]
        lappend lines {*}[cell_group $model $results [dict get $capacitances $cell] [dict get $areas $cell] $timing $scales]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# TIMING

# Stored timing of one cell at one corner, or an empty dict when it has none. Timing that
# cannot be written as it stands is refused whole, so that no file carries part of a cell.
proc ::pisco::liberty::stored_timing {corner_name model} {
    set cell [dict get $model name]
    set timing [::pisco::timing::stored $corner_name $cell]
    set where "write_liberty: timing of cell $cell at corner $corner_name"
    if {[catch {dict size $timing} size]} { error "$where is not a dict" }
    if {!$size} { return {} }
    foreach key {index_1 index_2 groups} {
        if {![dict exists $timing $key]} { error "$where has no $key" }
    }
    foreach axis {index_1 index_2} {
        set values [dict get $timing $axis]
        foreach value $values { ::pisco::written::number $value "$where $axis" }
        ::pisco::timing::check_axis $values "$where $axis"
    }
    set rows [llength [dict get $timing index_1]]
    set columns [llength [dict get $timing index_2]]

    set groups [dict get $timing groups]
    if {![llength $groups]} { error "$where has no timing group" }
    set outputs [dict get $model outputs]
    set inputs [dict get $model inputs]
    set number 0
    foreach group $groups {
        incr number
        foreach key {output pin sense tables} {
            if {[catch {dict exists $group $key} found] || !$found} { error "$where: group $number has no $key" }
        }
        set arc "[dict get $group pin] to [dict get $group output]"
        if {[dict get $group output] ni $outputs} { error "$where: group $number ($arc) names no output of the cell" }
        if {[dict get $group pin] ni $inputs} { error "$where: group $number ($arc) names no input of the cell" }
        if {[dict exists $model three_state [dict get $group output]]} {
            error "$where: group $number ($arc) ends on a three-state output, which has no combinational arc"
        }
        if {[dict get $group sense] ni {positive_unate negative_unate}} {
            error "$where: group $number ($arc) has sense '[dict get $group sense]', not positive_unate or negative_unate"
        }
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            if {[catch {dict exists [dict get $group tables] $name} found] || !$found} {
                error "$where: group $number ($arc) has no $name"
            }
            set table [dict get $group tables $name]
            if {[llength $table] != $rows} {
                error "$where: $name of $arc has [llength $table] rows, not one for each of the $rows index_1 values"
            }
            foreach row $table {
                if {[llength $row] != $columns} {
                    error "$where: $name of $arc has a row of [llength $row] values, not one for each of the $columns index_2 values"
                }
                foreach value $row { ::pisco::written::number $value "$where $name of $arc" }
            }
        }
    }
    return $timing
}

proc ::pisco::liberty::number_list {values factor} {
    return [join [lmap value $values { format_value [expr {$value * $factor}] }] ", "]
}

# One timing group as the kit writes it, times scaled by time_scale and loads by cap_scale
proc ::pisco::liberty::timing_group {cell timing group time_scale cap_scale} {
    set index_1 [number_list [dict get $timing index_1] $time_scale]
    set index_2 [number_list [dict get $timing index_2] $cap_scale]
    set lines [list "      timing () \{" "        related_pin : \"[dict get $group pin]\";" \
        "        timing_sense : [dict get $group sense];" "        timing_type : combinational;"]
    foreach name {cell_rise rise_transition cell_fall fall_transition} {
        lappend lines "        $name (delay_$cell) \{" "          index_1 (\"$index_1\");" "          index_2 (\"$index_2\");" \
            "          values ( \\"
        set rows [lmap row [dict get $group tables $name] { string cat \" [number_list $row $time_scale] \" }]
        foreach row [lrange $rows 0 end-1] {
            lappend lines "            $row, \\"
        }
        lappend lines "            [lindex $rows end] \\" "          );" "        \}"
    }
    lappend lines "      \}"
    return $lines
}

proc ::pisco::liberty::cell_group {model results capacitances area timing scales} {
    set cell [dict get $model name]
    set inputs [dict get $model inputs]
    set current_scale [dict get $scales current]
    set power_scale [dict get $scales power]
    set cap_scale [dict get $scales capacitance]
    set groups [expr {[dict size $timing] ? [dict get $timing groups] : {}}]
    set related [lsort -unique [lmap group $groups { dict get $group pin }]]
    set lines [list "  cell ($cell) \{" "    area : [format_value $area];" \
        "    cell_leakage_power : [format_value [expr {[::pisco::evaluate::mean_power $results] * $power_scale}]];" \
        "    pg_pin (VDD) \{" "      pg_type : primary_power;" "      voltage_name : VDD;" "    \}" \
        "    pg_pin (VSS) \{" "      pg_type : primary_ground;" "      voltage_name : VSS;" "    \}"]
    # a disabled state writes its greater bus power, and the currents of that bus level
    set written [lmap {vector group} [::pisco::evaluate::by_vector $results] {::pisco::evaluate::written $group}]
    foreach result $written {
        lappend lines "    leakage_power () \{" "      when : \"[dict get $result when]\";" \
            "      related_pg_pin : VDD;" "      value : [format_value [expr {[dict get $result power] * $power_scale}]];" "    \}"
    }
    foreach result $written {
        set currents [dict get $result currents]
        lappend lines "    leakage_current () \{" "      when : \"[dict get $result when]\";" \
            "      pg_current (VDD) \{" "        value : [format_value [expr {[dict get $currents VDD] * $current_scale}]];" "      \}" \
            "      pg_current (VSS) \{" "        value : [format_value [expr {-[dict get $currents VSS] * $current_scale}]];" "      \}"
        foreach pin $inputs bit [dict get $result vector] {
            set attribute [expr {$bit ? "input_high_value" : "input_low_value"}]
            lappend lines "      gate_leakage ($pin) \{" \
                "        $attribute : [format_value [expr {[dict get $currents $pin] * $current_scale}]];" "      \}"
        }
        lappend lines "    \}"
    }
    foreach pin $inputs {
        if {![dict exists $capacitances $pin]} { error "cell $cell: no capacitance for pin $pin" }
        set measured [dict get $capacitances $pin]
        lappend lines "    pin ($pin) \{" "      direction : input;" \
            "      related_power_pin : VDD;" "      related_ground_pin : VSS;"
        foreach key {capacitance rise_capacitance fall_capacitance} {
            lappend lines "      $key : [format_value [expr {[dict get $measured $key] * $cap_scale}]];"
        }
        if {$pin in $related} {
            lappend lines "      max_transition : [format_value [expr {[lindex [dict get $timing index_1] end] * [dict get $scales time]}]];"
        }
        lappend lines "    \}"
    }
    foreach pin [dict get $model outputs] {
        lappend lines "    pin ($pin) \{" "      direction : output;" \
            "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
            "      function : \"[dict get $model functions $pin]\";"
        if {[dict exists $model three_state $pin]} {
            lappend lines "      three_state : \"[dict get $model three_state $pin]\";"
            if {![dict exists $capacitances $pin]} { error "cell $cell: no capacitance for three-state pin $pin" }
            foreach key {capacitance rise_capacitance fall_capacitance} {
                lappend lines "      $key : [format_value [expr {[dict get $capacitances $pin $key] * $cap_scale}]];"
            }
        }
        set arcs {}
        foreach group $groups {
            if {[dict get $group output] eq $pin} { lappend arcs $group }
        }
        if {[llength $arcs]} {
            lappend lines "      max_capacitance : [format_value [expr {[lindex [dict get $timing index_2] end] * $cap_scale}]];"
        }
        foreach group $arcs {
            lappend lines {*}[timing_group $cell $timing $group [dict get $scales time] $cap_scale]
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return $lines
}
