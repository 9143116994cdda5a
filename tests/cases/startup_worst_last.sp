Known-answer waveforms for the ramp junction bias, worst last

* The same waveforms as startup_known.sp, with the junctions peaking at 110, 120,
* 130 and 290 mV (VOUT over NWB).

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
+ 6000n 3)
VTB tb 0 pwl(0n 0 500n 0 2000n 1.8 4000n 3 4499n 3 4500n 3.12
+ 4510n 3.12 4511n 3 5499n 3 5500n 2.71 5510n 2.71 5511n 3
+ 6000n 3)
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
