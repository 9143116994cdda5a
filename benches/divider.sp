Alfpump divider: ratio, current, step settling, off leakage and reconnect

.include ../cells/alfpump_divider.spice

.param vout=3.0 step=0.04 rsrc=100 rdiv=10e3
.param divoff_start=0

* VOUT RAIL
* The step starts at 100 ns and reaches the rail through rsrc into the 100 pF
* rail capacitor, about the 10 ns that one pump transfer takes
VRAIL rail 0 pwl(0 {vout} 100n {vout} 105n {vout+step})
RSRC rail vout {rsrc}
XCRAIL vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.4 l=223.4
VIDIV vout voutd 0

* COMPARATOR SUPPLY
VDD vdd 0 {vdd}

* DISCONNECT DRIVE
* Low throughout, or from high to low at 100 ns for the reconnect
VDOFF doffs 0 pwl(0 {divoff_start} 100n {divoff_start} 101n 0)
RDOFF doffs divoff {rdiv}

XDUT voutd 0 fb divoff alfpump_divider

* COMPARATOR INPUTS
* Both comparators' input devices in reset, drains precharged to VDD and tails off
XMFB vdd fb fbtail 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMFBL vdd fb fbltail 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMFBT fbtail 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFBLT fbltail 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.save v(voutd) v(fb) i(vidiv) v(xdut.top) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5)
+ v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.xrt1.t2)

.control
* OPERATING POINT
* res_xhigh_po can settle at a false point far outside the rails, so the bench
* prints the largest node voltage inside the divider as well
op
let ratio = v(fb)/v(voutd)
let idiv_ua = i(vidiv)*1e6
* A running pick through fresh names, so a missing node leaves the figure undefined
let peak_0 = abs(v(xdut.top))
let peak_1 = 0.5*(peak_0 + abs(v(xdut.t1)) + abs(peak_0 - abs(v(xdut.t1))))
let peak_2 = 0.5*(peak_1 + abs(v(xdut.t2)) + abs(peak_1 - abs(v(xdut.t2))))
let peak_3 = 0.5*(peak_2 + abs(v(xdut.t3)) + abs(peak_2 - abs(v(xdut.t3))))
let peak_4 = 0.5*(peak_3 + abs(v(xdut.t4)) + abs(peak_3 - abs(v(xdut.t4))))
let peak_5 = 0.5*(peak_4 + abs(v(xdut.t5)) + abs(peak_4 - abs(v(xdut.t5))))
let peak_6 = 0.5*(peak_5 + abs(v(fb)) + abs(peak_5 - abs(v(fb))))
let peak_7 = 0.5*(peak_6 + abs(v(xdut.b1)) + abs(peak_6 - abs(v(xdut.b1))))
let peak_8 = 0.5*(peak_7 + abs(v(xdut.b2)) + abs(peak_7 - abs(v(xdut.b2))))
let peak_9 = 0.5*(peak_8 + abs(v(xdut.b3)) + abs(peak_8 - abs(v(xdut.b3))))
let peak_10 = 0.5*(peak_9 + abs(v(xdut.xrt1.t2)) + abs(peak_9 - abs(v(xdut.xrt1.t2))))
let op_peak_v = peak_10
print ratio idiv_ua op_peak_v
set ratio_op = $&ratio

* STEP SETTLING
* FB error 25 ns after the step starts, referred to VOUT by the settled ratio
tran 0.2n 160n
meas tran fb_dc find v(fb) at=90n
meas tran vout_dc find v(voutd) at=90n
let r0 = fb_dc/vout_dc
meas tran fb_late find v(fb) at=125n
meas tran vout_late find v(voutd) at=125n
let settle_mv = 1000*abs(fb_late/r0 - vout_late)
print settle_mv

* OFF LEAKAGE AND RECONNECT
* The disconnected string starts from its operating point and reconnects at 100 ns
* with VOUT held. The error is referred to VOUT by the settled ratio.
let vrail = op1.v(voutd)
alterparam divoff_start = $&vrail
alterparam step = 0
reset
op
let ioff_na = i(vidiv)*1e9
print ioff_na
tran 2n 10.2u
let ratio_settled = $ratio_op
meas tran fb_2us find v(fb) at=2.1u
meas tran fb_5us find v(fb) at=5.1u
meas tran fb_10us find v(fb) at=10.1u
meas tran vout_2us find v(voutd) at=2.1u
meas tran vout_5us find v(voutd) at=5.1u
meas tran vout_10us find v(voutd) at=10.1u
let reconnect_2us_mv = 1000*(fb_2us/ratio_settled - vout_2us)
let reconnect_5us_mv = 1000*(fb_5us/ratio_settled - vout_5us)
let reconnect_10us_mv = 1000*(fb_10us/ratio_settled - vout_10us)
print reconnect_2us_mv reconnect_5us_mv reconnect_10us_mv
.endc
.end
