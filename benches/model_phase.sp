Alfpump model: decision timing, threshold, transfer shape and quiescent charge

.include ../cells/alfpump_phase.spice
.include ../cells/alfpump_cmp.spice
.include ../cells/alfpump_clkdrv.spice
.include ../cells/alfpump_doubler.spice
.include ../cells/alfpump_divider.spice
.include ../cells/alfpump_suptap.spice

.param fclk=10e6 rclk=200 tedge=1n vref=1.2 rref=10k
.param tp={1/fclk}
.param tramp={14*tp} tstop={30.5*tp}
.csparam tp={1/fclk} vref={vref} tramp={tramp}
.csparam tfall={4.25*tp} ttoggle={5.25*tp} trise={8.25*tp} tquiet={8.75*tp}

* SUPPLIES
* The phase logic, the comparator and the power stage each have a supply of their own
VDDP vddp 0 {vdd}
VDDC vddc 0 {vdd}
VDDS vdds 0 {vdd}

* CLOCK AND POWER-DOWN
* PD falls in mid phase, 25 ns after a rising edge
VCLK clks 0 pulse(0 {vdd} {0.5*tp} {tedge} {tedge} {tp/2-tedge} {tp})
RCLK clks clk {rclk}
VPD pds 0 pwl(0 {vdd} {0.25*tp} {vdd} {0.25*tp+tedge} 0)
RPD pds pd {rclk}
VDIVOFF divoff 0 0

* REFERENCE WITH ITS DECOUPLING
VREFS refs 0 {vref}
RREF refs vref {rref}
XCREF vref 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* HELD OUTPUT
* 50 mV under the threshold from release, so that the first low decision releases
* the pump two rising edges later. Over it for one decision, which clears the kick,
* under it for the toggles from 4.25 periods, over it for the quiescent charge from
* 8.25 periods, then a ramp from 2.94 to 3.06 V over 16 periods, 3.75 mV a decision.
* HIGHQ moves on rising clock edges at 4.5 and 8.5 periods.
VOUTS vout 0 pwl(0 2.95 {3.75*tp} 2.95 {3.75*tp+1n} 3.05 {4.25*tp} 3.05 {4.25*tp+1n} 2.95
+ {8.25*tp} 2.95 {8.25*tp+1n} 3.05 {12.25*tp} 3.05 {12.25*tp+1n} 2.94 {tramp} 2.94 {tramp+16*tp} 3.06)

* BLOCKS
* The level comparator and its tap sit on the stage supply, so that their charge
* counts in the toggle overhead and the idle current, where the model books it
XPHASE vddp 0 clk pd outp outn outnl ev ph arm1 arm1b run kickb seen seenb sclk highq alfpump_phase
XCMP vddc 0 fb vref ev outp outn alfpump_cmp
XLVL vdds 0 fb vsup outn outpl outnl alfpump_cmp
XSUP vdds 0 vsup alfpump_suptap
XDRV vdds 0 ph pd run kickb ba bb ka kb alfpump_clkdrv
XPUMP vdds 0 vout ba bb ka kb alfpump_doubler
XDIV vout 0 fb divoff alfpump_divider

* WIRE ESTIMATES, as in the top level
CWFB fb 0 5f
CWREF vref 0 5f
CWEV ev 0 8f
CWPH ph 0 5f
CWVSUP vsup 0 5f
CWOUTN outn 0 3f
CWOUTNL outnl 0 2f

* The divider is connected from the operating point on, so FB sits at the resistor
* ratio, which holds in regulation, and not at the capacitor ratio that a reconnect
* would leave for tens of microseconds. The string starts at 0 V to keep
* res_xhigh_po off its false operating point.
.nodeset v(xdiv.top)=0 v(xdiv.t1)=0 v(xdiv.t2)=0 v(xdiv.t3)=0 v(xdiv.t4)=0 v(xdiv.t5)=0
+ v(fb)=0 v(xdiv.b1)=0 v(xdiv.b2)=0 v(xdiv.b3)=0

* The comparator latch regenerates in under a nanosecond, so the step is held to 0.4 ns
.options reltol=1e-4
.tran 0.4n {tstop} 0 0.4n
.save v(clk) v(pd) v(ev) v(outp) v(outn) v(highq) v(vout) v(fb)
+ i(vouts) i(vddp) i(vddc) i(vdds)

.control
set num_threads=1
run
.include model_phase.inc
.endc
.end
