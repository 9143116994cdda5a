.subckt alfpump_clkdrv VDD VSS PH BA BB

* PHASE SPLIT
* The pass gate on PHB matches the second inverter's delay. A skew between the
* plates lets the outgoing switches return charge, so both plates move together.
XMN1 PHB PH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMP1 PHB PH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMN2 PHA PHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMP2 PHA PHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMN3 PHD VDD PHB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMP3 PHD VSS PHB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2

* PLATE DRIVERS
XDRA VDD VSS PHA BA alfpump_clkdrv_leg
XDRB VDD VSS PHD BB alfpump_clkdrv_leg
.ends alfpump_clkdrv

* One plate driver. The output stage is kept small so that the plate edge
* lasts about 2 ns at ff_hot: the rising top plate then overshoots VOUT by
* under 0.3 V, while the transfer still settles within 25 ns at ss_cold.
.subckt alfpump_clkdrv_leg VDD VSS IN OUT

* PREDRIVER
XMPP GATE IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMNP GATE IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* OUTPUT STAGE
XMPO OUT GATE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.6 ps=11.2 ; high Vt for the power-down leakage
XMNO OUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=2 ad=0.23 as=0.46 pd=2.5 ps=5.0 ; fall matched to the rise

CWG GATE VSS 1f ; wire estimate
.ends alfpump_clkdrv_leg
