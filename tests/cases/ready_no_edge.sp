READY that never rises after PD release

* The waveforms of ready_known.sp with READY low from the release on. Only the
* pulse while PD is still high remains, and it must not count.

VDD vdd 0 1.8
VPD pd 0 pwl(0 1.8 1u 1.8 1.001u 0 6u 0 6.001u 1.8 8u 1.8)
VREADY ready 0 pwl(0 0 200n 0 202n 1.8 300n 1.8 302n 0 8u 0)
VOUT vout 0 pwl(0 1.8 1u 1.8 3u 2.9 5u 3.1 8u 3.1)

.tran 1n 8u
.control
run
.include ../../benches/ready.inc
.endc
.end
