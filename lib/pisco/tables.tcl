namespace eval ::pisco::tables {
    variable loaded             ;# parsed tables by deck hash
    array set loaded {}
}

proc ::pisco::tables::axis {start stop step} {
    foreach value [list $start $stop $step] {
        if {![string is double -strict $value]} { error "grid axis needs numbers, got '$value'" }
    }
    if {$step <= 0 || $stop <= $start} { error "grid axis $start to $stop by $step is empty" }
    set count [expr {round(($stop - $start) / $step)}]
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

proc ::pisco::tables::terminal_names {contributor} {
    return [lsort -dictionary [dict keys [dict get $contributor terminals]]]
}

# Contributor deck at one process section. Nothing in it names the cell.
proc ::pisco::tables::deck {contributor process grid key} {
    set volts [dict get $grid vdd]
    set temps [deck_temperatures [dict get $grid temp]]
    set sources {}
    foreach terminal [terminal_names $contributor] {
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
    set measures {}
    foreach terminal [terminal_names $contributor] {
        set k 0
        foreach volt $volts {
            lappend measures "  meas dc ${terminal}_$k find i(v$terminal) at=$volt"
            incr k
        }
    }
    return [string map [list \
        @KEY@ $key @PROCESS@ $process \
        @VSTART@ [lindex $volts 0] @VSTOP@ [lindex $volts end] @VSTEP@ [dict get $grid vdd_step] \
        @TEMPS@ [join $temps] \
        @SOURCES@ [join $sources \n] @DEVICES@ [join $devices \n] \
        @MEASURES@ [join $measures \n]] [::pisco::ngspice::template contributor]]
}

# Output of one contributor run to {terminal {rows by temperature of currents by voltage}}.
# Blocks are keyed by the simulator's own TEMP line, one for each temperature written.
proc ::pisco::tables::parse {temps volts terminals output} {
    set written [deck_temperatures $temps]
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
            continue
        }
        if {[regexp {^(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            if {$current eq ""} continue
            if {![string is double -strict $value]} { error "measure $name has no number: '$value'" }
            if {[dict exists $blocks $current $name]} { error "measure $name appears twice in one block" }
            dict set blocks $current $name $value
        }
    }
    if {[dict size $blocks] != [llength $written]} {
        error "output has [dict size $blocks] temperature blocks, the deck asked for [llength $written]"
    }
    set table {}
    foreach terminal $terminals {
        set rows {}
        for {set t 0} {$t < [llength $written]} {incr t} {
            set row {}
            for {set k 0} {$k < [llength $volts]} {incr k} {
                if {![dict exists $blocks $t ${terminal}_$k]} {
                    error "measure ${terminal}_$k missing at [lindex $written $t] C"
                }
                lappend row [dict get $blocks $t ${terminal}_$k]
            }
            lappend rows $row
        }
        dict set table $terminal $rows
    }
    ::pisco::ngspice::complete $output
    return $table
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
proc ::pisco::tables::interpolate {volts temps rows vdd temp} {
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
    if {$positive || $negative} {
        set sign [expr {$positive ? 1.0 : -1.0}]
        set g [expr {(1 - $w) * ((1 - $u) * log(abs($f00)) + $u * log(abs($f01))) \
                     + $w * ((1 - $u) * log(abs($f10)) + $u * log(abs($f11)))}]
        set value [expr {$sign * exp($g)}]
    } else {
        set value [expr {(1 - $w) * ((1 - $u) * $f00 + $u * $f01) + $w * ((1 - $u) * $f10 + $u * $f11)}]
    }
    return [list $value [expr {$outside_v || $outside_t}]]
}

# Table of one deck, read from the cache
proc ::pisco::tables::load {deck_hash grid terminals} {
    variable loaded
    if {[info exists loaded($deck_hash)]} { return $loaded($deck_hash) }
    set path [::pisco::ngspice::cache_path $deck_hash]
    if {![file exists $path]} { error "no table for deck $deck_hash: $path is missing (run char_leakage)" }
    if {[catch {parse [dict get $grid temp] [dict get $grid vdd] $terminals [::pisco::ngspice::read_file $path]} table]} {
        error "table $path: $table"
    }
    set loaded($deck_hash) $table
    return $table
}

proc ::pisco::tables::remember {deck_hash table} {
    variable loaded
    set loaded($deck_hash) $table
}

proc ::pisco::tables::forget {} {
    variable loaded
    array unset loaded
}
