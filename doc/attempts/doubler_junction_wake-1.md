# Wake-up junction bias, attempt 1: top-plate well switches with a bottom-plate bootstrap

Change tried: each transfer switch in a well of its own, with the two well switches of the plan (well to its top plate gated by the other top plate, well to VOUT gated by its own top plate, both pfet_g5v0d10v5 2/0.5 um) and a 0.2 pF bootstrap capacitor from its own bottom plate to the well.

Run: a scratch copy of the doubler testbench, drivers and doubler on the schematic, VOUT held at 3.0 V for regulation and a 100 pF rail from VDD for wake-up, wells starting 0.3 V under VDD.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Peak junction bias, wake-up | 1.00 V | 1.09 V | 0.87 V |
| Peak VOUT-to-well bias, regulation | 0.89 V | 1.01 V | 0.81 V |
| Overhead a toggle | 0.71 pC | 0.72 pC | 0.74 pC |

Result: missed, and worse than the well on VOUT. The falling edge of the bottom plate kicks the well down by about a volt, and the well-to-VOUT switch, gated by a top plate that only falls to VDD, has no drive in wake-up. In regulation the well-to-plate switch still conducts at the start of a falling edge and drags the well down with the plate.
