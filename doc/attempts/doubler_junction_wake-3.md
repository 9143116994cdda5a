# Wake-up junction bias, attempt 3: bottom-plate well switch, kick on every toggle

Change tried: the well-to-VOUT switch (pfet_g5v0d10v5, 0.84 to 1/0.5 um) gated by its own bottom plate, so that it conducts whenever that plate is low. The kick inverter is driven from the plate driver's own predriver, so it rises with the plate, and falls slowly through a 0.42/12 um NMOS. The kick ran on every toggle, in regulation too.

Run: the same scratch testbench as attempt 1.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Peak junction bias, wake-up (0.08 pF) | 0.36 V | 0.48 V | 0.35 V |
| Peak junction bias, regulation (0.08 pF) | 0.13 V | 0.13 V | 0.11 V |
| Overhead a toggle (0.08 pF) | 0.57 pC | 0.57 pC | 0.59 pC |

Result: missed at ss_cold, and the overhead row (at most 0.54 pC) was missed at every corner, because the kick cost 0.15 pC and the well's swing another 0.08 pC a toggle in regulation. A larger capacitor lowered the wake-up bias and raised the overhead further.

We also tried gating the kick with a detector of VOUT above VDD plus a PMOS threshold, so that it would stop by itself in regulation. At ff_hot VOUT - VDD is 1.02 V, the threshold of the detector itself, so the detector never settled (0.41 V on its output in regulation), and the series enable slowed the kick (0.64 to 1.08 V in wake-up). It was dropped.

The scheme that was kept, in `doc/notes/doubler-switched-wells.md`, takes the bottom-plate well switch and the predriver kick from this attempt, and runs the kick only in wake-up.
