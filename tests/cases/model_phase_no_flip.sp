Model bench threshold with no high decision in the ramp

.param tp=100n vref=1.2 tramp=1400n tstop=2050n
.csparam tp={tp} vref={vref} tramp={tramp}
.csparam tfall=625n ttoggle=725n trise=1025n tquiet=275n

* The waveforms of model_phase_known.sp, but HIGHQ stays low through the ramp,
* so there is no threshold to take.

* CLOCK, POWER-DOWN AND EV
* PD crosses at 25.5 ns, the clock rises through 0.9 V at 50.5 ns and falls at
* 100.5 ns, and EV rises 1 ns after every edge from the third, at 151.5 ns:
* one falling edge arms.
VCLK clk 0 pulse(0 1.8 50n 1n 1n 49n 100n)
VPD pd 0 pwl(0 1.8 25n 1.8 26n 0)
VEV ev 0 pulse(0 1.8 151n 1n 1n 5n 50n)

* DECISIONS
* HIGHQ falls 2 ns after the edge at 650.5 ns and rises 3 ns after the one at
* 1050.5 ns. The first high of the ramp crosses at 1703 ns, after the edge at
* 1700.5 ns, where the output is 3.000017 V, and 2.998350 V at the edge before:
* the threshold is 2.999183 V and the offset -0.3267 mV. OUTP rises 0.7 ns after EV.
VHIGHQ highq 0 pwl(0 0 152n 0 153n 1.8 652n 1.8 653n 0 1053n 0 1054n 1.8 1302n 1.8 1303n 0
+ 1702.5n 0 1703.5n 0)
VOUTP outp 0 pwl(0 0 1701.7n 0 1702.7n 1.8)

* HELD OUTPUT AND DIVIDER
* The bench's output steps, with 12.2 Mohm to ground and FB at 0.4 of it
VOUTS vout 0 pwl(0 3.05 625n 3.05 626n 2.95 1025n 2.95 1026n 3.05 1275n 3.05 1276n 2.99
+ 1400n 2.99 2000n 3.01)
RDIV vout 0 12.2meg
EFB fb 0 vout 0 0.4

* TRANSFERS
* 3.1 pC trapezoids into the output 9.5 ns after each edge from 650.5 ns, and
* 7.75 pC from the stage supply with each: an overhead of 1.55 pC. The one
* after the edge at 750.5 ns reaches 50% at 761.60 ns and 90% at 762.83 ns, which
* makes a 0.768 ns time constant starting 10.56 ns after the edge.
ITOGGLE 0 vout pulse(0 1m 660n 0.1n 0.1n 3n 50n)
VDDS vdds 0 1.8
ISTAGE vdds 0 pulse(0 2.5m 660n 0.1n 0.1n 3n 50n)
ILEAK vdds 0 2n

* QUIESCENT SUPPLIES
* 90 fC an edge from the phase logic and 45 fC from the comparator
VDDP vddp 0 1.8
IPHASE vddp 0 1.8u
VDDC vddc 0 1.8
ICMP vddc 0 0.9u

.tran 0.05n {tstop} 0 0.05n
.control
run
.include ../../benches/model_phase.inc
.endc
.end
