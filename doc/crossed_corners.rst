Crossed corners
===============

The locked corners pair slow process with low supply and cold, and fast process with high
supply and hot. ``make crossed`` runs the shortest bench of each block once at the crossings
that the specification's ranges also allow, outside CI, from ``sweeps/crossed.toml``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.71 V
     - 85 C
     - high
   * - ss_cold_high_supply
     - ss
     - 1.89 V
     - -40 C
     - high
   * - ff_hot_low_supply
     - ff
     - 1.71 V
     - 85 C
     - low
   * - ss_passives_low
     - ss
     - 1.71 V
     - -40 C
     - low
   * - ff_passives_high
     - ff
     - 1.89 V
     - 85 C
     - high

Results
-------

Run of 2026-12-20, ``signoff sim sweeps/crossed.toml delay noise sampler skew`` at the five
corners, with the comparator core extracted (vtc_pair, saff and the merged trim DAC) and the
sampler, DAC and bias divider as schematics. The trim DAC's own bench (``trim``) and the
start-up bench were not part of this run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - comparator_noise
     - 0.6 mV rms
     - 0.203
     - ss_hot
     - met
   * - delay_half_bit
     - 227.2 ns
     - 153.2
     - ss_hot
     - met
   * - delay_drift (reported, the row holds at tt)
     - 25 %
     - 10.1
     - ff_hot_low_supply at -40 C
     - met
   * - frontend_sample_error
     - 0.2 LSB
     - 0.308
     - ff_hot_low_supply
     - missed
   * - frontend_loop_tau
     - 50 ns
     - 43.4
     - ss_hot
     - met
   * - frontend_dac_settle
     - 0.1 LSB
     - 0.201
     - ff_hot_low_supply
     - missed
   * - frontend_top_low
     - at least 0.05 V
     - 0.0617
     - ss_hot
     - met
   * - frontend_top_high
     - 1.75 V
     - 1.770 (ss_hot), 1.768 (ff_passives_high)
     - ss_hot
     - missed
   * - frontend_switch_order
     - above 0 ns
     - 0.265
     - ff_passives_high
     - met
   * - sampling_skew
     - 0.1 mV
     - 0.0043
     - ff_hot_low_supply
     - met

The ``trim`` bench at the same five corners, run later on 2026-12-20 on the trim DAC with its
cascodes (``signoff sim sweeps/crossed.toml trim``, extracted core), met its rows at all five:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - trim_range_negative and trim_range_positive
     - at least 30 mV
     - 36.20 mV
     - ss_passives_low
     - met
   * - trim_step
     - 1.2 mV
     - 0.450 mV
     - ff_passives_high
     - met
   * - trim_monotonic
     - above 0
     - 0.263 mV
     - ss_passives_low
     - met

Three front-end rows miss. At ff_hot_low_supply the sampled error after a full-scale step
(0.31 LSB) and the DAC's settling error at the end of the reset phase (0.20 LSB) are both over
their bounds, and at ss_hot and ff_passives_high the top plate reaches 1.77 V, 20 mV over its
upper bound. The converter's own rows at these corners were not run. The three misses are
listed in ``signoff/pending`` until the sampler and the DAC drivers are mended, and the crossed
corners are not gates of CI.

Top-switch leakage at ff_hot_low_supply
---------------------------------------

Both misses at ff_hot_low_supply come from one leak. With the input at 0 V the first trial code
(512) lifts the top plate to 1.625 V, so the gate of the top switch's LVT PMOS, at vdd, is only
85 mV above its source. A hand rerun of that corner's sampler deck, printing the top plate at
the end of each reset phase and at the end of the cycle, showed the top plate falling by
0.30 mV during that trial and by less than 0.02 mV during every other trial. An operating-point
run of the device alone (W = 12 um, L = 0.7 um, 1.625 V to 0.85 V, gate at 1.71 V) gave
2.4 nA at ff and 85 C, and 11 pA at 1.89 V.

Two changes of the top and hold switches were tried with the sampler bench, each as a
schematic change that was then reverted:

.. list-table::
   :header-rows: 1

   * - Change
     - ff_hot_low_supply, sample error and DAC settling
     - ss_cold, loop time constant
   * - PMOS of both switches as regular-threshold pfet_01v8, NMOS widths 9 and 2.5 um
     - 0.048 and 0.064 LSB
     - 94.3 ns
   * - the same PMOS, NMOS widths 16 and 4.4 um
     - 0.039 and 0.076 LSB
     - 78.2 ns

The regular-threshold PMOS removes the leak, but at ss_cold the LVT PMOS carries most of the
sampling loop's current after a full-scale step, and a doubled NMOS does not replace it, so the
loop time constant goes far past its 50 ns bound at a locked corner. The two misses stay listed
until the top switch is reworked (for example a gate driven below vss while on, or a top plate
range moved away from the supply); the range of the top plate leaves no room to lower ``vbias``,
because the lowest top-plate voltage is already 0.058 V at ss_cold against its 0.05 V bound.

Top-plate peak at the hand-over
-------------------------------

The top-plate maximum at ss_hot is a peak of about 2 ns at the hand-over from sampling to the
first trial code, not a settled level. A hand rerun of the ss_hot sampler deck with the bottom
plates saved showed, for the input at 0 V and code 512, the MSB plate rising to vref through
its 20 um PMOS while the bit 8 plate, which should stay at vss, was pulled up to 0.63 V
through the array against its 1.5 um NMOS. The top plate peaked at 1.770 V and settled at
1.634 V within 4 ns.

The NMOS drivers of bits 9, 8 and 7 were then widened by half (4.5, 2.25 and 1.1 um), a
schematic change that was reverted. The peak fell to 1.742 V at ff_passives_high and 1.733 V
at ff_hot, but the opposite hand-over (input at 1.6 V, the lower plates falling through those
NMOS while the MSB PMOS holds) drove the top plate to -0.053 V at ss_cold and -0.091 V at
ss_cold_high_supply, against the 0.05 V bound. The same drivers move the plates in one case
and hold them in the other, so their ratio cannot serve both bounds. The row stays listed;
a slower first edge of the moving drivers after sampling, which would lower both excursions,
has not been tried.
