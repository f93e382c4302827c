Unequal ramp wiring in the converter pair
=========================================

Seen
----

The first clean extraction of vtc_pair (``signoff extract
signoff/comparator.toml vtc_pair``) gave 43.1 fF from rampa to vss and
39.8 fF from rampb to vss. The 3.3 fF difference is 0.55 % of the 0.6 pF
ramp capacitor, which appears as an input offset of roughly 1 mV that the
trim DAC must take out.

Cause
-----

In the capacitor row (dummy, a, b, b, a, dummy) the two b units were joined
by a short metal4 strap across the centre, while the two a units, 45 um
apart, were joined by a metal2 line above the row.

Fix
---

Both pairs are now joined by metal2 lines of the same length (45 um) above
the row, the b line reaching its units through stubs at the same pitch as the
a line. The same extraction gives 41.9 fF on rampa and 41.0 fF on rampb.
