# Regulate bench: no figures from a run with one pump period

## What we saw

In the clean-clone CI run on commit dec0ac5 the ff_hot regulate run at no load printed none of its figures, so six rows (function, vout_low, vout_high, ready_wakeup, ready_wakeup_vout, decisions) had no value there. Its log has "Error: argument out of range for divide" at the efficiency.

## Cause

The power figures are taken between the first and the last downward crossing of the mean after the settle. At ff_hot with no load one transfer lasts longer than the rest of the 32 us run, so the output crossed its mean once, the window was empty, the input power was 0, and the division stopped ngspice's print of every figure on that line.

## Fix

The output figures print on their own line. The power figures are taken and printed only where the window exists, so at no load at ff_hot they are left out, and no row asks for them there. `tests/cases/regulation_one_crossing.sp` has a single crossing and checks that the output figures come out and no power figure does. A `signoff sim` run of that case on commit 9519417 met all six rows.
