# Supply bench: an index past the end of a vector reads its last point

## Cause
The first supply bench took the sensitivity as `i(viout)[2] - i(viout)[0]`
from the two-point sweep of the nitride pH, an index left over from the
AC vectors of three points. ngspice does not fail on an index past the end
of a vector: it warns "upper limit 2 should be 1" and reads the last point,
so the bench printed the right sensitivity by accident, and the stand-in
case passed (`build/signoff/psrr_tt2`, tt_3v3_27C). The sign-off run read
the warning and voided the run.

## Fix
The index is 1. Each case of `tests/rejection.tcl` now also fails on such
a warning in the bench's log.
