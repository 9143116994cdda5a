# Whole-circuit runs slowed by the sequencer's netlist

With the synthesised sequencer in the macro, the regulate runs of a clean-clone run on commit aa3f38b went on far longer than the 6 to 11 minutes that the shorter windows had given. That run shared the cores with six other simulations for its first 20 minutes and was stopped before its end.

Cause: the sequencer is thirteen kit cells, four of them flops, and their transistors bring 700 equations to the 1407 of the rest of the circuit. We ran the tt no-load deck to 2.5 us with and without the sequencer, on a loaded machine: 10 257 and 10 282 time points, 35 591 and 35 318 iterations, 287 s and 160 s. The step is the same, and each iteration costs 1.8 times as much.

We tried to keep the netlist only in the no-load runs, where the quiescent current is taken, and to run the RTL through d_cosim under load, with an `.if` on the load in the deck. ngspice then evaluates the parameters in the order of the deck, and the kit's resistor models, which name parameters that the corner files define after them, stop with "Undefined parameter". The deck cannot reorder the kit's files that signoff puts in front of it. A later test deck with signoff's header, a constant `.if (1)` and nothing else stopped the same way, on parameters of the kit's capacitor models (crdlm5, rrdl), so any `.if` in a deck behind that header fails.

Fix: none yet. Every regulate run holds the netlist, as the quiescent and power-down figures need, and CI time stays an open item. The clean-clone run on commit e11259a took 57 minutes, with 9.5 to 16 minutes a regulate run at 10 uA and about 32 at no load.
