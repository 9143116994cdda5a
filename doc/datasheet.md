# Alfpump datasheet

Alfpump is a regulated charge-pump boost macro for SKY130. It raises a 1.62 to 1.98 V supply to a 3.0 V rail for the gates of analog multiplexer and sampling switches, with 0 to 10 uA of load on a 100 pF rail capacitor. A cross-coupled voltage doubler is regulated by pulse skipping: a StrongARM comparator compares 0.4 VOUT with the 1.2 V reference on both edges of the 10 MHz clock, and each low decision toggles the pump once. In regulation the macro draws a few microamps, and in power-down only leakage, while a PMOS switch holds VOUT at VDD. READY rises after the first regulated decision that follows a release of PD.

![wake-up](datasheet_wakeup.png)

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | Input supply |
| VSS | ground | 0 V | Ground and substrate |
| VOUT | output | 2.85 to 3.15 V | Regulated rail, 0 to 10 uA, 100 pF rail capacitor outside the macro |
| CLK | input | VDD logic | 10 MHz clock, both edges used |
| VREF | input | 1.2 V | Reference, high impedance, 2.5 pF on chip |
| PD | input | VDD logic | Power-down, active high, asynchronous. Must be high while VDD ramps |
| READY | output | VDD logic | High from the first regulated decision after PD release until PD rises |

## Operating conditions

| Condition | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Clock frequency | | 10 | | MHz |
| Clock source impedance, edge time | | 200, 1 | | ohm, ns |
| Reference VREF | | 1.2 | | V |
| Reference source impedance | | 10 | | kohm |
| Load current on VOUT | 0 | | 10 | uA |
| Rail capacitor on VOUT | | 100 | | pF |

The figures below are taken with the clock through 200 ohm with 1 ns edges, the reference through 10 kohm, and 100 pF of cap_mim_m3_1 on VOUT.

## Electrical characteristics

Every figure below comes from a transistor-level run in ngspice, with the doubler, the clock drivers and the comparator extracted from their drawn layout (capacitance only) and the phase logic, divider, power-down switch and sequencer as schematics with junction areas and estimated wire loads. The sequencer is its synthesised netlist in the kit's cells, except in the start-up run, where its RTL runs in Icarus through d_cosim. The model row compares the real-number model with the transistors. Corners: tt is 1.8 V and 27 C, ss_cold is 1.62 V and -40 C with high R and C, ff_hot is 1.98 V and 85 C with low R and C.

The table is written by `doc/characteristics.py` from `build/signoff/alfpump/spec/values.csv` of the clean-clone CI run on commit 9b1eb6b. A mismatch row gives the judged side of its 3 sigma band.

| Characteristic | Condition | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Mean output | no load | 2.85 to 3.15 V | 3.016 | 3.017 | 3.026 |
| Mean output | 10 uA | 2.85 to 3.15 V | 3.016 | 3.007 | 3.026 |
| Lowest output in regulation | no load | at least 2.85 V | 2.999 | 3.008 | 2.998 |
| Lowest output in regulation | 10 uA | at least 2.85 V | 2.998 | 2.996 | 2.997 |
| Highest output in regulation | no load | at most 3.15 V | 3.032 | 3.028 | 3.049 |
| Highest output in regulation | 10 uA | at most 3.15 V | 3.033 | 3.012 | 3.052 |
| Lowest output, mean less 3 sigma of 10 mismatch samples | 10 uA | at least 2.85 V |  | 2.966 |  |
| Highest output, mean plus 3 sigma of 10 mismatch samples | 10 uA | at most 3.15 V |  |  | 3.106 |
| Ripple, peak to peak | 10 uA | at most 60 mV | 35.24 | 16.57 | 55.41 |
| Wake-up, PD release to output in band | 10 uA | at most 25 us | 1.515 | 3.219 | 0.9633 |
| PD release to READY | no load | at most 25 us | 1.651 | 3.352 | 1.151 |
| PD release to READY | 10 uA | at most 25 us | 1.851 | 4.152 | 1.251 |
| Output when READY rises | no load | 2.85 to 3.15 V | 3.012 | 3.013 | 3.019 |
| Output when READY rises | 10 uA | 2.85 to 3.15 V | 3.016 | 3.003 | 3.021 |
| Efficiency | 10 uA | at least 50 % | 66.33 | 66.08 | 59.56 |
| Quiescent supply current | no load | at most 4 uA | 3.365 |  |  |
| Power-down supply current | no load | at most 200 nA |  |  | 109.0 |
| Start-up, supply ramp with PD high to output in band | 10 uA | at most 25 us | 1.514 | 3.128 | 0.9633 |
| Start-up to READY, RTL through d_cosim | 10 uA | at most 25 us | 1.852 | 4.052 | 1.252 |
| Output when READY rises after start-up | 10 uA | 2.85 to 3.15 V | 3.019 | 3.001 | 3.020 |
| Model wake-up time against the transistors | 10 uA | at most 15 % | 6.381 |  |  |

The mean, lowest, highest and ripple rows take the output from 2 us after it enters its band to the end of the run, which is 8 us after PD release at 10 uA and 31 us at no load. After each wake-up the output settles down by a few millivolts over some tens of microseconds (see Wake-up and READY below), and that settling comes on top of the ripple: peak to peak taken from earlier after band entry or over a longer spell can read higher than the ripple row. The quiescent current at no load is 3.36 uA at tt, against the 2 uA stretch target. The start-up rows ramp VDD from zero in 2 us with PD high and release PD at the end of the ramp.

## Curves

![regulation](datasheet_regulation.png)

![load](datasheet_load.png)

The curves come from the tt regulate deck of signoff, with the extracted blocks, run again at six loads by `doc/plot_datasheet.py`. Efficiency is output power over input power between the first and last pump events of the window, and the supply current is the mean current from VDD over the same window.

The runs behind the curves, by `doc/plot_datasheet.py` on the tree of commit e92ea1a, at tt, with the first control and 12 us runs. They have not been made again with the second control, whose figures at 0 and 10 uA are in the table above:

| Load | Wake-up | Mean output | Ripple | Efficiency | Supply current | READY after PD release |
|---|---|---|---|---|---|---|
| 0 | 1.173 us | 3.014 V | 33.4 mV | | 3.42 uA | 1.551 us |
| 1.5 uA | 1.211 us | 3.016 V | 34.0 mV | 38.2% | 6.59 uA | 1.551 us |
| 3 uA | 1.217 us | 3.015 V | 34.2 mV | 51.2% | 9.81 uA | 1.551 us |
| 5 uA | 1.261 us | 3.014 V | 33.3 mV | 59.2% | 14.14 uA | 1.551 us |
| 7.5 uA | 1.273 us | 3.013 V | 32.8 mV | 64.3% | 19.54 uA | 1.651 us |
| 10 uA | 1.317 us | 3.013 V | 34.9 mV | 67.1% | 24.96 uA | 1.651 us |

The no-load run lasts 32 us and the others 12 us, as in the regulate bench. The supply current above the load is about twice the load, as a doubler draws, plus the quiescent current, so the efficiency falls at light load.

## Layout

The doubler, the clock drivers and the comparator are drawn by Magic scripts from the kit's device generators. The phase logic, the divider, the power-down switch and the sequencer are not drawn yet, so the macro has no full layout and no abstract.

| Cell | Size |
|---|---|
| `alfpump_doubler` | 119.8 x 82.3 um |
| `alfpump_clkdrv` | 34.0 x 8.5 um |
| `alfpump_cmp` | 7.6 x 9.6 um |

![doubler](layout_doubler.png)

## Wake-up and READY

- PD blocks the clock at the first gate, resets the arming chain, the low-seen flag and the decision latch, opens the divider and turns on the switch that holds VOUT at VDD.
- On PD release the arming chain absorbs a runt clock pulse. The divider connects on the first armed edge (ARM1), and the first decision comes one edge later.
- When the divider reconnects, FB starts below 0.4 VOUT, because the comparators and the wire on FB add more capacitance than its bottom capacitors were trimmed for, and it reaches the resistive ratio with the string's time constant. The output therefore regulates a few millivolts high after each wake-up and settles down over some tens of microseconds. No limit binds this, and the output stays well inside its band.
- The PD switch stays on until the comparator makes a real low decision (SEEN). The plates and the toggles then wait for RUN, two rising clock edges later, by which time the switch is off. From then on every low decision toggles the pump once.
- The kick lifts each transfer switch's well ahead of its top plate from PD until a high decision that follows a low one, and again on any low decision that finds VOUT under 1.455 VDD.
- The sequencer releases its reset through two flops on the gated clock and samples HIGHQ, a high decision qualified by SEEN, on both edges. The first such decision raises READY, and the sequencer then stops its own clock. PD clears READY at once.
- READY rises when VOUT has first come up to its threshold, so VOUT is inside its band when READY rises. READY is a wake-up flag and not a power-good monitor: a load that pulls VOUT down after READY does not clear it.

## Mode changes

The modes bench (`benches/modes.sp`) runs the whole circuit through the mode changes that a chip makes. It runs outside CI (`make modes`), and the figures below come from its runs while the control was built (`doc/modes.md`, which names the design state of each).

| Case | Corner | READY after release | VOUT at READY | Lowest VOUT - VDD | Peak junction |
|---|---|---|---|---|---|
| Reference 10 us late | tt | 11.85 us | 3.020 V | -19 mV | 244 mV |
| Reference 2 us late | ff_hot | 3.35 us | 3.022 V | -26 mV | 301 mV |
| Clock 10 us late | tt | 11.85 us | 3.017 V | -25 mV | 233 mV |

After a pull of VOUT to 2.0 V through 20 ohm, the output was back at 2.85 V within 0.66 to 2.07 us, with no kick in regulation before the pull and the lowest output after a 0 to 10 uA step at 2.998 V or more.

## Integration rules

- PD must be high while VDD ramps. The chip's own reset holds it there. With PD low during the ramp, the sequencer and the level shifters on VOUT start in an unknown state.
- The reference and the clock should be running before PD falls. If the reference comes late, the first decisions are high, the PD switch keeps VOUT at VDD and READY stays low until the reference is up and the output has been pumped into its band. If the clock comes late, nothing arms, and VOUT again stays at VDD.
- CLK must run whenever PD is low. A clock that has not started yet leaves VOUT held at VDD by the PD switch (the modes bench with the clock 10 us late). A clock that stops after RUN leaves the PD switch off and READY high while the load discharges the rail; on the first control a review run of that case saw VOUT sink to VDD - 0.73 V at 10 uA with the PD switch's junction forward, and the present control has not been run there. Raise PD before stopping the clock.
- Place the 100 pF rail capacitor close to VOUT. The ripple goes about inversely with it and the wake-up time in proportion.
- Drive VREF from a source of at most about 10 kohm. The 2.5 pF on chip equals the capacitance on the feedback node, so a comparator kick stays common-mode. With 10 kohm the reference recovers from a kick with a 25 ns time constant, two time constants before the next decision, and a higher source impedance leaves more of the kick on it.
- PD entry returns the rail's charge above VDD into VDD through the PD switch: 82 pC with a 2.9 mA peak at ff_hot and 148 pC with a 4.2 mA peak at ss_cold in the modes bench.
- The load must stay within 10 uA. A VOUT pulled down by an overload is pumped back with the kick armed, but a pull of the rail by about a volt within tens of nanoseconds forward-biases a transfer switch's junction on the edge itself, before any toggle (747 mV at ss_cold and 827 mV at tt in the modes bench, `doc/notes/modes-pull-edge-junction.md`).

## Unmet and pending figures

These figures of the project's own rows and records are not met, and stand in `signoff/pending` with their reasons:

| Item | Figure | Target | Effect on a user |
|---|---|---|---|
| Pump strength at 3.055 V, fast, 1.62 V, at 85 C and at -40 C | 8.17 uA at 85 C; fails in the same way at -40 C | 10.5 uA | With the threshold 3 sigma high at either temperature, a part at 10 uA keeps VOUT under its threshold: it never raises READY, toggles the pump on every decision and falls under the 50 % of the efficiency row |
| Transfer settling at 1.98 V | 102.9 mV at tt and -40 C, 43.4 mV at ff_hot with high R and C | 40 mV | The next decision can come before the transfer has ended, which can add a transfer |
| Toggle overhead, fast, 1.62 V, 85 C | 0.694 pC | 0.54 pC | Lower efficiency at that crossing |
| EV pulse with res_xhigh_po's temperature coefficient applied by hand | 5.9 ns at ff_hot, 11.5 ns at ss_cold | 6 to 10 ns | None seen in the whole-circuit runs, where ngspice drops the coefficient |
| Ripple at ff_hot and 10 uA, 10 mismatch samples | 51.1 to 58.5 mV in 9 us runs; 51.5 to 63.4 mV, two over 60 mV, in 12 us runs of the first control | 60 mV | A part whose threshold sits low in its spread can show more than 60 mV of ripple at ff_hot |
| Comparator charge a decision | 58.7 fC | 40 fC budget | Quiescent current, which stays under its 4 uA limit |
| Comparator kick, FB against VREF | 3.08 to 5.24 mV | 2 mV | The level comparator kicks FB alone on low decisions; the whole-circuit figures include it |
| Junction bias through the supply ramp | 546 to 787 mV | 400 mV | The top plates rest about 0.41 V under VDD through power-down, at almost no current |
| Phase logic charge a clock edge | 77.3 fC | 55 fC budget | The same |
| Comparator offset sigma, 10 mismatch samples | 6.9 mV | 6 mV | The output band with mismatch, which stays met |
| Quiescent current (stretch) | 3.36 uA | 2 uA | |
