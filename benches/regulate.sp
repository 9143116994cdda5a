Alfpump whole circuit: wake-up and regulation into 100 pF

.include ../cells/alfpump.spice

.param iload=10u fclk=10e6 rclk=200 tedge=1n vref=1.2 rref=10k
.param trelease=1u
.param tstop={iload > 1u ? 22u : 50u}

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
VCLK clks 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
RCLK clks clk {rclk}
VREFS refs 0 {vref}
RREF refs vref {rref}
VPD pds 0 pwl(0 {vdd} {trelease} {vdd} {trelease+tedge} 0)
RPD pds pd {rclk}

XDUT vdd 0 vout clk vref pd alfpump

* LOAD
* 100 pF of MIM with an ammeter, and the load current
VCL vout vcl 0
XCL vcl 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
VIL vout vil 0
ILOAD vil 0 {iload}

* The comparator latch regenerates in under a nanosecond. Longer steps let it
* jump state and gave wrong decisions, so the step is held to 0.4 ns.
.options reltol=1e-4
.tran 1n {tstop} 0 0.4n
.save v(vout) v(vdd) i(vdd) i(vil) v(pd)

.control
run

* WAKE-UP
meas tran t_release when v(pd)=0.9 fall=1
meas tran t_band when v(vout)=2.85 rise=1
let wakeup_us = (t_band - t_release)*1e6

* REGULATION WINDOW
* Starts 2 us after the output enters its band and runs to the end
let t_settled = t_band + 2u
let t_end = time[length(time) - 1]
meas tran vout_mean avg v(vout) from=$&t_settled to=$&t_end
meas tran vout_min min v(vout) from=$&t_settled to=$&t_end
meas tran vout_max max v(vout) from=$&t_settled to=$&t_end
let ripple_mv = (vout_max - vout_min)*1000

* POWER BETWEEN PUMP EVENTS
* From the first to the last upward crossing of the mean, so the load
* capacitor holds the same charge at both ends
meas tran t_first when v(vout)=$&vout_mean rise=1 from=$&t_settled
meas tran t_last when v(vout)=$&vout_mean rise=last from=$&t_settled
let power_out = v(vout)*i(vil)
let power_in = -v(vdd)*i(vdd)
meas tran p_out avg power_out from=$&t_first to=$&t_last
meas tran p_in avg power_in from=$&t_first to=$&t_last
meas tran i_in avg i(vdd) from=$&t_first to=$&t_last
let efficiency_pct = 100*p_out/p_in
let iq_ua = -i_in*1e6
let window_us = (t_last - t_first)*1e6

print wakeup_us vout_mean vout_min vout_max ripple_mv efficiency_pct iq_ua window_us
.endc
.end
