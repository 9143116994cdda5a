Known-answer waveforms for READY's delay and the output when it rises

* PD falls through half the 1.8 V supply at 1.0005 us and rises again at 6.0005 us.
* READY has a short pulse while PD is still high, which the measure must pass over,
* then rises through 0.9 V at 4.001 us and falls at 6.001 us. So READY comes
* 3.0005 us after release, with VOUT at 3.0001 V on its ramp from 2.9 V at 3 us to
* 3.1 V at 5 us. Either swapped edge, or the pulse before release, gives another answer.

VDD vdd 0 1.8
VPD pd 0 pwl(0 1.8 1u 1.8 1.001u 0 6u 0 6.001u 1.8 8u 1.8)
VREADY ready 0 pwl(0 0 200n 0 202n 1.8 300n 1.8 302n 0 4u 0 4.002u 1.8 6u 1.8 6.002u 0 8u 0)
VOUT vout 0 pwl(0 1.8 1u 1.8 3u 2.9 5u 3.1 8u 3.1)

.tran 1n 8u
.control
run
.include ../../benches/ready.inc
.endc
.end
