Top plate leaking through the open top switch at low supply
===========================================================

Seen
----

At the crossed corner ff_hot_low_supply (ff, 1.71 V, 85 C, passives low) the sampler bench
read a sampled error of 0.31 LSB after a full-scale step and a DAC settling error of
0.20 LSB, against 0.2 and 0.1 LSB (``make crossed``, schematic). The same rows read 0.017 and
0.015 LSB at ff_hot, which differs only in its 1.89 V supply.

Cause
-----

With the input at 0 V the first trial code lifts the top plate to 1.625 V, and the gate of
the top switch's LVT PMOS is then only 85 mV above its source. The device leaks 2.4 nA towards
``vbias`` at ff and 85 C (11 pA at 1.89 V), and the top plate falls by 0.30 mV in that cycle.
The charge lost stays on the plate for the later trials.

Fix
---

Not fixed. A regular-threshold PMOS removes the leak (0.048 and 0.064 LSB at the crossed
corner) but leaves the sampling loop without the current that the LVT PMOS carries after a
full-scale step at ss_cold, where the loop time constant rose from 48.9 ns to 94.3 ns, and to
78.2 ns with the NMOS doubled. Both trials were reverted. The two rows stay listed in
``signoff/pending`` ("Crossed corners", Top-switch leakage at ff_hot_low_supply).
