Comparator race lost at the default transient tolerance
=======================================================

Seen
----

The offset bench found trim codes that disagreed with the residual that it bisected
afterwards by up to 55 mV. A single comparison at the found code showed both
converters firing at the same instant, to within 10 fs, whether the series source
on inn was 0 or -2 mV.

Cause
-----

The decision rests on the order of two ramp crossings about 100 ns after the clock
edge, and 1 mV at the input moves them by about 230 ps. At ngspice's default relative
tolerance (1e-3) the ramps are integrated in long steps and both crossings fall on the
same time point, so the flip-flop saw a tie. A 0.1 ns step limit gave the right order.

Fix
---

Every simulation runs with reltol=1e-4 (``[spice] options`` in the sign-off
configuration). With it the race resolves within about 20 ps of the 0.1 ns reference
at a 10 ns step limit, and a one-cycle comparison costs about the same CPU time as a
1 ns step limit at the default tolerance.
