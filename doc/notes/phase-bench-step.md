# Phase bench toggling twice at ff_hot

With the drawn comparator and drivers in its sites, the phase bench counted two toggle errors at ff_hot in the CI run, and none when the same deck ran without signoff's start-up file. At site 3 the phase flop went low and back high within 2 ns on one low decision, so the pump phase did not move, and the next toggle put it out of step with the decisions.

Cause: the bench ran with ngspice's default maximum step of 2 ns. The comparator now in the bench regenerates in under a nanosecond, and the kit's flop and the comparator latch switch inside one step, as in `regulate-timestep.md`. Small differences in the step sequence between runs then decided whether the flop saw one clock edge or two.

Fix: the phase bench holds the step to 0.4 ns, as the whole-circuit benches do. At ff_hot it then counts no toggle error and no runt, in 2 min 54 s. The bench also counts toggles only while PD is below a fifth of its swing, so the flop's reset at power-down entry is not taken for a toggle.
