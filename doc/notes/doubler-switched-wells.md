# Switched transfer-switch wells with a wake-up kick

With the transfer switches' n-wells on VOUT, every wake-up from VOUT = VDD forward-biased their drain junctions by 0.75 to 0.94 V (doubler bench, `fwd_wake_mv`). The rising top plate passes VOUT by more than a diode drop before the switch, whose gate sits at VDD on the other top plate, has a threshold of drive. The channel can't help there, so the well must move with the plate.

## Circuit

- Each transfer switch sits in an n-well of its own (NWA, NWB).
- A well switch (pfet_g5v0d10v5, 1/0.5 um) ties each well to VOUT, gated by its own bottom plate. It conducts whenever that plate is low, and in regulation also while it is high, since VOUT - VDD then reaches its threshold.
- A 0.3 pF cap_mim_m3_1 (12 um square, bottom plate on the kick node) couples each well to a kick node (KA, KB). The kick node rises with its bottom plate, from the same predriver edge, through two 8 um PMOS in series, and lifts the well before the top plate arrives. It falls with the plate through a 0.42/3 um NMOS, slowly enough for the well switch to hold the well on VOUT.
- KICK is set by PD and cleared by the first high comparator decision, in a NOR latch in the phase block, which sends KICKB to the drivers. The wells are kicked only in wake-up, so the overhead a toggle in regulation does not change. The kick node has no pull-down of its own on KICKB, so a node that is high when KICKB rises waits for its plate to fall.
- The drivers' predrivers are NAND gates with ARMED, so both bottom plates stay low in power-down and until the arming chain lets the first edge through. Both well switches then hold their wells on VOUT, no well has decayed when the first toggle comes, and no plate rises before its kick node has come down.
- In power-down the kick nodes are pulled to VDD, and the kick NMOS is off. Through a supply ramp with PD high the wells then follow VDD on their kick capacitors while VOUT, behind the power-down switch, still lags.

| Port added | Block | Direction |
|---|---|---|
| ARMED, KICKB | alfpump_phase | output |
| PD, ARMED, KICKB | alfpump_clkdrv | input |
| KA, KB | alfpump_clkdrv | output |
| KA, KB | alfpump_doubler | input |

## Figures

Peak forward bias of any transfer-switch junction against its switched well, with the doubler and drivers extracted (doubler bench, and the whole-circuit `startup` bench for the ramp), from `signoff sim` runs:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Regulation, kick off (`fwd_peak_mv`) | 141 mV | 151 mV | 232 mV |
| Wake-up from VOUT = VDD, wells 0.3 V low at release (`fwd_wake_mv`) | 236 mV | 252 mV | 245 mV |
| Overhead a toggle in regulation (`overhead_pc`) | 0.405 pC | 0.442 pC | 0.403 pC |

The ramp figures (`fwd_ramp_mv`) on the schematic were 261, 303 and 277 mV, and 241 mV at tt with the three drawn blocks extracted. The startup bench runs on for 300 ns after the first high decision clears KICK, so the clearing is inside the measured window.

The kick's margin against the well's own capacitance was checked on the schematic at all three corners by adding 50 fF and 100 fF from each well to ground in copies of the doubler deck: the wake-up bias stayed between 253 and 265 mV. With the 0.15 pF kick capacitor of the first cut, 100 fF had raised it to 0.40 to 0.50 V. The drawn wells carry about 17 fF each.

## Limits of the scheme

- The kick runs only until the first regulated decision. If VOUT is later pulled far below VDD plus a PMOS threshold (about 2.4 V), by a load well beyond the 10 uA that the macro is specified for, the toggles that bring it back run without a kick, and the junctions see up to about 0.9 V again, as before this change. A new PD cycle restores the kick.
- The kick costs about 0.3 pC a toggle while it runs. The kick node falls in 25 ns (10 to 90%, `kick_fall_ns` in the doubler bench at tt, extracted), inside the 50 ns before the next toggle can come.

Three earlier schemes missed, and their records are in `doc/attempts/`.
