Known-answer waveforms for the late reference and late clock figures, worst first

* PD falls through half the 1.8 V supply at 1.0005 us. VOUT dips to 1.75 V at 2.2 us,
* 50 mV under VDD, then ramps to 3.0 V at 4 us. A deeper dip at 0.5 us, a plate pulse
* at 0.3 us, an OUTN pulse at 0.5 us and HIGHQ and READY pulses before release must
* all be passed over.

* After release the junctions peak at 210 (TA over NWA), 270 (TB over NWB), 120 and
* 130 mV (VOUT over the wells), and the charge switches' drains at 150 and 160 mV
* under VDD. The first low decision is the EV from 1.3 us to 1.308 us, inside which
* HIGHQ pulses to 0.4 V and READY to 0.3 V before; both rise fully afterwards.

VDD vdd 0 1.8
VPD pd 0 pwl(0 1.8 1u 1.8 1.001u 0)
VOUT vout 0 pwl(0 1.8 499n 1.8 500n 1.5 510n 1.5 511n 1.8 2u 1.8 2.2u 1.75 2.4u 1.8 4u 3 6u 3)
VEV ev 0 pulse(0 1.8 1.1u 0.5n 0.5n 8n 100n)
VOUTN outn 0 pwl(0 0 500n 0 500.5n 1.8 505n 1.8 505.5n 0 1.302u 0 1.3025u 1.8 1.307u 1.8 1.3075u 0
+ 1.402u 0 1.4025u 1.8 1.407u 1.8 1.4075u 0)
VHIGHQ highq 0 pwl(0 0 400n 0 401n 1.8 420n 1.8 421n 0 1.304u 0 1.305u 0.4 1.306u 0.4 1.307u 0
+ 1.5u 0 1.501u 1.8 6u 1.8)
VREADY ready 0 pwl(0 0 200n 0 201n 1.8 220n 1.8 221n 0 1.2u 0 1.201u 0.3 1.21u 0.3 1.211u 0
+ 4u 0 4.001u 1.8 6u 1.8)

* PLATE AND WELL NODES
.subckt pump_nodes top_a top_b well_a well_b
RTA top_a ta 1
RTB top_b tb 1
RNWA well_a nwa 1
RNWB well_b nwb 1
.ends

.subckt top_nodes top_a top_b well_a well_b
XPUMP top_a top_b well_a well_b pump_nodes
.ends

XDUT ta tb nwa nwb top_nodes
VTA ta 0 pwl(0 1.8 299n 1.8 300n 2.3 310n 2.3 311n 1.8 2u 1.8 2.2u 1.75 2.4u 1.8 4u 3
+ 4.499u 3 4.5u 3.21 4.51u 3.21 4.511u 3 4.899u 3 4.9u 1.65 4.91u 1.65 4.911u 3 6u 3)
VTB tb 0 pwl(0 1.8 2u 1.8 2.2u 1.75 2.4u 1.8 4u 3 4.599u 3 4.6u 3.27 4.61u 3.27 4.611u 3
+ 4.999u 3 5u 1.64 5.01u 1.64 5.011u 3 6u 3)
VNWA nwa 0 pwl(0 1.8 2u 1.8 2.2u 1.75 2.4u 1.8 4u 3 4.699u 3 4.7u 2.88 4.71u 2.88 4.711u 3 6u 3)
VNWB nwb 0 pwl(0 1.8 2u 1.8 2.2u 1.75 2.4u 1.8 4u 3 4.799u 3 4.8u 2.87 4.81u 2.87 4.811u 3 6u 3)

.tran 0.5n 6u
.control
run
let pulldown = 0
let ev = v(ev)
let outn = v(outn)
.include ../../benches/modes.inc
.endc
.end
