* WHOLE-CIRCUIT NUMERICS
* The comparator latches regenerate in under a nanosecond and the kit's flops run at
* transistor level. At reltol=1e-3 with trtol=0.7 and a 1 ns step a phase flop toggled
* with its clock held low in one ff_hot mismatch sample, so the decks keep reltol=1e-4
* and a 0.4 ns step, and count their decisions against their toggles. KLU solves the
* same equations as the default sparse solver, about 15% faster on the regulate deck.
.options reltol=1e-4 klu
