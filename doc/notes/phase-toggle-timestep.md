# Phase toggles lost to the bench's time step

The first bench runs counted toggle errors that were not in the circuit, 4 at tt with a 1 ns maximum step and 11 at ff_hot after trtol=1 had cleared tt. The same decks with a 0.1 ns step at tt and a 0.2 ns step at ff_hot counted none.

Cause: in each error the toggle flop (dfrbp_1) took the new D into its master while TOGGLECLK was low, and the master node jumped back when the clock rose, so PH did not move, or moved and returned within 1 ns. The kit's cells carry no junction areas, so their internal nodes are small and switch fast, and with the default trtol ngspice accepted a 1 ns step across the transition.

Fix: the bench runs with KLU and trtol=0.5, and a 2 ns maximum step, which the truncation error control then shortens where the flops switch. Against the same deck with a 0.2 ns step at ff_hot the figures agree within 0.5% (EV width 6.69 against 6.71 ns, charge 100.1 against 99.8 fC), and no toggle is lost at any corner. A run takes 22 s on a quiet machine and up to 40 s on a shared one, against 5 minutes for the first deck with 13 sites and a 0.1 ns step.
