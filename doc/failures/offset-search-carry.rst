Trim search stopped below the threshold on three seeds
======================================================

Seen
----

In the clean-clone sign-off run of 2026-12-20 (extracted comparator core, the controller's
timing) ``offset_trimmed`` read 1.078 mV on tt seed 4, 1.173 mV on ff_hot seed 4 and
1.891 mV on ff_hot seed 5, against 0.8 mV. The other 21 seeds read 0.016 to 0.453 mV. On
each of the three the search ended at a code from 108 to 113, every trim bit decided by nine
of nine or none of nine votes, and the bisection with that code held put the threshold one to
four steps higher.

Cause
-----

Not found yet. The sampled nodes are not the cause: the top-to-hold difference moved by at
most 0.001 mV over the ten comparisons on every seed. The codes lie around the carry from
111 to 112, and the drawn trim DAC's transfer on the mismatch seeds is non-monotonic at such
carries while its cell nodes settle (see "Trim transfer on the mismatch seeds"). Unanimous
votes over nine comparisons, the last about 4 us after the code changed, point to a static
error at the carry in the search's conditions (half-step cell on, sampled inputs) rather than
to settling alone. This was not separated in this run.

Fix
---

None yet. The row stays in ``signoff/pending`` with these figures.
