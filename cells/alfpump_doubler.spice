.subckt alfpump_doubler VDD VSS VOUT BA BB KA KB

* CHARGE SWITCHES
* Isolated p-well and deep n-well both on VDD. The body is the source while a
* switch conducts, so there is no body effect at 1.62 V, and a top plate that
* dips under VDD forward-biases its drain towards VDD, where the channel sends charge anyway.
* 16 um, because each switch's gate loads the opposite top plate. Slow and cold,
* a top plate still comes within 1 mV of VDD 25 ns after its bottom plate falls.
XMNA TA TB VDD VDD sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=4
+ ad=2.4 as=3.6 pd=10.6 ps=15.9
XMNB TB TA VDD VDD sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=4
+ ad=2.4 as=3.6 pd=10.6 ps=15.9

* TRANSFER SWITCHES
* Gate drive is only VOUT - VDD in regulation, so 50 um for a transfer of the
* 5.9 pF capacitors that settles within 25 ns at every corner. Each sits in an
* n-well of its own.
XMPA TA TB VOUT NWA sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=10
+ ad=7.5 as=9.0 pd=33.0 ps=39.6
XMPB TB TA VOUT NWB sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=10
+ ad=7.5 as=9.0 pd=33.0 ps=39.6

* WELL SWITCHES
* Each well sits on VOUT while its own bottom plate is low, and in regulation also
* while it is high. In wake-up the kick lifts the well ahead of the rising top plate,
* because the cross-coupled gate turns the switch on only a threshold over VOUT.
XMWA NWA BA VOUT NWA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWB NWB BB VOUT NWB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCKA NWA KA sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.3 pF
XCKB NWB KB sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* FLYING CAPACITORS
* 5.9 pF each. At 1.62 V with the threshold 3 sigma high (3.055 V) a capacitor
* has only 2 VDD - VOUT = 0.185 V of headroom, while its top plate's parasitics
* lose their charge over VOUT - VDD, eight times that, so the current grows
* faster than the capacitor. The size is set by that corner with the MIM low,
* against the ripple at 1.98 V. Each is four 27 um units, because the kit's
* generator stops at 30 um.
XCA TA BA sky130_fd_pr__cap_mim_m3_1 w=27 l=27 m=4
XCB TB BB sky130_fd_pr__cap_mim_m3_1 w=27 l=27 m=4

.ends alfpump_doubler
