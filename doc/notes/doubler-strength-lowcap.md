# Doubler strength with the MIM at its low corner

With the threshold 3 sigma high (VOUT = 3.055 V), slow and cold with the MIM at its low corner, the extracted doubler with 5 pF flying capacitors delivered 10.0 uA flat out, against the 10.5 uA of `doubler_strength_lowcap` and the 11.3 uA that we aim for.

## Cause

The shortfall is capacitance, not incomplete switching. In the crossing bench (`signoff sim signoff/alfpump_crossing_rows.toml doubler --corner ss_cold_lowrc`) each top plate came within 3.1 mV of VOUT 25 ns after each toggle (`settle_mv`). A copy of that deck with more measures showed each top plate at VDD to within 0.1 mV before its bottom plate rose.

At 1.62 V a capacitor has only 2 VDD - VOUT = 0.185 V of headroom, or 0.82 pC a transfer with the MIM 11% low. The parasitics on each top plate (the opposite switches' gates, the drains and the wiring) swing by VOUT - VDD = 1.435 V on every toggle, and their charge comes out of that headroom. The transfer delivered 0.50 pC.

In copies of the extracted deck at that corner, the pump current moved as follows:

- One more unit on each capacitor (+25%) raised it by 4.0 uA.
- 20 fF more from each top plate to ground lowered it by 0.67 uA.
- Transfer switches 25% wider lowered it by 0.87 uA.
- Charge switches 25% wider lowered it by 0.74 uA.

Wider switches therefore lower the current. The current rises faster than the capacitance, and the switches are best kept as small as settling allows.

## Change

- Each flying capacitor is four 27 um units, 5.9 pF (four 24.83 um units, 5.0 pF, before).
- The transfer switches are 50 um in ten fingers (40 um in eight). With the larger capacitors alone, a copy of the ff_hot deck read 39.9 mV of settling against the 40 mV limit.
- The charge switches are 16 um in four 4 um fingers (20 um). This gives back about 0.7 uA at the low corner and 0.03 pC of overhead at ss_cold. The top plate still comes within 1 mV of VDD 25 ns after its bottom plate falls at ss_cold_lowrc.

The layout follows the same rules as before. The arrays grow by 4.34 um each way, and the switch row moves up with them. The transfer switches move out by 0.79 um, so their n-wells stay 4.97 um from the deep n-well. The cell is now 119.8 by 82.3 um (111.2 by 78.0 um before).

## Figures

`signoff run signoff/alfpump_doubler.toml` gives SIGNOFF PASS (DRC in Magic and KLayout, LVS, extraction and `doubler_strength_drawn`).

The crossing row on the extracted doubler reads 12.77 uA at 3.055 V (`signoff sim signoff/alfpump_crossing_rows.toml doubler --corner ss_cold_lowrc`). The extracted netlist still counts the top-plate metal4 over the bottom plate twice (269 fF a capacitor, see layout-doubler-mim-overlap.md). With that term cut to 10 fF by hand in a copy of the deck, the figure is 11.83 uA.

Doubler rows, `signoff sim signoff/alfpump.toml doubler --corner CORNER`, before and after:

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| doubler_strength (uA) | 57.3 to 68.2 | 21.5 to 26.1 | 84.6 to 100.4 |
| doubler_strength_high_threshold (uA) | 51.2 to 61.2 | 14.3 to 17.8 | 79.3 to 94.2 |
| doubler_settle (mV, at most 40) | 20.7 to 21.6 | 10.5 to 11.1 | 27.0 to 27.5 |
| doubler_junction (mV, at most 400) | 141 to 175 | 131 to 131 | 234 to 295 |
| doubler_junction_wake (mV, at most 400) | 232 to 231 | 247 to 246 | 238 to 235 |
| doubler_overhead (pC, at most 0.54) | 0.443 to 0.468 | 0.483 to 0.509 | 0.443 to 0.470 |

The ff_hot junction figure rose because the smaller charge switch lets the falling top plate dip further under VDD. That junction conducts from VDD into the top plate, where the channel sends the charge anyway.

Whole circuit at 10 uA, `signoff sim signoff/alfpump.toml regulate --corner CORNER --at iload=10e-6 --samples 0`, against the figures of `doc/datasheet.md` for the 5 pF doubler:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ripple_mv (at most 60) | 34.6 (29.6) | 25.9 (19.7) | 55.4 (46.1) |
| vout_max (V) | 3.029 (3.024) | 3.018 (3.013) | 3.048 (3.040) |
| efficiency_pct (at least 50) | 67.1 (66.5) | 67.7 (65.8) | 60.0 (59.6) |
| wakeup_us (at most 25) | 1.32 (1.61) | 3.02 (3.77) | 0.77 (0.92) |

The ripple at ff_hot keeps 4.6 mV of margin. It grows with the charge a transfer, about 5.0 pC there against 4.2 pC before.

The ff_hot run with its ten mismatch samples (`signoff sim signoff/alfpump.toml regulate --corner ff_hot --at iload=10e-6 -j 2`) gives `vout_high_mismatch` 3.101 V against 3.15 V (3.090 V before). The samples' ripple spans 51.5 to 63.4 mV, and two samples pass 60 mV. The worst is the sample with the lowest threshold (2.975 V mean), whose transfers start with more headroom. The ripple row is judged without mismatch, so it is met, but a sample at the low end of the threshold spread has no ripple margin at ff_hot.
