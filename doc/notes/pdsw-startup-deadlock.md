# PD switch stuck off at start-up behind its gate buffer

With the first gate buffer, the switch gate was driven only by an inverter on VOUT with DIVOFF as its input. At ss_cold the supply ramp with PD high ended with VOUT stuck at 0.81 V, 0.81 V below VDD, and the block drew 0.78 uA from VDD in power-down. At tt VOUT was still 1.0 V behind VDD at the end of the 2 us ramp.

Cause: the buffer takes its supply from VOUT, and its NMOS needs DIVOFF, which is at most VOUT, above its threshold to pull the gate down. Until then the gate floats and is coupled up with the wells, the switch stays off, and VOUT gets no higher. The self-biased loop had no way in from VDD.

Fix: XMNP pulls the gate low straight from PD, a VDD-domain signal, as the shifter's own XMNA does. The switch now turns on as soon as VDD passes its threshold. The ramp ends with VOUT 54 mV below VDD at ss_cold, 33 mV at tt and 28 mV at ff_hot, and the power-down current is back to 0.01 to 0.19 nA.
