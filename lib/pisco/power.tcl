namespace eval ::pisco::power {
    # unequal duties, none of them OpenSTA's default of 0.5, so a port left without one shows
    variable duties {0.2 0.35 0.65 0.8 0.1 0.9 0.3 0.7 0.45 0.55 0.15 0.85 0.25 0.75 0.4 0.6 0.05 0.95 0.12 0.88}
    variable abc_cells {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_buf_8}
    variable enumerations {}
    variable rule "check_power takes a combinational design with scalar ports and at most [llength $duties] primary inputs"
}

# MAPPING

proc ::pisco::power::verilog_text {path} {
    set text [::pisco::ngspice::read_file $path]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    return $text
}

# Cells that a design names itself, as instances in its own text or in the three-state map
proc ::pisco::power::named_cells {paths} {
    set cells {}
    foreach path $paths {
        set text [verilog_text $path]
        foreach {- cell} [regexp -all -inline {\m(sg13g2_\w+)\s+[\w\\]\S*\s*\(} $text] {
            if {$cell ni $cells} { lappend cells $cell }
        }
    }
    return $cells
}

# Yosys run of synth/map.ys with its paths filled in
proc ::pisco::power::map {liberty design top netlist script} {
    foreach path [list $liberty $design $netlist] {
        if {[regexp {[\s"\\]} $path]} { error "path '$path' holds a space, quote or backslash, which a Yosys script cannot carry" }
    }
    set synth [file join $::pisco::home synth]
    set text [string map [list @LIBERTY@ $liberty @DESIGN@ $design @TOP@ $top @NETLIST@ $netlist \
        @TBUF_MAP@ [file join $synth tbuf_map.v]] [::pisco::ngspice::read_file [file join $synth map.ys]]]
    if {[regexp {@[A-Z_]+@} $text field]} { error "synth/map.ys holds $field, which check_power does not fill in" }
    ::pisco::ngspice::write_atomic $script $text
    file delete -force $netlist
    set log [file rootname $script].yosys.txt

    # ABC hangs in a temporary folder with a long path, so its folder is named here
    if {[catch {exec env TMPDIR=/tmp yosys -q -l $log -s $script 2>@1} output options]} {
        set lines [lrange [split [string trim $output] \n] end-4 end]
        error "Yosys could not map $design onto $liberty ([join $lines { / }]; log $log)"
    }
    if {![file isfile $netlist]} { error "Yosys wrote no netlist $netlist (log $log)" }
    return $netlist
}

# STRUCTURAL NETLIST

# The one module of a netlist as Yosys writes it after mapping: scalar ports and wires,
# instances with named connections, and assignments of one net to another
proc ::pisco::power::read_netlist {path top} {
    variable rule
    if {![file isfile $path] || ![file readable $path]} { error "netlist $path cannot be read" }
    set text [verilog_text $path]
    regsub -all {\mendmodule\M} $text ";endmodule;" text
    set name {[A-Za-z_][A-Za-z0-9_$]*}
    set netlist [dict create name "" inputs {} outputs {} wires {} instances {} assigns {}]
    set ended 0
    foreach statement [split $text \;] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} continue
        if {$ended} { error "$path: '$statement' follows the end of module $top" }
        if {[regexp "^module (${name}) ?\\((.*)\\)\$" $statement -> module ports]} {
            if {[dict get $netlist name] ne ""} { error "$path holds a second module $module" }
            dict set netlist name $module
        } elseif {[regexp "^(input|output|wire) (${name}( ?, ?${name})*)\$" $statement -> kind names]} {
            foreach net [split [string map {" " ""} $names] ,] {
                dict lappend netlist [expr {$kind eq "wire" ? "wires" : "${kind}s"}] $net
            }
        } elseif {[regexp "^assign (${name}) ?= ?(${name})\$" $statement -> target source]} {
            if {[dict exists $netlist assigns $target]} { error "$path: $target is assigned twice" }
            dict set netlist assigns $target $source
        } elseif {[regexp "^(${name}) (${name}) ?\\((.*)\\)\$" $statement -> cell instance body]} {
            if {[dict exists $netlist instances $instance]} { error "$path: instance $instance appears twice" }
            set pins {}
            foreach connection [split $body ,] {
                if {![regexp "^ ?\\.(${name}) ?\\( ?(${name}) ?\\) ?\$" $connection -> pin net]} {
                    error "$path: instance $instance connects '[string trim $connection]', not .PIN(net)"
                }
                if {[dict exists $pins $pin]} { error "$path: instance $instance connects pin $pin twice" }
                dict set pins $pin $net
            }
            dict set netlist instances $instance [dict create cell $cell pins $pins]
        } elseif {$statement eq "endmodule"} {
            set ended 1
        } elseif {[regexp {^(reg|always)\M} $statement]} {
            error "$path: '$statement' is a register, and $rule"
        } elseif {[regexp {^(input|output|inout|wire) ?\[} $statement]} {
            error "$path: '$statement' is a bus, and $rule"
        } elseif {[regexp "^assign (${name}) ?= ?\[0-9\]*'" $statement -> target]} {
            error "$path: '$statement' ties $target to a constant, and $rule"
        } else {
            error "$path: cannot read '$statement'"
        }
    }
    if {[dict get $netlist name] ne $top} { error "$path holds module '[dict get $netlist name]', not $top" }
    if {!$ended} { error "$path: module $top has no endmodule" }
    return $netlist
}

# Instances in evaluation order, checked so that every cell's inputs are
# independent. Cells maps each cell type to its data from the written Liberty.
proc ::pisco::power::structure {netlist cells path} {
    set inputs [dict get $netlist inputs]
    set alias {}
    dict for {target source} [dict get $netlist assigns] { dict set alias $target $source }
    set resolve {{net} {
        upvar alias alias
        set seen {}
        while {[dict exists $alias $net]} {
            if {$net in $seen} { error "assignments of $net form a loop" }
            lappend seen $net
            set net [dict get $alias $net]
        }
        return $net
    }}

    # drivers and loads
    set drivers {}
    foreach net $inputs { dict set drivers $net [list port $net] }
    set instances {}
    dict for {instance entry} [dict get $netlist instances] {
        set cell [dict get $entry cell]
        if {![dict exists $cells $cell]} { error "$path: instance $instance is a $cell, which the library lacks" }
        set data [dict get $cells $cell]
        set outputs [dict keys [dict get $data functions]]
        set bus [dict keys [dict get $data three_state]]
        set loads {}
        dict for {pin net} [dict get $entry pins] {
            set net [apply $resolve $net]
            if {$pin in [dict get $data inputs]} {
                dict set loads $pin $net
            } elseif {$pin in $outputs} {
                if {[dict exists $drivers $net]} { error "$path: net $net has two drivers, [dict get $drivers $net] and $instance $pin" }
                dict set drivers $net [list $instance $pin]
            } else {
                error "$path: instance $instance connects pin $pin, which $cell does not have"
            }
        }
        foreach pin [dict get $data inputs] {
            if {![dict exists $loads $pin]} { error "$path: input $pin of instance $instance ($cell) is not connected" }
        }
        dict set instances $instance [dict create cell $cell loads $loads \
            outputs [lmap pin $outputs {
                if {![dict exists $entry pins $pin]} continue
                list $pin [apply $resolve [dict get $entry pins $pin]]
            }] bus $bus]
    }

    # evaluation order, and the primary inputs behind every net
    set support {}
    foreach net $inputs { dict set support $net [list $net] }
    set order {}
    set waiting [dict keys $instances]
    while {[llength $waiting]} {
        set next {}
        foreach instance $waiting {
            set entry [dict get $instances $instance]
            set ready 1
            dict for {pin net} [dict get $entry loads] {
                if {![dict exists $drivers $net]} { error "$path: net $net at $instance $pin has no driver" }
                set driver [dict get $drivers $net]
                if {[lindex $driver 0] ne "port" && [lindex $driver 1] in [dict get $instances [lindex $driver 0] bus]} {
                    error "$path: net $net at $instance $pin comes from the three-state output [join $driver { }], which has no level when disabled"
                }
                if {![dict exists $support $net]} { set ready 0 }
            }
            if {!$ready} {
                lappend next $instance
                continue
            }
            set union {}
            set owner {}
            dict for {pin net} [dict get $entry loads] {
                foreach port [dict get $support $net] {
                    if {[dict exists $owner $port]} {
                        error "$path: pins [dict get $owner $port] and $pin of instance $instance both depend on input $port, so their levels are not independent"
                    }
                    dict set owner $port $pin
                    lappend union $port
                }
            }
            foreach output [dict get $entry outputs] {
                dict set support [lindex $output 1] [lsort $union]
            }
            lappend order $instance
        }
        if {[llength $next] == [llength $waiting]} { error "$path: instances [join $next {, }] wait on each other in a loop" }
        set waiting $next
    }
    return [dict create inputs $inputs instances $instances order $order]
}

# ENUMERATION

# Duties of the primary inputs in their order, one each from the fixed list
proc ::pisco::power::port_duties {inputs path} {
    variable duties
    variable rule
    if {[llength $inputs] > [llength $duties]} { error "$path has [llength $inputs] primary inputs, and $rule" }
    return [lrange $duties 0 [llength $inputs]-1]
}

# Probability of each state of every instance and of each net being 1, over every vector of
# the primary inputs, each input at its own duty. The loop is generated as one lambda, so
# that a vector costs one pass of compiled expressions.
proc ::pisco::power::enumerate {structure cells duties} {
    set inputs [dict get $structure inputs]
    set count [llength $inputs]
    if {$count != [llength $duties]} { error "[llength $duties] duties for $count primary inputs" }
    set variables {}
    set body {}
    set position [expr {$count - 1}]
    foreach net $inputs {
        dict set variables $net n[dict size $variables]
        append body "set [dict get $variables $net] \[expr {(\$vector >> $position) & 1}\]\n"
        incr position -1
    }
    set index 0
    foreach instance [dict get $structure order] {
        set entry [dict get [dict get $structure instances] $instance]
        set data [dict get $cells [dict get $entry cell]]
        set pins [dict get $data inputs]
        set loads [lmap pin $pins { dict get $variables [dict get $entry loads $pin] }]
        foreach output [dict get $entry outputs] {
            lassign $output pin net
            if {$pin in [dict get $entry bus]} continue
            set lambda [::pisco::logic::function_lambda [dict get $data functions $pin] $pins]
            set text [lindex $lambda 1 1]
            set names {}
            foreach variable $loads argument [lindex $lambda 0] {
                set names [linsert $names 0 "\$$argument" "\$$variable"]
            }
            set text [string map $names $text]
            dict set variables $net n[dict size $variables]
            append body "set [dict get $variables $net] \[expr {$text}\]\n"
        }
        set shifts {}
        set shift [expr {[llength $loads] - 1}]
        foreach variable $loads {
            lappend shifts "(\$$variable << $shift)"
            incr shift -1
        }
        append body "set state \[expr {[join $shifts |]}\]\n"
        append body "lset states $index \$state \[expr {\[lindex \$states $index \$state\] + \$weight}\]\n"
        incr index
    }
    set nets [dict keys $variables]
    append body "set index 0\n"
    foreach net $nets {
        append body "if {\$[dict get $variables $net]} { lset ones \$index \[expr {\[lindex \$ones \$index\] + \$weight}\] }\nincr index\n"
    }

    # weight of every vector, first input most significant, so the last input is taken first
    set weights {1.0}
    foreach duty [lreverse $duties] {
        set weights [concat [lmap weight $weights { expr {$weight * (1.0 - $duty)} }] [lmap weight $weights { expr {$weight * $duty} }]]
    }
    set states [lmap instance [dict get $structure order] {
        lrepeat [expr {1 << [llength [dict get $cells [dict get [dict get $structure instances $instance] cell] inputs]]}] 0.0
    }]
    set ones [lrepeat [llength $nets] 0.0]
    set loop [list {weights states ones} "set vector 0\nforeach weight \$weights {\n$body\nincr vector\n}\nlist \$states \$ones"]
    lassign [apply $loop $weights $states $ones] states ones
    set result [dict create states {} nets {}]
    foreach instance [dict get $structure order] probabilities $states {
        dict set result states $instance $probabilities
    }
    foreach net $nets probability $ones {
        dict set result nets $net $probability
    }
    return $result
}

# Power in pW of every input vector of a cell, read back by OpenSTA's rule. Exactly one group
# must hold for each vector, so that a state has one power.
proc ::pisco::power::state_powers {data} {
    set inputs [dict get $data inputs]
    set powers {}
    foreach vector [::pisco::written::vectors [llength $inputs]] {
        set read [::pisco::written::read_back $data $inputs $vector]
        if {[dict get $read power_groups] != 1} {
            error "cell [dict get $data name]: [dict get $read power_groups] leakage_power groups hold for [::pisco::logic::when $vector $inputs], not one"
        }
        lappend powers [dict get $read power]
    }
    return $powers
}

# Our own sum in pW, and the share of every instance
proc ::pisco::power::own_sum {structure cells enumeration} {
    set total 0.0
    set shares {}
    foreach instance [dict get $structure order] {
        set cell [dict get $structure instances $instance cell]
        set sum 0.0
        foreach probability [dict get $enumeration states $instance] power [state_powers [dict get $cells $cell]] {
            set sum [expr {$sum + $probability * $power}]
        }
        dict set shares $instance $sum
        set total [expr {$total + $sum}]
    }
    return [dict create total $total shares $shares]
}

# OPENSTA

# Leakage in W of the Total row of report_power, read under its column header
proc ::pisco::power::report_leakage {text} {
    set header 0
    set totals {}
    foreach line [split $text \n] {
        if {[regexp {^\s*Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$} $line]} { incr header }
        if {[regexp {^Total\s} $line]} { lappend totals $line }
    }
    if {$header != 1} { error "report_power printed $header column headers with a Leakage column, not one" }
    if {[llength $totals] != 1} { error "report_power printed [llength $totals] Total rows, not one" }
    set fields [regexp -all -inline {\S+} [lindex $totals 0]]
    if {[llength $fields] != 6 || [lindex $fields 5] ne "100.0%"} {
        error "report_power's Total row '[lindex $totals 0]' is not four powers and a share"
    }
    set leakage [lindex $fields 3]
    if {![string is double -strict $leakage] || $leakage < 0} { error "report_power's leakage '$leakage' is not a power" }
    return $leakage
}

proc ::pisco::power::run_sta {liberty netlist top duties nets report} {
    set script [file join $::pisco::home sta power.tcl]
    set status [catch {exec env PISCO_LIBERTY=$liberty PISCO_NETLIST=$netlist PISCO_TOP=$top \
        PISCO_DUTIES=$duties PISCO_NET_DUTIES=$nets sta -no_init -no_splash -exit $script 2>@1} output]
    ::pisco::ngspice::write_atomic $report $output\n
    if {$status} { error "OpenSTA stopped on sta/power.tcl ([lindex [split [string trim $output] \n] end]; output in $report)" }
    foreach line [split $output \n] {
        if {[regexp {^(Error|Warning)\M} $line]} { error "OpenSTA printed '$line' (output in $report)" }
    }
    return [report_leakage $output]
}

# Error of report_power against our sum, in percent of our sum
proc ::pisco::power::verdict {reported own percent} {
    foreach value [list $reported $own] {
        if {![string is double -strict $value] || $value <= 0} { error "cannot compare leakage '$reported' with '$own'" }
    }
    set error [expr {100.0 * ($reported - $own) / $own}]
    return [dict create error_pct $error pass [expr {abs($error) <= $percent}]]
}

proc ::pisco::power::write_pairs {path pairs} {
    set lines {}
    foreach {name value} $pairs { lappend lines "$name [format %.12g $value]" }
    ::pisco::ngspice::write_atomic $path [join $lines \n]\n
}

# CHECK

# report_power leakage of a design mapped onto a written Liberty against our own sum. Returns
# the figures, or the reason why the corner is left out.
proc ::pisco::power::check {path corner_name corner design top dir report title} {
    variable abc_cells
    variable enumerations

    # the report and files of an earlier run of this corner go first, so that none of them is taken for this run's
    set earlier [lmap name {.v .ys .yosys.txt _nets.txt _sta.txt} { file join $dir $corner_name$name }]
    if {$report ne ""} { lappend earlier $report }
    file delete -force {*}$earlier

    set library [::pisco::written::read_library $path]
    ::pisco::written::corner_check $library $path $corner_name $corner
    if {![file isfile $design]} { error "design $design cannot be read" }
    set needed $abc_cells
    foreach cell [named_cells [list $design [file join $::pisco::home synth tbuf_map.v]]] {
        if {$cell ni $needed} { lappend needed $cell }
    }
    set missing [lmap cell $needed { expr {[dict exists $library cells $cell] ? [continue] : $cell} }]
    if {[llength $missing]} {
        # a left-out corner is one whose library lost a kit cell, so a name outside the kit is the design's fault
        set cdl [::pisco::cdl]
        set foreign [lmap cell $missing { expr {[dict exists $cdl $cell] ? [continue] : $cell} }]
        if {[llength $foreign]} {
            error "$design instantiates [join $foreign {, }], which the kit's CDL [dict get [::pisco::kit] cdl] does not hold"
        }
        set reason "the library lacks [join $missing {, }], which the mapping of $design needs"
        ::pisco::check::publish [list "POWER LEFT OUT $corner_name: $reason"] $report $title
        return [dict create corner $corner_name left_out $reason]
    }

    file mkdir $dir
    set netlist [map [file normalize $path] [file normalize $design] $top [file normalize [file join $dir $corner_name.v]] \
        [file join $dir $corner_name.ys]]
    set netlist_data [read_netlist $netlist $top]
    set power_scale [::pisco::written::unit [dict get $library attributes] leakage_power_unit W $path]
    set current_scale [::pisco::written::unit [dict get $library attributes] current_unit A $path]
    set cells {}
    dict for {instance entry} [dict get $netlist_data instances] {
        set cell [dict get $entry cell]
        if {[dict exists $cells $cell] || ![dict exists $library cells $cell]} continue
        dict set cells $cell [::pisco::written::cell_data [dict get $library cells $cell] $path $power_scale $current_scale]
    }
    set structure [structure $netlist_data $cells $netlist]
    set inputs [dict get $structure inputs]
    set port_duties [port_duties $inputs $netlist]

    # the enumeration depends on the netlist and functions only, so corners that map alike share it
    set key [list $netlist_data [dict map {cell data} $cells { dict get $data functions }]]
    if {![dict exists $enumerations $key]} {
        dict set enumerations $key [enumerate $structure $cells $port_duties]
    }
    set enumeration [dict get $enumerations $key]
    set own [own_sum $structure $cells $enumeration]

    set ports {}
    foreach port $inputs duty $port_duties { lappend ports $port $duty }
    set internal {}
    dict for {net probability} [dict get $enumeration nets] {
        if {$net ni $inputs} { lappend internal $net $probability }
    }
    write_pairs [file join $dir duties.txt] $ports
    write_pairs [file join $dir ${corner_name}_nets.txt] $internal
    set reported [expr {1e12 * [run_sta $path $netlist $top [file join $dir duties.txt] \
        [file join $dir ${corner_name}_nets.txt] [file join $dir ${corner_name}_sta.txt]]}]
    set percent [::pisco::check::limit power_sum_error_pct]
    set verdict [verdict $reported [dict get $own total] $percent]

    set count [dict size [dict get $structure instances]]
    set text [list [format "report_power leakage of %s (%s) mapped onto %s at %s against our own sum: %d instances, %d primary inputs, %d vectors" \
        $design $top $path $corner_name $count [llength $inputs] [expr {1 << [llength $inputs]}]]]
    foreach instance [dict get $structure order] {
        lappend text [format "  %-6s %-16s %10.4f pW" $instance [dict get $structure instances $instance cell] [dict get $own shares $instance]]
    }
    lappend text [format "  duties: %s" [join [lmap {port duty} $ports {string cat $port = $duty}] ", "]] \
        [format "  internal nets: %s" [join [lmap {net probability} $internal {format %s=%.6f $net $probability}] ", "]] \
        [format "  report_power %.3f pW, own sum %.3f pW, error %+.6f%%" $reported [dict get $own total] [dict get $verdict error_pct]]
    if {[dict get $verdict pass]} {
        lappend text "POWER PASS $corner_name"
    } else {
        lappend text [format "POWER FAIL %s: error %+.6f%% beyond the limit of %g%%" $corner_name [dict get $verdict error_pct] $percent]
    }
    ::pisco::check::publish $text $report $title
    return [dict create corner $corner_name cells $count report_power_pW $reported own_sum_pW [dict get $own total] \
        error_pct [dict get $verdict error_pct] failures [expr {![dict get $verdict pass]}]]
}
