current_design sequencer

# CLOCK
# 400 MHz at 45 % duty, so the paths from the rising to the falling edge get the short
# 1.125 ns phase. The paths from the falling to the rising edge are held to 1.125 ns as
# well (55 % duty) by 0.25 ns of setup uncertainty between those edges.
create_clock -name clk -period 2.5 -waveform {0 1.125} [get_ports clk]
set_clock_uncertainty -setup 0.25 -fall_from [get_clocks clk] -rise_to [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# frame comes from clock_gen's slot counter. flow/run_flow.tcl times that path on the same
# Liberty corners and derate (flow/frame_arrival.tcl) and passes frame's arrival and edge at
# this pin, the latest at slow and the earliest at fast. rst_n is asynchronous and is
# synchronised inside.
set_input_delay -clock clk -max $::env(FRAME_MAX_NS) [get_ports frame]
set_input_delay -clock clk -min $::env(FRAME_MIN_NS) [get_ports frame]
set_input_transition -max $::env(FRAME_SLEW_MAX_NS) [get_ports frame]
set_input_transition -min $::env(FRAME_SLEW_MIN_NS) [get_ports frame]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# OUTPUTS
# trst and the selects open the read windows of the test multiplexer, so each must settle
# before the next edge of either kind. The other outputs are read on the next rising edge.
set windows [get_ports {trst msel0 msel1}]
set_output_delay -clock clk -max 0 $windows
set_output_delay -clock clk -min 0 $windows
set_output_delay -clock clk -clock_fall -max 0 -add_delay $windows
set_output_delay -clock clk -clock_fall -min 0 -add_delay $windows
set_output_delay -clock clk -max 0.5 [get_ports {tm men record done}]
set_output_delay -clock clk -min 0 [get_ports {tm men record done}]
set_load 0.01 [all_outputs]

# WINDOW HALVES
# low_half and high_half change only at the edges that start slots 1 and 0, where trst holds
# the driver in reset for the half period that follows, so msel0 needs them a period later.
set halves [get_cells {low_half* high_half*}]
set_multicycle_path -setup 2 -from $halves -to [get_ports msel0]
set_multicycle_path -hold 1 -from $halves -to [get_ports msel0]
