namespace eval ::pisco::timing {
    variable results {}         ;# corner -> cell -> axes and timing groups, times in ns and loads in pF
    variable axes_cache {}      ;# shipped path -> cell -> index_1 and index_2

    # Each point runs one transient of two edges, the input rising first. Both edges get a
    # window of the same length, and the window grows by doubling until the output lies within
    # settle_v of its rail at the end of each. The first point of a deck, the least transition
    # at the greatest load, starts from heavy_start_s, and every later point from that
    # point's settle scaled by its load, but never below floor_ratio of it.
    variable lead_s 10e-12
    variable settle_v 1e-3
    variable heavy_start_s 2e-9
    variable heavy_tries 12
    variable point_tries 6
    variable floor_ratio 0.02
    variable step_divisor 1000
    variable check_divisor 4000
    variable check_pct 0.5          ;# finer step against the table's step
    variable refine_pct 2           ;# linear interpolation of a table against its simulated midpoint
}

# ARCS

# Every input and output of a cell with the side states that sensitise the arc, each with its
# sense. A side state is a dict of the other inputs and their levels, in input order. An
# enable arc of a three-state output has the sense in which its pin turns the driver on.
proc ::pisco::timing::arcs {model} {
    set inputs [dict get $model inputs]
    set count [llength $inputs]
    set arcs {}
    foreach output [dict get $model outputs] {
        set function [dict get $model functions $output]
        set three_state [dict exists $model three_state $output]
        set condition [expr {$three_state ? [dict get $model three_state $output] : 0}]
        foreach pin $inputs {
            set position [lsearch -exact $inputs $pin]
            set sides {}
            for {set state 0} {$state < (1 << $count)} {incr state} {
                set vector [::pisco::logic::vector $state $count]
                if {[lindex $vector $position]} continue
                set high [lreplace $vector $position $position 1]

                # a side state in which the output floats at either level drives nothing
                if {[::pisco::logic::holds $condition $inputs $vector] || [::pisco::logic::holds $condition $inputs $high]} continue
                set low_value [::pisco::logic::holds $function $inputs $vector]
                set high_value [::pisco::logic::holds $function $inputs $high]
                if {$low_value == $high_value} continue
                set levels {}
                foreach name $inputs bit $vector {
                    if {$name ne $pin} { dict set levels $name $bit }
                }
                lappend sides [dict create levels $levels sense [expr {$high_value ? "positive_unate" : "negative_unate"}]]
            }
            if {[llength $sides]} {
                lappend arcs [dict create output $output pin $pin three_state $three_state enable 0 sides $sides]
            }
        }

        # enable arcs: side states in which the pin turns the driver on or off
        if {!$three_state} continue
        foreach pin $inputs {
            set position [lsearch -exact $inputs $pin]
            set sides {}
            for {set state 0} {$state < (1 << $count)} {incr state} {
                set vector [::pisco::logic::vector $state $count]
                if {[lindex $vector $position]} continue
                set high [lreplace $vector $position $position 1]
                set low_off [::pisco::logic::holds $condition $inputs $vector]
                set high_off [::pisco::logic::holds $condition $inputs $high]
                if {$low_off == $high_off} continue
                set levels {}
                foreach name $inputs bit $vector {
                    if {$name ne $pin} { dict set levels $name $bit }
                }
                lappend sides [dict create levels $levels sense [expr {$high_off ? "negative_unate" : "positive_unate"}]]
            }
            if {[llength $sides]} {
                lappend arcs [dict create output $output pin $pin three_state 1 enable 1 sides $sides]
            }
        }
    }
    return $arcs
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

# Transition index of the shipped template that the cell's first delay table names, and the
# load index of that table, values only
proc ::pisco::timing::kit_axes {path cell} {
    variable axes_cache
    if {![dict exists $axes_cache $path]} {
        dict set axes_cache $path [shipped_groups $path]
    }
    set shipped [dict get $axes_cache $path]
    if {![dict exists $shipped cells $cell]} { error "cell $cell is not in $path" }
    set where "$path cell $cell"

    set table ""
    foreach pin [::pisco::written::groups [dict get $shipped cells $cell] pin] {
        foreach timing [::pisco::written::groups [dict get $pin body] timing] {
            foreach name {cell_rise cell_fall} {
                set found [::pisco::written::groups [dict get $timing body] $name]
                if {[llength $found]} {
                    set table [lindex $found 0]
                    break
                }
            }
            if {$table ne ""} break
        }
        if {$table ne ""} break
    }
    if {$table eq ""} { error "$where has no cell_rise or cell_fall table" }
    set template [lindex [dict get $table arguments] 0]
    set loads [index_values [dict get $table body] index_2 "$where [dict get $table name]"]
    if {![dict exists $shipped templates $template]} { error "$where: template $template is not in the library" }
    set transitions [index_values [dict get $shipped templates $template] index_1 "$path template $template"]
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

# Kit axes with the midpoint of every interval, which every table is simulated on
proc ::pisco::timing::dense {values} {
    set result [list [lindex $values 0]]
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend result [expr {($low + $high) / 2.0}] $high
    }
    return $result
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

# Dense indices of the written axes: every kit value, and the midpoint of each interval along
# one axis where linear interpolation of a table misses the simulated midpoint by more than
# refine_pct at any point of the other axis. tables are on the dense grid.
proc ::pisco::timing::refine {tables rows columns} {
    variable refine_pct
    set keep_rows [even_indices $rows]
    set keep_columns [even_indices $columns]
    foreach table $tables {
        for {set row 1} {$row < $rows} {incr row 2} {
            for {set column 0} {$column < $columns} {incr column} {
                set low [lindex $table $row-1 $column]
                set high [lindex $table $row+1 $column]
                if {[misses [expr {($low + $high) / 2.0}] [lindex $table $row $column] $refine_pct]} {
                    lappend keep_rows $row
                    break
                }
            }
        }
        for {set column 1} {$column < $columns} {incr column 2} {
            for {set row 0} {$row < $rows} {incr row} {
                set low [lindex $table $row $column-1]
                set high [lindex $table $row $column+1]
                if {[misses [expr {($low + $high) / 2.0}] [lindex $table $row $column] $refine_pct]} {
                    lappend keep_columns $column
                    break
                }
            }
        }
    }
    return [list [lsort -integer -unique $keep_rows] [lsort -integer -unique $keep_columns]]
}

proc ::pisco::timing::even_indices {count} {
    if {$count < 3 || $count % 2 == 0} { error "a dense axis has an odd count of at least three values, not $count" }
    set indices {}
    for {set index 0} {$index < $count} {incr index 2} { lappend indices $index }
    return $indices
}

proc ::pisco::timing::misses {estimate simulated percent} {
    foreach value [list $estimate $simulated] {
        if {![string is double -strict $value]} { error "cannot compare '$estimate' with '$simulated'" }
    }
    return [expr {abs($estimate - $simulated) > $percent / 100.0 * abs($simulated)}]
}

proc ::pisco::timing::pick {table rows columns} {
    return [lmap row $rows { lmap column $columns { lindex $table $row $column } }]
}

# Worst miss in percent of the written table at every simulated point off its grid, with the
# point's dense indices
proc ::pisco::timing::between {table dense_1 dense_2 rows columns} {
    set index_1 [lmap row $rows { lindex $dense_1 $row }]
    set index_2 [lmap column $columns { lindex $dense_2 $column }]
    set values [pick $table $rows $columns]
    set worst [list 0.0 {}]
    for {set row 0} {$row < [llength $dense_1]} {incr row} {
        for {set column 0} {$column < [llength $dense_2]} {incr column} {
            if {$row in $rows && $column in $columns} continue
            set simulated [lindex $table $row $column]
            set estimate [lookup $index_1 $index_2 $values [lindex $dense_1 $row] [lindex $dense_2 $column]]
            set miss [expr {100.0 * abs($estimate - $simulated) / abs($simulated)}]
            if {$miss > [lindex $worst 0]} { set worst [list $miss [list $row $column]] }
        }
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

# One deck over points, a list of transition (ns) and load (pF); the first point sets the
# windows of the others. The input rises in the first window and falls in the second.
proc ::pisco::timing::deck {cell ports inputs arc levels corner thresholds key points divisor} {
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

    # the output edge of each window, and its rails
    if {$sense eq "positive_unate"} {
        set edges {rise fall}
    } else {
        set edges {fall rise}
    }
    set start [expr {[lindex $edges 0] eq "rise" ? 0 : $vdd}]
    set end [expr {$vdd - $start}]

    set sources [list "$source $input 0 pwl(0 0 1 0)"]
    foreach name $inputs {
        if {$name eq $pin} continue
        lappend sources "[::pisco::ngspice::input_source $name] [::pisco::ngspice::input_node $name] 0 [expr {[dict get $levels $name] ? $vdd : 0}]"
    }

    set load_most [tcl::mathfunc::max {*}[lmap point $points {lindex $point 1}]]
    set lines {}
    set index 0
    foreach point $points {
        lassign $point transition load
        set full_rise [expr {$transition * 1e-9 * [dict get $thresholds ramp_rise]}]
        set full_fall [expr {$transition * 1e-9 * [dict get $thresholds ramp_fall]}]
        lappend lines "* point $index: transition $transition ns, load $load pF" "setplot const" "alter cload = ${load}p"
        if {$index == 0} {
            lappend lines "let settle = $heavy_start_s" "let most = $heavy_tries"
        } else {
            lappend lines "let settle = heavy * [expr {$load / $load_most}]" \
                "if settle < heavy * $floor_ratio" "  let settle = heavy * $floor_ratio" "end" "let most = $point_tries"
        }
        set measures {}
        foreach edge $edges window {1 2} {
            set in_edge [expr {$window == 1 ? "rise" : "fall"}]
            set in_level [expr {[dict get $thresholds input_threshold_pct_$in_edge] * $vdd}]
            set out_level [expr {[dict get $thresholds output_threshold_pct_$edge] * $vdd}]
            set lower [expr {[dict get $thresholds slew_lower_threshold_pct_$edge] * $vdd}]
            set upper [expr {[dict get $thresholds slew_upper_threshold_pct_$edge] * $vdd}]
            lappend measures "    meas tran delay_$window trig v($input) val=$in_level $in_edge=1 targ v($node) val=$out_level $edge=1"
            if {$edge eq "rise"} {
                lappend measures "    meas tran transition_$window trig v($node) val=$lower rise=1 targ v($node) val=$upper rise=1"
            } else {
                lappend measures "    meas tran transition_$window trig v($node) val=$upper fall=1 targ v($node) val=$lower fall=1"
            }
        }

        # the loop's own vectors stay in the const plot, which every transient plot can read
        lappend lines "let tries = 0" "let settled = 0" \
            "while settled = 0 & tries < most" \
            "  let tries = tries + 1" \
            "  let window = $lead_s + [expr {max($full_rise, $full_fall)}] + settle" \
            "  let second = window + $lead_s" \
            "  let stop = 2 * window" \
            "  let step = window / $divisor" \
            "  let fallen = second + $full_fall" \
            "  let last = stop - $lead_s" \
            "  alter @$source\[pwl\] = \[ 0 0 $lead_s 0 [expr {$lead_s + $full_rise}] $vdd \$&second $vdd \$&fallen 0 \$&stop 0 \]" \
            "  tran \$&step \$&stop 0 \$&step" \
            "  meas tran first_end find v($node) at=\$&window" \
            "  meas tran second_end find v($node) at=\$&last" \
            "  if abs(first_end - $end) <= $settle_v & abs(second_end - $start) <= $settle_v" \
            {*}$measures \
            "    echo pisco point $index window \$&window tries \$&tries delay_1 \$&delay_1 transition_1 \$&transition_1 delay_2 \$&delay_2 transition_2 \$&transition_2" \
            "    setplot const" \
            "    let settled = 1" \
            "  else" \
            "    setplot const" \
            "    let settle = 2 * settle" \
            "  end" \
            "  destroy all" \
            "end" \
            "if settled = 0" \
            "  echo pisco point $index unsettled window \$&window" \
            "end"
        if {$index == 0} { lappend lines "let heavy = settle" }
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

# Per point the window (s), and delay and transition of each window's output edge (ns)
proc ::pisco::timing::parse {count output} {
    set points {}
    foreach line [split $output \n] {
        if {![string match "pisco point *" $line]} continue
        set words [lrange $line 2 end]
        set index [lindex $words 0]
        if {![string is integer -strict $index] || $index < 0 || $index >= $count} {
            error "output names point '$index' of $count"
        }
        if {[dict exists $points $index]} { error "point $index appears twice" }
        if {[lindex $words 1] eq "unsettled"} {
            error "point $index: the output does not settle within its rail in a window of [lindex $words 3] s"
        }
        set values [lrange $words 1 end]
        if {[llength $values] != 12} { error "point $index: cannot read '$line'" }
        set result {}
        foreach {name value} $values {
            if {![string is double -strict $value]} { error "point $index: $name is not a number: '$value'" }
            if {$name in {delay_1 transition_1 delay_2 transition_2}} {
                set value [expr {$value * 1e9}]
            }
            dict set result $name $value
        }
        foreach name {window tries delay_1 transition_1 delay_2 transition_2} {
            if {![dict exists $result $name]} { error "point $index has no $name" }
        }
        foreach name {transition_1 transition_2} {
            if {[dict get $result $name] <= 0} { error "point $index: $name [dict get $result $name] ns is not positive" }
        }
        dict set points $index $result
    }
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $points $index]} { error "point $index is missing" }
    }
    ::pisco::ngspice::complete $output
    return [dict create points $points]
}

# TABLES

# Runner job of one side state of one arc over points
proc ::pisco::timing::job {cell model arc levels corner thresholds points divisor} {
    set key [::pisco::ngspice::model_key {cornerMOSlv.lib sg13g2_stdcell.spice}]
    set text [deck $cell [ports $cell] [dict get $model inputs] $arc $levels $corner $thresholds $key $points $divisor]
    return [dict create text $text parser [list ::pisco::timing::parse [llength $points]]]
}

# Points of the dense grid, the least transition at the greatest load first
proc ::pisco::timing::grid_points {dense_1 dense_2} {
    set points [list [list [lindex $dense_1 0] [lindex $dense_2 end]]]
    set cells [list [list 0 [expr {[llength $dense_2] - 1}]]]
    for {set row 0} {$row < [llength $dense_1]} {incr row} {
        for {set column 0} {$column < [llength $dense_2]} {incr column} {
            if {$row == 0 && $column == [llength $dense_2] - 1} continue
            lappend points [list [lindex $dense_1 $row] [lindex $dense_2 $column]]
            lappend cells [list $row $column]
        }
    }
    return [list $points $cells]
}

# The four tables of an arc by their Liberty names from a parsed deck
proc ::pisco::timing::tables {sense result cells rows columns} {
    if {$sense eq "positive_unate"} {
        set names {1 {cell_rise rise_transition} 2 {cell_fall fall_transition}}
    } else {
        set names {1 {cell_fall fall_transition} 2 {cell_rise rise_transition}}
    }
    set empty [lrepeat $rows [lrepeat $columns {}]]
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        set values($table) $empty
    }
    set index 0
    foreach cell $cells {
        lassign $cell row column
        set point [dict get $result points $index]
        dict for {window pair} $names {
            lassign $pair delay transition
            lset values($delay) $row $column [dict get $point delay_$window]
            lset values($transition) $row $column [dict get $point transition_$window]
        }
        incr index
    }
    return [dict create cell_rise $values(cell_rise) cell_fall $values(cell_fall) \
        rise_transition $values(rise_transition) fall_transition $values(fall_transition)]
}

# Worst difference in percent between the points of a finer step and the same points of the
# table's own run
proc ::pisco::timing::step_difference {coarse fine} {
    set worst 0.0
    dict for {index point} [dict get $fine points] {
        foreach name {delay_1 transition_1 delay_2 transition_2} {
            set reference [dict get $point $name]
            set value [dict get $coarse points $index $name]
            set difference [expr {100.0 * abs($value - $reference) / abs($reference)}]
            if {$difference > $worst} { set worst $difference }
        }
    }
    return $worst
}

# Every table of the cells at the corners: one deck per side state of each arc over the dense
# grid, and one deck per cell and corner at a four times finer step over the first two points
# of its first arc. Nothing is kept unless every run succeeds and every step check holds.
proc ::pisco::timing::characterise {cells corner_names jobs} {
    variable results
    variable step_divisor
    variable check_divisor
    variable check_pct
    if {![llength $cells]} { error "char_timing: no cell given" }
    if {![llength $corner_names]} { error "char_timing: no corner defined or given" }
    set shipped [file join [dict get [::pisco::kit] liberty] sg13g2_stdcell_typ_1p20V_25C.lib]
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
        set axes [kit_axes $shipped $cell]
        dict set plans $cell [dict create model $model arcs $arcs axes $axes \
            dense_1 [dense [dict get $axes index_1]] dense_2 [dense [dict get $axes index_2]]]
    }

    set batch {}
    set keys {}
    foreach name $corner_names {
        set corner [::pisco::corner $name]
        dict for {cell plan} $plans {
            lassign [grid_points [dict get $plan dense_1] [dict get $plan dense_2]] points
            foreach arc [dict get $plan arcs] {
                foreach side [dict get $arc sides] {
                    lappend batch [job $cell [dict get $plan model] $arc [dict get $side levels] $corner $thresholds $points $step_divisor]
                    lappend keys [list $name $cell table $arc $side]
                }
            }
            set arc [lindex [dict get $plan arcs] 0]
            set side [lindex [dict get $arc sides] 0]
            lappend batch [job $cell [dict get $plan model] $arc [dict get $side levels] $corner $thresholds \
                [lrange $points 0 1] $check_divisor]
            lappend keys [list $name $cell check $arc $side]
        }
    }
    set outputs [::pisco::ngspice::run $batch $jobs char_timing]

    # tables, the step check and the written axes of each cell and corner
    set made {}
    set checks {}
    foreach key $keys output $outputs {
        lassign $key name cell kind arc side
        if {$kind eq "check"} {
            dict set checks $name $cell $output
            continue
        }
        set plan [dict get $plans $cell]
        lassign [grid_points [dict get $plan dense_1] [dict get $plan dense_2]] points cells
        set sense [dict get $side sense]
        set tables [tables $sense $output $cells [llength [dict get $plan dense_1]] [llength [dict get $plan dense_2]]]
        set group [dict create output [dict get $arc output] pin [dict get $arc pin] \
            sense $sense levels [dict get $side levels] tables $tables run $output]
        if {[dict exists $made $name $cell]} {
            dict set made $name $cell [concat [dict get $made $name $cell] [list $group]]
        } else {
            dict set made $name $cell [list $group]
        }
    }
    set stored {}
    set lines {}
    dict for {name by_cell} $made {
        dict for {cell groups} $by_cell {
            set plan [dict get $plans $cell]
            set first [lindex $groups 0]
            set difference [step_difference [dict get $first run] [dict get $checks $name $cell]]
            if {$difference > $check_pct} {
                error "char_timing: cell $cell at $name: a four times finer step moves a delay or transition by [format %.3f $difference]%, more than $check_pct%"
            }
            set dense_1 [dict get $plan dense_1]
            set dense_2 [dict get $plan dense_2]
            # transitions refine the axes as delays do, because the sign-off compares both between points
            set simulated {}
            foreach group $groups {
                lappend simulated {*}[dict values [dict get $group tables]]
            }
            lassign [refine $simulated [llength $dense_1] [llength $dense_2]] rows columns
            set written {}
            set worst [list 0.0 {} {}]
            foreach group $groups {
                set picked {}
                dict for {table values} [dict get $group tables] {
                    dict set picked $table [pick $values $rows $columns]
                    lassign [between $values $dense_1 $dense_2 $rows $columns] miss where
                    if {$miss > [lindex $worst 0]} {
                        set worst [list $miss "[dict get $group pin] to [dict get $group output] $table" $where]
                    }
                }
                lappend written [dict create output [dict get $group output] pin [dict get $group pin] \
                    sense [dict get $group sense] levels [dict get $group levels] tables $picked]
            }
            set index_1 [lmap row $rows { lindex $dense_1 $row }]
            set index_2 [lmap column $columns { lindex $dense_2 $column }]
            dict set stored $name $cell [dict create index_1 $index_1 index_2 $index_2 groups $written]
            set added_1 [expr {[llength $index_1] - [llength [dict get $plan axes index_1]]}]
            set added_2 [expr {[llength $index_2] - [llength [dict get $plan axes index_2]]}]
            set line "char_timing: $cell at $name: [llength $groups] arcs on [llength $index_1] transitions and [llength $index_2] loads ($added_1 and $added_2 added),"
            if {[llength [lindex $worst 2]]} {
                lassign [lindex $worst 2] row column
                append line " between points within [format %.2f [lindex $worst 0]]% (worst [lindex $worst 1] at [format %.6g [lindex $dense_1 $row]] ns, [format %.6g [lindex $dense_2 $column]] pF),"
            } else {
                append line " every simulated point written,"
            }
            append line " finer step within [format %.3f $difference]%"
            lappend lines $line
        }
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
