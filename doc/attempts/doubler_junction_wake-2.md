# Wake-up junction bias, attempt 2: one well switch and a slow-falling kick

Change tried: the well-to-plate switch removed. Each well keeps a well-to-VOUT switch gated by its own top plate, and a 0.2 to 0.4 pF capacitor from a kick inverter driven by the other bottom plate, with a 2 um PMOS for a fast rise and a 0.42/4 um NMOS for a slow fall.

Run: the same scratch testbench as attempt 1.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Peak junction bias, wake-up (0.4 pF) | 1.04 V | 1.11 V | 0.96 V |
| Peak VOUT-to-well bias, regulation (0.4 pF) | 0.17 V | 0.22 V | 0.28 V |
| Overhead a toggle (0.4 pF) | 0.62 pC | 0.53 pC | 0.73 pC |

Result: missed. The bottom plate jumps about 1.4 V in the first nanosecond of its edge, because the top plate is free until the transfer switch or its junction conducts, and the kick inverter, driven from the other plate, switches 2 ns later. On the way down the well switch, gated by a top plate whose low level is VDD, has no drive while VOUT is still near VDD.
