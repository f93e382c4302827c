Delay deck taking the first cycle's decision for the second
============================================================

Seen
----

``make delay-temperature`` at tt printed no delay at 50 C: the measure gave -337 ns, its
target at 231 ns, before the clock's second fall at 569 ns. The other five temperatures were
measured.

Cause
-----

The deck took the second fall of the earlier flip-flop output through vdd/2, counted from the
start of the run. At zero input the first cycle's resolution at 50 C crossed vdd/2 twice, at
230.50 and 231.23 ns, so the second fall was still in the first cycle. The comparator resolves
once in each cycle; only the count of crossings was wrong.

Fix
---

The target is the first fall after the second cycle's reset starts (``td`` of one clock
period). On the run of 50 C the deck then reads 116.42 ns, and the other temperatures read as
before (``make delay-temperature`` at commit 315c6b1, comparator core extracted, tt).
