# Divider compensation trimmed for the load on FB

With a minimum disconnect (0.42 um) the operating point at tt read a ratio of 0.39957, which moves the regulation threshold up by 3 mV. With a 2 um disconnect and equal 0.5 pF units in both capacitors, FB trailed a 40 mV VOUT step by 1.7 mV at VOUT 25 ns after the step, at tt.

Cause: the minimum disconnect drops 4.7 mV at 0.25 uA (19 kohm). At 2 um it still made FB trail the step by a few ns, charging the 0.6 pF of the two capacitors in series. The comparator gate and the resistor ends put about 30 fF more on FB, so the capacitive ratio sat below the resistive one until the resistors caught up, with a time constant of about 7 us.

Fix: the disconnect is 4 um wide (2 kohm at 3 V), and the three bottom units are 15.50 um square against 15.66 um on top, 2% short. The ratio reads 0.40011 to 0.40014 over the corners and the error 25 ns after the step is 0.35 to 0.47 mV at VOUT.
