Off-state leakage of the top and hold switches at ff_hot
========================================================

Seen
----

At ff_hot the front-end testbench reported a sampled error of 1.27 LSB and a
DAC settling error of 0.52 LSB, while tt and ss_cold stayed below 0.01 LSB.
V(hold) rose by 1.4 mV during one conversion and V(top) drifted by 0.8 mV
within a single cycle.

Cause
-----

Between samples the ``vbias`` divider is switched off and its output floats.
Leakage of the enable PMOS pulled it to about 1.65 V. The LVT PMOS halves of
the top and hold switches (0.35 um long) then leaked from the floating node
into the hold capacitor, and from the top plate whenever the top plate sat
near vdd. One 8 um LVT PMOS with its gate at vdd and its source 0.18 V below
vdd leaks 15.7 nA at ff, 85 C. A 0.7 um long LVT PMOS leaks 0.21 nA, a regular
0.15 um PMOS 0.49 nA.

Fix
---

The PMOS halves of the top and hold switches are drawn 0.7 um long (12 um and
3.3 um wide). The NMOS halves carry the current at mid-rail, so the on-state
resistance at Vs barely changed. At ff_hot the sampled error is now about
0.01 LSB and the DAC settling error about 0.01 LSB.

A first version of this fix also narrowed the PMOS halves to 4 um and 1.1 um,
which slowed the sampling loop above mid-rail (see
frontend-loop-large-signal).
