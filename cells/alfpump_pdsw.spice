.subckt alfpump_pdsw VDD VSS VOUT PD DIVOFF

* PD INVERSE ON VDD
XMNI PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long for leakage at ff_hot
XMPI PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long for leakage at ff_hot

* LEVEL SHIFTER ON VOUT
* ON low and DIVOFF high in power-down
XMNA ON PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; beats XMPA from 1.62 V at -40 C
XMNB DIVOFF PDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; beats XMPB from 1.62 V at -40 C
XMPA ON DIVOFF VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak load
XMPB DIVOFF ON VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak load

* KEEPERS
* With VDD gone both inputs are off, so the low side is held by a cross-coupled
* NMOS and the shifter stays a latch powered from VOUT alone
XMKA ON DIVOFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds leakage only
XMKB DIVOFF ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds leakage only

* SWITCH GATE BUFFER
* The weak shifter loads would take a microsecond to lift the switch gate at 1.62 V.
* XMNP pulls the gate low straight from PD, because the buffer has no supply until
* the switch has lifted VOUT, and a gate left floating there keeps the switch off.
XMPG GATE DIVOFF VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the switch gate in 5 ns at 1.62 V
XMNG GATE DIVOFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNP GATE PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; beats XMPG until the shifter flips

* PD SWITCH
XMSW VDD GATE VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=23.2 ps=34.8 ; VOUT within 60 mV of VDD at the end of a 2 us ramp
.ends alfpump_pdsw
