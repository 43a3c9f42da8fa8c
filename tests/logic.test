source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::tests_dir cases logic]
set kit_cells {sg13g2_a221oi_1 sg13g2_mux4_1 sg13g2_xnor2_1 sg13g2_nor4_2 sg13g2_ebufn_2 sg13g2_buf_8 sg13g2_inv_1 sg13g2_nand2_1}

# Value of a sum of products as written by ::pisco::logic::expression
proc evaluate_expression {text values} {
    switch -- $text {
        0 { return 0 }
        1 { return 1 }
    }
    foreach term [split $text |] {
        if {[regexp {^\((.*)\)$} $term -> inner]} { set term $inner }
        set product 1
        foreach literal [split $term &] {
            if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $literal -> invert pin]} {
                error "cannot read literal '$literal' of '$text'"
            }
            set bit [dict get $values $pin]
            if {$invert ne ""} { set bit [expr {!$bit}] }
            set product [expr {$product && $bit}]
        }
        if {$product} { return 1 }
    }
    return 0
}

proc input_values {inputs index} {
    set values {}
    foreach pin $inputs bit [::pisco::logic::vector $index [llength $inputs]] {
        dict set values $pin $bit
    }
    return $values
}

# Minimised cover and its expression checked on every minterm. Returns the cubes and any
# minterm where the expression disagrees.
proc check_cover {inputs ones dontcares} {
    set cubes [::pisco::logic::minimise [llength $inputs] $ones $dontcares]
    set text [::pisco::logic::expression $cubes $inputs]
    set wrong {}
    for {set index 0} {$index < (1 << [llength $inputs])} {incr index} {
        if {$index in $dontcares} continue
        set expected [expr {$index in $ones}]
        if {[evaluate_expression $text [input_values $inputs $index]] != $expected} {
            lappend wrong $index
        }
    }
    return [list [lsort $cubes] $wrong]
}

proc flat_cell {path cell} {
    return [::pisco::netlist::flatten [::pisco::netlist::read $path] $cell]
}

# MINIMISATION

test logic-minimise-nand2 "NAND2 gives two single literals" -body {
    check_cover {A B} {0 1 2} {}
} -result {{-0 0-} {}}

test logic-minimise-nor4 "NOR4 gives one product of four" -body {
    check_cover {A B C D} {0} {}
} -result {0000 {}}

test logic-minimise-xor2 "XOR2 gives both minterms" -body {
    check_cover {A B} {1 2} {}
} -result {{01 10} {}}

test logic-minimise-mux2 "2:1 mux leaves out the consensus term" -body {
    check_cover {A B S} {3 4 6 7} {}
} -result {{-11 1-0} {}}

test logic-minimise-constant-zero "no minterm gives 0" -body {
    set cubes [::pisco::logic::minimise 2 {} {}]
    list $cubes [::pisco::logic::expression $cubes {A B}]
} -result {{} 0}

test logic-minimise-constant-one "every minterm gives 1" -body {
    set cubes [::pisco::logic::minimise 2 {0 1 2 3} {}]
    list $cubes [::pisco::logic::expression $cubes {A B}]
} -result {-- 1}

test logic-minimise-dont-cares "don't-cares widen the cover" -body {
    list [check_cover {A B C} {1 5} {3 7}] [check_cover {A B C} {1 5} {}]
} -result {{--1 {}} {-01 {}}}

# decimal digits 5 to 9 on four bits, codes 10 to 15 unused
test logic-minimise-digit-five-up "digit of 5 or more with unused codes free" -body {
    check_cover {A B C D} {5 6 7 8 9} {10 11 12 13 14 15}
} -result {{-1-1 -11- 1---} {}}

# The six primes of this function form a cyclic core with no essential prime, and two
# covers of three products exist (00- 1-1 -10 and 0-0 -01 11-).
test logic-minimise-cyclic-cover "cyclic function gives three products" -body {
    lassign [check_cover {A B C} {0 1 2 5 6 7} {}] cubes wrong
    list [llength $cubes] $wrong $cubes
} -match glob -result {3 {} *}

# KIT VERILOG

# Module text of a kit cell without its specify block, which iverilog cannot parse (ifnone
# with an edge-sensitive path). The function part is left as the kit writes it.
proc verilog_module {text cell} {
    if {![regexp -indices "\\mmodule\\s+$cell\\s*\\(" $text start]} {
        error "module $cell not found in the kit Verilog"
    }
    set end [string first endmodule $text [lindex $start 0]]
    if {$end < 0} { error "module $cell has no endmodule" }
    set module [string range $text [lindex $start 0] [expr {$end + [string length endmodule] - 1}]]
    regsub -all {\mspecify\M.*?\mendspecify\M} $module {} module
    return $module
}

# Every input vector of every kit cell run through iverilog; a dict cell -> output -> list of
# values by state index (0, 1, z or x)
proc verilog_levels {} {
    global verilog_levels kit_cells
    if {[info exists verilog_levels]} { return $verilog_levels }
    set folder [file join $::test_build logic]
    file mkdir $folder
    set source [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set text [read_text [file join $source sg13g2_stdcell.v]]
    set cdl [::pisco::netlist::read [dict get [::pisco::kit] cdl]]

    set modules {}
    set declarations {}
    set loops {}
    set index 0
    foreach cell $kit_cells {
        lappend modules [verilog_module $text $cell]
        set roles [::pisco::logic::pins [::pisco::netlist::flatten $cdl $cell] $cell]
        set inputs [dict get $roles inputs]
        set count [llength $inputs]
        set connections {}
        set bit [expr {$count - 1}]
        foreach pin $inputs {
            lappend connections ".$pin\(v$index\[$bit\])"
            incr bit -1
        }
        set formats {}
        set values {}
        foreach pin [dict get $roles outputs] {
            lappend declarations "  wire o${index}_$pin;"
            lappend connections ".$pin\(o${index}_$pin)"
            lappend formats "$pin %b"
            lappend values o${index}_$pin
        }
        lappend declarations "  reg \[[expr {$count - 1}]:0\] v$index;"
        lappend declarations "  $cell u$index ([join $connections {, }]);"
        lappend loops "    for (i = 0; i < [expr {1 << $count}]; i = i + 1) begin"
        lappend loops "      v$index = i;"
        lappend loops "      #1 \$display(\"$cell %0d [join $formats { }]\", i, [join $values {, }]);"
        lappend loops "    end"
        incr index
    }
    set bench [join [list "module pisco_bench;" "  integer i;" {*}$declarations \
        "  initial begin" {*}$loops "    \$finish;" "  end" "endmodule" ""] \n]
    ::pisco::ngspice::write_atomic [file join $folder cells.v] [join $modules \n\n]\n
    ::pisco::ngspice::write_atomic [file join $folder bench.v] $bench
    exec iverilog -o [file join $folder bench.vvp] -s pisco_bench [file join $folder bench.v] \
        [file join $folder cells.v] [file join $source sg13g2_udp.v] 2>@1
    set output [exec vvp -n [file join $folder bench.vvp] 2>@1]

    set levels {}
    foreach line [split $output \n] {
        if {![regexp {^(sg13g2_\S+) (\d+) (.*)$} $line -> cell state rest]} continue
        foreach {pin value} $rest {
            set values [expr {[dict exists $levels $cell $pin] ? [dict get $levels $cell $pin] : {}}]
            dict set levels $cell $pin [linsert $values end $value]
        }
    }
    set verilog_levels $levels
    return $levels
}

test_kit
set kit_cdl [::pisco::netlist::read [dict get [::pisco::kit] cdl]]

foreach cell $kit_cells {
    test logic-verilog-agrees-$cell "levels and function of $cell agree with the kit Verilog" -body {
        set analysis [::pisco::logic::analyse [::pisco::netlist::flatten $kit_cdl $cell] $cell]
        set inputs [dict get $analysis roles inputs]
        set verilog [dict get [verilog_levels] $cell]
        set states [dict get $analysis states]
        set wrong {}
        foreach output [dict get $analysis roles outputs] {
            set expected [dict get $verilog $output]
            if {[llength $expected] != [llength $states]} {
                lappend wrong "$output: [llength $expected] Verilog values for [llength $states] states"
                continue
            }
            set function [dict get $analysis functions $output]
            set index 0
            foreach state $states value $expected {
                set level [string tolower [dict get $state levels $output]]
                if {$level ne $value} {
                    lappend wrong "$output state [join [dict get $state vector] {}]: $level, Verilog $value"
                }
                if {$value in {0 1} && [evaluate_expression $function [input_values $inputs $index]] != $value} {
                    lappend wrong "$output function $function at [join [dict get $state vector] {}]: Verilog $value"
                }
                incr index
            }
        }
        list [llength $states] $wrong
    } -match glob -result {[1-9]* {}}
}

# THREE-STATE

test logic-three-state-ebufn "sg13g2_ebufn_2 floats where TE_B is 1" -body {
    set analysis [::pisco::logic::analyse [::pisco::netlist::flatten $kit_cdl sg13g2_ebufn_2] sg13g2_ebufn_2]
    list [dict get $analysis three_state] [dict get $analysis functions]
} -result {{Z TE_B} {Z A}}

test logic-three-state-none-elsewhere "no other cell has a three-state condition" -body {
    set found {}
    foreach cell $kit_cells {
        if {$cell eq "sg13g2_ebufn_2"} continue
        set analysis [::pisco::logic::analyse [::pisco::netlist::flatten $kit_cdl $cell] $cell]
        if {[dict size [dict get $analysis three_state]]} { lappend found $cell [dict get $analysis three_state] }
    }
    set found
} -result {}

# EXPRESSION VALUE

test logic-holds-every-vector "holds agrees with the test's own reading on every vector of a three-term function" -body {
    set inputs {A1 A2 B1 C1}
    set text [::pisco::logic::expression {1-0- -11- ---0} $inputs]
    set wrong {}
    for {set index 0} {$index < 16} {incr index} {
        set vector [::pisco::logic::vector $index 4]
        if {[::pisco::logic::holds $text $inputs $vector] != [evaluate_expression $text [input_values $inputs $index]]} {
            lappend wrong $vector
        }
    }
    list $text $wrong
} -result {(A1&!B1)|(A2&B1)|!C1 {}}

test logic-holds-constants "0 and 1 hold as themselves" -body {
    list [::pisco::logic::holds 0 {A} {1}] [::pisco::logic::holds 1 {A} {0}]
} -result {0 1}

test logic-holds-unknown-pin "a literal on a pin that is not an input is refused" -body {
    ::pisco::logic::holds {A&Q} {A B} {1 1}
} -returnCodes error -result {expression 'A&Q': 'Q' is not a literal of the inputs A B}

test logic-holds-garbled "a doubled negation and an empty literal are refused" -body {
    list [catch {::pisco::logic::holds {!!A} {A} {1}} one] $one [catch {::pisco::logic::holds {A&} {A} {1}} two] $two
} -result {1 {expression '!!A': '!!A' is not a literal of the inputs A} 1 {expression 'A&': '' is not a literal of the inputs A}}

test logic-holds-empty-term "an empty term is refused, not read as true" -body {
    lmap text {{TE_B|} {A||B} {()} {|A}} {
        list [catch {::pisco::logic::holds $text {A B TE_B} {0 0 0}} message] $message
    }
} -result {{1 {expression 'TE_B|' has an empty term}} {1 {expression 'A||B' has an empty term}} {1 {expression '()' has an empty term}} {1 {expression '|A' has an empty term}}}

test logic-holds-short-vector "a vector without a level for a named pin is refused" -body {
    ::pisco::logic::holds {B} {A B} {1}
} -returnCodes error -result {expression 'B': input B has no level in vector '1'}

# SOLVER ERRORS

test logic-solve-fight "two on devices joining VDD and VSS fail" -body {
    set flat [flat_cell [file join $cases fight.cdl] fight]
    catch {::pisco::logic::analyse $flat fight} message
    list [regexp {^cell fight, state 01: net (\S+) joins a group driven to both 0 and 1$} $message -> net] \
        [expr {[info exists net] && $net in {Y VDD VSS}}] $message
} -match glob -result {1 1 *}

test logic-solve-weak-gate "a weak 1 at a gate fails" -body {
    set flat [flat_cell [file join $cases weak_gate.cdl] weak_gate]
    ::pisco::logic::analyse $flat weak_gate
} -returnCodes error -match glob -result {cell weak_gate, state 11: net n1 reaches the gate of * with a weak level}

test logic-solve-floating-gate "a gate that nothing drives fails" -body {
    set flat [flat_cell [file join $cases floating_gate.cdl] floating_gate]
    ::pisco::logic::analyse $flat floating_gate
} -returnCodes error -match glob -result {cell floating_gate, state 0:*}

# WEAK LEVELS

test logic-weak-levels-nor4 "PMOS stack of sg13g2_nor4_2 holds a weak 0 under a strong Y" -body {
    set flat [::pisco::netlist::flatten $kit_cdl sg13g2_nor4_2]
    set roles [::pisco::logic::pins $flat sg13g2_nor4_2]
    set solution [::pisco::logic::solve $flat $roles {1 0 0 0} sg13g2_nor4_2]
    set result {}
    foreach net {net3 net2 net1 Y} {
        lappend result $net [dict get $solution levels $net] [expr {[dict exists $solution weak $net] ? "weak" : "strong"}]
    }
    set result
} -result {net3 0 weak net2 0 weak net1 0 weak Y 0 strong}

test logic-net-expressions {internal nets as sums of products, floating states taken as don't-cares} -body {
    set result {}
    foreach {cell net} {sg13g2_buf_8 net1 sg13g2_nor4_2 net1 sg13g2_nor4_2 net3} {
        set flat [::pisco::netlist::flatten [::pisco::cdl] $cell]
        lappend result [::pisco::logic::net_expression [::pisco::logic::analyse $flat $cell] $net]
    }
    set result
} -result {!A !A&!B&!C !A}

# LIBERTY FUNCTIONS

# Truth table of an expression over its pins, first pin most significant
proc truth {text pins} {
    set bits ""
    for {set index 0} {$index < (1 << [llength $pins])} {incr index} {
        append bits [::pisco::logic::function_value $text $pins [::pisco::logic::vector $index [llength $pins]]]
    }
    return $bits
}

test logic-function-shipped-forms {the operators of the shipped functions and when strings} -body {
    list [truth {!((A1*A2)+(B1*B2)+C1)} {A1 A2 C1 B1 B2}] [truth {!(A^B)} {A B}] [truth {!(A+B+C+D)} {A B C D}] \
        [truth {A1&!A2&!B1&!C1+!A1&A2&!B1&!C1} {A1 A2 B1 C1}] [truth {(A0*(!S0*!S1))+(A1*(S0*!S1))} {S0 S1 A0 A1}]
} -result {11100000111000001110000000000000 1001 1000000000000000 0000100010000000 0011000001010000}

test logic-function-precedence {| and + loosest, then & and * and side by side, then ^, then ! and '} -body {
    list [truth {A|B&C} {A B C}] [truth {A^B&C} {A B C}] [truth {A&B^C} {A B C}] [truth {A B+C} {A B C}] \
        [truth {!A^B} {A B}] [truth {A'B} {A B}] [truth {(A+B)'} {A B}] [truth {A''} {A}] [truth 1 {A}] [truth {A&0} {A}]
} -result {00011111 00010100 00000110 01010111 1001 0100 1000 01 11 00}

test logic-function-garbled {a name that is no pin, a stray character, an open parenthesis or a missing operand fails} -body {
    set messages {}
    foreach text {Q A%B (A A) A& ! "" {A B C}} {
        if {![catch {::pisco::logic::function_value $text {A B} {0 1}} message]} { lappend messages "$text read" }
        lappend messages $message
    }
    set messages
} -result {{expression 'Q': 'Q' is not a pin of the cell (A B)} {expression 'A%B' holds '%', which is no pin or operator} {expression '(A' has an unclosed parenthesis} {expression 'A)': ')' follows a whole expression} {expression 'A&': it ends where an operand is expected} {expression '!': it ends where an operand is expected} {expression '' is empty} {expression 'A B C': 'C' is not a pin of the cell (A B)}}

test logic-function-levels {a level that is not 0 or 1, or a missing one, fails} -body {
    list [catch {::pisco::logic::function_value A {A B} {1 Z}} one] $one [catch {::pisco::logic::function_value A {A B} {1}} two] $two
} -result {1 {expression 'A': pin B has no level 0 or 1 ('Z')} 1 {expression 'A': 1 levels for the pins A B}}

cleanupTests
