# Phase charge per edge over its budget

The bench prints q_edge_fc, the VDD charge of the block per clock edge with high decisions, averaged over two periods. It reads 77.0 fC at tt, 62.7 fC at ss_cold and 100.1 fC at ff_hot. The plan gives the EV path and latch about 20 fC, and the clock gate 15 fC (0.3 uA at 20 MHz edges).

Cause: the split below comes from a one-site deck with a supply for each group of devices, at tt, where the block drew 75.9 fC.

| Group | fC per edge |
|---|---|
| EV gate with the 10 fF comparator clock load (18 fC of it the load) | 27.2 |
| Line helpers, the swing from the trip point to VDD | 11.2 |
| ACLK and ACLKB drivers, the ramps to the trip point and the gates on these nodes | 20.0 |
| Sense inverters, their outputs and crossbar | 9.4 |
| DONE inverters | 4.6 |
| Clock gate | 3.5 |
| Decision latch, toggle gate, flops, power-down inverter | under 0.1 |

Most of the rest goes to the two RC lines. Each line is about 13 fF (9 fF of it the long sense gate, the rest the resistor's own capacitance) and swings to VDD once a period, so one line's full charge is spent every edge. A single line that follows ACLK costs half that, but its widths fail the corners (phase-pulse-asymmetry.md). A longer resistor with a smaller sense gate did not help, because the resistor's own capacitance grew as fast as the gate shrank and the smaller gate drew more crossbar. A starved current in place of the resistor costs at least I times t, and a 0.42/20 um NMOS still passes 2.3 to 3.2 uA, so 8 ns would take about 22 fC before any switching. At ff_hot the sense crossbar alone is about 14 fC, as both sense devices conduct near 1 V.

Fix: none yet. Stopping each line at its trip point, with the trip held in a latch inside the sense stage, would save an estimated 8 fC per edge. The comparator note (cmp-charge.md) reports 4.3 fC on its EV input at tt, about 2.4 fF. If that is the real load, q_edge_fc falls by about 14 fC. With 77 fC per edge the block draws about 1.5 uA at 20 MHz edges, against 0.7 uA planned for the EV path, latch and clock gate.

With the estimated wire loads added later on the internal nodes, the CI run of commit ce706ad reads 81.8 fC per edge at tt.
