# DESIGN
# check_power names the files in the environment
read_liberty $env(PISCO_LIBERTY)
read_verilog $env(PISCO_NETLIST)
link_design $env(PISCO_TOP)

proc read_duties {path} {
    set channel [open $path r]
    set pairs {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            close $channel
            error "$path: '$line' is not a name and a duty"
        }
        lappend pairs {*}$line
    }
    close $channel
    return $pairs
}

# PRIMARY INPUTS
foreach {port duty} [read_duties $env(PISCO_DUTIES)] {
    set_power_activity -input_ports [get_ports $port] -density 0 -duty $duty
}

# INTERNAL NETS
# A cell without timing arcs passes no duty on, and only some cells of some corners have
# arcs, so every pin of an internal net gets the net's own probability of being 1.
foreach {net duty} [read_duties $env(PISCO_NET_DUTIES)] {
    set_power_activity -pins [get_pins -of_objects [get_nets $net]] -density 0 -duty $duty
}

report_power -digits 6
