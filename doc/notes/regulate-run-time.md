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

## Tolerances instead of the step

Each whole-circuit run spends about 70% of its time loading the devices, at 4.3 Newton iterations a time point, and 22% of its time points are rejected. We ran the regulate deck of the last CI run, from signoff's run folder, with other settings. Five to eight simulations shared the eight cores, so the wall times compare only roughly.

| Corner, load | Settings | Wall time | Mean | Ripple | Outcome |
|---|---|---|---|---|---|
| tt, 10 uA | reltol=1e-4, 0.4 ns (CI) | 10:39 | 3.00968 V | 29.6 mV | reference |
| tt, 10 uA | reltol=1e-4, 1 ns | 8:26 | 3.00970 V | 29.7 mV | agrees |
| tt, 10 uA | reltol=1e-4, 0.4 ns, bypass | 8:00 | 3.00975 V | 29.6 mV | agrees |
| tt, 10 uA | sequencer in d_cosim, not the netlist | 8:18 | 3.00978 V | 29.6 mV | not allowed in this bench |
| tt, 10 uA | reltol=1e-3, 1 ns, bypass | 4:24 | 3.1109 V | 85.0 mV | wrong decisions |
| ff_hot, 10 uA | reltol=1e-3, 1 ns, bypass | 4:12 | 3.2940 V | 130 mV | wrong decisions |
| ff_hot, 10 uA | reltol=1e-4, 2 ns, bypass | 6:35 | 3.0328 V | 80.4 mV | wrong decisions |
| ff_hot, 10 uA | reltol=1e-4, trtol=20, 1 ns, bypass | 6:08 | 3.0287 V | 96.7 mV | wrong decisions |
| ff_hot, 10 uA | gear, 2 ns, bypass | 7:29 | 3.0186 V | 67.3 mV | wrong decisions |
| tt, no load, to 4 us | reltol=1e-4, 1 ns, bypass | 1:43 | | | READY set with no high decision, VOUT 2.809 V |
| tt, 10 uA | reltol=1e-3, trtol=0.7, 1 ns | 7:16 | 3.00971 V | 29.7 mV | agrees |
| ff_hot, 10 uA | reltol=1e-3, trtol=0.7, 1 ns | 7:47 | 3.01709 V | 47.6 mV | CI 3.01754 V and 46.1 mV |
| ss_cold, 10 uA | reltol=1e-3, trtol=0.7, 1 ns | 8:59 | 3.00207 V | 18.4 mV | CI 3.00687 V and 19.7 mV |
| ss_cold, 10 uA | reltol=1e-3, trtol=0.7, 0.4 ns | 12:49 | 3.00480 V | 21.6 mV | |

The decisions go wrong when the truncation error bound is loosened, whether by reltol, trtol or the step. They do not go wrong when only the Newton tolerance is loosened and trtol=0.7 keeps the truncation bound where reltol=1e-4 put it. Bypass saves another 13 to 16%, but in one run it let a flop of the sequencer's netlist set READY with no high decision, so we do not use it.

At ss_cold the three settings put the mean within 4.8 mV of each other. The ripple there is under 22 mV, and which transfers a pulse-skipping run makes depends on small differences in the integration, so its mean and extremes move by a few millivolts from one setting to the next. At tt and ff_hot the means agree within 0.5 mV.

The no-load runs to 32 us with reltol=1e-3, trtol=0.7 and a 1 ns step took 22 to 24 minutes, and gave the CI run's figures within 2.2 mV (tt 3.01148 V, iq 3.3889 uA against 3.3890 uA). READY came at the same time at all three corners. The start-up deck at ss_cold and the power-down deck at ff_hot with the same settings gave 279.46 mV of junction bias (279.44 mV in CI), READY after 4.752 us, and 64.7 nA in power-down (65.0 nA).

Fix: `regulate`, `startup` and `powerdown` run with reltol=1e-3, trtol=0.7 and a 1 ns maximum step. A run at 10 uA takes about 30% less time. The pump periods at no load (10 us at tt, 5 us at ss_cold and 15 us at ff_hot in these runs) leave no room to shorten the no-load window below 32 us.

The clean-clone run on commit e92ea1a, with these settings and the 5.9 pF doubler, took 2918 s against 3411 s on commit e11259a. With eight runs sharing the cores a run at 10 uA took 7.8 to 15.2 minutes and a no-load run 27 to 29, so the contention of eight simulations costs about half again the time that the same deck takes with five or six.
