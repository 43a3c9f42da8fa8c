namespace eval ::pisco::tables {
    variable loaded             ;# parsed tables by deck hash
    array set loaded {}
    variable checked            ;# currents that passed the checks, by deck hash, axes and terminals
    array set checked {}
    variable most_points 401    ;# of one axis, so that every sweep is bounded
    variable sweep_tolerance 1e-6
}

proc ::pisco::tables::axis {start stop step} {
    foreach value [list $start $stop $step] {
        if {![string is double -strict $value]} { error "grid axis needs numbers, got '$value'" }
    }
    if {$step <= 0 || $stop <= $start} { error "grid axis $start to $stop by $step is empty" }
    variable most_points
    set count [expr {round(($stop - $start) / $step)}]
    if {$count + 1 > $most_points} {
        error "grid axis $start to $stop by $step has [expr {$count + 1}] points, more than $most_points"
    }
    if {abs($start + $count * $step - $stop) > 1e-9 * max(1.0, abs($stop))} {
        error "grid axis $start to $stop is not a whole number of $step steps"
    }
    set values {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend values [format %.10g [expr {$start + $i * $step}]]
    }
    return $values
}

# Temperatures as the deck writes them; the parser expects exactly these blocks
proc ::pisco::tables::deck_temperatures {temps} {
    return [lmap value $temps {format %.10g $value}]
}

# Temperatures as a table entry keeps them, in Celsius as the grid holds them
proc ::pisco::tables::axis_text {values} {
    return [lmap value $values {format %.10g $value}]
}

proc ::pisco::tables::terminal_names {contributor} {
    return [lsort -dictionary [dict keys [dict get $contributor terminals]]]
}

# Contributor deck at one process section. Nothing in it names the cell.
proc ::pisco::tables::deck {contributor process grid key} {
    set volts [dict get $grid vdd]
    set temps [deck_temperatures [dict get $grid temp]]
    set terminals [terminal_names $contributor]
    set sources {}
    foreach terminal $terminals {
        set value [lindex [dict get $contributor terminals $terminal] 1]
        if {$value} {
            lappend sources "v$terminal sup $terminal 0"
        } else {
            lappend sources "v$terminal 0 $terminal 0"
        }
    }
    set devices {}
    set index 0
    foreach line [dict get $contributor body] {
        lassign $line d g s b model w l ng m
        lappend devices "x[incr index] $d $g $s $b $model w=${w}u l=${l}u ng=$ng m=$m"
    }
    return [string map [list \
        @KEY@ $key @PROCESS@ $process \
        @VSTART@ [lindex $volts 0] @VSTOP@ [lindex $volts end] @VSTEP@ [dict get $grid vdd_step] \
        @TEMPS@ [join $temps] \
        @SOURCES@ [join $sources \n] @DEVICES@ [join $devices \n] \
        @WIDTH@ [print_width [llength $terminals]] \
        @CURRENTS@ [join [currents_printed $terminals]]] [::pisco::ngspice::template contributor]]
}

proc ::pisco::tables::currents_printed {terminals} {
    return [lmap terminal $terminals {string cat i(v $terminal )}]
}

# ngspice splits a printed table into pages of the columns that fit its width, so the width
# leaves room for every column of the deck
proc ::pisco::tables::print_width {terminal_count} {
    return [expr {32 * ($terminal_count + 2)}]
}

# Deck hash and job of one contributor at each process section, as
# {process {hash HASH job {text TEXT parser COMMAND}} ...}
proc ::pisco::tables::decks {contributor processes grid key} {
    set parser [list ::pisco::tables::parse [dict get $grid temp] [dict get $grid vdd] [terminal_names $contributor]]
    set result {}
    foreach process $processes {
        set text [deck $contributor $process $grid $key]
        dict set result $process [dict create hash [::pisco::ngspice::hash $text] \
            job [dict create text $text parser $parser]]
    }
    return $result
}

# Output of one contributor run to {vdd VOLTS temp TEMPS currents {terminal ROWS ...}}, with a
# row of currents by voltage for each temperature. Blocks are keyed by the simulator's own
# TEMP line, one for each temperature written, and each holds one printed row per grid
# voltage, in order, with the swept voltage within the tolerance of the grid's.
proc ::pisco::tables::parse {temps volts terminals output} {
    variable sweep_tolerance
    set written [deck_temperatures $temps]
    set columns [concat Index v-sweep [currents_printed $terminals]]
    set blocks {}
    set current ""
    foreach line [split $output \n] {
        if {[regexp {^Doing analysis at TEMP = (\S+)} $line -> temp]} {
            set current ""
            set index 0
            foreach value $written {
                if {abs($value - $temp) < 1e-6} { set current $index }
                incr index
            }
            if {$current eq ""} { error "output has a block at $temp C that the deck did not ask for" }
            if {[dict exists $blocks $current]} { error "output has two blocks at $temp C" }
            dict set blocks $current {}
            set header 0
            continue
        }
        if {$current eq ""} continue
        set place "the table at [lindex $written $current] C"
        if {[regexp {^Index\s} $line]} {
            if {$header} { error "$place has two header lines" }
            set printed [regexp -all -inline {\S+} $line]
            if {$printed ne $columns} { error "$place has the columns {$printed}, not {$columns}" }
            set header 1
            continue
        }
        if {![regexp {^(\d+)\t(.*)$} $line -> row fields]} continue
        if {!$header} { error "$place has a row before its header line" }
        set values [split [string trimright $fields \t] \t]
        set count [dict size [dict get $blocks $current]]
        if {$row ne $count} { error "$place has row $row where row $count belongs" }
        if {$count >= [llength $volts]} { error "$place has a row $row beyond the [llength $volts] grid voltages" }
        if {[llength $values] != [llength $columns] - 1} {
            error "$place, row $row: [llength $values] values, not [expr {[llength $columns] - 1}]"
        }
        foreach value $values {
            if {![string is double -strict $value]} { error "$place, row $row: '$value' is not a number" }
        }
        set values [lassign $values swept]
        set volt [lindex $volts $count]
        if {abs($swept - $volt) > $sweep_tolerance} {
            error "$place, row $row: the sweep is at $swept V, not at the grid's $volt V"
        }
        dict set blocks $current $count $values
    }
    if {[dict size $blocks] != [llength $written]} {
        error "output has [dict size $blocks] temperature blocks, the deck asked for [llength $written]"
    }
    set table {}
    foreach terminal $terminals { dict set table $terminal {} }
    for {set t 0} {$t < [llength $written]} {incr t} {
        set rows [dict get $blocks $t]
        if {[dict size $rows] != [llength $volts]} {
            error "the table at [lindex $written $t] C has rows for [dict size $rows] of the [llength $volts] grid voltages"
        }
        set k 0
        foreach terminal $terminals {
            dict lappend table $terminal [lmap {row values} $rows {lindex $values $k}]
            incr k
        }
    }
    ::pisco::ngspice::complete $output
    return [dict create vdd $volts temp [axis_text $temps] currents $table]
}

# INTERPOLATION

# Interval of an axis that holds x, and the fraction along it. Outside the axis the
# first or last interval is used and the point is flagged.
proc ::pisco::tables::locate {axis x} {
    set last [expr {[llength $axis] - 2}]
    if {$last < 0} { error "an axis needs two points at least" }
    set outside [expr {$x < [lindex $axis 0] || $x > [lindex $axis end]}]
    set index 0
    while {$index < $last && $x > [lindex $axis [expr {$index + 1}]]} { incr index }
    set low [lindex $axis $index]
    set high [lindex $axis [expr {$index + 1}]]
    return [list $index [expr {double($x - $low) / ($high - $low)}] $outside]
}

# Bilinear in V and T on the logarithm of the current, or on the current itself where the
# four corners do not share one sign or one is zero. Returns the value and an extrapolation flag.
proc ::pisco::tables::interpolate {volts temps rows vdd temp {rule auto}} {
    lassign [locate $volts $vdd] i u outside_v
    lassign [locate $temps $temp] j w outside_t
    set f00 [lindex $rows $j $i]
    set f01 [lindex $rows $j [expr {$i + 1}]]
    set f10 [lindex $rows [expr {$j + 1}] $i]
    set f11 [lindex $rows [expr {$j + 1}] [expr {$i + 1}]]
    foreach value [list $f00 $f01 $f10 $f11] {
        if {![string is double -strict $value]} { error "table holds a value that is not a number: '$value'" }
    }
    # a grid point returns its own value, not exp(log(value))
    if {($u == 0 || $u == 1) && ($w == 0 || $w == 1)} {
        return [list [lindex $rows [expr {$j + int($w)}] [expr {$i + int($u)}]] 0]
    }
    set positive [expr {$f00 > 0 && $f01 > 0 && $f10 > 0 && $f11 > 0}]
    set negative [expr {$f00 < 0 && $f01 < 0 && $f10 < 0 && $f11 < 0}]
    if {($positive || $negative) && $rule ne "linear"} {
        set sign [expr {$positive ? 1.0 : -1.0}]
        set g [expr {(1 - $w) * ((1 - $u) * log(abs($f00)) + $u * log(abs($f01))) \
                     + $w * ((1 - $u) * log(abs($f10)) + $u * log(abs($f11)))}]
        set value [expr {$sign * exp($g)}]
    } else {
        set value [expr {(1 - $w) * ((1 - $u) * $f00 + $u * $f01) + $w * ((1 - $u) * $f10 + $u * $f11)}]
    }
    return [list $value [expr {$outside_v || $outside_t}]]
}

# Currents by terminal of one deck, from memory or from the cache. The table must have
# been built on the grid of the model asking for it, for the same terminals.
proc ::pisco::tables::load {deck_hash grid terminals} {
    variable loaded
    variable checked
    set key [list $deck_hash [dict get $grid vdd] [dict get $grid temp] $terminals]
    if {[info exists checked($key)]} { return $checked($key) }
    set path [::pisco::ngspice::cache_path $deck_hash]
    if {![info exists loaded($deck_hash)]} {
        if {![file exists $path]} { error "no table for deck $deck_hash: $path is missing (run char_leakage)" }
        if {[catch {::pisco::ngspice::read_entry $path $deck_hash} result]} { error "table $path: $result" }
        set loaded($deck_hash) $result
    }
    if {[catch {currents $loaded($deck_hash) $grid $terminals} table]} { error "table $path: $table" }
    set checked($key) $table
    return $table
}

proc ::pisco::tables::currents {result grid terminals} {
    foreach key {vdd temp currents} {
        if {![dict exists $result $key]} { error "it holds no $key" }
    }
    foreach axis {vdd temp} name {voltage temperature} {
        set held [dict get $result $axis]
        set wanted [dict get $grid $axis]
        if {![same_axis $held $wanted]} {
            error "its $name axis {$held} ([llength $held] points) differs from the model's grid {$wanted} ([llength $wanted] points)"
        }
    }
    set table [dict get $result currents]
    if {[catch {dict keys $table} held]} { error "its currents are not a dict" }
    if {[lsort $held] ne [lsort $terminals]} {
        error "it holds the terminals {$held}, the contributor has {$terminals}"
    }
    set row_count [llength [dict get $grid temp]]
    set column_count [llength [dict get $grid vdd]]
    dict for {terminal rows} $table {
        if {[llength $rows] != $row_count} { error "terminal $terminal has [llength $rows] rows, not $row_count" }
        foreach row $rows {
            if {[llength $row] != $column_count} {
                error "terminal $terminal has a row of [llength $row] values, not $column_count"
            }
        }
    }
    return $table
}

proc ::pisco::tables::same_axis {held wanted} {
    if {$held eq $wanted} { return 1 }
    if {[llength $held] != [llength $wanted]} { return 0 }
    foreach a $held b $wanted {
        if {![string is double -strict $a] || abs($a - $b) > 1e-9 * max(1.0, abs($b))} { return 0 }
    }
    return 1
}

proc ::pisco::tables::remember {deck_hash table} {
    variable loaded
    variable checked
    set loaded($deck_hash) $table
    array unset checked [list $deck_hash *]
}

proc ::pisco::tables::forget {} {
    variable loaded
    variable checked
    array unset loaded
    array unset checked
}
