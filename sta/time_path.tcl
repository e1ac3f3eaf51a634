# Run as: sta -no_init -no_splash -exit sta/time_path.tcl, with the settings below in the environment
#   LIBERTY NETLIST TOP    library, mapped netlist and its top module
#   TRANSITION LOAD        input transition (ps) of every input, load (fF) of every output
#   REPORT                 JSON file to write
#   COUNT                  worst paths listed for each output edge, when no path is given
#   CASE                   side inputs and levels, such as "vote[0]=1 word[2]=0", or empty
#   WIRES                  wire load (fF) of nets, such as "n1=0.3 n2=0.3", or empty
#   PINS                   pins of one path from start port to end port, or empty
#   EDGES                  start and end edge of that path, such as "rise fall"

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)

# CONSTRAINTS
set_input_transition $::env(TRANSITION) [all_inputs]
set_load $::env(LOAD) [all_outputs]
foreach setting $::env(CASE) {
    lassign [split $setting =] port level
    set_case_analysis $level [get_ports $port]
}
foreach setting $::env(WIRES) {
    lassign [split $setting =] net load
    set_load $load [get_nets $net]
}

# REPORT
# A path's own pins are named with -through, so no other path of its end can take its place
if {$::env(PINS) eq ""} {
    report_checks -unconstrained -rise_to [all_outputs] -group_path_count $::env(COUNT) \
        -endpoint_path_count $::env(COUNT) -unique_paths_to_endpoint -format json > $::env(REPORT).rise
    report_checks -unconstrained -fall_to [all_outputs] -group_path_count $::env(COUNT) \
        -endpoint_path_count $::env(COUNT) -unique_paths_to_endpoint -format json > $::env(REPORT).fall
} else {
    set pins $::env(PINS)
    lassign $::env(EDGES) start_edge end_edge
    set through {}
    foreach pin [lrange $pins 1 end-1] {
        lappend through -through [get_pins $pin]
    }
    report_checks -unconstrained -${start_edge}_from [get_ports [lindex $pins 0]] {*}$through \
        -${end_edge}_to [get_ports [lindex $pins end]] -format json > $::env(REPORT)
}
