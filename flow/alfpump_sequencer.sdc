current_design alfpump_sequencer

# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk pd high}]
set_load 0.005 [get_ports ready]

# DECISION LATCH
# HIGH moves after either edge of the clock, 1.37 ns after it at ff_hot and
# 4.1 ns at slow and cold with low MIM in the model bench's transistor runs. The
# minimum is taken as 1 ns and the maximum as 15 ns. The window counts from the
# clock port, not from the flops' mean clock arrival, because the decision latch
# is clocked ahead of this block and the tree here only delays the capture.
set_input_delay -clock clk -min 1 [get_ports high]
set_input_delay -clock clk -max 15 [get_ports high]
set_input_delay -clock clk -clock_fall -min 1 -add_delay [get_ports high]
set_input_delay -clock clk -clock_fall -max 15 -add_delay [get_ports high]

# POWER-DOWN
# PD reaches every flop through its reset. The two-flop synchroniser takes up
# its release, and the other flops' inputs equal their reset values at that
# moment, so no path from PD is timed.
set_false_path -from [get_ports pd]
