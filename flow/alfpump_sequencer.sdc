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
# HIGH is the phase block's HIGHQ. In the phase bench it crosses 1.02 to 1.28 ns
# after a GCLKB edge at ff_hot and 2.18 to 3.02 ns at ss_cold, with 50 mV at the
# comparator. The minimum takes half the fast figure. The maximum adds the 3 ns
# that the comparator may take near its threshold and 2 ns more. The window counts
# from the clock port, not from the flops' mean clock arrival, because the decision
# latch is clocked ahead of this block and the tree here only delays the capture.
set_input_delay -clock clk -min 0.5 [get_ports high]
set_input_delay -clock clk -max 8 [get_ports high]
set_input_delay -clock clk -clock_fall -min 0.5 -add_delay [get_ports high]
set_input_delay -clock clk -clock_fall -max 8 -add_delay [get_ports high]

# POWER-DOWN
# PD reaches every flop through its reset. The two-flop synchroniser takes up
# its release, and the other flops' inputs equal their reset values at that
# moment, so no path from PD is timed.
set_false_path -from [get_ports pd]
