# Whole-circuit run time with the drawn blocks extracted

With the doubler, drivers and comparator extracted, one `regulate` run at 10 uA took 12 to 18 minutes of a core in the clean-clone CI, and a no-load run over 30. The 26 regulate runs (20 of them mismatch samples) set the CI time at 55 to 71 minutes against the 30 minutes aimed at.

We ran the tt no-load deck from signoff's run folder for 8 us with ngspice's accounting on:

| Change | Wall time | Time points | Mean output |
|---|---|---|---|
| As in CI (Sparse 1.3, 0.4 ns step) | 133 s | 28 413 | 3.017488 V |
| KLU | 133 s | 28 403 | 3.017475 V |
| 1 ns maximum step, KLU | 114 s | 18 001 | 3.017564 V |

The circuit has 1406 equations, and 65% of the time goes into loading the devices (about 0.7 ms an iteration, 3.6 iterations a time point). The matrix solver does not matter, and a coarser step saves only 15%, because the edges of every half period keep the step short anyway. The 0.4 ns step stays, since it guards the comparator's decisions (`regulate-timestep.md`).

Cause: the run length. At 10 uA the deck ran to 22 us, although the divider settles within 1.5 mV 2 us after it reconnects (`divider-reconnect-settling.md`), and the no-load deck ran to 50 us, three pump periods at tt.

Fix: the stop time is 12 us at 10 uA and 32 us at no load. The window still starts 2 us after the output enters its band. We ran the decks of the cca1ec1 CI run with the new stop times, with other jobs sharing the cores:

| Run | Stop | Wall time | Mean | Ripple | Efficiency | Window |
|---|---|---|---|---|---|---|
| tt, 10 uA | 22 us (CI) | 789 s | 3.009 V | 30.6 mV | 66.9% | |
| tt, 10 uA | 12 us | 378 s | 3.010 V | 29.7 mV | 66.9% | 7.1 us |
| ss_cold, 10 uA | 22 us (CI) | 968 s | 3.002 V | 22.2 mV | 66.8% | |
| ss_cold, 10 uA | 12 us | 411 s | 3.005 V | 19.2 mV | 66.7% | 5.1 us |
| ff_hot, 10 uA | 22 us (CI) | 810 s | 3.017 V | 48.3 mV | 60.0% | |
| ff_hot, 10 uA | 12 us | 389 s | 3.018 V | 47.4 mV | 60.0% | 7.9 us |
| ff_hot, no load | 32 us | 665 s | 3.021 V | 42.1 mV | | 14.2 us |

The wall times of the CI rows were taken with eight runs on the eight cores, and ours with five to seven, so they compare only roughly. The peak-to-peak figures of a shorter window can only be smaller, by 3 mV at ss_cold here, against margins of 40 mV and more. A run at 10 uA still takes about 6.5 minutes of a core, against the 3 minutes that the plan allows, so CI time stays an open item.

The sequencer's synthesised netlist came into the macro after these runs. In the clean-clone run on commit e11259a a regulate run took 9.5 to 16 minutes at 10 uA and about 32 at no load, and CI took 57 minutes (`regulate-sequencer-cost.md`).
