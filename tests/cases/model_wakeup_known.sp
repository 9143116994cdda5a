Model bench wake-up figure from a known ramp

* PD crosses 0.9 V at 0.5005 us and VOUT ramps from 1.8 V at 0.6 us to 2.9 V at
* 2.0 us, so it crosses 2.85 V at 1.936364 us and the wake-up is 1.435864 us.
VPD pd 0 pwl(0 1.8 0.5u 1.8 0.501u 0)
VOUT vout 0 pwl(0 1.8 0.6u 1.8 2.0u 2.9 2.1u 2.9)
R1 vout 0 1k

.tran 1n 2.1u 0 1n
.control
run
.include ../../benches/model_wakeup.inc
.endc
.end
