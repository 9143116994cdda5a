Alfpump power-down switch, divider and supply tap: start-up, power-down, supply loss

.include ../cells/alfpump_divider.spice
.include ../cells/alfpump_pdsw.spice
.include ../cells/alfpump_suptap.spice

.param vpump=3.0 ipump=100u ileak=1u rlogic=2e3 tedge=1n

* SUPPLY
* Ramp from zero over 2 us, hold, collapse from 38 us to 40 us with ARM1 and SEEN high
VDD vdds 0 pwl(0 0 2u {vdd} 38u {vdd} 40u 0)
VIDD vdds vdd 0
VISUP vdds vddsup 0

* CONTROL FROM THE PHASE BLOCK
* Levels follow the supply, as the phase block's gates do. PD holds ARM1 and SEEN low
* through the ramp. The arming flop releases the divider at 29 us and the first low
* decision sets SEEN at 29.1 us. PD clears both at 33.2 us from operation, and they
* come back at 34 us and 34.1 us for good. The 2 kohm stands for a minimum gate's output.
VARMRAW armraw 0 pwl(0 0 29u 0 '29u+tedge' 1 33.2u 1 '33.2u+tedge' 0 34u 0 '34u+tedge' 1)
VSEENRAW seenraw 0 pwl(0 0 29.1u 0 '29.1u+tedge' 1 33.2u 1 '33.2u+tedge' 0 34.1u 0 '34.1u+tedge' 1)
BARM1 arm1s 0 v = v(vdd)*v(armraw)
BARM1B arm1bs 0 v = v(vdd)*(1 - v(armraw))
BSEEN seens 0 v = v(vdd)*v(seenraw)
BSEENB seenbs 0 v = v(vdd)*(1 - v(seenraw))
RARM1 arm1s arm1 {rlogic}
RARM1B arm1bs arm1b {rlogic}
RSEEN seens seen {rlogic}
RSEENB seenbs seenb {rlogic}
CARM1 arm1 0 5f ; wire to the switch
CARM1B arm1b 0 5f
CSEEN seen 0 5f
CSEENB seenb 0 5f

* VOUT RAIL
* The pump stands in as a current source, as a charge pump is seen from its rail. It
* lifts the rail from VDD to vpump from 29.5 us and from 34.5 us, then feeds the
* divider's nominal current until 33 us and 37 us. The leak loads the rail in
* power-down from 22 us to 28 us.
.param tcharge={100p*(vpump-vdd)/ipump} ihold={vpump/12e6}
XCRAIL vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.4 l=223.4
IPUMP 0 vout pwl(0 0 29.5u 0 29.51u {ipump} {29.5u+tcharge} {ipump} {29.51u+tcharge} {ihold}
+ 33u {ihold} 33.01u 0 34.5u 0 34.51u {ipump} {34.5u+tcharge} {ipump} {34.51u+tcharge} {ihold}
+ 37u {ihold} 37.01u 0)
ILEAK vout 0 pwl(0 0 22u 0 22.01u {ileak} 28u {ileak} 28.01u 0)
VIVO vout voutsw 0

XSW vdd 0 voutsw arm1 arm1b seen seenb divoff alfpump_pdsw
XDIV vout 0 fb divoff alfpump_divider
XSUP vddsup 0 vsup alfpump_suptap

* COMPARATOR INPUTS
* Both comparators' input devices on FB and the level comparator's other one on
* VSUP, each in reset with its drain precharged to VDD and the tail off
XMFB vdds fb fbtail 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMFBL vdds fb fbltail 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSUP vdds vsup suptail 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMFBT fbtail 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFBLT fbltail 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSUPT suptail 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.tran 2n 46u
.save v(vdd) v(vout) v(fb) v(divoff) v(xsw.gate) v(seen) v(arm1) v(vsup) i(vidd) i(vivo) i(visup)

.control
run

* START-UP
meas tran vdd_ramp find v(vdd) at=2u
meas tran vout_ramp find v(vout) at=2u
let startup_v = vdd_ramp - vout_ramp
let headroom = v(vdd) - v(vout)
meas tran startup_peak_v max headroom from=0 to=2u
meas tran gate_ramp find v(xsw.gate) at=2u
let gate_ramp_mv = 1000*gate_ramp
print startup_v startup_peak_v gate_ramp_mv

* POWER-DOWN
meas tran ivdd_pd avg i(vidd) from=18u to=22u
let ipd_na = ivdd_pd*1e9
meas tran vdd_pd find v(vdd) at=28u
meas tran vout_pd find v(vout) at=28u
let vout_pd_mv = 1000*(vdd_pd - vout_pd)
meas tran fb_pd max v(fb) from=18u to=28u
let fb_pd_mv = 1000*fb_pd
print ipd_na vout_pd_mv fb_pd_mv

* SUPPLY TAP
* Its current flows in power-down as well, and the ratio is taken 26 us after the ramp
meas tran isup_pd avg i(visup) from=18u to=22u
let isup_na = isup_pd*1e9
meas tran vsup_pd find v(vsup) at=28u
let sup_ratio = vsup_pd/vdd_pd
let sup_ratio_error_pc = 100*(sup_ratio*26/15 - 1)
print isup_na sup_ratio sup_ratio_error_pc

* RELEASE
* The divider follows ARM1 and the switch follows SEEN, each from its own edge
let logic_level = 0.5*vdd_pd
let gate_level = 0.9*vdd_pd
let divoff_level = 0.1*vdd_pd
meas tran t_arm when v(arm1)=$&logic_level rise=1 td=28u
meas tran t_seen when v(seen)=$&logic_level rise=1 td=28u
meas tran t_gate when v(xsw.gate)=$&gate_level rise=1 td=28u
meas tran t_divoff when v(divoff)=$&divoff_level fall=1 td=28u
let gate_off_ns = (t_gate - t_seen)*1e9
let divider_on_ns = (t_divoff - t_arm)*1e9
print gate_off_ns divider_on_ns

* OPERATION
meas tran ivout_op avg i(vivo) from=32u to=33u
let iop_na = ivout_op*1e9
print iop_na

* ENTRY FROM OPERATION
* SEEN falls at 33.2 us with VOUT near 3 V, the hardest case for the shifter
meas tran t_seen_entry when v(seen)=$&logic_level fall=1 td=33u
meas tran t_entry when v(xsw.gate)=$&divoff_level fall=1 td=33u
let entry_ns = (t_entry - t_seen_entry)*1e9
meas tran vdd_entry find v(vdd) at=34u
meas tran vout_entry find v(vout) at=34u
let entry_mv = 1000*(vout_entry - vdd_entry)
print entry_ns entry_mv

* SUPPLY LOSS
meas tran fb_peak_v max v(fb) from=37u to=46u
meas tran divoff_peak max v(divoff) from=37u to=46u
let divoff_peak_mv = 1000*divoff_peak
meas tran vout_end find v(vout) at=46u
meas tran gate_end find v(xsw.gate) at=46u
let gate_end_mv = 1000*(vout_end - gate_end)
print fb_peak_v divoff_peak_mv gate_end_mv
.endc
.end
