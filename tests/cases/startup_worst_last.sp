Known-answer waveforms for the ramp junction bias, worst last

* The same waveforms as startup_known.sp, with the junctions peaking at 110, 120,
* 130 and 290 mV (VOUT over NWB).

* The charge switches' drains dip under VDD to 100 mV (TA at 5.2 us) and 340 mV
* (TB at 5.7 us), the worst of all, taken last.

VDD vdd 0 pwl(0 0 500n 0 2000n 1.8 6000n 1.8)
VPD pd 0 pwl(0 1.0 2u 1.0 2.001u 0)
VOUT vout 0 pwl(0n 0 500n 0 2000n 1.8 4000n 3 6000n 3)

* PLATE AND WELL NODES
.subckt pump_nodes top_a top_b well_a well_b
RTA top_a ta 1
RTB top_b tb 1
RNWA well_a nwa 1
RNWB well_b nwb 1
.ends

.subckt top_nodes top_a top_b well_a well_b
XPUMP top_a top_b well_a well_b pump_nodes
.ends

XDUT ta tb nwa nwb top_nodes
VTA ta 0 pwl(0n 0 99n 0 100n 0.11 110n 0.11 111n 0 500n 0
+ 2000n 1.8 4000n 3 4999n 3 5000n 2.87 5010n 2.87 5011n 3
+ 5199n 3 5200n 1.7 5210n 1.7 5211n 3 6000n 3)
VTB tb 0 pwl(0n 0 500n 0 2000n 1.8 4000n 3 4499n 3 4500n 3.12
+ 4510n 3.12 4511n 3 5499n 3 5500n 2.71 5510n 2.71 5511n 3
+ 5699n 3 5700n 1.46 5710n 1.46 5711n 3 6000n 3)
VNWA nwa 0 pwl(0n 0 500n 0 2000n 1.8 4000n 3 4999n 3 5000n 2.87
+ 5010n 2.87 5011n 3 6000n 3)
VNWB nwb 0 pwl(0n 0 500n 0 2000n 1.8 4000n 3 5499n 3 5500n 2.71
+ 5510n 2.71 5511n 3 6000n 3)

.tran 1n 6u
.control
run
.include ../../benches/startup.inc
.endc
.end
