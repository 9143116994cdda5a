set results $::env(RESULTS_DIR)
set liberty_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# CORNERS
define_corners slow fast
read_liberty -corner slow $liberty_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $liberty_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib

# LAYOUT AND CONSTRAINTS
# The committed SDC is read, not the flow's rewritten copy, so the derates and
# the exceptions are the ones under review.
read_db $results/6_final.odb
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

# PARASITICS
# The flow extracts one nominal set, and both corners take it.
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# SETUP AND HOLD
set figures [open $::env(FIGURES_FILE) w]
foreach corner {slow fast} {
    puts $figures "setup_$corner [worst_slack -max -corner $corner]"
    puts $figures "hold_$corner [worst_slack -min -corner $corner]"
}

# UNCONSTRAINED LOGIC
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap input_pins} -digits 3 -group_path_count 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ANTENNAS
puts $figures "antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/signoff_antennas.log]"

# OPENS
# Every signal net with two terminals or more must carry a routed wire.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terminals > 1 && [$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}
puts $figures "unrouted_nets $unrouted"
close $figures
