Power bench past its time limit
===============================

Seen
----

In a whole sign-off run the power bench stopped at its 60-minute limit while the
synthesised controller was still being replayed in transistors.

Cause
-----

The replay ran at the converter's tolerance (reltol=1e-4), and it fed the recorded cmp
back as a piecewise-linear source with every recorded sample, each of which is a
breakpoint. About 3,000 MOSFETs cost some 15 s of CPU for each clock cycle, and the
controller needs 82 cycles before the two measured conversions.

Fix
---

The replay runs at reltol=1e-3 with a 20 ns step limit, because its decisions are fixed,
and cmp is replayed as its recorded edges only, each a 1 ns ramp. The bench limit is
100 minutes. In the clean-clone run the replay took 23 minutes and the whole bench
43 minutes.
