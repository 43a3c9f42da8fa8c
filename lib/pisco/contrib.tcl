namespace eval ::pisco::contrib {}

proc ::pisco::contrib::level {solution net} {
    return [dict get $solution levels $net]
}

# The pin that feeds the group of a net: a rail or an input pin
proc ::pisco::contrib::feeding_pin {solution net label} {
    set group [dict get $solution groups $net]
    set pins {}
    dict for {pin _} [dict get $solution sources] {
        if {[dict get $solution groups $pin] eq $group} { lappend pins $pin }
    }
    if {[llength $pins] != 1} {
        error "$label: net $net is fed by [expr {[llength $pins] ? [join $pins { and }] : {no pin}}]"
    }
    return [lindex $pins 0]
}

# A state by its when string, and its bus level where it has one
proc ::pisco::contrib::state_name {state} {
    if {[dict get $state bus] eq ""} { return [dict get $state when] }
    return "[dict get $state when] (bus [dict get $state bus])"
}

# Whether nets all sit at one strong level
proc ::pisco::contrib::one_level {solution nets} {
    set seen {}
    foreach net $nets {
        set value [level $solution $net]
        if {[dict exists $solution weak $net]} { set value w$value }
        dict set seen $value 1
    }
    return [expr {[dict size $seen] == 1 && [lindex [dict keys $seen] 0] in {0 1}}]
}

proc ::pisco::contrib::quiet {solution device} {
    return [one_level $solution [lmap terminal {d g s b} {dict get $device $terminal}]]
}

# Devices of one state grouped into off networks and single devices
proc ::pisco::contrib::partition {cell flat solution} {
    set devices [dict get $flat devices]
    set on [dict get $solution on]
    set interior {}
    set members {}
    foreach device $devices {
        set name [dict get $device name]
        if {[dict get $on $name]} continue
        set d [level $solution [dict get $device d]]
        set s [level $solution [dict get $device s]]
        if {$d ne $s || $d eq "Z"} { dict set members $name 1 }
    }

    # grow each network through its floating and weak nets
    set changed 1
    while {$changed} {
        set changed 0
        foreach device $devices {
            if {![dict exists $members [dict get $device name]]} continue
            foreach terminal {d s} {
                set net [dict get $device $terminal]
                if {([level $solution $net] eq "Z" || [dict exists $solution weak $net]) && ![dict exists $interior $net]} {
                    dict set interior $net 1
                    set changed 1
                }
            }
        }
        foreach device $devices {
            set name [dict get $device name]
            if {[dict exists $members $name]} continue
            if {[dict exists $interior [dict get $device d]] || [dict exists $interior [dict get $device s]]} {
                dict set members $name 1
                set changed 1
            }
        }
    }

    # networks are the members joined through interior nets
    array set parent {}
    foreach device $devices {
        set name [dict get $device name]
        if {[dict exists $members $name]} { set parent($name) $name }
    }
    set owner {}
    foreach device $devices {
        set name [dict get $device name]
        if {![dict exists $members $name]} continue
        foreach terminal {d s} {
            set net [dict get $device $terminal]
            if {![dict exists $interior $net]} continue
            if {[dict exists $owner $net]} {
                set a [::pisco::logic::find parent $name]
                set b [::pisco::logic::find parent [dict get $owner $net]]
                if {$a ne $b} { set parent($a) $b }
            } else {
                dict set owner $net $name
            }
        }
    }
    set networks {}
    foreach device $devices {
        set name [dict get $device name]
        if {[dict exists $members $name]} {
            dict lappend networks [::pisco::logic::find parent $name] $device
        }
    }

    set contributors {}
    set label [state_label $cell $solution]
    dict for {root group} $networks {
        if {[quiet_network $group $interior $solution]} continue
        lappend contributors [network $group $interior $solution $label]
    }
    foreach device $devices {
        if {[dict exists $members [dict get $device name]]} continue
        if {[quiet $solution $device]} continue
        lappend contributors [single $device $solution $label]
    }
    return $contributors
}

proc ::pisco::contrib::state_label {cell solution} {
    set label "cell $cell, state [join [dict get $solution vector] {}]"
    if {[dict get $solution bus] ne ""} { append label ", bus [dict get $solution bus]" }
    return $label
}

# A network whose boundaries, gates and bulks all sit at one level draws no current, because
# its floating nets settle at that level. Its table would hold exact zeros.
proc ::pisco::contrib::quiet_network {devices interior solution} {
    set nets {}
    foreach device $devices {
        foreach terminal {d g s b} {
            set net [dict get $device $terminal]
            if {$terminal ni {d s} || ![dict exists $interior $net]} { lappend nets $net }
        }
    }
    return [one_level $solution $nets]
}

proc ::pisco::contrib::single {device solution label} {
    set gate [level $solution [dict get $device g]]
    set d [level $solution [dict get $device d]]
    set s [level $solution [dict get $device s]]
    set bulk [level $solution [dict get $device b]]
    if {[dict get $solution on [dict get $device name]]} {
        set type [expr {$gate ne $d ? "gate_on" : ""}]
    } else {
        set type [expr {$gate ne $d || $gate ne $s ? "gate_off" : ""}]
    }
    if {$type eq "" && ($d ne $bulk || $s ne $bulk)} { set type junction }
    if {$type eq ""} {
        error "$label: device [dict get $device name] has no leakage type"
    }
    return [describe [list $device] {} $solution $label $type]
}

proc ::pisco::contrib::network {devices interior solution label} {
    return [describe $devices $interior $solution $label channel]
}

# A contributor in canonical form: devices in a fixed order, interior nets n1.., and one
# terminal for every gate and boundary diffusion and one for each bulk level. Identical
# contributors in different cells give identical decks.
proc ::pisco::contrib::describe {devices interior solution label type} {
    set ordered [canonical_order $devices $interior $solution]
    set names {}
    set terminals {}
    set lines {}
    set counts {top 0 bottom 0 gate 0}
    foreach device $ordered {
        set nodes {}
        foreach terminal {d g s b} {
            set net [dict get $device $terminal]
            if {$terminal in {d s} && [dict exists $interior $net]} {
                if {![dict exists $names $net]} {
                    dict set names $net n[expr {[dict size $names] + 1}]
                }
                lappend nodes [dict get $names $net]
                continue
            }
            set value [level $solution $net]
            if {$value ni {0 1}} { error "$label: net $net of [dict get $device name] is not at a rail level" }
            switch -- $terminal {
                b {
                    set pin [bulk_pin $solution $net $label]
                    set node bulk$value
                }
                g {
                    set pin [feeding_pin $solution $net $label]
                    dict incr counts gate
                    set node gate[dict get $counts gate]
                }
                default {
                    set pin [feeding_pin $solution $net $label]
                    set side [expr {$value ? "top" : "bottom"}]
                    dict incr counts $side
                    set node $side[dict get $counts $side]
                }
            }
            dict set terminals $node [list $pin $value]
            lappend nodes $node
        }
        lappend lines [list {*}$nodes [dict get $device model] [dict get $device w] [dict get $device l] [dict get $device ng] [dict get $device m]]
    }
    set contributor [dict create lk_type $type devices [lmap device $ordered {dict get $device name}] \
        body $lines terminals $terminals]
    dict set contributor rail [rail $terminals]
    foreach {key field} {device_type model width w length l fingers ng} {
        set values [lsort -unique [lmap device $ordered {dict get $device $field}]]
        dict set contributor $key [expr {[llength $values] == 1 ? [lindex $values 0] : [lmap device $ordered {dict get $device $field}]}]
    }
    lassign [stack $ordered $interior $solution] depth position
    dict set contributor depth $depth
    dict set contributor position $position
    return $contributor
}

proc ::pisco::contrib::bulk_pin {solution net label} {
    if {$net ni {VDD VSS}} { error "$label: bulk net $net is not VDD or VSS" }
    return $net
}

proc ::pisco::contrib::rail {terminals} {
    set source {}
    set sink {}
    dict for {node entry} $terminals {
        lassign $entry pin value
        if {$value} { lappend source $pin } else { lappend sink $pin }
    }
    return [list [lsort -unique $source] [lsort -unique $sink]]
}

# Colour refinement over devices and interior nets, so that the order does not depend on names
proc ::pisco::contrib::canonical_order {devices interior solution} {
    set colour {}
    foreach device $devices {
        dict set colour dev:[dict get $device name] [list [dict get $device model] [dict get $device w] \
            [dict get $device l] [dict get $device ng] [dict get $device m] [dict get $solution on [dict get $device name]]]
        foreach terminal {d g s b} {
            set net [dict get $device $terminal]
            if {[dict exists $interior $net]} {
                dict set colour net:$net interior
            } else {
                dict set colour net:$net [list external [level $solution $net]]
            }
        }
    }
    for {set round 0} {$round < [llength $devices] + 2} {incr round} {
        set next {}
        foreach device $devices {
            set signature [list [dict get $colour dev:[dict get $device name]]]
            foreach terminal {d g s b} {
                lappend signature $terminal [dict get $colour net:[dict get $device $terminal]]
            }
            dict set next dev:[dict get $device name] $signature
        }
        dict for {key value} $colour {
            if {![string match net:* $key]} continue
            set net [string range $key 4 end]
            if {![dict exists $interior $net]} {
                dict set next $key $value
                continue
            }
            set around {}
            foreach device $devices {
                foreach terminal {d s} {
                    if {[dict get $device $terminal] eq $net} {
                        lappend around [list $terminal [dict get $colour dev:[dict get $device name]]]
                    }
                }
            }
            dict set next $key [list $value [lsort $around]]
        }
        # ranks keep the signatures short
        set ranks {}
        foreach value [lsort -unique [dict values $next]] { dict set ranks $value [dict size $ranks] }
        set colour [dict map {key value} $next {dict get $ranks $value}]
    }
    return [lsort -command [list ::pisco::contrib::compare_colour $colour] $devices]
}

proc ::pisco::contrib::compare_colour {colour a b} {
    return [expr {[dict get $colour dev:[dict get $a name]] - [dict get $colour dev:[dict get $b name]]}]
}

# Depth and position of a chain, read from its high boundary to its low one. Other shapes
# give their count of off devices and the position 'branched'.
proc ::pisco::contrib::stack {devices interior solution} {
    set states [lmap device $devices {expr {[dict get $solution on [dict get $device name]] ? "on" : "off"}}]
    set offs [llength [lsearch -all $states off]]
    if {[llength $devices] == 1} { return [list $offs $states] }
    set degree {}
    foreach device $devices {
        dict incr degree [dict get $device d]
        dict incr degree [dict get $device s]
    }
    set ends {}
    dict for {net count} $degree {
        if {![dict exists $interior $net]} {
            lappend ends $net
        } elseif {$count != 2} {
            return [list $offs branched]
        }
    }
    if {[llength $ends] != 2} { return [list $offs branched] }
    lassign $ends net other
    if {[level $solution $net] eq "0"} { set net $other }
    set position {}
    set left $devices
    while {[llength $left]} {
        set index 0
        foreach device $left {
            if {[dict get $device d] eq $net || [dict get $device s] eq $net} break
            incr index
        }
        if {$index == [llength $left]} { return [list $offs branched] }
        set device [lindex $left $index]
        set left [lreplace $left $index $index]
        lappend position [expr {[dict get $solution on [dict get $device name]] ? "on" : "off"}]
        set net [expr {[dict get $device d] eq $net ? [dict get $device s] : [dict get $device d]}]
    }
    return [list $offs $position]
}

# Identical contributors of a state merged and counted
proc ::pisco::contrib::merge {contributors} {
    set merged {}
    foreach contributor $contributors {
        set key [list [dict get $contributor body] [dict get $contributor terminals] [dict get $contributor lk_type]]
        if {[dict exists $merged $key]} {
            dict set merged $key count [expr {[dict get $merged $key count] + 1}]
            dict set merged $key devices [concat [dict get $merged $key devices] [dict get $contributor devices]]
        } else {
            dict set contributor count 1
            dict set merged $key $contributor
        }
    }
    return [dict values $merged]
}

# CONTRIBUTOR MODEL

proc ::pisco::contrib::model {cell flat analysis grid} {
    set inputs [dict get $analysis roles inputs]
    set states {}
    foreach solution [::pisco::logic::leakage_states $flat $analysis $cell] {
        set vector [dict get $solution vector]
        lappend states [dict create vector $vector bus [dict get $solution bus] \
            when [::pisco::logic::when $vector $inputs] contributors [merge [partition $cell $flat $solution]]]
    }
    return [dict create name $cell inputs $inputs outputs [dict get $analysis roles outputs] \
        functions [dict get $analysis functions] three_state [dict get $analysis three_state] \
        grid $grid states $states]
}

proc ::pisco::contrib::model_xml {model} {
    package require tdom
    foreach state [dict get $model states] {
        foreach contributor [dict get $state contributors] {
            if {![dict exists $contributor decks] || ![dict size [dict get $contributor decks]]} {
                error "cell [dict get $model name], state [state_name $state]: contributor of\
                    [dict get $contributor devices] has no deck (run char_leakage first)"
            }
        }
    }
    set document [dom createDocument cell]
    set root [$document documentElement]
    $root setAttribute name [dict get $model name] inputs [dict get $model inputs] outputs [dict get $model outputs]
    set grid [dict get $model grid]
    set node [$root appendChild [$document createElement grid]]
    $node setAttribute vdd [dict get $grid vdd] temp [dict get $grid temp] \
        vdd_step [dict get $grid vdd_step] temp_step [dict get $grid temp_step]
    foreach output [dict get $model outputs] {
        set node [$root appendChild [$document createElement pin]]
        $node setAttribute name $output function [dict get $model functions $output]
        if {[dict exists $model three_state $output]} {
            $node setAttribute three_state [dict get $model three_state $output]
        }
    }
    foreach state [dict get $model states] {
        set state_node [$root appendChild [$document createElement state]]
        $state_node setAttribute when [dict get $state when] vector [join [dict get $state vector] ""]
        if {[dict get $state bus] ne ""} { $state_node setAttribute bus [dict get $state bus] }
        foreach contributor [dict get $state contributors] {
            set item [$state_node appendChild [$document createElement tx_leakage]]
            set rail [$item appendChild [$document createElement rail]]
            lassign [dict get $contributor rail] source sink
            foreach {tag value} [list source $source sink $sink] {
                [$rail appendChild [$document createElement $tag]] appendChild [$document createTextNode $value]
            }
            foreach tag {lk_type device_type width length fingers depth position count} {
                [$item appendChild [$document createElement $tag]] appendChild [$document createTextNode [dict get $contributor $tag]]
            }
            set terminals {}
            dict for {terminal entry} [dict get $contributor terminals] {
                lappend terminals $terminal:[lindex $entry 0]
            }
            [$item appendChild [$document createElement terminals]] appendChild [$document createTextNode [join $terminals]]
            [$item appendChild [$document createElement devices]] appendChild [$document createTextNode [dict get $contributor devices]]
            dict for {process deck_hash} [dict get $contributor decks] {
                set deck [$item appendChild [$document createElement deck]]
                $deck setAttribute process $process
                $deck appendChild [$document createTextNode $deck_hash]
            }
        }
    }
    set text [$document asXML -indent 2]
    $document delete
    # the file's bytes, so that they are written as sealed
    return [seal "<?xml version=\"1.0\" encoding=\"UTF-8\"?>\n$text"]
}

# MODEL DIGEST

# The cell element carries sha256="HEX" as its first attribute, written straight after
# "<cell". HEX is the SHA-256 of the file's UTF-8 bytes with that attribute and the one
# space before it left out, so an edit anywhere else in the file changes it.
proc ::pisco::contrib::seal {text} {
    package require sha256
    set bytes [encoding convertto utf-8 $text]
    set at [string first <cell $bytes]
    if {$at < 0} { error "model text has no cell element" }
    set digest [::sha2::sha256 -hex $bytes]
    return "[string range $bytes 0 $at+4] sha256=\"$digest\"[string range $bytes $at+5 end]"
}

# The text of a sealed file's bytes, or an error when the digest is missing or differs
proc ::pisco::contrib::unseal {bytes} {
    digest $bytes
    return [encoding convertfrom utf-8 $bytes]
}

# Digest that a sealed file's bytes carry, once they are found to match it. The cell element
# opens the file, so it is sought in the first kilobyte before the whole file, which a search
# would otherwise turn from bytes into characters.
proc ::pisco::contrib::digest {bytes} {
    package require sha256
    set at [string first <cell [string range $bytes 0 1023]]
    if {$at < 0} { set at [string first <cell $bytes] }
    if {$at < 0 || ![regexp {^<cell( sha256="([0-9a-f]{64})")} [string range $bytes $at [expr {$at + 99}]] -> attribute digest]} {
        error "no sha256 digest on the cell element"
    }
    set body "[string range $bytes 0 $at+4][string range $bytes [expr {$at + 5 + [string length $attribute]}] end]"
    if {[::sha2::sha256 -hex $body] ne $digest} {
        error "text does not match its sha256 digest (edited or cut off)"
    }
    return $digest
}

# READ BACK

# A contributor model read back: enough to evaluate, with no netlist. Every state, count,
# terminal, grid axis and deck is checked, and the digest covers what structure cannot.
proc ::pisco::contrib::read_model {path} {
    package require tdom
    if {![file readable $path]} { error "contributor model $path cannot be read" }
    set bytes [::pisco::ngspice::read_file $path]
    if {[catch {unseal $bytes} text]} { error "contributor model $path: $text" }
    if {[catch {dom parse $text} document]} { error "contributor model $path: $document" }
    set status [catch {document_model [$document documentElement]} model]
    $document delete
    if {$status} { error "contributor model $path: $model" }
    return $model
}

proc ::pisco::contrib::attribute {node name} {
    if {![$node hasAttribute $name]} { error "[$node nodeName] element has no $name attribute" }
    return [$node getAttribute $name]
}

proc ::pisco::contrib::only_child {node tag where} {
    set children [$node selectNodes $tag]
    if {[llength $children] != 1} { error "$where: [llength $children] $tag elements, not one" }
    return [lindex $children 0]
}

proc ::pisco::contrib::document_model {root} {
    if {[$root nodeName] ne "cell"} { error "root element is [$root nodeName], not cell" }
    set model [dict create functions {} three_state {}]
    foreach key {name inputs outputs} {
        set value [attribute $root $key]
        if {![string is list $value]} { error "cell attribute $key is not a list of names" }
        dict set model $key $value
    }
    set inputs [dict get $model inputs]
    set outputs [dict get $model outputs]
    set names [concat $inputs $outputs]
    if {[llength [lsort -unique $names]] != [llength $names] || "VDD" in $names || "VSS" in $names} {
        error "pins $inputs and $outputs repeat a name or a rail"
    }

    set grid_node [only_child $root grid cell]
    set grid {}
    foreach axis {vdd temp} {
        set values [attribute $grid_node $axis]
        set step [attribute $grid_node ${axis}_step]
        check_axis $axis $values $step
        dict set grid $axis $values
        dict set grid ${axis}_step $step
    }
    dict set model grid $grid

    foreach node [$root selectNodes pin] {
        set pin [attribute $node name]
        if {$pin ni $outputs} { error "pin element $pin is not an output of the cell" }
        if {[dict exists $model functions $pin]} { error "output $pin has two pin elements" }
        dict set model functions $pin [attribute $node function]
        if {[$node hasAttribute three_state]} {
            dict set model three_state $pin [$node getAttribute three_state]
        }
    }
    foreach output $outputs {
        if {![dict exists $model functions $output]} { error "output $output has no pin element" }
    }
    if {[dict size [dict get $model three_state]] > 1} {
        error "more than one three-state output ([dict keys [dict get $model three_state]])"
    }

    set count [llength $inputs]
    set seen {}
    set states {}
    foreach state_node [$root selectNodes state] {
        set bits [attribute $state_node vector]
        if {![regexp {^[01]*$} $bits] || [string length $bits] != $count} {
            error "state vector '$bits' is not $count digits of 0 and 1"
        }
        set vector [split $bits ""]
        set bus [expr {[$state_node hasAttribute bus] ? [$state_node getAttribute bus] : ""}]
        set where "state $bits[expr {$bus eq "" ? "" : " bus $bus"}]"
        set disabled [disabled_outputs $model $vector]
        if {[llength $disabled] && $bus ni {0 1}} {
            error "$where: [join $disabled { and }] is disabled, so the state needs a bus level of 0 or 1"
        }
        if {![llength $disabled] && $bus ne ""} { error "$where: no three-state output is disabled, so no bus level" }
        if {[dict exists $seen $bits $bus]} { error "$where appears twice" }
        dict set seen $bits $bus 1
        set when [attribute $state_node when]
        if {$when ne [::pisco::logic::when $vector $inputs]} {
            error "$where has when '$when', its vector gives '[::pisco::logic::when $vector $inputs]'"
        }
        set levels {}
        foreach pin $disabled { dict set levels $pin $bus }
        set contributors {}
        foreach item [$state_node selectNodes tx_leakage] {
            lappend contributors [read_contributor $item $vector $inputs $levels $where]
        }
        lappend states [dict create vector $vector bus $bus when $when contributors $contributors]
    }
    # every vector, at each bus level that a disabled output needs
    set total 0
    dict for {bits buses} $seen { incr total [dict size $buses] }
    for {set index 0} {$index < (1 << $count)} {incr index} {
        set vector [::pisco::logic::vector $index $count]
        set bits [join $vector ""]
        set wanted [expr {[llength [disabled_outputs $model $vector]] ? {0 1} : {{}}}]
        foreach bus $wanted {
            if {![dict exists $seen $bits $bus]} {
                error "state $bits[expr {$bus eq "" ? "" : " bus $bus"}] is missing ($total states read)"
            }
        }
    }
    dict set model states $states
    return $model
}

# Three-state outputs that float for one input vector
proc ::pisco::contrib::disabled_outputs {model vector} {
    set pins {}
    dict for {pin condition} [dict get $model three_state] {
        if {[::pisco::logic::holds $condition [dict get $model inputs] $vector]} { lappend pins $pin }
    }
    return $pins
}

# The values of a grid axis must run from their first to their last by the claimed step
proc ::pisco::contrib::check_axis {axis values step} {
    set decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $decimal $step] || $step <= 0} { error "grid ${axis}_step '$step' is not a positive number" }
    if {![string is list $values] || [llength $values] < 2} { error "grid $axis '$values' has fewer than two values" }
    set start [lindex $values 0]
    set index 0
    foreach value $values {
        if {![regexp $decimal $value]} { error "grid $axis value '$value' is not a number" }
        set expected [expr {$start + $index * $step}]
        if {abs($value - $expected) > 1e-9 * max(1.0, abs($expected))} {
            error "grid $axis value $value at position $index is not $start + $index x $step"
        }
        incr index
    }
}

proc ::pisco::contrib::read_contributor {item vector inputs buses where} {
    set contributor {}
    foreach tag {lk_type device_type width length fingers depth position count devices} {
        dict set contributor $tag [[only_child $item $tag "$where, tx_leakage"] text]
    }
    set where "$where, tx_leakage of [dict get $contributor devices]"
    if {![regexp {^[1-9][0-9]*$} [dict get $contributor count]]} {
        error "$where: count '[dict get $contributor count]' is not a positive integer"
    }

    # a terminal's pin must hold the level that its name says
    set terminals {}
    foreach entry [regexp -all -inline {\S+} [[only_child $item terminals $where] text]] {
        if {![regexp {^((?:top|bottom|gate)[1-9][0-9]*|bulk[01]):(\S+)$} $entry -> terminal pin]} {
            error "$where: cannot read terminal '$entry'"
        }
        if {[dict exists $terminals $terminal]} { error "$where: terminal $terminal appears twice" }
        if {$pin in {VDD VSS}} {
            set level [expr {$pin eq "VDD"}]
        } elseif {$pin in $inputs} {
            set level [lindex $vector [lsearch -exact $inputs $pin]]
        } elseif {[dict exists $buses $pin]} {
            set level [dict get $buses $pin]
        } else {
            error "$where: terminal $terminal names $pin, which is no rail, input or disabled three-state output of the cell"
        }
        switch -glob -- $terminal {
            top* { set wrong [expr {$level eq "0"}] }
            bottom* { set wrong [expr {$level eq "1"}] }
            bulk1 { set wrong [expr {$pin ne "VDD"}] }
            bulk0 { set wrong [expr {$pin ne "VSS"}] }
            default { set wrong 0 }
        }
        if {$wrong} { error "$where: terminal $terminal is fed by $pin, which is at the wrong level" }
        dict set terminals $terminal [list $pin]
    }
    if {![dict size $terminals]} { error "$where: no terminal" }
    dict set contributor terminals $terminals

    set decks {}
    foreach deck [$item selectNodes deck] {
        set process [attribute $deck process]
        if {[dict exists $decks $process]} { error "$where: two decks at process $process" }
        if {![regexp {^[0-9a-f]{64}$} [$deck text]]} { error "$where: deck '[$deck text]' is not a SHA-256" }
        dict set decks $process [$deck text]
    }
    if {![dict size $decks]} { error "$where: no deck" }
    dict set contributor decks $decks
    return $contributor
}
