Alfpump power-down switch and divider: start-up, power-down, supply loss

.include ../cells/alfpump_divider.spice
.include ../cells/alfpump_pdsw.spice

.param vpump=3.0 ipump=100u ileak=1u rpd=2e3 tedge=1n

* SUPPLY
* Ramp from zero over 2 us, hold, collapse from 38 us to 40 us with PD low
VDD vdds 0 pwl(0 0 2u {vdd} 38u {vdd} 40u 0)
VIDD vdds vdd 0

* PD
* High through the ramp, as the chip reset holds it. Released at 29 us, set
* again at 33.2 us from operation, released for good at 34 us.
VPD pds 0 pwl(0 0 2u {vdd} 29u {vdd} '29u+tedge' 0 33.2u 0 '33.2u+tedge' {vdd}
+ 34u {vdd} '34u+tedge' 0)
RPD pds pd {rpd}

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

XSW vdd 0 voutsw pd divoff alfpump_pdsw
XDIV vout 0 fb divoff alfpump_divider

* COMPARATOR INPUT
* One input device in reset, drain precharged to VDD and tail off
XMIN vdds fb tail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTAIL tail 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.tran 2n 46u
.save v(vdd) v(vout) v(fb) v(divoff) v(xsw.gate) i(vidd) i(vivo)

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

* RELEASE
let gate_level = 0.9*vdd_pd
let divoff_level = 0.1*vdd_pd
meas tran t_gate when v(xsw.gate)=$&gate_level rise=1 td=29u
meas tran t_divoff when v(divoff)=$&divoff_level fall=1 td=29u
let gate_off_ns = (t_gate - 29u)*1e9
let divider_on_ns = (t_divoff - 29u)*1e9
print gate_off_ns divider_on_ns

* OPERATION
meas tran ivout_op avg i(vivo) from=32u to=33u
let iop_na = ivout_op*1e9
print iop_na

* ENTRY FROM OPERATION
* PD rises at 33.2 us with VOUT near 3 V, the hardest case for the shifter
meas tran t_entry when v(xsw.gate)=$&divoff_level fall=1 td=33.2u
let entry_ns = (t_entry - 33.2u)*1e9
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
