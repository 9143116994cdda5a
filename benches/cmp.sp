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

.tran 0.05n {tstop}
.save v(vdd) v(ev) v(inp) v(inn) v(outp) v(outn) i(vdd) i(vev)

.control
run
let half = 0.5*v(vdd)[0]
let vdiff = v(inp) - v(inn)

* EV EDGES
meas tran tev1 when v(ev)=$&half rise=1
meas tran tev3 when v(ev)=$&half rise=3
meas tran tev5 when v(ev)=$&half rise=5
meas tran tev6 when v(ev)=$&half rise=6
meas tran tev9 when v(ev)=$&half rise=9
meas tran tev11 when v(ev)=$&half rise=11
meas tran tev12 when v(ev)=$&half rise=12

* CHARGE PER DECISION
* Three whole periods at each sign, edge to edge
meas tran qpos integ i(vdd) from=$&tev3 to=$&tev6
meas tran qneg integ i(vdd) from=$&tev9 to=$&tev12
let q_decision_fc = -(qpos + qneg)/6*1e15
let evfrom = tev5 - 2*tedge
let evto = tev5 + 3*tedge
meas tran qev integ i(vev) from=$&evfrom to=$&evto
let q_ev_fc = -qev*1e15

* DELAY AT 1 MV
* Taken to whichever output rises first, so that a sample with a large offset still decides
let outfirst = 0.5*(v(outp) + v(outn) + abs(v(outp) - v(outn)))
meas tran toutp when outfirst=$&half rise=1 td=$&tev5
meas tran toutn when outfirst=$&half rise=1 td=$&tev11
let delay_pos = toutp - tev5
let delay_neg = toutn - tev11
let delay_ns = 0.5e9*(delay_pos + delay_neg + abs(delay_pos - delay_neg))

* KICKBACK
* Input difference over one whole period at each sign, against its value just before EV
let kfrom = tev5 - tedge
let kto = tev6 - tedge
meas tran basepos find vdiff at=$&kfrom
meas tran highpos max vdiff from=$&kfrom to=$&kto
meas tran lowpos min vdiff from=$&kfrom to=$&kto
let kfrom = tev11 - tedge
let kto = tev12 - tedge
meas tran baseneg find vdiff at=$&kfrom
meas tran highneg max vdiff from=$&kfrom to=$&kto
meas tran lowneg min vdiff from=$&kfrom to=$&kto
let kicks = vector(4)
let kicks[0] = highpos - basepos
let kicks[1] = basepos - lowpos
let kicks[2] = highneg - baseneg
let kicks[3] = baseneg - lowneg
let kick_mv = 1e3*vecmax(kicks)

* OFFSET
* The first OUTP rise of the up sweep and the first OUTN rise of the down sweep mark the flips.
* Each flip lies between the input differences sampled before that decision and the one before it.
meas tran tflipup when v(outp)=$&half rise=1 td=$&tramp
meas tran tflipdown when v(outn)=$&half rise=1 td=$&tpeak
let tdecup = tev1 + floor((tflipup - tev1)/tper)*tper - tedge
let tdecdown = tev1 + floor((tflipdown - tev1)/tper)*tper - tedge
let tprevup = tdecup - tper
let tprevdown = tdecdown - tper
meas tran dup find vdiff at=$&tdecup
meas tran dupprev find vdiff at=$&tprevup
meas tran ddown find vdiff at=$&tdecdown
meas tran ddownprev find vdiff at=$&tprevdown
let offset_up_mv = 0.5e3*(dup + dupprev)
let offset_down_mv = 0.5e3*(ddown + ddownprev)
let offset_mv = 0.5*(offset_up_mv + offset_down_mv)

* WRONG DECISIONS AT 50 MV
* The first decision of each step is skipped while INN settles through rref
let hifrom = tend + 2*tper
let lofrom = tlow + 2*tper
meas tran outn_high max v(outn) from=$&hifrom to=$&tlow
meas tran outp_low max v(outp) from=$&lofrom to=$&tstop
let wrong_decisions = (outn_high gt half) + (outp_low gt half)

print q_decision_fc q_ev_fc delay_ns kick_mv offset_mv wrong_decisions

* RESET CURRENT
* Operating point at time zero, with EV low: what the comparator draws in power-down
op
let i_reset_na = -i(vdd)*1e9
print i_reset_na
.endc
.end
