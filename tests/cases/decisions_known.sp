Known-answer waveforms for the count of decisions against toggles

* EV rises every 50 ns from 100 ns, 8 ns wide, and the run ends at 500 ns. RUN
* rises at 160 ns. The low decision at 100 ns comes before RUN and holds the pump.
* Then: high and no toggle; low and one toggle; high with a toggle (error); low
* with none (error); high with two toggles (two errors); low and one toggle; and
* in the last interval low and one toggle. So 4 errors, 6 toggles, 4 low decisions.

VDD vdd 0 1.8
VEV ev 0 pulse(0 1.8 100n 0.5n 0.5n 8n 50n)
VOUTN outn 0 pwl(0 0 102n 0 102.5n 1.8 107n 1.8 107.5n 0
+ 202n 0 202.5n 1.8 207n 1.8 207.5n 0 302n 0 302.5n 1.8 307n 1.8 307.5n 0
+ 402n 0 402.5n 1.8 407n 1.8 407.5n 0 452n 0 452.5n 1.8 457n 1.8 457.5n 0)
VPH ph 0 pwl(0 0 210n 0 210.5n 1.8 265n 1.8 265.5n 0 360n 0 360.5n 1.8
+ 380n 1.8 380.5n 0 410n 0 410.5n 1.8 460n 1.8 460.5n 0)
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
