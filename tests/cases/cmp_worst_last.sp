Known-answer waveforms for the comparator delay and kickback, worst last

* The same waveforms as cmp_known.sp with the slower sign last: OUTP wins
* decision 5 after 1 ns and OUTN decision 11 after 3 ns. The kicks are +1.1 and
* -1.2 mV around decision 5 and +1.3 and -2.7 mV around decision 11.

.param vdd=1.8
.csparam tper=50n tedge=1n tramp=750n tpeak=2.35u tend=3.95u tlow=4.35u tstop=4.75u

VDD vdd 0 {vdd}
IDD vdd 0 10u
VEV ev 0 pulse(0 {vdd} 10n 1n 1n 7n 50n)
REV ev 0 1.8k

VINN inn 0 1.2
VINP inp 0 pwl(0n 1.201 219n 1.201 220n 1.2021 222n 1.2021 223n 1.201 234n 1.201
+ 235n 1.1998 237n 1.1998 238n 1.201 269n 1.201 270n 1.207 272n 1.207
+ 273n 1.201 300n 1.201 301n 1.199 519n 1.199 520n 1.2003 522n 1.2003
+ 523n 1.199 534n 1.199 535n 1.1963 537n 1.1963 538n 1.199 700n 1.199
+ 750n 1.18 2350n 1.22 3950n 1.18 4800n 1.18)
VOUTP outp 0 pwl(0n 0 210.5n 0 212.5n 1.8 218n 1.8 219n 0 511n 0
+ 513n 0.6 516n 0 1512.5n 0 1514.5n 1.8 1518n 1.8 1519n 0
+ 4800n 0)
VOUTN outn 0 pwl(0n 0 211n 0 213n 0.6 216n 0 512.5n 0 514.5n 1.8
+ 518n 1.8 519n 0 3012.5n 0 3014.5n 1.8 3018n 1.8 3019n 0
+ 4800n 0)

.tran 0.5n 4.8u 0 1n
.control
run
.include ../../benches/cmp.inc
.endc
.end
