# Alfpump

Alfpump is a regulated charge-pump boost macro for the SKY130 process. It raises a 1.62 to 1.98 V supply to a 3.0 V rail for the gates of analog multiplexer and sampling switches. A cross-coupled voltage doubler is regulated by pulse skipping: a StrongARM comparator compares a divided copy of VOUT with a 1.2 V reference on both edges of the 10 MHz clock, and each "low" decision toggles the pump phase once. It draws microamps in regulation and only leakage in power-down, where a PMOS switch holds VOUT at VDD.

```
 CLK --> clock gate --> arming --> edge pulse EV --> decision latch --> phase toggle --> clock drivers --> doubler --> VOUT
  PD --/  (first gate)   (2 flops)   (both edges)         ^     |                         ^        |   (2 x 5 pF MIM,   |
                             |                            |     +--> KICK latch --------->+        +-> kick  switched  |
                             +--> ARMED (plates low until armed) ------------------------>+            wells)          |
 VREF --+-- 2.5 pF ------------------> StrongARM <--- FB --- divider 6:4, res_xhigh_po, MIM compensated <-- disconnect
                                                                                                                   |
  PD --> level shifter on VOUT --> divider disconnect, PD switch (VOUT to VDD) ------------------------------------+

 gated clock GCLKB, HIGH, PD --> sequencer (reset synchroniser, both-edge sample, clock stop) --> READY
```

Each transfer switch of the doubler sits in an n-well of its own. A small switch holds the well on VOUT, and in wake-up, until the first regulated decision, a 0.3 pF kick lifts the well ahead of its rising top plate, so that no junction forward-biases by more than about 0.3 V (`doc/notes/doubler-switched-wells.md`).

A small wake-up sequencer in the kit's standard cells raises READY after the first high decision that follows a release of PD. It is clocked from the phase block's gated clock, so no edge reaches it in power-down, it samples the decision latch on both clock edges, and once READY is set an OR gate holds its clock high until PD. The RTL is `rtl/alfpump_sequencer.sv`. The whole-circuit `regulate` and `powerdown` benches hold its synthesised netlist at transistor level, so that its current counts, and `startup` runs the RTL through d_cosim.

The circuit is hand-written SPICE on the kit's devices, one block a file in `cells/`. The top level `alfpump` only wires the blocks. The doubler, the clock drivers and the comparator are drawn by Magic scripts in `layout/`, and every row of `signoff/alfpump.toml` runs on their extracted netlists.

## Results

Figures come from the drawn doubler, drivers and comparator, extracted with capacitance, and from the schematic of the phase logic, divider and power-down switch with junction areas and estimated wire loads, with 100 pF of cap_mim_m3_1 on VOUT. They come from two clean-clone runs of `.ci/run` with an empty HOME. The 10 uA, mismatch, power-down, start-up and junction figures are from the run on commit cca1ec1. In that run the three no-load regulate runs passed the 30-minute limit of one simulation and gave no figures, so its verdict for `signoff/alfpump.toml` was SIGNOFF FAIL, and the limit is now 60 minutes. The no-load figures are from the run on commit a2f1079, whose circuit is the same. That run's verdict was SIGNOFF FAIL too, because of three rows since mended or listed (a false operating point in the divider at ff_hot, a double toggle in the phase bench, the comparator's offset with mismatch). The whole CI has not yet run on the commit that raised the limit.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Mean output, 10 uA | 2.85 to 3.15 V | 3.009 | 3.002 | 3.017 | regulate |
| Mean output, no load | 2.85 to 3.15 V | 3.012 | 3.015 | 3.021 | regulate |
| Lowest output, 0 to 10 uA | at least 2.85 V | 2.993 | 2.989 | 2.992 | regulate |
| Highest output, 0 to 10 uA | at most 3.15 V | 3.025 | 3.022 | 3.041 | regulate |
| Lowest output, mean less 3 sigma of 10 mismatch samples, 10 uA | at least 2.85 V | | 3.046 | | regulate |
| Highest output, mean plus 3 sigma of 10 mismatch samples, 10 uA | at most 3.15 V | | | 3.084 | regulate |
| Ripple, 10 uA | at most 60 mV | 30.6 | 22.2 | 48.3 | regulate |
| Wake-up, PD release to output in band, 10 uA | at most 25 us | 1.61 | 3.76 | 0.91 | regulate |
| Efficiency, 10 uA | at least 50% (65% stretch at tt) | 66.9 | 66.8 | 60.0 | regulate |
| Quiescent current, no load | at most 4 uA (2 uA stretch) | 3.26 | | | regulate |
| Power-down current | at most 200 nA at ff_hot | | | 64 | powerdown |
| Start-up, supply ramp with PD high to output in band, 10 uA | at most 25 us | 1.62 | 3.71 | 0.96 | startup |
| Junction bias in regulation (project row) | at most 400 mV | 141 | 131 | 234 | doubler |
| Junction bias in wake-up from VOUT = VDD (project row) | at most 400 mV | 232 | 247 | 238 | doubler |
| Junction bias through the supply ramp and wake-up (project row) | at most 400 mV | 241 | 279 | 241 | startup |
| Pump strength, drawn doubler alone (project row) | at least 12 uA | 57.4 | 21.7 | 84.6 | doubler |
| Rising plate ahead of falling plate, drawn drivers (project row) | -3 to 0.3 ns | 0.019 | -0.141 | 0.004 | clkdrv |
| Comparator delay at 1 mV, drawn comparator (project row) | at most 3 ns | 1.06 | 1.50 | 0.83 | cmp |

Corners: tt is 1.8 V and 27 C, ss_cold is 1.62 V and -40 C with high R and C, ff_hot is 1.98 V and 85 C with low R and C. The bench clock comes through 200 ohm with 1 ns edges and the reference through 10 kohm.

The stretch efficiency of 65% at tt is met (66.9%), and the stretch quiescent current of 2 uA is not (3.26 uA). With mismatch the comparator's offset has a sigma of 6.9 mV over 10 samples, against 6 mV, and the divider's ratio is 0.3980 to 0.4027 at 3 sigma, inside 0.397 to 0.403. DRC and LVS are clean for all three drawn blocks, in the kit's KLayout deck and in Magic, and the planted layout fault (half the input pair wired to the wrong input) is caught by LVS.

Magic counts the metal4 strap over each MIM's metal3 as capacitance even where the MIM's own top plate lies between them, about 229 fF beside each 5 pF flying capacitor. In the first drawn doubler a hand-corrected tt deck gave 54.9 uA of pump strength against 57.6 uA, so the extracted strength figures read about 5% high (`doc/notes/layout-doubler-mim-overlap.md`).

Open items, with their figures and reasons, are listed in `signoff/pending`, which CI prints. In short: the comparator and phase logic spend more charge than their budgets, the pump misses its strength with a threshold 3 sigma high at two crossings of the ranges, the transfers outlast 25 ns at 1.98 V, the EV pulse leaves its window once res_xhigh_po's temperature coefficient is applied by hand, and the real-number model, the wake-up sequencer and its flow are not built yet. The kick runs only until the first regulated decision, so a VOUT pulled far below 2.4 V afterwards, by a load well beyond the specified 10 uA, would again forward-bias the junctions until the next power-down.

## Layout

| Cell | Size | Drawn | Configuration |
|---|---|---|---|
| `alfpump_doubler` | 111.2 x 78.0 um | Two symmetric 2 x 2 arrays of 24.83 um MIM units, charge switches in an isolated p-well over deep n-well on VDD, each transfer switch and its well switch in an n-well of its own inside a grounded p+ ring, 12 um kick capacitors | `signoff/alfpump_doubler.toml` |
| `alfpump_clkdrv` | 34.0 x 8.5 um | Phase split on the axis, two mirrored plate-driver legs with their kick gates | `signoff/alfpump_clkdrv.toml` |
| `alfpump_cmp` | 7.6 x 9.6 um | Input pair in ABBA, latch and reset devices mirrored about the same axis | `signoff/alfpump_cmp.toml` |

![doubler](doc/layout_doubler.png)

![clock drivers](doc/layout_clkdrv.png)

![comparator](doc/layout_cmp.png)

The pictures are made by `make plots` (`doc/plot_layout.py`, KLayout) from the GDS that `make layout` builds.

## Blocks

| Cell | Contents |
|---|---|
| `alfpump_doubler` | Two 5 pF cap_mim_m3_1 flying capacitors, cross-coupled nfet_g5v0d10v5 charge switches (p-well and deep n-well on VDD), cross-coupled pfet_g5v0d10v5 transfer switches in switched n-wells, well switches and 0.3 pF kick capacitors |
| `alfpump_clkdrv` | Matched phase split, two plate drivers with about 5 ns plate edges whose predrivers hold the plates low until ARMED, and the kick gates |
| `alfpump_phase` | Clock gate, two-flop arming chain, EV pulse on both clock edges, decision latch, phase toggle, KICK latch |
| `alfpump_cmp` | StrongARM comparator, NMOS input pair |
| `alfpump_divider` | 6:4 res_xhigh_po divider with MIM compensation behind a pfet_g5v0d10v5 disconnect |
| `alfpump_pdsw` | Level shifter on VOUT, PD switch from VOUT to VDD |
| `alfpump_sequencer` | SystemVerilog (`rtl/`): two-flop reset synchroniser, falling-edge sample of HIGH, READY flop, OR-gate clock stop. Synthesised to sky130_fd_sc_hd by `make sequencer`, routed by the stock OpenROAD flow (`flow/`) |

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
| READY | output | VDD logic | High from the first regulated decision after PD release until PD rises |

## Use

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45, Magic and the SKY130 kit (sky130A under `$PDK_ROOT`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine:

    make figures    # the drawn blocks, then the whole circuit at typical, 10 uA and no load, each row at its own load
    make test       # known-answer runs of the measurements, the drawn blocks, then every configuration in signoff/, whole (what .ci/run calls)

One bench at one corner: `make bench-doubler CORNER=ff_hot` (benches: regulate, powerdown, startup, doubler, clkdrv, cmp, phase, divider, pdsw). `make layout` builds the GDS into `build/gds/`, `make crossings` runs the block benches at the crossings of the ranges (`doc/crossings.md`), and `make plots` redraws the layout pictures.

The two clean-clone runs of `.ci/run` took about 71 minutes (commit a2f1079) and 64 minutes (commit cca1ec1) on 8 cores, against an aim of 30 minutes. Nearly all of it is the 26 whole-circuit regulate runs with the drawn blocks extracted, 8 to 15 minutes of one core at 10 uA and 25 to over 30 at no load.
