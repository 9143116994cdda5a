.subckt alfpump_clkdrv VDD VSS PH PD ARMED KICKB BA BB KA KB

* PHASE SPLIT
* The pass gate on PHB matches the second inverter's delay. A skew between the
* plates lets the outgoing switches return charge, so both plates move together.
XMN1 PHB PH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMP1 PHB PH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMN2 PHA PHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMP2 PHA PHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMN3 PHD VDD PHB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMP3 PHD VSS PHB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2

* POWER-DOWN
XMN4 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMP4 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* PLATE DRIVERS
XDRA VDD VSS PHA ARMED PDB KICKB BA KA alfpump_clkdrv_leg
XDRB VDD VSS PHD ARMED PDB KICKB BB KB alfpump_clkdrv_leg
.ends alfpump_clkdrv

* One plate driver. The output stage is kept small so that the plate edge
* lasts about 2 ns at ff_hot: the rising top plate then overshoots VOUT by
* under 0.3 V, while the transfer still settles within 25 ns at ss_cold.
* The pull-down is the weaker side on purpose. A falling top plate dips under
* VDD until the charge switch catches it, and a fast fall forward-biases that
* switch's n+ drain by 0.40 V at ff_hot in wake-up. The falling plate then
* crosses mid-supply up to 0.1 ns after the rising one.
.subckt alfpump_clkdrv_leg VDD VSS IN ARMED PDB KICKB OUT KICK

* PREDRIVER
* A NAND with ARMED holds the plate low in power-down, so that the well switches
* keep both transfer-switch wells on VOUT, and after release until the arming chain
* has let the first edge through, so that no plate rises before its kick node has fallen.
XMPP GATE IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMPD GATE ARMED VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMNP GATE IN NAND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 ; two in series match the old 0.42 um
XMND NAND ARMED VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2

* OUTPUT STAGE
XMPO OUT GATE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2 ; high Vt for the power-down leakage
XMNO OUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=2 ad=0.35 as=0.35 pd=3.6 ps=3.6 ; slow fall, n+ drains under 0.4 V


* WELL KICK
* KICK rises with the plate while KICKB is low, ahead of the top plate, and falls
* with the plate through the long NMOS, slowly enough for the well switch to hold
* the well on VOUT as it comes down. It has no pull-down of its own on KICKB, so that
* once KICKB rises a kick node that is high waits for its plate to fall. In power-down
* KICK sits at VDD, so that through a supply ramp the wells follow VDD on their kick
* capacitors while VOUT still lags.
XMKP1 KICKM KICKB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; static in wake-up
XMKP2 KICK GATE KICKM VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; lifts 0.3 pF in under 1 ns
XMKU KICK PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMKN1 KICK GATE KICKS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMKS KICKS PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; about 35 uA, the slow fall, off in power-down
.ends alfpump_clkdrv_leg
