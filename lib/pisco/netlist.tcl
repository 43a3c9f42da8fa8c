namespace eval ::pisco::netlist {
    variable models {sg13_lv_nmos nmos sg13_lv_pmos pmos}
}

# SPICE number with an optional scale suffix, returned in the unit given by scale
proc ::pisco::netlist::spice_value {text {scale 1.0}} {
    set suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower $text]
    # trailing unit letters (130nm) are refused, so that a garbled scale is never read as a unit
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $lower -> mantissa suffix]} {
        error "not a number: $text"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $suffixes $suffix]}]
    }
    return [expr {$value / $scale}]
}

# Lines with '+' continuations joined, comments kept where they carry PININFO
proc ::pisco::netlist::logical_lines {text} {
    set lines {}
    foreach raw [split $text \n] {
        set line [string trimright $raw "\r "]
        if {[string match "+*" $line]} {
            if {![llength $lines]} { error "continuation line before any statement" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc ::pisco::netlist::parameters {words where} {
    set params {}
    foreach word $words {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> name value]} {
            error "$where: cannot read parameter '$word'"
        }
        dict set params [string tolower $name] $value
    }
    return $params
}

# Kit CDL or SPICE text to a dict of subcircuits: ports, pininfo, devices, instances
proc ::pisco::netlist::parse {text source} {
    set cells {}
    set current ""
    foreach line [logical_lines $text] {
        set trimmed [string trim $line]
        if {$trimmed eq ""} continue
        set words [regexp -all -inline {\S+} $trimmed]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$current ne ""} { error "$source: cell $current has no .ENDS before cell [lindex $words 1]" }
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                lappend ports $word
            }
            dict set cells $current [dict create ports $ports pininfo {} devices {} instances {} errors {}]
            continue
        }
        if {$current eq ""} continue
        if {$first eq ".ends"} {
            set current ""
            continue
        }
        if {$first eq "*.pininfo"} {
            foreach entry [lrange $words 1 end] {
                if {![regexp {^([^:]+):([IOB])$} $entry -> pin kind]} {
                    error "$source, cell $current: cannot read PININFO entry '$entry'"
                }
                dict set cells $current pininfo $pin $kind
            }
            continue
        }
        if {[string index $first 0] in {* $}} continue
        set name [lindex $words 0]
        set where "$source, cell $current, device $name"
        # a fault is kept with its cell, so that other cells of the file stay usable
        if {[catch {card $words $where} device]} {
            dict with cells $current {
                lappend errors $device
            }
            continue
        }
        if {[dict exists $device cell]} {
            dict with cells $current {
                lappend instances $device
            }
        } else {
            dict with cells $current {
                lappend devices $device
            }
        }
    }
    if {$current ne ""} { error "$source: cell $current has no .ENDS" }
    return $cells
}

proc ::pisco::netlist::card {words where} {
    set name [lindex $words 0]
    switch -- [string tolower [string index $name 0]] {
        m { return [mos_card $words $where] }
        x {
            # the SPICE view writes its MOS devices as subcircuit calls of the model
            variable models
            set params [lsearch -all -inline -glob [lrange $words 1 end] *=*]
            set nets [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
            set model [lindex $nets end]
            if {[dict exists $models $model]} {
                return [mos_card $words $where]
            }
            if {[llength $params]} { error "$where: parameters of a subcircuit call are not supported" }
            set nets [lsearch -all -inline -not -exact [lrange $nets 0 end-1] /]
            return [dict create name $name nets $nets cell $model]
        }
        default { error "$where: device kind '[string index $name 0]' is not a low-voltage MOS" }
    }
}

proc ::pisco::netlist::mos_card {words where} {
    variable models
    if {[llength $words] < 6} {
        error "$where: MOS card has [llength $words] fields, fewer than name, four nets and model"
    }
    lassign $words name drain gate source bulk model
    if {![dict exists $models $model]} {
        error "$where: model $model is not sg13_lv_nmos or sg13_lv_pmos"
    }
    if {[llength $words] == 6} { error "$where: MOS card has no parameters, so no width or length" }
    set params [parameters [lrange $words 6 end] $where]
    foreach {required meaning} {w width l length} {
        if {![dict exists $params $required]} { error "$where: MOS card has no $required= ($meaning)" }
    }
    set device [dict create name $name d $drain g $gate s $source b $bulk model $model \
        type [dict get $models $model] \
        w [spice_value [dict get $params w] 1e-6] l [spice_value [dict get $params l] 1e-6] \
        ng 1 m 1]
    foreach key {ng m} {
        if {[dict exists $params $key]} {
            dict set device $key [expr {int([spice_value [dict get $params $key]])}]
        }
    }
    foreach key {as ad ps pd} {
        if {[dict exists $params $key]} {
            dict set device $key [spice_value [dict get $params $key]]
        }
    }
    return $device
}

proc ::pisco::netlist::read {path} {
    if {![file readable $path]} { error "netlist $path cannot be read" }
    set text [::pisco::ngspice::read_file $path]
    return [parse $text $path]
}

# One cell's devices with hierarchical names, internal nets of instances as x1/n1
proc ::pisco::netlist::flatten {cells cell} {
    if {![dict exists $cells $cell]} { error "cell $cell is not in the netlist" }
    set body [dict get $cells $cell]
    set flat [dict create ports [dict get $body ports] pininfo [dict get $body pininfo] devices {}]
    dict set flat devices [flat_devices $cells $cell "" {} 0]
    return $flat
}

proc ::pisco::netlist::flat_devices {cells cell prefix netmap depth} {
    if {$depth > 16} { error "cell $cell: instance nesting too deep" }
    set body [dict get $cells $cell]
    if {[llength [dict get $body errors]]} {
        error [lindex [dict get $body errors] 0]
    }
    set devices {}
    foreach device [dict get $body devices] {
        dict set device name $prefix[dict get $device name]
        foreach terminal {d g s b} {
            dict set device $terminal [map_net [dict get $device $terminal] $prefix $netmap]
        }
        lappend devices $device
    }
    foreach instance [dict get $body instances] {
        set child [dict get $instance cell]
        if {![dict exists $cells $child]} {
            error "cell $cell: instance [dict get $instance name] calls unknown cell $child"
        }
        set ports [dict get $cells $child ports]
        if {[llength $ports] != [llength [dict get $instance nets]]} {
            error "cell $cell: instance [dict get $instance name] has [llength [dict get $instance nets]] nets for [llength $ports] ports of $child"
        }
        set childmap {}
        foreach port $ports net [dict get $instance nets] {
            dict set childmap $port [map_net $net $prefix $netmap]
        }
        set name [string tolower [dict get $instance name]]
        lappend devices {*}[flat_devices $cells $child $prefix$name/ $childmap [expr {$depth + 1}]]
    }
    return $devices
}

proc ::pisco::netlist::map_net {net prefix netmap} {
    if {[dict exists $netmap $net]} { return [dict get $netmap $net] }
    if {$prefix eq ""} { return $net }
    return $prefix$net
}

# Diffusion areas and perimeters that the kit's model computes when none are given (in m, m2)
proc ::pisco::netlist::model_diffusion {w_um ng} {
    set z1 0.34e-6
    set z2 0.38e-6
    set wmin 0.15e-6
    set finger [expr {max($w_um * 1e-6 / $ng, $wmin)}]
    if {$ng % 2} {
        set area [expr {$finger * ($z1 + ($ng - 1) / 2.0 * $z2)}]
        set perimeter [expr {2 * ($finger * (($ng - 1) / 2.0 + 1) + $z1 + ($ng - 1) / 2.0 * $z2)}]
        return [dict create as $area ad $area ps $perimeter pd $perimeter]
    }
    set even [expr {max(0, ($ng - 2) / 2.0)}]
    return [dict create \
        as [expr {$finger * (2 * $z1 + $even * $z2)}] \
        ad [expr {$finger * $z2 / 2.0 * $ng}] \
        ps [expr {2 * ($finger * (2 + max($ng - 2, 0) / 2.0) + 2 * $z1 + max($ng - 2, 0) / 2.0 * $z2)}] \
        pd [expr {($finger + $z2) * $ng}]]
}
