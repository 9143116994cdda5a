.subckt alfpump_doubler VDD VSS VOUT BA BB KA KB

* CHARGE SWITCHES
* Isolated p-well and deep n-well both on VDD. The body is the source while a
* switch conducts, so there is no body effect at 1.62 V, and a top plate that
* dips under VDD forward-biases its drain towards VDD, where the channel sends charge anyway.
XMNA TA TB VDD VDD sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=4
+ ad=3.0 as=4.5 pd=12.6 ps=18.9
XMNB TB TA VDD VDD sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=4
+ ad=3.0 as=4.5 pd=12.6 ps=18.9

* TRANSFER SWITCHES
* Gate drive is only VOUT - VDD in regulation, so 40 um for a transfer that
* settles within 25 ns at every corner. Each sits in an n-well of its own.
XMPA TA TB VOUT NWA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=8
+ ad=6.0 as=7.5 pd=26.4 ps=33.0
XMPB TB TA VOUT NWB sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=8
+ ad=6.0 as=7.5 pd=26.4 ps=33.0

* WELL SWITCHES
* Each well sits on VOUT while its own bottom plate is low, and in regulation also
* while it is high. In wake-up the kick lifts the well ahead of the rising top plate,
* because the cross-coupled gate turns the switch on only a threshold over VOUT.
XMWA NWA BA VOUT NWA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWB NWB BB VOUT NWB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCKA NWA KA sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.3 pF
XCKB NWB KB sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* FLYING CAPACITORS
* 5 pF each: about 45 mV a transfer into 100 pF at 1.98 V, and 11 uA at
* ss_cold with the threshold 3 sigma high and the MIM 10% low. Each is four
* 24.83 um units, because the kit's generator stops at 30 um, and the four
* hold the capacitance of one 49.85 um plate within 0.01%.
XCA TA BA sky130_fd_pr__cap_mim_m3_1 w=24.83 l=24.83 m=4
XCB TB BB sky130_fd_pr__cap_mim_m3_1 w=24.83 l=24.83 m=4

.ends alfpump_doubler
