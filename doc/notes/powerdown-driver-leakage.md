# Power-down current over its limit from the plate drivers

The first whole-circuit power-down run gave 283 nA at ff_hot, 1.98 V and 85 C, against 200 nA. Separate supplies for each block showed the plate drivers drawing 260 nA, the phase logic 15 nA, the comparator 7 nA and the rest under 1 nA.

Cause: in power-down the phase is reset, so one plate sits low and the other high, and the 4 um core PMOS of the low plate's driver leaks about 190 nA at ff_hot.

Fix: the last-stage PMOS of each plate driver is a pfet_01v8_hvt, 5 um wide so that the rising and falling plate edges stay matched. The power-down current is 96 nA at ff_hot, and the doubler's charge a toggle and junction bias did not move by more than 3%.
