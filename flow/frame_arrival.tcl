# clock_gen's standard cells in OpenSTA at the flow's two corners, with the sequencer's 5 %
# derate. Writes the latest path to frame at slow and the earliest at fast as JSON reports
# into FRAME_REPORTS, which flow/run_flow.tcl reads.
foreach name {FRAME_NETLIST FRAME_LOADS FRAME_REPORTS SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![info exists ::env($name)]} {
        puts stderr "frame_arrival: $name is not set"
        exit 1
    }
}

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_verilog $::env(FRAME_NETLIST)
link_design clock_gen
set_cmd_units -capacitance fF -time ns

# CLOCK AND LOADS
# The clk pin gets the edge that flow/constraint.sdc gives the sequencer. frame carries the
# wire to the sequencer and its capture flop.
create_clock -name clk -period 2.5 [get_ports clk]
set_input_transition 0.1 [get_ports clk]
set_propagated_clock [all_clocks]
source $::env(FRAME_LOADS)
set_load 5 [get_ports frame]
set_output_delay 0 -clock clk [get_ports frame]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PATHS
report_checks -to [get_ports frame] -path_delay max -corner slow -format json -fields {slew cap} \
    > [file join $::env(FRAME_REPORTS) slow.json]
report_checks -to [get_ports frame] -path_delay min -corner fast -format json -fields {slew cap} \
    > [file join $::env(FRAME_REPORTS) fast.json]
exit 0
