Known-answer waveforms for the regulation figures

* PD falls at 1 us. VOUT ramps from VDD at 1 us to 3.0 V at 2 us, so it enters
* the band (2.85 V) at 1.875 us and the wake-up is 0.875 us. Then it runs as a
* sawtooth between 2.98 and 3.02 V with a 0.5 us period: a 10 ns rise and a
* straight fall. The supply draws 5 uA and a 10 pC pulse at each rise, 25 uA
* over whole periods, and the load 10 uA, so between like points of the
* sawtooth the efficiency is 30 uW over 45 uW.
.param vdd=1.8 iload=10u

VDD vdd 0 {vdd}
IDD vdd 0 5u
IPUMP vdd 0 pulse(0 1m 2.2395u 1n 1n 9n 0.5u)
VPD pd 0 pwl(0 1.8 1u 1.8 1.001u 0)
VOUT vout 0 pwl(0 1.8 1u 1.8 2u 3.0 2.24u 2.98
+ 2.25u 3.02 2.74u 2.98 2.75u 3.02 3.24u 2.98 3.25u 3.02 3.74u 2.98 3.75u 3.02 4.24u 2.98
+ 4.25u 3.02 4.74u 2.98 4.75u 3.02 5.24u 2.98 5.25u 3.02 5.74u 2.98 5.75u 3.02 6.24u 2.98
+ 6.25u 3.02 6.74u 2.98 6.75u 3.02 7.24u 2.98 7.25u 3.02 7.74u 2.98 7.75u 3.02 8.24u 2.98
+ 8.25u 3.02 8.74u 2.98 8.75u 3.02 9.24u 2.98 9.25u 3.02 9.74u 2.98 9.75u 3.02 10u 3.0)
VIL vout vil 0
ILOAD vil 0 {iload}

.tran 1n 10u 0 1n
.include ../../benches/regulation.inc
.end
