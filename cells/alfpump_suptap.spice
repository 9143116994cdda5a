.subckt alfpump_suptap VDD VSS VSUP

* SUPPLY TAP
* VSUP = 0.582 VDD, where the level comparator trips at VOUT = 1.455 VDD. Each side is
* one long res_xhigh_po, 19 Mohm and 26 Mohm, for the power-down current. Two long
* resistors in place of 26 units cut the whole-circuit transient time by a fifth.
XRT VDD VSUP VSS sky130_fd_pr__res_xhigh_po w=0.35 l=5265 ; 10.78 units of 488.4 um
XRB VSUP VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=7326 ; 15 units of 488.4 um

* COMPENSATION
* C_top to C_bot as R_bot to R_top, so VSUP follows VDD steps at once. About 2.6 pF in
* all, FB's own capacitance, so a kick of the level comparator stays common-mode.
XCT1 VSUP VDD sky130_fd_pr__cap_mim_m3_1 w=15.70 l=15.70 ; 0.5 pF unit, bottom plate on VDD
XCT2 VSUP VDD sky130_fd_pr__cap_mim_m3_1 w=15.70 l=15.70
XCT3 VSUP VDD sky130_fd_pr__cap_mim_m3_1 w=15.70 l=15.70
XCB1 VSUP VSS sky130_fd_pr__cap_mim_m3_1 w=14.70 l=14.70 ; smaller than the ratio asks, because the resistors' own capacitance to the substrate adds here
XCB2 VSUP VSS sky130_fd_pr__cap_mim_m3_1 w=14.70 l=14.70
.ends alfpump_suptap
