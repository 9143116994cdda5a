Comparator delay from outputs that never leave reset

* The waveforms of cmp_known.sp with OUTP and OUTN held low, so no decision
* is ever taken.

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
VOUTP outp 0 pwl(0n 0 4800n 0)
VOUTN outn 0 pwl(0n 0 4800n 0)

.tran 0.5n 4.8u 0 1n
.control
run
.include ../../benches/cmp.inc
.endc
.end
