source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::tests_dir cases netlist]
set kit_cells {sg13g2_a221oi_1 sg13g2_mux4_1 sg13g2_xnor2_1 sg13g2_nor4_2 sg13g2_ebufn_2 sg13g2_buf_8 sg13g2_inv_1 sg13g2_nand2_1}

proc close_enough {a b relative} {
    return [expr {abs($a - $b) <= $relative * max(abs($a), abs($b))}]
}

# Devices of a flattened cell by name with the kind letter dropped (MN0 and XN0 give N0)
proc devices_by_name {flat} {
    set devices {}
    foreach device [dict get $flat devices] {
        dict set devices [string range [dict get $device name] 1 end] $device
    }
    return $devices
}

proc device_named {flat name} {
    foreach device [dict get $flat devices] {
        if {[dict get $device name] eq $name} { return $device }
    }
    error "no device $name"
}

proc terminals {device} {
    return [lmap terminal {d g s b} {dict get $device $terminal}]
}

# KIT CDL AGAINST KIT SPICE

test_kit
set kit_cdl [::pisco::netlist::read [dict get [::pisco::kit] cdl]]
set kit_spice [::pisco::netlist::read [dict get [::pisco::kit] spice]]

foreach cell $kit_cells {
    test netlist-devices-agree-$cell "CDL and SPICE views of $cell hold the same devices" -body {
        set cdl [devices_by_name [::pisco::netlist::flatten $kit_cdl $cell]]
        set spice [devices_by_name [::pisco::netlist::flatten $kit_spice $cell]]
        set differences {}
        if {[lsort [dict keys $cdl]] ne [lsort [dict keys $spice]]} {
            lappend differences "names [lsort [dict keys $cdl]] against [lsort [dict keys $spice]]"
        }
        dict for {name device} $cdl {
            if {![dict exists $spice $name]} continue
            set other [dict get $spice $name]
            foreach key {d g s b model ng m} {
                if {[dict get $device $key] ne [dict get $other $key]} {
                    lappend differences "$name $key [dict get $device $key] against [dict get $other $key]"
                }
            }
            foreach key {w l} {
                if {![close_enough [dict get $device $key] [dict get $other $key] 1e-9]} {
                    lappend differences "$name $key [dict get $device $key] against [dict get $other $key]"
                }
            }
        }
        list [dict size $cdl] $differences
    } -match glob -result {[1-9]* {}}

    # The kit prints diffusion geometry to 4 significant digits (as=1.347e-12 for XN1 of
    # sg13g2_buf_8, where W and NG give 1.3468e-12), so the model value is rounded to the
    # same digits before the 1e-6 comparison.
    test netlist-diffusion-agrees-$cell "SPICE diffusion of $cell is the one the model computes from W and NG" -body {
        set differences {}
        set count 0
        foreach device [dict get [::pisco::netlist::flatten $kit_spice $cell] devices] {
            set expected [::pisco::netlist::model_diffusion [dict get $device w] [dict get $device ng]]
            foreach key {as ad ps pd} {
                if {![dict exists $device $key]} {
                    lappend differences "[dict get $device name] has no $key"
                    continue
                }
                set printed [format %.4g [dict get $expected $key]]
                if {![close_enough [dict get $device $key] $printed 1e-6]} {
                    lappend differences "[dict get $device name] $key [dict get $device $key] against [dict get $expected $key]"
                }
                incr count
            }
        }
        list [expr {$count > 0}] $differences
    } -result {1 {}}
}

# READER

test netlist-read-continuation "continuation lines join their card" -body {
    set flat [::pisco::netlist::flatten [::pisco::netlist::read [file join $cases hierarchy.cdl]] stage]
    set device [device_named $flat mn0]
    list [terminals $device] [dict get $device w] [dict get $device l] [dict get $device ng]
} -result {{n1 A VSS VSS} 0.74 0.13 1}

test netlist-read-continuation-first-line "a continuation before any card fails" -body {
    ::pisco::netlist::read [file join $cases continuation_first.cdl]
} -returnCodes error -result {continuation line before any statement}

test netlist-read-pininfo "PININFO gives every pin its direction" -body {
    set cells [::pisco::netlist::read [file join $cases hierarchy.cdl]]
    list [dict get $cells chain ports] [dict get $cells chain pininfo]
} -result {{OUT IN VDD VSS} {IN I OUT O VDD B VSS B}}

test netlist-flatten-instances "instances flatten with hierarchical device and net names" -body {
    set flat [::pisco::netlist::flatten [::pisco::netlist::read [file join $cases hierarchy.cdl]] chain]
    lsort [lmap device [dict get $flat devices] {list [dict get $device name] {*}[terminals $device]}]
} -result {{MN9 OUT IN VSS VSS} {x1/mn0 x1/n1 IN VSS VSS} {x1/mp0 mid IN x1/n1 VDD} {x2/mn0 x2/n1 mid VSS VSS} {x2/mp0 OUT mid x2/n1 VDD}}

test netlist-flatten-instance-parameters "flattened devices keep their own size" -body {
    set flat [::pisco::netlist::flatten [::pisco::netlist::read [file join $cases hierarchy.cdl]] chain]
    set result {}
    foreach name {x1/mn0 x2/mp0 MN9} {
        set device [device_named $flat $name]
        lappend result [lmap key {model type w l ng m} {dict get $device $key}]
    }
    set result
} -result {{sg13_lv_nmos nmos 0.74 0.13 1 1} {sg13_lv_pmos pmos 1.12 0.13 1 1} {sg13_lv_nmos nmos 2.22 0.13 3 2}}

test netlist-flatten-good-cell-beside-faults "a clean cell flattens although other cells of its file are faulty" -body {
    set flat [::pisco::netlist::flatten [::pisco::netlist::read [file join $cases faults.cdl]] good]
    lsort [lmap device [dict get $flat devices] {dict get $device name}]
} -result {MN0 MP0}

test netlist-flatten-diode "a diode fails its own cell" -body {
    ::pisco::netlist::flatten [::pisco::netlist::read [file join $cases faults.cdl]] with_diode
} -returnCodes error -match glob -result {*cell with_diode, device DD0: device kind 'D' is not a low-voltage MOS}

test netlist-flatten-resistor "a resistor fails its own cell" -body {
    ::pisco::netlist::flatten [::pisco::netlist::read [file join $cases faults.cdl]] with_resistor
} -returnCodes error -match glob -result {*cell with_resistor, device RR0: device kind 'R' is not a low-voltage MOS}

test netlist-flatten-other-model "a high-voltage model fails its own cell" -body {
    ::pisco::netlist::flatten [::pisco::netlist::read [file join $cases faults.cdl]] with_hv_model
} -returnCodes error -match glob -result {*cell with_hv_model, device MN0: model sg13_hv_nmos is not*}

test netlist-flatten-parameter-without-equals "a parameter without a value fails" -body {
    ::pisco::netlist::flatten [::pisco::netlist::read [file join $cases faults.cdl]] with_bare_parameter
} -returnCodes error -match glob -result {*cell with_bare_parameter, device MN0: cannot read parameter 'ng'}

test netlist-flatten-garbled-suffix "a number with an unknown suffix fails" -body {
    ::pisco::netlist::flatten [::pisco::netlist::read [file join $cases faults.cdl]] with_garbled_suffix
} -returnCodes error -match glob -result {*not a number: 740.00q}

test netlist-flatten-short-card "a MOS card without its model fails" -body {
    ::pisco::netlist::flatten [::pisco::netlist::read [file join $cases faults.cdl]] with_short_card
} -returnCodes error -match glob -result {*cell with_short_card, device MN0: MOS card has 5 fields, fewer than name, four nets and model}

test netlist-flatten-no-parameters "a MOS card with six fields and no parameters fails" -body {
    ::pisco::netlist::flatten [::pisco::netlist::read [file join $cases faults.cdl]] with_no_parameters
} -returnCodes error -match glob -result {*cell with_no_parameters, device MN0: MOS card has no parameters, so no width or length}

test netlist-flatten-no-width "a MOS card without w fails" -body {
    ::pisco::netlist::flatten [::pisco::netlist::read [file join $cases faults.cdl]] with_no_width
} -returnCodes error -match glob -result {*cell with_no_width, device MN0: MOS card has no w= (width)}

test netlist-flatten-no-length "a MOS card without l fails" -body {
    ::pisco::netlist::flatten [::pisco::netlist::read [file join $cases faults.cdl]] with_no_length
} -returnCodes error -match glob -result {*cell with_no_length, device MN0: MOS card has no l= (length)}

test netlist-flatten-unknown-instance-cell "an instance of a cell that is not in the file fails" -body {
    ::pisco::netlist::flatten [::pisco::netlist::read [file join $cases faults.cdl]] with_unknown_instance
} -returnCodes error -result {cell with_unknown_instance: instance X1 calls unknown cell missing_cell}

test netlist-flatten-unknown-cell "flattening a cell that is not in the file fails" -body {
    ::pisco::netlist::flatten [::pisco::netlist::read [file join $cases faults.cdl]] sg13g2_nosuch_1
} -returnCodes error -result {cell sg13g2_nosuch_1 is not in the netlist}

test netlist-read-missing-ends-at-end "a cell left open at the end of the file fails" -body {
    ::pisco::netlist::read [file join $cases no_ends_at_end.cdl]
} -returnCodes error -match glob -result {*no_ends_at_end.cdl: cell open_cell has no .ENDS}

test netlist-read-missing-ends-before-subckt "a cell left open when the next one starts fails" -body {
    if {[catch {::pisco::netlist::read [file join $cases no_ends_before_subckt.cdl]} message]} {
        list error $message
    } else {
        list read [dict map {cell body} $message {llength [dict get $body devices]}]
    }
} -match glob -result {error *open_cell*}

# SPICE VALUES

test netlist-spice-value-suffixes "scale suffixes" -body {
    set result {}
    foreach {text expected} {
        1u 1e-6  740.00n 7.4e-7  2.5p 2.5e-12  3f 3e-15  4k 4e3  5meg 5e6  5MEG 5e6
        1m 1e-3  2M 2e-3  7g 7e9  1t 1e12  1.12U 1.12e-6  42 42.0
    } {
        set value [::pisco::netlist::spice_value $text]
        if {![close_enough $value $expected 1e-12]} { lappend result "$text gives $value" }
    }
    set result
} -result {}

test netlist-spice-value-exponents "exponent forms" -body {
    set result {}
    foreach {text expected} {
        1e-6 1e-6  1.5E3 1500.0  -2.5e-3 -2.5e-3  +3e2 300.0  .5 0.5  5. 5.0  2.5e-3u 2.5e-9
    } {
        set value [::pisco::netlist::spice_value $text]
        if {![close_enough $value $expected 1e-12]} { lappend result "$text gives $value" }
    }
    set result
} -result {}

test netlist-spice-value-scale "values in a given unit" -body {
    list [::pisco::netlist::spice_value 740.00n 1e-6] [::pisco::netlist::spice_value 1.12u 1e-6] \
        [::pisco::netlist::spice_value 2.516e-13 1e-12]
} -match glob -result {0.74* 1.12* 0.2516*}

test netlist-spice-value-garbage "text that is not a number fails" -body {
    set accepted {}
    foreach text {abc 1.2.3 1x 1uu 1e 1e- u1 {} meg 1,5 0x10 {1 u} 1u5} {
        if {![catch {::pisco::netlist::spice_value $text}]} { lappend accepted $text }
    }
    set accepted
} -result {}

cleanupTests
