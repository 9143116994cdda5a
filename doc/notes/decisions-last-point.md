# Decision count: meas finds nothing at the last time point

## What we saw

The first regulate run with `benches/decisions.inc` at tt gave no figures. signoff refused it because `meas tran ph_to find ph at=12u` failed ("out of interval") and later lines used its value. The count read 1 error, which came from the stale value of the failed measure.

## Cause

The last interval ran to the run's last time point, and ngspice's `find ... at=` does not accept that time.

## Fix

The last interval stops 1 ns short of the end. It counts only when it is at least 30 ns long, so its toggle still falls inside it. The known-answer case `tests/cases/decisions_known.sp` has a toggle in its last interval.
