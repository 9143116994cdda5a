# Alfpump

Alfpump is a regulated charge-pump boost macro for the SKY130 process. It raises a 1.62 to 1.98 V supply to a 3.0 V rail for the gates of analog multiplexer and sampling switches. A cross-coupled voltage doubler is regulated by pulse skipping: a StrongARM comparator compares a divided copy of VOUT with a 1.2 V reference on both edges of the 10 MHz clock, and each "low" decision toggles the pump phase once. It draws microamps in regulation and only leakage in power-down, where a PMOS switch holds VOUT at VDD.

```
 CLK --> clock gate --> arming (ARM1, ARMED) --> edge pulse EV --> decision latch --> phase toggle --> clock drivers --> doubler --> VOUT
  PD --/  (first gate)        |                                    |  HIGH, SEEN  ^      ^            ^   (2 x 5.9 pF MIM,  |
                              |                                    +-> HIGHQ     RUN    +-- KICKB ---+    switched wells)  |
 VREF --+-- 2.5 pF ---------------------> StrongARM <--- FB --- divider 6:4, res_xhigh_po, MIM compensated <-- disconnect
                              |                OUTN --> level comparator (FB against VSUP = 0.582 VDD) --> kick latch      |
                              +--> ARM1 connects the divider                                                              |
  SEEN --> level shifter on VOUT --> PD switch (VOUT to VDD), on until the first low decision -----------------------------+

 gated clock GCLKB, HIGHQ, PD --> sequencer (reset synchroniser, both-edge sample, clock stop) --> READY
```
Each transfer switch of the doubler sits in an n-well of its own. A small switch holds the well on VOUT, and a 0.3 pF kick lifts the well ahead of its rising top plate whenever a toggle would otherwise forward-bias a junction (`doc/notes/doubler-switched-wells.md`). The kick is set by PD and by a second StrongARM, which decides on every low decision whether VOUT is under 1.455 VDD, and it is cleared by a high decision that follows a low one. In regulation it stays off at every supply.

The loop itself releases the macro from power-down (`doc/notes/control-second-version.md`). The divider connects one clock edge before the first decision. When it reconnects, FB starts below 0.4 VOUT, because the drawn comparators and the wire on FB add more capacitance than its bottom capacitors were trimmed for, and it reaches the resistive ratio with the string's time constant. The output therefore regulates a few millivolts high after each wake-up and settles down over some tens of microseconds; no limit binds this, and the output stays well inside its band. The PD switch stays on, holding VOUT at VDD, until the comparator has made a real low decision (SEEN), which shows that the reference is up. The plates and the toggles wait for RUN, two rising clock edges later, by which time the switch is off. A late reference or a late clock therefore leaves VOUT at VDD and READY low.

A small wake-up sequencer in the kit's standard cells raises READY on the first high decision that follows a low one since PD fell (HIGHQ). It is clocked from the phase block's gated clock, so no edge reaches it in power-down, it samples HIGHQ on both clock edges, and once READY is set an OR gate holds its clock high until PD. The RTL is `rtl/alfpump_sequencer.sv`. The whole-circuit `regulate` and `powerdown` benches hold its synthesised netlist at transistor level, so that its current counts, and `startup` and `modes` run the RTL through d_cosim.

Every whole-circuit run counts its toggles against its low decisions (`toggle_errors`), and the count must be 0 in every run and every mismatch sample. The decks run at reltol=1e-4 with a 0.4 ns step, because looser settings let a transistor-level flop change state between clock edges in one sample without any error (`benches/numerics.inc`).

The circuit is hand-written SPICE on the kit's devices, one block a file in `cells/`. The top level `alfpump` only wires the blocks. The doubler, the clock drivers and the comparator are drawn by Magic scripts in `layout/`, and every row of `signoff/alfpump.toml` runs on their extracted netlists.

## Results

Figures come from the drawn doubler, drivers and comparator, extracted with capacitance, and from the schematic of the phase logic, divider, supply tap and power-down switch with junction areas and estimated wire loads, with the sequencer's synthesised netlist at transistor level (its RTL through d_cosim in the start-up run) and 100 pF of cap_mim_m3_1 on VOUT. They come from the clean-clone run of `.ci/run` with an empty HOME on commit 9b1eb6b, written by `doc/characteristics.py` from that run's `build/signoff/alfpump/spec/values.csv`. A mismatch row gives the judged side of its 3 sigma band, and the logic rows sit in the tt column because they run once.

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

The mean, lowest, highest and ripple rows take the output from 2 us after it enters its band to the end of the run, which is 8 us after PD release at 10 uA and 31 us at no load. The settling after a wake-up comes on top of the ripple: peak to peak taken from earlier after band entry or over a longer spell can read higher than the ripple row.

Project rows:

| Characteristic | Condition | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Pump strength at 3.0 V, drawn doubler alone |  | at least 12 uA | 67.85 | 25.66 | 100.1 |
| Pump strength at 3.055 V, drawn doubler alone |  | at least 10.5 uA | 60.76 | 17.29 | 93.92 |
| Junction bias in regulation |  | at most 400 mV | 133.7 | 75.17 | 225.6 |
| Junction bias in wake-up from VOUT = VDD |  | at most 400 mV | 230.7 | 245.8 | 301.4 |
| Junction bias through the supply ramp and wake-up |  | at most 400 mV | 653.4 | 787.3 | 545.8 |
| Comparator delay at 1 mV, drawn comparator |  | at most 3 ns | 1.163 | 1.643 | 0.8984 |
| Model threshold through the divider and comparator |  | 2.9875 to 3.0125 V | 3.002 |  |  |
| Sequencer bench, failed checks |  | at most 0 | 0 |  |  |
| Sequencer reset test, unknown outputs |  | at most 0 | 0 |  |  |
| Sequencer setup slack, slow and fast |  | at least 0 ns | 40.42 |  |  |
| Sequencer hold slack, slow and fast |  | at least 0 ns | 0.1630 |  |  |
| Sequencer routing, DRC, antenna and open violations |  | at most 0 | 0 |  |  |

The modes bench (a late reference, a late clock, a load step and a pull of VOUT to 2.0 V after READY, and PD entry) runs outside CI with `make modes`, and its runs are recorded in `doc/modes.md`.

Corners: tt is 1.8 V and 27 C, ss_cold is 1.62 V and -40 C with high R and C, ff_hot is 1.98 V and 85 C with low R and C. The bench clock comes through 200 ohm with 1 ns edges and the reference through 10 kohm. The datasheet (`doc/datasheet.md`) carries the same figures with the curves.

The stretch efficiency of 65% at tt is met (66.3%), and the stretch quiescent current of 2 uA is not (3.36 uA). Every regulate run and every one of the 20 mismatch samples has 0 toggle errors (`doc/notes/numerics-decisions.md`). With mismatch the comparator's offset has a sigma of 6.9 mV over 10 samples, against 6 mV, and the divider's ratio stays inside 0.398 to 0.403 at 3 sigma. DRC and LVS are clean for all three drawn blocks, in the kit's KLayout deck and in Magic. Each planted fault is caught: half the comparator's input pair wired to the wrong input (LVS), a divider unit drawn wide (`divider_ratio`), a divider unit drawn short (the model's threshold), a sequencer that samples HIGHQ on rising edges only (its bench), and HIGHQ built without SEEN (`phase_early_high`, the phase bench's late-reference case).

Magic counts the metal4 strap over each MIM's metal3 as capacitance even where the MIM's own top plate lies between them, about 269 fF beside each 5.9 pF flying capacitor. In the first drawn doubler a hand-corrected tt deck gave 54.9 uA of pump strength against 57.6 uA, and in the present one a hand-corrected deck at slow and cold with low MIM gave 11.83 uA against 12.77 uA, so the extracted strength figures read 5 to 8% high (`doc/notes/layout-doubler-mim-overlap.md`).

Open items, with their figures and reasons, are listed in `signoff/pending`, which CI prints. In short: through power-down after the supply ramp the top plates rest about 0.41 V under VDD, which forward-biases the charge switches' n+ drains (`doubler_junction_ramp`, 546 to 787 mV); a pull of VOUT by a volt within tens of nanoseconds strands a top plate over its well on the edge itself; the level comparator's kick lands on FB alone (`cmp_kick`); the comparator and phase logic spend more charge than their budgets; at fast process with a 1.62 V supply, at -40 C and at 85 C, the pump misses its strength with a threshold 3 sigma high, and such a part at 10 uA never raises READY, toggles the pump on every decision and falls under the 50 % of the efficiency row; the transfers outlast 25 ns at 1.98 V; the EV pulse leaves its window once res_xhigh_po's temperature coefficient is applied by hand; and CI takes longer than its aim of 60 minutes, which keeps the modes bench and the 12 us regulate window outside it. The self-timed evaluate, the adaptive decision rate and the second power stage are not built.

## Layout

| Cell | Size | Drawn | Configuration |
|---|---|---|---|
| `alfpump_doubler` | 119.8 x 82.3 um | Two symmetric 2 x 2 arrays of 27 um MIM units, charge switches in an isolated p-well over deep n-well on VDD, each transfer switch and its well switch in an n-well of its own inside a grounded p+ ring, 12 um kick capacitors | `signoff/alfpump_doubler.toml` |
| `alfpump_clkdrv` | 34.0 x 8.5 um | Phase split on the axis, two mirrored plate-driver legs with their kick gates | `signoff/alfpump_clkdrv.toml` |
| `alfpump_cmp` | 7.6 x 9.6 um | Input pair in ABBA, latch and reset devices mirrored about the same axis | `signoff/alfpump_cmp.toml` |

![doubler](doc/layout_doubler.png)

![clock drivers](doc/layout_clkdrv.png)

![comparator](doc/layout_cmp.png)

The pictures are made by `make plots` (`doc/plot_layout.py`, KLayout) from the GDS that `make layout` builds.

## Blocks

| Cell | Contents |
|---|---|
| `alfpump_doubler` | Two 5.9 pF cap_mim_m3_1 flying capacitors, cross-coupled nfet_g5v0d10v5 charge switches (p-well and deep n-well on VDD), cross-coupled pfet_g5v0d10v5 transfer switches in switched n-wells, well switches and 0.3 pF kick capacitors |
| `alfpump_clkdrv` | Matched phase split, two plate drivers with about 5 ns plate edges whose predrivers hold the plates low until RUN, and the kick gates |
| `alfpump_phase` | Clock gate, two-flop arming chain, EV pulse on both clock edges, decision latch, low-seen latch and HIGHQ, RUN, phase toggle, kick latch |
| `alfpump_cmp` | StrongARM comparator, NMOS input pair; a second instance is the kick's level comparator |
| `alfpump_divider` | 6:4 res_xhigh_po divider with MIM compensation behind a pfet_g5v0d10v5 disconnect |
| `alfpump_suptap` | Compensated res_xhigh_po tap at 0.582 VDD for the level comparator |
| `alfpump_pdsw` | Two level shifters on VOUT (divider disconnect from ARM1, PD switch from SEEN), PD switch from VOUT to VDD |
| `alfpump_sequencer` | SystemVerilog (`rtl/`): two-flop reset synchroniser, falling-edge sample of HIGHQ, READY flop, OR-gate clock stop. Synthesised to sky130_fd_sc_hd by `make sequencer`, routed by the stock OpenROAD flow (`flow/`) |

The real-number model `model/alfpump_model.sv` follows pulse skipping, load steps and wake-up, with its parameters taken from block simulations by the `model` bench (`doc/model.md`).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | Input supply |
| VSS | ground | 0 V | Ground and substrate |
| VOUT | output | 2.85 to 3.15 V | Regulated rail, 0 to 10 uA, 100 pF rail capacitor outside the macro |
| CLK | input | VDD logic | 10 MHz clock |
| VREF | input | 1.2 V | Reference, high impedance, 2.5 pF on chip |
| PD | input | VDD logic | Power-down, active high, asynchronous. Must be high while VDD ramps |
| READY | output | VDD logic | High from the first high decision that follows a low one after PD release, until PD rises |

## Use

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45, Magic, Icarus Verilog, Yosys, the stock OpenROAD flow (under `$FLOW_HOME`) and the SKY130 kit (sky130A under `$PDK_ROOT`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine:

    make figures    # the drawn blocks and the sequencer, then the whole circuit at typical, 10 uA and no load, each row at its own load
    make test       # known-answer runs of the measurements, the drawn blocks and the sequencer, then every configuration in signoff/, whole (what .ci/run calls)

| Target | Runs |
|---|---|
| `make bench-doubler CORNER=ff_hot` | One bench at one corner (regulate, powerdown, startup, modes, doubler, clkdrv, cmp, phase, divider, pdsw) |
| `make layout`, `make plots` | The GDS of the drawn blocks into `build/gds/`, and their pictures |
| `make sequencer` | The sequencer's synthesised netlist and its Icarus build for d_cosim, from the RTL |
| `make sequencer-bench`, `make flow` | The sequencer's bench and reset test, and its run through the stock OpenROAD flow |
| `make crossings` | The block benches at the crossings of the ranges (`doc/crossings.md`) |
| `make modes` | The modes bench at tt, ss_cold, ff_hot and ff, 1.98 V, -40 C, outside CI (`doc/modes.md`) |
| `make model-params`, `make model-sweep`, `make model-duty` | The model's parameters at one corner, its load sweep and its duty-cycled runs (`doc/model.md`) |
| `make datasheet-plots` | The datasheet's curves (`doc/plot_datasheet.py`, which installs matplotlib into `build/venv`) |

The clean-clone run of `.ci/run` on commit 9b1eb6b, with an empty HOME, took 3811 s (about 64 minutes) on 8 cores (the spec check of `signoff/alfpump.toml` 3210 s), against an aim of 60 minutes. It ended with exit 0: SIGNOFF PASS for the three drawn blocks and for `signoff/alfpump_crossing_rows.toml`, and SIGNOFF OPEN for `signoff/alfpump.toml`, where 66 of 71 rows passed, the five that failed (`cmp_charge`, `cmp_offset_mismatch`, `cmp_kick`, `phase_charge`, `doubler_junction_ramp`) are all listed, and all four faults were caught. A second clean-clone run on commit 50e677c, with the same circuits and benches, took 3322 s (the spec check 2764 s) and gave the same verdicts and the same five failing figures. At reltol=1e-4 and a 0.4 ns step a regulate run at 10 uA took about 20 minutes with eight runs sharing the cores, and a no-load run about 55 (`doc/notes/numerics-decisions.md`, `doc/notes/regulate-sequencer-cost.md`).
