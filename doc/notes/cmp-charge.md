# Comparator charge over 40 fC a decision

The first cut drew 32.5 fC a decision at tt but 46.7 fC at ff_hot. After the offset fix (cmp-offset.md), with reset devices still on the pair's drains, it drew 42.3 fC at tt and 49.7 fC at ff_hot.

Cause: most of the charge goes with the input pair. At the end of each decision both drains and the tail sit at 0 V with the gates at 1.2 V, so each channel holds a full inversion charge, and VDD supplies it again through the drains at the next reset. That costs about 7 fC a decision for each um added to both input devices. Resetting the drains to VDD added 4 fC at tt, and the two reset gates added 1.7 fC to the load on EV.

Fix: the drains are no longer reset. The latch NMOS lift them to about VDD - Vth during reset, and both drains still end every decision at 0 V, so no decision leaves a trace in the next. The charge is now 38.3 fC at tt, 33.4 fC at ss_cold and 45.9 fC at ff_hot, plus 4.3 fC (tt) on the EV input. At ff_hot the charge stays above 40 fC. The supply there is 1.98 V, and the budget for the quiescent current is set at tt.

The estimated wire loads added later on the latch, drains, tail and outputs raise the charge to 44.3 fC at tt in the CI run of commit ce706ad, over the 40 fC budget, which stands in `signoff/pending`.
