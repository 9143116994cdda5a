.subckt alfpump_doubler VDD VSS VOUT BA BB

* CHARGE SWITCHES
* Isolated p-well and deep n-well both on VDD. The body is the source while a
* switch conducts, so there is no body effect at 1.62 V, and a top plate that
* dips under VDD forward-biases its drain towards VDD, where the channel sends charge anyway.
XMNA TA TB VDD VDD sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=4
+ ad=3.0 as=4.5 pd=12.6 ps=18.9
XMNB TB TA VDD VDD sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=4
+ ad=3.0 as=4.5 pd=12.6 ps=18.9

* TRANSFER SWITCHES
* n-wells on VOUT. Gate drive is only VOUT - VDD in regulation, so 40 um for a
* transfer that settles within 25 ns at every corner.
XMPA TA TB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=8
+ ad=6.0 as=7.5 pd=26.4 ps=33.0
XMPB TB TA VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=8
+ ad=6.0 as=7.5 pd=26.4 ps=33.0

* FLYING CAPACITORS
* 5 pF each: about 45 mV a transfer into 100 pF at 1.98 V, and 11 uA at
* ss_cold with the threshold 3 sigma high and the MIM 10% low
XCA TA BA sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCB TB BB sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* WIRE ESTIMATES
CWBA BA VSS 60f ; metal3 bottom plate to substrate
CWBB BB VSS 60f
CWTA TA VSS 15f ; top-plate straps
CWTB TB VSS 15f
.ends alfpump_doubler
