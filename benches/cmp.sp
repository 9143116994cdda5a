Alfpump comparator: charge per decision, delay, offset and kickback

.include ../cells/alfpump_cmp.spice

.param vout=3.0 fclk=10e6 rclk=200 tedge=1n vref=1.2 rref=10e3
.param rfb=2.9meg cfb=2.5p
.param vfb={0.4*vout}
.param tper={0.5/fclk} tfirst={0.2*tper} twidth=8n

* OFFSET SWEEP
* INP ramps 2*span up and back, 32 decisions each way, across INN parked span above vref
.param span=20m nsweep=32
.param tsweep={nsweep*tper}
.param tstepp={6*tper+5n} tstepn={12*tper+5n}
.param tramp={15*tper} tpeak={tramp+tsweep} tend={tpeak+tsweep}

* The FB source leads the ramp by rfb*cfb times its slope, so the slow INP node
* itself ramps at a steady rate from the first decision of the sweep.
.param lead={rfb*cfb*2*span/tsweep}

.csparam tper={tper} tedge={tedge} tramp={tramp} tpeak={tpeak} tend={tend} tlow={tlow} tstop={tstop}

VDD vdd 0 {vdd}

* The loads have a supply of their own, so that their switching stays out of q_decision_fc
VLOAD vddload 0 {vdd}

* EVALUATE PULSE
VEV evsrc 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {twidth-tedge} {tper})
REV evsrc ev {rclk}

* LARGE INPUTS
* After the sweep INN steps 50 mV under and then over INP, eight decisions each
.param tbig={8*tper} tlow={tend+tbig} tstop={tend+2*tbig}

* REFERENCE WITH ITS DECOUPLING
* INN sits 1 mV under vref, then 1 mV over, then parks span over vref for the sweep
VREF refsrc 0 pwl(0 {vref-1m} {tstepp} {vref-1m} {tstepp+1n} {vref+1m} {tstepn} {vref+1m} {tstepn+1n} {vref+span}
+ {tend} {vref+span} {tend+1n} {vfb-50m} {tlow} {vfb-50m} {tlow+1n} {vfb+50m})
RREF refsrc inn {rref}
XCREF inn 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF

* DIVIDER THEVENIN WITH ITS COMPENSATION
VFB fbsrc 0 pwl(0 {vfb} {tramp} {vfb} {tramp+1n} {vfb+lead} {tpeak} {vfb+2*span+lead} {tpeak+1n} {vfb+2*span-lead} {tend} {vfb-lead})
RFB fbsrc inp {rfb}
XCFB inp 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF

XDUT vdd 0 inp inn ev outp outn alfpump_cmp

* DECISION LATCH INPUTS
XLOADP outp vddload 0 0 vddload vddload loadp sky130_fd_sc_hd__nand2_1
XLOADN outn vddload 0 0 vddload vddload loadn sky130_fd_sc_hd__nand2_1

* LEVEL COMPARATOR
* Its EV is OUTN and its first input FB, as in the macro, with the supply tap's
* Thevenin equivalent on the other input
XLEVEL vddload 0 inp sup outn levelp leveln alfpump_cmp
VSUPSRC supsrc 0 {0.582*vdd}
RSUP supsrc sup 11e6
XCSUP sup 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF
CWOUTN outn 0 3f ; wire to the level comparator

.tran 0.05n {tstop}
.save v(vdd) v(ev) v(inp) v(inn) v(outp) v(outn) i(vdd) i(vev)

.control
run
.include cmp.inc

* RESET CURRENT
* Operating point at time zero, with EV low: what the comparator draws in power-down
op
let i_reset_na = -i(vdd)*1e9
print i_reset_na
.endc
.end
