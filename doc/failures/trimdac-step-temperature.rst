Trim DAC step rising with temperature
=====================================

Seen
----

With the code of the start-up search at 27 C held, the residual offset drifted in proportion
to the trim correction, with a correlation of 0.91 to the code's distance from 128 (record
"Offset drift over temperature", section "After the drain inverter change"). The sensitivity
bench of that record read a trim step of 0.3105, 0.3604 and 0.416 mV at -40, 27 and 85 C on
the nominal design at tt (commit 6fbf2f0, extracted comparator core). The step thus rose by 29%
of its 27 C value over the range, while MP3's mismatch offset, the largest part of what the
trim corrects, is flat in temperature. A correction of C millivolts found at 27 C therefore
moved by C x 2.3 uV/K.

Cause
-----

The unit current came from a replica branch in which the res_high_po resistor from vdd fed a
copy of the converter's MP3 (pfet_01v8 8/1 um, gate on vss), and its drain the 64 diode units
on ``bias``. The current followed (vdd - |Vgs| of the PMOS - Vgs of the diode) / R. The PMOS's
|Vgs| falls with temperature, and the headroom grew faster than the resistor's tc1 of about
+0.5e-3/K raises R. The branch alone carried 0.287, 0.327 and 0.355 uA at -40, 27 and 85 C
(operating point of the schematic branch at tt, a hand deck on the corner files that signoff
includes). The comparator's offset per unit of trim current, the step divided by the branch
current, rises by a further 8% over the range, and the two added up to the 29%.

The PMOS copy made the unit follow the converter's own branch, (vdd - |Vgs|) / R1, over
process. It also gave the step the PMOS's temperature coefficient, which the offset being
corrected does not have.

Fix
---

The PMOS copy is removed, and the resistor runs from vdd straight into the diode units. With
only the diode's Vgs left in the headroom, the old resistor would carry 1.54 times the current
at 27 C, so it is lengthened from 4 x 650 um to 4 x 1032 um at W = 0.35 um (about 3.8 MOhm).
The branch alone then carries 0.317, 0.323 and 0.325 uA at -40, 27 and 85 C, and 0.265 and
0.395 uA at ss_cold and ff_hot, against 0.228 and 0.441 uA before (same hand deck). The
length was chosen so that the sensitivity bench's step at 27 C stays near 0.36 mV, which keeps
the trim range.

In the layout the snake has 24 segments of 172 um instead of 20 of 130 um, and Magic extracts
4,126.8 um for the 4,128 um of the schematic. The PMOS, its n-well and guard ring are gone, and
the snake's lower head reaches the ``bias`` bus through the metal4 track that served the PMOS
drain. The snake took the PMOS's place beside the array, so the cell's outline shrank from
100,549 to 99,904 um2.

The figures below are of commit 58d40bb, comparator core extracted with the merged trim DAC,
each bench run alone at one corner with ``signoff sim signoff/gurvtc.toml BENCH --corner C
-j 1``. The core's own row came from ``signoff sim signoff/comparator.toml delay --corner tt``
and the step from ``signoff sim sweeps/drift.toml sensitivity --corner tt --at
temp=-40,27,85 -j 3``. The "before" figures are those of commit ec454ec (failure note "Offset
drift from the first inverter on the threshold device's drain"), and for the step those of
commit 6fbf2f0 given above.

.. list-table::
   :header-rows: 1

   * - Trim step, sensitivity bench (mV)
     - -40 C
     - 27 C
     - 85 C
     - Rise over 27 C value
   * - Replica with PMOS
     - 0.3105
     - 0.3604
     - 0.416
     - 29%
   * - Replica without PMOS, 4 x 1032 um
     - 0.3457
     - 0.3589
     - 0.3838
     - 10.6%

A correction found at 27 C now moves by C x 0.85 uV/K instead of C x 2.3 uV/K. In the same run
MN2, MP3, MN3, R1, R2 and the ramp capacitors read within 3% of their figures of commit
6fbf2f0. The trim bit 7 cell's offset per mV of gate voltage now falls with temperature (0.656,
0.586 and 0.469 mV/mV), as its current no longer rises. Fed with these figures and the kit's
sigmas of the present sizes, the linear model of the failure note "Residual offset drifting
with temperature after the start-up trim" gives 3.9 uV/K of held-code drift per sigma, against
8.4 uV/K with the old step. MP3's share falls from 7.7 to 2.6 uV/K and MN3's from 2.8 to 1.2
uV/K. This is an estimate, not a drift run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Before
   * - trim_range_negative (mV)
     - at least 30
     - 46.08
     - 42.72
     - 47.90
     - 46.69 / 36.80 / 53.45
   * - trim_range_positive (mV)
     - at least 30
     - 46.08
     - 42.72
     - 47.90
     - 46.70 / 36.80 / 53.46
   * - trim_step (mV)
     - 1.2
     - 0.377
     - 0.354
     - 0.396
     - 0.382 / 0.310 / 0.438
   * - trim_monotonic (mV)
     - above 0
     - 0.321
     - 0.310
     - 0.321
     - 0.327 / 0.257 / 0.374
   * - startup_trim_bias (%)
     - 0.1
     - 0.0047
     - 0.0002
     - 0.0051
     - 0.0033 / 0.0054 / 0.0013
   * - delay_half_bit (ns)
     - 227.2
     - 118.4
     - 172.4
     - 85.2
     - 118.5 / 171.0 / 85.7
   * - delay_drift at tt, -40 and 85 C (%)
     - 25
     - 6.11 and 3.86
     -
     -
     - 5.48 and 3.46
   * - core_delay_half_bit (ns)
     - 227.2
     - 118.4
     -
     -
     - 118.5

The weakest range, at ss_cold, rose from 36.8 to 42.7 mV, because the unit current no longer
loses the PMOS's headroom at slow process, low supply and -40 C. The ff_hot range fell from
53.5 to 47.9 mV for the opposite reason. The delay drift at -40 C grew from 5.48% to 6.11%,
where the 255 units now draw about 10% more current from the two converters' V1 than before.
The ff_hot delay run printed no drift figure, because the falling-edge count of the delay
bench took its 27 C reference edge from the first cycle (the trap described in the failure
note on the drain inverter). The row delay_drift holds tt only.

Each trim run took 7.7 to 8.2 CPU-minutes, each delay run about 2.5 and the sensitivity bench
62 CPU-minutes for its three temperatures.

DRC (the kit's KLayout deck and Magic's full rules) and LVS pass for all three cells of the
core (``signoff run signoff/comparator.toml --only drc,lvs`` on commit 58d40bb).

The drift record on this design (commit 3ec54c3, eight seeds at each of tt, ss_cold and
ff_hot, record "Offset drift over temperature", section "Present design") reads a drift of
-6.5 to +7.75 uV/K, 4.0 to 4.7 uV/K rms at each corner, and every seed stays within 0.8 mV from
-40 to 85 C with the code of 27 C held (worst 0.609 mV), so the row ``offset_held_temperature``
is met. The supply dependence of the step and the sensitivity bench at ss_cold and ff_hot were
not run.
