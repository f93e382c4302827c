Residual offset drifting with temperature after the start-up trim
==================================================================

Seen
----

With the code of the start-up search at 27 C held, the residual offset at tt moved by up to
23 uV/K, and three of eight mismatch seeds left 0.8 mV inside -40 to 85 C: seed 2 -1.547 mV at
-40 C, seed 6 +1.453 mV at -40 C and -1.422 mV at 85 C, seed 4 -1.016 mV at 85 C (record
"Offset drift over temperature", ``make drift``, comparator core extracted). Seed 4 has almost
nothing to trim at 27 C (code 129) and still drifts by -13.8 uV/K, so the comparator's own
mismatch offset moves with temperature, not only the trim. At ss_cold's process, supply and
passives the two worst seeds drift further (seed 2 +35.5 uV/K, -2.453 mV at -40 C, seed 6
-39.8 uV/K, +2.891 mV at -40 C), and at ff_hot's less (+20.3 and -14.0 uV/K).

Cause
-----

Two effects add up. The larger one is the first inverter on the threshold device's drain (MN5
with MP5, 0.42/0.15 and 0.84/0.15 um). The NMOS's threshold mismatch sets the level at which
the slowly falling, MIM-loaded drain node is read, and the kit gives a device of 0.063 um2 a
threshold sigma of 55 mV (3.356 mV um with the small-geometry factors 1.42, 1.55 and 1.89). The
second is the trim step, which rises by 29% from -40 to 85 C, while the largest mismatch
offset, that of MP3, is flat in temperature. A code that cancels MP3's offset at 27 C therefore
leaves part of it cold and overshoots hot.

Both were measured with the ``sensitivity`` bench of ``sweeps/drift.toml``
(``make drift-sensitivity``, commit 6fbf2f0, run as three ``signoff sim ... --at temp=T`` of
the same bench on 2026-12-20, extracted core, nominal design at tt). It moves one device group
of converter a at a time (a gate voltage in series, or a size) and bisects the offset at code
128 with the offset bench's deck. The sigma of each group is the kit's figure for the
difference of the two converters' groups.

.. list-table::
   :header-rows: 1

   * - Group
     - Per unit, -40 / 27 / 85 C
     - Sigma of the pair
     - Offset sigma at 27 C (mV)
     - Own drift per sigma (uV/K)
     - Held-code drift per sigma (uV/K)
   * - first drain inverter, NMOS
     - 0.034 / 0.048 / 0.067 mV/mV
     - 78 mV
     - 3.77
     - 20.6
     - 11.8
   * - MP3
     - 1.214 / 1.209 / 1.238 mV/mV
     - 2.93 mV
     - 3.54
     - 0.6
     - 7.7
   * - MN3 (ten fingers)
     - 1.003 / 0.984 / 1.003 mV/mV
     - 1.22 mV
     - 1.20
     - 0.0
     - 2.8
   * - MN2
     - -0.312 / -0.366 / -0.396 mV/mV
     - 4.07 mV
     - 1.49
     - 2.7
     - 0.7
   * - first drain inverter, PMOS
     - 0.034 / 0.038 / 0.049 mV/mV
     - 23 mV
     - 0.88
     - 2.8
     - 0.8
   * - R1
     - 2.27 / 2.46 / 2.91 mV/%
     - 0.23%
     - 0.56
     - 1.2
     - 0.2
   * - ramp capacitors
     - 2.74 / 3.02 / 3.49 mV/%
     - 0.039%
     - 0.12
     - 0.2
     - 0.0
   * - MN2 drain capacitor
     - 0.37 / 0.46 / 0.61 mV/%
     - 0.17%
     - 0.08
     - 0.3
     - 0.1
   * - R2
     - 0.27 / 0.31 / 0.39 mV/%
     - 0.085%
     - 0.03
     - 0.1
     - 0.0

The flip-flop's input pair (0.000 to -0.001 mV per mV) and the trim DAC's bit 7 cell (0.54 to
0.59 mV per mV against 0.073 mV of sigma) add nothing that shows. The trim step read 0.3105,
0.3604 and 0.416 mV at -40, 27 and 85 C, so a correction of C millivolts at 27 C moves by
C x 2.3 uV/K. "Own drift" is the change of a group's offset alone, "held-code drift" the
change of the residual once a code found at 27 C with this step is held. Summed as root of
squares, the groups give 5.6 mV of untrimmed offset at 27 C and 14.4 uV/K of held-code drift,
against 13.6 uV/K measured over the eight seeds (standard deviation of the drift column).

The same linear model, fed with each seed's own draws, explains the seeds. The draws were read
as each device's threshold, resistance and capacitance in the operating point of the seed's own
bisection deck (same netlist and header, so the same draws), less those of the nominal deck.
It puts the search's code within two codes on all eight seeds and within 0.4 on five. Split by
group, the change of the residual from -40 to 85 C is:

.. list-table::
   :header-rows: 1

   * - Seed
     - Inverter NMOS draw (mV, a - b)
     - Inverter NMOS (mV)
     - Trim step (mV)
     - MN2 (mV)
     - Others (mV)
     - Predicted (mV)
     - Measured (mV)
   * - 2
     - +94
     - +3.09
     - -0.84
     - +0.30
     - +0.02
     - +2.57
     - +2.81
   * - 6
     - -99
     - -3.26
     - +0.84
     - +0.03
     - +0.22
     - -2.17
     - -2.88
   * - 4
     - -63
     - -2.06
     - +0.11
     - +0.47
     - -0.39
     - -1.87
     - -1.72
   * - 5
     - -62
     - -2.02
     - +2.11
     - -0.18
     - -0.37
     - -0.45
     - -0.69
   * - 8
     - +50
     - +1.63
     - -2.11
     - +0.75
     - -0.27
     - -0.01
     - +0.22

Seeds 2 and 6 carry inverter NMOS draws of 1.2 and 1.3 sigma, and seed 4 one of 0.8 sigma
with the inverter's PMOS adding -0.55 mV. Seeds 5 and 8 carry 0.8 and 0.6 sigma, but their
codes sit 20 codes from mid-scale, and the trim step's rise cancels most of the drift by chance.

Fix
---

The drain inverter has been enlarged, as proposed below (failure note "Offset drift from the
first inverter on the threshold device's drain", which has the checks and the drift record of
the changed core). The replica's PMOS has since been removed as well, which flattens the trim
step (failure note "Trim DAC step rising with temperature").

The first inverter's NMOS (MN5) on each converter's MN2 drain is the cause to remove. At
1.68/0.6 um (same W/L, 16 times the area) the kit gives 4.3 mV of sigma instead of 55 mV, which
takes its held-code drift from 11.8 to about 0.9 uV/K per sigma and its untrimmed offset from
3.8 to 0.3 mV. The linear model then leaves about 8.4 uV/K of held-code drift per sigma, now
set by MP3 and MN3 against the rising trim step. The larger gate adds about 9 fF to a drain
node of about 40 fF. With the drain capacitor kept, the trial's delay at 27 C rose by about 4%
(119.4 to about 124 ns at tt, ``delay_half_bit``) and ``delay_drift`` fell from 5.09% to 4.19%
at -40 C. Noise and the trim range and step are not touched, and the area grows by about 2 um2
a converter.

The trim step should then follow the offset that remains, which is nearly flat: about +8% from
-40 to 85 C, weighted by each group's offset sigma, against +29% today. With a flat step the
model leaves about 4 uV/K per sigma, set by MN2, the inverter's PMOS and R1, and the PMOS can
be enlarged in the same way (3.36/0.6 um, 4.1 mV of sigma, about 18 fF more on the node). The step rises because the replica's headroom,
vdd less the |Vgs| of a PMOS at 0.33 uA, grows as that |Vgs| falls with temperature.

Trials of both on copies of the extracted netlist are in the record "Offset drift over
temperature". With the NMOS enlarged, seeds 2 and 6 drift by +8.3 and -5.0 uV/K instead of
+22.5 and -23.0 uV/K and stay within 0.8 mV at tt, and the delay at 27 C rises by about 4%.
A replica without its PMOS (resistor straight into the diode units) gives a step that rises
by 11% instead of 29%, and with both changes the model leaves 4.0 uV/K per sigma.
