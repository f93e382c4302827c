Offset drift from the first inverter on the threshold device's drain
====================================================================

Seen
----

With the code of the start-up search at 27 C held, the residual offset at tt moved by up to
23 uV/K over eight mismatch seeds (13.6 uV/K standard deviation) and by 35 uV/K on the worst
seed at ss process (record "Offset drift over temperature", comparator core extracted). Three
of the eight seeds left 0.8 mV somewhere inside -40 to 85 C.

Cause
-----

The first inverter on each converter's threshold-device drain (MN5a/MP5a and MN5b/MP5b,
NMOS 0.42/0.15 um, PMOS 0.84/0.15 um) reads the slowly falling, MIM-loaded drain node. Its
threshold sets the level at which that node is read, and the kit gives the NMOS a threshold
sigma of about 55 mV at this size. The sensitivity bench of the drift record (extracted core,
nominal design at tt, design failure note "Residual offset drifting with temperature after the
start-up trim") gave 0.034, 0.048 and 0.067 mV of offset per mV of NMOS threshold at -40, 27
and 85 C. This was the largest held-code drift of any device group, 11.8 uV/K per sigma of
the pair out of 14.4 uV/K for all groups summed as root of squares.

Fix
---

MN5a/MN5b are now 1.68/0.6 um and MP5a/MP5b 3.36/0.6 um, the old W/L at 16 times the gate
area. The kit's threshold sigma falls to 4.3 mV (NMOS) and 4.1 mV (PMOS), and the
sensitivity figures above put the held-code drift per sigma at about 8.3 uV/K (an estimate
from the linear model, not a run). Both sides are drawn alike in the output-logic row of the
layout, where only the first inverter has its own length.

The larger gates add about 27 fF to a drain node of about 40 fF, which slowed the zero-input
delay by 7 to 8% (129.5 ns at tt and 186.0 ns at ss_cold with the 4 x 4 um MIM kept, run
``delay-c6x4``, extracted). The MN2 drain capacitors C6a/C6b were therefore cut to
2 x 2 um, the kit's smallest MIM (9.5 fF against 35 fF by the kit's area and perimeter
figures). The delay deck rerun by hand with only C6 changed in the extracted netlist read
119.1, 121.3 and 123.8 ns at tt for 2, 2.5 and 3 um sides, so the smallest was chosen. The
node's total capacitance stays about the same, and with it the charge that MN2 draws and its
share of the noise estimate.

Checks on commit ec454ec, comparator core extracted, each bench run with ``signoff sim
signoff/gurvtc.toml BENCH --corner tt,ss_cold,ff_hot`` into ``build/signoff/BENCH``:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Before
   * - delay_half_bit (ns)
     - 227.2
     - 118.5
     - 171.0
     - 85.7
     - 119.4 / 173.4 / 85.2
   * - delay_drift at tt, -40 and 85 C (%)
     - 25
     - 5.48 and 3.46
     -
     -
     - 5.09 and 3.87
   * - comparator_noise (mV rms)
     - 0.6 (stretch 0.4)
     - 0.174
     - 0.132
     - 0.211
     - 0.173 / 0.130 / 0.211
   * - trim_range_negative (mV)
     - at least 30
     - 46.69
     - 36.80
     - 53.45
     - 46.69 / 36.80 / 53.45
   * - trim_range_positive (mV)
     - at least 30
     - 46.70
     - 36.80
     - 53.46
     - 46.70 / 36.80 / 53.46
   * - trim_step (mV)
     - 1.2
     - 0.382
     - 0.310
     - 0.438
     - 0.382 / 0.310 / 0.439
   * - trim_monotonic (mV)
     - above 0
     - 0.327
     - 0.257
     - 0.374
     - 0.328 / 0.256 / 0.374
   * - sampling_skew (mV)
     - 0.1
     - 0.0011
     - 0.0005
     - 0.0015
     - 0.0010 / 0.0006 / 0.0031
   * - startup_trim_bias (%)
     - 0.1
     - 0.0033
     - 0.0054
     - 0.0013
     - 0.0017 / 0.0018 / 0.0020

DRC (the kit's KLayout deck and Magic's full rules) and LVS of ``signoff/comparator.toml``
pass, and the cell keeps its outline of 27,689 um2. The drift figures come from the same
delay run, which also runs tt at -40 and 85 C. Note that the delay bench counts falling edges of the flip-flop
outputs from the start of the run. At a near tie the first cycle's decision can make them
cross twice, so the second cycle's edge is missed and the run prints no figure. This happened
in run ``delay-c6x4`` at ff_hot and at tt 85 C, and in run ``delay`` at ff, 27 C, where the
drift row does not read it.

The drift record on the new design (``signoff sim sweeps/drift.toml drift --corner tt
--samples 8 -j 3 --out build/signoff/drift-new``, extracted core, 10.0 to 12.3 CPU-minutes a
seed):

.. list-table::
   :header-rows: 1

   * - Seed
     - Code at 27 C
     - -40 C (mV)
     - 27 C (mV)
     - 85 C (mV)
     - Drift (uV/K)
   * - 1
     - 113
     - +0.203
     - -0.078
     - -0.297
     - -4.0
   * - 2
     - 134
     - -0.766
     - -0.141
     - +0.297
     - +8.5
   * - 3
     - 143
     - -0.641
     - +0.141
     - +0.703
     - +10.8
   * - 4
     - 129
     - +0.109
     - +0.109
     - -0.141
     - -2.0
   * - 5
     - 133
     - -0.547
     - -0.141
     - +0.047
     - +4.8
   * - 6
     - 144
     - -1.016
     - -0.078
     - +0.578
     - +12.8
   * - 7
     - 140
     - -1.203
     - +0.047
     - +0.984
     - +17.5
   * - 8
     - 112
     - +0.922
     - -0.141
     - -1.172
     - -16.8

The drift spread fell from 13.6 to 11.1 uV/K (standard deviation over the eight seeds) and the
largest from 23.0 to 17.5 uV/K, a smaller gain than the estimate of 8.3 uV/K. The worst seed
before (seed 2) drifts by 8.5 uV/K instead of 22.5. The row ``offset_held_temperature`` is
still missed on three seeds: seed 7 (-1.203 mV at -40 C), seed 8 (-1.172 mV at 85 C) and seed 6
(-1.016 mV at -40 C). The codes moved because the inverter no longer adds its own offset, and
the remaining drift now follows the trim correction. Its correlation with the code's distance
from 128 is 0.91, at about 1.5 uV/K a code. The trim step's rise with temperature (2.3 uV/K per
mV of correction in the sensitivity study, about 0.8 uV/K a code) accounts for about half of
that slope, and the rest was not examined. The trim step is not changed here.

The offset bench (``signoff sim signoff/gurvtc.toml offset --corner tt --samples 2 -j 2
--out build/signoff/offset-new``, extracted core) searched codes 113 and 134 on seeds 1 and 2,
the codes of the drift record at 27 C. The untrimmed offsets were 5.672 and 2.391 mV, the
trimmed 0.083 and 0.145 mV (limit 0.8 mV), and the index drift 0.0048 and 0.0046 mV (limit
0.1 mV).

The core's own row ``core_delay_half_bit`` (``signoff sim signoff/comparator.toml delay``,
extracted) reads 118.5, 171.0 and 85.7 ns at tt, ss_cold and ff_hot, against 119.5, 173.3
and 85.3 ns before.
