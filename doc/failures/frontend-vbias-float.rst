Top and hold drift at 85 C from a floating vbias
================================================

Seen
----

At ff_hot the ``offset`` bench (schematic, seeds 1 and 2) read the top-to-hold
difference in each reset phase of the ten comparisons after one sampling. It
stayed within 0.001 mV for three comparisons and then fell ever faster, to
-0.72 and -1.54 mV at the tenth. The residual offset after calibration was
1.56 and 2.54 mV at the worst comparison. This is the effect that made every
ff_hot level whose last trial code is the level plus one read one code high in
the first cut.

Cause
-----

The ``vbias`` divider is switched off with ``samp_top`` to save power, and its
output then floats. At 85 C on the fast corner the off PMOS switch of the
divider leaks more than the NMOS one, and ``vbias`` rose from 0.93 V to 1.79 V
within 5 us (hand run of the sampling and ten comparisons at ff_hot, seed 1).
Once ``vbias`` nears the supply, the PMOS of each open top and hold
transmission gate has almost no gate overdrive left and leaks into its node.
``hold`` (1 pF behind a 3.3 um PMOS) rose faster than ``top`` (3.7 pF behind a
12 um PMOS), so the difference grew with every comparison.

Fix
---

A keeper divider of two res_high_po of about 300 kOhm (W 0.35 um, L 320 um)
holds ``vbias`` near mid-rail while the main divider is off. The open switches
then see only a few millivolts across them. It draws about 3 uA (5.4 uW at
1.8 V). In the same hand run with the keeper, ``vbias`` settled at 0.950 V and
the difference moved by 0.001 mV over the ten comparisons. The row
``offset_index_drift`` holds this drift to 0.1 mV on every seed and corner, and
``offset_trimmed`` is read at the worst of the ten comparisons.
