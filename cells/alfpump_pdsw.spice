.subckt alfpump_pdsw VDD VSS VOUT ARM1 ARM1B SEEN SEENB DIVOFF

* DIVIDER DISCONNECT SHIFTER
* DIVOFF high until the arming chain's first flop, one clock edge before the first decision
XMNA ONDIV ARM1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; beats XMPA from 1.62 V at -40 C
XMNB DIVOFF ARM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; beats XMPB from 1.62 V at -40 C
XMPA ONDIV DIVOFF VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak load
XMPB DIVOFF ONDIV VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak load

* SWITCH SHIFTER
* HOLD high until the first low decision
XMNC HOLDB SEENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; beats XMPC from 1.62 V at -40 C
XMND HOLD SEEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; beats XMPD from 1.62 V at -40 C
XMPC HOLDB HOLD VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak load
XMPD HOLD HOLDB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak load

* KEEPERS
* With VDD gone every input is off, so the low sides are held by cross-coupled NMOS
* and both shifters stay latches powered from VOUT alone
XMKA ONDIV DIVOFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds leakage only
XMKB DIVOFF ONDIV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds leakage only
XMKC HOLDB HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds leakage only
XMKD HOLD HOLDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds leakage only

* SWITCH GATE BUFFER
* The weak shifter loads would take a microsecond to lift the switch gate at 1.62 V.
* XMNP pulls the gate low straight from SEENB, because the buffer has no supply until
* the switch has lifted VOUT, and a gate left floating there keeps the switch off.
XMPG GATE HOLD VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts the switch gate in 5 ns at 1.62 V
XMNG GATE HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNP GATE SEENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; beats XMPG until the shifter flips

* PD SWITCH
XMSW VDD GATE VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=23.2 ps=34.8 ; VOUT within 60 mV of VDD at the end of a 2 us ramp
.ends alfpump_pdsw
