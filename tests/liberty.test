source [file join [file dirname [file normalize [info script]]] common.tcl]

# LIBERTY READER
# Groups as nested dicts: {type name attributes {name value ...} groups {...}}
proc read_liberty {path} {
    set stack [list [dict create type root name "" attributes {} groups {}]]
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match /* $line]} continue
        if {[regexp {^(\w+)\s*\(([^)]*)\)\s*\{$} $line -> type name]} {
            lappend stack [dict create type $type name [string trim $name] attributes {} groups {}]
        } elseif {$line eq "\}"} {
            set group [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            set parent [lindex $stack end]
            dict lappend parent groups $group
            lset stack end $parent
        } elseif {[regexp {^(\w+)\s*:\s*(.*?)\s*;$} $line -> name value]} {
            set parent [lindex $stack end]
            dict lappend parent attributes $name [string trim $value \"]
            lset stack end $parent
        } elseif {[regexp {^(\w+)\s*\((.*)\)\s*;$} $line -> name value]} {
            set parent [lindex $stack end]
            dict lappend parent attributes $name $value
            lset stack end $parent
        } else {
            error "unread Liberty line: $line"
        }
    }
    if {[llength $stack] != 1} { error "unbalanced braces in $path" }
    return [lindex [dict get [lindex $stack 0] groups] 0]
}

proc groups {group type} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type} { lappend found $child }
    }
    return $found
}

proc attribute {group name} {
    set values [dict get $group attributes]
    set found {}
    foreach {key value} $values {
        if {$key eq $name} { lappend found $value }
    }
    if {[llength $found] != 1} { error "[dict get $group type] ([dict get $group name]) has [llength $found] $name" }
    return [lindex $found 0]
}

proc cell_group {library name} {
    foreach cell [groups $library cell] {
        if {[dict get $cell name] eq $name} { return $cell }
    }
    error "no cell $name"
}

proc locked_corners {} {
    set corners {}
    set name ""
    foreach line [split [read_text [file join $::tests_dir .. signoff pisco.limits.toml]] \n] {
        if {[regexp {^(\w+)\s*=\s*"?([^"]*)"?\s*$} $line -> key value]} {
            if {$key eq "name"} { set name $value }
            if {$key in {process vdd temp} && $name ne ""} { dict set corners $name $key $value }
        }
    }
    return $corners
}

proc when_holds {when pins vector} {
    foreach literal [split $when &] {
        set negated [string match !* $literal]
        set pin [string trimleft $literal !]
        set index [lsearch -exact $pins $pin]
        if {$index < 0} { error "when string $when names $pin, which is no input" }
        if {[lindex $vector $index] == $negated} { return 0 }
    }
    return 1
}

test_kit
set shipped [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]

# HEADER
# Header of one Liberty file against its corner, as a list of what differs
proc header_faults {path name corner} {
    set library [read_liberty $path]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set wrong {}
    foreach {value wanted} [list [attribute $library nom_voltage] $vdd [attribute $library nom_temperature] $temp] {
        if {$value != $wanted} { lappend wrong "$name: $value not $wanted" }
    }
    set conditions [lindex [groups $library operating_conditions] 0]
    if {[attribute $conditions voltage] != $vdd || [attribute $conditions temperature] != $temp} {
        lappend wrong "$name: operating conditions"
    }
    if {[attribute $library default_operating_conditions] ne [dict get $conditions name]} {
        lappend wrong "$name: default_operating_conditions"
    }
    set maps {}
    foreach {key value} [dict get $library attributes] {
        if {$key eq "voltage_map"} { lappend maps [split [string map {" " ""} $value] ,] }
    }
    if {[llength $maps] != 2 || [lindex $maps 0 0] ne "VDD" || [lindex $maps 0 1] != $vdd
        || [lindex $maps 1] ne {VSS 0}} {
        lappend wrong "$name: voltage_map $maps"
    }
    if {[dict get $library name] ne "pisco_sg13g2_stdcell_$name"} { lappend wrong "$name: library name" }
    return $wrong
}

test liberty-header-every-corner {each corner's header states its own voltage and temperature} -body {
    set corners [locked_corners]
    set wrong {}
    dict for {name corner} $corners {
        set path [file join $::test_build liberty_header_$name.lib]
        set channel [open $path w]
        puts $channel [join [::pisco::liberty::header $name $corner $shipped] \n]
        puts $channel "\}"
        close $channel
        lappend wrong {*}[header_faults $path $name $corner]
    }
    list [dict size $corners] $wrong
} -result {9 {}}

# The flow's own files, so make lib must run before this suite
test liberty-header-every-written-file {every Liberty file of make lib states its corner's voltage and temperature} -body {
    set corners [locked_corners]
    set folder [file join $::tests_dir .. build lib]
    set written [lsort [glob -nocomplain -directory $folder -tails pisco_sg13g2_stdcell_*.lib]]
    set wanted [lsort [lmap name [dict keys $corners] {string cat pisco_sg13g2_stdcell_ $name .lib}]]
    if {$written ne $wanted} { error "build/lib holds {$written}, not the locked corners' {$wanted}" }
    set wrong {}
    dict for {name corner} $corners {
        lappend wrong {*}[header_faults [file join $folder pisco_sg13g2_stdcell_$name.lib] $name $corner]
    }
    list [llength $written] $wrong
} -result {9 {}}

test liberty-header-faults-seen {the header comparison sees a wrong voltage, temperature and name} -body {
    set path [file join $::test_build liberty_header_wrong.lib]
    set channel [open $path w]
    puts $channel [join [::pisco::liberty::header typ_1p50V_25C {process tt vdd 1.50 temp 25} $shipped] \n]
    puts $channel "\}"
    close $channel
    header_faults $path slow_1p08V_125C {process ss vdd 1.08 temp 125}
} -result {{slow_1p08V_125C: 1.5 not 1.08} {slow_1p08V_125C: 25 not 125} {slow_1p08V_125C: operating conditions} {slow_1p08V_125C: voltage_map {VDD 1.5} {VSS 0}} {slow_1p08V_125C: library name}}

test liberty-header-units-follow-shipped {units and thresholds are the shipped typical file's} -body {
    set corner {process ss vdd 1.08 temp 125}
    set path [file join $::test_build liberty_header_units.lib]
    set channel [open $path w]
    puts $channel [join [::pisco::liberty::header slow_1p08V_125C $corner $shipped] \n]
    puts $channel "\}"
    close $channel
    set written [dict get [read_liberty $path] attributes]
    set original [::pisco::liberty::shipped_header $shipped]
    set differ {}
    foreach name [concat $::pisco::liberty::units $::pisco::liberty::thresholds] {
        set value [dict get $written $name]
        set shipped_value [string trim [dict get $original $name] ()]
        if {[string map {" " ""} [string trim $value \"]] ne [string map {" " ""} $shipped_value]} {
            lappend differ $name
        }
    }
    set differ
} -result {}

test liberty-header-missing-attribute {a shipped file without a unit fails} -body {
    ::pisco::liberty::header typ_1p20V_25C {process tt vdd 1.2 temp 25} [file join $::tests_dir cases liberty no_current_unit.lib]
} -returnCodes error -match glob -result {*has no current_unit}

test liberty-units-garbled {a unit that is not understood fails} -body {
    ::pisco::liberty::scale {current_unit 1xA} current_unit
} -returnCodes error -match glob -result {*not understood}

test liberty-units-scale {pA to the shipped 1uA and pW to 1pW} -body {
    set header [::pisco::liberty::shipped_header $shipped]
    list [::pisco::liberty::scale $header current_unit] [::pisco::liberty::scale $header leakage_power_unit] \
        [::pisco::liberty::scale $header capacitive_load_unit]
} -result {1e-6 1.0 1.0}

test liberty-header-flow {the header comment names the running flow script} -body {
    set ::pisco::flow flows/unseen.tcl
    set named [lindex [::pisco::liberty::header typ_1p20V_25C {process tt vdd 1.2 temp 25} $shipped] 0]
    unset ::pisco::flow
    set unnamed [lindex [::pisco::liberty::header typ_1p20V_25C {process tt vdd 1.2 temp 25} $shipped] 0]
    list $named $unnamed
} -cleanup {
    unset -nocomplain ::pisco::flow
} -result {{/* written by bin/pisco flows/unseen.tcl (write_liberty -corner typ_1p20V_25C) */} {/* written by the pisco package (write_liberty -corner typ_1p20V_25C) */}}

# CELLS
define_corner typ_1p20V_25C -process tt -vdd 1.20 -temp 25
define_cell sg13g2_nor4_2
define_cell sg13g2_buf_8
char_leakage

test liberty-before-char-capacitance {write_liberty before char_capacitance writes no file} -setup {
    set dir [file join $::test_build lib_without_capacitance]
    file delete -force $dir
} -body {
    list [catch {write_liberty -corner typ_1p20V_25C -dir $dir} message] $message \
        [file exists [file join $dir pisco_sg13g2_stdcell_typ_1p20V_25C.lib]]
} -result {1 {no capacitance of cell sg13g2_nor4_2 at corner typ_1p20V_25C (run char_capacitance first)} 0}

char_capacitance -jobs 2
set written [write_liberty -corner typ_1p20V_25C -dir [file join $::test_build lib]]
set library [read_liberty $written]

test liberty-capacitance-as-measured {every input carries the capacitances of a fresh measurement} -body {
    set measured [::pisco::capacitance::measure {sg13g2_nor4_2 {A B C D} sg13g2_buf_8 A} \
        [::pisco::corner typ_1p20V_25C] 2]
    set faults {}
    set count 0
    dict for {name pins} $measured {
        foreach pin [groups [cell_group $library $name] pin] {
            if {[attribute $pin direction] ne "input"} continue
            foreach key {capacitance rise_capacitance fall_capacitance} {
                set wanted [::pisco::liberty::format_value [dict get $pins [dict get $pin name] $key]]
                if {[attribute $pin $key] ne $wanted} { lappend faults "$name [dict get $pin name] $key" }
                incr count
            }
        }
    }
    list $count $faults
} -result {15 {}}

test liberty-writes-without-simulation {write_liberty runs no simulation and writes the same text again} -setup {
    rename ::pisco::ngspice::run ::pisco::ngspice::real_run
    proc ::pisco::ngspice::run {args} { error "a simulation was started" }
} -body {
    set again [write_liberty -corner typ_1p20V_25C -dir [file join $::test_build lib_again]]
    expr {[read_text $again] eq [read_text $written]}
} -cleanup {
    rename ::pisco::ngspice::run {}
    rename ::pisco::ngspice::real_run ::pisco::ngspice::run
} -result 1

test liberty-cell-area {area is the kit LEF's SIZE} -body {
    list [attribute [cell_group $library sg13g2_nor4_2] area] [attribute [cell_group $library sg13g2_buf_8] area]
} -result {21.7728 23.5872}

test liberty-lef-site-after-macro {a SITE's SIZE after a MACRO leaves the macro's area alone} -body {
    ::pisco::liberty::lef_areas [file join $::tests_dir cases liberty site_after_macro.lef]
} -result {cell_a 2.0 cell_b 1.5}

test liberty-one-group-per-state {every input vector is named by exactly one leakage_power when string} -body {
    set cell [cell_group $library sg13g2_nor4_2]
    set whens [lmap group [groups $cell leakage_power] {attribute $group when}]
    set counts {}
    for {set index 0} {$index < 16} {incr index} {
        set vector [::pisco::logic::vector $index 4]
        set hits 0
        foreach when $whens { incr hits [when_holds $when {A B C D} $vector] }
        lappend counts $hits
    }
    list [llength $whens] [lsort -unique $counts] [lsort -unique [lmap group [groups $cell leakage_power] {attribute $group related_pg_pin}]]
} -result {16 1 VDD}

test liberty-cell-leakage-is-mean {cell_leakage_power is the mean of the states} -body {
    set cell [cell_group $library sg13g2_nor4_2]
    set values [lmap group [groups $cell leakage_power] {attribute $group value}]
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    expr {abs($mean - [attribute $cell cell_leakage_power]) < 1e-3}
} -result 1

test liberty-leakage-current-conserved {pg currents and gate leakage of every state add up to zero} -body {
    set worst 0.0
    foreach name {sg13g2_nor4_2 sg13g2_buf_8} {
        foreach group [groups [cell_group $library $name] leakage_current] {
            set sum 0.0
            set scale 0.0
            foreach child [dict get $group groups] {
                foreach {key value} [dict get $child attributes] {
                    set sum [expr {$sum + $value}]
                    set scale [expr {max($scale, abs($value))}]
                }
            }
            set worst [expr {max($worst, abs($sum) / $scale)}]
        }
    }
    expr {$worst < 1e-4}
} -result 1

# A state's currents read back from the Liberty file against a direct IDDQ run of the cell
test liberty-leakage-current-second-simulation {pg_current and gate_leakage of one state match ngspice} -body {
    set cell [cell_group $library sg13g2_nor4_2]
    set vector {1 0 0 0}
    set state ""
    foreach group [groups $cell leakage_current] {
        if {[when_holds [attribute $group when] {A B C D} $vector]} { set state $group }
    }
    set read {}
    foreach child [dict get $state groups] {
        foreach {key value} [dict get $child attributes] {
            dict set read [dict get $child name] [expr {$value * 1e6}]
        }
    }
    set reference [dict get [::pisco::iddq::reference sg13g2_nor4_2 {A B C D} {} [list [list $vector {}]] tt {{1.2 25}} 2] 0,0]
    set errors {}
    foreach pin {VDD A B C D} {
        lappend errors [expr {abs([dict get $read $pin] - [dict get $reference $pin]) / abs([dict get $reference $pin])}]
    }
    lappend errors [expr {abs(-[dict get $read VSS] - [dict get $reference VSS]) / [dict get $reference VSS]}]
    expr {[tcl::mathfunc::max {*}$errors] < 0.01}
} -result 1

test liberty-power-second-simulation {leakage_power of one state is VDD times the current from the sources at 1} -body {
    set cell [cell_group $library sg13g2_nor4_2]
    set vector {1 1 0 1}
    foreach group [groups $cell leakage_power] {
        if {[when_holds [attribute $group when] {A B C D} $vector]} { set value [attribute $group value] }
    }
    set reference [dict get [::pisco::iddq::reference sg13g2_nor4_2 {A B C D} {} [list [list $vector {}]] tt {{1.2 25}} 2] 0,0]
    set delivered [expr {[dict get $reference VDD] + [dict get $reference A] + [dict get $reference B] + [dict get $reference D]}]
    expr {abs($value - 1.2 * $delivered) / (1.2 * $delivered) < 0.01}
} -result 1

test liberty-pins {inputs carry capacitance and supplies, the output its function} -body {
    set cell [cell_group $library sg13g2_nor4_2]
    set result {}
    foreach pin [groups $cell pin] {
        set direction [attribute $pin direction]
        if {$direction eq "input"} {
            lappend result [dict get $pin name] [expr {[attribute $pin capacitance] > 0}] [attribute $pin related_power_pin]
        } else {
            lappend result [dict get $pin name] [attribute $pin function]
        }
    }
    set result
} -result {A 1 VDD B 1 VDD C 1 VDD D 1 VDD Y !A&!B&!C&!D}

test liberty-corner-outside-grid {a corner outside the grid is refused} -body {
    define_corner too_hot -process tt -vdd 1.2 -temp 155
    write_liberty -corner too_hot -dir [file join $::test_build lib]
} -returnCodes error -match glob -result {*outside the grid*}

# THREE-STATE OUTPUT ON A BUS

test_kit
define_corner typ_1p20V_25C -process tt -vdd 1.20 -temp 25
define_cell sg13g2_ebufn_2
char_leakage -process tt -jobs 2
char_capacitance -jobs 2
set bus_library [read_liberty [write_liberty -corner typ_1p20V_25C -dir [file join $::test_build lib_bus]]]
set bus_states {{{0 1} 0} {{0 1} 1} {{1 1} 0} {{1 1} 1}}
set bus_reference [::pisco::iddq::reference sg13g2_ebufn_2 {A TE_B} Z $bus_states tt {{1.2 25}} 2]

# A disabled state's group holds the greater of its two bus powers, checked here against a
# direct run of the cell with Z held by its own source at each level
test liberty-bus-greater-power {each disabled state of sg13g2_ebufn_2 writes the greater bus power of a direct run} -body {
    set cell [cell_group $bus_library sg13g2_ebufn_2]
    set result {}
    foreach vector {{0 1} {1 1}} {
        set powers {}
        foreach bus {0 1} {
            set index [lsearch -exact $bus_states [list $vector $bus]]
            set measured [dict get $bus_reference 0,$index]
            set delivered [expr {[dict get $measured VDD] + [lindex $vector 0] * [dict get $measured A] + [dict get $measured TE_B] + $bus * [dict get $measured Z]}]
            lappend powers [expr {1.2 * $delivered}]
        }
        set written {}
        foreach group [groups $cell leakage_power] {
            if {[when_holds [attribute $group when] {A TE_B} $vector]} { lappend written [attribute $group value] }
        }
        set greater [tcl::mathfunc::max {*}$powers]
        lappend result [llength $written] [expr {abs([lindex $written 0] - $greater) / $greater < 0.01}] \
            [expr {[lindex $powers 0] > [lindex $powers 1] ? "bus 0" : "bus 1"}]
    }
    set result
} -result {1 1 {bus 0} 1 1 {bus 0}}

test liberty-bus-leakage-current {a disabled state's leakage_current holds the pg currents of its written bus level} -body {
    set cell [cell_group $bus_library sg13g2_ebufn_2]
    set wrong {}
    foreach vector {{0 1} {1 1}} {
        set measured [dict get $bus_reference 0,[lsearch -exact $bus_states [list $vector 0]]]
        foreach group [groups $cell leakage_current] {
            if {![when_holds [attribute $group when] {A TE_B} $vector]} continue
            foreach child [dict get $group groups] {
                set pin [dict get $child name]
                set value [expr {[lindex [dict get $child attributes] 1] * 1e6}]
                set wanted [expr {$pin eq "VSS" ? -[dict get $measured VSS] : [dict get $measured $pin]}]
                if {abs($value - $wanted) > 0.01 * abs($wanted)} { lappend wrong "$vector $pin: $value pA, direct run $wanted pA" }
            }
        }
    }
    set wrong
} -result {}

test liberty-bus-pin {Z carries its function, three_state and a driver-off capacitance} -body {
    set cell [cell_group $bus_library sg13g2_ebufn_2]
    foreach pin [groups $cell pin] {
        if {[dict get $pin name] ne "Z"} continue
        return [list [attribute $pin direction] [attribute $pin function] [attribute $pin three_state] \
            [expr {[attribute $pin capacitance] > 0}] [expr {[attribute $pin rise_capacitance] > 0}] \
            [expr {[attribute $pin fall_capacitance] > 0}]]
    }
    error "no pin Z"
} -result {output A TE_B 1 1 1}

cleanupTests
