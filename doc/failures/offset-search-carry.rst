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

Not fixed yet, but narrowed down. The sampled nodes are not the cause: the top-to-hold
difference moved by at most 0.001 mV over the ten comparisons on every seed. A hand run on tt
seed 4 (the sign-off run's bisection deck, each code held from the operating point) put the
threshold at -1.371, -1.207, -1.090, -0.902, -0.691, -0.480 and -0.199 mV for codes 110 to
116, and at -1.020 mV for code 113 with the half-step cell on. Held still, the transfer is
monotonic with steps of 0.12 to 0.28 mV and crosses zero near code 117. The search, however,
rejected code 116 with none of nine votes, although the held threshold there is -0.32 mV with
the half-step cell on. While the search runs, the offset at a freshly set code is therefore
at least 0.3 mV higher than when the code is held, and it stays so for all nine comparisons
(about 4 us). The settling of the cell nodes (up to 0.7 us) is too short for that. The bias
node of the unit cells, which recovers in several microseconds and couples to the cell tracks
(228 fF to bit 7's track in the merged extraction), is the likely path: a code change kicks it
and the whole DAC's current is off until it has recovered.

Fix
---

None yet. The next step is to confirm the bias-node kick in the search deck (probe the bias
node across a code change) and then shield the bias gate lines from the drain tracks or lower
the node's impedance. The row stays in ``signoff/pending`` with these figures.
