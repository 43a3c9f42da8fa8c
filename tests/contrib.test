source [file join [file dirname [file normalize [info script]]] common.tcl]
package require tdom

set cases [file join $::tests_dir cases contrib]
set kit_cells {sg13g2_a221oi_1 sg13g2_mux4_1 sg13g2_xnor2_1 sg13g2_nor4_2 sg13g2_ebufn_2 sg13g2_buf_8 sg13g2_inv_1 sg13g2_nand2_1}

proc kit_flat {cell} {
    return [::pisco::netlist::flatten [::pisco::cdl] $cell]
}

proc solve_state {flat cell vector} {
    return [::pisco::logic::solve $flat [::pisco::logic::pins $flat $cell] $vector $cell]
}

# Level with weak ones marked (w0, w1)
proc marked_level {solution net} {
    set level [dict get $solution levels $net]
    if {[dict exists $solution weak $net]} { return w$level }
    return $level
}

proc find_contributor {contributors devices} {
    foreach contributor $contributors {
        if {[lsort [dict get $contributor devices]] eq [lsort $devices]} { return $contributor }
    }
    error "no contributor holds exactly $devices"
}

proc characterise_nor4 {} {
    test_kit
    define_cell sg13g2_nor4_2
    define_corner typ_1p20V_25C -process tt -vdd 1.2 -temp 25
    char_leakage -process tt
    return [::pisco::evaluate::cell [::pisco::cell_model sg13g2_nor4_2] tt 1.2 25]
}

proc state_result {results vector} {
    foreach result $results {
        if {[dict get $result vector] eq $vector} { return $result }
    }
    error "no result for state $vector"
}

test_kit

# PARTITION

test contrib-partition-every-state "every leaking device is in exactly one contributor, no quiet one is" -body {
    set states 0
    set wrong {}
    foreach cell $kit_cells {
        set flat [kit_flat $cell]
        set analysis [::pisco::logic::analyse $flat $cell]
        foreach solution [dict get $analysis states] {
            incr states
            set seen {}
            foreach contributor [::pisco::contrib::partition $cell $flat $solution] {
                foreach name [dict get $contributor devices] { dict incr seen $name }
            }
            foreach device [dict get $flat devices] {
                set name [dict get $device name]
                set levels [lsort -unique [lmap terminal {d g s b} {marked_level $solution [dict get $device $terminal]}]]
                set quiet [expr {[llength $levels] == 1 && $levels in {0 1}}]
                set count [expr {[dict exists $seen $name] ? [dict get $seen $name] : 0}]
                if {$count != ($quiet ? 0 : 1)} {
                    lappend wrong "$cell [join [dict get $solution vector] {}] $name at $levels in $count contributors"
                }
            }
        }
    }
    list $states $wrong
} -result {128 {}}

# The PMOS of the S1 transmission gate conducts a 0 from low to Xb with its well at VDD, so
# only its junctions leak.
test contrib-transmission-gate-pmos "conducting PMOS of a transmission gate at 0 is covered" -body {
    set flat [kit_flat sg13g2_mux4_1]
    set solution [solve_state $flat sg13g2_mux4_1 {1 0 0 0 0 0}]
    set pairs {}
    foreach device [dict get $flat devices] {
        if {[dict get $device type] ne "nmos"} continue
        dict set pairs [lsort [list [dict get $device d] [dict get $device s]]] 1
    }
    set found {}
    foreach device [dict get $flat devices] {
        if {[dict get $device type] ne "pmos"} continue
        if {![dict exists $pairs [lsort [list [dict get $device d] [dict get $device s]]]]} continue
        set levels [lmap terminal {d g s} {marked_level $solution [dict get $device $terminal]}]
        if {$levels eq {0 0 0} && [dict get $device b] eq "VDD"} { lappend found [dict get $device name] }
    }
    set types {}
    foreach contributor [::pisco::contrib::partition sg13g2_mux4_1 $flat $solution] {
        foreach name $found {
            if {$name in [dict get $contributor devices]} { lappend types [dict get $contributor lk_type] }
        }
    }
    list [llength $found] $types
} -match regexp -result {^1 (junction|channel)$}

# STACKS

test contrib-stack-all-off "NOR4 with every input at 1 has one PMOS chain of four off devices" -body {
    set flat [kit_flat sg13g2_nor4_2]
    set solution [solve_state $flat sg13g2_nor4_2 {1 1 1 1}]
    set chains {}
    foreach contributor [::pisco::contrib::partition sg13g2_nor4_2 $flat $solution] {
        if {[dict get $contributor lk_type] eq "channel"} {
            lappend chains [list [lsort [dict get $contributor devices]] [dict get $contributor depth] [dict get $contributor position]]
        }
    }
    set chains
} -result {{{MP0 MP1 MP2 MP3} 4 {off off off off}}}

test contrib-stack-one-off "NOR4 with A=1 has one off device at the VDD end of the chain" -body {
    set flat [kit_flat sg13g2_nor4_2]
    set solution [solve_state $flat sg13g2_nor4_2 {1 0 0 0}]
    set chains {}
    foreach contributor [::pisco::contrib::partition sg13g2_nor4_2 $flat $solution] {
        if {[dict get $contributor lk_type] eq "channel"} {
            lappend chains [list [lsort [dict get $contributor devices]] [dict get $contributor depth] [dict get $contributor position]]
        }
    }
    set chains
} -result {{{MP0 MP1 MP2 MP3} 1 {off on on on}}}

# MERGING

# MP0, MP3 and MP8 are the PMOS devices gated by S0, each with both diffusions at 1 from VDD
test contrib-merge-count "identical contributors with one booking merge with a count" -body {
    set flat [kit_flat sg13g2_mux4_1]
    set solution [solve_state $flat sg13g2_mux4_1 {0 0 0 0 0 0}]
    set single [::pisco::contrib::partition sg13g2_mux4_1 $flat $solution]
    set merged [::pisco::contrib::merge $single]
    set total 0
    foreach contributor $merged { incr total [dict get $contributor count] }
    set contributor [find_contributor $merged {MP0 MP3 MP8}]
    list [dict get $contributor count] [dict get $contributor lk_type] [expr {$total == [llength $single]}]
} -result {3 gate_on 1}

test contrib-merge-keeps-bookings-apart "contributors that differ only in the gate pin stay apart" -body {
    set flat [kit_flat sg13g2_nor4_2]
    set solution [solve_state $flat sg13g2_nor4_2 {1 1 1 1}]
    set merged [::pisco::contrib::merge [::pisco::contrib::partition sg13g2_nor4_2 $flat $solution]]
    set result {}
    foreach name {MN0 MN1 MN2 MN3} {
        set contributor [find_contributor $merged $name]
        lappend result $name [dict get $contributor count] [dict get $contributor terminals gate1]
    }
    set result
} -result {MN0 1 {A 1} MN1 1 {B 1} MN2 1 {C 1} MN3 1 {D 1}}

# CANONICAL DECKS

# MN0 of sg13g2_inv_1 at A=0 and MN0 of sg13g2_nand2_1 at A=0, B=1 are both one off NMOS
# (W 0.74 um) between Y at 1 and a 0 driven from VSS
proc shared_off_nmos {} {
    set result {}
    foreach {cell vector} {sg13g2_inv_1 {0} sg13g2_nand2_1 {0 1}} {
        foreach state [dict get [::pisco::cell_model $cell] states] {
            if {[dict get $state vector] eq $vector} {
                lappend result $cell [find_contributor [dict get $state contributors] MN0]
            }
        }
    }
    return $result
}

test contrib-canonical-deck "one off NMOS in two cells gives one deck text" -body {
    test_kit
    define_cell sg13g2_inv_1
    define_cell sg13g2_nand2_1
    set key [::pisco::ngspice::model_key [list cornerMOSlv.lib]]
    set texts [lmap {cell contributor} [shared_off_nmos] {::pisco::tables::deck $contributor tt [::pisco::grid] $key}]
    list [llength $texts] [expr {[lindex $texts 0] eq [lindex $texts 1]}] \
        [regexp {sg13g2|nand|inv|MN0} [lindex $texts 0]]
} -result {2 1 0}

test contrib-canonical-one-table "the shared deck is characterised once" -body {
    test_kit
    define_cell sg13g2_inv_1
    define_cell sg13g2_nand2_1
    set runs [char_leakage -process tt]
    set hashes {}
    dict for {name model} $::pisco::cells {
        foreach state [dict get $model states] {
            foreach contributor [dict get $state contributors] {
                dict set hashes [dict get $contributor decks tt] 1
            }
        }
    }
    set shared [lmap {cell contributor} [shared_off_nmos] {dict get $contributor decks tt}]
    list [expr {$runs == [dict size $hashes]}] [llength [lsort -unique $shared]] \
        [file exists [::pisco::ngspice::cache_path [lindex $shared 0]]]
} -result {1 1 1}

test contrib-canonical-device-order "decks do not depend on the order of devices in the netlist" -body {
    set key [::pisco::ngspice::model_key [list cornerMOSlv.lib]]
    set wrong {}
    foreach cell $kit_cells {
        set flat [kit_flat $cell]
        set reversed $flat
        dict set reversed devices [lreverse [dict get $flat devices]]
        set decks {}
        foreach netlist [list $flat $reversed] {
            foreach solution [dict get [::pisco::logic::analyse $netlist $cell] states] {
                set state {}
                foreach contributor [::pisco::contrib::merge [::pisco::contrib::partition $cell $netlist $solution]] {
                    lappend state [list [dict get $contributor count] [::pisco::tables::deck $contributor tt [::pisco::grid] $key]]
                }
                dict lappend decks [join [dict get $solution vector] {}] [lsort $state]
            }
        }
        dict for {vector pair} $decks {
            if {[lindex $pair 0] ne [lindex $pair 1]} { lappend wrong "$cell $vector" }
        }
    }
    set wrong
} -result {}

# KIRCHHOFF

test contrib-kirchhoff-nor4 "VDD and input currents add up to VSS in every state" -body {
    set results [characterise_nor4]
    set wrong {}
    foreach result $results {
        set currents [dict get $result currents]
        set delivered [dict get $currents VDD]
        foreach pin {A B C D} { set delivered [expr {$delivered + [dict get $currents $pin]}] }
        set out [dict get $currents VSS]
        if {![close_enough $delivered $out 1e-6]} {
            lappend wrong [format "%s: %.6f pA in, %.6f pA out (%.1e)" [join [dict get $result vector] {}] \
                $delivered $out [expr {($delivered - $out) / $out}]]
        }
    }
    list [llength $results] $wrong
} -result {16 {}}

# HAND CHECKS AT 1.20 V, 25 C, MOS_TT

# NOR4 at A=1, B=C=D=0, derived from the netlist. MP0 is off and MP1 to MP3 conduct the 0 of Y
# back to net3, so the four PMOS form one network from VDD to Y. MN0 is on with its gate at 1.
# MN1 to MN3 have every terminal at 0 and leak nothing. Y is fed from VSS through MN0.
set stack_booking {vtop VDD vwell VDD vgate_a A vgate_b B vgate_c C vgate_d D vbottom VSS}
set mn0_booking {vdrain VSS vgate A vsource VSS vbulk VSS}

test contrib-hand-pin-currents "per-pin currents of NOR4 at A=1 match hand-booked contributor runs" -body {
    set evaluated [dict get [state_result [characterise_nor4] {1 0 0 0}] currents]
    set stack [book [run_deck nor4_a_stack.sp] $stack_booking]
    set mn0 [book [run_deck nor4_a_mn0.sp] $mn0_booking]
    set wrong {}
    foreach pin {VDD VSS A B C D} {
        set expected 0.0
        foreach part [list $stack $mn0] {
            if {[dict exists $part $pin]} { set expected [expr {$expected + [dict get $part $pin] * 1e12}] }
        }
        if {![close_enough [dict get $evaluated $pin] $expected 0.005]} {
            lappend wrong "$pin: evaluated [dict get $evaluated $pin] pA, hand [format %.6g $expected] pA"
        }
    }
    set wrong
} -result {}

test contrib-hand-whole-cell "per-pin currents of NOR4 at A=1 match one run of the whole cell" -body {
    set evaluated [state_result [characterise_nor4] {1 0 0 0}]
    set cell [book [run_deck nor4_a_cell.sp] {vvdd VDD vvss VSS va A vb B vc C vd D}]
    set wrong {}
    foreach pin {VDD VSS A B C D} {
        set expected [expr {[dict get $cell $pin] * 1e12}]
        if {![close_enough [dict get $evaluated currents $pin] $expected 0.01]} {
            lappend wrong "$pin: evaluated [dict get $evaluated currents $pin] pA, cell [format %.6g $expected] pA"
        }
    }
    set power [expr {1.2 * ([dict get $cell VDD] + [dict get $cell A]) * 1e12}]
    if {![close_enough [dict get $evaluated power] $power 0.01]} {
        lappend wrong "power: evaluated [dict get $evaluated power] pW, cell [format %.6g $power] pW"
    }
    set wrong
} -result {}

# MN0 of NOR4 at A=B=C=D=0 is one off NMOS (W 1.48 um, ng 2) from Y at 1 to VSS
test contrib-hand-table-value "table of one off NMOS matches a direct run at a grid point" -body {
    characterise_nor4
    set grid [::pisco::grid]
    set state [lindex [dict get [::pisco::cell_model sg13g2_nor4_2] states] 0]
    set contributor [find_contributor [dict get $state contributors] MN0]
    ::pisco::tables::forget
    set table [::pisco::tables::load [dict get $contributor decks tt] $grid [::pisco::tables::terminal_names $contributor]]
    set t [lsearch -exact [dict get $grid temp] 25]
    set v [lsearch -exact [dict get $grid vdd] 1.2]
    set direct [run_deck off_nmos.sp]
    set wrong {}
    foreach {terminal source} {top1 vdrain gate1 vgate bottom1 vsource bulk0 vbulk} {
        set value [lindex [dict get $table $terminal] $t $v]
        if {![close_enough $value [dict get $direct $source] 0.001]} {
            lappend wrong "$terminal: table $value A, direct [dict get $direct $source] A"
        }
    }
    list $t $v [dict get $contributor lk_type] $wrong
} -result {13 5 channel {}}

# CONTRIBUTOR MODEL ROUND TRIP

set model_dir [file join $::test_build contrib_model]

test contrib-round-trip-decks "each contributor has one deck at tt and one at ss" -body {
    test_kit
    define_cell sg13g2_inv_1
    char_leakage -process {tt ss}
    file delete -force $model_dir
    write_contributors -dir $model_dir
    set document [dom parse [read_text [file join $model_dir sg13g2_inv_1.xml]]]
    set items [$document selectNodes //tx_leakage]
    set wrong {}
    foreach item $items {
        set decks {}
        foreach deck [$item selectNodes deck] {
            dict lappend decks [$deck getAttribute process] [$deck text]
        }
        if {[lsort [dict keys $decks]] ne {ss tt} || [llength [dict get $decks tt]] != 1 || [llength [dict get $decks ss]] != 1} {
            lappend wrong "decks $decks"
        } elseif {[dict get $decks tt] eq [dict get $decks ss]} {
            lappend wrong "one hash at tt and ss"
        }
    }
    $document delete
    list [expr {[llength $items] > 0}] $wrong
} -result {1 {}}

test contrib-round-trip-child "a fresh process evaluates from the XML and the cache alone" -body {
    test_kit
    define_cell sg13g2_inv_1
    char_leakage -process {tt ss}
    file delete -force $model_dir
    write_contributors -dir $model_dir
    set model [::pisco::cell_model sg13g2_inv_1]
    set ss [::pisco::evaluate::cell $model ss 1.2 25]
    set tt [::pisco::evaluate::cell $model tt 1.2 25]

    set script [string map [list @LIB@ [list [file join $::tests_dir .. lib]] @BUILD@ [list $::test_build] \
        @XML@ [list [file join $model_dir sg13g2_inv_1.xml]]] {
        lappend auto_path @LIB@
        package require pisco
        define_kit ihp-sg13g2 -build @BUILD@
        set model [::pisco::contrib::read_model @XML@]
        puts [list ss [::pisco::evaluate::cell $model ss 1.2 25]]
        puts [list ff [catch {::pisco::evaluate::cell $model ff 1.2 25} message] $message]
        puts [list netlist [info exists ::pisco::cdl_cells]]
    }]
    set output [exec [info nameofexecutable] << $script]
    set child {}
    foreach line [split $output \n] { dict set child [lindex $line 0] [lrange $line 1 end] }

    set wrong {}
    set child_ss [lindex [dict get $child ss] 0]
    if {[llength $child_ss] != [llength $ss]} { lappend wrong "[llength $child_ss] states from the child" }
    foreach mine $ss theirs $child_ss tt_result $tt {
        foreach pin {VDD VSS A} {
            set value [dict get $mine currents $pin]
            if {$value != [dict get $theirs currents $pin]} {
                lappend wrong "[dict get $mine when] $pin: $value here, [dict get $theirs currents $pin] in the child"
            }
            if {$value == [dict get $tt_result currents $pin]} {
                lappend wrong "[dict get $mine when] $pin: ss equals tt at $value"
            }
        }
        if {[dict get $mine power] != [dict get $theirs power]} {
            lappend wrong "[dict get $mine when] power: [dict get $mine power] here, [dict get $theirs power] in the child"
        }
    }
    lassign [dict get $child ff] code message
    list $wrong $code [string match *ff* $message] [dict get $child netlist]
} -result {{} 1 1 0}

# BAD INPUT

test contrib-define-cell-unknown "an unknown cell is refused by name" -body {
    test_kit
    define_cell sg13g2_nosuch_1
} -returnCodes error -match glob -result {*sg13g2_nosuch_1*}

test contrib-define-kit-unknown "an unknown kit is refused" -body {
    define_kit nokit -build $::test_build
} -returnCodes error -match glob -result {*nokit*}

test contrib-char-leakage-no-cell "characterisation with no cell fails" -body {
    test_kit
    char_leakage -process tt
} -returnCodes error -result {char_leakage: no cell defined}

test contrib-evaluate-range "evaluation outside 0.9 to 1.8 V or -55 to 150 C fails" -body {
    characterise_nor4
    set model [::pisco::cell_model sg13g2_nor4_2]
    set result {}
    foreach {vdd temp} {0.85 25 1.85 25 1.2 -60 1.2 155} {
        lappend result [catch {::pisco::evaluate::cell $model tt $vdd $temp} message] $message
    }
    foreach {vdd temp} {0.9 -55 1.8 150} {
        lappend result [catch {::pisco::evaluate::cell $model tt $vdd $temp}]
    }
    set result
} -result {1 {cell sg13g2_nor4_2: VDD 0.85 V is outside 0.9 to 1.8 V} 1 {cell sg13g2_nor4_2: VDD 1.85 V is outside 0.9 to 1.8 V} 1 {cell sg13g2_nor4_2: temperature -60 C is outside -55 to 150 C} 1 {cell sg13g2_nor4_2: temperature 155 C is outside -55 to 150 C} 0 0}

test contrib-evaluate-just-past-range "a point just past each end of the range fails, the ends themselves pass" -body {
    set model [::pisco::cell_model sg13g2_nor4_2]
    set result {}
    foreach {vdd temp} {0.8999 25 1.8001 25 1.2 -55.001 1.2 150.001} {
        lappend result [catch {::pisco::evaluate::cell $model tt $vdd $temp}]
    }
    foreach {vdd temp} {0.9 25 1.8 25 1.2 -55 1.2 150} {
        lappend result [catch {::pisco::evaluate::cell $model tt $vdd $temp}]
    }
    set result
} -result {1 1 1 1 0 0 0 0}

cleanupTests
