# VOUT lagging the supply ramp with a small PD switch

With a 4 um PD switch, VOUT ended the 2 us supply ramp 0.82 V below VDD at tt. The first cut had been sized only for the 1 uA leak in power-down, where it drops 4 mV.

Cause: the switch conducts only once VDD passes its threshold, about 1 V, so VOUT sits near zero for half the ramp. In the rest of the ramp the switch must charge the 100 pF rail capacitor at close to 100 uA, with little gate drive.

Fix: the switch is 40 um wide in four fingers. The lag at the end of the ramp is now 28 to 54 mV over the three corners, and the lag below the threshold (0.72 to 0.93 V peak) is unchanged, since no switch on these devices can conduct there. The larger switch leaks at most 0.74 nA from VOUT in operation, at ff_hot.
