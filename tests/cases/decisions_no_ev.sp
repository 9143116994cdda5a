Decision count with no EV pulse

* The waveforms of decisions_known.sp with EV held low, as from a phase block that
* never armed. No interval exists, so no count may be printed.

VDD vdd 0 1.8
VEV ev 0 0
VOUTN outn 0 0
VPH ph 0 pwl(0 0 210n 0 210.5n 1.8)
VRUN run 0 pwl(0 0 160n 0 160.5n 1.8)

.tran 0.1n 500n
.control
run
let ev = v(ev)
let outn = v(outn)
let ph = v(ph)
let run = v(run)
.include ../../benches/decisions.inc
.endc
.end
