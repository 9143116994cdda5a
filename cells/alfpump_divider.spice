.subckt alfpump_divider VOUT VSS FB DIVOFF

* DISCONNECT
XMOFF TOP DIVOFF VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 kohm at 3 V, a 0.5 mV drop at 0.25 uA

* TOP RESISTOR, 6 UNITS
XRT1 TOP T1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=162.8 ; 1.2 Mohm unit, 600 squares
XRT2 T1 T2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=162.8
XRT3 T2 T3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=162.8
XRT4 T3 T4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=162.8
XRT5 T4 T5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=162.8
XRT6 T5 FB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=162.8

* BOTTOM RESISTOR, 4 UNITS
XRB1 FB B1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=162.8
XRB2 B1 B2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=162.8
XRB3 B2 B3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=162.8
XRB4 B3 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=162.8

* COMPENSATION
* The top capacitor hangs on TOP, behind the disconnect, so that FB steps to
* 0.4 VOUT at once when the divider reconnects. Bottom plates face the driven side.
XCT1 FB TOP sky130_fd_pr__cap_mim_m3_1 w=15.70 l=15.70 ; 0.5 pF unit, trimmed for the string's own capacitance
XCT2 FB TOP sky130_fd_pr__cap_mim_m3_1 w=15.70 l=15.70
XCB1 FB VSS sky130_fd_pr__cap_mim_m3_1 w=15.50 l=15.50 ; 2% short for the resistor ends and both comparators' input gates on FB
XCB2 FB VSS sky130_fd_pr__cap_mim_m3_1 w=15.50 l=15.50
XCB3 FB VSS sky130_fd_pr__cap_mim_m3_1 w=15.50 l=15.50
.ends alfpump_divider
