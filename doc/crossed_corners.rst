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

Run of 2026-12-20 of ``make crossed`` (``signoff sim sweeps/crossed.toml delay noise sampler
skew trim`` at the five corners), with the comparator core extracted (vtc_pair, saff and the
merged trim DAC, with its cascodes) and the sampler, DAC and bias divider as schematics, the
sampler with its PMOS sides at L = 1.4 um and its dummies. The start-up bench was not part of
this run. Every row is met at every crossed corner:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - comparator_noise
     - 0.6 mV rms
     - 0.201
     - ff_passives_high
     - met
   * - delay_half_bit
     - 227.2 ns
     - 153.2
     - ss_hot
     - met
   * - delay_drift (reported, the row holds at tt)
     - 25 %
     - 9.88
     - ff_hot_low_supply at -40 C
     - met
   * - trim_range_negative and trim_range_positive
     - at least 30 mV
     - 36.20
     - ss_passives_low
     - met
   * - trim_step
     - 1.2 mV
     - 0.450
     - ff_passives_high
     - met
   * - trim_monotonic
     - above 0
     - 0.263
     - ss_passives_low
     - met
   * - frontend_sample_error
     - 0.2 LSB
     - 0.075
     - ff_hot_low_supply
     - met
   * - frontend_loop_tau
     - 50 ns
     - 44.5
     - ss_hot
     - met
   * - frontend_dac_settle
     - 0.1 LSB
     - 0.064
     - ff_hot_low_supply
     - met
   * - frontend_top_low
     - at least 0.05 V
     - 0.0663
     - ss_hot
     - met
   * - frontend_top_high
     - 1.75 V
     - 1.737
     - ff_passives_high
     - met
   * - frontend_switch_order
     - above 0 ns
     - 0.275
     - ff_passives_high
     - met
   * - sampling_skew
     - 0.1 mV
     - 0.0020
     - ff_passives_high
     - met

An earlier run of the same benches, before the sampler was changed (and without the trim bench),
missed three front-end rows: at ff_hot_low_supply the sampled error after a full-scale step
(0.31 LSB) and the DAC's settling error at the end of the reset phase (0.20 LSB), and at ss_hot
and ff_passives_high the top plate, which reached 1.770 and 1.768 V against 1.75 V. The
sections below record their causes, the attempts and the fix. The converter's own rows at these
corners were not run, and the crossed corners are not gates of CI.

Top-switch leakage at ff_hot_low_supply
---------------------------------------

Both misses at ff_hot_low_supply come from one leak. With the input at 0 V the first trial code
(512) lifts the top plate to 1.625 V, so the gate of the top switch's LVT PMOS, at vdd, is only
85 mV above its source. A hand rerun of that corner's sampler deck, printing the top plate at
the end of each reset phase and at the end of the cycle, showed the top plate falling by
0.30 mV during that trial and by less than 0.02 mV during every other trial. An operating-point
run of the device alone (W = 12 um, L = 0.7 um, 1.625 V to 0.85 V, gate at 1.71 V) gave
2.4 nA at ff and 85 C, and 11 pA at 1.89 V.

Three changes of the top and hold switches were tried with the sampler bench, each as a
schematic change that was then reverted (the third on 2026-12-20, on a copy of the project,
``signoff sim`` of the sampler bench at the locked and the crossed corners), before the fix
below:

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
   * - LVT PMOS of both switches at L = 1.4 um and twice the width (24 and 6.6 um), the same W/L
     - 0.159 and 0.088 LSB
     - 49.6 ns

The regular-threshold PMOS removes the leak, but at ss_cold the LVT PMOS carries most of the
sampling loop's current after a full-scale step, and a doubled NMOS does not replace it, so the
loop time constant goes far past its 50 ns bound at a locked corner. The longer LVT PMOS
leaks less at the same W/L (0.96 nA instead of 2.4 nA in an operating-point run of the device
alone at ff, 85 C, 1.71 V) and met both rows and the loop bound, but its fourfold gate area
injects more channel charge onto the top plate when the switch opens: the top plate then
reached 1.7554 V at ff_hot, a locked corner (1.746 V before), and 1.774 V at ff_passives_high,
against the 1.75 V bound. The range of the top plate leaves no room to lower ``vbias``,
because the lowest top-plate voltage was 0.058 V at ss_cold against its 0.05 V bound.

Fix: the PMOS sides stay at L = 1.4 um, 27 and 7.4 um wide (so that the loop time constant at
ss_cold returns to 48.9 ns), and a dummy LVT PMOS on each node (10.5 and 2.9 um by 1.4 um,
source and drain on ``top`` or ``hold``, gate on ``top_on``) turns on as the switches open. It
takes back about the channel charge that the longer PMOS adds, and its channel adds about 3% to
the node's capacitance only after sampling, which narrows the top plate's range. The rows at
ff_hot_low_supply then read 0.075 and 0.064 LSB (table above).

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
and hold them in the other, so their ratio cannot serve both bounds.

The fix of the top switch's leak removed this peak as well: the dummies' channels, present only
after sampling, add about 3% to the top plate's capacitance, and every excursion of the top
plate shrinks with it. The top plate then stayed within 0.066 and 1.737 V over the five
crossed corners, and within 0.060 and 1.702 V at the locked ones (ss_cold and ff_hot, sampler
bench on a copy of the project), with the drivers unchanged.
