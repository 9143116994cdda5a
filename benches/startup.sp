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

XDUT vdd 0 vout clk vref pd sclk highq alfpump_core

* SEQUENCER RTL IN ICARUS
* The inputs go in the order that the module declares them. Both thresholds sit at
* half the final supply, so PD reads low early in the ramp and resets the RTL once
* VDD passes it. The input delay stands for the clock-stop gate and the output edge
* for a flop's clock to Q into a gate load, about those of the kit's cells at tt.
ASEQIN [sclk pd highq] [sclk_d pd_d highq_d] sequencer_in
.model sequencer_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n)
ASEQ [sclk_d pd_d highq_d] [ready_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/alfpump_sequencer.vvp"]
ASEQOUT [ready_d] [ready] sequencer_out
.model sequencer_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n)
CREADY ready 0 10f ; a gate input and a short wire
CSCLKPIN sclk 0 1.5f ; clock-stop OR gate input
CHIGHPIN highq 0 3.7f ; gate input and a flop's D

* LOAD
* A resistor drawing iload at 3 V, since a current source would pull the rail
* below ground while the supply is still off
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
RLOAD vout 0 {3/max(iload, 1n)}

.include numerics.inc
.tran 1n {tramp+27u} 0 0.4n
.save v(vout) v(pd) v(vdd) v(ready) v(xdut.xpump.ta) v(xdut.xpump.tb) v(xdut.xpump.nwa) v(xdut.xpump.nwb) v(xdut.kickb)
+ v(xdut.ev) v(xdut.outn) v(xdut.ph) v(xdut.run)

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

* READY follows the first high decision within two clock edges once the synchroniser
* has released. A READY still low here runs on to the end of the transient.
let ready_half = 0.5*v(vdd)[length(time) - 1]
if v(ready)[length(time) - 1] < ready_half
  delete all
  stop when v(ready) > $&ready_half
  resume
end
.include startup.inc
.include ready.inc
let ev = v(xdut.ev)
let outn = v(xdut.outn)
let ph = v(xdut.ph)
let run = v(xdut.run)
.include decisions.inc
.endc
.end
