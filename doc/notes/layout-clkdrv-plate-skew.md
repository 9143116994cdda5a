# Plate skew of the clock drivers

The drawn clock drivers now carry the NAND predrivers, the PD inverter and the two kick gates. The bench (`clkdrv`) drives the doubler schematic with them, with VOUT held at 3.0 V by a source as in the doubler bench, PD at 0, ARMED and KICKB at VDD. The drivers have a supply of their own, so the charge switches' current stays out of the driver charge.

## Why the old row went

The old bench loaded each plate with a 5 pF MIM whose top plate was held at 3 V. Each edge was then an RC charge of the whole 5 pF through one output device, 15 to 27 ns long, and the falling plate led by 0.9 to 5.3 ns. In the doubler the top plate floats between the charge switch turning off and the transfer switch turning on. Over that stretch the bottom plate sees little load and moves fast, and the full 5 pF only appears once the transfer starts. The old figures described a load the drivers never see.

## What the bench shows

The row `clkdrv_rise_lead` takes the larger, over both edge directions, of how far the rising plate crosses mid-supply ahead of the falling one. It is positive when the rising plate leads, which is the direction that lets the outgoing charge switch return charge (`doubler-plate-skew.md`). The limits are -3 ns and 0.3 ns.

| Corner | Rise lead, extracted (ns) | Rise lead, schematic (ns) | Edge 10-90%, extracted (ns) | Edge 10-90%, schematic (ns) |
|---|---|---|---|---|
| tt | 0.019 | -0.005 | 4.81 | 4.80 |
| ss_cold | -0.141 | -0.150 | 0.54 | 0.48 |
| ff_hot | 0.004 | -0.009 | 6.06 | 6.07 |

With the doubler as load the two plates cross mid-supply within 0.15 ns of each other at every corner, so the high-Vt pull-up against the nfet pull-down no longer shows as skew. The mid-supply crossing lies in the fast, lightly loaded part of the edge.

The edge figure is the worse of BA's rise and fall. Note that at ss_cold it is short for a different reason: at 1.62 V the top plate only passes 3.0 V near the end of the bottom plate's swing, so the 90% point falls at the knee where the transfer starts, and the slow tail is not counted. A small change in supply or VOUT can move that point past the knee and make the figure several nanoseconds long. The figure is printed for information and gates nothing.

## Charge and wake-up kick

`q_toggle_pc` is the drivers' own supply charge a toggle, with the charge that flows into the rising plate taken off. The wake-up case in the same deck releases PD at 40 ns, raises ARMED at 90 ns with KICKB at 0, and lets BA rise on the first PH edge at 100 ns. `kick_lead_ns` is the time from KA crossing 0.9 VDD to BA crossing mid-supply on that edge.

| Corner | Charge a toggle, extracted (pC) | Charge a toggle, schematic (pC) | Kick lead, extracted (ns) | Kick lead, schematic (ns) |
|---|---|---|---|---|
| tt | 0.077 | 0.045 | 0.092 | 0.111 |
| ss_cold | 0.066 | 0.037 | 0.186 | 0.187 |
| ff_hot | 0.111 | 0.073 | 0.106 | 0.128 |

The drawn drivers cost about 0.03 pC a toggle more than the schematic, mostly the diffusion and wiring of the 8 um kick PMOS fingers and of GATE (7.1 fF of wiring). The kick leads the plate at every corner, but only by 0.1 to 0.2 ns, because KA and BA are both released by the same GATE edge.

## Drawing

- The 8 um kick PMOS (XMKP1, XMKP2) are each drawn as four parallel 2 um fingers, so that they fit the pfet row of the output stage. LVS merges the fingers. The schematic keeps one 8 um device with its own drain areas, which the extraction does not copy.
- XMKS (0.42/3) sits under the XMKP1 fingers and XMKN1 under the first XMKP2 finger.
- KICK leaves each pair of GATE fingers on a 0.82 um metal2 strap, joins a 0.8 um metal2 bar in the channel and runs out on 0.8 um of metal3 to the cell side, about 6 um in all. KA carries 5.4 fF of wiring and KB 5.5 fF.
- ARMED, KICKB and PDB cross the cell on metal3 buses over the channel. The PD inverter sits beyond the kick reset of leg B, so it is the one part that breaks the mirror.
- BA and BB leave on metal3 over the nfet row, KA and KB on metal3 over the channel, both at the cell sides.
