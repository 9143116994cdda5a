Doubler wake-up junction bias with the wake-up supply missing

* The waveforms of doubler_known.sp without VDDW, so the two n+ drains of the
* wake-up instance cannot be measured.
.param vdd=1.8

VDD vdd 0 {vdd}
VOUT vout 0 3.0
VPH ph 0 pulse(0 1.8 100n 1n 1n 49n 100n)
VPDW pdw 0 pwl(0 1.8 300n 1.8 301n 0)
VOUTW voutw 0 2.5

* PLATE AND WELL NODES
.subckt doubler_nodes top_a top_b well_a well_b
RTA top_a ta 1
RTB top_b tb 1
RNWA well_a nwa 1
RNWB well_b nwb 1
.ends

XDUT ta tb nwa nwb doubler_nodes
VTA ta 0 pwl(0n 3 499n 3 500n 3.9 510n 3.9 511n 3 949n 3
+ 950n 3.31 960n 3.31 961n 3 1014n 3 1015n 3.03 1035n 3.03
+ 1036n 3 1064n 3 1065n 3.07 1085n 3.07 1086n 3 1099n 3
+ 1100n 1.65 1110n 1.65 1111n 3 1199n 3 1200n 2.87 1210n 2.87
+ 1211n 3 1400n 3)
VTB tb 0 pwl(0n 3 1014n 3 1015n 3.05 1035n 3.05 1036n 3 1064n 3
+ 1065n 3.01 1085n 3.01 1086n 3 1119n 3 1120n 1.64 1130n 1.64
+ 1131n 3 1149n 3 1150n 3.12 1160n 3.12 1161n 3 1249n 3
+ 1250n 2.86 1260n 2.86 1261n 3 1349n 3 1350n 3.8 1360n 3.8
+ 1361n 3 1400n 3)
VNWA nwa 0 pwl(0n 3 1199n 3 1200n 2.87 1210n 2.87 1211n 3 1400n 3)
VNWB nwb 0 pwl(0n 3 1249n 3 1250n 2.86 1260n 2.86 1261n 3 1400n 3)

XWAKE wta wtb wnwa wnwb doubler_nodes
VWTA wta 0 pwl(0n 2.5 99n 2.5 100n 1.0 110n 1.0 111n 2.5 199n 2.5
+ 200n 3.2 210n 3.2 211n 2.5 399n 2.5
+ 400n 2.73 410n 2.73 411n 2.5 599n 2.5 600n 2.31 610n 2.31
+ 611n 2.5 799n 2.5 800n 1.48 810n 1.48 811n 2.5 1400n 2.5)
VWTB wtb 0 pwl(0n 2.5 499n 2.5 500n 2.68 510n 2.68 511n 2.5 699n 2.5
+ 700n 2.3 710n 2.3 711n 2.5 899n 2.5
+ 900n 1.49 910n 1.49 911n 2.5 1309n 2.5 1310n 1.0 1320n 1.0
+ 1321n 2.5 1349n 2.5 1350n 3.3 1360n 3.3
+ 1361n 2.5 1400n 2.5)
VWNWA wnwa 0 pwl(0n 2.5 599n 2.5 600n 2.31 610n 2.31 611n 2.5 1400n 2.5)
VWNWB wnwb 0 pwl(0n 2.5 699n 2.5 700n 2.3 710n 2.3 711n 2.5 1400n 2.5)

.tran 0.5n 1.4u
.control
run
.include ../../benches/doubler.inc
.endc
.end
