# Sequencer reset missed when PD is high from time zero

In the first run of the sequencer bench READY was unknown after 2 us of power-down, although PD had been high from the start.

Cause: the flops take PD as an asynchronous reset through an edge event. A PD declared high at time zero makes no edge in Icarus, and the clock is held high in power-down, so no event ever ran the reset. Silicon resets on the level and is not affected.

Fix: the benches start PD unknown and raise it after 1 ns, as the pin rises in a supply ramp. The same holds for any d_cosim run: PD must reach the sequencer as a change after time zero, or the flops are never reset in simulation. The reset test starts every input unknown and finds no unknown output on the RTL or on the mapped gates.
