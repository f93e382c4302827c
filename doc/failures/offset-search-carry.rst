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
(about 4 us).

A second hand run repeated the search deck of tt seed 4 with the trim DAC's bias node and both
V1 nodes saved. After each trim bit was set, the bias node stayed within 0.03 mV of its value
at the decision from the second vote on, about 0.1% of the cell current, and the difference of
V1a and V1b settled to within 0.01 mV by the third vote for bits 4 to 1 and by the seventh for
bit 0. Neither the bias node nor the settling of the cell nodes explains a shift of 0.3 mV that
lasts through all nine votes, so the cause is still open. What differs between the two decks
is how the comparator and the sampled nodes reach the comparison: the search runs the
converter cycle after cycle under the controller, while the bisection starts each step from an
operating point with one sampling cycle.

Fix
---

None yet. The next step is a bisection that runs under the same sequence as the search (a
series voltage changed between sampling cycles of one long transient), to find which of the
two readings the conversion sees. The row stays in ``signoff/pending`` with these figures.
