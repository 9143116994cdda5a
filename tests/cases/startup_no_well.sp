Ramp junction bias with the A well node missing

* The waveforms of startup_known.sp with the A well missing from the netlist, so
* two of the four junction biases cannot be measured.

VDD vdd 0 pwl(0 0 500n 0 2000n 1.8 6000n 1.8)
VPD pd 0 pwl(0 1.0 2u 1.0 2.001u 0)
VOUT vout 0 pwl(0n 0 500n 0 2000n 1.8 4000n 3 6000n 3)

* PLATE AND WELL NODES
.subckt pump_nodes top_a top_b well_a well_b
RTA top_a ta 1
RTB top_b tb 1
RNWA well_a nw_a 1
RNWB well_b nwb 1
.ends

.subckt top_nodes top_a top_b well_a well_b
XPUMP top_a top_b well_a well_b pump_nodes
.ends

XDUT ta tb nwa nwb top_nodes
VTA ta 0 pwl(0n 0 99n 0 100n 0.27 110n 0.27 111n 0 500n 0
+ 2000n 1.8 4000n 3 4999n 3 5000n 2.88 5010n 2.88 5011n 3
+ 5199n 3 5200n 1.65 5210n 1.65 5211n 3 6000n 3)
VTB tb 0 pwl(0n 0 500n 0 2000n 1.8 4000n 3 4499n 3 4500n 3.11
+ 4510n 3.11 4511n 3 5499n 3 5500n 2.87 5510n 2.87 5511n 3
+ 5699n 3 5700n 1.64 5710n 1.64 5711n 3 6000n 3)
VNWA nwa 0 pwl(0n 0 500n 0 2000n 1.8 4000n 3 4999n 3 5000n 2.88
+ 5010n 2.88 5011n 3 6000n 3)
VNWB nwb 0 pwl(0n 0 500n 0 2000n 1.8 4000n 3 5499n 3 5500n 2.87
+ 5510n 2.87 5511n 3 6000n 3)

.tran 1n 6u
.control
run
.include ../../benches/startup.inc
.endc
.end
