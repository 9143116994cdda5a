Model bench charge per transfer with PH stuck low

* The currents of model_pump_known.sp, but PH never rises, so there is no window
VPH ph 0 pwl(0 0 0.72u 0 0.73u 1.8)
VOUT1 out1 0 1.9
I1 0 out1 pulse(0 1m 110n 1n 1n 3n 50n)
VOUT2 out2 0 2.5
I2 0 out2 pulse(0 0.75m 110n 1n 1n 3n 50n)
VOUT3 out3 0 2.9
I3 0 out3 pulse(0 0.5m 110n 1n 1n 3n 50n)
VOUT4 out4 0 3.1
I4 0 out4 pulse(0 0.25m 110n 1n 1n 3n 50n)
VOUT5 out5 0 2.2
I5 0 out5 pulse(0 1.25m 110n 1n 1n 3n 50n)

* A 50 pF rail charged by 1 uA
CRAIL rail 0 50p
IRAIL 0 rail 1u
.ic v(rail)=2.0

.tran 0.1n 0.72u 0 0.1n
.control
run
.include ../../benches/model_pump.inc
.endc
.end
