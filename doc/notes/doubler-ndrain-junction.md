# Doubler n+ drain junction

The charge switches (nfet_g5v0d10v5, p-well and deep n-well on VDD) have their n+ drains on the top plates. When a bottom plate falls, its top plate dips under VDD until the cross-coupled charge switch pulls it back, and the drain is then forward-biased against the p-well by VDD - TA. The wake-up figure `fwd_wake_mv` left this junction out. In wake-up at ff_hot it reached 403 mV, against the 400 mV limit of every junction.

## Bench

`fwd_wake_mv` now takes VDDW - TA and VDDW - TB of the wake-up instance, in the same way as `under_a` and `under_b` in the regulation figure (`wbias_na`, `wbias_nb`). The known-answer cases give the wake-up supply 0.1 V under VDD, so that a drain read against the wrong supply shows. The worst junction is the first term in `doubler_known`, the B drain in `doubler_worst_last` and the A drain in `doubler_drain_a`. `doubler_no_wake_supply` has no VDDW and must print no figure. `python3 tests/run_measures.py` passes every case.

## Where it is worst

We ran the doubler bench on the drawn doubler and drivers at every corner of `signoff/alfpump.toml` and `signoff/crossings/alfpump_crossings.toml`, and a copy of the ff_hot deck that also wrote the waveforms. The wake-up peak comes at the second falling plate, 152 ns into the run with VOUT at 2.08 V, and falls by about 8 mV with each later toggle as VOUT rises. The worst corners are the fast ones at 1.98 V. With VOUT held, the n+ bias grows as VOUT falls (see the last section), so the wake-up figure is worst because it passes through the lowest VOUT.

| Corner | Wake-up n+ (mV) | Regulation n+ at 3.0 V (mV) |
|---|---|---|
| ff_hot | 403.5 | 295.2 |
| ff_hot_highrc | 398.0 | 297.2 |
| ff_hot_lowvdd | 315.7 | 58.0 |
| tt | 284.3 | 174.6 |
| tt_cold_highvdd | 277.6 | 256.8 |
| ss_cold | 219.0 | 59.9 |
| ss_cold_lowrc | 218.8 | 56.9 |

The dip is set by the falling edge. The top plate falls with its bottom plate at the plate slew, and the charge switch must carry C dV/dt at a drain-source voltage equal to the dip. In wake-up VOUT is close to VDD, so the top plate goes under VDD almost as soon as its bottom plate starts to fall, while the gate (the opposite top plate) is only starting to rise.

## Options tried

In copies of the extracted ff_hot deck we changed one size at a time.

| Change | Wake-up n+ (mV) | Regulation n+ (mV) | Wake-up p+ (mV) | Overhead (pC) |
|---|---|---|---|---|
| none | 403.5 | 295.2 | 234.9 | 0.470 |
| charge switches 20 um (16 um) | 320.6 | 244.1 | 235.5 | 0.485 |
| driver pull-down 1.2 um (1.6 um) | 301.4 | 225.6 | 260.2 | 0.474 |
| driver pull-down 1.0 um | 254.6 | 187.6 | 282.6 | 0.478 |

The weaker pull-down does most for the least overhead. It raises VOUT over the well in wake-up, because the well switch's gate is the bottom plate and turns on later, so we stopped at 1.2 um. Wider charge switches add gate charge on the opposite top plate and would have moved the whole deep n-well in the layout.

## Change

The output NMOS of each plate driver is 1.2 um in two 0.6 um fingers (1.6 um in two 0.8 um fingers). The layout script draws the two fingers of each leg at 0.6 um, and everything else is as before. The falling plate now crosses mid-supply up to 0.09 ns after the rising one, within the 0.3 ns of `clkdrv_rise_lead`.

`signoff run signoff/alfpump_clkdrv.toml` gives SIGNOFF PASS (DRC in Magic and KLayout, LVS, extraction and `clkdrv_rise_lead`).

The doubler layout is unchanged. `signoff run signoff/alfpump_doubler.toml`, whose bench takes the drivers from the schematic, gives SIGNOFF PASS with `doubler_strength_drawn` at 25.9 uA (ss_cold) to 100.2 uA (ff_hot).

| Corner | Rise lead, before (ns) | Rise lead, after (ns) | Driver charge a toggle, after (pC) |
|---|---|---|---|
| tt | 0.024 | 0.090 | 0.076 |
| ss_cold | -0.143 | -0.038 | 0.065 |
| ff_hot | 0.006 | 0.075 | 0.110 |

## Figures

Doubler bench on the drawn doubler and drivers, `signoff sim signoff/alfpump.toml doubler --corner CORNER --samples 0` and the same on the crossings configuration, before and after. Strength is at 3.0 V and at 3.055 V.

| Corner | Strength (uA) | Overhead (pC) | Settle (mV) | fwd_peak_mv | fwd_wake_mv |
|---|---|---|---|---|---|
| tt | 68.2, 61.2 to 67.8, 60.8 | 0.468 to 0.479 | 21.6 to 21.1 | 175 to 134 | 284 to 231 |
| ss_cold | 26.1, 17.8 to 25.7, 17.3 | 0.509 to 0.523 | 11.1 to 10.8 | 131 to 75 | 246 to 246 |
| ff_hot | 100.4, 94.2 to 100.1, 93.9 | 0.470 to 0.473 | 27.5 to 26.3 | 295 to 226 | 403 to 301 |
| ss_cold_lowrc | 19.6, 12.8 to 19.3, 12.3 | 0.509 to 0.524 | 6.6 to 6.4 | 132 to 76 | 239 to 239 |
| ff_hot_lowvdd | 17.0, 9.4 to 16.2, 8.2 | 0.658 to 0.694 | 2.6 to 2.4 | 116 to 85 | 316 to 240 |
| ff_hot_highrc | 126.2, 118.8 to 125.6, 118.3 | 0.471 to 0.474 | 45.3 to 43.4 | 297 to 227 | 398 to 297 |
| tt_cold_highvdd | 106.7, 103.2 to 106.8, 103.2 | 0.433 to 0.436 | 108.9 to 102.9 | 257 to 261 | 297 to 297 |

Every junction, n+ drains included, now stays at 301 mV or less. The worst are the n+ drains in wake-up at ff_hot and the wells in wake-up at tt_cold_highvdd. The rows that were met stay met. The ss_cold overhead has 0.017 pC left of its 0.54 pC.

The two rows already missed at ff_hot_lowvdd get worse. The strength at 3.055 V falls from 9.4 to 8.2 uA and the overhead rises from 0.658 to 0.694 pC. At 1.62 V the slower fall keeps the outgoing charge switch on for longer while the other top plate rises, and that plate returns more charge to VDD.

## Without the kick, VOUT held

The regulation instance runs with the kick off. With `--at vout=2.0,2.4,2.8,3.0`, after the change, the worst junctions are as follows. The p+ figure is the larger of top plate over well and VOUT over well.

| Corner | VOUT (V) | Worst p+ (mV) | Worst n+ (mV) |
|---|---|---|---|
| tt_cold_highvdd | 2.0 | 1053 | 395 |
| tt_cold_highvdd | 2.4 | 731 | 325 |
| tt_cold_highvdd | 2.8 | 413 | 221 |
| tt_cold_highvdd | 3.0 | 261 | 188 |
| ff_hot | 2.0 | 717 | 507 |
| ff_hot | 2.4 | 482 | 381 |
| ff_hot | 2.8 | 257 | 275 |
| ff_hot | 3.0 | 187 | 226 |
| tt | 2.0 | 720 | 371 |
| tt | 2.4 | 467 | 256 |
| tt | 2.8 | 200 | 178 |
| tt | 3.0 | 118 | 134 |

Without the kick, the n+ drain is not safe below 1.44 VDD (2.85 V at 1.98 V). At ff_hot it passes 400 mV between 2.4 and 2.0 V. With the kick armed it is safe. A copy of the ff_hot deck at VOUT = 2.0 V with the kick on in the regulation instance read 313 mV on the n+ drains and 250 mV on the wells. Without the kick, the rising top plate forward-biases into its well, and the opposite charge switch then gets less gate drive while this plate falls.
