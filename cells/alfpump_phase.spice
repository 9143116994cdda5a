.subckt alfpump_phase VDD VSS CLK PD OUTP OUTN OUTNL EV PH ARM1 ARM1B RUN KICKB SEEN SEENB GCLKB HIGHQ

* POWER-DOWN AND CLOCK GATE
XPDN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ static input, minimum
XPDP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ static input, minimum

* The clock transistor sits next to VSS so that in power-down it only moves an isolated node.
XCGN1 CGMID CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ long channel limits crossbar on the 1 ns clock edge
XCGN2 GCLKB PDB CGMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XCGP1 GCLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ long channel limits crossbar on the 1 ns clock edge
XCGP2 GCLKB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum

* ARMING CHAIN
* Once ARMED is high the chain clock stays low, so the two flops cost nothing per edge.
* ARMED rises while GCLKB is low, which only ends the chain clock pulse early.
XCHN1 CHAINCLK GCLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XCHN2 CHAINCLK ARMED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XCHP1 CHMID GCLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum, only clocks two flops
XCHP2 CHAINCLK ARMED CHMID VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XARM1 CHAINCLK VDD PDB VSS VSS VDD VDD ARM1 ARM1B sky130_fd_sc_hd__dfrbp_1 ; ARM1 connects the divider
XARM2 CHAINCLK ARM1 PDB VSS VSS VDD VDD ARMED ARMEDB sky130_fd_sc_hd__dfrbp_1

* ARMED CLOCK
* ACLK rises just after ARMED on the arming edge, so the first pulse is a whole one.
XACN1 ACLK GCLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XACN2 ACLK ARMEDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XACP1 ACMID ARMEDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum, the lines are resistive loads
XACP2 ACLK GCLKB ACMID VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum, the lines are resistive loads
XABN ACLKB ACLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XABP ACLKB ACLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum

* EDGE DELAY
* Each ACLK edge starts one of two RC lines from zero, and the pulse ends when that line
* crosses the sense threshold. Only rising ramps are timed, because the trip point then moves
* against the resistor corner and the width stays within about 15% over the corners.
* The other edge empties the line at once. The helper pulls a line to the rail once its
* sense has tripped, and starts off at every edge, so nothing fights the resistor.
XDRA ACLK DELAYA VSS sky130_fd_pr__res_xhigh_po w=0.35 l=150   $ 1.1 Mohm, about 7.5 ns to the trip point with the sense gate
XSAN SENSEA DELAYA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ long pair keeps the crossbar on the slow ramp near 1 uA
XSAP SENSEA DELAYA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.2 ps=2.2   $ trip point near VDD/2
XHAP1 HAMID ACLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XHAP2 DELAYA SENSEA HAMID VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XRAN DELAYA ACLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum, empties the line in under 1 ns
XDAN DONEA SENSEA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XDAP DONEA SENSEA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum

XDRB ACLKB DELAYB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=150   $ matches line A
XSBN SENSEB DELAYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ matches line A
XSBP SENSEB DELAYB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.2 ps=2.2   $ matches line A
XHBP1 HBMID ACLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XHBP2 DELAYB SENSEB HBMID VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XRBN DELAYB ACLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum, empties the line in under 1 ns
XDBN DONEB SENSEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XDBP DONEB SENSEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum

* EVALUATE PULSE
* EV = not((ACLKB or DONEA) and (ACLK or DONEB)), high from each ACLK edge until its line trips.
* PD holds EV low directly. Otherwise ACLK falling at power-down entry would start a pulse
* on top of a running one.
XEVP0 EVTOP PD VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.36 as=0.36 pd=3.1 ps=3.1   $ shared by both branches, static when running
XEVN0 EV PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XEVP1 EVPA ACLKB EVTOP VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.8 ps=1.8   $ three in series give a 0.7 ns rise into 12 fF
XEVP2 EV DONEA EVPA VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.8 ps=1.8   $ three in series give a 0.7 ns rise into 12 fF
XEVP3 EVPB ACLK EVTOP VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.8 ps=1.8   $ three in series give a 0.7 ns rise into 12 fF
XEVP4 EV DONEB EVPB VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.8 ps=1.8   $ three in series give a 0.7 ns rise into 12 fF
XEVN1 EV ACLKB EVNM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum, fall is not critical
XEVN2 EV DONEA EVNM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum, fall is not critical
XEVN3 EVNM ACLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum, fall is not critical
XEVN4 EVNM DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum, fall is not critical

* DECISION LATCH
* HIGH = nor(OUTN, PD, LOW) and LOW = nor(OUTP, HIGH), so PD wins over a late OUTP
XDHN1 HIGH OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XDHN2 HIGH PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XDHN3 HIGH LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XDHP1 DHP1 OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XDHP2 DHP2 PD DHP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XDHP3 HIGH LOW DHP2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XDLN1 LOW OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XDLN2 LOW HIGH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XDLP1 DLP1 OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XDLP2 LOW HIGH DLP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum

* PHASE TOGGLE
* TOGGLECLK = nor(EV, HIGH, RUNB) rises at the end of EV on a low decision once the pump
* runs. HIGH and RUNB move only while EV holds the gate low, so the gated clock has no glitch.
XTCN1 TOGGLECLK EV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XTCN2 TOGGLECLK HIGH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XTCN3 TOGGLECLK RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XTCP1 TCP1 EV VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XTCP2 TCP2 HIGH TCP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XTCP3 TOGGLECLK RUNB TCP2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum
XTOG TOGGLECLK PHB PDB VSS VSS VDD VDD PH PHB sky130_fd_sc_hd__dfrbp_1

* LOW SEEN
* SEEN = nor(PD, SEENB) and SEENB = nor(OUTN, SEEN). OUTN is high only once the comparator
* has decided low inside EV, so the PD preset of the decision latch never sets it.
XSNN1 SEEN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSNN2 SEEN SEENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSNP1 SNP1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSNP2 SEEN SEENB SNP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSBN1 SEENB OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSBN2 SEENB SEEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSBP1 SBP1 OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSBP2 SEENB SEEN SBP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* QUALIFIED HIGH
* HIGHQ = HIGH and SEEN. On the first low decision HIGH falls one gate after OUTN and
* SEEN rises two gates after it, so HIGHQ has no glitch.
XHQN1 HQB HIGH HQM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XHQN2 HQM SEEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XHQP1 HQB HIGH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XHQP2 HQB SEEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XHIN HIGHQ HQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XHIP HIGHQ HQB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* PUMP ENABLE
* RUN follows SEEN two rising ACLK edges later, at least 150 ns, so the PD switch is
* off before the plates are released. Both flops change a clock-to-Q after an EV has
* started, and their clock stops once RUN is set.
XRCN1 RUNCLK ACLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XRCN2 RUNCLK RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XRCP1 RCP1 ACLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XRCP2 RUNCLK RUN RCP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XRUN1 RUNCLK SEEN PDB VSS VSS VDD VDD SEEN1 sky130_fd_sc_hd__dfrtp_1
XRUN2 RUNCLK SEEN1 PDB VSS VSS VDD VDD RUN RUNB sky130_fd_sc_hd__dfrbp_1

* KICK
* KICK = nor(HIGHQ, KICKB) and KICKB = nor(PD, OUTNL, KICK): set by power-down and by a low
* decision that finds VOUT under the level comparator's trip, cleared by a high decision
* after a low one
XKHN1 KICK HIGHQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XKHN2 KICK KICKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XKHP1 KHP1 HIGHQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XKHP2 KICK KICKB KHP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XKBN1 KICKB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XKBN2 KICKB KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XKBN3 KICKB OUTNL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XKBP1 KBP1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XKBP2 KBP2 OUTNL KBP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XKBP3 KICKB KICK KBP2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* WIRE ESTIMATES
CWACLK ACLK VSS 1f
CWACLKB ACLKB VSS 1f
CWSA SENSEA VSS 0.5f
CWSB SENSEB VSS 0.5f
CWDA DONEA VSS 1f
CWDB DONEB VSS 1f
CWHIGH HIGH VSS 0.5f
CWLOW LOW VSS 0.5f
CWTCLK TOGGLECLK VSS 1f
CWKICK KICK VSS 0.5f
CWKICKB KICKB VSS 5f ; runs to the drivers
CWSEEN SEEN VSS 5f ; runs to the power-down switch
CWSEENB SEENB VSS 5f ; runs to the power-down switch
CWHQB HQB VSS 0.5f
CWRUNCLK RUNCLK VSS 0.5f
CWSEEN1 SEEN1 VSS 2f
CWRUNB RUNB VSS 2f

* FLOP OUTPUTS
* The kit's flop netlists carry no junction areas, so their output drains and wires
* are estimated here
CWARM1 ARM1 VSS 5f ; runs to the power-down switch
CWARM1B ARM1B VSS 5f ; runs to the power-down switch
CWARMED ARMED VSS 2f
CWRUN RUN VSS 5f ; runs to the drivers
CWARMEDB ARMEDB VSS 2f
CWPHQ PH VSS 2f
CWPHB PHB VSS 2f

* SEQUENCER WIRES
* The sequencer's own pins load these nets in the whole circuit, and its bench
* beside Icarus adds them as capacitors.
CWSCLK GCLKB VSS 5f
CWSHIGH HIGHQ VSS 5f
.ends alfpump_phase
