Model bench charge per transfer from known current pulses

* PH rises every 100 ns from 100 ns. Each held output takes a 4 ns trapezoid
* 10 ns after every PH edge, so eight of them fall between the third and the
* seventh rise: 4, 3, 2, 1 and 5 pC a transfer. A window taken on falling
* edges would run past the end of the run.
VPH ph 0 pulse(0 1.8 100n 1n 1n 49n 100n)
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
