# Phase EV dipped at power-down entry

At ss_cold the bench counted 6 EV pulses that crossed 10% of VDD without reaching 90%. All were at the moment PD rose again, 1020 ns into the run. EV was ending the pulse of the last rising clock edge, fell to 0.37 V, and rose to VDD again for another 9 ns.

Cause: PD resets the arming chain, ARMEDB rises and pulls ACLK low. The falling ACLK starts the second line, which is a new evaluate pulse, while the first one is still ending. At ss_cold the 9 ns pulse reaches the PD edge, so the two merge into one pulse with a notch. The comparator would see a partial reset followed by another decision, made during power-down.

Fix: PD now holds EV low directly, with a PMOS in series with both pull-up branches of the EV gate and an NMOS from EV to VSS. A pulse running at entry is cut short, and no new one starts. The bench judges pulse widths and runts only while PD is low, since entering power-down may end a pulse early by design. Runts are now 0 at all three corners.
