# Supply tap: the strings' own capacitance broke the compensation

## What we saw

The first supply tap had 1.5 pF of MIM from VSUP to VDD and 1.1 pF from VSUP to VSS, the 15 to 11 of its resistor ratio. In the power-down switch bench, 26 us after a 2 us supply ramp, VSUP read 0.5518 of VDD at tt against 15/26 = 0.5769, 4.4% low. The level comparator would then have tripped near 1.38 VDD instead of 1.44 VDD for about a hundred microseconds after every supply step.

A 100 mV step of VDD with the tap settled showed the same fault. VSUP moved 3.7 mV less than 15/26 of the step at once and recovered with the tap's time constant of about 60 us.

## Cause

Each res_xhigh_po unit is 488 um of poly over field oxide. The kit puts 15 fF of it to the substrate at the unit's ends, 0.4 pF over the 26 units. To first order a string with distributed capacitance C to the substrate looks from its ends like C/2 to the substrate at each end and -C/6 across. So the 11 top units and 15 bottom units add about 0.16 pF from VSUP to VSS and take 0.03 pF from the top side. The MIM ratio was right and the node's ratio was not.

## Fix

For the 26-unit tap we shrank the two bottom MIM units from 16.47 um to 15.05 um square, 0.55 pF to 0.45 pF each, with the three top units of 15.70 um kept. The node's capacitance stays about 2.6 pF, so it still matches FB's.

| Bottom unit side (um) | VSUP error 5 us after a 100 mV VDD step, tt (mV) | ff_hot (mV) |
|---|---|---|
| 16.47 | -3.66 | -3.34 |
| 15.50 | -1.29 | -1.00 |
| 15.00 | -0.05 | 0.22 |
| 14.80 | 0.45 | 0.72 |

The error is in mV at VSUP, against 5.77 mV expected from the step. We took 15.05 um, between the zeros at tt and ff_hot.

The tap has since become two long resistors, 5265 um and 7326 um, for VSUP = 0.582 VDD, with bottom units of 16.30 um. The kit lumps each resistor's capacitance at its two ends, so VSUP now carries about 0.2 pF of it to VSS and none across. The same step gives the following.

| Bottom unit side (um) | tt (mV) | ff_hot (mV) |
|---|---|---|
| 16.30 | -3.91 | not run |
| 14.80 | -0.30 | 0.02 |
| 14.60 | 0.19 | 0.50 |

Here 5.82 mV is expected, so 16.30 um moves VSUP 67% of the way at once. Bottom units of 14.7 um would null it at both corners.

## Two long resistors

The tap was then redrawn as one 19 Mohm and one 26 Mohm res_xhigh_po, at 0.582 of VDD, to cut the whole-circuit run time. The same effect holds: with bottom units of 16.30 um, the MIM ratio alone, a 100 mV step of VDD gave -3.9 mV against the 5.82 mV expected at tt. The bottom units are 14.70 um, between the two sizes that were run in the pdsw bench: 14.6 um gave 0.19 and 0.50 mV at tt and ff_hot, and 14.8 um gave -0.30 and 0.02 mV. 14.70 um itself has not been run on a step.
