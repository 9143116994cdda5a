# Comparator wire load

The drawn comparator is stacked along one vertical axis. The tail device sits at the bottom under the common source of the ABBA input pair, the latch NMOS sit on the pair drains with the output NMOS beside them, and one PMOS row runs under VDD with the two reset PMOS side by side in its middle. Each latch side is drawn as a column, so its NMOS and PMOS gates meet on local interconnect and its drains on one metal1 strap. The cell is 7.6 um by 9.56 um (72.7 um²).

## Cause

The first floorplan passed DRC, LVS and cmp_delay_drawn, but on the extracted netlist it missed two rows of the main configuration. The EV input took 11.1 fC at tt and 12.6 fC at ff_hot (cmp_ev_load, at most 10 fC), and a decision took 55.5 fC from VDD at tt (cmp_charge, at most 40 fC). Every device had its own guard ring, which spread the 15 devices over 10.3 um by 10.5 um. EV climbed the whole cell on metal3 and then ran about 5 um sideways to reset PMOS at x = ±2.37 um. The tail track crossed all four pair halves next to both drain tracks, and the latch cross tracks ran out to the output inverters at the cell edges.

## Fix

- The devices are drawn without rings. One substrate ring runs under and beside the NMOS group, and one n-tap strip runs under the VDD rail.
- The reset PMOS sit at x = ±0.5 um, joined by a 1 um local interconnect bar. EV runs straight up the axis from the tail gate to that bar.
- XMLNP stands directly on the left drainp strip, and the drain and tail bars span only the pair.
- The input gates drop on short metal1 stubs to two metal2 input tracks.
- Signal tracks are minimum width. Most of a narrow track's capacitance is fringe, so the gain came from shorter wires rather than narrower ones.

Two asymmetries of the new floorplan showed up as offset, and both are drawn out:

- With the cross tracks in two fixed rows, latchn carried 0.12 fF more to the rails than latchp and the offset at tt was -2.1 mV. The tracks now swap rows at the axis, and each node changes layer once there (latchp on metal1, latchn on metal3).
- A drainn via right under the drain of XMLNP coupled latchp to drainn by 0.1 fF more than latchn to drainp. The latch row was raised by 0.3 um, which halves that difference.

## Results

Wiring capacitance from `signoff extract`, in fF:

| Net | First floorplan | Now |
|---|---|---|
| EV | 3.28 | 2.09 |
| latchp / latchn | 3.46 / 3.47 | 3.04 / 3.08 |
| drainp / drainn | 2.57 / 2.55 | 1.88 / 1.90 |
| tail | 4.15 | 2.69 |
| OUTP / OUTN | 0.86 / 0.86 | 0.83 / 0.83 |
| INP / INN | 2.32 / 2.10 | 1.88 / 1.51 |
| All wiring | 22.9 | 15.9 |

Bench cmp on the extracted netlist:

| Figure | Limit | First floorplan, tt | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| q_decision_fc | 40 at tt | 55.5 | 52.7 | 45.1 | 65.8 |
| q_ev_fc | 10 | 11.1 | 8.62 | 7.40 | 9.81 |
| delay_ns | 3 | 1.24 | 1.07 | 1.50 | 0.83 |
| kick_mv | 2 | 1.06 | 1.09 | 0.76 | 1.49 |
| offset_mv | ±2 | -0.88 | -0.89 | -0.34 | -1.05 |
| wrong_decisions | 0 | 0 | 0 | 0 | 0 |
| i_reset_na | 20 | 0.05 | 0.05 | 0.02 | 7.4 |

The offset is read from a sweep in 1.25 mV steps, so it moves in jumps of about 0.6 mV.

## Open

cmp_ev_load now holds at every corner, with only 0.19 fC to spare at ff_hot. EV cannot be much shorter, because it has to climb from the bottom edge to the PMOS row and each end needs a full via stack.

cmp_charge stays out of reach in layout. The schematic alone takes 38.3 fC, which leaves 1.7 fC for all the wiring. Dropping every wiring capacitor on the two latch nodes from the extracted netlist still gives 43.0 fC at tt, so the row needs a change in the circuit or in its limit.
