namespace eval ::pisco::shipped {
    variable bin_pct 5              ;# histogram bin width
    variable range_pct 50           ;# histogram span either side of zero
}

# READING

proc ::pisco::shipped::kit_path {corner_name} {
    return [file join [dict get [::pisco::kit] liberty] sg13g2_stdcell_$corner_name.lib]
}

# The shipped file of a corner carries the corner in its library name, and its nominal
# voltage and temperature are the corner's. The name separates a typical file from a skewed
# corner at the same voltage and temperature.
proc ::pisco::shipped::corner_check {library path corner_name corner} {
    set wanted sg13g2_stdcell_$corner_name
    if {[dict get $library name] ne $wanted} {
        error "$path holds library '[dict get $library name]', not $wanted, so it is not the shipped file of corner $corner_name"
    }
    ::pisco::written::nominal_check $library $path $corner_name $corner
}

# Input pins, output functions, three-state conditions and leakage_power groups of one cell,
# values in pW
proc ::pisco::shipped::cell_data {library path cell power_scale} {
    if {![dict exists $library cells $cell]} { error "cell $cell is not in $path" }
    set group [dict get $library cells $cell]
    set where "$path cell $cell"
    set body [dict get $group body]

    set pins [::pisco::written::pins $body $where]
    set inputs [dict get $pins inputs]
    set functions [dict get $pins functions]
    set three_state [dict get $pins three_state]
    foreach name [dict get $pins outputs] {
        if {![dict exists $functions $name]} { error "$where output $name has no function" }
    }
    if {![llength $inputs]} { error "$where has no input pin" }
    if {![dict size $functions]} { error "$where has no output pin" }
    set powers [::pisco::written::power_groups $body $where $power_scale]
    if {![llength $powers]} { error "$where has no leakage_power group" }
    return [dict create name $cell path $path inputs $inputs functions $functions three_state $three_state powers $powers]
}

# STATES

# Level of every output in one vector by the file's own functions: its function value and
# whether its three-state condition disables it
proc ::pisco::shipped::outputs {data inputs vector} {
    set levels {}
    dict for {pin function} [dict get $data functions] {
        set where "[dict get $data path] cell [dict get $data name] pin $pin"
        if {[catch {::pisco::logic::function_value $function $inputs $vector} value]} { error "$where function: $value" }
        set disabled 0
        if {[dict exists $data three_state $pin]} {
            set condition [dict get $data three_state $pin]
            if {[catch {::pisco::logic::function_value $condition $inputs $vector} disabled]} {
                error "$where three_state: $disabled"
            }
        }
        dict set levels $pin [list $value $disabled]
    }
    return $levels
}

# Whether a when holds, with the outputs at their levels. A disabled output has no level, so
# the when is evaluated with it at 0 and at 1 and must give the same answer both times, as an
# unknown level would in three-valued logic.
proc ::pisco::shipped::holds {text inputs vector levels} {
    set pins $inputs
    set values $vector
    set open {}
    dict for {pin level} $levels {
        lassign $level value disabled
        if {$disabled} { lappend open $pin [llength $values] }
        lappend pins $pin
        lappend values $value
    }
    set answers {}
    for {set mix 0} {$mix < (1 << ([llength $open] / 2))} {incr mix} {
        set bit 0
        foreach {pin index} $open {
            lset values $index [expr {($mix >> $bit) & 1}]
            incr bit
        }
        dict set answers [::pisco::logic::function_value $text $pins $values] 1
    }
    if {[dict size $answers] > 1} {
        error "'$text' depends on [join [dict keys $open] {, }], which has no level in this disabled state"
    }
    return [lindex [dict keys $answers] 0]
}

# Power of one vector by OpenSTA's rule, the sum of every group whose when holds, and the
# indices of those groups
proc ::pisco::shipped::state_power {data inputs vector levels} {
    set power 0.0
    set matched {}
    set index 0
    foreach entry [dict get $data powers] {
        if {[catch {holds [dict get $entry when] $inputs $vector $levels} value]} {
            error "[dict get $data path] cell [dict get $data name] leakage_power at line [dict get $entry line] in state [::pisco::logic::when $vector $inputs]: $value"
        }
        if {$value} {
            set power [expr {$power + [dict get $entry value]}]
            lappend matched $index
        }
        incr index
    }
    if {![llength $matched]} {
        error "[dict get $data path] cell [dict get $data name]: no leakage_power group holds for the vector [join $vector {}] ([::pisco::logic::when $vector $inputs])"
    }
    return [list $power $matched]
}

# Both files must describe the same logic before their values are paired
proc ::pisco::shipped::same_logic {ours theirs inputs vector ours_levels their_levels} {
    set cell [dict get $ours name]
    set state [::pisco::logic::when $vector $inputs]
    dict for {pin level} $ours_levels {
        lassign $level ours_value ours_disabled
        lassign [dict get $their_levels $pin] their_value their_disabled
        if {$ours_value != $their_value} {
            error "cell $cell: the function of $pin gives $ours_value in [dict get $ours path] and $their_value in [dict get $theirs path] for the state $state"
        }
        if {$ours_disabled != $their_disabled} {
            set words {0 enabled 1 disabled}
            error "cell $cell: $pin is [dict get $words $ours_disabled] in [dict get $ours path] and [dict get $words $their_disabled] in [dict get $theirs path] for the state $state"
        }
    }
}

# FIGURES

proc ::pisco::shipped::median {values} {
    if {![llength $values]} { error "no value to take the median of" }
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} { return [lindex $sorted $middle] }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# The state of greatest absolute error; the first one wins a tie
proc ::pisco::shipped::worst {states} {
    set pick [lindex $states 0]
    foreach state [lrange $states 1 end] {
        if {abs([dict get $state error_pct]) > abs([dict get $pick error_pct])} { set pick $state }
    }
    return $pick
}

proc ::pisco::shipped::row {cell states} {
    set pick [worst $states]
    return [dict create cell $cell states [llength $states] \
        median_abs_pct [median [lmap state $states {expr {abs([dict get $state error_pct])}}]] \
        median_signed_pct [median [lmap state $states {dict get $state error_pct}]] \
        worst_pct [dict get $pick error_pct] worst_when [dict get $pick when] worst_cell [dict get $pick cell] \
        worst_ours [dict get $pick ours] worst_shipped [dict get $pick shipped]]
}

# Signed errors in bins of bin_pct from -range_pct to +range_pct, with an under and an over
# bin. A bin holds its lower edge, and +range_pct falls in the top bin.
proc ::pisco::shipped::histogram {values} {
    variable bin_pct
    variable range_pct
    set bins [expr {2 * $range_pct / $bin_pct}]
    set counts [lrepeat [expr {$bins + 2}] 0]
    foreach value $values {
        if {![string is double -strict $value]} { error "histogram value '$value' is not a number" }
        if {$value < -$range_pct} {
            set bin 0
        } elseif {$value > $range_pct} {
            set bin [expr {$bins + 1}]
        } else {
            set bin [expr {min(int(floor(($value + $range_pct) / $bin_pct)), $bins - 1) + 1}]
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}

proc ::pisco::shipped::histogram_text {counts} {
    variable bin_pct
    variable range_pct
    set labels [list "< -$range_pct%"]
    for {set low -$range_pct} {$low < $range_pct} {incr low $bin_pct} {
        lappend labels [format "%+d..%+d%%" $low [expr {$low + $bin_pct}]]
    }
    lappend labels "> +$range_pct%"
    set lines {}
    foreach label $labels count $counts {
        lappend lines [format "    %-10s %5d %s" $label $count [string repeat # [expr {min($count, 60)}]]]
    }
    return $lines
}

proc ::pisco::shipped::state_text {state} {
    return [format "%s: ours %.6g pW, shipped %.6g pW, error %+.2f%%" \
        [dict get $state when] [dict get $state ours] [dict get $state shipped] [dict get $state error_pct]]
}

# COMPARISON

# Every state of every named cell of a written Liberty against the shipped Liberty of the
# same corner. Each file sets its outputs from its own functions, and a state reads the sum
# of the leakage_power groups whose when holds.
proc ::pisco::shipped::compare {path shipped_path corner_name corner cells report title} {
    variable bin_pct
    variable range_pct
    set library [::pisco::written::read_library $path]
    ::pisco::written::corner_check $library $path $corner_name $corner
    set shipped [::pisco::written::read_library $shipped_path]
    corner_check $shipped $shipped_path $corner_name $corner
    set ours_scale [::pisco::written::unit [dict get $library attributes] leakage_power_unit W $path]
    set shipped_scale [::pisco::written::unit [dict get $shipped attributes] leakage_power_unit W $shipped_path]
    set limit [::pisco::check::limit shipped_median_error_pct]
    if {![llength $cells]} { set cells [dict keys [dict get $library cells]] }
    if {![llength $cells]} { error "$path holds no cell" }

    set all {}
    set rows {}
    set sections {}
    set merged {}
    set buses {}
    foreach cell $cells {
        set ours [cell_data $library $path $cell $ours_scale]
        set theirs [cell_data $shipped $shipped_path $cell $shipped_scale]
        set inputs [dict get $ours inputs]
        if {[lsort $inputs] ne [lsort [dict get $theirs inputs]]} {
            error "cell $cell has input pins $inputs in $path and [dict get $theirs inputs] in $shipped_path"
        }
        if {[lsort [dict keys [dict get $ours functions]]] ne [lsort [dict keys [dict get $theirs functions]]]} {
            error "cell $cell has outputs [dict keys [dict get $ours functions]] in $path and [dict keys [dict get $theirs functions]] in $shipped_path"
        }

        # states, first input of our file most significant
        set states {}
        set covered {}
        set repeated {ours 0 shipped 0}
        set disabled {}
        foreach vector [::pisco::written::vectors [llength $inputs]] {
            set when [::pisco::logic::when $vector $inputs]
            set ours_levels [outputs $ours $inputs $vector]
            set their_levels [outputs $theirs $inputs $vector]
            same_logic $ours $theirs $inputs $vector $ours_levels $their_levels
            if {[lsearch -exact -index 1 [dict values $ours_levels] 1] >= 0} { lappend disabled $when }
            lassign [state_power $ours $inputs $vector $ours_levels] ours_power ours_matched
            lassign [state_power $theirs $inputs $vector $their_levels] their_power their_matched
            if {[llength $ours_matched] > 1} { dict incr repeated ours }
            if {[llength $their_matched] > 1} { dict incr repeated shipped }
            foreach index $their_matched { dict lappend covered $index [llength $states] }
            if {$their_power <= 0} {
                error "$shipped_path cell $cell: state $when reads [format %.6g $their_power] pW, so it gives no relative error"
            }
            lappend states [dict create cell $cell when $when ours $ours_power shipped $their_power \
                error_pct [expr {100.0 * ($ours_power - $their_power) / $their_power}]]
        }
        lappend all {*}$states
        set row [row $cell $states]
        lappend rows $row

        # shipped groups that give one value to several states
        set unused 0
        set index 0
        foreach entry [dict get $theirs powers] {
            if {![dict exists $covered $index]} {
                incr unused
            } elseif {[llength [dict get $covered $index]] > 1} {
                lappend merged [dict create cell $cell when [dict get $entry when] value [dict get $entry value] \
                    states [lmap position [dict get $covered $index] {lindex $states $position}]]
            }
            incr index
        }
        if {[llength $disabled]} { dict set buses $cell $disabled }

        lappend sections [format "  %s: %d states, median absolute error %.2f%%, median signed error %+.2f%%" \
                $cell [llength $states] [dict get $row median_abs_pct] [dict get $row median_signed_pct]] \
            "    worst: [state_text [worst $states]]" \
            [format "    leakage_power groups: %d ours, %d shipped, of which %d hold for no state; states that two or more groups match: %d ours, %d shipped" \
                [llength [dict get $ours powers]] [llength [dict get $theirs powers]] $unused \
                [dict get $repeated ours] [dict get $repeated shipped]]
    }
    set total [row all $all]
    lappend rows $total
    set median [dict get $total median_abs_pct]
    set failures [expr {$median > $limit}]

    # report
    set shown $shipped_path
    if {[info exists ::env(PDK_ROOT)] && [string first $::env(PDK_ROOT)/ $shipped_path] == 0} {
        set shown "\$PDK_ROOT/[string range $shipped_path [string length $::env(PDK_ROOT)/] end]"
    }
    set text [list [format "shipped comparison of %s with %s at %s (%s, %g V, %g C): %d cells, %d states" \
            $path $shown $corner_name [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] \
            [llength $cells] [llength $all]] \
        "  A state reads the sum of the leakage_power groups whose when holds, with the outputs set by each file's own function. Error = (ours - shipped) / shipped." \
        [format "  median absolute error %.2f%% over %d states, limit %g%%; median signed error %+.2f%%" \
            $median [llength $all] $limit [dict get $total median_signed_pct]] \
        "  worst: [dict get $total worst_cell] [state_text [worst $all]]"]
    lappend text {*}$sections
    lappend text "  signed error of every state, in $bin_pct% bins from -$range_pct% to +$range_pct% with an under and an over bin:"
    lappend text {*}[histogram_text [histogram [lmap state $all {dict get $state error_pct}]]]
    if {[llength $merged]} {
        lappend text "  merged shipped groups, each giving one value to several states:"
        foreach group $merged {
            lappend text [format "    %s \"%s\": %.6g pW for %d states" [dict get $group cell] [dict get $group when] \
                [dict get $group value] [llength [dict get $group states]]]
            foreach state [dict get $group states] { lappend text "      [state_text $state]" }
        }
    } else {
        lappend text "  merged shipped groups: none among these cells"
    }
    lappend text "  expected differences:"
    if {[dict size $buses]} {
        dict for {cell whens} $buses {
            lappend text "    $cell has a three-state output, disabled in [join $whens {, }]. Our file holds the greater of the two bus-level powers there, so these states read above a shipped value taken at the other bus level or with the output floating. This comparison does not read either bus level itself."
        }
    } else {
        lappend text "    no cell compared has a three-state output"
    }
    if {[llength $merged]} {
        set spread 0.0
        foreach group $merged {
            set values [lmap state [dict get $group states] {dict get $state ours}]
            set spread [expr {max($spread, 100.0 * ([tcl::mathfunc::max {*}$values] / [tcl::mathfunc::min {*}$values] - 1.0))}]
        }
        lappend text [format "    A merged shipped group gives its one value to every state it covers, while our values of those states differ by up to %.1f%% of the least, so their errors spread around it." $spread]
    }
    if {$failures} {
        lappend text [format "SHIPPED FAIL %s: median %.6g%% beyond the limit of %g%%" $corner_name $median $limit]
    } else {
        lappend text "SHIPPED PASS $corner_name"
    }
    ::pisco::check::publish $text $report $title
    return [dict create corner $corner_name median_abs_pct $median limit_pct $limit failures $failures \
        rows $rows states $all merged $merged]
}
