namespace eval ::pisco::written {
    variable prefixes {f 1e-3 p 1.0 n 1e3 u 1e6 m 1e9 {} 1e12}    ;# to pico
}

# LIBERTY READER

# Tokens of a Liberty text as a flat list of token and line. Comments and line continuations
# are dropped. Text that no token takes, such as an unmatched quote, is refused rather than
# skipped, because a skipped group would read as zero.
proc ::pisco::written::tokens {text path} {
    set pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\]|\\.)*"|[{}():;,]|\\\n|[^\s{}():;,"\\]+}
    set tokens {}
    set line 1
    set end 0
    foreach pair [regexp -all -inline -indices $pattern $text] {
        lassign $pair first last
        set gap [string range $text $end [expr {$first - 1}]]
        if {[string trim $gap] ne ""} { error "$path line $line: cannot read '[string trim $gap]'" }
        incr line [regexp -all \n $gap]
        set token [string range $text $first $last]
        if {[string match {/\**} $token]} {
            if {[string length $token] < 4 || ![string match {*\*/} $token]} {
                error "$path line $line: comment is not closed"
            }
        } elseif {$token ne "\\\n"} {
            lappend tokens $token $line
        }
        incr line [regexp -all \n $token]
        set end [expr {$last + 1}]
    }
    set rest [string trim [string range $text $end end]]
    if {$rest ne ""} { error "$path line $line: cannot read '$rest'" }
    return $tokens
}

proc ::pisco::written::is_value {token} {
    return [expr {$token ni {\{ \} ( ) : ; ,} && $token ne ""}]
}

proc ::pisco::written::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string map [list "\\\n" ""] [string range $token 1 end-1]]
    }
    return $token
}

# Statements up to the closing brace of the enclosing group. Each is a dict: kind (simple,
# complex or group), name, line, and value, arguments or arguments and body.
proc ::pisco::written::statements {tokens index_name path} {
    upvar $index_name index
    set result {}
    set count [llength $tokens]
    while {$index < $count} {
        set name [lindex $tokens $index]
        set line [lindex $tokens $index+1]
        if {$name eq "\}"} break
        set next [lindex $tokens $index+2]
        if {![is_value $name] || [string index $name 0] eq "\""} {
            error "$path line $line: expected a name, found '$name'"
        }
        if {$next eq ":"} {
            set value [lindex $tokens $index+4]
            if {![is_value $value] || [lindex $tokens $index+6] ne ";"} {
                error "$path line $line: attribute $name is not 'name : value ;'"
            }
            lappend result [dict create kind simple name $name line $line value [unquote $value]]
            incr index 8
            continue
        }
        if {$next ne "("} { error "$path line $line: '$name' is followed by '$next', not ':' or '('" }

        # arguments, then a semicolon or a body
        incr index 4
        set arguments {}
        while {[lindex $tokens $index] ne ")"} {
            set value [lindex $tokens $index]
            if {![is_value $value]} { error "$path line $line: argument list of $name is not closed or holds '$value'" }
            lappend arguments [unquote $value]
            incr index 2
            if {[lindex $tokens $index] eq ","} {
                incr index 2
                if {[lindex $tokens $index] eq ")"} { error "$path line $line: argument list of $name ends in a comma" }
            } elseif {[lindex $tokens $index] ne ")"} {
                error "$path line $line: arguments of $name are not separated by commas"
            }
        }
        incr index 2
        set after [lindex $tokens $index]
        if {$after eq ";"} {
            lappend result [dict create kind complex name $name line $line arguments $arguments]
            incr index 2
        } elseif {$after eq "\{"} {
            incr index 2
            set body [statements $tokens index $path]
            if {[lindex $tokens $index] ne "\}"} { error "$path line $line: group $name is not closed" }
            incr index 2
            lappend result [dict create kind group name $name line $line arguments $arguments body $body]
        } else {
            error "$path line $line: $name (...) is followed by '$after', not ';' or '\{'"
        }
    }
    return $result
}

proc ::pisco::written::parse {text path} {
    set tokens [tokens $text $path]
    set index 0
    set result [statements $tokens index $path]
    if {$index < [llength $tokens]} {
        error "$path line [lindex $tokens $index+1]: '[lindex $tokens $index]' closes no group"
    }
    return $result
}

# Simple attributes of a group body as name -> value; a name given twice is refused
proc ::pisco::written::simple {body where} {
    set attributes {}
    foreach statement $body {
        if {[dict get $statement kind] ne "simple"} continue
        set name [dict get $statement name]
        if {[dict exists $attributes $name]} { error "$where: $name is given twice (line [dict get $statement line])" }
        dict set attributes $name [dict get $statement value]
    }
    return $attributes
}

proc ::pisco::written::groups {body name} {
    set result {}
    foreach statement $body {
        if {[dict get $statement kind] eq "group" && [dict get $statement name] eq $name} { lappend result $statement }
    }
    return $result
}

# Refuses any statement of a group body that the reader does not know, so that nothing that
# could change a value is passed over
proc ::pisco::written::known {body allowed where} {
    foreach statement $body {
        set key "[dict get $statement kind] [dict get $statement name]"
        if {$key ni $allowed} {
            error "$where: [dict get $statement kind] attribute or group [dict get $statement name] at line [dict get $statement line] is not understood"
        }
    }
}

# A decimal number by the option reader's rule, so that 012 reads as twelve
proc ::pisco::written::number {value where} {
    if {[catch {::pisco::value number $value} number]} { error "$where: '$value' is not a number" }
    return $number
}

# Factor from the file's unit to pW or pA
proc ::pisco::written::unit {attributes name base path} {
    variable prefixes
    if {![dict exists $attributes $name]} { error "$path has no $name, so its values cannot be read" }
    set text [dict get $attributes $name]
    if {![regexp "^(1|10|100)(\[fpnum\]?)$base\$" $text -> multiplier prefix]} {
        error "$path: $name '$text' is not understood"
    }
    return [expr {$multiplier * [dict get $prefixes $prefix]}]
}

# The library group of a written file: name, simple attributes, complex attributes and cells
proc ::pisco::written::read_library {path} {
    if {![file isfile $path] || ![file readable $path]} { error "Liberty $path cannot be read" }
    set top [parse [::pisco::ngspice::read_file $path] $path]
    if {[llength $top] != 1 || [dict get [lindex $top 0] kind] ne "group" || [dict get [lindex $top 0] name] ne "library"} {
        error "$path does not hold exactly one library group"
    }
    set library [lindex $top 0]
    set body [dict get $library body]
    set cells {}
    foreach group [groups $body cell] {
        if {[llength [dict get $group arguments]] != 1} { error "$path line [dict get $group line]: cell group names [llength [dict get $group arguments]] cells" }
        set name [lindex [dict get $group arguments] 0]
        if {[dict exists $cells $name]} { error "$path: cell $name appears twice" }
        dict set cells $name $group
    }
    set complex {}
    foreach statement $body {
        if {[dict get $statement kind] eq "complex"} {
            dict lappend complex [dict get $statement name] [dict get $statement arguments]
        }
    }
    return [dict create name [dict get $library arguments] attributes [simple $body "$path library"] \
        complex $complex cells $cells]
}

# Checks that a file was written for the named corner: its library name carries the corner,
# and so its process section, and its nominal voltage and temperature are the corner's
proc ::pisco::written::corner_check {library path corner_name corner} {
    set wanted pisco_sg13g2_stdcell_$corner_name
    if {[dict get $library name] ne $wanted} {
        error "$path holds library '[dict get $library name]', not $wanted, so it was not written for corner $corner_name"
    }
    nominal_check $library $path $corner_name $corner
    if {[dict exists $library complex voltage_map]} {
        foreach arguments [dict get $library complex voltage_map] {
            if {[lindex $arguments 0] ne "VDD"} continue
            if {abs([number [lindex $arguments 1] "$path voltage_map (VDD)"] - [dict get $corner vdd]) > 1e-6} {
                error "$path maps VDD to [lindex $arguments 1] V, corner $corner_name has [dict get $corner vdd] V"
            }
        }
    }
}

# Nominal voltage and temperature of a library against a corner
proc ::pisco::written::nominal_check {library path corner_name corner} {
    set attributes [dict get $library attributes]
    foreach {attribute key unit} {nom_voltage vdd V nom_temperature temp C} {
        if {![dict exists $attributes $attribute]} { error "$path has no $attribute" }
        set value [number [dict get $attributes $attribute] "$path $attribute"]
        if {abs($value - [dict get $corner $key]) > 1e-6} {
            error "$path has $attribute $value $unit, corner $corner_name has [dict get $corner $key] $unit"
        }
    }
}

# Checks every literal of an expression against the inputs, term by term, so that a term
# after one that holds is checked too
proc ::pisco::written::check_expression {text inputs where} {
    set zeros [lrepeat [llength $inputs] 0]
    foreach part [concat [list $text] [split $text |]] {
        if {[catch {::pisco::logic::holds $part $inputs $zeros} message]} {
            error "$where: '$text' does not read as a sum of products of the inputs $inputs ($message)"
        }
    }
}

# Input pins in file order, and the function and three-state condition of each output
proc ::pisco::written::pins {body where} {
    set pins [dict create inputs {} outputs {} functions {} three_state {}]
    foreach pin [groups $body pin] {
        if {[llength [dict get $pin arguments]] != 1} { error "$where line [dict get $pin line]: pin group names [llength [dict get $pin arguments]] pins" }
        set name [lindex [dict get $pin arguments] 0]
        set attributes [simple [dict get $pin body] "$where pin $name"]
        if {![dict exists $attributes direction]} { error "$where pin $name has no direction" }
        switch -- [dict get $attributes direction] {
            input { dict lappend pins inputs $name }
            output {
                dict lappend pins outputs $name
                if {[dict exists $attributes three_state]} { dict set pins three_state $name [dict get $attributes three_state] }
                if {[dict exists $attributes function]} { dict set pins functions $name [dict get $attributes function] }
            }
            default { error "$where pin $name has direction '[dict get $attributes direction]', not input or output" }
        }
    }
    return $pins
}

# The leakage_power groups of a cell body, values scaled to pW
proc ::pisco::written::power_groups {body where power_scale} {
    set powers {}
    foreach leakage [groups $body leakage_power] {
        set at "$where leakage_power at line [dict get $leakage line]"
        known [dict get $leakage body] {{simple when} {simple value} {simple related_pg_pin}} $at
        set attributes [simple [dict get $leakage body] $at]
        foreach name {when value} {
            if {![dict exists $attributes $name]} { error "$at has no $name" }
        }
        lappend powers [dict create line [dict get $leakage line] when [dict get $attributes when] \
            value [expr {[number [dict get $attributes value] "$at value"] * $power_scale}]]
    }
    return $powers
}

# Pins, three-state output and leakage groups of one cell, values in pW and pA. A
# leakage_current group keeps VSS as the current leaving the cell, as the reference does.
proc ::pisco::written::cell_data {group path power_scale current_scale} {
    set cell [lindex [dict get $group arguments] 0]
    set where "$path cell $cell"
    set body [dict get $group body]
    set pins [pins $body $where]
    set inputs [dict get $pins inputs]
    set three_state [dict get $pins three_state]
    set functions [dict get $pins functions]
    if {[dict size $three_state] > 1} { error "$where has more than one three-state output ([dict keys $three_state])" }
    set powers [power_groups $body $where $power_scale]

    set currents {}
    foreach leakage [groups $body leakage_current] {
        set at "$where leakage_current at line [dict get $leakage line]"
        known [dict get $leakage body] {{simple when} {group pg_current} {group gate_leakage}} $at
        set attributes [simple [dict get $leakage body] $at]
        if {![dict exists $attributes when]} { error "$at has no when" }
        set entry [dict create line [dict get $leakage line] when [dict get $attributes when] gate {}]
        foreach pg [groups [dict get $leakage body] pg_current] {
            set pin [lindex [dict get $pg arguments] 0]
            if {[llength [dict get $pg arguments]] != 1 || $pin ni {VDD VSS}} {
                error "$at: pg_current ([join [dict get $pg arguments] ,]) is not VDD or VSS"
            }
            if {[dict exists $entry $pin]} { error "$at: pg_current ($pin) is given twice" }
            known [dict get $pg body] {{simple value}} "$at pg_current ($pin)"
            set values [simple [dict get $pg body] "$at pg_current ($pin)"]
            if {![dict exists $values value]} { error "$at: pg_current ($pin) has no value" }
            set amps [expr {[number [dict get $values value] "$at pg_current ($pin)"] * $current_scale}]
            dict set entry $pin [expr {$pin eq "VSS" ? -$amps : $amps}]
        }
        foreach pin {VDD VSS} {
            if {![dict exists $entry $pin]} { error "$at has no pg_current ($pin)" }
        }
        foreach gate [groups [dict get $leakage body] gate_leakage] {
            set pin [lindex [dict get $gate arguments] 0]
            if {[llength [dict get $gate arguments]] != 1 || $pin ni $inputs} {
                error "$at: gate_leakage ([join [dict get $gate arguments] ,]) is not an input pin"
            }
            if {[dict exists $entry gate $pin]} { error "$at: gate_leakage ($pin) is given twice" }
            known [dict get $gate body] {{simple input_high_value} {simple input_low_value}} "$at gate_leakage ($pin)"
            set values [simple [dict get $gate body] "$at gate_leakage ($pin)"]
            if {![dict size $values]} { error "$at: gate_leakage ($pin) has no value" }
            dict for {name value} $values {
                dict set entry gate $pin $name [expr {[number $value "$at gate_leakage ($pin) $name"] * $current_scale}]
            }
        }
        lappend currents $entry
    }

    foreach entry [concat $powers $currents] {
        check_expression [dict get $entry when] $inputs "$where when at line [dict get $entry line]"
    }
    dict for {pin text} $three_state {
        check_expression $text $inputs "$where three_state of pin $pin"
    }
    return [dict create name $cell inputs $inputs three_state $three_state functions $functions powers $powers currents $currents]
}

# READ-BACK

# Power in pW and currents in pA of one input vector by OpenSTA's rule: every group whose
# when holds adds its value, so a state written twice reads twice and an orphaned vector
# reads zero. The vector follows the order of inputs, which may differ from the file's.
proc ::pisco::written::read_back {data inputs vector} {
    set cell [dict get $data name]
    set power 0.0
    set power_groups 0
    foreach entry [dict get $data powers] {
        if {[::pisco::logic::holds [dict get $entry when] $inputs $vector]} {
            set power [expr {$power + [dict get $entry value]}]
            incr power_groups
        }
    }
    set currents [dict create VDD 0.0 VSS 0.0]
    foreach pin $inputs { dict set currents $pin 0.0 }
    set current_groups 0
    foreach entry [dict get $data currents] {
        if {![::pisco::logic::holds [dict get $entry when] $inputs $vector]} continue
        incr current_groups
        foreach pin {VDD VSS} {
            dict set currents $pin [expr {[dict get $currents $pin] + [dict get $entry $pin]}]
        }
        foreach pin $inputs bit $vector {
            set name [expr {$bit ? "input_high_value" : "input_low_value"}]
            if {![dict exists $entry gate $pin $name]} {
                error "cell $cell: the leakage_current group at line [dict get $entry line] holds for [::pisco::logic::when $vector $inputs] but has no $name of pin $pin"
            }
            dict set currents $pin [expr {[dict get $currents $pin] + [dict get $entry gate $pin $name]}]
        }
    }
    return [dict create power $power currents $currents power_groups $power_groups current_groups $current_groups]
}

proc ::pisco::written::vectors {count} {
    set vectors {}
    for {set state 0} {$state < (1 << $count)} {incr state} {
        lappend vectors [::pisco::logic::vector $state $count]
    }
    return $vectors
}

# Reference of one vector as Liberty holds it: the driven state, or for a disabled state the
# bus level of greater delivered power, bus 0 on a tie. Returns bus level, currents and power.
proc ::pisco::written::reference_state {reference vector disabled vdd} {
    set inputs [dict get $reference inputs]
    set bus_pin [dict get $reference bus_pin]
    set index {}
    set position 0
    foreach state [dict get $reference states] {
        lassign $state bits bus
        dict set index [join $bits ""],$bus $position
        incr position
    }
    set pick {}
    foreach bus [expr {$disabled ? {0 1} : {{}}}] {
        if {![dict exists $index [join $vector ""],$bus]} {
            error "state [::pisco::logic::when $vector $inputs][expr {$bus eq "" ? "" : " (bus $bus)"}] has no IDDQ reference"
        }
        set currents [dict get $reference currents [dict get $index [join $vector ""],$bus]]
        set sources {}
        foreach pin $inputs bit $vector { dict set sources $pin $bit }
        if {$bus ne ""} { dict set sources $bus_pin $bus }
        set power [::pisco::evaluate::power $vdd $sources $currents]
        if {$pick eq "" || $power > [dict get $pick power]} {
            set pick [dict create bus $bus currents $currents power $power]
        }
    }
    return $pick
}

# CHECK

# A written Liberty read back by OpenSTA's rule against the IDDQ reference of char_iddq
# -corner, every state of every named cell
proc ::pisco::written::check {path corner_name corner cells report title} {
    set library [read_library $path]
    corner_check $library $path $corner_name $corner
    set power_scale [unit [dict get $library attributes] leakage_power_unit W $path]
    set current_scale [unit [dict get $library attributes] current_unit A $path]
    set percent [::pisco::check::limit iddq_error_pct]
    set floor [::pisco::check::limit iddq_floor_pA]
    set vdd [dict get $corner vdd]
    if {![llength $cells]} { set cells [dict keys [dict get $library cells]] }
    if {![llength $cells]} { error "$path holds no cell" }

    set items {}
    set lines {}
    set sections {}
    set failures 0
    set compared 0
    set state_count 0
    foreach cell $cells {
        if {![dict exists $library cells $cell]} { error "cell $cell is not in $path" }
        set data [cell_data [dict get $library cells $cell] $path $power_scale $current_scale]
        set reference [::pisco::iddq::at_corner $cell $corner_name $corner]
        set inputs [dict get $reference inputs]
        if {[lsort [dict get $data inputs]] ne [lsort $inputs]} {
            error "$path cell $cell has input pins [dict get $data inputs], the IDDQ reference $inputs"
        }
        set bus_pin [dict get $reference bus_pin]
        if {[dict keys [dict get $data three_state]] ne $bus_pin} {
            error "$path cell $cell has three-state output '[dict keys [dict get $data three_state]]', the IDDQ reference '$bus_pin'"
        }
        set signed {}
        set unmatched {power_groups 0 current_groups 0}
        set repeated {power_groups 0 current_groups 0}
        foreach vector [vectors [llength $inputs]] {
            set disabled [expr {$bus_pin ne "" && [::pisco::logic::holds [dict get $data three_state $bus_pin] $inputs $vector]}]
            if {[catch {reference_state $reference $vector $disabled $vdd} expected]} {
                error "cell $cell at corner $corner_name: $expected"
            }
            set read [read_back $data $inputs $vector]
            foreach kind {power_groups current_groups} {
                if {[dict get $read $kind] == 0} { dict incr unmatched $kind }
                if {[dict get $read $kind] > 1} { dict incr repeated $kind }
            }
            set name [::pisco::logic::when $vector $inputs][expr {[dict get $expected bus] eq "" ? "" : " (bus [dict get $expected bus])"}]
            set pairs [list power [dict get $read power] [dict get $expected power] [expr {$floor * $vdd}] pW]
            foreach pin [concat VDD VSS $inputs] {
                if {![dict exists $expected currents $pin]} { error "the IDDQ reference of $cell has no current of pin $pin" }
                lappend pairs $pin [dict get $read currents $pin] [dict get $expected currents $pin] $floor pA
            }
            foreach {pin ours theirs pin_floor unit} $pairs {
                set item [::pisco::check::compare $ours $theirs $percent $pin_floor]
                dict set item where "$cell state $name $pin"
                dict set item values [list $ours $theirs $unit]
                lappend items $item
                lappend signed [dict get $item signed_pct]
                incr compared
                if {![dict get $item pass]} {
                    incr failures
                    lappend lines [format "  miss: %s at %s: Liberty %.4g %s, reference %.4g %s, error %.2f%%, beyond the limit of %g%% or %g %s" \
                        [dict get $item where] $corner_name $ours $unit $theirs $unit [dict get $item signed_pct] \
                        $percent $pin_floor $unit]
                }
            }
            incr state_count
        }
        lappend sections [format "  %s: %d states, %d leakage_power and %d leakage_current groups" \
                $cell [expr {1 << [llength $inputs]}] [llength [dict get $data powers]] [llength [dict get $data currents]]] \
            [format "    states that no group matches: %d of leakage_power, %d of leakage_current; that two or more match: %d and %d" \
                [dict get $unmatched power_groups] [dict get $unmatched current_groups] \
                [dict get $repeated power_groups] [dict get $repeated current_groups]] \
            "    signed error of every current and power:" [::pisco::check::histogram_text [::pisco::check::histogram $signed]]
    }

    set pick [::pisco::check::worst $items]
    set text [list [format "written Liberty %s at %s (%s, %g V, %g C) read back by the sum of every group whose when holds: %d cells, %d states, %d values" \
            $path $corner_name [dict get $corner process] $vdd [dict get $corner temp] [llength $cells] $state_count $compared] \
        "  worst: [::pisco::check::worst_text $pick Liberty]"]
    lappend text {*}$sections {*}$lines
    if {$failures} {
        lappend text "WRITTEN FAIL $corner_name: $failures of $compared values beyond the limit"
    } else {
        lappend text "WRITTEN PASS $corner_name"
    }
    ::pisco::check::publish $text $report $title
    return [dict create corner $corner_name failures $failures compared $compared worst $pick]
}
