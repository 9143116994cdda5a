# Doubler delivering no charge at ss_cold

The first plate drivers turned their output devices on through long-channel gate drivers, for slow edges and break-before-make. In the doubler bench at ss_cold, with VOUT held at 3.0 V, the pump delivered -0.20 pC a toggle (charge flowed back from VOUT) and drew 1.03 pC from VDD. At tt it delivered 1.82 pC of an ideal 2.34 pC.

Cause: the rising plate moved 0.6 ns (tt) to 1.5 ns (ss_cold) ahead of the falling one, from one extra inverter in the phase split and from the unequal weak pull-up and pull-down. While the other top plate was still high, the charge switch on the rising side stayed on and returned the charge to VDD. At ss_cold the top plate then never rose above VOUT. Wider transfer switches made it worse (-0.66 pC at 200 um).

Fix: the phase split drives one plate through a second inverter and the other through an always-on pass gate of the same delay, and each plate driver is a plain two-stage buffer whose small last stage (5 um, 1.6 um) sets the plate edge. The plates now move together. The pump delivers 1.10 pC at ss_cold, 2.80 pC at tt and 4.08 pC at ff_hot (5 pF flying capacitors), and the charge drawn beyond twice the transfer is 0.34 to 0.36 pC a toggle.
