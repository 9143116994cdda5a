Known-answer waveforms for the pull-down junction figures, worst last

* The waveforms of modes_pull_known.sp with every junction pair in the other order:
* 170 (TA over NWA), 110 (TB over NWB), 290 and 190 mV (VOUT over the wells, whose
* dips the plates follow), and the drains at 340 and 100 mV under VDD, the worst of
* all taken last.

VDD vdd 0 1.8
VPD pd 0 pwl(0 1.8 1u 1.8 1.001u 0 20u 0 20.001u 1.8 21u 1.8)
VREADY ready 0 pwl(0 0 3u 0 3.001u 1.8 20u 1.8 20.001u 0 21u 0)
VPULL pull 0 pwl(0 0 10u 0 10.001u 1 10.3u 1 10.301u 0 21u 0)
VOUT vout 0 pwl(0 1.8 2u 1.8 2.5u 3 4.9u 3 5u 2.9 5.1u 3 6.1u 3 6.2u 2.95 6.3u 3
+ 10.0005u 3 10.0305u 2.0 10.3005u 2.0 12.3005u 2.9 12.5u 3 20u 3 20.1u 1.8 21u 1.8)
VEV ev 0 pulse(0 1.8 10.05u 0.5n 0.5n 8n 100n)
VOUTN outn 0 0
VPH ph 0 pwl(0 0 1.5u 0 1.501u 1.8 4.5u 1.8 4.501u 0 5.5u 0 5.501u 1.8 7u 1.8 7.001u 0
+ 10.08u 0 10.081u 1.8 11u 1.8 11.001u 0 21u 0)

* LOAD AND SUPPLY CURRENTS
VLOAD loadtop 0 1
VIL loadtop loadend 0
ILOAD loadend 0 pwl(0 0 6u 0 6.01u 10u 21u 10u)
VSUPPLY supplytop 0 0
VIDD supplytop supplyend 0
IRETURN 0 supplyend pwl(0 0 15u 0 15.001u 50m 15.002u 0 20.001u 0 20.003u 20m 20.021u 0 21u 0)

* KICK, PLATE AND WELL NODES
.subckt pump_nodes top_a top_b well_a well_b
RTA top_a ta 1
RTB top_b tb 1
RNWA well_a nwa 1
RNWB well_b nwb 1
.ends

.subckt top_nodes top_a top_b well_a well_b kick_a
XPUMP top_a top_b well_a well_b pump_nodes
RKA kick_a ka 1
.ends

XDUT ta tb nwa nwb kickin top_nodes
VKA kickin 0 pwl(0 0 2u 0 2.001u 1.8 2.01u 1.8 2.011u 0 4u 0 4.001u 1.8 4.01u 1.8 4.011u 0
+ 8u 0 8.001u 1.8 8.01u 1.8 8.011u 0 10.5u 0 10.501u 1.8 10.51u 1.8 10.511u 0
+ 11u 0 11.001u 1.8 11.01u 1.8 11.011u 0 21u 0)
VTA ta 0 pwl(0 1.8 2u 1.8 2.5u 3 4.9u 3 5u 2.9 5.1u 3 5.499u 3 5.5u 3.5 5.51u 3.5 5.511u 3 6.1u 3
+ 6.2u 2.95 6.3u 3 10.0005u 3 10.0305u 2.0 10.099u 2.0 10.1u 2.17 10.11u 2.17 10.111u 2.0 10.3005u 2.0 12.3005u 2.9
+ 12.5u 3 13.499u 3 13.5u 1.46 13.51u 1.46 13.511u 3
+ 14.499u 3 14.5u 2.71 14.51u 2.71 14.511u 3 20u 3 20.1u 1.8 20.5u 1.8 20.501u 1.0 20.51u 1.0 20.511u 1.8 21u 1.8)
VTB tb 0 pwl(0 1.8 2u 1.8 2.5u 3 4.9u 3 5u 2.9 5.1u 3 6.1u 3 6.2u 2.95 6.3u 3
+ 10.0005u 3 10.0305u 2.0 10.039u 2.0 10.04u 1.2 10.045u 1.2 10.046u 2.0 10.199u 2.0 10.2u 2.11 10.21u 2.11 10.211u 2.0 10.3005u 2.0 12.3005u 2.9
+ 12.5u 3 13.999u 3 14u 1.7 14.01u 1.7 14.011u 3
+ 14.999u 3 15u 2.81 15.01u 2.81 15.011u 3 20u 3 20.1u 1.8 21u 1.8)
VNWA nwa 0 pwl(0 1.8 2u 1.8 2.5u 3 4.9u 3 5u 2.9 5.1u 3 6.1u 3 6.2u 2.95 6.3u 3
+ 10.0005u 3 10.0305u 2.0 10.3005u 2.0 12.3005u 2.9 12.5u 3 14.499u 3 14.5u 2.71 14.51u 2.71 14.511u 3
+ 20u 3 20.1u 1.8 21u 1.8)
VNWB nwb 0 pwl(0 1.8 2u 1.8 2.5u 3 4.9u 3 5u 2.9 5.1u 3 6.1u 3 6.2u 2.95 6.3u 3
+ 10.0005u 3 10.0305u 2.0 10.3005u 2.0 12.3005u 2.9 12.5u 3 14.999u 3 15u 2.81 15.01u 2.81 15.011u 3
+ 20u 3 20.1u 1.8 21u 1.8)

.tran 0.5n 21u
.control
run
let pulldown = 1
let ev = v(ev)
let outn = v(outn)
let ph = v(ph)
.include ../../benches/modes.inc
.endc
.end
