namespace eval ::pisco::tables {
    variable balanced           ;# tables closed by Kirchhoff's law, by deck hash
    array set balanced {}
    variable checked            ;# currents that passed the checks, by deck hash, axes and terminals
    array set checked {}
    variable most_points 401    ;# of one axis, so that every sweep is bounded
    variable sweep_tolerance 1e-6
    variable balance_limit {1e-14 1e-6}     ;# A, and a share of the largest terminal current
    variable batch_most 10      ;# contributor decks of one section in one ngspice run
    variable shared_nodes {0 sup}   ;# ground and the swept supply, common to every deck of a batch
    variable shared             ;# SHA-256 of the shared lines by deck hash
    array set shared {}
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
# {process {hash HASH job {text TEXT parser COMMAND batch COMMAND}} ...}. Decks whose shared
# lines agree get the same batch command, so the runner may put them into one run.
proc ::pisco::tables::decks {contributor processes grid key} {
    set parser [list ::pisco::tables::parse [dict get $grid temp] [dict get $grid vdd] [terminal_names $contributor]]
    set result {}
    foreach process $processes {
        set text [deck $contributor $process $grid $key]
        set batch [list ::pisco::tables::batch [shared_hash $text]]
        dict set result $process [dict create hash [::pisco::ngspice::hash $text] \
            job [dict create text $text parser $parser batch $batch]]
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
        # a capture of the rest of the line costs more than the rest of the parse
        if {![regexp {^(\d+)\t} $line -> row]} continue
        set fields [string range $line [string length $row]+1 end]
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

# BATCHES

# A contributor deck split into the lines that every deck of a batch shares and its own
# lines. Its own lines are the sources and devices that reach a node other than ground and
# sup, and the width and print lines in .control. Each group of own lines must be contiguous
# and stands as {elements} or {prints} among the {shared LINE} items of the skeleton.
proc ::pisco::tables::deck_parts {text} {
    variable shared_nodes
    set skeleton {}
    set elements {}
    set prints {}
    set inside 0
    set lines [split $text \n]
    lappend skeleton [list shared [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        set kind shared
        if {$inside} {
            if {$first eq ".endc"} {
                set inside 0
            } elseif {$first eq "print" || [regexp {^set width=\d+$} [string trim $line]]} {
                set kind prints
            }
        } elseif {$first eq ".control"} {
            set inside 1
        } elseif {$first ne "" && ![string match {[*.]*} $first]} {
            foreach node [element_nodes $line] {
                if {[string tolower $node] ni $shared_nodes} { set kind elements }
            }
        }
        if {$kind eq "shared"} {
            lappend skeleton [list shared $line]
            continue
        }
        lappend $kind $line
        if {[lindex $skeleton end] ne [list $kind]} {
            if {[list $kind] in $skeleton} { error "the deck's own $kind are not together: '$line'" }
            lappend skeleton [list $kind]
        }
    }
    foreach kind {elements prints} {
        if {[list $kind] ni $skeleton} { error "the deck has no $kind of its own" }
    }
    set count [llength [lsearch -all -regexp $prints {^\s*print\s}]]
    if {$count != 1} { error "the deck has $count print lines of its own, not one" }
    return [dict create skeleton $skeleton elements $elements prints $prints]
}

# Nodes of a source or subcircuit instance line
proc ::pisco::tables::element_nodes {line} {
    set words [regexp -all -inline {\S+} $line]
    set positional [lsearch -all -inline -not -glob $words *=*]
    switch -- [string tolower [string index $line 0]] {
        v {
            if {[llength $words] < 4} { error "source line '$line' has no two nodes and a value" }
            return [lrange $words 1 2]
        }
        x {
            if {[llength $positional] < 3} { error "instance line '$line' has no nodes and subcircuit" }
            return [lrange $positional 1 end-1]
        }
    }
    error "line '$line' is neither a voltage source nor a subcircuit instance"
}

# Element name and nodes of a source or instance line, less ground and sup, in lower case
proc ::pisco::tables::element_names {line} {
    variable shared_nodes
    set names [list [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]]
    foreach node [element_nodes $line] {
        set node [string tolower $node]
        if {$node ni $shared_nodes} { lappend names $node }
    }
    return $names
}

# SHA-256 of the shared lines, kept by deck hash because many contributors give one deck
proc ::pisco::tables::shared_hash {text} {
    variable shared
    set deck_hash [::pisco::ngspice::hash $text]
    if {![info exists shared($deck_hash)]} {
        set shared($deck_hash) [::pisco::ngspice::hash [dict get [deck_parts $text] skeleton]]
    }
    return $shared($deck_hash)
}

# Own line of a deck with its element name and own nodes given the suffix
proc ::pisco::tables::rename_element {line suffix} {
    variable shared_nodes
    set words [regexp -all -inline {\S+} $line]
    set nodes [element_nodes $line]
    set renamed [list [lindex $words 0]$suffix]
    foreach word [lrange $words 1 [llength $nodes]] {
        lappend renamed [expr {[string tolower $word] in $shared_nodes ? $word : "$word$suffix"}]
    }
    return [join [concat $renamed [lrange $words [expr {[llength $nodes] + 1}] end]]]
}

# One deck that runs several contributor decks of one section as one circuit. Deck K of the
# batch gives its own sources, devices and nodes the suffix _mK, while ground, sup and every
# shared line are written once. Its print is preceded by an echo of its hash, which
# split_batch uses to cut the output apart. Returns {text BATCH split COMMAND}.
proc ::pisco::tables::batch {shared texts} {
    if {![llength $texts]} { error "a batch needs one deck at least" }
    set hashes {}
    set members {}
    set names {}
    set skeleton {}
    set index 0
    foreach text $texts {
        incr index
        set deck_hash [::pisco::ngspice::hash $text]
        if {$deck_hash in $hashes} { error "deck $deck_hash is twice in the batch" }
        lappend hashes $deck_hash
        set parts [deck_parts $text]
        if {![llength $skeleton]} {
            set skeleton [dict get $parts skeleton]
            if {[::pisco::ngspice::hash $skeleton] ne $shared} {
                error "deck $deck_hash does not belong to the batch of shared lines $shared"
            }
        } elseif {[dict get $parts skeleton] ne $skeleton} {
            foreach mine [dict get $parts skeleton] theirs $skeleton {
                if {$mine ne $theirs} break
            }
            error "deck $deck_hash cannot join the batch: its shared line '[lindex $mine 1]' differs from '[lindex $theirs 1]' of deck [lindex $hashes 0]"
        }
        set suffix _m$index
        set sources {}
        set lines [list "* deck $deck_hash"]
        set own {}
        foreach line [dict get $parts elements] {
            set line [rename_element $line $suffix]
            lappend own {*}[element_names $line]
            if {[string match {[vV]*} $line]} { lappend sources [lindex [element_names $line] 0] }
            lappend lines $line
        }
        lappend names {*}[lsort -unique $own]
        set columns {}
        regexp {^\s*} [lindex [dict get $parts prints] 0] indent
        set prints [list "${indent}echo pisco deck $deck_hash"]
        foreach line [dict get $parts prints] {
            if {[regexp {^(\s*)print\s+(.*)$} $line -> indent expressions]} {
                set renamed {}
                foreach expression [regexp -all -inline {\S+} $expressions] {
                    if {![regexp {^i\((\S+)\)$} $expression -> source]
                            || [string tolower $source$suffix] ni $sources} {
                        error "deck $deck_hash prints '$expression', which is no current of its own sources"
                    }
                    # ngspice cuts a column name to 15 characters, which the split could not map back
                    set column "i($source$suffix)"
                    if {[string length $column] > 15} {
                        error "deck $deck_hash: the batch column $column is longer than the 15 characters that ngspice prints"
                    }
                    lappend renamed $column
                    lappend columns $column $expression
                }
                set line "${indent}print [join $renamed]"
            }
            lappend prints $line
        }
        lappend members [dict create hash $deck_hash lines $lines prints $prints columns $columns]
    }

    # names of different decks and the shared ones must stay apart after the suffix
    set shared_names {}
    foreach item $skeleton {
        lassign $item kind line
        if {$kind eq "shared" && [regexp {^[vVxX]} $line]} { lappend shared_names [lindex [element_names $line] 0] }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} { error "two decks of the batch share a name after the suffix" }
    foreach name $names {
        if {$name in $shared_names} { error "the batch name $name is also a shared one" }
    }

    set lines {}
    foreach item $skeleton {
        lassign $item kind line
        switch -- $kind {
            shared { lappend lines $line }
            elements { foreach member $members { lappend lines {*}[dict get $member lines] } }
            prints { foreach member $members { lappend lines {*}[dict get $member prints] } }
        }
    }
    set split_members [lmap member $members {dict create hash [dict get $member hash] columns [dict get $member columns]}]
    return [dict create text [join $lines \n] split [list ::pisco::tables::split_batch $split_members]]
}

# Output of a batch run cut into the output that each deck's own run would print, in the
# order of the batch: the lines before the first TEMP line, then at every TEMP line that line,
# the lines up to the first echo and the deck's own print with its columns named as in its
# own deck, and at the end the closing line. Each TEMP block must hold every deck's print once.
proc ::pisco::tables::split_batch {members output} {
    ::pisco::ngspice::complete $output
    set end [string last "\nngspice-" $output]
    set closing [string range $output [expr {$end + 1}] end]
    set body [string range $output 0 $end]
    set hashes {}
    foreach member $members {
        set deck_hash [dict get $member hash]
        lappend hashes $deck_hash
        set columns($deck_hash) [dict get $member columns]
        set cut($deck_hash) ""
    }
    set starts [line_starts $body "Doing analysis at TEMP = "]
    lappend starts [string length $body]
    set preamble [string range $body 0 [expr {[lindex $starts 0] - 1}]]
    if {[llength [line_starts $preamble "pisco deck"]]} {
        error "batch output has a deck line before any TEMP line"
    }
    foreach start [lrange $starts 0 end-1] next [lrange $starts 1 end] {
        set block [string range $body $start [expr {$next - 1}]]
        regexp {^Doing analysis at TEMP = (\S+)} $block -> temp
        set marks [line_starts $block "pisco deck"]
        set head [string range $block 0 [expr {[llength $marks] ? [lindex $marks 0] - 1 : "end"}]]
        set seen {}
        foreach mark $marks following [lrange [concat $marks [string length $block]] 1 end] {
            set line_end [string first \n $block $mark]
            if {$line_end < 0 || $line_end > $following} { set line_end $following }
            set line [string range $block $mark [expr {$line_end - 1}]]
            if {![regexp {^pisco deck ([0-9a-f]+)$} $line -> owner] || [string length $owner] != 64} {
                error "batch output has a garbled deck line '$line'"
            }
            if {$owner ni $hashes} { error "batch output has a print of deck $owner, which is not in the batch" }
            if {$owner in $seen} { error "batch output has two prints of deck $owner at $temp C" }
            lappend seen $owner
            set section [string range $block [expr {$line_end + 1}] [expr {$following - 1}]]
            append cut($owner) $head [rename_header $section $columns($owner)]
        }
        foreach deck_hash $hashes {
            if {$deck_hash ni $seen} { error "batch output has no print of deck $deck_hash at $temp C" }
        }
    }
    return [lmap deck_hash $hashes {string cat $preamble $cut($deck_hash) $closing}]
}

# Offsets of the lines of text that begin with prefix
proc ::pisco::tables::line_starts {text prefix} {
    set found {}
    if {[string equal -length [string length $prefix] $prefix $text]} { lappend found 0 }
    set at 0
    while {[set at [string first \n$prefix $text $at]] >= 0} {
        lappend found [incr at]
    }
    return $found
}

# The Index line of a printed table with the columns mapped back to the deck's own names
proc ::pisco::tables::rename_header {text columns} {
    foreach at [line_starts $text Index] {
        set line_end [string first \n $text $at]
        if {$line_end < 0} { set line_end [string length $text] }
        set text [string replace $text $at [expr {$line_end - 1}] \
            [string map $columns [string range $text $at [expr {$line_end - 1}]]]]
    }
    return $text
}

# INTERPOLATION

# Interval of an axis that holds x, and the fraction along it. A point outside the axis is
# refused, because no value is extended beyond a table.
proc ::pisco::tables::locate {axis x} {
    set last [expr {[llength $axis] - 2}]
    if {$last < 0} { error "an axis needs two points at least" }
    if {$x < [lindex $axis 0] || $x > [lindex $axis end]} {
        error "$x lies outside the grid axis [lindex $axis 0] to [lindex $axis end]"
    }
    set index 0
    while {$index < $last && $x > [lindex $axis [expr {$index + 1}]]} { incr index }
    set low [lindex $axis $index]
    set high [lindex $axis [expr {$index + 1}]]
    return [list $index [expr {double($x - $low) / ($high - $low)}]]
}

# Bilinear in V and T on the logarithm of the current, or on the current itself where the
# four corners do not share one sign or one is zero
proc ::pisco::tables::interpolate {volts temps rows vdd temp {rule auto}} {
    lassign [locate $volts $vdd] i u
    lassign [locate $temps $temp] j w
    lassign [interpolate_at $rows $i $u $j $w] value linear
    if {$rule eq "linear"} { return $linear }
    return $value
}

# The value by the rule above and the linear one inside the located interval, so that a point
# is located once for many tables and the four corners are read once for both
proc ::pisco::tables::interpolate_at {rows i u j w} {
    set f00 [lindex $rows $j $i]
    set f01 [lindex $rows $j [expr {$i + 1}]]
    set f10 [lindex $rows [expr {$j + 1}] $i]
    set f11 [lindex $rows [expr {$j + 1}] [expr {$i + 1}]]
    foreach value [list $f00 $f01 $f10 $f11] {
        if {![string is double -strict $value]} { error "table holds a value that is not a number: '$value'" }
    }
    # a grid point returns its own value, not exp(log(value))
    if {($u == 0 || $u == 1) && ($w == 0 || $w == 1)} {
        set value [lindex $rows [expr {$j + int($w)}] [expr {$i + int($u)}]]
        return [list $value $value]
    }
    set linear [expr {(1 - $w) * ((1 - $u) * $f00 + $u * $f01) + $w * ((1 - $u) * $f10 + $u * $f11)}]
    set positive [expr {$f00 > 0 && $f01 > 0 && $f10 > 0 && $f11 > 0}]
    set negative [expr {$f00 < 0 && $f01 < 0 && $f10 < 0 && $f11 < 0}]
    if {$positive || $negative} {
        set sign [expr {$positive ? 1.0 : -1.0}]
        set g [expr {(1 - $w) * ((1 - $u) * log(abs($f00)) + $u * log(abs($f01))) \
                     + $w * ((1 - $u) * log(abs($f10)) + $u * log(abs($f11)))}]
        return [list [expr {$sign * exp($g)}] $linear]
    }
    return [list $linear $linear]
}

# BALANCED TABLES

# Currents by terminal of one deck, balanced, from memory or from the balanced entry in the
# cache. The table must have been built on the grid of the model asking for it, for the same
# terminals. A read-only load never opens the table entry beyond its header, and a balanced
# entry that is missing, damaged or made from another table entry is an error.
proc ::pisco::tables::load {deck_hash grid terminals} {
    variable balanced
    variable checked
    set key [list $deck_hash [dict get $grid vdd] [dict get $grid temp] $terminals]
    if {[info exists checked($key)]} { return $checked($key) }
    set path [balanced_path $deck_hash]
    if {![info exists balanced($deck_hash)]} {
        if {![file exists $path]} { error "no balanced table for deck $deck_hash: $path is missing (run char_leakage)" }
        if {[catch {stored $deck_hash} result]} { error "balanced table $path: $result (run char_leakage)" }
        set balanced($deck_hash) $result
    }
    if {[catch {currents $balanced($deck_hash) $grid $terminals} table]} { error "table $path: $table" }
    set checked($key) $table
    return $table
}

proc ::pisco::tables::balanced_path {deck_hash} {
    return [::pisco::ngspice::derived_path balanced $deck_hash]
}

# The balanced entry of a deck, checked against the digest that its table entry holds now
proc ::pisco::tables::stored {deck_hash} {
    set source [::pisco::ngspice::entry_digest [::pisco::ngspice::cache_path $deck_hash] $deck_hash]
    return [rows_table [::pisco::ngspice::read_derived [balanced_path $deck_hash] balanced $deck_hash $source]]
}

# A balanced table as its entry holds it: the axes, then each row of currents of each
# terminal under the key {terminal row}. A load then parses the file once, and a row only
# when it is read, where rows nested in terminals would be copied again at each level.
proc ::pisco::tables::rows_body {table} {
    set body [dict create vdd [dict get $table vdd] temp [dict get $table temp]]
    dict for {terminal rows} [dict get $table currents] {
        set index 0
        foreach row $rows {
            dict set body [list $terminal $index] $row
            incr index
        }
    }
    return $body
}

proc ::pisco::tables::rows_table {body} {
    foreach key {vdd temp} {
        if {![dict exists $body $key]} { error "it holds no $key" }
    }
    set currents {}
    dict for {key row} [dict remove $body vdd temp] {
        if {[catch {llength $key} length] || $length != 2} { error "it holds the key '$key', which is no terminal and row" }
        lassign $key terminal index
        set count [expr {[dict exists $currents $terminal] ? [llength [dict get $currents $terminal]] : 0}]
        if {$index ne $count} { error "terminal $terminal has row '$index' where row $count belongs" }
        dict lappend currents $terminal $row
    }
    set row_count [llength [dict get $body temp]]
    dict for {terminal rows} $currents {
        if {[llength $rows] != $row_count} { error "terminal $terminal has [llength $rows] rows, not $row_count" }
    }
    return [dict create vdd [dict get $body vdd] temp [dict get $body temp] currents $currents]
}

# Balanced table of one deck from its table entry, kept in the cache beside it. An intact
# entry made from the present table entry stays, and a damaged or stale one is moved to
# failed/ and made again, as a characterisation run does with a table entry.
proc ::pisco::tables::settle {deck_hash result label} {
    variable balanced
    variable checked
    array unset checked [list $deck_hash *]
    set path [balanced_path $deck_hash]
    if {[file exists $path]} {
        if {![catch {stored $deck_hash} table]} {
            set balanced($deck_hash) $table
            return
        }
        ::pisco::ngspice::discard $path $deck_hash $table $label "made again"
    }
    set raw_path [::pisco::ngspice::cache_path $deck_hash]
    if {[catch {closed $result} table]} { error "table $raw_path: $table" }
    set source [::pisco::ngspice::entry_digest $raw_path $deck_hash]
    ::pisco::ngspice::write_atomic $path [::pisco::ngspice::derived_entry balanced $deck_hash $source [rows_body $table]]
    set balanced($deck_hash) $table
}

# A table result with every row of its own axes, closed by Kirchhoff's law
proc ::pisco::tables::closed {result} {
    foreach key {vdd temp currents} {
        if {![dict exists $result $key]} { error "it holds no $key" }
    }
    set table [dict get $result currents]
    if {[catch {dict keys $table}]} { error "its currents are not a dict" }
    set rows [shape $table [llength [dict get $result temp]] [llength [dict get $result vdd]]]
    return [dict replace $result currents [balance $table {*}$rows]]
}

proc ::pisco::tables::shape {table row_count column_count} {
    dict for {terminal rows} $table {
        if {[llength $rows] != $row_count} { error "terminal $terminal has [llength $rows] rows, not $row_count" }
        foreach row $rows {
            if {[llength $row] != $column_count} {
                error "terminal $terminal has a row of [llength $row] values, not $column_count"
            }
        }
    }
    return [list $row_count $column_count]
}

# A balanced table checked against the model's grid and the contributor's terminals. Its
# keys and rows were checked when it was made or read.
proc ::pisco::tables::currents {result grid terminals} {
    foreach axis {vdd temp} name {voltage temperature} {
        set held [dict get $result $axis]
        set wanted [dict get $grid $axis]
        if {![same_axis $held $wanted]} {
            error "its $name axis {$held} ([llength $held] points) differs from the model's grid {$wanted} ([llength $wanted] points)"
        }
    }
    set table [dict get $result currents]
    set held [dict keys $table]
    if {[lsort $held] ne [lsort $terminals]} {
        error "it holds the terminals {$held}, the contributor has {$terminals}"
    }
    return $table
}

# The terminal currents of a contributor sum to zero by Kirchhoff's law, but ngspice resolves
# each source current only to about 1e-16 A (at most 1.24e-15 A over the 300 tables of make
# lib at f9a9eef). The largest terminal at each point takes that residual, so that the booked
# pin currents of every state balance. A residual beyond the limit means a broken table, not
# rounding.
proc ::pisco::tables::balance {table row_count column_count} {
    variable balance_limit
    lassign $balance_limit floor share
    set terminals [dict keys $table]
    set result {}
    foreach terminal $terminals {
        dict set result $terminal {}
    }
    for {set row 0} {$row < $row_count} {incr row} {
        set lines [lmap terminal $terminals {lindex [dict get $table $terminal] $row}]
        for {set column 0} {$column < $column_count} {incr column} {
            set sum 0.0
            set largest 0
            set most 0.0
            set index 0
            foreach line $lines {
                set value [lindex $line $column]
                if {![string is double -strict $value]} {
                    error "terminal [lindex $terminals $index] holds '$value', not a number"
                }
                set sum [expr {$sum + $value}]
                if {abs($value) > abs($most)} {
                    set largest $index
                    set most $value
                }
                incr index
            }
            if {abs($sum) > $floor + $share * abs($most)} {
                error "its terminal currents sum to [format %.3g $sum] A at row $row, column $column, beyond the $floor A plus $share of the largest"
            }
            if {$sum != 0} {
                lset lines $largest $column [expr {$most - $sum}]
            }
        }
        foreach terminal $terminals line $lines {
            dict lappend result $terminal $line
        }
    }
    return $result
}

proc ::pisco::tables::same_axis {held wanted} {
    if {$held eq $wanted} { return 1 }
    if {[llength $held] != [llength $wanted]} { return 0 }
    foreach a $held b $wanted {
        if {![string is double -strict $a] || abs($a - $b) > 1e-9 * max(1.0, abs($b))} { return 0 }
    }
    return 1
}

proc ::pisco::tables::forget {} {
    variable balanced
    variable checked
    array unset balanced
    array unset checked
}
