# Writes nand2_1_tt.out, the output of the capacitance deck of sg13g2_nand2_1 at tt, 1.20 V, 25 C
source [file join [file dirname [file normalize [info script]]] .. .. common.tcl]
test_kit
set job [::pisco::capacitance::job sg13g2_nand2_1 {A B} {process tt vdd 1.20 temp 25} \
    [::pisco::capacitance::windows {A B}]]
set folder [file join $::test_build capacitance_case]
::pisco::ngspice::prepare_folder $folder
::pisco::ngspice::write_atomic [file join $folder deck.sp] [dict get $job text]
set out [exec env -C $folder PDK=ihp-sg13g2 ngspice -b deck.sp 2>@1]
::pisco::ngspice::write_atomic [file join [file dirname [file normalize [info script]]] nand2_1_tt.out] $out\n
