Flip-flop losing its decision within the evaluation phase
=========================================================

Seen
----

A sweep of V(top) - V(hold) from -0.85 to +0.85 V at ff_hot, one level a clock
cycle, read cmp = 1 for +1, +5 and +20 mV, where VTC a fires a few
nanoseconds after VTC b and cmp must be 0. At tt and ss_cold the same sweep
was correct.

Cause
-----

The StrongARM latch resolved correctly at VTC b's edge (outp low). When VTC a
fired a few nanoseconds later, d rose and db fell while the latch clock was
still high. The low output then had no path to ground, because its input
device was off, and leakage raised it by about 0.7 V within 200 ns at 85 C.
Once it passed the threshold of the cross-coupled NMOS the other side
discharged and the NAND latch flipped.

Fix
---

Two keepers (MN5, MN6) pull each output to the tail under the opposite output
and hold the decision statically while clk is high. The first try with
minimum-length keepers failed the other way: they discharge the outputs
directly, while the input pair must first discharge the precharged nodes sn
and sp, so the keepers raced the inputs and decided wrongly for large inputs.
The keepers are now 0.42/4 um, weak enough that the input pair decides and
strong enough to beat leakage. The sweep is then monotonic at all three
corners, with the switching point between -1 and +1 mV.
