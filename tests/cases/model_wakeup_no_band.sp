Model bench wake-up figure from an output that stops short of its band

* The same ramp as model_wakeup_known.sp, levelling at 2.8 V
VPD pd 0 pwl(0 1.8 0.5u 1.8 0.501u 0)
VOUT vout 0 pwl(0 1.8 0.6u 1.8 1.873u 2.8 2.1u 2.8)
R1 vout 0 1k

.tran 1n 2.1u 0 1n
.control
run
.include ../../benches/model_wakeup.inc
.endc
.end
