# Writes inv_1_two_points.out, the output of one IDDQ reference run of sg13g2_inv_1 at two points
source [file join [file dirname [file normalize [info script]]] .. .. common.tcl]
test_kit
set key [::pisco::ngspice::model_key {cornerMOSlv.lib sg13g2_stdcell.spice}]
set text [::pisco::iddq::deck sg13g2_inv_1 {Y A VDD VSS} {A} {{0} {1}} tt {{1.2 25} {1.13 -37}} $key]
set folder [file join $::test_build iddq_case]
::pisco::ngspice::prepare_folder $folder
set channel [open [file join $folder deck.sp] w]
puts -nonewline $channel $text
close $channel
set out [exec env -C $folder PDK=ihp-sg13g2 ngspice -b deck.sp 2>@1]
set channel [open [file join [file dirname [file normalize [info script]]] inv_1_two_points.out] w]
puts $channel $out
close $channel
