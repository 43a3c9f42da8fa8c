source [file join [file dirname [file normalize [info script]]] common.tcl]

# LIBERTY READER
# Groups as nested dicts: {type name attributes {name value ...} groups {...}}
proc read_liberty {path} {
    set stack [list [dict create type root name "" attributes {} groups {}]]
    # a table's values run over continued lines
    foreach line [split [string map [list "\\\n" ""] [read_text $path]] \n] {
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

test liberty-timing-three-state-refused {a timing group that ends on a three-state output is refused} -setup {
    set dir [file join $::test_build lib_bus_timing]
    file delete -force $dir
} -body {
    set group [dict create output Z pin A sense positive_unate levels {TE_B 0} tables {}]
    foreach name {cell_rise rise_transition cell_fall fall_transition} {
        dict set group tables $name {{0.1 0.2} {0.3 0.4}}
    }
    set ::pisco::timing::results [dict create typ_1p20V_25C [dict create sg13g2_ebufn_2 \
        [dict create index_1 {0.02 1.5} index_2 {0.004 0.25} groups [list $group]]]]
    list [catch {write_liberty -corner typ_1p20V_25C -dir $dir} message] $message \
        [file exists [file join $dir pisco_sg13g2_stdcell_typ_1p20V_25C.lib]]
} -cleanup {
    set ::pisco::timing::results {}
} -result {1 {write_liberty: timing of cell sg13g2_ebufn_2 at corner typ_1p20V_25C: group 1 (A to Z) ends on a three-state output, which has no combinational arc} 0}

# TIMING

test_kit
define_corner typ_1p20V_25C -process tt -vdd 1.20 -temp 25
define_cell sg13g2_inv_1
define_cell sg13g2_nand2_1
define_cell sg13g2_buf_8
char_leakage -jobs 2
char_capacitance -jobs 2

# Made-up timing on a 3 x 2 grid. Entry (row, column) of table kind (1 cell_rise,
# 2 rise_transition, 3 cell_fall, 4 fall_transition) of the nth group from first on is
# first + n - 1 + kind/10 + row/100 + column/1000, so every entry differs and names itself.
proc made_up_timing {first arcs} {
    set timing [dict create index_1 {0.02 0.3 1.5} index_2 {0.004 0.25} groups {}]
    set number $first
    foreach {output pin sense} $arcs {
        set tables {}
        foreach name {cell_rise rise_transition cell_fall fall_transition} kind {1 2 3 4} {
            set rows {}
            foreach row {1 2 3} {
                lappend rows [lmap column {1 2} { format %.3f [expr {$number + $kind / 10.0 + $row / 100.0 + $column / 1000.0}] }]
            }
            dict set tables $name $rows
        }
        dict lappend timing groups [dict create output $output pin $pin sense $sense levels {} tables $tables]
        incr number
    }
    return $timing
}

proc made_up_results {} {
    return [dict create typ_1p20V_25C [dict create \
        sg13g2_nand2_1 [made_up_timing 1 {Y A negative_unate Y B negative_unate}] \
        sg13g2_buf_8 [made_up_timing 5 {X A positive_unate}]]]
}

# Library body as the package's own Liberty reader sees it
proc library_body {path} {
    set top [::pisco::written::parse [read_text $path] $path]
    if {[llength $top] != 1} { error "$path holds [llength $top] top-level statements" }
    return [dict get [lindex $top 0] body]
}

proc named {body kind name} {
    set found {}
    foreach group [::pisco::written::groups $body $kind] {
        if {[dict get $group arguments] eq [list $name]} { lappend found [dict get $group body] }
    }
    if {[llength $found] != 1} { error "[llength $found] $kind ($name) groups" }
    return [lindex $found 0]
}

proc complex_value {body name} {
    set found {}
    foreach statement $body {
        if {[dict get $statement kind] eq "complex" && [dict get $statement name] eq $name} {
            lappend found [dict get $statement arguments]
        }
    }
    if {[llength $found] != 1} { error "[llength $found] $name attributes" }
    return [lindex $found 0]
}

proc statement_names {body} {
    return [lmap statement $body { dict get $statement name }]
}

# A table group as its template, indices and rows of values
proc table_text {timing name} {
    set table [lindex [::pisco::written::groups $timing $name] 0]
    set body [dict get $table body]
    return [list $name [dict get $table arguments] [complex_value $body index_1] [complex_value $body index_2] \
        [complex_value $body values]]
}

# a failed write fails the tests that read it instead of stopping the suite
set ::pisco::timing::results [made_up_results]
if {[catch {library_body [write_liberty -corner typ_1p20V_25C -dir [file join $::test_build lib_made_up]]} made_up_body]} {
    puts "made-up timing was not written: $made_up_body"
    set made_up_body {}
}

test liberty-timing-templates {one template per timed cell after default_operating_conditions, on that cell's axes} -body {
    set result {}
    foreach group [::pisco::written::groups $made_up_body lu_table_template] {
        set attributes [::pisco::written::simple [dict get $group body] template]
        lappend result [dict get $group arguments] [dict get $attributes variable_1] [dict get $attributes variable_2] \
            [complex_value [dict get $group body] index_1] [complex_value [dict get $group body] index_2]
    }
    set names [statement_names $made_up_body]
    lappend result [expr {[lsearch $names default_operating_conditions] + 1 == [lsearch $names lu_table_template]}] \
        [expr {[lsearch $names lu_table_template] + 2 == [lsearch $names cell]}]
} -result {delay_sg13g2_nand2_1 input_net_transition total_output_net_capacitance {{0.02, 0.3, 1.5}} {{0.004, 0.25}} delay_sg13g2_buf_8 input_net_transition total_output_net_capacitance {{0.02, 0.3, 1.5}} {{0.004, 0.25}} 1 1}

test liberty-timing-output-pins {an output carries max_capacitance and its groups in stored order after its function} -body {
    set result {}
    foreach {cell pin} {sg13g2_nand2_1 Y sg13g2_buf_8 X sg13g2_inv_1 Y} {
        set body [named [named $made_up_body cell $cell] pin $pin]
        set attributes [::pisco::written::simple $body "$cell $pin"]
        lappend result $cell [lrange [statement_names $body] 3 end] \
            [expr {[dict exists $attributes max_capacitance] ? [dict get $attributes max_capacitance] : "none"}]
        foreach timing [::pisco::written::groups $body timing] {
            set attributes [::pisco::written::simple [dict get $timing body] "$cell timing"]
            set tables {}
            foreach statement [dict get $timing body] {
                if {[dict get $statement kind] eq "group"} { lappend tables [dict get $statement name] }
            }
            lappend result [dict get $attributes related_pin] [dict get $attributes timing_sense] [dict get $attributes timing_type] $tables
        }
    }
    set result
} -result {sg13g2_nand2_1 {function max_capacitance timing timing} 0.25 A negative_unate combinational {cell_rise rise_transition cell_fall fall_transition} B negative_unate combinational {cell_rise rise_transition cell_fall fall_transition} sg13g2_buf_8 {function max_capacitance timing} 0.25 A positive_unate combinational {cell_rise rise_transition cell_fall fall_transition} sg13g2_inv_1 function none}

# Row k of values is row k of the stored table, so a transposed table, swapped edges or a
# swapped group shows
test liberty-timing-tables {each table names its template and holds the stored rows in order} -body {
    set result {}
    foreach {cell pin number} {sg13g2_nand2_1 Y 1 sg13g2_buf_8 X 0} {
        set timing [lindex [::pisco::written::groups [named [named $made_up_body cell $cell] pin $pin] timing] $number]
        foreach name {cell_rise rise_transition cell_fall fall_transition} {
            lappend result [table_text [dict get $timing body] $name]
        }
    }
    join $result \n
} -result {cell_rise delay_sg13g2_nand2_1 {{0.02, 0.3, 1.5}} {{0.004, 0.25}} {{2.111, 2.112} {2.121, 2.122} {2.131, 2.132}}
rise_transition delay_sg13g2_nand2_1 {{0.02, 0.3, 1.5}} {{0.004, 0.25}} {{2.211, 2.212} {2.221, 2.222} {2.231, 2.232}}
cell_fall delay_sg13g2_nand2_1 {{0.02, 0.3, 1.5}} {{0.004, 0.25}} {{2.311, 2.312} {2.321, 2.322} {2.331, 2.332}}
fall_transition delay_sg13g2_nand2_1 {{0.02, 0.3, 1.5}} {{0.004, 0.25}} {{2.411, 2.412} {2.421, 2.422} {2.431, 2.432}}
cell_rise delay_sg13g2_buf_8 {{0.02, 0.3, 1.5}} {{0.004, 0.25}} {{5.111, 5.112} {5.121, 5.122} {5.131, 5.132}}
rise_transition delay_sg13g2_buf_8 {{0.02, 0.3, 1.5}} {{0.004, 0.25}} {{5.211, 5.212} {5.221, 5.222} {5.231, 5.232}}
cell_fall delay_sg13g2_buf_8 {{0.02, 0.3, 1.5}} {{0.004, 0.25}} {{5.311, 5.312} {5.321, 5.322} {5.331, 5.332}}
fall_transition delay_sg13g2_buf_8 {{0.02, 0.3, 1.5}} {{0.004, 0.25}} {{5.411, 5.412} {5.421, 5.422} {5.431, 5.432}}}

test liberty-timing-layout {a table is written line by line as the kit writes it} -body {
    set text [read_text [file join $::test_build lib_made_up pisco_sg13g2_stdcell_typ_1p20V_25C.lib]]
    set start [string first "        cell_fall (delay_sg13g2_buf_8) \{" $text]
    set written [string range $text $start [expr {[string first "        \}" $text $start] + 8}]]
    set wanted [join [list "        cell_fall (delay_sg13g2_buf_8) \{" \
        "          index_1 (\"0.02, 0.3, 1.5\");" \
        "          index_2 (\"0.004, 0.25\");" \
        "          values ( \\" \
        "            \"5.311, 5.312\", \\" \
        "            \"5.321, 5.322\", \\" \
        "            \"5.331, 5.332\" \\" \
        "          );" \
        "        \}"] \n]
    expr {$written eq $wanted ? "as the kit" : $written}
} -result {as the kit}

test liberty-timing-max-transition {a related input carries the last transition of the axis, any other input none} -body {
    set ::pisco::timing::results [dict create typ_1p20V_25C [dict create \
        sg13g2_nand2_1 [made_up_timing 1 {Y B negative_unate}]]]
    set only_b [library_body [write_liberty -corner typ_1p20V_25C -dir [file join $::test_build lib_only_b]]]
    set result {}
    foreach body [list $made_up_body $only_b] {
        foreach {cell pin} {sg13g2_nand2_1 A sg13g2_nand2_1 B sg13g2_buf_8 A sg13g2_inv_1 A} {
            set attributes [::pisco::written::simple [named [named $body cell $cell] pin $pin] "$cell $pin"]
            lappend result [expr {[dict exists $attributes max_transition] ? [dict get $attributes max_transition] : "none"}]
        }
    }
    set result
} -cleanup {
    set ::pisco::timing::results {}
} -result {1.5 1.5 1.5 none none 1.5 none none}

test liberty-timing-comment {the comment names the delay and transition tables only in a file with timing} -body {
    set ::pisco::timing::results {}
    set untimed [library_body [write_liberty -corner typ_1p20V_25C -dir [file join $::test_build lib_comment]]]
    list [dict get [::pisco::written::simple $made_up_body library] comment] [dict get [::pisco::written::simple $untimed library] comment]
} -result {{state-dependent leakage from PISCO contributor tables, pin capacitance, delay and transition tables from ngspice transients} {state-dependent leakage from PISCO contributor tables, pin capacitance from ngspice transients}}

# A written text with the template, timing and limit lines taken out and the comment as it
# was before timing
proc without_timing {text} {
    set kept {}
    set closing ""
    foreach line [split $text \n] {
        if {$closing ne ""} {
            if {$line eq $closing} { set closing "" }
            continue
        }
        if {[regexp {^(\s*)(lu_table_template \(|timing \(\) \{)} $line -> indent]} {
            set closing "$indent\}"
            continue
        }
        if {[regexp {^\s*max_(capacitance|transition) :} $line]} continue
        lappend kept $line
    }
    return [string map {"pin capacitance, delay and transition tables from" "pin capacitance from"} [join $kept \n]]
}

test liberty-timing-untimed-corner-unchanged {a corner without timing writes the same bytes as before any timing was stored} -body {
    set ::pisco::timing::results {}
    set before [read_text [write_liberty -corner typ_1p20V_25C -dir [file join $::test_build lib_untimed_before]]]
    set ::pisco::timing::results [dict create typ_1p50V_25C [dict get [made_up_results] typ_1p20V_25C]]
    set other [read_text [write_liberty -corner typ_1p20V_25C -dir [file join $::test_build lib_untimed_other]]]
    set ::pisco::timing::results [made_up_results]
    set timed [read_text [write_liberty -corner typ_1p20V_25C -dir [file join $::test_build lib_untimed_timed]]]
    list [expr {$other eq $before}] [expr {$timed ne $before}] [expr {[without_timing $timed] eq $before}] \
        [regexp {lu_table_template|timing|max_capacitance|max_transition|transition tables} $before]
} -cleanup {
    set ::pisco::timing::results {}
} -result {1 1 1 0}

# UNITS

test liberty-time-unit-scale {ns to 1ns, 1ps, 10ps, 100ps and 1us} -body {
    lmap unit {1ns 1ps 10ps 100ps 1us} { ::pisco::liberty::scale [list time_unit $unit] time_unit }
} -result {1.0 1000.0 100.0 10.0 0.001}

test liberty-time-unit-garbled {a time_unit that is not understood fails} -body {
    lmap unit {1000ps 5ns {1 ns} 1ks ns {}} {
        list [catch {::pisco::liberty::scale [list time_unit $unit] time_unit} message] $message
    }
} -result {{1 {time_unit 1000ps is not understood}} {1 {time_unit 5ns is not understood}} {1 {time_unit 1 ns is not understood}} {1 {time_unit 1ks is not understood}} {1 {time_unit ns is not understood}} {1 {time_unit  is not understood}}}

test liberty-time-unit-refused-in-file {timing under a shipped time_unit that is not understood writes nothing} -body {
    set ::pisco::timing::results [made_up_results]
    list [catch {::pisco::liberty::library typ_1p20V_25C [::pisco::corner typ_1p20V_25C] [dict values $::pisco::cells] \
        [file join $::tests_dir cases liberty bad_time_unit.lib]} message] $message
} -cleanup {
    set ::pisco::timing::results {}
} -result {1 {time_unit 5ns is not understood}}

# Every number of the timing in a file against the same file in ns and pF, as the ratio of
# each kind of number
proc timing_numbers {body} {
    set numbers {}
    foreach template [::pisco::written::groups $body lu_table_template] {
        foreach axis {index_1 index_2} {
            dict lappend numbers template_$axis {*}[split [join [complex_value [dict get $template body] $axis]] ,]
        }
    }
    foreach cell [::pisco::written::groups $body cell] {
        foreach pin [::pisco::written::groups [dict get $cell body] pin] {
            set attributes [::pisco::written::simple [dict get $pin body] pin]
            foreach name {max_capacitance max_transition capacitance} {
                if {[dict exists $attributes $name]} { dict lappend numbers $name [dict get $attributes $name] }
            }
            foreach timing [::pisco::written::groups [dict get $pin body] timing] {
                foreach table [dict get $timing body] {
                    if {[dict get $table kind] ne "group"} continue
                    foreach name {index_1 index_2 values} {
                        dict lappend numbers $name {*}[split [join [complex_value [dict get $table body] $name] ,] ,]
                    }
                }
            }
        }
    }
    return $numbers
}

test liberty-timing-units-ps-ff {1ps and (1,ff) scale every time and load by 1000} -body {
    set ::pisco::timing::results [made_up_results]
    set ns [library_body [write_liberty -corner typ_1p20V_25C -dir [file join $::test_build lib_units_ns]]]
    # ps_ff_header.lib is a copy of the kit's typical header with time_unit 1ps and
    # capacitive_load_unit (1,ff), closed by a placeholder cell
    set path [file join $::test_build lib_units_ps.lib]
    ::pisco::ngspice::write_atomic $path [::pisco::liberty::library typ_1p20V_25C [::pisco::corner typ_1p20V_25C] \
        [dict values $::pisco::cells] [file join $::tests_dir cases liberty ps_ff_header.lib]]
    set ps [library_body $path]
    set attributes [::pisco::written::simple $ps library]
    set result [list [dict get $attributes time_unit] [complex_value $ps capacitive_load_unit]]
    set wanted [timing_numbers $ns]
    dict for {name values} [timing_numbers $ps] {
        set ratios [lsort -unique [lmap value $values reference [dict get $wanted $name] {
            format %.6g [expr {[string trim $value] / [string trim $reference]}]
        }]]
        lappend result $name [llength $values] $ratios
    }
    set buf [lindex [::pisco::written::groups [named [named $ps cell sg13g2_buf_8] pin X] timing] 0]
    lappend result [complex_value [dict get [lindex [::pisco::written::groups [dict get $buf body] fall_transition] 0] body] values]
} -cleanup {
    set ::pisco::timing::results {}
} -result {1ps {1 ff} template_index_1 6 1000 template_index_2 4 1000 capacitance 4 1000 max_transition 3 1000 max_capacitance 2 1000 index_1 36 1000 index_2 24 1000 values 72 1000 {{5411, 5412} {5421, 5422} {5431, 5432}}}

# MALFORMED TIMING

# write_liberty on one cell's stored timing: the message, and whether a file was written
proc refused_timing {name timing} {
    set dir [file join $::test_build lib_refused_$name]
    file delete -force $dir
    set ::pisco::timing::results [dict create typ_1p20V_25C [dict create sg13g2_nand2_1 $timing]]
    set code [catch {write_liberty -corner typ_1p20V_25C -dir $dir} message]
    set ::pisco::timing::results {}
    return [list $code $message [file exists [file join $dir pisco_sg13g2_stdcell_typ_1p20V_25C.lib]]]
}

proc nand2_timing {} {
    return [made_up_timing 1 {Y A negative_unate Y B negative_unate}]
}

proc change_group {timing number path value} {
    set groups [dict get $timing groups]
    set group [lindex $groups $number]
    dict set group {*}$path $value
    lset groups $number $group
    dict set timing groups $groups
    return $timing
}

test liberty-timing-refused-rows {a table with a row too few is refused} -body {
    set timing [nand2_timing]
    set table [lrange [dict get [lindex [dict get $timing groups] 0] tables cell_fall] 0 end-1]
    refused_timing rows [change_group $timing 0 {tables cell_fall} $table]
} -result {1 {write_liberty: timing of cell sg13g2_nand2_1 at corner typ_1p20V_25C: cell_fall of A to Y has 2 rows, not one for each of the 3 index_1 values} 0}

test liberty-timing-refused-transposed {a transposed table is refused} -body {
    set timing [nand2_timing]
    set table [dict get [lindex [dict get $timing groups] 1] tables rise_transition]
    set transposed [lmap column {0 1} { lmap row $table { lindex $row $column } }]
    refused_timing transposed [change_group $timing 1 {tables rise_transition} $transposed]
} -result {1 {write_liberty: timing of cell sg13g2_nand2_1 at corner typ_1p20V_25C: rise_transition of B to Y has 2 rows, not one for each of the 3 index_1 values} 0}

test liberty-timing-refused-columns {a row with a value too many is refused} -body {
    set timing [nand2_timing]
    set table [dict get [lindex [dict get $timing groups] 1] tables fall_transition]
    lset table 2 [concat [lindex $table 2] 9.9]
    refused_timing columns [change_group $timing 1 {tables fall_transition} $table]
} -result {1 {write_liberty: timing of cell sg13g2_nand2_1 at corner typ_1p20V_25C: fall_transition of B to Y has a row of 3 values, not one for each of the 2 index_2 values} 0}

test liberty-timing-refused-no-group {an empty group list is refused} -body {
    set timing [nand2_timing]
    dict set timing groups {}
    refused_timing no_group $timing
} -result {1 {write_liberty: timing of cell sg13g2_nand2_1 at corner typ_1p20V_25C has no timing group} 0}

test liberty-timing-refused-sense {a sense that is neither unate is refused} -body {
    refused_timing sense [change_group [nand2_timing] 1 sense non_unate]
} -result {1 {write_liberty: timing of cell sg13g2_nand2_1 at corner typ_1p20V_25C: group 2 (B to Y) has sense 'non_unate', not positive_unate or negative_unate} 0}

test liberty-timing-refused-missing-table {a group without one of its four tables is refused} -body {
    set timing [nand2_timing]
    set groups [dict get $timing groups]
    set group [lindex $groups 0]
    dict unset group tables cell_rise
    lset groups 0 $group
    dict set timing groups $groups
    refused_timing missing_table $timing
} -result {1 {write_liberty: timing of cell sg13g2_nand2_1 at corner typ_1p20V_25C: group 1 (A to Y) has no cell_rise} 0}

test liberty-timing-refused-missing-sense {a group without a sense is refused} -body {
    set timing [nand2_timing]
    set groups [dict get $timing groups]
    lset groups 0 [dict remove [lindex $groups 0] sense]
    dict set timing groups $groups
    refused_timing missing_sense $timing
} -result {1 {write_liberty: timing of cell sg13g2_nand2_1 at corner typ_1p20V_25C: group 1 has no sense} 0}

test liberty-timing-refused-value {a value that is not a number is refused} -body {
    set timing [nand2_timing]
    set table [dict get [lindex [dict get $timing groups] 0] tables cell_rise]
    lset table 1 0 0.5ns
    refused_timing value [change_group $timing 0 {tables cell_rise} $table]
} -result {1 {write_liberty: timing of cell sg13g2_nand2_1 at corner typ_1p20V_25C cell_rise of A to Y: '0.5ns' is not a number} 0}

test liberty-timing-refused-pin {a related pin that is no input of the cell is refused} -body {
    refused_timing pin [change_group [nand2_timing] 1 pin C]
} -result {1 {write_liberty: timing of cell sg13g2_nand2_1 at corner typ_1p20V_25C: group 2 (C to Y) names no input of the cell} 0}

test liberty-timing-refused-output {an output that the cell does not have is refused} -body {
    refused_timing output [change_group [nand2_timing] 0 output A]
} -result {1 {write_liberty: timing of cell sg13g2_nand2_1 at corner typ_1p20V_25C: group 1 (A to A) names no output of the cell} 0}

test liberty-timing-refused-axis {an index_1 that does not rise is refused} -body {
    set timing [nand2_timing]
    dict set timing index_1 {0.02 1.5 0.3}
    refused_timing axis $timing
} -result {1 {write_liberty: timing of cell sg13g2_nand2_1 at corner typ_1p20V_25C index_1: 0.3 does not follow 1.5 upwards} 0}

test liberty-timing-refused-axis-text {an index_2 entry that is not a number is refused} -body {
    set timing [nand2_timing]
    dict set timing index_2 {0.004 0.25pf}
    refused_timing axis_text $timing
} -result {1 {write_liberty: timing of cell sg13g2_nand2_1 at corner typ_1p20V_25C index_2: '0.25pf' is not a number} 0}

test liberty-timing-refused-no-axis {timing without index_2 is refused} -body {
    refused_timing no_axis [dict remove [nand2_timing] index_2]
} -result {1 {write_liberty: timing of cell sg13g2_nand2_1 at corner typ_1p20V_25C has no index_2} 0}

test liberty-timing-refused-garbled {stored timing that is no dict is refused} -body {
    refused_timing garbled {index_1 {0.02 0.3}  index_2}
} -result {1 {write_liberty: timing of cell sg13g2_nand2_1 at corner typ_1p20V_25C is not a dict} 0}

test liberty-timing-refused-other-cell-kept {a malformed cell leaves an earlier file of the corner as it was} -body {
    set dir [file join $::test_build lib_refused_kept]
    file delete -force $dir
    set ::pisco::timing::results {}
    set path [write_liberty -corner typ_1p20V_25C -dir $dir]
    set before [read_text $path]
    set timing [nand2_timing]
    dict set timing groups {}
    set ::pisco::timing::results [dict create typ_1p20V_25C [dict create sg13g2_buf_8 [made_up_timing 5 {X A positive_unate}] \
        sg13g2_nand2_1 $timing]]
    list [catch {write_liberty -corner typ_1p20V_25C -dir $dir}] [expr {[read_text $path] eq $before}]
} -cleanup {
    set ::pisco::timing::results {}
} -result {1 1}

# MEASURED TIMING READ BY OPENSTA AND YOSYS

# sg13g2_inv_1 is measured, as in the timing suite, whose runs share this build's cache, and
# sg13g2_nand2_1 takes made-up tables, which cost no run
set ::pisco::timing::results {}
char_timing -cell sg13g2_inv_1 -corner typ_1p20V_25C -jobs 2
dict set ::pisco::timing::results typ_1p20V_25C sg13g2_nand2_1 [nand2_timing]
set timed_path [file join $::test_build lib_timed pisco_sg13g2_stdcell_typ_1p20V_25C.lib]
file delete $timed_path
if {[catch {write_liberty -corner typ_1p20V_25C -dir [file dirname $timed_path]} message]} {
    puts "measured timing was not written: $message"
}
set two_gates [file join $::tests_dir cases liberty two_gates.v]

# Output of a tool that must be on PATH, and its lines that name a warning or an error
proc tool_run {tool args} {
    if {[auto_execok $tool] eq ""} { error "$tool is not on PATH" }
    set code [catch {exec {*}[auto_execok $tool] {*}$args 2>@1} output]
    set complaints [lsearch -all -inline -regexp [split $output \n] {(?i)warning|error}]
    return [list $code $complaints $output]
}

proc sta_run {name lines} {
    set script [file join $::test_build $name.tcl]
    ::pisco::ngspice::write_atomic $script [join $lines \n]\n
    return [tool_run sta -no_init -no_splash -exit $script]
}

test liberty-timing-opensta-reads {OpenSTA reads the measured timing of sg13g2_inv_1 and made-up timing of sg13g2_nand2_1 without complaint} -body {
    lassign [sta_run sta_reads [list "read_liberty $timed_path" "read_verilog $two_gates" "link_design two_gates" \
        "report_lib_cell pisco_sg13g2_stdcell_typ_1p20V_25C/sg13g2_inv_1" \
        "report_lib_cell pisco_sg13g2_stdcell_typ_1p20V_25C/sg13g2_nand2_1"]] code complaints output
    set arcs [regexp -all -inline {\m[AB] -> Y\M} $output]
    list $code $complaints $arcs
} -result {0 {} {{A -> Y} {A -> Y} {B -> Y}}}

test liberty-timing-yosys-reads {Yosys reads the same timing without complaint} -body {
    lassign [tool_run yosys -p "read_liberty -lib $timed_path"] code complaints output
    list $code $complaints [regexp {Imported 3 cell types} $output]
} -result {0 {} 1}

# OpenSTA's delay of the inverter against our own bilinear lookup of the written tables, at a
# point off the grid inside it and at one in the last interval of both axes
test liberty-timing-opensta-delay {OpenSTA's inverter delays off the grid are the written tables' bilinear lookup within 0.5%} -body {
    set timing [lindex [::pisco::written::groups [named [named [library_body $timed_path] cell sg13g2_inv_1] pin Y] timing] 0]
    set axes {}
    set tables {}
    foreach name {cell_rise cell_fall} {
        set body [dict get [lindex [::pisco::written::groups [dict get $timing body] $name] 0] body]
        foreach axis {index_1 index_2} {
            dict set axes $axis [lmap value [split [join [complex_value $body $axis]] ,] { string trim $value }]
        }
        dict set tables $name [lmap row [complex_value $body values] { lmap value [split $row ,] { string trim $value } }]
    }
    set index_1 [dict get $axes index_1]
    set index_2 [dict get $axes index_2]
    set points {}
    foreach interval_1 [list 1 [expr {[llength $index_1] - 2}]] interval_2 [list 2 [expr {[llength $index_2] - 2}]] \
            fraction_1 {0.37 0.4} fraction_2 {0.61 0.7} {
        lappend points [format %.6g [expr {[lindex $index_1 $interval_1] + $fraction_1 * ([lindex $index_1 $interval_1+1] - [lindex $index_1 $interval_1])}]] \
            [format %.6g [expr {[lindex $index_2 $interval_2] + $fraction_2 * ([lindex $index_2 $interval_2+1] - [lindex $index_2 $interval_2])}]]
    }
    set lines [list "read_liberty $timed_path" "read_verilog $two_gates" "link_design two_gates"]
    foreach {transition load} $points {
        lappend lines "set_input_transition $transition \[get_ports a\]" "set_load $load \[get_ports y\]" \
            "puts \"pisco point $transition $load\"" "report_dcalc -from inverter/A -to inverter/Y -digits 6"
    }
    lassign [sta_run sta_delay $lines] code complaints output

    # the input edge names the output edge, so A ^ -> Y v is the falling delay
    set reported {}
    set point ""
    set edge ""
    foreach line [split $output \n] {
        if {[regexp {^pisco point (\S+) (\S+)$} $line -> transition load]} { set point [list $transition $load] }
        if {[regexp {^A \^ -> Y v$} $line]} { set edge cell_fall }
        if {[regexp {^A v -> Y \^$} $line]} { set edge cell_rise }
        if {[regexp {^Delay = (\S+)$} $line -> delay] && $edge ne ""} {
            dict set reported $point $edge $delay
            set edge ""
        }
    }
    set result [list $code $complaints]
    foreach {transition load} $points {
        foreach name {cell_rise cell_fall} {
            set own [::pisco::timing::lookup $index_1 $index_2 [dict get $tables $name] $transition $load]
            set sta [dict get $reported [list $transition $load] $name]
            lappend result [expr {$transition ni $index_1 && $load ni $index_2 && abs($sta - $own) <= 0.005 * abs($own)}]
        }
    }
    set result
} -result {0 {} 1 1 1 1}

cleanupTests
