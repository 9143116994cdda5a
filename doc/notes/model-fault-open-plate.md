# Planted fault that opened the flying capacitors

The first planted fault for the model drew the flying capacitor units 20.83 um wide instead of 24.83 um in the doubler's layout script, meant to lower the effective flying capacitance by a sixth. In a scratch copy the held-output deck then gave charges of -0.003 to -42 pC a transfer, and the decision deck failed on a missing transfer.

Cause: the top-plate straps of the doubler script sit at fixed offsets from the array centre, and the narrower units no longer reach under them, so the flying capacitors lost their top-plate connection. A fault must move a figure past its row, and a pump with open plates only crashes the bench.

Fix: the planted fault is a resistor unit of the divider drawn 152.8 um long instead of 162.8 um, which moves the threshold that the model takes and fails the model_threshold row with a figure (3.028 V against at most 3.0125 V).
