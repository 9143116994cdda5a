# Whole-circuit numerics judged by the decision count

The first whole-circuit decks ran at reltol=1e-4 with a 0.4 ns step. To save CI time they were moved to reltol=1e-3 with trtol=0.7 and a 1 ns step, chosen on three nominal runs. In the ff_hot mismatch run with seed 2 at 10 uA, a phase flop then toggled 6.5 ns into an EV with its toggle clock low, after a high decision, and that sample read 88.5 mV of ripple. No figure showed the wrong toggle as such.

## Count

Every whole-circuit run now counts its toggles against its low decisions (`benches/decisions.inc`). An interval runs from one EV rise to the next. A low decision is OUTN high inside it, and once RUN is set it must toggle PH exactly once; every other interval must leave PH alone. PH is read at both ends of the interval and at its extremes, so a double toggle counts twice. The rows `decisions`, `decisions_mismatch` (every sample, no statistic) and `decisions_startup` hold the count at 0.

## Choice

The decks are back at reltol=1e-4 with a 0.4 ns step (`benches/numerics.inc`), because the looser setting is the one under which the wrong toggle happened. KLU replaces the default sparse solver. On the regulate deck at tt to 2.5 us, KLU took 36 972 iterations against 36 971 and about 15% less time.

These settings are the sign-off's own, so the CI run below is also the run at reltol=1e-4 and 0.4 ns that the count judges. We did not run the 20 samples a second time at the looser setting, nor at a tighter one, so the 2 mV comparison of figures between two settings has not been made.

## Runs

Clean-clone run of `.ci/run` on commit dec0ac5, regulate bench, drawn doubler, drivers and comparator extracted, sequencer netlist at transistor level. The 10 uA runs stop at 9 us.

| Run | Ripple (mV) | Lowest output (V) | Highest output (V) | Toggles | Toggle errors |
|---|---|---|---|---|---|
| ff_hot_iload_1e-05 | 55.41 | 2.9968 | 3.0522 | 31 | 0 |
| ff_hot_iload_1e-05_sample_1 | 53.44 | 2.9949 | 3.0484 | 31 | 0 |
| ff_hot_iload_1e-05_sample_10 | 56.64 | 3.0115 | 3.0682 | 32 | 0 |
| ff_hot_iload_1e-05_sample_2 | 54.12 | 2.9975 | 3.0516 | 31 | 0 |
| ff_hot_iload_1e-05_sample_3 | 54.71 | 3.0063 | 3.0610 | 31 | 0 |
| ff_hot_iload_1e-05_sample_4 | 51.13 | 3.0254 | 3.0766 | 32 | 0 |
| ff_hot_iload_1e-05_sample_5 | 53.69 | 2.9920 | 3.0456 | 31 | 0 |
| ff_hot_iload_1e-05_sample_6 | 51.11 | 3.0405 | 3.0916 | 32 | 0 |
| ff_hot_iload_1e-05_sample_7 | 58.52 | 2.9945 | 3.0530 | 31 | 0 |
| ff_hot_iload_1e-05_sample_8 | 51.81 | 3.0211 | 3.0729 | 32 | 0 |
| ff_hot_iload_1e-05_sample_9 | 53.31 | 3.0084 | 3.0617 | 31 | 0 |
| ss_cold_iload_0 | 19.30 | 3.0084 | 3.0277 | 65 | 0 |
| ss_cold_iload_1e-05 | 16.57 | 2.9956 | 3.0122 | 106 | 0 |
| ss_cold_iload_1e-05_sample_1 | 13.35 | 2.9967 | 3.0101 | 105 | 0 |
| ss_cold_iload_1e-05_sample_10 | 13.11 | 3.0209 | 3.0340 | 114 | 0 |
| ss_cold_iload_1e-05_sample_2 | 12.03 | 2.9999 | 3.0119 | 106 | 0 |
| ss_cold_iload_1e-05_sample_3 | 15.96 | 3.0214 | 3.0373 | 115 | 0 |
| ss_cold_iload_1e-05_sample_4 | 17.15 | 3.0216 | 3.0387 | 115 | 0 |
| ss_cold_iload_1e-05_sample_5 | 13.12 | 3.0007 | 3.0138 | 107 | 0 |
| ss_cold_iload_1e-05_sample_6 | 9.83 | 3.0469 | 3.0567 | 124 | 0 |
| ss_cold_iload_1e-05_sample_7 | 14.66 | 2.9957 | 3.0104 | 105 | 0 |
| ss_cold_iload_1e-05_sample_8 | 13.86 | 3.0152 | 3.0291 | 112 | 0 |
| ss_cold_iload_1e-05_sample_9 | 12.53 | 3.0127 | 3.0252 | 111 | 0 |
| tt_iload_0 | 33.44 | 2.9989 | 3.0323 | 28 | 0 |
| tt_iload_1e-05 | 35.24 | 2.9979 | 3.0331 | 49 | 0 |

The ff_hot run at no load counted 17 toggles and 0 errors, and printed no other figure in that run, because one pump period filled its window and the efficiency's division stopped the print (mended in commit 9519417). Every one of the 26 runs has 0 toggle errors. The largest ripple of the ten ff_hot samples is 58.52 mV (sample 7), where the looser setting had given 60.2 to 63.4 mV in one or two of ten samples with 12 us runs; the two sets differ in run length as well as in numerics, so the comparison is not a measure of the numerics alone.
