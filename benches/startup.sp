Alfpump start-up: supply ramp from zero with PD high, PD released at its end

.include ../cells/alfpump.spice

.param iload=10u fclk=10e6 rclk=200 tedge=1n vref=1.2 rref=10k
.param tramp=2u

* SUPPLY RAMP
* PD and the clock follow the supply, as the chip's own logic does
VDD vdd 0 pwl(0 0 {tramp} {vdd})
VCLKRAW clkraw 0 pulse(0 1 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
BCLK clks 0 v = v(vdd)*v(clkraw)
RCLK clks clk {rclk}
VREFS refs 0 pwl(0 0 {tramp} {vref})
RREF refs vref {rref}
VPDRAW pdraw 0 pwl(0 1 {tramp} 1 {tramp+tedge} 0)
BPD pds 0 v = v(vdd)*v(pdraw)
RPD pds pd {rclk}

XDUT vdd 0 vout clk vref pd alfpump

* LOAD
* A resistor drawing iload at 3 V, since a current source would pull the rail
* below ground while the supply is still off
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
RLOAD vout 0 {3/max(iload, 1n)}

* The comparator latch regenerates in under a nanosecond. Longer steps let it
* jump state and gave wrong decisions, so the step is held to 0.4 ns.
.options reltol=1e-4
.tran 1n {tramp+27u} 0 0.4n
.save v(vout) v(pd) v(vdd) v(xdut.xpump.ta) v(xdut.xpump.tb) v(xdut.xpump.nwa) v(xdut.xpump.nwb) v(xdut.kickb)

.control
* Runs on for 300 ns after the first high decision stops the kick, so that the
* wells are watched while the kick nodes come down
stop when v(xdut.kickb) > 0.9
run
let t_kick_off = time[length(time) - 1]
let t_end = t_kick_off + 300n
delete all
stop when time > $&t_end
resume
.include startup.inc
.endc
.end
