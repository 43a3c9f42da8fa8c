source [file join [file dirname [file normalize [info script]]] common.tcl]

set pisco [file join $::tests_dir .. bin pisco]
set cli_build [file join $::test_build commands]

# A valid value of each kind, to fill the required arguments around the one under test
set sample {number 1.2 range {0.95 1.75 0.05} count 1 name x process tt processes tt names x text x path x}

proc required_arguments {name {except ""}} {
    set words {}
    foreach {argument row} [dict get $::pisco::commands $name table] {
        if {![dict exists $row required] || $argument eq $except} continue
        if {[string index $argument 0] eq "-"} { lappend words $argument }
        lappend words [dict get $::sample [dict get $row kind]]
    }
    return $words
}

# Every option of the given kinds, as command and argument pairs
proc options_of_kind {kinds} {
    set found {}
    dict for {name command} $::pisco::commands {
        foreach {argument row} [dict get $command table] {
            if {[dict get $row kind] in $kinds} { lappend found $name $argument }
        }
    }
    return $found
}

proc call_with {name argument text} {
    set words [required_arguments $name $argument]
    if {[string index $argument 0] eq "-"} {
        lappend words $argument $text
    } else {
        set words [linsert $words 0 $text]
    }
    return [::pisco::arguments $name $words]
}

# Exit status and output of bin/pisco, run from FOLDER
proc cli_in {folder args} {
    set output [exec bash -c {cd "$1" && shift && "$@" 2>&1; echo "status $?"} - $folder [info nameofexecutable] $::pisco {*}$args]
    set lines [split $output \n]
    return [list [lindex $lines end 1] [join [lrange $lines 0 end-1] \n]]
}

proc cli {args} {
    return [cli_in [pwd] {*}$args]
}

# One characterised cell for the command-line cases
proc characterised {} {
    test_kit
    define_cell sg13g2_inv_1
    char_leakage -process tt -jobs 2
    write_contributors -dir [file join $::test_build contrib]
}

# NUMBERS

test commands-number-decimals "decimal forms read as decimals, 012 as twelve" -body {
    lmap text {1.2 -40 +25 .5 1. 1e3 1.2E-1 012 -0} { ::pisco::value number $text }
} -result {1.2 -40.0 25.0 0.5 1.0 1000.0 0.12 12.0 0.0}

test commands-number-refused "hexadecimal, octal, binary, NaN, Inf, overflow and garbage are refused" -body {
    set accepted {}
    foreach text {0x19 0o31 0b11001 NaN nan Inf -Inf 1e999 {} 1,2 12abc {1 2} 1e 0x1p3 ++1} {
        if {![catch {::pisco::value number $text}]} { lappend accepted $text }
    }
    set accepted
} -result {}

test commands-every-number-option "every numeric option of every command refuses 0x19 and names itself" -body {
    set wrong {}
    set pairs [options_of_kind {number range}]
    foreach {name argument} $pairs {
        # expr would read the text 0x19 as 25
        if {[dict get $::pisco::commands $name table $argument kind] eq "range"} {
            set text {0.95 0x19 0.05}
        } else {
            set text 0x19
        }
        if {![catch {call_with $name $argument $text} message]} {
            lappend wrong "$name $argument accepted $text"
        } elseif {![string match "$name: $argument needs *" $message]} {
            lappend wrong "$name $argument: [lindex [split $message \n] 0]"
        }
    }
    list [expr {[llength $pairs] >= 8}] $wrong
} -result {1 {}}

test commands-nan-names-option "-vdd NaN is refused with the option named" -body {
    define_corner typical -process tt -vdd NaN -temp 25
} -returnCodes error -match glob -result {define_corner: -vdd needs a decimal number, got 'NaN'*}

test commands-corner-temperature-decimal "-temp 012 defines 12 C, not the octal 10 C" -body {
    test_kit
    define_corner twelve -process tt -vdd 1.2 -temp 012
    dict get [::pisco::corner twelve] temp
} -result 12.0

test commands-repeated-option "an option given twice is refused" -body {
    define_corner typical -process tt -vdd 1.2 -temp 25 -temp 30
} -returnCodes error -match glob -result {define_corner: -temp is given twice*}

test commands-unknown-option-synopsis "an unknown option prints the synopsis" -body {
    catch {define_corner typical -process tt -vdd 1.2 -temperature 25} message
    split $message \n
} -match glob -result {{define_corner: unknown option -temperature} {define_corner NAME -process PROCESS -vdd NUMBER -temp NUMBER} *}

test commands-missing-value "an option without its value is refused" -body {
    define_corner typical -process tt -vdd
} -returnCodes error -match glob -result {define_corner: -vdd needs a value*}

test commands-required "a missing required option is named" -body {
    define_corner typical -process tt -vdd 1.2
} -returnCodes error -match glob -result {define_corner: -temp is required*}

# JOBS

test commands-jobs-refused "every -jobs refuses abc, -3, 0, 1.5, 012x and 1025" -body {
    set wrong {}
    set pairs [options_of_kind count]
    foreach {name argument} $pairs {
        foreach text {abc -3 0 1.5 012x 1025} {
            if {![catch {call_with $name $argument $text} message]} {
                lappend wrong "$name $argument accepted $text"
            } elseif {![string match "$name: $argument needs a positive integer*" $message]} {
                lappend wrong "$name $argument $text: [lindex [split $message \n] 0]"
            }
        }
    }
    list [lsort -unique [lmap {name argument} $pairs {set argument}]] [expr {[llength $pairs] >= 6}] $wrong
} -result {-jobs 1 {}}

test commands-jobs-accepted "-jobs takes 1 and 1024, and 010 as ten" -body {
    lmap text {1 1024 010} { dict get [call_with char_leakage -jobs $text] jobs }
} -result {1 1024 10}

test commands-negative-values "negative numbers are values, not options" -body {
    test_kit
    define_corner cold -process ff -vdd 1.32 -temp -40
    define_corner colder -temp -1e1 -vdd +1.32 -process ff
    list [dict get [::pisco::corner cold] temp] [dict get [::pisco::corner colder] temp] [dict get [::pisco::corner colder] vdd]
} -result {-40.0 -10.0 1.32}

test commands-slow-hash "define_kit says so when SHA-256 runs without its C accelerator" -body {
    ::pisco::reset
    set saved $::sha2::accel(critcl)
    set ::sha2::accel(critcl) 0
    try {
        define_kit ihp-sg13g2 -build $::test_build
    } finally {
        set ::sha2::accel(critcl) $saved
    }
} -result ihp-sg13g2 -errorOutput "define_kit: tcllib's sha256 runs without its C accelerator (install tcllib-critcl), so every answer reads slowly\n"

test commands-jobs-before-any-run "char_leakage -jobs abc fails before it runs or writes anything" -body {
    test_kit
    define_cell sg13g2_inv_1
    set before [glob -nocomplain -directory [file join $::test_build cache] *]
    set code [catch {char_leakage -process tt -jobs abc} message]
    list $code [lindex [split $message \n] 0] \
        [expr {[glob -nocomplain -directory [file join $::test_build cache] *] eq $before}]
} -result {1 {char_leakage: -jobs needs a positive integer up to 1024, got 'abc'} 1}

# COMMAND ORDER

test commands-grid-after-cell "define_grid after define_cell is refused" -body {
    test_kit
    define_cell sg13g2_inv_1
    define_grid -vdd {0.9 1.8 0.1} -temp {-40 125 5}
} -returnCodes error -match glob -result {define_grid: cells are defined already*}

test commands-kit-after-cell "define_kit after define_cell is refused" -body {
    test_kit
    define_cell sg13g2_inv_1
    define_kit ihp-sg13g2 -build $::test_build
} -returnCodes error -match glob -result {define_kit: cells are defined already*}

test commands-grid-kept "a refused define_grid leaves the grid as it was" -body {
    test_kit
    define_cell sg13g2_inv_1
    set before [::pisco::grid]
    catch {define_grid -vdd {0.9 1.8 0.1} -temp {-40 125 5}}
    expr {[::pisco::grid] eq $before}
} -result 1

test commands-contributors-before-tables "write_contributors before char_leakage is refused and writes nothing" -body {
    test_kit
    define_cell sg13g2_inv_1
    set folder [file join $::test_build no_tables]
    file delete -force $folder
    set code [catch {write_contributors -dir $folder} message]
    list $code $message [file exists $folder]
} -result {1 {cell sg13g2_inv_1, state !A: contributor of MN0 has no deck (run char_leakage first)} 0}

test commands-corner-redefined "a corner redefined with other values is refused" -body {
    test_kit
    define_corner typical -process tt -vdd 1.2 -temp 25
    define_corner typical -process tt -vdd 1.2 -temp 25
    define_corner typical -process tt -vdd 1.3 -temp 25
} -returnCodes error -match glob -result {define_corner: corner typical is defined already*}

# NAMES

test commands-corner-names "corner names are Liberty identifiers" -body {
    set refused {}
    foreach name {{typ 25} ../typ typ/x 1typ typ-1 {} typ.lib} {
        if {[catch {define_corner $name -process tt -vdd 1.2 -temp 25}]} { lappend refused $name }
    }
    llength $refused
} -result 7

test commands-corner-names-accepted "letters, digits and underscores are accepted" -body {
    test_kit
    lmap name {typ_1p20V_25C _x T1} { define_corner $name -process tt -vdd 1.2 -temp 25 }
} -result {typ_1p20V_25C _x T1}

# GRID OF A CORNER

test commands-corner-needs-grid "a corner before the grid is refused" -body {
    ::pisco::reset
    define_kit ihp-sg13g2 -build $::test_build
    define_corner typical -process tt -vdd 1.2 -temp 25
} -returnCodes error -result {define_corner: no grid defined (call define_grid first)}

test commands-corner-grid-edges "a corner on each edge of the grid is accepted, and one just past it is refused by option" -body {
    test_kit
    set results {}
    foreach {vdd temp} {0.9 25 1.8 25 1.2 -55 1.2 150 0.8999 25 1.8001 25 1.2 -55.001 1.2 150.001 0 25 1.2 -300} {
        if {[catch {define_corner edge -process tt -vdd $vdd -temp $temp} message]} {
            lappend results $message
        } else {
            lappend results [dict get [::pisco::corner edge] vdd] [dict get [::pisco::corner edge] temp]
        }
        dict unset ::pisco::corners edge
    }
    join $results \n
} -result {0.9
25.0
1.8
25.0
1.2
-55.0
1.2
150.0
define_corner: -vdd 0.8999 V lies outside the grid, 0.9 to 1.8 V
define_corner: -vdd 1.8001 V lies outside the grid, 0.9 to 1.8 V
define_corner: -temp -55.001 C lies outside the grid, -55 to 150 C
define_corner: -temp 150.001 C lies outside the grid, -55 to 150 C
define_corner: -vdd 0.0 V lies outside the grid, 0.9 to 1.8 V
define_corner: -temp -300.0 C lies outside the grid, -55 to 150 C}

test commands-cell-name-path "a cell name that is a path is refused before any file is read" -body {
    ::pisco::leakage -cell ../../etc/passwd -process tt -vdd 1.2 -temp 25
} -returnCodes error -match glob -result {leakage: -cell needs a letter or underscore*}

# HELP

# Standard output of a script, caught by a transform on the channel
proc printed {script} {
    set ::printed ""
    chan push stdout printed_transform
    set code [catch {uplevel 1 $script} result]
    chan pop stdout
    if {$code} { error $result }
    return [list $result $::printed]
}

proc printed_transform {operation handle args} {
    switch -- $operation {
        initialize { return {initialize finalize write} }
        write {
            append ::printed [lindex $args 0]
            return ""
        }
    }
}

test commands-help-every-command "every command prints its synopsis on -help and returns nothing" -body {
    set wrong {}
    foreach name [dict keys $::pisco::commands] {
        set proc [expr {$name eq "leakage" ? "::pisco::leakage" : "::$name"}]
        lassign [printed [list $proc -help]] result text
        if {$result ne "" || $text ne "[::pisco::synopsis $name]\n" || [lindex $text 0] ne $name} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test commands-help-in-flow "define_corner -help as a flow line prints its synopsis" -body {
    set flow [file join $::tests_dir cases commands help_flow.tcl]
    lassign [cli $flow] status output
    list $status [lindex [split $output \n] 0]
} -result {0 {define_corner NAME -process PROCESS -vdd NUMBER -temp NUMBER}}

test commands-synopsis-matches-parser "each option of a synopsis is parsed, and a word outside it is refused" -body {
    set wrong {}
    dict for {name command} $::pisco::commands {
        set listed [regexp -all -inline {\-[a-z]+} [lindex [split [::pisco::synopsis $name] \n] 0]]
        set table [lmap {argument row} [dict get $command table] {
            if {[string index $argument 0] ne "-"} continue
            set argument
        }]
        if {$listed ne $table} { lappend wrong "$name lists $listed, parses $table" }
        if {![catch {::pisco::arguments $name [concat [required_arguments $name] -nosuch x]}]} {
            lappend wrong "$name took -nosuch"
        }
    }
    set wrong
} -result {}

test commands-doc-generated "doc/commands.md is what tools/commands_doc.tcl writes" -body {
    set path [file join $::test_build commands.md]
    exec [info nameofexecutable] [file join $::tests_dir .. tools commands_doc.tcl] $path
    expr {[read_text $path] eq [read_text [file join $::tests_dir .. doc commands.md]]}
} -result 1

test commands-doc-defaults "each default of doc/commands.md is the one that -help prints" -body {
    set doc [read_text [file join $::tests_dir .. doc commands.md]]
    set wrong {}
    dict for {name command} $::pisco::commands {
        foreach {argument row} [dict get $command table] {
            if {![dict exists $row value]} continue
            set value [dict get $row value]
            set shown [expr {$value eq "" ? "empty" : $value}]
            if {![string match "*$argument*(default $shown)*" [::pisco::synopsis $name]]} { lappend wrong "$name $argument help" }
            set cell [expr {$value eq "" ? "empty" : "`$value`"}]
            if {[string first "| `$argument` |" $doc] < 0 || ![regexp "\\| `$argument` \\| \[^|\]* \\| [string map {` \\`} $cell] \\|" $doc]} {
                lappend wrong "$name $argument doc"
            }
        }
    }
    list [string match "*-title*(default empty)*" [::pisco::synopsis check_iddq]] $wrong
} -result {1 {}}

test commands-kit-name "define_kit takes ihp-sg13g2 only, and says so by its option" -body {
    ::pisco::reset
    catch {define_kit nokit -build $::test_build} message
    lindex [split $message \n] 0
} -result {define_kit: name needs ihp-sg13g2, the one kit supported, got 'nokit'}

# COMMAND LINE

test commands-cli-header "the leakage CSV starts with its header and has one row per state" -body {
    characterised
    lassign [cli leakage -cell sg13g2_inv_1 -process tt -vdd 1.2 -temp 25 -build $::test_build] status output
    set lines [split $output \n]
    list $status [lindex $lines 0] [llength $lines] [lmap line [lrange $lines 1 end] {lindex [split $line ,] 0}]
} -result {0 when,bus,power_pW,VDD_pA,VSS_pA,A_pA,extrapolated 3 {!A A}}

test commands-cli-bus "sg13g2_ebufn_2 prints six rows: two driven states and two disabled ones at both bus levels" -body {
    test_kit
    define_cell sg13g2_ebufn_2
    char_leakage -process tt -jobs 2
    write_contributors -dir [file join $::test_build contrib]
    lassign [cli leakage -cell sg13g2_ebufn_2 -process tt -vdd 1.2 -temp 25 -build $::test_build] status output
    set lines [split $output \n]
    set rows [lmap line [lrange $lines 1 end] {split $line ,}]

    # power by hand: VDD, and every pin at 1, the bus included
    set wrong {}
    foreach row $rows {
        lassign $row when bus power vdd vss a te_b z
        set delivered $vdd
        if {[string match {A*} $when]} { set delivered [expr {$delivered + $a}] }
        if {[string match {*&TE_B} $when]} { set delivered [expr {$delivered + $te_b}] }
        if {$bus eq "1"} { set delivered [expr {$delivered + $z}] }
        if {![close_enough $power [expr {1.2 * $delivered}] 1e-5]} { lappend wrong "$when bus $bus: $power pW, by hand [expr {1.2 * $delivered}]" }
        if {$bus eq "" && $z != 0} { lappend wrong "$when: a driven output carries $z pA" }
    }
    list $status [lindex $lines 0] [lmap row $rows {lrange $row 0 1}] $wrong
} -result {0 when,bus,power_pW,VDD_pA,VSS_pA,A_pA,TE_B_pA,Z_pA,extrapolated {{!A&!TE_B {}} {!A&TE_B 0} {!A&TE_B 1} {A&!TE_B {}} {A&TE_B 0} {A&TE_B 1}} {}}

test commands-cli-two-sections "a fresh process answers at mos_ss and mos_ff from the model and cache, and refuses mos_sf" -body {
    test_kit
    define_cell sg13g2_nand2_1
    char_leakage -process {ss ff} -jobs 2
    set folder [file join $::test_build two_sections]
    file delete -force $folder
    write_contributors -dir [file join $folder contrib]
    file link -symbolic [file join $folder cache] [file join $::test_build cache]
    set decks [lsort -unique [lmap deck [regexp -all -inline {<deck process="[a-z]+"} [read_text [file join $folder contrib sg13g2_nand2_1.xml]]] {
        lindex [split $deck \"] 1
    }]]

    # each section's rows against the same sums in this process
    set wrong {}
    foreach process {ss ff} {
        lassign [cli leakage -cell sg13g2_nand2_1 -process $process -vdd 1.37 -temp 52 -build $folder] status output
        if {$status} { lappend wrong "$process: $output"; continue }
        dict set rows $process [lrange [split $output \n] 1 end]
        foreach line [dict get $rows $process] result [::pisco::evaluate::cell [::pisco::cell_model sg13g2_nand2_1] $process 1.37 52] {
            set fields [split $line ,]
            if {[lindex $fields 0] ne [dict get $result when]
                || ![close_enough [lindex $fields 2] [dict get $result power] 1e-5]
                || ![close_enough [lindex $fields 3] [dict get $result currents VDD] 1e-5]} {
                lappend wrong "$process: $line"
            }
        }
    }
    set ratio [expr {[lindex [split [lindex [dict get $rows ff] 0] ,] 2] / [lindex [split [lindex [dict get $rows ss] 0] ,] 2]}]
    lassign [cli leakage -cell sg13g2_nand2_1 -process sf -vdd 1.37 -temp 52 -build $folder] status output
    list $decks $wrong [expr {$ratio > 2}] $status [string match "pisco: cell sg13g2_nand2_1, state *: contributor has no deck at process sf*" $output]
} -cleanup {
    dict unset ::pisco::cells sg13g2_nand2_1
} -result {{ff ss} {} 1 1 1}

test commands-cli-octal "-temp 012 gives the 12 C rows, not the 10 C ones" -body {
    characterised
    set rows {}
    foreach temp {012 12 10} {
        lassign [cli leakage -cell sg13g2_inv_1 -process tt -vdd 1.2 -temp $temp -build $::test_build] status output
        lappend rows $output
    }
    list [expr {[lindex $rows 0] eq [lindex $rows 1]}] [expr {[lindex $rows 0] ne [lindex $rows 2]}]
} -result {1 1}

test commands-cli-refused "hexadecimal and NaN options fail with one line that names the option" -body {
    set wrong {}
    foreach {option text} {-temp 0x19 -temp 0o31 -temp 0b11001 -vdd NaN} {
        set words [dict create -cell sg13g2_inv_1 -process tt -vdd 1.2 -temp 25 -build $::test_build]
        dict set words $option $text
        lassign [cli leakage {*}$words] status output
        if {!$status || ![string match "pisco: leakage: $option needs a decimal number, got '$text'" [lindex [split $output \n] 0]]} {
            lappend wrong "$option $text: $status [lindex [split $output \n] 0]"
        }
    }
    set wrong
} -result {}

test commands-cli-extrapolated "the extrapolated column is 1 exactly outside -40 to 125 C, and 0 at either end of that range" -body {
    characterised
    set flags {}
    foreach {vdd temp} {1.2 25 1.8 125 0.9 -40 1.2 -40.01 1.2 125.01 0.9 -55 1.8 150 1.37 52} {
        lassign [cli leakage -cell sg13g2_inv_1 -process tt -vdd $vdd -temp $temp -build $::test_build] status output
        lappend flags [lsort -unique [lmap line [lrange [split $output \n] 1 end] {lindex [split $line ,] end}]]
    }
    set flags
} -result {0 0 0 1 1 1 1 0}

test commands-cli-outside-grid "a point just outside the grid on either end of either axis is refused" -body {
    characterised
    set answers {}
    foreach {vdd temp} {0.8999 25 1.8001 25 1.2 -55.01 1.2 150.01} {
        lassign [cli leakage -cell sg13g2_inv_1 -process tt -vdd $vdd -temp $temp -build $::test_build] status output
        lappend answers $status [lindex [split $output \n] 0]
    }
    set answers
} -result {1 {pisco: cell sg13g2_inv_1: VDD 0.8999 V is outside the grid, 0.9 to 1.8 V} 1 {pisco: cell sg13g2_inv_1: VDD 1.8001 V is outside the grid, 0.9 to 1.8 V} 1 {pisco: cell sg13g2_inv_1: temperature -55.01 C is outside the grid, -55 to 150 C} 1 {pisco: cell sg13g2_inv_1: temperature 150.01 C is outside the grid, -55 to 150 C}}

test commands-cli-kirchhoff "each CSV row balances: VDD plus the inputs equals VSS" -body {
    characterised
    lassign [cli leakage -cell sg13g2_inv_1 -process tt -vdd 1.37 -temp 52 -build $::test_build] status output
    set wrong {}
    foreach line [lrange [split $output \n] 1 end] {
        lassign [split $line ,] when bus power vdd vss a
        if {abs($vdd + $a - $vss) > 1e-4 * abs($vss)} { lappend wrong "$when: $vdd + $a against $vss" }
    }
    set wrong
} -result {}

test commands-cli-broken-pipe "a closed pipe ends quietly with status 0, a full disk fails with the write error" -body {
    characterised
    set script [format {%s %s leakage -cell sg13g2_inv_1 -process tt -vdd 1.2 -temp 25 -build %s 2>&1 >/dev/full; echo "status $?"} \
        [info nameofexecutable] $::pisco $::test_build]
    set full [exec bash -c $script]
    set script [format {%s %s leakage -cell sg13g2_inv_1 -process tt -vdd 1.2 -temp 25 -build %s 2>%s | true; echo "status ${PIPESTATUS[0]}"} \
        [info nameofexecutable] $::pisco $::test_build [file join $::test_build pipe.err]]
    set pipe [exec bash -c $script]
    list [lindex [split $full \n] end] [string match "*error writing \"stdout\"*" $full] \
        $pipe [read_text [file join $::test_build pipe.err]]
} -result {{status 1} 1 {status 0} {}}

# The rows and the last newline can leave in two writes, and head may close the pipe between
# them, so the case is run many times
test commands-cli-head "thirty queries into head -1 all end with status 0 and print nothing on stderr" -body {
    characterised
    set errors [file join $::test_build head.err]
    set script [format {for run in $(seq 30); do %s %s leakage -cell sg13g2_inv_1 -process tt -vdd 1.2 -temp 25 -build %s 2>>%s | head -1 >/dev/null; echo "${PIPESTATUS[0]}"; done} \
        [info nameofexecutable] $::pisco $::test_build $errors]
    file delete $errors
    set statuses [exec bash -c $script]
    list [llength $statuses] [lsort -unique $statuses] [read_text $errors]
} -result {30 0 {}}

test commands-cli-kit-cell "a kit cell without a model and a name outside the kit get different answers" -body {
    characterised
    set answers {}
    foreach cell {sg13g2_or2_1 sg13g2_nokit_1} {
        lassign [cli leakage -cell $cell -process tt -vdd 1.2 -temp 25 -build $::test_build] status output
        lappend answers $status [string map [list $::test_build BUILD [dict get [::pisco::kit] cdl] CDL] $output]
    }
    set answers
} -result {1 {pisco: leakage: cell sg13g2_or2_1 of the kit has not been characterised (no contributor model BUILD/contrib/sg13g2_or2_1.xml)} 1 {pisco: leakage: sg13g2_nokit_1 is not a cell of the kit (none in CDL)}}

# BOOKING LIST

# A folder of its own with the model of sg13g2_inv_1 and a copy of the cache, so that its
# entries can be damaged without touching the suite's own
proc booking_folder {} {
    characterised
    set folder [file join $::test_build booking]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::test_build contrib] [file join $folder contrib]
    file copy [file join $::test_build cache] [file join $folder cache]
    return $folder
}

proc booking_path {folder} {
    set digest [::pisco::contrib::digest [::pisco::ngspice::read_file [file join $folder contrib sg13g2_inv_1.xml]]]
    return [file join $folder cache $digest.booking]
}

proc answer {folder} {
    lassign [cli leakage -cell sg13g2_inv_1 -process tt -vdd 1.37 -temp 52 -build $folder] status output
    return [list $status [string map [list $folder FOLDER] [lindex [split $output \n] 0]] $output]
}

test commands-booking-written "write_contributors keeps, under the model's digest, the booking list that the model compiles to" -body {
    set folder [booking_folder]
    set path [booking_path $folder]
    set model [::pisco::contrib::read_model [file join $folder contrib sg13g2_inv_1.xml]]
    set source [lindex [split [read_text $path] \n] 2]
    list [expr {[::pisco::ngspice::read_derived $path booking sg13g2_inv_1 [lindex $source 1]] eq [::pisco::evaluate::booking $model]}] \
        [expr {$source eq "source [file rootname [file tail $path]]"}]
} -result {1 1}

test commands-booking-no-dom-no-table "an answer reads neither the model's elements nor a table entry's body" -body {
    set folder [booking_folder]
    set before [lindex [answer $folder] 2]
    # every table entry keeps its header and loses its body
    foreach path [glob -directory [file join $folder cache] *.meas] {
        set lines [split [read_text $path] \n]
        ::pisco::ngspice::write_atomic $path "[join [lrange $lines 0 2] \n]\nnot a table\n"
    }
    set script [string map [list @LIB@ [list [file join $::tests_dir .. lib]] @FOLDER@ [list $folder]] {
        lappend auto_path @LIB@
        package require pisco
        ::pisco::leakage -cell sg13g2_inv_1 -process tt -vdd 1.37 -temp 52 -build @FOLDER@
        puts [list tdom [expr {[package provide tdom] ne ""}]]
    }]
    lassign [answer $folder] status - after
    list $status [expr {$after eq $before}] [exec [info nameofexecutable] << $script]
} -result {0 1 {tdom 0}}

test commands-booking-damaged "a damaged booking list is refused by the answer, and write_contributors compiles it again" -body {
    set folder [booking_folder]
    set before [lindex [answer $folder] 2]
    set path [booking_path $folder]
    ::pisco::ngspice::write_atomic $path [string range [read_text $path] 0 end-10]
    set refused [lrange [answer $folder] 0 1]

    # a characterisation run on the same folder, whose tables come from its cache
    ::pisco::reset
    define_kit ihp-sg13g2 -build $folder
    define_grid -vdd {0.9 1.8 0.05} -temp {-55 150 5}
    define_cell sg13g2_inv_1
    char_leakage -process tt -jobs 2
    write_contributors -dir [file join $folder contrib]
    lassign [answer $folder] status - after
    set kept [lsort [lmap file [glob -nocomplain -directory [file join $folder failed] *] {file extension $file}]]
    list {*}$refused $kept $status [expr {$after eq $before}]
} -match glob -result {1 {pisco: booking list FOLDER/cache/*.booking: body does not match its SHA-256 (cut off or edited) (write_contributors compiles it again)} {.booking .note} 0 1}

set other_model [::pisco::ngspice::hash "another model"]

test commands-booking-stale "a booking list made from another model is refused as stale" -body {
    set folder [booking_folder]
    set path [booking_path $folder]
    set text [read_text $path]
    set booking [::pisco::ngspice::read_derived $path booking sg13g2_inv_1 [file rootname [file tail $path]]]
    ::pisco::ngspice::write_atomic $path [::pisco::ngspice::derived_entry booking sg13g2_inv_1 $::other_model $booking]
    lrange [answer $folder] 0 1
} -match glob -result "1 {pisco: booking list FOLDER/cache/*.booking: entry was made from $other_model, and its source is now * (stale) (write_contributors compiles it again)}"

test commands-booking-other-cell "the booking list of another cell under the model's digest is refused" -body {
    set folder [booking_folder]
    set path [booking_path $folder]
    set booking [::pisco::ngspice::read_derived $path booking sg13g2_inv_1 [file rootname [file tail $path]]]
    ::pisco::ngspice::write_atomic $path [::pisco::ngspice::derived_entry booking sg13g2_buf_8 [file rootname [file tail $path]] $booking]
    lrange [answer $folder] 0 1
} -match glob -result {1 {pisco: booking list FOLDER/cache/*.booking: entry holds the booking sg13g2_buf_8, not the booking sg13g2_inv_1 (write_contributors compiles it again)}}

test commands-booking-missing "a model written again without its booking list is refused" -body {
    set folder [booking_folder]
    file delete [booking_path $folder]
    lrange [answer $folder] 0 1
} -match glob -result {1 {pisco: no booking list of contributor model FOLDER/contrib/sg13g2_inv_1.xml: FOLDER/cache/*.booking is missing (write_contributors compiles it with the model)}}

test commands-booking-model-edited "a model edited after it was written is refused before its booking list is read" -body {
    set folder [booking_folder]
    set path [file join $folder contrib sg13g2_inv_1.xml]
    ::pisco::ngspice::write_atomic $path [string map {<count>1</count> <count>2</count>} [read_text $path]]
    lrange [answer $folder] 0 1
} -result {1 {pisco: contributor model FOLDER/contrib/sg13g2_inv_1.xml: text does not match its sha256 digest (edited or cut off)}}

test commands-cli-no-index-search "bin/pisco reads the package indexes of pisco, tcllibc and sha256 alone, and no other of tcllib's" -body {
    set flow [file join $::test_build packages.tcl]
    ::pisco::ngspice::write_atomic $flow {puts [list [expr {"struct::list" in [package names]}] $::sha2::accel(critcl)]}
    cli $flow
} -result {0 {0 1}}

test commands-cli-read-only "a leakage query creates no folder, also when it fails" -body {
    set folder [file join $::test_build empty_folder]
    file delete -force $folder
    file mkdir $folder
    lassign [cli_in $folder leakage -cell sg13g2_inv_1 -process tt -vdd 1.2 -temp 25] status output
    list $status [string match "pisco: leakage: cell sg13g2_inv_1 of the kit has not been characterised*" $output] [glob -nocomplain -directory $folder *]
} -result {1 1 {}}

test commands-cli-closed-stdout "a closed standard output fails instead of writing to /dev/null" -body {
    characterised
    set errors [file join $::test_build closed.err]
    set status [exec bash -c [format {%s leakage -cell sg13g2_inv_1 -process tt -vdd 1.2 -temp 25 -build %s >&- 2>%s; echo "status $?"} \
        $::pisco $::test_build $errors]]
    list $status [string trim [read_text $errors]]
} -result {{status 1} {pisco: standard output is closed}}

test commands-cli-null-stdout "output sent to /dev/null is no fault" -body {
    characterised
    exec bash -c [format {%s leakage -cell sg13g2_inv_1 -process tt -vdd 1.2 -temp 25 -build %s >/dev/null; echo "status $?"} \
        $::pisco $::test_build]
} -result {status 0}

test commands-cli-help "bin/pisco leakage -help prints the synopsis and exits 0" -body {
    lassign [cli leakage -help] status output
    list $status [lindex [split $output \n] 0]
} -result {0 {leakage -cell NAME -process PROCESS -vdd NUMBER -temp NUMBER [-build PATH]}}

test commands-cli-bad-option "a bad option of the command line prints the synopsis" -body {
    lassign [cli leakage -cell sg13g2_inv_1 -proces tt] status output
    list $status [lrange [split $output \n] 0 1]
} -result {1 {{pisco: leakage: unknown option -proces} {leakage -cell NAME -process PROCESS -vdd NUMBER -temp NUMBER [-build PATH]}}}

# FLOWS

test commands-flow-error-line "a failing flow prints one line with its file and line, and logs the stack" -body {
    set folder [file join $::test_build failing_flow]
    file delete -force $folder
    file mkdir $folder
    set flow [file join $::tests_dir cases commands failing_flow.tcl]
    lassign [cli_in $folder $flow] status output
    set log [read_text [file join $folder build pisco.log]]
    list $status [llength [split $output \n]] \
        [string match "pisco: $flow:5: corner nosuch is not defined (stack in build/pisco.log)" $output] \
        [string match {*invoked from within*write_liberty*} $log]
} -result {1 1 1 1}

test commands-flow-error-nested "an error inside a loop and a branch names its own line" -body {
    set folder [file join $::test_build nested_flow]
    file delete -force $folder
    file mkdir $folder
    set flow [file join $::tests_dir cases commands nested_flow.tcl]
    lassign [cli_in $folder $flow] status output
    list $status [lindex [split $output \n] end]
} -result [list 1 "pisco: [file join $::tests_dir cases commands nested_flow.tcl]:8: corner nosuch is not defined (stack in build/pisco.log)"]

# A folder in place of the log stands for a build folder that cannot be written, which
# permissions alone cannot make for a root user
test commands-flow-error-no-log "a failing flow whose log cannot be written prints the stack and says so" -body {
    set folder [file join $::test_build unwritable_log]
    file delete -force $folder
    file mkdir [file join $folder build pisco.log]
    set flow [file join $::tests_dir cases commands failing_flow.tcl]
    lassign [cli_in $folder $flow] status output
    set lines [split $output \n]
    list $status [string match {*invoked from within*write_liberty*} $output] \
        [string match "pisco: $flow:5: corner nosuch is not defined (stack above, because build/pisco.log could not be written: *)" [lindex $lines end]]
} -result {1 1 1}

# VERDICTS

set kit_typical [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]

# The kit's typical file with its leakage_power_unit read as nW, which compare_shipped honours,
# so every shipped value reads a thousand times greater
proc nanowatt_shipped {folder} {
    set text [read_text $::kit_typical]
    set edited [string map {{leakage_power_unit : "1pW";} {leakage_power_unit : "1nW";}} $text]
    if {$edited eq $text} { error "the kit's typical file holds no leakage_power_unit of 1pW" }
    set path [file join $folder nanowatt.lib]
    ::pisco::ngspice::write_atomic $path $edited
    return $path
}

proc flow_folder {name} {
    set folder [file join $::test_build $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

test commands-verdict-kept "a failing or left-out verdict is kept with its check and place, and a pass is not" -body {
    ::pisco::reset
    ::pisco::verdict compare_shipped typ_1p20V_25C {corner typ_1p20V_25C failures 0}
    ::pisco::verdict check_liberty slow_1p08V_125C {corner slow_1p08V_125C failures 3}
    ::pisco::verdict check_power fast_1p32V_m40C {corner fast_1p32V_m40C left_out {the library lacks sg13g2_inv_1}}
    ::pisco::verdict check_iddq "sg13g2_inv_1 at tt ss" {cell sg13g2_inv_1 failures 1}
    set kept $::pisco::failed_checks
    ::pisco::reset
    list $kept $::pisco::failed_checks
} -result {{{check_liberty slow_1p08V_125C} {check_power fast_1p32V_m40C (left out)} {check_iddq sg13g2_inv_1 at tt ss}} {}}

test commands-verdict-garbled "a result with neither failures nor left_out is refused" -body {
    ::pisco::verdict compare_shipped typ_1p20V_25C {corner typ_1p20V_25C}
} -returnCodes error -result {key "failures" not known in dictionary}

test commands-flow-check-fails "a flow whose compare_shipped fails ends with status 1 and a line naming the check" -body {
    set folder [flow_folder verdict_fails]
    lassign [cli_in $folder [file join $::tests_dir cases commands verdict_flow.tcl] [nanowatt_shipped $folder]] status output
    set lines [split $output \n]
    list $status [lsearch -inline -glob $lines "SHIPPED FAIL*"] [lindex $lines end-1] [lindex $lines end]
} -result {1 {SHIPPED FAIL typ_1p20V_25C: median 99.904% beyond the limit of 50%} {failures 1} {pisco: failed checks: compare_shipped typ_1p20V_25C}}

test commands-flow-check-passes "the same flow on the kit's own file ends with status 0" -body {
    set folder [flow_folder verdict_passes]
    lassign [cli_in $folder [file join $::tests_dir cases commands verdict_flow.tcl] $::kit_typical] status output
    set lines [split $output \n]
    list $status [lsearch -inline -glob $lines "SHIPPED*"] [lindex $lines end] [lsearch -glob $lines "pisco:*"]
} -result {0 {SHIPPED PASS typ_1p20V_25C} {failures 0} -1}

test commands-flow-check-exit "a flow that calls exit 0 after a failed check ends with status 1" -body {
    set folder [flow_folder verdict_exit]
    lassign [cli_in $folder [file join $::tests_dir cases commands verdict_flow.tcl] [nanowatt_shipped $folder] exit] status output
    list $status [lindex [split $output \n] end]
} -result {1 {pisco: failed checks: compare_shipped typ_1p20V_25C}}

test commands-flow-left-out "a flow whose check_power leaves the corner out ends with status 1" -body {
    set folder [flow_folder verdict_left_out]
    set sample [read_text [file join $::tests_dir .. doc samples pisco_sg13g2_stdcell_typ_1p20V_25C.lib]]
    set path [file join $folder pisco_sg13g2_stdcell_typ_1p20V_25C.lib]
    ::pisco::ngspice::write_atomic $path [without_cell $sample sg13g2_mux4_1]
    lassign [cli_in $folder [file join $::tests_dir cases commands left_out_flow.tcl] $path] status output
    list $status [lindex [split $output \n] end]
} -result {1 {pisco: failed checks: check_power typ_1p20V_25C (left out)}}

# A pipe holds 64 KiB, and the flow prints more than that before it writes its file, so the
# reader has gone before the output ends
test commands-flow-reader-gone "a flow into a pipe whose reader has gone ends with status 0, an empty stderr and every file written" -body {
    set folder [flow_folder reader_gone]
    set errors [file join $folder errors.txt]
    set status [exec bash -c {cd "$1" && "$2" "$3" "$4" 2>"$5" | true; echo "status ${PIPESTATUS[0]}"} - \
        $folder [info nameofexecutable] $::pisco [file join $::tests_dir cases commands chatty_flow.tcl] $errors]
    list $status [read_text $errors] [string trim [read_text [file join $folder build after_output.txt]]]
} -result {{status 0} {} {written after the output}}

test commands-flow-reader-gone-check-fails "a failing check still ends the flow with status 1 when the reader has gone" -body {
    set folder [flow_folder reader_gone_fails]
    set errors [file join $folder errors.txt]
    set status [exec bash -c {cd "$1" && "$2" "$3" "$4" "$5" 2>"$6" | true; echo "status ${PIPESTATUS[0]}"} - \
        $folder [info nameofexecutable] $::pisco [file join $::tests_dir cases commands verdict_flow.tcl] [nanowatt_shipped $folder] $errors]
    list $status [read_text $errors]
} -result {{status 1} {pisco: failed checks: compare_shipped typ_1p20V_25C
}}

cleanupTests
