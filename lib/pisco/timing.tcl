namespace eval ::pisco::timing {
    variable results {}         ;# corner -> cell -> axes and timing groups, times in ns and loads in pF
    variable axes_cache {}      ;# shipped path -> cell -> index_1 and index_2

    # Each edge of a point runs its own transient from the operating point before it, in a
    # window that doubles until the output lies within settle_v of its rail at its end. The
    # first point of a deck, the least transition at the greatest load, starts from
    # heavy_start_s, and every later point from that point's settle scaled by its load, but
    # never below floor_ratio of it.
    variable lead_s 10e-12
    variable settle_v 1e-3
    variable heavy_start_s 2e-9
    variable heavy_tries 12
    variable point_tries 6
    variable floor_ratio 0.1
    variable step_divisor 1000
    variable check_divisor 4000
    variable check_pct 0.5          ;# finer step against the table's step
    variable refine_pct 2           ;# linear interpolation of a table against its simulated midpoint
    variable rounds_most 4          ;# rounds of refinement, the first over every kit interval
}

# ARCS

# Every input and output of a cell with the side states that sensitise the arc, each with its
# sense. A side state is a dict of the other inputs and their levels, in input order. An
# enable arc of a three-state output has the sense in which its pin turns the driver on.
proc ::pisco::timing::arcs {model} {
    set inputs [dict get $model inputs]
    set arcs {}
    foreach output [dict get $model outputs] {
        set three_state [dict exists $model three_state $output]
        set condition [expr {$three_state ? [dict get $model three_state $output] : 0}]

        # a side state in which the output floats at either level drives nothing
        foreach pin $inputs {
            set sides [lmap {levels high} [flips $inputs $pin [dict get $model functions $output] $condition] {
                dict create levels $levels sense [expr {$high ? "positive_unate" : "negative_unate"}]
            }]
            if {[llength $sides]} {
                lappend arcs [dict create output $output pin $pin three_state $three_state enable 0 sides $sides]
            }
        }
        if {!$three_state} continue
        foreach pin $inputs {
            set sides [lmap {levels off} [flips $inputs $pin $condition 0] {
                dict create levels $levels sense [expr {$off ? "negative_unate" : "positive_unate"}]
            }]
            if {[llength $sides]} {
                lappend arcs [dict create output $output pin $pin three_state 1 enable 1 sides $sides]
            }
        }
    }
    return $arcs
}

# Side states in which an expression changes with pin, each with the expression's value at the
# pin's high level, leaving out states in which skip holds at either level of the pin
proc ::pisco::timing::flips {inputs pin expression skip} {
    set count [llength $inputs]
    set position [lsearch -exact $inputs $pin]
    set result {}
    for {set state 0} {$state < (1 << $count)} {incr state} {
        set low [::pisco::logic::vector $state $count]
        if {[lindex $low $position]} continue
        set high [lreplace $low $position $position 1]
        if {[::pisco::logic::holds $skip $inputs $low] || [::pisco::logic::holds $skip $inputs $high]} continue
        set high_value [::pisco::logic::holds $expression $inputs $high]
        if {[::pisco::logic::holds $expression $inputs $low] == $high_value} continue
        set levels {}
        foreach name $inputs bit $low {
            if {$name ne $pin} { dict set levels $name $bit }
        }
        lappend result $levels $high_value
    }
    return $result
}

# Kinds of arc of a cell that char_timing cannot build yet, each with its arcs
proc ::pisco::timing::unbuilt {arcs} {
    set kinds {}
    foreach arc $arcs {
        set name "[dict get $arc pin] to [dict get $arc output]"
        set senses [lsort -unique [lmap side [dict get $arc sides] {dict get $side sense}]]
        if {[dict get $arc three_state]} {
            dict lappend kinds "three-state arcs" $name
        } elseif {[llength $senses] > 1} {
            dict lappend kinds "non-unate arcs" $name
        } elseif {[llength [dict get $arc sides]] > 1} {
            dict lappend kinds "arcs with several sensitising side states" $name
        }
    }
    return $kinds
}

# Side state as Liberty writes a when string, for reports
proc ::pisco::timing::side_text {levels} {
    if {![dict size $levels]} { return "no side input" }
    return [join [lmap {pin level} $levels { expr {$level ? $pin : "!$pin"} }] &]
}

# AXES

# Transition index of the shipped template that the cell's first delay tables name, and the
# load index of those tables, values only. The kit's tables of sg13g2_ebufn_2 add the output's
# own rise_capacitance or fall_capacitance to the load, so a load axis that starts above the
# template's first load by exactly that capacitance is shifted back, and the axes of both edges
# must then agree. Any other start is refused.
proc ::pisco::timing::kit_axes {path cell} {
    variable axes_cache
    if {![dict exists $axes_cache $path]} {
        dict set axes_cache $path [shipped_groups $path]
    }
    set shipped [dict get $axes_cache $path]
    if {![dict exists $shipped cells $cell]} { error "cell $cell is not in $path" }
    set where "$path cell $cell"

    set tables {}
    foreach pin [::pisco::written::groups [dict get $shipped cells $cell] pin] {
        foreach timing [::pisco::written::groups [dict get $pin body] timing] {
            foreach name {cell_rise cell_fall} {
                lappend tables {*}[::pisco::written::groups [dict get $timing body] $name]
            }
            if {[llength $tables]} break
        }
        if {[llength $tables]} {
            set output "$where pin [lindex [dict get $pin arguments] 0]"
            set attributes [::pisco::written::simple [dict get $pin body] $output]
            break
        }
    }
    if {![llength $tables]} { error "$where has no cell_rise or cell_fall table" }
    set template [lindex [dict get [lindex $tables 0] arguments] 0]
    if {![dict exists $shipped templates $template]} { error "$where: template $template is not in the library" }
    set body [dict get $shipped templates $template]
    set transitions [index_values $body index_1 "$path template $template"]
    set start [lindex [index_values $body index_2 "$path template $template"] 0]

    set loads {}
    foreach table $tables {
        set label "$where [dict get $table name]"
        if {[lindex [dict get $table arguments] 0] ne $template} { error "$label names another template than $template" }
        set axis [index_values [dict get $table body] index_2 $label]
        set shift [expr {[lindex $axis 0] - $start}]
        if {abs($shift) > 1e-9} {
            set edge [expr {[dict get $table name] eq "cell_rise" ? "rise_capacitance" : "fall_capacitance"}]
            if {![dict exists $attributes $edge]
                    || abs($shift - [::pisco::written::number [dict get $attributes $edge] "$output $edge"]) > 1e-9} {
                error "$label: its load axis starts at [lindex $axis 0] pF, not at the template's $start pF or that plus the output's own $edge"
            }
        }
        set axis [lmap value $axis { expr {double([format %.6g [expr {$value - $shift}]])} }]
        if {[llength $loads] && $axis ne $loads} { error "$label: its load axis less the pin's own capacitance is $axis, not $loads" }
        set loads $axis
    }
    check_axis $loads "$where load axis"
    return [dict create index_1 $transitions index_2 $loads]
}

# Bodies of the lu_table_template groups and of the cells of a Liberty file
proc ::pisco::timing::shipped_groups {path} {
    if {![file isfile $path] || ![file readable $path]} { error "Liberty $path cannot be read" }
    set top [::pisco::written::parse [::pisco::ngspice::read_file $path] $path]
    if {[llength $top] != 1 || [dict get [lindex $top 0] name] ne "library"} {
        error "$path does not hold exactly one library group"
    }
    set body [dict get [lindex $top 0] body]
    set result [dict create templates {} cells {}]
    foreach kind {lu_table_template cell} key {templates cells} {
        foreach group [::pisco::written::groups $body $kind] {
            set name [lindex [dict get $group arguments] 0]
            if {[dict exists $result $key $name]} { error "$path: $kind $name appears twice" }
            dict set result $key $name [dict get $group body]
        }
    }
    return $result
}

proc ::pisco::timing::index_values {body name where} {
    set found {}
    foreach statement $body {
        if {[dict get $statement kind] eq "complex" && [dict get $statement name] eq $name} {
            lappend found [dict get $statement arguments]
        }
    }
    if {[llength $found] != 1} { error "$where has [llength $found] $name, not one" }
    set values [lmap item [split [join [lindex $found 0] ,] ,] {
        set item [string trim $item]
        ::pisco::written::number $item "$where $name"
    }]
    check_axis $values "$where $name"
    return $values
}

proc ::pisco::timing::check_axis {values where} {
    if {[llength $values] < 2} { error "$where has fewer than two values" }
    set last ""
    foreach value $values {
        if {$value <= 0} { error "$where: $value is not positive" }
        if {$last ne "" && $value <= $last} { error "$where: $value does not follow $last upwards" }
        set last $value
    }
}

# INTERPOLATION

# Bilinear lookup in a table of rows over index_1 and columns over index_2, extended linearly
# from the first or last interval outside the axes, as OpenSTA reads a table
proc ::pisco::timing::lookup {index_1 index_2 values x y} {
    lassign [interval $index_1 $x] i u
    lassign [interval $index_2 $y] j v
    set row [lindex $values $i]
    set next [lindex $values $i+1]
    set low [expr {[lindex $row $j] + $v * ([lindex $row $j+1] - [lindex $row $j])}]
    set high [expr {[lindex $next $j] + $v * ([lindex $next $j+1] - [lindex $next $j])}]
    return [expr {$low + $u * ($high - $low)}]
}

# Lower index of the interval that holds value, the last one at or past the end, and the
# fraction of the way through it
proc ::pisco::timing::interval {axis value} {
    set last [expr {[llength $axis] - 2}]
    if {$last < 0} { error "an axis needs two values" }
    set index 0
    while {$index < $last && $value > [lindex $axis $index+1]} { incr index }
    set low [lindex $axis $index]
    set high [lindex $axis $index+1]
    return [list $index [expr {($value - $low) / double($high - $low)}]]
}

# REFINEMENT

# Key of one point of a table in the maps of simulated values
proc ::pisco::timing::point_key {transition load} {
    return "[format %.9g $transition] [format %.9g $load]"
}

proc ::pisco::timing::value {map transition load} {
    set key [point_key $transition $load]
    if {![dict exists $map $key]} { error "no simulated value at $transition ns, $load pF" }
    return [dict get $map $key]
}

# Neighbours of a value between two consecutive values of an axis
proc ::pisco::timing::neighbours {axis value} {
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        if {$value > $low && $value < $high} { return [list $low $high] }
    }
    error "$value lies between no two values of the axis $axis"
}

proc ::pisco::timing::misses {estimate simulated percent} {
    foreach value [list $estimate $simulated] {
        if {![string is double -strict $value]} { error "cannot compare '$estimate' with '$simulated'" }
    }
    return [expr {abs($estimate - $simulated) > $percent / 100.0 * abs($simulated)}]
}

# Candidate midpoints of one round that the written axes keep. A row candidate is kept where
# linear interpolation along the transitions misses its simulated value by more than
# refine_pct at any load of the written axis, and a column candidate likewise along the loads.
# maps holds one map of simulated values per table.
proc ::pisco::timing::refine {maps rows columns row_candidates column_candidates} {
    set kept_rows {}
    set kept_columns {}
    foreach map $maps {
        lappend kept_rows {*}[kept $map $rows $columns $row_candidates 0]
        lappend kept_columns {*}[kept $map $columns $rows $column_candidates 1]
    }
    return [list [lsort -real -unique $kept_rows] [lsort -real -unique $kept_columns]]
}

# Candidates of one axis that one map keeps, testing each at every value of the other axis.
# across is 1 when the axis is the loads, the second of a point key.
proc ::pisco::timing::kept {map axis others candidates across} {
    variable refine_pct
    set result {}
    foreach middle $candidates {
        lassign [neighbours $axis $middle] low high
        set share [expr {($middle - $low) / double($high - $low)}]
        foreach other $others {
            set points [lmap value [list $low $high $middle] { expr {$across ? [list $other $value] : [list $value $other]} }]
            lassign [lmap point $points { value $map {*}$point }] below above simulated
            if {[misses [expr {$below + $share * ($above - $below)}] $simulated $refine_pct]} {
                lappend result $middle
                break
            }
        }
    }
    return $result
}

# Midpoints of the two halves of every interval that a kept value split
proc ::pisco::timing::halves {axis kept} {
    set candidates {}
    foreach value $kept {
        set position [lsearch -exact -real $axis $value]
        if {$position <= 0 || $position >= [llength $axis] - 1} { error "kept value $value is not inside the axis $axis" }
        lappend candidates [middle [lindex $axis $position-1] $value] [middle $value [lindex $axis $position+1]]
    }
    return [lsort -real -unique $candidates]
}

proc ::pisco::timing::midpoints {axis} {
    return [lmap low [lrange $axis 0 end-1] high [lrange $axis 1 end] { middle $low $high }]
}

# Midpoint to the nine digits of a point key, so that an axis value and its key agree
proc ::pisco::timing::middle {low high} {
    return [expr {double([format %.9g [expr {($low + $high) / 2.0}]])}]
}

# Values of a map on the written axes, one row per transition
proc ::pisco::timing::pick {map rows columns} {
    return [lmap row $rows { lmap column $columns { value $map $row $column } }]
}

# Worst miss in percent of the written table at every simulated point off its grid, with the
# point
proc ::pisco::timing::between {map rows columns} {
    set values [pick $map $rows $columns]
    set written {}
    foreach row $rows {
        foreach column $columns { dict set written [point_key $row $column] 1 }
    }
    set worst [list 0.0 {}]
    dict for {key simulated} $map {
        if {[dict exists $written $key]} continue
        lassign $key row column
        set estimate [lookup $rows $columns $values $row $column]
        set miss [expr {100.0 * abs($estimate - $simulated) / abs($simulated)}]
        if {$miss > [lindex $worst 0]} { set worst [list $miss $key] }
    }
    return $worst
}

# DECK

# Thresholds of the shipped header as fractions, and the factor from a transition index to the
# whole input ramp
proc ::pisco::timing::thresholds {header} {
    set result {}
    foreach name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
                  slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise slew_lower_threshold_pct_fall
                  slew_upper_threshold_pct_fall slew_derate_from_library} {
        if {![dict exists $header $name]} { error "shipped header has no $name" }
        set value [::pisco::written::number [dict get $header $name] "shipped header $name"]
        if {[string match *_pct_* $name]} {
            if {$value <= 0 || $value >= 100} { error "shipped header $name $value lies outside 0 to 100" }
            set value [expr {$value / 100.0}]
        } elseif {$value <= 0} {
            error "shipped header $name $value is not positive"
        }
        dict set result $name $value
    }
    foreach edge {rise fall} {
        set span [expr {[dict get $result slew_upper_threshold_pct_$edge] - [dict get $result slew_lower_threshold_pct_$edge]}]
        if {$span <= 0} { error "shipped header: the upper slew threshold of $edge lies at or below the lower" }
        dict set result ramp_$edge [expr {[dict get $result slew_derate_from_library] / $span}]
    }
    return $result
}


proc ::pisco::timing::ports {cell} {
    return [::pisco::capacitance::ports $cell]
}

# One deck over points, a list of transition (ns) and load (pF). Each point runs one transient
# per input edge, the rising edge first, and each starts from the operating point of the state
# before its edge: the inner nodes of a stack settle only through leakage, and an edge that
# follows the other in one transient came out 4% faster (sg13g2_nor4_2 A to Y rising). The
# first point sets the starting windows of the others.
proc ::pisco::timing::deck {cell ports inputs arc levels corner thresholds key points divisor {heavy {}}} {
    variable lead_s
    variable settle_v
    variable heavy_start_s
    variable heavy_tries
    variable point_tries
    variable floor_ratio
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    set sense [dict get [lindex [dict get $arc sides] [side_index $arc $levels]] sense]
    set nodes [::pisco::ngspice::cell_nodes $cell $ports $inputs]
    if {$output ni $ports} { error "cell $cell: output $output is not a port of the SPICE netlist" }
    set vdd [dict get $corner vdd]
    set source [::pisco::ngspice::input_source $pin]
    set input [::pisco::ngspice::input_node $pin]
    set node out_[string tolower $output]

    set sources [list "$source $input 0 pwl(0 0 1 0)"]
    foreach name $inputs {
        if {$name eq $pin} continue
        lappend sources "[::pisco::ngspice::input_source $name] [::pisco::ngspice::input_node $name] 0 [expr {[dict get $levels $name] ? $vdd : 0}]"
    }

    # input edge, output edge and the output's final level of each transient
    set input_edges {rise fall}
    if {$sense eq "positive_unate"} {
        set output_edges {rise fall}
    } else {
        set output_edges {fall rise}
    }

    # a later round starts its windows from the settles of the first round's heavy point
    set lines {}
    if {[dict size $heavy]} {
        set load_most [dict get $heavy load]
        lappend lines "* settles of the point at [dict get $heavy load] pF in an earlier run" "setplot const"
        foreach edge {1 2} {
            lappend lines "let heavy_$edge = [dict get $heavy settle_$edge]"
        }
        set first 1
    } else {
        set load_most [tcl::mathfunc::max {*}[lmap point $points {lindex $point 1}]]
        set first 0
    }
    set index 0
    foreach point $points {
        lassign $point transition load
        lappend lines "* point $index: transition $transition ns, load $load pF"
        foreach in_edge $input_edges out_edge $output_edges edge {1 2} {
            set full [expr {$transition * 1e-9 * [dict get $thresholds ramp_$in_edge]}]
            set from [expr {$in_edge eq "rise" ? 0 : $vdd}]
            set to [expr {$vdd - $from}]
            set final [expr {$out_edge eq "rise" ? $vdd : 0}]
            set in_level [expr {[dict get $thresholds input_threshold_pct_$in_edge] * $vdd}]
            set out_level [expr {[dict get $thresholds output_threshold_pct_$out_edge] * $vdd}]
            set lower [expr {[dict get $thresholds slew_lower_threshold_pct_$out_edge] * $vdd}]
            set upper [expr {[dict get $thresholds slew_upper_threshold_pct_$out_edge] * $vdd}]
            if {$out_edge eq "rise"} {
                set slew "trig v($node) val=$lower rise=1 targ v($node) val=$upper rise=1"
            } else {
                set slew "trig v($node) val=$upper fall=1 targ v($node) val=$lower fall=1"
            }

            # the loop's own vectors stay in the const plot, which every transient plot reads
            lappend lines "setplot const" "alter cload = ${load}p"
            if {$index == 0 && !$first} {
                lappend lines "let settle = $heavy_start_s" "let most = $heavy_tries"
            } else {
                lappend lines "let settle = heavy_$edge * [expr {$load / $load_most}]" \
                    "if settle < heavy_$edge * $floor_ratio" "  let settle = heavy_$edge * $floor_ratio" "end" \
                    "let most = $point_tries"
            }
            lappend lines "let tries = 0" "let settled = 0" \
                "while settled = 0 & tries < most" \
                "  let tries = tries + 1" \
                "  let window = [expr {$lead_s + $full}] + settle" \
                "  let step = window / $divisor" \
                "  let last = window - $lead_s" \
                "  alter @$source\[pwl\] = \[ 0 $from $lead_s $from [expr {$lead_s + $full}] $to \$&window $to \]" \
                "  tran \$&step \$&window 0 \$&step" \
                "  meas tran edge_end find v($node) at=\$&last" \
                "  if abs(edge_end - $final) <= $settle_v" \
                "    meas tran delay trig v($input) val=$in_level $in_edge=1 targ v($node) val=$out_level $out_edge=1" \
                "    meas tran transition $slew" \
                "    echo pisco point $index edge $edge window \$&window tries \$&tries delay \$&delay transition \$&transition" \
                "    setplot const" \
                "    let settled = 1" \
                "  else" \
                "    setplot const" \
                "    let settle = 2 * settle" \
                "  end" \
                "  destroy all" \
                "end" \
                "if settled = 0" \
                "  echo pisco point $index edge $edge unsettled window \$&window" \
                "end"
            if {$index == 0 && !$first} { lappend lines "let heavy_$edge = settle" }
        }
        incr index
    }
    return [string map [list @KEY@ $key @PROCESS@ [dict get $corner process] @VDD@ $vdd \
        @SOURCES@ [join $sources \n] @PORTS@ [join $nodes] @CELL@ $cell @OUTPUT@ $node \
        @TEMP@ [dict get $corner temp] @POINTS@ [join $lines \n]] [::pisco::ngspice::template timing]]
}

proc ::pisco::timing::side_index {arc levels} {
    set index 0
    foreach side [dict get $arc sides] {
        if {[dict get $side levels] eq $levels} { return $index }
        incr index
    }
    error "side state [side_text $levels] does not sensitise [dict get $arc pin] to [dict get $arc output]"
}


# OUTPUT

# Per point and input edge (1 rising, 2 falling) the window (s), and the delay and transition
# of the output edge (ns)
proc ::pisco::timing::parse {count output} {
    set points {}
    foreach line [split $output \n] {
        if {![string match "pisco point *" $line]} continue
        set words [lrange $line 2 end]
        lassign $words index label edge
        if {![string is integer -strict $index] || $index < 0 || $index >= $count} {
            error "output names point '$index' of $count"
        }
        if {$label ne "edge" || $edge ni {1 2}} { error "point $index: cannot read '$line'" }
        if {[dict exists $points $index delay_$edge]} { error "point $index edge $edge appears twice" }
        if {[lindex $words 3] eq "unsettled"} {
            error "point $index edge $edge: the output does not settle within $::pisco::timing::settle_v V of its rail in a window of [lindex $words 5] s"
        }
        set values [lrange $words 3 end]
        if {[llength $values] != 8} { error "point $index edge $edge: cannot read '$line'" }
        set read {}
        foreach {name value} $values {
            if {![string is double -strict $value]} { error "point $index edge $edge: $name is not a number: '$value'" }
            dict set read $name $value
        }
        foreach name {window tries delay transition} {
            if {![dict exists $read $name]} { error "point $index edge $edge has no $name" }
        }
        if {[dict get $read transition] <= 0} {
            error "point $index edge $edge: transition [dict get $read transition] s is not positive"
        }
        dict set points $index window_$edge [dict get $read window]
        dict set points $index tries_$edge [dict get $read tries]
        dict set points $index delay_$edge [expr {[dict get $read delay] * 1e9}]
        dict set points $index transition_$edge [expr {[dict get $read transition] * 1e9}]
    }
    for {set index 0} {$index < $count} {incr index} {
        foreach edge {1 2} {
            if {![dict exists $points $index delay_$edge]} { error "point $index edge $edge is missing" }
        }
    }
    ::pisco::ngspice::complete $output
    return [dict create points $points]
}

# TABLES

# Runner job of one side state of one arc over points
proc ::pisco::timing::job {cell model arc levels corner thresholds points divisor {heavy {}}} {
    set key [::pisco::ngspice::model_key {cornerMOSlv.lib sg13g2_stdcell.spice}]
    set text [deck $cell [ports $cell] [dict get $model inputs] $arc $levels $corner $thresholds $key $points $divisor $heavy]
    return [dict create text $text parser [list ::pisco::timing::parse [llength $points]]]
}

# Points of a round: the least transition at the greatest load first unless it is simulated
# already, then every point of the written grid, of each row candidate at the written loads and
# of each column candidate at the written transitions that is not simulated yet
proc ::pisco::timing::round_points {rows columns row_candidates column_candidates known} {
    set heavy [list [lindex $rows 0] [lindex $columns end]]
    set points {}
    if {![dict exists $known [point_key {*}$heavy]]} { lappend points $heavy }
    set wanted {}
    foreach row [concat $rows $row_candidates] {
        foreach column $columns { lappend wanted [list $row $column] }
    }
    foreach row $rows {
        foreach column $column_candidates { lappend wanted [list $row $column] }
    }
    set seen [dict create [point_key {*}$heavy] 1]
    foreach point [lsort -real -index 0 [lsort -real -index 1 $wanted]] {
        set key [point_key {*}$point]
        if {[dict exists $known $key] || [dict exists $seen $key]} continue
        dict set seen $key 1
        lappend points $point
    }
    return $points
}

# Load and settle of each edge of the heavy point, once it is simulated
proc ::pisco::timing::heavy_settles {rows columns known thresholds} {
    variable lead_s
    set transition [lindex $rows 0]
    set load [lindex $columns end]
    set key [point_key $transition $load]
    if {![dict exists $known $key]} { return {} }
    set heavy [dict create load $load]
    foreach edge {1 2} ramp {ramp_rise ramp_fall} {
        set settle [expr {[dict get $known $key window_$edge] - $lead_s - $transition * 1e-9 * [dict get $thresholds $ramp]}]
        if {$settle <= 0} { error "the heavy point at $transition ns, $load pF has a window of edge $edge that ends before its ramp" }
        dict set heavy settle_$edge [format %.6g $settle]
    }
    return $heavy
}

# Values of a parsed deck by point key, added to the ones known. A point simulated before keeps
# its first values.
proc ::pisco::timing::merge {known points result} {
    set index 0
    foreach point $points {
        set key [point_key {*}$point]
        if {![dict exists $known $key]} {
            if {![dict exists $result points $index]} {
                error "the deck's result has no point $index ([lindex $point 0] ns, [lindex $point 1] pF)"
            }
            dict set known $key [dict get $result points $index]
        }
        incr index
    }
    return $known
}

# Maps of the four tables of an arc by their Liberty names. The rising input edge gives the
# output's rise of a positive_unate arc and its fall of a negative_unate one.
proc ::pisco::timing::table_maps {sense known} {
    if {$sense eq "positive_unate"} {
        set names {cell_rise delay_1 rise_transition transition_1 cell_fall delay_2 fall_transition transition_2}
    } elseif {$sense eq "negative_unate"} {
        set names {cell_fall delay_1 fall_transition transition_1 cell_rise delay_2 rise_transition transition_2}
    } else {
        error "no tables for the sense '$sense'"
    }
    set maps [dict create cell_rise {} cell_fall {} rise_transition {} fall_transition {}]
    dict for {key point} $known {
        foreach {table name} $names {
            dict set maps $table $key [dict get $point $name]
        }
    }
    return $maps
}

# Worst difference in percent between the points of a finer step and the same points simulated
# at the table's own step
proc ::pisco::timing::step_difference {coarse fine} {
    if {![dict size $fine]} { error "the finer step has no point to compare" }
    set worst 0.0
    dict for {key point} $fine {
        if {![dict exists $coarse $key]} { error "no simulated value at [join $key { ns, }] pF to compare with a finer step" }
        foreach name {delay_1 transition_1 delay_2 transition_2} {
            set reference [dict get $point $name]
            if {$reference == 0} { error "the finer step gives $name 0 at [join $key { ns, }] pF, which cannot be compared" }
            set difference [expr {100.0 * abs([dict get $coarse $key $name] - $reference) / abs($reference)}]
            if {$difference > $worst} { set worst $difference }
        }
    }
    return $worst
}

# Every table of the cells at the corners, in rounds of refinement. Round 1 runs one deck per
# side state of each arc over the kit's grid and every interval midpoint of each axis at the kit
# values of the other, and one deck per cell and corner at a four times finer step at the
# least transition with the greatest and the least load and at the greatest transition with the
# least load. A later round simulates only the points that are new. Nothing is kept unless
# every run succeeds and every step check holds.
proc ::pisco::timing::characterise {cells corner_names jobs} {
    variable results
    variable step_divisor
    variable check_divisor
    variable check_pct
    variable rounds_most
    if {![llength $cells]} { error "char_timing: no cell given" }
    if {![llength $corner_names]} { error "char_timing: no corner defined or given" }
    set shipped [::pisco::shipped::kit_path typ_1p20V_25C]
    set thresholds [thresholds [::pisco::liberty::shipped_header $shipped]]

    # refuse every cell with arcs that are not built before anything runs
    set plans {}
    foreach cell $cells {
        set model [::pisco::cell_model $cell]
        set arcs [arcs $model]
        if {![llength $arcs]} { error "char_timing: cell $cell has no arc" }
        set kinds [unbuilt $arcs]
        if {[dict size $kinds]} {
            set parts [lmap {kind names} $kinds { string cat $kind " (" [join $names {, }] ")" }]
            error "char_timing: cell $cell has [join $parts { and }], which char_timing does not build yet"
        }
        dict set plans $cell [dict create model $model arcs $arcs axes [kit_axes $shipped $cell]]
    }

    # one state per cell and corner: written axes, candidates and the simulated values of each group
    set states {}
    foreach name $corner_names {
        set corner [::pisco::corner $name]
        dict for {cell plan} $plans {
            set rows [dict get $plan axes index_1]
            set columns [dict get $plan axes index_2]
            set groups {}
            foreach arc [dict get $plan arcs] {
                foreach side [dict get $arc sides] {
                    lappend groups [dict create arc $arc side $side known {}]
                }
            }
            dict set states "$name $cell" [dict create corner_name $name corner $corner cell $cell \
                rows $rows columns $columns row_candidates [midpoints $rows] column_candidates [midpoints $columns] \
                groups $groups rounds 0 check {}]
        }
    }

    # the round after the last one only fills the written grid, where kept rows meet kept columns
    for {set round 1} {$round <= $rounds_most + 1} {incr round} {
        set batch {}
        set keys {}
        dict for {id state} $states {
            if {$round > $rounds_most} {
                dict set state row_candidates {}
                dict set state column_candidates {}
            }
            set cell [dict get $state cell]
            set model [dict get $plans $cell model]
            set corner [dict get $state corner]
            set rows [dict get $state rows]
            set columns [dict get $state columns]
            set index 0
            foreach group [dict get $state groups] {
                set known [dict get $group known]
                set points [round_points $rows $columns [dict get $state row_candidates] [dict get $state column_candidates] $known]
                if {[llength $points]} {
                    lappend batch [job $cell $model [dict get $group arc] [dict get $group side levels] $corner $thresholds \
                        $points $step_divisor [heavy_settles $rows $columns $known $thresholds]]
                    lappend keys [list $id group $index $points]
                }
                incr index
            }
            if {$round == 1} {
                set group [lindex [dict get $state groups] 0]
                set points [list [list [lindex $rows 0] [lindex $columns end]] [list [lindex $rows 0] [lindex $columns 0]] \
                    [list [lindex $rows end] [lindex $columns 0]]]
                lappend batch [job $cell $model [dict get $group arc] [dict get $group side levels] $corner $thresholds $points $check_divisor]
                lappend keys [list $id check 0 $points]
            }
        }
        if {![llength $batch]} break
        set outputs [::pisco::ngspice::run $batch $jobs char_timing]

        foreach key $keys output $outputs {
            lassign $key id kind index points
            if {$kind eq "check"} {
                dict set states $id check [merge {} $points $output]
                continue
            }
            set group [lindex [dict get $states $id groups] $index]
            dict set group known [merge [dict get $group known] $points $output]
            dict set states $id groups [lreplace [dict get $states $id groups] $index $index $group]
        }
        if {$round > $rounds_most} break

        # candidates that the axes keep, and the halves that they split for the next round
        dict for {id state} $states {
            if {![llength [dict get $state row_candidates]] && ![llength [dict get $state column_candidates]]} continue
            set maps {}
            foreach group [dict get $state groups] {
                lappend maps {*}[dict values [table_maps [dict get $group side sense] [dict get $group known]]]
            }
            lassign [refine $maps [dict get $state rows] [dict get $state columns] \
                [dict get $state row_candidates] [dict get $state column_candidates]] kept_rows kept_columns
            set rows [lsort -real [concat [dict get $state rows] $kept_rows]]
            set columns [lsort -real [concat [dict get $state columns] $kept_columns]]
            dict set states $id rows $rows
            dict set states $id columns $columns
            dict set states $id row_candidates [halves $rows $kept_rows]
            dict set states $id column_candidates [halves $columns $kept_columns]
            dict set states $id rounds $round
        }
    }

    # step check, written tables and the report of each cell and corner
    set lines {}
    set stored {}
    dict for {id state} $states {
        set name [dict get $state corner_name]
        set cell [dict get $state cell]
        set first [lindex [dict get $state groups] 0]
        set difference [step_difference [dict get $first known] [dict get $state check]]
        if {$difference > $check_pct} {
            error "char_timing: cell $cell at $name: a four times finer step moves a delay or transition by [format %.3f $difference]%, more than $check_pct%"
        }
        set rows [dict get $state rows]
        set columns [dict get $state columns]
        set written {}
        set worst [list 0.0 {} {}]
        foreach group [dict get $state groups] {
            set arc [dict get $group arc]
            set picked {}
            dict for {table map} [table_maps [dict get $group side sense] [dict get $group known]] {
                dict set picked $table [pick $map $rows $columns]
                lassign [between $map $rows $columns] miss where
                if {$miss > [lindex $worst 0]} {
                    set worst [list $miss "[dict get $arc pin] to [dict get $arc output] $table" $where]
                }
            }
            lappend written [dict create output [dict get $arc output] pin [dict get $arc pin] \
                sense [dict get $group side sense] levels [dict get $group side levels] tables $picked]
        }
        dict set stored $name $cell [dict create index_1 $rows index_2 $columns groups $written]

        set axes [dict get $plans $cell axes]
        set added_rows [expr {[llength $rows] - [llength [dict get $axes index_1]]}]
        set added_columns [expr {[llength $columns] - [llength [dict get $axes index_2]]}]
        set line "char_timing: $cell at $name: [llength $written] [expr {[llength $written] == 1 ? "arc" : "arcs"}] on [llength $rows] transitions and [llength $columns] loads ($added_rows and $added_columns added in [dict get $state rounds] rounds),"
        if {[llength [lindex $worst 2]]} {
            lassign [lindex $worst 2] row column
            append line " between points within [format %.2f [lindex $worst 0]]% (worst [lindex $worst 1] at $row ns, $column pF),"
        } else {
            append line " every simulated point written,"
        }
        set edges 0
        set longer 0
        foreach group [dict get $state groups] {
            dict for {key point} [dict get $group known] {
                foreach edge {1 2} {
                    incr edges
                    if {[dict get $point tries_$edge] > 1} { incr longer }
                }
            }
        }
        append line " $longer of $edges edges in a longer window than the first,"
        set open [expr {[llength [dict get $state row_candidates]] + [llength [dict get $state column_candidates]]}]
        if {$open} { append line " $open midpoints not tried after $rounds_most rounds," }
        append line " finer step within [format %.3f $difference]%"
        lappend lines $line
    }
    dict for {name by_cell} $stored {
        dict for {cell value} $by_cell {
            dict set results $name $cell $value
        }
    }
    return $lines
}

# Timing of one cell at one corner, or an empty dict when none was characterised
proc ::pisco::timing::stored {corner_name cell} {
    variable results
    if {![dict exists $results $corner_name $cell]} { return {} }
    return [dict get $results $corner_name $cell]
}
