# Comparator offset three times its target with a 2/0.5 um pair

The first cut had a 2/0.5 um input pair, a 1/0.15 um tail and minimum latch devices (0.42/0.15 um). Ten mismatch samples at tt gave an offset sigma of 17.1 mV at FB, against about 5 mV.

Cause: the kit's mismatch model scales the threshold sigma of short and narrow devices well above its area law. A 0.42/0.15 um NMOS gets 55 mV, a 2/0.5 um NMOS 4.3 mV, so the 2/0.5 um pair alone gives 6.1 mV at the input. The strong tail ran the pair at high overdrive and gave the latch NMOS a large share. Over the same samples, a 0.42/0.5 um tail brought the sigma to 10.0 mV and a 0.42/2 um tail to 8.2 mV. In that last circuit, shifting each gate in turn by its device's sigma put the pair at 6.1 mV and the latch NMOS at 5.5 mV, while the PMOS and the reset devices added less than 0.5 mV.

Fix: the tail is 0.42/0.5 um, since the longer one slowed the decision and doubled the load on EV. The latch NMOS are 0.6/0.2 um (26 mV each). The pair's drains lost their reset devices (see cmp-charge.md), which brought the latch share from 0.09 to 0.05 mV per mV. The pair is 3/0.5 um (3.3 mV each). The same ten samples at tt now give 5.0 mV, with the pair at 4.7 mV and the latch at 1.8 mV. A 2/0.5 um pair in the final circuit gives 6.4 mV over the same samples and saves 7 fC a decision.
