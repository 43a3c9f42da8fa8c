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

# Level of a net at DC. A floating net settles at the one level of every terminal that its
# floating region touches (channels through other floating nets, gates and bulks), and stays
# Z when they differ.
proc settled_level {flat solution net} {
    if {[dict get $solution levels $net] ne "Z"} { return [marked_level $solution $net] }
    set region [list $net]
    set touched {}
    for {set index 0} {$index < [llength $region]} {incr index} {
        set here [lindex $region $index]
        foreach device [dict get $flat devices] {
            if {$here ni [list [dict get $device d] [dict get $device s]]} continue
            foreach terminal {d g s b} {
                set other [dict get $device $terminal]
                if {[dict get $solution levels $other] eq "Z"} {
                    if {$terminal in {d s} && $other ni $region} { lappend region $other }
                } else {
                    dict set touched [marked_level $solution $other] 1
                }
            }
        }
    }
    if {[dict size $touched] == 1} { return [dict keys $touched] }
    return Z
}

test contrib-partition-every-state "every leaking device is in exactly one contributor, no quiet one is, at both bus levels" -body {
    set states 0
    set buses 0
    set quiet_in_networks 0
    set wrong {}
    foreach cell $kit_cells {
        set flat [kit_flat $cell]
        set analysis [::pisco::logic::analyse $flat $cell]
        foreach solution [::pisco::logic::leakage_states $flat $analysis $cell] {
            incr states
            if {[dict get $solution bus] ne ""} { incr buses }
            set seen {}
            foreach contributor [::pisco::contrib::partition $cell $flat $solution] {
                foreach name [dict get $contributor devices] { dict incr seen $name }
            }
            foreach device [dict get $flat devices] {
                set name [dict get $device name]
                set levels [lsort -unique [lmap terminal {d g s b} {settled_level $flat $solution [dict get $device $terminal]}]]
                set quiet [expr {[llength $levels] == 1 && $levels in {0 1}}]
                if {$quiet && "Z" in [lmap terminal {d s} {dict get $solution levels [dict get $device $terminal]}]} {
                    incr quiet_in_networks
                }
                set count [expr {[dict exists $seen $name] ? [dict get $seen $name] : 0}]
                if {$count != ($quiet ? 0 : 1)} {
                    lappend wrong "$cell [join [dict get $solution vector] {}] bus '[dict get $solution bus]' $name at $levels in $count contributors"
                }
            }
        }
    }
    list $states $buses [expr {$quiet_in_networks > 0}] $wrong
} -result {130 4 1 {}}

# A1=A2=0 and C1=1 hold Y at 0, so the NMOS pair of A1 and A2 sits at 0 around its floating
# middle node, and it draws nothing.
test contrib-quiet-network-a221oi "the A1-A2 NMOS pair of sg13g2_a221oi_1 at A1=A2=0, C1=1 is in no contributor" -body {
    set flat [kit_flat sg13g2_a221oi_1]
    set contributors [::pisco::contrib::partition sg13g2_a221oi_1 $flat [solve_state $flat sg13g2_a221oi_1 {0 0 1 0 1}]]
    set names [concat {*}[lmap contributor $contributors {dict get $contributor devices}]]
    list [expr {"MN0" in $names}] [expr {"MN1" in $names}] [expr {"MN2" in $names}] [expr {"MN4" in $names}]
} -result {0 0 1 1}

test contrib-quiet-network-gate-apart "a network at one level but for a gate still leaks" -body {
    set flat [kit_flat sg13g2_a221oi_1]
    set solution [solve_state $flat sg13g2_a221oi_1 {0 0 1 0 1}]
    set interior {net2 1}
    set pair [lmap device [dict get $flat devices] {expr {[dict get $device name] in {MN0 MN1} ? $device : [continue]}}]
    set quiet [::pisco::contrib::quiet_network $pair $interior $solution]
    dict set solution levels A1 1
    list $quiet [::pisco::contrib::quiet_network $pair $interior $solution]
} -result {1 0}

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
} -result {16 6 channel {}}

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

# CONTRIBUTOR MODEL INTEGRITY

set integrity_dir [file join $::test_build contrib_integrity]

proc read_bytes {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

proc write_bytes {path bytes} {
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
}

# The NOR4 model as write_contributors leaves it, written once for the whole suite
proc good_model_text {} {
    global integrity_dir good_model
    if {![info exists good_model]} {
        characterise_nor4
        file delete -force $integrity_dir
        write_contributors -dir $integrity_dir
        set good_model [read_bytes [file join $integrity_dir sg13g2_nor4_2.xml]]
    }
    return $good_model
}

proc reseal {text} {
    if {![regsub { sha256="[0-9a-f]{64}"} $text {} bare]} { error "no digest to take off" }
    return [::pisco::contrib::seal $bare]
}

# The good model with one edit, written under the given name. A resealed file carries a
# fresh digest, so that only the structural checks stand between it and the reader.
proc edited_model {name edit {sealing plain}} {
    set text [good_model_text]
    set changed [{*}$edit $text]
    if {$changed eq $text} { error "the edit $edit changed nothing" }
    if {$sealing eq "resealed"} { set changed [reseal $changed] }
    set path [file join $::integrity_dir $name.xml]
    write_bytes $path $changed
    return $path
}

proc mapped {map text} {
    return [string map $map $text]
}

proc first_replaced {pattern replacement text} {
    regsub $pattern $text $replacement text
    return $text
}

proc state_dropped {bits text} {
    set at [string first "vector=\"$bits\">" $text]
    set start [string last "\n  <state " $text $at]
    set stop [string first "\n  </state>" $text $at]
    return [string replace $text $start [expr {$stop + [string length "\n  </state>"] - 1}]]
}

proc cut_in_half {text} {
    return [string range $text 0 [expr {[string length $text] / 2}]]
}

# The reader's message with the file's path as PATH, or a note that it read the file
proc refusal {path} {
    if {![catch {::pisco::contrib::read_model $path} message]} { return "read without error" }
    return [string map [list $path PATH] $message]
}

test contrib-model-round-trip "the model read back equals the one written, grid text included" -body {
    set path [file join $integrity_dir sg13g2_nor4_2.xml]
    write_bytes $path [good_model_text]
    characterise_nor4
    set written [::pisco::cell_model sg13g2_nor4_2]
    set model [::pisco::contrib::read_model $path]
    set wrong {}
    foreach key {name inputs outputs functions three_state} {
        if {[dict get $model $key] ne [dict get $written $key]} {
            lappend wrong "$key [dict get $model $key] against [dict get $written $key]"
        }
    }
    foreach key {vdd vdd_step temp temp_step} {
        if {[dict get $model grid $key] ne [dict get $written grid $key]} {
            lappend wrong "grid $key [dict get $model grid $key] against [dict get $written grid $key]"
        }
    }
    set contributors 0
    foreach state [dict get $model states] original [dict get $written states] {
        foreach key {vector when} {
            if {[dict get $state $key] ne [dict get $original $key]} { lappend wrong "$key [dict get $state $key]" }
        }
        foreach contributor [dict get $state contributors] source [dict get $original contributors] {
            incr contributors
            foreach key {lk_type device_type width length fingers depth position count devices decks} {
                if {[dict get $contributor $key] ne [dict get $source $key]} {
                    lappend wrong "[dict get $state when] $key [dict get $contributor $key] against [dict get $source $key]"
                }
            }
            set pins [dict map {terminal entry} [dict get $source terminals] {list [lindex $entry 0]}]
            if {[dict get $contributor terminals] ne $pins} {
                lappend wrong "[dict get $state when] terminals [dict get $contributor terminals] against $pins"
            }
        }
    }
    list [llength [dict get $model states]] [expr {$contributors > 16}] $wrong
} -result {16 1 {}}

test contrib-model-digest "the digest is the SHA-256 of the file without its own attribute" -body {
    set text [good_model_text]
    regexp {<cell sha256="([0-9a-f]{64})" } $text -> digest
    regsub { sha256="[0-9a-f]{64}"} $text {} bare
    set path [file join $integrity_dir bare.xml]
    write_bytes $path $bare
    list [string first {<?xml} $text] [expr {[lindex [exec sha256sum $path] 0] eq $digest}]
} -result {0 1}

test contrib-model-state-deleted "a deleted state is refused" -body {
    list [refusal [edited_model state_deleted {state_dropped 0101}]] \
        [refusal [edited_model state_deleted_resealed {state_dropped 0101} resealed]]
} -result {{contributor model PATH: text does not match its sha256 digest (edited or cut off)} {contributor model PATH: state 0101 is missing (15 states read)}}

test contrib-model-count-edited "a count changed to 3 is refused" -body {
    refusal [edited_model count_three {first_replaced {<count>1</count>} {<count>3</count>}}]
} -result {contributor model PATH: text does not match its sha256 digest (edited or cut off)}

test contrib-model-rails-swapped "VDD and VSS swapped in every terminal are refused" -body {
    list [refusal [edited_model rails_swapped {mapped {:VDD :VSS :VSS :VDD}}]] \
        [refusal [edited_model rails_swapped_resealed {mapped {:VDD :VSS :VSS :VDD}} resealed]]
} -result {{contributor model PATH: text does not match its sha256 digest (edited or cut off)} {contributor model PATH: state 0000, tx_leakage of MN0: terminal top1 is fed by VSS, which is at the wrong level}}

test contrib-model-grid-shortened "a grid that lost a voltage is refused" -body {
    list [refusal [edited_model grid_short_end {mapped {{ 1.75 1.8"} { 1.75"}}}]] \
        [refusal [edited_model grid_short_middle {mapped {{ 1.3 1.35 1.4 } { 1.3 1.4 }}} resealed]]
} -result {{contributor model PATH: text does not match its sha256 digest (edited or cut off)} {contributor model PATH: grid vdd value 1.4 at position 9 is not 0.9 + 9 x 0.05}}

test contrib-model-grid-garbled "a grid step or value that is no number, or no axis, is refused" -body {
    lmap {name map} {
        step_zero {{vdd_step="0.05"} {vdd_step="0"}}
        step_text {{temp_step="5"} {temp_step="five"}}
        value_nan {{ 1.2 1.25 } { 1.2 NaN }}
        one_value {{temp="-55 -50 } {temp="-55" x="}}
        uneven {{ 1.2 1.25 } { 1.2 1.2501 }}
    } {refusal [edited_model grid_$name [list mapped $map] resealed]}
} -result {{contributor model PATH: grid vdd_step '0' is not a positive number} {contributor model PATH: grid temp_step 'five' is not a positive number} {contributor model PATH: grid vdd value 'NaN' is not a number} {contributor model PATH: grid temp '-55' has fewer than two values} {contributor model PATH: grid vdd value 1.2501 at position 7 is not 0.9 + 7 x 0.05}}

test contrib-model-truncated "a file cut in half is refused, sealed again or not" -body {
    list [refusal [edited_model truncated cut_in_half]] \
        [regexp {^contributor model PATH: .*line} [refusal [edited_model truncated_resealed cut_in_half resealed]]]
} -result {{contributor model PATH: text does not match its sha256 digest (edited or cut off)} 1}

test contrib-model-not-xml "a file that is not XML, an empty file and a missing file are refused" -body {
    set empty [file join $integrity_dir empty.xml]
    write_bytes $empty ""
    set missing [file join $integrity_dir missing.xml]
    file delete $missing
    list [refusal [file join $cases not_a_model.xml]] [refusal $empty] [refusal $missing]
} -result {{contributor model PATH: no sha256 digest on the cell element} {contributor model PATH: no sha256 digest on the cell element} {contributor model PATH cannot be read}}

test contrib-model-pin-removed "a model resealed without its pin element is refused" -body {
    refusal [edited_model pin_removed {first_replaced {\n  <pin name="Y" [^\n]*/>} {}} resealed]
} -result {contributor model PATH: output Y has no pin element}

test contrib-model-missing-attribute "a missing attribute is refused by name" -body {
    lmap {name map} {
        vector {{ vector="0000"} {}}
        vdd_step {{ vdd_step="0.05"} {}}
        inputs {{ inputs="A B C D"} {}}
        process {{<deck process="tt">} {<deck>}}
        function {{ function="!A&amp;!B&amp;!C&amp;!D"} {}}
    } {refusal [edited_model missing_$name [list first_replaced {*}$map] resealed]}
} -result {{contributor model PATH: state element has no vector attribute} {contributor model PATH: grid element has no vdd_step attribute} {contributor model PATH: cell element has no inputs attribute} {contributor model PATH: deck element has no process attribute} {contributor model PATH: pin element has no function attribute}}

test contrib-model-count-not-positive "a count of 0, -1 or 1.5 is refused, 2 is read" -body {
    lmap count {0 -1 1.5 2 03} {
        refusal [edited_model count_$count [list first_replaced {<count>1</count>} <count>$count</count>] resealed]
    }
} -result {{contributor model PATH: state 0000, tx_leakage of MN0: count '0' is not a positive integer} {contributor model PATH: state 0000, tx_leakage of MN0: count '-1' is not a positive integer} {contributor model PATH: state 0000, tx_leakage of MN0: count '1.5' is not a positive integer} {read without error} {contributor model PATH: state 0000, tx_leakage of MN0: count '03' is not a positive integer}}

test contrib-model-terminal-unknown-pin "a terminal on a pin that the cell does not have is refused" -body {
    list [refusal [edited_model terminal_q {first_replaced {gate1:A } {gate1:Q }} resealed]] \
        [refusal [edited_model terminal_output {first_replaced {gate1:A } {gate1:Y }} resealed]]
} -result {{contributor model PATH: state 0000, tx_leakage of MN0: terminal gate1 names Q, which is no rail, input or disabled three-state output of the cell} {contributor model PATH: state 0000, tx_leakage of MN0: terminal gate1 names Y, which is no rail, input or disabled three-state output of the cell}}

test contrib-model-terminal-three-state-enabled "a terminal on a three-state output where it drives is refused" -body {
    proc three_state_y {text} {
        set text [string map {{<pin name="Y" } {<pin name="Y" three_state="A&amp;B" }} $text]
        regsub {gate1:A } $text {gate1:Y } text
        return $text
    }
    refusal [edited_model terminal_three_state three_state_y resealed]
} -result {contributor model PATH: state 0000, tx_leakage of MN0: terminal gate1 names Y, which is no rail, input or disabled three-state output of the cell}

# The sg13g2_ebufn_2 model as write_contributors leaves it
proc good_ebufn_text {} {
    global integrity_dir good_ebufn
    if {![info exists good_ebufn]} {
        test_kit
        define_cell sg13g2_ebufn_2
        char_leakage -process tt
        set folder [file join $integrity_dir ebufn]
        file delete -force $folder
        write_contributors -dir $folder
        set good_ebufn [read_bytes [file join $folder sg13g2_ebufn_2.xml]]
    }
    return $good_ebufn
}

proc edited_ebufn {name edit} {
    set text [good_ebufn_text]
    set changed [reseal [{*}$edit $text]]
    if {$changed eq [reseal $text]} { error "the edit $edit changed nothing" }
    set path [file join $::integrity_dir $name.xml]
    write_bytes $path $changed
    return $path
}

test contrib-model-bus-round-trip "disabled states of sg13g2_ebufn_2 are read back at both bus levels, Z booked" -body {
    set path [file join $integrity_dir bus_good.xml]
    write_bytes $path [good_ebufn_text]
    set model [::pisco::contrib::read_model $path]
    set states [lmap state [dict get $model states] {list [join [dict get $state vector] {}] [dict get $state bus]}]
    set on_z {}
    foreach state [dict get $model states] {
        foreach contributor [dict get $state contributors] {
            dict for {terminal entry} [dict get $contributor terminals] {
                if {[lindex $entry 0] eq "Z"} { dict set on_z [join [dict get $state vector] {}][dict get $state bus] 1 }
            }
        }
    }
    list $states [lsort [dict keys $on_z]] [dict get $model three_state]
} -result {{{00 {}} {01 0} {01 1} {10 {}} {11 0} {11 1}} {010 011 110 111} {Z TE_B}}

test contrib-model-bus-missing "a disabled state without a bus level, or without its bus 1 state, is refused" -body {
    list [refusal [edited_ebufn bus_attribute_gone {first_replaced { bus="0"} {}}]] \
        [refusal [edited_ebufn bus_one_gone {first_replaced {(<state when="A&amp;TE_B" vector="11") bus="1">} {\1 bus="0">}}]]
} -result {{contributor model PATH: state 01: Z is disabled, so the state needs a bus level of 0 or 1} {contributor model PATH: state 11 bus 0 appears twice}}

test contrib-model-bus-garbled "a bus level of 2, or one on a driven state, is refused" -body {
    list [refusal [edited_ebufn bus_two {first_replaced { bus="1"} { bus="2"}}]] \
        [refusal [edited_ebufn bus_on_enabled {first_replaced {vector="00"} {vector="00" bus="0"}}]]
} -result {{contributor model PATH: state 01 bus 2: Z is disabled, so the state needs a bus level of 0 or 1} {contributor model PATH: state 00 bus 0: no three-state output is disabled, so no bus level}}

test contrib-model-bus-two-outputs "a cell with two three-state outputs is refused" -body {
    refusal [edited_ebufn two_buses {mapped {{outputs="Z"} {outputs="Z Y"} {<pin name="Z" function="A" three_state="TE_B"/>} {<pin name="Z" function="A" three_state="TE_B"/><pin name="Y" function="A" three_state="TE_B"/>}}}]
} -result {contributor model PATH: more than one three-state output (Z Y)}

test contrib-model-bus-state-deleted "a deleted bus 1 state is refused" -body {
    proc bus_one_dropped {text} {
        set at [string first {vector="11" bus="1">} $text]
        set start [string last "\n  <state " $text $at]
        set stop [string first "\n  </state>" $text $at]
        return [string replace $text $start [expr {$stop + [string length "\n  </state>"] - 1}]]
    }
    refusal [edited_ebufn bus_state_deleted bus_one_dropped]
} -result {contributor model PATH: state 11 bus 1 is missing (5 states read)}

test contrib-model-bus-terminal-level "a top on Z in a bus 0 state is refused" -body {
    set text [good_ebufn_text]
    set at [string first {vector="01" bus="0">} $text]
    set before [string range $text 0 $at]
    set after [string range $text [expr {$at + 1}] end]
    regsub {(<terminals>[^<]*)bottom1:Z} $after {\1top9:Z} after
    set path [file join $integrity_dir bus_top_low.xml]
    write_bytes $path [reseal $before$after]
    refusal $path
} -match glob -result {contributor model PATH: state 01 bus 0, tx_leakage of *: terminal top9 is fed by Z, which is at the wrong level}

test contrib-model-terminal-level "a top on an input at 0 and a bulk on the wrong rail are refused" -body {
    list [refusal [edited_model top_on_low_input {first_replaced {top1:VDD gate1:A } {top1:B gate1:A }} resealed]] \
        [refusal [edited_model bulk_on_vdd {first_replaced {bulk0:VSS} {bulk0:VDD}} resealed]] \
        [refusal [edited_model terminal_twice {first_replaced {gate1:A } {gate1:A gate1:B }} resealed]]
} -result {{contributor model PATH: state 0000, tx_leakage of MN0: terminal top1 is fed by B, which is at the wrong level} {contributor model PATH: state 0000, tx_leakage of MN0: terminal bulk0 is fed by VDD, which is at the wrong level} {contributor model PATH: state 0000, tx_leakage of MN0: terminal gate1 appears twice}}

test contrib-model-missing-deck "a tx_leakage without a deck is refused" -body {
    refusal [edited_model missing_deck {first_replaced {\s*<deck process="tt">[0-9a-f]{64}</deck>} {}} resealed]
} -result {contributor model PATH: state 0000, tx_leakage of MN0: no deck}

test contrib-model-states-wrong "a repeated state, a when against its vector and a short vector are refused" -body {
    proc state_repeated {text} {
        set at [string first {vector="0001">} $text]
        set start [string last "\n  <state " $text $at]
        set stop [expr {[string first "\n  </state>" $text $at] + [string length "\n  </state>"] - 1}]
        return [string range $text 0 $stop][string range $text $start end]
    }
    list [refusal [edited_model state_repeated state_repeated resealed]] \
        [refusal [edited_model when_wrong {mapped {{vector="0000"} {vector="0001"}}} resealed]] \
        [refusal [edited_model inputs_short {mapped {{inputs="A B C D"} {inputs="A B C"}}} resealed]]
} -result {{contributor model PATH: state 0001 appears twice} {contributor model PATH: state 0001 has when '!A&!B&!C&!D', its vector gives '!A&!B&!C&D'} {contributor model PATH: state vector '0000' is not 3 digits of 0 and 1}}

test contrib-model-no-deck-written "a model is not written before its tables are built" -body {
    test_kit
    define_cell sg13g2_inv_1
    set folder [file join $integrity_dir before_tables]
    file delete -force $folder
    list [catch {write_contributors -dir $folder} message] $message [llength [glob -nocomplain -directory $folder *]]
} -result {1 {cell sg13g2_inv_1, state !A: contributor of MN0 has no deck (run char_leakage first)} 0}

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
} -result {1 {cell sg13g2_nor4_2: VDD 0.85 V is outside the grid, 0.9 to 1.8 V} 1 {cell sg13g2_nor4_2: VDD 1.85 V is outside the grid, 0.9 to 1.8 V} 1 {cell sg13g2_nor4_2: temperature -60 C is outside the grid, -55 to 150 C} 1 {cell sg13g2_nor4_2: temperature 155 C is outside the grid, -55 to 150 C} 0 0}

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
