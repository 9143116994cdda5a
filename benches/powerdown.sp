Alfpump power-down current with the bench clock running

.include ../cells/alfpump.spice

.param fclk=10e6 rclk=200 tedge=1n vref=1.2 rref=10k

VDD vdd 0 {vdd}
VCLK clks 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
RCLK clks clk {rclk}
VREFS refs 0 {vref}
RREF refs vref {rref}
VPD pds 0 {vdd}
RPD pds pd {rclk}

XDUT vdd 0 vout clk vref pd ready alfpump
.include divider_nodeset.inc
CREADY ready 0 10f ; a gate input and a short wire

* LOAD
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6

.include numerics.inc
.tran 1n 2u 0 0.4n
.save i(vdd) v(vout)

.control
run

* Ten whole clock periods after the first microsecond
meas tran i_pd avg i(vdd) from=1u to=2u
let ipd_na = -i_pd*1e9
meas tran vout_pd avg v(vout) from=1u to=2u
print ipd_na vout_pd
.endc
.end
