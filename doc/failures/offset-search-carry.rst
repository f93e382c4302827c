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

A hand run on tt seed 4 (the sign-off run's bisection deck, each code held from the operating
point) put the threshold at -1.371, -1.207, -1.090, -0.902, -0.691, -0.480 and -0.199 mV for
codes 110 to 116. The search, however, rejected codes 116, 114 and 113 with none of nine
votes. A second hand run of the search deck saved the sampled nodes, the trim DAC's bias node
and both V1 nodes: none of them differed between the search and the held bisection by more
than 0.01 mV at the end of a reset phase.

Cause
-----

The time step, not the circuit. The decks of the command benches ran with a largest step of
10 ns, and in the evaluation phase the truncation-error control let the step grow to that
size while the ramps rise. The converters' firing was then integrated too coarsely. Hand runs
of the bisection deck of tt seed 4 at code 113 with the half-step cell on, the comparison
repeated three times, gave these firing skews (DAC side minus hold side) for the largest step
shown:

==========  ============  ========
largest     firing skew   decision
step
==========  ============  ========
10 ns       10 ps         keep
5 ns        331 ps        reject
3 ns        328 ps        reject
2 ns        331 ps        reject
1 ns        334 ps        reject
0.5 ns      339 ps        reject
0.2 ns      328 ps        reject
==========  ============  ========

At about 170 ps a millivolt the 10 ns step moved the threshold by about 2 mV. The search deck
also holds the controller in d_cosim, whose events add breakpoints at every clock edge, so its
steps were finer (skew 250 to 310 ps) and it was closer to the converged answer than the
bisection that judged it. The search was right and the bisection was wrong.

Fix
---

``rig.STEP``, the largest step of the offset, convert and model decks, is 3 ns. With it the
offset bench at tt read 0.016 to 0.266 mV on the eight seeds (``signoff sim`` of the offset
bench at tt, eight samples), tt seed 4 reading 0.141 mV at code 112, the code at which the
search had also ended with the 10 ns step. The power bench keeps 10 ns for its converter deck,
because its supply current does not depend on a race decided by picoseconds. In the clean-clone
run of commit 925c14a the row was met on all 24 seeds at the three corners, at most 0.266 mV.
