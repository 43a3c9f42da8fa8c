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

proc ::pisco::contrib::quiet {solution device} {
    set seen {}
    foreach terminal {d g s b} {
        set net [dict get $device $terminal]
        set value [level $solution $net]
        if {[dict exists $solution weak $net]} { set value w$value }
        dict set seen $value 1
    }
    return [expr {[dict size $seen] == 1 && [lindex [dict keys $seen] 0] in {0 1}}]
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
    set label "cell $cell, state [join [dict get $solution vector] {}]"
    dict for {root group} $networks {
        lappend contributors [network $group $interior $solution $label]
    }
    foreach device $devices {
        if {[dict exists $members [dict get $device name]]} continue
        if {[quiet $solution $device]} continue
        lappend contributors [single $device $solution $label]
    }
    return $contributors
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
    foreach solution [dict get $analysis states] {
        set vector [dict get $solution vector]
        lappend states [dict create vector $vector when [::pisco::logic::when $vector $inputs] \
            contributors [merge [partition $cell $flat $solution]]]
    }
    return [dict create name $cell inputs $inputs outputs [dict get $analysis roles outputs] \
        functions [dict get $analysis functions] three_state [dict get $analysis three_state] \
        grid $grid states $states]
}

proc ::pisco::contrib::model_xml {model} {
    package require tdom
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
            if {[dict exists $contributor decks]} {
                dict for {process deck_hash} [dict get $contributor decks] {
                    set deck [$item appendChild [$document createElement deck]]
                    $deck setAttribute process $process
                    $deck appendChild [$document createTextNode $deck_hash]
                }
            }
        }
    }
    set text [$document asXML -indent 2]
    $document delete
    return "<?xml version=\"1.0\" encoding=\"UTF-8\"?>\n$text"
}

# A contributor model read back: enough to evaluate, with no netlist
proc ::pisco::contrib::read_model {path} {
    package require tdom
    if {![file readable $path]} { error "contributor model $path cannot be read" }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    if {[catch {dom parse $text} document]} { error "contributor model $path: $document" }
    set root [$document documentElement]
    if {[$root nodeName] ne "cell"} { error "contributor model $path: root element is not cell" }
    set model [dict create name [$root getAttribute name] inputs [$root getAttribute inputs] \
        outputs [$root getAttribute outputs] functions {} three_state {}]
    set grid_node [$root selectNodes grid]
    if {[llength $grid_node] != 1} { error "contributor model $path: no grid" }
    set grid {}
    foreach key {vdd temp vdd_step temp_step} {
        dict set grid $key [$grid_node getAttribute $key]
    }
    dict set model grid $grid
    foreach node [$root selectNodes pin] {
        dict set model functions [$node getAttribute name] [$node getAttribute function]
        if {[$node hasAttribute three_state]} {
            dict set model three_state [$node getAttribute name] [$node getAttribute three_state]
        }
    }
    set states {}
    foreach state_node [$root selectNodes state] {
        set vector [split [$state_node getAttribute vector] ""]
        set contributors {}
        foreach item [$state_node selectNodes tx_leakage] {
            set contributor {}
            foreach tag {lk_type device_type width length fingers depth position count devices} {
                set node [$item selectNodes $tag]
                if {[llength $node] != 1} { error "contributor model $path: tx_leakage without $tag" }
                dict set contributor $tag [$node text]
            }
            set terminals {}
            foreach entry [[$item selectNodes terminals] text] {
                if {![regexp {^([^:]+):(\S+)$} $entry -> terminal pin]} {
                    error "contributor model $path: cannot read terminal '$entry'"
                }
                dict set terminals $terminal [list $pin]
            }
            dict set contributor terminals $terminals
            set decks {}
            foreach deck [$item selectNodes deck] {
                dict set decks [$deck getAttribute process] [$deck text]
            }
            dict set contributor decks $decks
            lappend contributors $contributor
        }
        lappend states [dict create vector $vector when [$state_node getAttribute when] contributors $contributors]
    }
    dict set model states $states
    $document delete
    return $model
}
