# Kick feeds too close to the flying capacitors

The kick capacitors sit beside the transfer switch wells, and KA and KB run down to the bottom edge on metal2 under the flying capacitors. They come up to metal3 at the bottom edge so that they are labelled on the same layer as BA and BB.

The first drawing failed DRC on both sides: KLayout reported capm.2b_a (1.2 um from a MIM bottom plate to unrelated metal3) and Magic reported capm.11 (1.34 um from the MIM to unrelated metal3). The metal3 port stubs reached 1.5 um up from the edge, which left 1.1 um to the flying capacitor's metal3 at 2.6 um and 1.32 um to its capm at 2.82 um.

Cause: the MIM spacing rules hold against any metal3 of another net, not only against other capacitors, and the stubs were drawn to the ordinary metal3 spacing.

Fix: the stubs now stop at 1.2 um, with the via to metal2 below 0.75 um. That leaves 1.4 um to the flying capacitor's metal3 and 1.62 um to its capm. Any metal3 added along the bottom edge under the flying capacitors must keep the same distance.
