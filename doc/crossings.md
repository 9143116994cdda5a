# Crossing runs

The three corners of the specification tie slow process to low supply and cold, and fast process to high supply and hot, with the passives following the transistors. We ran each block's shortest bench once more at the crossings that the ranges also allow, outside CI, with the drawn doubler, drivers and comparator extracted:

| Corner | Process | VDD | Temperature | R and C |
|---|---|---|---|---|
| ss_cold_lowrc | ss | 1.62 V | -40 C | low |
| ff_hot_lowvdd | ff | 1.62 V | 85 C | low |
| ff_hot_highrc | ff | 1.98 V | 85 C | high |
| tt_cold_highvdd | tt | 1.98 V | -40 C | typical |

The second control added a fifth corner, ff_cold_highvdd (ff, 1.98 V, -40 C), where the kick's level comparator trips closest to the hazard. The doubler figures below predate the plate drivers' 1.2 um pull-down. With it, the doubler bench on the drawn blocks gave 16.2 and 8.17 uA of strength at 3.0 and 3.055 V and 0.694 pC of overhead at ff_hot_lowvdd, 102.9 mV of settling at tt_cold_highvdd and 43.4 mV at ff_hot_highrc, and every junction at 301 mV or less at all seven corners it was run at (`doc/notes/doubler-ndrain-junction.md`). The other blocks' crossings were not run again with the second control.

The configuration is `signoff/crossings/alfpump_crossings.toml`, which takes the block benches and rows of the main configuration. Each run is `signoff sim signoff/crossings/alfpump_crossings.toml BENCH --corner CORNER --samples 0`, and `make crossings` runs them all. The clock drivers have no bench of their own here, because the doubler bench drives the doubler through them. The startup bench stands in for the whole circuit.

## Results

Figures are those the benches print, and every row of the block that is not listed was met. The doubler rows are from the 5.9 pF doubler (`doc/notes/doubler-strength-lowcap.md`). The other blocks ran with the 5 pF doubler, and the start-up runs with the whole-circuit tolerances of that time (reltol=1e-4 and a 0.4 ns step). With the 5 pF doubler, ss_cold_lowrc gave 10.0 uA at 3.055 V and ff_hot_lowvdd 7.0 uA.

| Block | Corner | Figures | Verdict |
|---|---|---|---|
| doubler | ss_cold_lowrc | strength 19.6 uA, 12.8 uA at 3.055 V, settle 6.6 mV, junction 132 mV, wake-up junction 239 mV, overhead 0.51 pC | met |
| doubler | ff_hot_lowvdd | strength 17.0 uA, 9.4 uA at 3.055 V, settle 2.6 mV, junction 116 mV, wake-up junction 187 mV, overhead 0.66 pC | misses `doubler_strength_high_threshold` (10.5 uA) and `doubler_overhead` (0.54 pC) |
| doubler | ff_hot_highrc | strength 126 uA, settle 45.3 mV, junction 297 mV, wake-up junction 247 mV, overhead 0.47 pC | misses `doubler_settle` (40 mV) |
| doubler | tt_cold_highvdd | strength 107 uA, settle 108.9 mV, junction 257 mV, wake-up junction 297 mV, overhead 0.43 pC | misses `doubler_settle` |
| comparator | ss_cold_lowrc | charge 44.4 fC, EV load 7.4 fC, delay 1.50 ns, offset -0.31 mV, kick 1.12 mV, reset 0.02 nA | charge over its 40 fC budget, as at tt |
| comparator | ff_hot_lowvdd | charge 52.5 fC, EV load 7.9 fC, delay 1.13 ns, offset -1.06 mV, kick 1.40 mV, reset 5.4 nA | charge over budget |
| comparator | ff_hot_highrc | charge 65.1 fC, EV load 9.8 fC, delay 0.83 ns, offset -0.39 mV, kick 1.02 mV, reset 7.4 nA | charge over budget |
| comparator | tt_cold_highvdd | charge 52.8 fC, EV load 9.4 fC, delay 0.81 ns, offset -0.23 mV, kick 1.06 mV, reset 0.03 nA | charge over budget |
| phase | ss_cold_lowrc | EV 6.66 to 6.93 ns, charge 56.1 fC an edge, power-down 1.3 nA, no runt, toggle or kick error | charge over its 55 fC budget, as at tt |
| phase | ff_hot_lowvdd | EV 6.59 to 6.69 ns, charge 66.3 fC, power-down 10.9 nA, no runt, toggle or kick error | charge over budget |
| phase | ff_hot_highrc | EV 9.68 to 9.89 ns, charge 102 fC, power-down 14.9 nA, no runt, toggle or kick error | charge over budget |
| phase | tt_cold_highvdd | EV 6.96 to 7.06 ns, charge 76.9 fC, power-down 1.1 nA, no runt, toggle or kick error | charge over budget |
| divider | all four | ratio 0.40011 to 0.40014, current 0.22 to 0.29 uA, settle 0.15 to 0.53 mV, off 0.007 nA at most, highest node 3.000 V | met |
| power-down switch | all four | hold 0.26 to 0.45 mV, power-down 0.19 nA at most, operation 0.75 nA at most, release 2.6 to 4.6 ns, FB on supply loss 1.15 to 1.26 V, start-up lag 26 to 37 mV | met |
| whole circuit (startup) | all four | start-up 0.96 to 3.76 us, ramp junction 208 to 308 mV | met |

## Temperature coefficient of res_xhigh_po

ngspice evaluates the body of the kit's res_xhigh_po as a voltage-dependent expression and drops the model's temperature coefficient (tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, nominal at 25 C). We applied it by hand at the two temperature extremes, scaling the length of every res_xhigh_po in a copy of the run deck by R(T)/R(25 C): 1.182 at -40 C with the high-R sheet (2300 ohm) and 0.870 at 85 C with the low-R sheet (1700 ohm). The command was the bench's deck from `signoff sim signoff/alfpump.toml BENCH --corner CORNER --samples 0`, its `cells.spice` rewritten with `sed 's/res_xhigh_po w=0.35 l=150$/res_xhigh_po w=0.35 l={150*F}/'` (162.8 for the divider), and `ngspice -b run.sp` in that folder.

| Block | Corner | Without the coefficient | With it | Verdict |
|---|---|---|---|---|
| phase (EV width) | ss_cold | 8.98 to 9.57 ns | 8.93 to 11.49 ns | misses `phase_ev_width_max` (10 ns) |
| phase (EV width) | ff_hot | 6.81 to 6.91 ns | 5.85 to 5.96 ns | misses `phase_ev_width_min` (6 ns) |
| divider | ss_cold | ratio 0.40014, 0.217 uA, settle 0.47 mV | ratio 0.4002, 0.184 uA, settle 0.48 mV | met |
| divider | ff_hot | ratio 0.40011, 0.294 uA, settle 0.35 mV | ratio 0.4001, 0.338 uA, settle 0.33 mV | met |

The divider's ratio does not move, since every unit scales alike. The EV pulse is set by an RC line of res_xhigh_po, so its width follows the resistor, and the process corners (the high sheet at ss_cold, the low one at ff_hot) and the coefficient then add: 11.5 ns against 5.9 ns is a spread of 1.93:1, where the 6 to 10 ns window allows 1.67:1. A sense inverter skewed towards its PMOS trips later at the fast corner and narrowed the spread to 1.69:1 in scratch runs, at 8 fC more an edge. A PMOS in series as a resistor with the opposite coefficient would cost about 50 fC an edge of channel charge. The lines need a temperature-compensated design, and the item is open in `signoff/pending`.

## What was kept

- `doubler_strength_high_threshold` at ss_cold_lowrc is kept as a row of its own, `doubler_strength_lowcap` in `signoff/alfpump_crossing_rows.toml`, which CI runs. It misses, and is listed in `signoff/pending`.
- The doubler's other misses at the crossings (strength and overhead at ff_hot_lowvdd, settling at 1.98 V) and the EV width with the resistor's coefficient are listed in `signoff/pending` with their figures.
- At 1.98 V the transfer switches' gate drive is VOUT - VDD = 1.02 V, about their threshold at -40 C, so a transfer takes longer than the 25 ns that `doubler_settle` allows. Charge still arrives (90 uA flat out), so the effect on the whole circuit is a later decision after each transfer.
