# Whole-circuit runs regulating high on a coarse time step

The first `regulate` runs with a 1 ns step regulated 100 to 160 mV high at tt, and at ff_hot the output ran away to 3.47 V. The comparator made wrong decisions with FB 30 to 110 mV above VREF, and in some decisions one output rose and then the other. A run with a 0.1 ns step regulated at 3.010 V with 32 mV of ripple, but took over 6 minutes at 10 uA.

Cause: the StrongARM latch regenerates in under a nanosecond, from a start set by a few millivolts at its input. With ngspice's default tolerances the step control passes over that start, so the decision rests on integration error. trtol=1 fixed tt but not ff_hot, and a fixed 0.25 ns step still read 3.071 V at tt.

reltol=1e-4 alone fixed tt (mean within 0.1 mV of the 0.1 ns run) but at ff_hot the output still ran to 3.2 V after 5 us. There the comparator latch jumped to the other state inside one 0.3 ns step, late in the evaluate phase, with its drains and tail at 0 V and nothing driving it: the implicit step has two solutions for a bistable node with 0.1 fF on it, and Newton found the wrong one.

Fix: the comparator carries estimated wire loads on its latch, drains, tail and outputs, and the whole-circuit benches set reltol=1e-4 and a 0.4 ns maximum step. At ff_hot and 10 uA, with the 4.5 pF flying capacitors of that time, this gave 3.017 V mean, 47 mV ripple and 61.4% efficiency, against 3.017 V, 47 mV and 62.0% with a 0.1 ns step, in about a third of its time. The comparator bench resolves the same decision finely, since it runs at a 0.05 ns step.

With the drawn blocks extracted, the whole-circuit decks now hold the truncation error bound with trtol=0.7 at reltol=1e-3 and take a 1 ns maximum step. That keeps the decisions of the 0.4 ns runs at every corner in less time (`regulate-run-time.md`).
