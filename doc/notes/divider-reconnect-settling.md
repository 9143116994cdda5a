# Regulation point drifting after wake-up

At wake-up the divider reconnects with VOUT at VDD, and VOUT then climbs to 3.0 V in about 1.5 us. With the top compensation units at 15.66 um, FB lagged that step and read VOUT low by 5.6 to 9.3 mV just after the climb. The error decayed with a time constant of 5 to 8 us, so the loop first regulated high and then drifted down over about 20 us, and the ripple figure of a short run took part of that drift in.

Cause: the compensation matched the capacitors to the resistor ratio with 30 fF allowed for the comparator gate and the resistor ends on FB, but the res_xhigh_po units carry a distributed capacitance of their own to the substrate, about 5 fF each, which delays the top string more than the bottom one.

Fix: the two top units are 15.70 um square, 0.6% more capacitance. We ran a scratch deck of the divider alone (VOUT ramped from VDD to 3.0 V through 100 ohm into 100 pF, the divider reconnected 0.1 us before, two 3/0.5 um comparator gates on FB) and read the FB error referred to VOUT:

| Corner | 15.66 um, at 2 us | 15.66 um, at 20 us | 15.70 um, at 2 us | 15.70 um, at 10 us | 15.70 um, at 20 us |
|---|---|---|---|---|---|
| tt | -7.7 mV | -0.5 mV | -0.4 mV | 0.0 mV | 0.1 mV |
| ss_cold | -9.3 mV | -1.2 mV | -1.5 mV | -0.5 mV | 0.0 mV |
| ff_hot | -5.6 mV | -0.2 mV | 1.2 mV | 0.3 mV | 0.0 mV |
| ff, 1.98 V, -40 C | -5.8 mV | -0.1 mV | 1.0 mV | 0.4 mV | 0.2 mV |

A step of 0.04 um in the unit moves the error by about 7 mV, so the size must be kept to the hundredth of a micron when the divider is drawn. The divider's settling row (`divider_settle`, 25 ns after a 40 mV step) stays met, at 0.33 mV at tt and 0.15 to 0.53 mV over the crossings.
