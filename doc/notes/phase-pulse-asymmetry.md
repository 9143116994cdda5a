# Phase pulse width depended on the clock edge

The first pulse generator had one RC line that followed ACLK, so it rose after one clock edge and fell after the other, and EV ended when a long-channel sense inverter tripped. With its resistor set for about 7 ns, a single block driving about 6 fF gave EV widths of 6.0 and 8.1 ns at tt, 7.4 and 11.6 ns at ss_cold, and 5.3 and 6.0 ns at ff_hot, after the rising and the falling clock edge. No resistor length fits all six between 6 and 10 ns.

Cause: the sense trips at 0.46 VDD at tt, 0.41 VDD at ss_cold and 0.51 VDD at ff_hot. At ss_cold the cold PMOS sets the low trip point, and its sizing hardly moves it, since both devices sit near threshold there. A falling ramp takes ln(1/m) time constants to reach the trip point m, so it is longest at ss_cold, where the high resistor corner lengthens it again. A rising ramp takes ln(1/(1-m)), which is shortest at ss_cold and cancels most of the resistor corner.

Fix: two lines. Each clock edge starts one line from 0 V, and the other edge empties it through a minimum NMOS, so only rising ramps are timed. EV is now 7.2 to 7.4 ns at tt, 8.8 to 9.0 ns at ss_cold and 6.7 ns at ff_hot, with the two edges within 0.15 ns of each other. The price is charge: both lines swing to VDD once a period, and at tt the block drew 67 fC per edge against 49 fC with one line, with the same EV load (phase-charge.md). ngspice drops the temperature coefficient of res_xhigh_po (the same resistor reads 1.106 Mohm at -40, 27 and 85 C). By the kit's own tc1 of about -2.5e-3/K it is 18% higher at -40 C and 13% lower at 85 C than at 25 C, which would put the widths near 10.5 ns at ss_cold and 5.8 ns at ff_hot in silicon. That margin is not closed.
