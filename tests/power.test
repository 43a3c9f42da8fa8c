source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::tests_dir cases power]
set sample [file join $::tests_dir .. doc samples pisco_sg13g2_stdcell_typ_1p20V_25C.lib]

# Cells of a Liberty file as check_power reads them
proc library_cells {path} {
    set library [::pisco::written::read_library $path]
    set cells {}
    dict for {name group} [dict get $library cells] {
        dict set cells $name [::pisco::written::cell_data $group $path 1.0 1e6]
    }
    return $cells
}

proc netlist_structure {name} {
    set path [file join $::cases $name.v]
    return [::pisco::power::structure [::pisco::power::read_netlist $path $name] [library_cells [file join $::cases two.lib]] $path]
}

proc own_sum {name duties} {
    set cells [library_cells [file join $::cases two.lib]]
    set structure [netlist_structure $name]
    return [::pisco::power::own_sum $structure $cells [::pisco::power::enumerate $structure $cells $duties]]
}

# OWN SUM

# a at 0.2 and b at 0.35. The NAND gate sees !A&!B 0.52, !A&B 0.28, A&!B 0.13 and A&B 0.07,
# which gives 5.2 + 5.6 + 5.2 + 5.6 = 21.6 pW; its output is 1 with 0.93, so the inverter
# gives 0.93 x 7 + 0.07 x 5 = 6.86 pW. Swapping the duties would give 24.6 + 6.86 pW.
test power-two-instances-by-hand {our sum of a NAND gate driving an inverter against a hand calculation} -body {
    set sum [own_sum two {0.2 0.35}]
    list [format %.9f [dict get $sum total]] [format %.9f [dict get $sum shares u1]] [format %.9f [dict get $sum shares u2]]
} -result {28.460000000 21.600000000 6.860000000}

test power-two-instances-opensta {report_power on the same netlist and duties against the hand calculation} -body {
    set folder [file join $::test_build power_two]
    file mkdir $folder
    ::pisco::power::write_pairs [file join $folder duties.txt] {a 0.2 b 0.35}
    ::pisco::power::write_pairs [file join $folder nets.txt] {n 0.93}
    format %.6f [expr {1e12 * [::pisco::power::run_sta [file join $::cases two.lib] [file join $::cases two.v] two \
        [file join $folder duties.txt] [file join $folder nets.txt] [file join $folder sta.txt]]}]
} -result 28.460000

test power-net-probabilities {the enumeration gives each net its probability of being 1} -body {
    set cells [library_cells [file join $::cases two.lib]]
    set structure [netlist_structure alias]
    set nets [dict get [::pisco::power::enumerate $structure $cells {0.2 0.35}] nets]
    lmap net {a b n y} { format %.6f [dict get $nets $net] }
} -result {0.200000 0.350000 0.930000 0.070000}

# Pins A1 and A10 of an eleven-input cell, whose names in the function share a prefix. The
# ports come in the other order, so a1 has the duty 0.15 and a10 0.2, and the output is 1
# with 0.15 x (1 - 0.2) = 0.12.
test power-many-inputs {an output of a cell with eleven inputs takes each input by its own pin} -body {
    set pins {A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10}
    set cells [dict create wide [dict create name wide inputs $pins functions {Y A1&!A10} three_state {} powers {}]]
    set netlist [dict create name wide inputs [lreverse [lmap pin $pins {string tolower $pin}]] outputs y wires {} assigns {} \
        instances [dict create u1 [dict create cell wide pins [concat [join [lmap pin $pins {list $pin [string tolower $pin]}]] Y y]]]]
    set structure [::pisco::power::structure $netlist $cells wide.v]
    set duties {0.2 0.35 0.65 0.8 0.1 0.9 0.3 0.7 0.45 0.15 0.55}
    format %.6f [dict get [::pisco::power::enumerate $structure $cells $duties] nets y]
} -result 0.120000

test power-duties-count {a duty list that does not match the primary inputs fails} -body {
    set cells [library_cells [file join $::cases two.lib]]
    ::pisco::power::enumerate [netlist_structure two] $cells {0.2}
} -returnCodes error -result {1 duties for 2 primary inputs}

test power-state-one-group {a vector that no leakage_power group or two groups match fails} -body {
    set cells [library_cells [file join $::cases two.lib]]
    set data [dict get $cells sg13g2_nand2_1]
    set powers [dict get $data powers]
    lset powers 3 [dict replace [lindex $powers 3] when A]
    dict set data powers $powers
    list [catch {::pisco::power::state_powers $data} message] $message
} -result {1 {cell sg13g2_nand2_1: 2 leakage_power groups hold for A&!B, not one}}

# STRUCTURE

test power-reconvergent {an input that reaches one cell by two paths fails} -body {
    netlist_structure reconverge
} -returnCodes error -match glob -result {*pins A and B of instance u2 both depend on input a, so their levels are not independent}

test power-fanout-apart {an input that feeds two cells whose outputs never meet is taken} -body {
    dict get [netlist_structure fanout] order
} -result {u1 u2}

# 0.8 x 5 + 0.2 x 7 = 5.4 pW for u1 and 0.65 x 5 + 0.35 x 7 = 5.7 pW for u2
test power-open-output {an instance whose output is left open still counts its state} -body {
    format %.6f [dict get [own_sum open_output {0.2 0.35}] total]
} -result 11.100000

test power-three-state-load {a three-state output that drives a cell input fails} -body {
    netlist_structure tristate_load
} -returnCodes error -match glob -result {*net z at u2 A comes from the three-state output u1 Z, which has no level when disabled}

test power-loop {cells in a ring fail} -body {
    netlist_structure loop
} -returnCodes error -match glob -result {*instances u1, u2 wait on each other in a loop}

test power-undriven {a net that nothing drives fails} -body {
    netlist_structure undriven
} -returnCodes error -match glob -result {*net n at u1 A has no driver}

test power-two-drivers {a net with two drivers fails} -body {
    netlist_structure two_drivers
} -returnCodes error -match glob -result {*net y has two drivers, u1 Y and u2 Y}

test power-unconnected {an input pin left open fails} -body {
    netlist_structure unconnected
} -returnCodes error -match glob -result {*input B of instance u1 (sg13g2_nand2_1) is not connected}

test power-unknown-pin {a pin that the cell does not have fails} -body {
    netlist_structure unknown_pin
} -returnCodes error -match glob -result {*instance u1 connects pin C, which sg13g2_inv_1 does not have}

test power-missing-cell {a netlist cell that the library lacks fails} -body {
    netlist_structure missing_cell
} -returnCodes error -match glob -result {*instance u1 is a sg13g2_nor2_1, which the library lacks}

# NETLIST READER

test power-netlist-garbled {a bus port is refused, naming the statement and what check_power takes} -body {
    ::pisco::power::read_netlist [file join $cases garbled.v] garbled
} -returnCodes error -match glob -result {*garbled.v: 'input \[1:0\] a' is a bus, and check_power takes a combinational design with scalar ports and at most 20 primary inputs}

test power-netlist-unreadable {a statement that the reader does not know fails, naming it} -body {
    ::pisco::power::read_netlist [file join $cases unreadable.v] unreadable
} -returnCodes error -match glob -result {*unreadable.v: cannot read 'input a b'}

test power-netlist-no-end {a module without endmodule fails} -body {
    ::pisco::power::read_netlist [file join $cases no_end.v] no_end
} -returnCodes error -match glob -result {*module no_end has no endmodule}

test power-netlist-top {a module other than the named top fails} -body {
    ::pisco::power::read_netlist [file join $cases two.v] leakage_mix
} -returnCodes error -match glob -result {*two.v holds module 'two', not leakage_mix}

test power-netlist-missing {a missing netlist fails} -body {
    ::pisco::power::read_netlist [file join $cases nosuch.v] nosuch
} -returnCodes error -match glob -result {netlist * cannot be read}

# PRIMARY INPUTS

test power-inputs-limit {twenty primary inputs take the whole duty list, and a twenty-first fails with the rule} -body {
    set twenty {}
    for {set index 0} {$index < 20} {incr index} { lappend twenty in$index }
    set duties [::pisco::power::port_duties $twenty wide.v]
    list [llength $duties] [lindex $duties end] [catch {::pisco::power::port_duties [concat $twenty extra] wide.v} message] $message
} -result {20 0.88 1 {wide.v has 21 primary inputs, and check_power takes a combinational design with scalar ports and at most 20 primary inputs}}

# REPORT AND VERDICT

set report_lines {
    "Group                    Internal    Switching      Leakage        Total"
    "                            Power        Power        Power        Power (Watts)"
    "------------------------------------------------------------------------"
    "Combinational        0.000000e+00 0.000000e+00 1.306514e-09 1.306514e-09 100.0%"
    "------------------------------------------------------------------------"
    "Total                0.000000e+00 0.000000e+00 1.306514e-09 1.306514e-09 100.0%"
}

test power-report-leakage {the leakage column of the Total row} -body {
    ::pisco::power::report_leakage [join $report_lines \n]
} -result 1.306514e-09

test power-report-no-total {a report without its Total row fails} -body {
    ::pisco::power::report_leakage [join [lrange $report_lines 0 4] \n]
} -returnCodes error -result {report_power printed 0 Total rows, not one}

test power-report-no-header {a report without its column header fails} -body {
    ::pisco::power::report_leakage [join [lrange $report_lines 1 end] \n]
} -returnCodes error -result {report_power printed 0 column headers with a Leakage column, not one}

test power-report-garbled {a leakage that is not a number fails} -body {
    ::pisco::power::report_leakage [join [lreplace $report_lines 5 5 "Total                0.000000e+00 0.000000e+00 1.3065l4e-09 1.306514e-09 100.0%"] \n]
} -returnCodes error -result {report_power's leakage '1.3065l4e-09' is not a power}

test power-report-short-row {a Total row with a column missing fails} -body {
    ::pisco::power::report_leakage [join [lreplace $report_lines 5 5 "Total                0.000000e+00 1.306514e-09 1.306514e-09 100.0%"] \n]
} -returnCodes error -match glob -result {report_power's Total row * is not four powers and a share}

test power-verdict-limit {an error just past the limit fails in both directions, and just inside passes} -body {
    lmap reported {101.0001 98.9999 100.9999 99.0001} {
        dict get [::pisco::power::verdict $reported 100.0 1] pass
    }
} -result {0 0 1 1}

test power-verdict-sign {the error is report_power less our sum, in percent of our sum} -body {
    format %.6f [dict get [::pisco::power::verdict 99.0 100.0 1] error_pct]
} -result -1.000000

test power-verdict-garbled {a missing or negative figure cannot be compared} -body {
    list [catch {::pisco::power::verdict "" 100.0 1} one] $one [catch {::pisco::power::verdict 100.0 -1 1} two] $two
} -result {1 {cannot compare leakage '' with '100.0'} 1 {cannot compare leakage '100.0' with '-1'}}

# LEFT OUT

test power-left-out {a library without a cell that ABC or the design needs leaves the corner out, naming the cell} -setup {
    test_kit
    define_corner typ_1p20V_25C -process tt -vdd 1.20 -temp 25
    set text [read_text $sample]
    set folder [file join $::test_build power_left_out]
    file mkdir $folder
} -body {
    set reasons {}
    foreach cell {sg13g2_nand2_1 sg13g2_inv_1 sg13g2_buf_8 sg13g2_mux4_1 sg13g2_ebufn_2} {
        set path [file join $folder pisco_sg13g2_stdcell_typ_1p20V_25C.lib]
        ::pisco::ngspice::write_atomic $path [without_cell $text $cell]
        set result [check_power -lib $path -corner typ_1p20V_25C -design [file join $::tests_dir cases leakage_mix.v] -dir $folder]
        lappend reasons [dict get $result left_out]
    }
    set reasons
} -match glob -result {{the library lacks sg13g2_nand2_1, which the mapping of *leakage_mix.v needs} {the library lacks sg13g2_inv_1, *} {the library lacks sg13g2_buf_8, *} {the library lacks sg13g2_mux4_1, *} {the library lacks sg13g2_ebufn_2, *}}

# Check of a design on the committed sample, with its report
proc design_check {design folder} {
    set report [file join $folder report.txt]
    set result [check_power -lib $::sample -corner typ_1p20V_25C -design $design -dir $folder -report $report]
    return [list $result [string trim [read_text $report]]]
}

test power-kit-cell-left-out {a kit cell that the library lacks gives the reason and the report line without a word on the CDL} -setup {
    test_kit
    define_corner typ_1p20V_25C -process tt -vdd 1.20 -temp 25
    set folder [file join $::test_build power_kit_cell]
    file mkdir $folder
    set path [file join $folder pisco_sg13g2_stdcell_typ_1p20V_25C.lib]
    ::pisco::ngspice::write_atomic $path [without_cell [read_text $sample] sg13g2_mux4_1]
} -body {
    set design [file join $::tests_dir cases leakage_mix.v]
    set report [file join $folder report.txt]
    set result [check_power -lib $path -corner typ_1p20V_25C -design $design -dir $folder -report $report]
    set reason "the library lacks sg13g2_mux4_1, which the mapping of $design needs"
    list [string equal [dict get $result left_out] $reason] \
        [string equal [string trim [read_text $report]] "POWER LEFT OUT typ_1p20V_25C: $reason"]
} -result {1 1}

test power-unknown-cell {a cell that the kit's CDL does not hold is an error before Yosys runs, naming the cell and the CDL} -setup {
    test_kit
    define_corner typ_1p20V_25C -process tt -vdd 1.20 -temp 25
    set folder [file join $::test_build power_unknown_cell]
    file delete -force $folder
} -body {
    set design [file join $cases unknown_cell.v]
    list [catch {design_check $design $folder} message] \
        [string equal $message "$design instantiates sg13g2_nosuch_1, which the kit's CDL [dict get [::pisco::kit] cdl] does not hold"] \
        [glob -nocomplain -tails -directory $folder *]
} -result {1 1 {}}

test power-unknown-and-kit-cell {a cell outside the kit is the error also where the library lacks a kit cell, whichever comes first} -setup {
    test_kit
    define_corner typ_1p20V_25C -process tt -vdd 1.20 -temp 25
    set folder [file join $::test_build power_unknown_mix]
    file mkdir $folder
    set path [file join $folder pisco_sg13g2_stdcell_typ_1p20V_25C.lib]
} -body {
    set design [file join $cases unknown_cell.v]
    lmap cell {sg13g2_inv_1 sg13g2_xnor2_1} {
        ::pisco::ngspice::write_atomic $path [without_cell [read_text $sample] $cell]
        catch {check_power -lib $path -corner typ_1p20V_25C -design $design -dir $folder} message
        string map [list $design DESIGN [dict get [::pisco::kit] cdl] CDL] $message
    }
} -result {{DESIGN instantiates sg13g2_nosuch_1, which the kit's CDL CDL does not hold} {DESIGN instantiates sg13g2_nosuch_1, which the kit's CDL CDL does not hold}}

test power-unknown-cell-no-kit {without a kit the CDL cannot be read, so a cell that the library lacks fails} -setup {
    ::pisco::reset
    define_grid -vdd {0.9 1.8 0.05} -temp {-55 150 5}
    define_corner typ_1p20V_25C -process tt -vdd 1.20 -temp 25
} -body {
    design_check [file join $cases unknown_cell.v] [file join $::test_build power_no_kit]
} -returnCodes error -result {no kit defined (call define_kit first)}

foreach {name design statement} {
    power-flip-flop flip_flop {'reg q' is a register}
    power-constant-output constant {'assign z = 1'h0' ties z to a constant}
    power-bus-port bus {'input [1:0] a' is a bus}
} {
    test $name "the mapped $design design is refused, naming the statement and what check_power takes" -setup {
        test_kit
        define_corner typ_1p20V_25C -process tt -vdd 1.20 -temp 25
        set folder [file join $::test_build $name]
        file delete -force $folder
    } -body {
        list [catch {design_check [file join $::cases $design.v] $folder} message] [string map [list $folder FOLDER] $message] \
            [lsort [glob -nocomplain -tails -directory $folder *]]
    } -result [list 1 "FOLDER/typ_1p20V_25C.v: $statement, and check_power takes a combinational design with scalar ports and at most 20 primary inputs" \
        {typ_1p20V_25C.v typ_1p20V_25C.yosys.txt typ_1p20V_25C.ys}]
}

test power-earlier-run-cleared {a refused design leaves neither the report nor any file of that corner from an earlier run} -setup {
    test_kit
    define_corner typ_1p20V_25C -process tt -vdd 1.20 -temp 25
    set folder [file join $::test_build power_earlier]
    file delete -force $folder
} -body {
    set files {}
    foreach design {unknown_cell flip_flop} {
        design_check [file join $::tests_dir cases leakage_mix.v] $folder
        catch {design_check [file join $cases $design.v] $folder}
        lappend files [lsort [glob -nocomplain -tails -directory $folder *]]
    }
    set files
} -result {duties.txt {duties.txt typ_1p20V_25C.v typ_1p20V_25C.yosys.txt typ_1p20V_25C.ys}}

test power-sample-corner {the committed typical sample passes with the design mapped, every cell placed once} -setup {
    test_kit
    define_corner typ_1p20V_25C -process tt -vdd 1.20 -temp 25
    set folder [file join $::test_build power_sample]
} -body {
    set result [check_power -lib $sample -corner typ_1p20V_25C -design [file join $::tests_dir cases leakage_mix.v] -dir $folder]
    set netlist [::pisco::power::read_netlist [file join $folder typ_1p20V_25C.v] leakage_mix]
    set cells [lsort [lmap {instance entry} [dict get $netlist instances] {dict get $entry cell}]]
    list [dict get $result failures] [dict get $result cells] $cells [expr {abs([dict get $result error_pct]) < 0.01}]
} -result {0 7 {sg13g2_a221oi_1 sg13g2_ebufn_2 sg13g2_inv_1 sg13g2_mux4_1 sg13g2_nand2_1 sg13g2_nor4_2 sg13g2_xnor2_1} 1}

cleanupTests
