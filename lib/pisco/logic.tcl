namespace eval ::pisco::logic {}

# Pins of a flattened cell by role, in the .SUBCKT order
proc ::pisco::logic::pins {flat cell} {
    set pininfo [dict get $flat pininfo]
    set roles [dict create inputs {} outputs {} power {} ground {}]
    foreach port [dict get $flat ports] {
        if {![dict exists $pininfo $port]} {
            error "cell $cell: port $port has no PININFO entry"
        }
        switch -- [dict get $pininfo $port] {
            I { dict lappend roles inputs $port }
            O { dict lappend roles outputs $port }
            B {
                switch -- $port {
                    VDD { dict set roles power VDD }
                    VSS { dict set roles ground VSS }
                    default { error "cell $cell: supply pin $port is neither VDD nor VSS" }
                }
            }
        }
    }
    if {[dict get $roles power] eq "" || [dict get $roles ground] eq ""} {
        error "cell $cell: no VDD or VSS pin"
    }
    return $roles
}

# Input vector of a state, first input most significant
proc ::pisco::logic::vector {state count} {
    set bits {}
    for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
        lappend bits [expr {($state >> $bit) & 1}]
    }
    return $bits
}

proc ::pisco::logic::find {parent net} {
    upvar 1 $parent up
    while {$up($net) ne $net} {
        set up($net) $up($up($net))
        set net $up($net)
    }
    return $net
}

proc ::pisco::logic::conducting {device gate_level} {
    if {[dict get $device type] eq "nmos"} { return [expr {$gate_level eq "1"}] }
    return [expr {$gate_level eq "0"}]
}

# Switch-level solution of one state. Returns net levels (0, 1 or Z), the nets that hold
# their level only weakly, device on/off and the group of every net.
proc ::pisco::logic::solve {flat roles vector cell {bus {}}} {
    set devices [dict get $flat devices]
    set nets {}
    foreach device $devices {
        foreach terminal {d g s b} { dict set nets [dict get $device $terminal] 1 }
    }
    set sources [dict create VDD 1 VSS 0]
    foreach pin [dict get $roles inputs] level $vector {
        dict set sources $pin $level
    }
    set label "cell $cell, state [join $vector {}]"
    dict for {pin level} $bus {
        if {$pin ni [dict get $roles outputs]} { error "$label: bus pin $pin is not an output" }
        dict set sources $pin $level
        append label ", bus $pin=$level"
    }
    foreach pin [dict keys $sources] { dict set nets $pin 1 }

    set levels $sources
    set passes [expr {[dict size $nets] + 1}]
    for {set pass 0} {$pass < $passes} {incr pass} {
        set state {}
        set unknown 0
        foreach device $devices {
            set gate [dict get $device g]
            if {![dict exists $levels $gate] || [dict get $levels $gate] eq "Z"} {
                dict set state [dict get $device name] ?
                incr unknown
            } else {
                dict set state [dict get $device name] [conducting $device [dict get $levels $gate]]
            }
        }
        array unset parent
        foreach net [dict keys $nets] { set parent($net) $net }
        foreach device $devices {
            if {[dict get $state [dict get $device name]] eq "1"} {
                set a [find parent [dict get $device d]]
                set b [find parent [dict get $device s]]
                if {$a ne $b} { set parent($a) $b }
            }
        }
        set group_levels {}
        dict for {net level} $sources {
            set root [find parent $net]
            if {[dict exists $group_levels $root] && [dict get $group_levels $root] ne $level} {
                error "$label: net $net joins a group driven to both 0 and 1"
            }
            dict set group_levels $root $level
        }
        set open_groups {}
        foreach device $devices {
            if {[dict get $state [dict get $device name]] eq "?"} {
                dict set open_groups [find parent [dict get $device d]] 1
                dict set open_groups [find parent [dict get $device s]] 1
            }
        }
        set next {}
        foreach net [dict keys $nets] {
            set root [find parent $net]
            if {[dict exists $group_levels $root]} {
                dict set next $net [dict get $group_levels $root]
            } elseif {![dict exists $open_groups $root]} {
                dict set next $net Z
            }
        }
        set settled [expr {[lsort -stride 2 $next] eq [lsort -stride 2 $levels]}]
        if {$settled && $unknown == 0} break
        if {$settled} {
            foreach device $devices {
                if {[dict get $state [dict get $device name]] eq "?"} {
                    error "$label: net [dict get $device g] at the gate of [dict get $device name] floats or depends on a floating net"
                }
            }
        }
        set levels $next
    }
    if {$pass == $passes} { error "$label: levels do not settle after $passes passes" }

    set groups {}
    foreach net [dict keys $nets] { dict set groups $net [find parent $net] }
    set weak [weak_nets $devices $state $sources $levels]
    foreach device $devices {
        set gate [dict get $device g]
        if {[dict exists $weak $gate]} {
            error "$label: net $gate reaches the gate of [dict get $device name] with a weak level"
        }
        if {[dict get $levels $gate] eq "Z"} {
            error "$label: net $gate floats at the gate of [dict get $device name]"
        }
    }
    return [dict create vector $vector bus [join [dict values $bus] ""] levels $levels weak $weak on $state \
        groups $groups sources $sources]
}

# A 1 that arrives only through NMOS, or a 0 only through PMOS, is weak
proc ::pisco::logic::weak_nets {devices state sources levels} {
    set strong {}
    foreach level {0 1} passing {nmos pmos} {
        set reached {}
        set queue {}
        dict for {net source_level} $sources {
            if {$source_level eq $level} { lappend queue $net; dict set reached $net 1 }
        }
        while {[llength $queue]} {
            set queue [lassign $queue net]
            foreach device $devices {
                if {[dict get $state [dict get $device name]] ne "1"} continue
                if {[dict get $device type] ne $passing} continue
                foreach {from to} [list [dict get $device d] [dict get $device s] [dict get $device s] [dict get $device d]] {
                    if {$from eq $net && ![dict exists $reached $to]} {
                        dict set reached $to 1
                        lappend queue $to
                    }
                }
            }
        }
        dict for {net _} $reached { dict set strong $net 1 }
    }
    set weak {}
    dict for {net level} $levels {
        if {$level ne "Z" && ![dict exists $strong $net]} { dict set weak $net 1 }
    }
    return $weak
}

# Every state of a cell, solved, with each output's function and three-state condition
proc ::pisco::logic::analyse {flat cell} {
    set roles [pins $flat $cell]
    set inputs [dict get $roles inputs]
    set count [llength $inputs]
    set states {}
    for {set index 0} {$index < (1 << $count)} {incr index} {
        lappend states [solve $flat $roles [vector $index $count] $cell]
    }
    set functions {}
    set three_state {}
    foreach output [dict get $roles outputs] {
        set ones {}
        set floating {}
        set index 0
        foreach state $states {
            switch -- [dict get $state levels $output] {
                1 { lappend ones $index }
                Z { lappend floating $index }
            }
            incr index
        }
        dict set functions $output [expression [minimise $count $ones $floating] $inputs]
        if {[llength $floating]} {
            dict set three_state $output [expression [minimise $count $floating {}] $inputs]
        }
    }
    return [dict create roles $roles states $states functions $functions three_state $three_state]
}

# States whose leakage is characterised. A disabled three-state output sits on a bus that
# another driver holds, so its state is solved twice, with the output as a strong source at 0
# and at 1. A floating output is never characterised.
proc ::pisco::logic::leakage_states {flat analysis cell} {
    set roles [dict get $analysis roles]
    set buses [dict keys [dict get $analysis three_state]]
    if {[llength $buses] > 1} { error "cell $cell: more than one three-state output ($buses)" }
    set solutions {}
    foreach state [dict get $analysis states] {
        set floating [lmap pin $buses {expr {[dict get $state levels $pin] eq "Z" ? $pin : [continue]}}]
        if {![llength $floating]} {
            lappend solutions $state
            continue
        }
        foreach level {0 1} {
            lappend solutions [solve $flat $roles [dict get $state vector] $cell [list [lindex $floating 0] $level]]
        }
    }
    return $solutions
}

# Logic expression of any net over the input pins, floating states as don't-cares
proc ::pisco::logic::net_expression {analysis net} {
    set ones {}
    set floating {}
    set index 0
    foreach state [dict get $analysis states] {
        switch -- [dict get $state levels $net] {
            1 { lappend ones $index }
            Z { lappend floating $index }
        }
        incr index
    }
    set inputs [dict get $analysis roles inputs]
    return [expression [minimise [llength $inputs] $ones $floating] $inputs]
}

# Value of a sum of products, as expression writes it, for one input vector
proc ::pisco::logic::holds {text inputs vector} {
    if {$text in {0 1}} { return $text }
    foreach term [split $text |] {
        set term [string trim $term]
        if {[regexp {^\((.*)\)$} $term -> inner]} { set term [string trim $inner] }
        if {$term eq ""} { error "expression '$text' has an empty term" }
        set value 1
        foreach literal [split $term &] {
            set literal [string trim $literal]
            set pin [string trimleft $literal !]
            set index [lsearch -exact $inputs $pin]
            if {$index < 0 || [string length $literal] - [string length $pin] > 1} {
                error "expression '$text': '$literal' is not a literal of the inputs $inputs"
            }
            set bit [lindex $vector $index]
            if {$bit ni {0 1}} { error "expression '$text': input $pin has no level in vector '$vector'" }
            if {($pin eq $literal) != $bit} { set value 0 }
        }
        if {$value} { return 1 }
    }
    return 0
}

# Input-only when string of one state, as Liberty writes it
proc ::pisco::logic::when {vector inputs} {
    set literals {}
    foreach pin $inputs bit $vector {
        lappend literals [expr {$bit ? $pin : "!$pin"}]
    }
    return [join $literals &]
}

# QUINE-MCCLUSKEY

proc ::pisco::logic::cube {value count} {
    set text ""
    for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
        append text [expr {($value >> $bit) & 1}]
    }
    return $text
}

proc ::pisco::logic::combine {a b} {
    set difference -1
    for {set i 0} {$i < [string length $a]} {incr i} {
        set x [string index $a $i]
        set y [string index $b $i]
        if {$x eq $y} continue
        if {$x eq "-" || $y eq "-" || $difference >= 0} { return "" }
        set difference $i
    }
    if {$difference < 0} { return "" }
    return [string replace $a $difference $difference -]
}

proc ::pisco::logic::covers {implicant value count} {
    set bits [cube $value $count]
    for {set i 0} {$i < $count} {incr i} {
        set c [string index $implicant $i]
        if {$c ne "-" && $c ne [string index $bits $i]} { return 0 }
    }
    return 1
}

# Sum of products as cubes over 0, 1 and -, first input leftmost
proc ::pisco::logic::minimise {count ones dontcares} {
    if {![llength $ones]} { return {} }
    set current {}
    foreach value [lsort -integer -unique [concat $ones $dontcares]] {
        dict set current [cube $value $count] 1
    }
    set primes {}
    while {[dict size $current]} {
        set next {}
        set used {}
        set cubes [dict keys $current]
        foreach a $cubes {
            foreach b $cubes {
                if {[string compare $a $b] >= 0} continue
                set merged [combine $a $b]
                if {$merged ne ""} {
                    dict set next $merged 1
                    dict set used $a 1
                    dict set used $b 1
                }
            }
        }
        foreach a $cubes {
            if {![dict exists $used $a]} { dict set primes $a 1 }
        }
        set current $next
    }
    set primes [lsort [dict keys $primes]]

    # the smallest set of primes that covers every minterm, by branch and bound
    set cover [lmap value [lsort -integer -unique $ones] {
        set covering {}
        foreach prime $primes {
            if {[covers $prime $value $count]} { lappend covering $prime }
        }
        set covering
    }]
    set best [smallest_cover $cover {} $primes]
    return [lsort $best]
}

# Each entry of cover lists the primes that cover one minterm
proc ::pisco::logic::smallest_cover {cover chosen best} {
    if {[llength $chosen] >= [llength $best]} { return $best }
    set open {}
    foreach entry $cover {
        set taken 0
        foreach prime $entry {
            if {$prime in $chosen} { set taken 1; break }
        }
        if {!$taken} { lappend open $entry }
    }
    if {![llength $open]} { return $chosen }
    # branch on the minterm with the fewest covering primes
    set pick [lindex $open 0]
    foreach entry $open {
        if {[llength $entry] < [llength $pick]} { set pick $entry }
    }
    foreach prime $pick {
        set best [smallest_cover $open [concat $chosen [list $prime]] $best]
    }
    return $best
}

proc ::pisco::logic::expression {cubes inputs} {
    if {![llength $cubes]} { return 0 }
    set terms {}
    foreach cube $cubes {
        set literals {}
        foreach pin $inputs c [split $cube ""] {
            switch -- $c {
                1 { lappend literals $pin }
                0 { lappend literals !$pin }
            }
        }
        if {![llength $literals]} { return 1 }
        lappend terms [join $literals &]
    }
    if {[llength $terms] == 1} { return [lindex $terms 0] }
    set wrapped {}
    foreach term $terms {
        lappend wrapped [expr {[string first & $term] >= 0 ? "($term)" : $term}]
    }
    return [join $wrapped |]
}

# LIBERTY FUNCTIONS

# A Liberty boolean expression as the body of a lambda over its pins, in the pins' order.
# Precedence follows OpenSTA's reader: | and + bind loosest, then & and * (or two operands
# side by side), then ^, then ! before and ' after an operand.
proc ::pisco::logic::function_lambda {text pins} {
    variable lambdas
    set key [list $text $pins]
    if {[info exists lambdas($key)]} { return $lambdas($key) }
    set tokens {}
    set end 0
    foreach pair [regexp -all -inline -indices {[A-Za-z_][A-Za-z0-9_]*|[01]|[!'^&*|+()]} $text] {
        lassign $pair first last
        if {[string trim [string range $text $end [expr {$first - 1}]]] ne ""} {
            error "expression '$text' holds '[string trim [string range $text $end [expr {$first - 1}]]]', which is no pin or operator"
        }
        lappend tokens [string range $text $first $last]
        set end [expr {$last + 1}]
    }
    if {[string trim [string range $text $end end]] ne ""} {
        error "expression '$text' holds '[string trim [string range $text $end end]]', which is no pin or operator"
    }
    if {![llength $tokens]} { error "expression '$text' is empty" }
    set index 0
    set body [function_or $tokens index $text $pins]
    if {$index < [llength $tokens]} { error "expression '$text': '[lindex $tokens $index]' follows a whole expression" }
    set arguments [lmap pin $pins { string cat p [lsearch -exact $pins $pin] }]
    return [set lambdas($key) [list $arguments [list expr $body] ::pisco::logic]]
}

proc ::pisco::logic::function_or {tokens index_name text pins} {
    upvar $index_name index
    set terms [list [function_and $tokens index $text $pins]]
    while {[lindex $tokens $index] in {| +}} {
        incr index
        lappend terms [function_and $tokens index $text $pins]
    }
    return [expr {[llength $terms] == 1 ? [lindex $terms 0] : "([join $terms { || }])"}]
}

proc ::pisco::logic::function_and {tokens index_name text pins} {
    upvar $index_name index
    set factors [list [function_xor $tokens index $text $pins]]
    while 1 {
        set next [lindex $tokens $index]
        if {$next in {& *}} {
            incr index
        } elseif {$next eq "" || $next in {| + ^ ) '}} {
            break
        }
        lappend factors [function_xor $tokens index $text $pins]
    }
    return [expr {[llength $factors] == 1 ? [lindex $factors 0] : "([join $factors { && }])"}]
}

proc ::pisco::logic::function_xor {tokens index_name text pins} {
    upvar $index_name index
    set operands [list [function_not $tokens index $text $pins]]
    while {[lindex $tokens $index] eq "^"} {
        incr index
        lappend operands [function_not $tokens index $text $pins]
    }
    return [expr {[llength $operands] == 1 ? [lindex $operands 0] : "([join $operands { ^ }])"}]
}

proc ::pisco::logic::function_not {tokens index_name text pins} {
    upvar $index_name index
    set token [lindex $tokens $index]
    incr index
    if {$token eq "!"} {
        set operand "(![function_not $tokens index $text $pins])"
    } elseif {$token eq "("} {
        set operand [function_or $tokens index $text $pins]
        if {[lindex $tokens $index] ne ")"} { error "expression '$text' has an unclosed parenthesis" }
        incr index
    } elseif {$token in {0 1}} {
        set operand $token
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        set position [lsearch -exact $pins $token]
        if {$position < 0} { error "expression '$text': '$token' is not a pin of the cell ($pins)" }
        set operand "\$p$position"
    } else {
        error "expression '$text': [expr {$token eq "" ? "it ends where an operand is expected" : "'$token' stands where an operand is expected"}]"
    }
    while {[lindex $tokens $index] eq "'"} {
        set operand "(!$operand)"
        incr index
    }
    return $operand
}

# Value of a Liberty expression for levels of its pins (0 or 1), given in the pins' order
proc ::pisco::logic::function_value {text pins levels} {
    if {[llength $levels] != [llength $pins]} { error "expression '$text': [llength $levels] levels for the pins $pins" }
    foreach pin $pins level $levels {
        if {$level ni {0 1}} { error "expression '$text': pin $pin has no level 0 or 1 ('$level')" }
    }
    return [apply [function_lambda $text $pins] {*}$levels]
}
