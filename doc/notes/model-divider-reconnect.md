# Model threshold taken on the capacitor ratio

The first extraction deck of the decision timing released PD and reconnected the divider together, 25 ns into the run. A scratch run with one bottom resistor unit of the divider 6% short moved the measured divider ratio only from 0.3993 to 0.3986, and the threshold drifted out of the 20 mV ramp, so the run failed on a missing crossing instead of giving a figure.

Cause: on reconnection FB steps to the capacitor ratio of the compensated divider and reaches the resistor ratio only with the string's time constant of tens of microseconds. The deck lasts 3 us, so it measured the capacitors, which a resistor slip does not touch.

Fix: the divider is connected from the operating point on, so FB starts at the resistor ratio that holds in regulation, and the threshold ramp spans 2.94 to 3.06 V in 3.75 mV decisions. With the short unit the deck now gives a ratio of 0.3962 and a threshold of 3.028 V against 2.998 V, and the model_threshold row fails as it should.
