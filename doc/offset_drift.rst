Offset drift over temperature
=============================

The start-up search trims the comparator at the temperature of reset release, and the code is
held afterwards. The residual offset of a held code moves with temperature, because the
comparator's own mismatch offset and the trim step both depend on it. ``make drift`` records
that movement outside CI with the ``drift`` bench of ``sweeps/drift.toml``, which includes
``signoff/gurvtc.toml``. For each mismatch seed the bench runs the controller's trim search at
27 C in d_cosim, with the run's header copied and only ``.temp`` changed, so the mismatch draws
stay those of the seed. The code that the search ends on is then held, and the residual is
bisected at -40, 27 and 85 C with the offset bench's held-code bisection (one sampling cycle
under the controller's edges, then one comparison, 31 uV steps). The drift is the slope from
-40 to 85 C. The row ``offset_held_temperature`` holds the largest residual of the three to the
0.8 mV of ``offset_trimmed``.

The comparator core (vtc_pair, saff and trimdac) is simulated extracted, the trim DAC from its
merged extraction, and the sampler, the DAC and the bias divider are schematics.

Present design
--------------

The record of the present design (drain inverter at 1.68/0.6 um, trim DAC replica without its
PMOS) was taken at commit 3ec54c3 on 2026-12-21 with ``make drift DRIFT_CORNER=C
DRIFT_SAMPLES=8`` at tt, ss_cold and ff_hot, that is ``signoff sim sweeps/drift.toml drift
--corner C --samples 8``, eight seeds at each corner. At ss_cold and ff_hot only the corner's
process, supply and passives count, because the bench sets its own temperatures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Seed
     - Code at 27 C
     - -40 C (mV)
     - 27 C (mV)
     - 85 C (mV)
     - Drift (uV/K)
   * - tt
     - 1
     - 144
     - -0.391
     - -0.172
     - -0.016
     - +3.00
   * - tt
     - 2
     - 142
     - -0.328
     - +0.016
     - +0.203
     - +4.25
   * - tt
     - 3
     - 120
     - +0.109
     - -0.078
     - +0.016
     - -0.75
   * - tt
     - 4
     - 137
     - +0.266
     - +0.141
     - -0.172
     - -3.50
   * - tt
     - 5
     - 140
     - -0.391
     - -0.203
     - -0.109
     - +2.25
   * - tt
     - 6
     - 129
     - +0.203
     - +0.047
     - -0.297
     - -4.00
   * - tt
     - 7
     - 141
     - +0.297
     - -0.016
     - -0.422
     - -5.75
   * - tt
     - 8
     - 100
     - +0.328
     - +0.172
     - -0.391
     - -5.75
   * - ss_cold
     - 1
     - 146
     - -0.078
     - +0.109
     - +0.297
     - +3.00
   * - ss_cold
     - 2
     - 144
     - -0.141
     - +0.234
     - +0.422
     - +4.50
   * - ss_cold
     - 3
     - 120
     - +0.109
     - -0.078
     - -0.266
     - -3.00
   * - ss_cold
     - 4
     - 137
     - +0.047
     - -0.047
     - -0.328
     - -3.00
   * - ss_cold
     - 5
     - 142
     - -0.078
     - +0.141
     - +0.266
     - +2.75
   * - ss_cold
     - 6
     - 130
     - +0.609
     - +0.078
     - -0.141
     - -6.00
   * - ss_cold
     - 7
     - 142
     - +0.359
     - -0.016
     - -0.391
     - -6.00
   * - ss_cold
     - 8
     - 99
     - +0.297
     - -0.047
     - -0.516
     - -6.50
   * - ff_hot
     - 1
     - 142
     - -0.609
     - -0.141
     - +0.203
     - +6.50
   * - ff_hot
     - 2
     - 140
     - -0.609
     - -0.047
     - +0.359
     - +7.75
   * - ff_hot
     - 3
     - 119
     - -0.172
     - -0.047
     - +0.172
     - +2.75
   * - ff_hot
     - 4
     - 135
     - -0.078
     - -0.047
     - -0.078
     - +0.00
   * - ff_hot
     - 5
     - 139
     - -0.234
     - +0.297
     - +0.609
     - +6.75
   * - ff_hot
     - 6
     - 127
     - +0.078
     - -0.234
     - -0.391
     - -3.75
   * - ff_hot
     - 7
     - 139
     - +0.078
     - -0.047
     - -0.234
     - -2.50
   * - ff_hot
     - 8
     - 100
     - +0.203
     - +0.172
     - +0.203
     - +0.00

Every one of the 24 seeds stays within the 0.8 mV of ``offset_trimmed`` from -40 to 85 C with
the code of 27 C held, the worst being 0.609 mV (seed 6 at ss_cold at -40 C, and seeds 1 and 2
at ff_hot at -40 C and seed 5 at 85 C). The drift spans -5.75 to +4.25 uV/K at tt (4.0 uV/K
rms), -6.5 to +4.5 uV/K at ss_cold (4.6 rms) and -3.75 to +7.75 uV/K at ff_hot (4.7 rms). The
largest change of the residual from its 27 C value is 0.5625 mV (seed 2 at ff_hot from 27 to
-40 C and seed 8 at tt from 27 to 85 C), and the largest rate is 9.7 uV/K (seed 8 at tt from
27 to 85 C). The residual at 27 C is the search's own, within half a step of zero. Each seed
took 9.4 to 11.1 CPU-minutes, about 7 of them in the search, with eight runs at a time.

Against the first record below, the drift per seed fell by about a factor of three, as the
linear model of the failure notes had estimated (3.9 uV/K per sigma). The seeds draw
differently from the earlier tables, because the changed devices and the front end's input
buffers (the code lines' buffers are no longer placed in the offset decks, where they drove
nothing) take other draws, so the seeds are not the same samples.

The records that follow are those of the earlier designs, kept for the failure notes that
cite them.

Typical process, first design
-----------------------------

Run of commit 1f72a9a on 2026-12-20, ``signoff sim sweeps/drift.toml drift --corner tt
--samples 8 -j 3 --out build/signoff/drift`` (the target ``make drift`` runs the same into
``build/signoff/drift-tt``):

.. list-table::
   :header-rows: 1

   * - Seed
     - Code at 27 C
     - -40 C (mV)
     - 27 C (mV)
     - 85 C (mV)
     - Drift (uV/K)
   * - 1
     - 119
     - +0.422
     - -0.016
     - -0.484
     - -7.3
   * - 2
     - 120
     - -1.547
     - +0.016
     - +1.266
     - +22.5
   * - 3
     - 126
     - -0.047
     - +0.266
     - +0.328
     - +3.0
   * - 4
     - 129
     - +0.703
     - -0.047
     - -1.016
     - -13.8
   * - 5
     - 148
     - +0.047
     - -0.203
     - -0.641
     - -5.5
   * - 6
     - 136
     - +1.453
     - -0.016
     - -1.422
     - -23.0
   * - 7
     - 128
     - -0.516
     - -0.078
     - +0.078
     - +4.8
   * - 8
     - 108
     - -0.016
     - +0.109
     - +0.203
     - +1.8

Three of the eight seeds leave the 0.8 mV of ``offset_trimmed`` inside -40 to 85 C with the
code of 27 C held: seed 2 (-1.547 mV at -40 C, +1.266 mV at 85 C), seed 6 (+1.453 and
-1.422 mV) and seed 4 (-1.016 mV at 85 C). The drift spreads over both signs, from -23.0 to
+22.5 uV/K (13.6 uV/K rms), so it is mostly set by mismatch and not by the nominal design.
Seeds 1 to 4 repeat the figures of the design review's third reading to the bisection step.
Each seed took 9.8 to 13.1 CPU-minutes, about 7 of them in the search.

Slow and fast process, first design
-----------------------------------

The two seeds with the largest residual at tt, 2 and 6, were run at the locked corners ss_cold
(ss, 1.71 V, resistors and capacitors high) and ff_hot (ff, 1.89 V, low). The bench sets its
own temperatures, so the search still runs at 27 C and the residual is bisected at -40, 27 and
85 C. Only the corner's process, supply and passives count. These four runs, of commit 6fbf2f0
on 2026-12-20, are hand runs of ``measure.drift`` with the header that ``signoff sim
sweeps/drift.toml drift --corner ss_cold,ff_hot`` writes for sample 1, its seed line set to the
sample's number (the header that signoff writes for that sample), the same extracted netlist
and signoff's start-up file. ``make drift DRIFT_CORNER=ss_cold DRIFT_SAMPLES=6`` runs the same
through signoff, six samples, because ``signoff sim`` cannot pick two of them.

.. list-table::
   :header-rows: 1

   * - Corner, seed
     - Code at 27 C
     - -40 C (mV)
     - 27 C (mV)
     - 85 C (mV)
     - Drift (uV/K)
   * - ss_cold, 2
     - 124
     - -2.453
     - +0.141
     - +1.984
     - +35.5
   * - ss_cold, 6
     - 133
     - +2.891
     - +0.016
     - -2.078
     - -39.8
   * - ff_hot, 2
     - 118
     - -1.109
     - +0.172
     - +1.422
     - +20.3
   * - ff_hot, 6
     - 136
     - +0.766
     - -0.078
     - -0.984
     - -14.0

Both seeds drift further with ss_cold's process, supply and passives and less with ff_hot's.
Every one of the four runs leaves 0.8 mV inside -40 to 85 C, the worst being seed 6 at ss
(+2.891 mV at -40 C, -39.8 uV/K). Each run took 12.7 to 13.9 CPU-minutes.

Cause
-----

The failure note "Residual offset drifting with temperature after the start-up trim" has the
measurement. In short, the first inverter on each converter's MN2 drain is a minimum device
whose threshold mismatch (55 mV sigma for its NMOS) is read on a slowly falling node, and its
offset per millivolt doubles from -40 to 85 C (0.034 to 0.067 mV/mV). It carries 11.8 uV/K of
held-code drift per sigma. The trim step rises from 0.3105 mV at -40 C to 0.416 mV at 85 C
(nominal design, tt), while MP3's offset, the largest at 27 C, stays flat, which adds 7.7 uV/K
per sigma through MP3 and 2.8 through MN3. Together the groups give 14.4 uV/K per sigma
against 13.6 uV/K over the eight seeds.

Trials
------

Two changes were tried on copies of the extracted netlist, outside the drawn cells, by hand
runs of commit 6fbf2f0 on 2026-12-20 with signoff's tt headers and start-up file (comparator
core extracted, sampler, DAC and bias divider schematics).

The first inverter on each converter's MN2 drain enlarged from 0.42/0.15 um to 1.68/0.6 um
(NMOS only, same W/L), with the same seeds' draws:

.. list-table::
   :header-rows: 1

   * - Seed
     - Code at 27 C
     - -40 C (mV)
     - 27 C (mV)
     - 85 C (mV)
     - Drift (uV/K)
     - Drift today (uV/K)
   * - 2
     - 132
     - -0.641
     - -0.016
     - +0.391
     - +8.3
     - +22.5
   * - 6
     - 122
     - +0.422
     - +0.172
     - -0.203
     - -5.0
     - -23.0

Both seeds then stay within 0.8 mV from -40 to 85 C. The linear model of the failure note
had predicted codes 132 and 124 and drifts of +7.4 and -3.8 uV/K. The delay deck of the
``delay`` bench on the nominal design at tt read 129.5 ns at -40 C and 119.7 ns at 85 C
against 125.5 and 114.8 ns for the drawn sizes, so the delay at 27 C rises by about 4% (to
about 124 ns) and the drift falls from 5.09% to 4.19% at -40 C and from 3.87% to 3.73% at
85 C. The two seed runs took 21.6 CPU-minutes together.

The trim DAC's replica without its PMOS, the replica resistor running straight into the
diode units, gave a trim step of 0.5317, 0.5625 and 0.5903 mV at -40, 27 and 85 C on the
nominal design (the sensitivity bench's bisections at codes 128 and 144), against 0.3105,
0.3604 and 0.416 mV today. The step then rises by 11% from -40 to 85 C instead of 29%, close to the 8% that the
offset left after the inverter change would need. With both changes the linear model of the
failure note gives 4.0 uV/K of held-code drift per sigma, against 8.4 uV/K with the inverter
change alone and 14.4 uV/K today. The step at 27 C is 1.56 times today's, because the replica
then drops only an NMOS diode, so the replica resistor has to be about 1.56 times longer
(4 x 1015 um of res_high_po at 0.35 um) to keep the step and the trim range. Its effect on
the range at ss_cold, on the supply dependence of the step and on the start-up bench was not
run. Each temperature took 2.5 to 3 CPU-minutes.

After the drain inverter change
-------------------------------

The first inverter on each converter's MN2 drain was then enlarged to 16 times its gate area
(failure note "Offset drift from the first inverter on the threshold device's drain"). The same
bench on the changed core (commit ec454ec, ``signoff sim sweeps/drift.toml drift --corner tt
--samples 8 -j 3``, extracted comparator core) read a drift of -16.8 to +17.5 uV/K (11.1 uV/K
standard deviation, against 13.6 before). Three seeds still leave 0.8 mV with the code of 27 C
held: seed 7 (-1.203 mV at -40 C), seed 8 (-1.172 mV at 85 C) and seed 6 (-1.016 mV at
-40 C). The seeds draw differently after the change, because the changed devices take other
draws, so the seeds of the two tables are not the same samples. The remaining drift follows
the trim correction (0.91 correlation with the code's distance from 128). The worst seeds at
ss and ff process were not run again on the changed core.

After the replica change
------------------------

The trim DAC's replica has since lost its PMOS, with the resistor lengthened to 4 x 1032 um
(failure note "Trim DAC step rising with temperature"). The sensitivity bench on that design
(commit 58d40bb, ``signoff sim sweeps/drift.toml sensitivity --corner tt --at temp=-40,27,85
-j 3``, extracted comparator core) read a trim step of 0.3457, 0.3589 and 0.3838 mV at -40, 27
and 85 C, a rise of 10.6% of the 27 C value. Its record is the first section above.
