Known-answer waveforms for the comparator figures, worst first

* EV rises every 50 ns, crossing mid-supply at 10.5 ns + (n - 1)*50 ns for
* decision n. The supply draws 10 uA, 500 fC a decision, and EV feeds 1.8 kOhm,
* so 3 pC flows in the 5 ns around its 5th edge.
*
* At decision 5 OUTP rises 3 ns after EV while OUTN starts up to 0.6 V and
* falls back. At decision 11 OUTN wins after 1 ns and OUTP falls back, so the
* slower sign gives 3 ns.
*
* INP - INN is +1 mV around decision 5 with pulses of +2.5 and -1.1 mV, and
* -1 mV around decision 11 with +1.2 and -1.3 mV. A 6 mV pulse at 270 ns lies
* outside both windows. The sweep runs from -20 mV at 750 ns to +20 mV at
* 2.35 us and back to -20 mV at 3.95 us. OUTP flips at decision 31 and OUTN at
* decision 61, where the sampled differences give offsets of -1.6375 and
* 4.1375 mV, 1.25 mV on average. Neither output rises after the sweep.

.param vdd=1.8
.csparam tper=50n tedge=1n tramp=750n tpeak=2.35u tend=3.95u tlow=4.35u tstop=4.75u

VDD vdd 0 {vdd}
IDD vdd 0 10u
VEV ev 0 pulse(0 {vdd} 10n 1n 1n 7n 50n)
REV ev 0 1.8k

VINN inn 0 1.2
VINP inp 0 pwl(0n 1.201 219n 1.201 220n 1.2035 222n 1.2035 223n 1.201 234n 1.201
+ 235n 1.1999 237n 1.1999 238n 1.201 269n 1.201 270n 1.207 272n 1.207
+ 273n 1.201 300n 1.201 301n 1.199 519n 1.199 520n 1.2002 522n 1.2002
+ 523n 1.199 534n 1.199 535n 1.1977 537n 1.1977 538n 1.199 700n 1.199
+ 750n 1.18 2350n 1.22 3950n 1.18 4800n 1.18)
VOUTP outp 0 pwl(0n 0 212.5n 0 214.5n 1.8 218n 1.8 219n 0 511n 0
+ 513n 0.6 516n 0 1512.5n 0 1514.5n 1.8 1518n 1.8 1519n 0
+ 4800n 0)
VOUTN outn 0 pwl(0n 0 211n 0 213n 0.6 216n 0 510.5n 0 512.5n 1.8
+ 518n 1.8 519n 0 3012.5n 0 3014.5n 1.8 3018n 1.8 3019n 0
+ 4800n 0)

.tran 0.5n 4.8u 0 1n
.control
run
.include ../../benches/cmp.inc
.endc
.end
