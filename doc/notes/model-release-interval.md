# Model rail dropping at PD release

The first model wake-ups at tt took 1.70 us against 1.59 us for the transistors, 7% slow, with one transfer more than the transistor run needed to reach 2.85 V.

Cause: the rail was brought up to date only while PD was low, and the update at PD release took the whole power-down interval since the last update as running time. The load and the divider were integrated over it, so VOUT started about 50 mV under VDD after a 0.5 us power-down, and far lower after a millisecond, where the first duty-cycled run never reached READY at all.

Fix: the model keeps the state of the interval since its last update (running or powered down) and books a powered-down interval as I_PD on the supply only. The tt wake-up of the model went to 1.64 us with the same parameters, and the duty-cycled run reached READY in every cycle.
