Sampling delay rising with the input level
==========================================

Seen
----

Once the front end was sampled on a moving input, the effective sampling delay
grew by 2 ns at tt and by 4 ns at ss_cold between 0.1 V and 1.1 V. The delay is
the shift of the held top-to-hold difference against a static sample at the
same level, over the input gain and the slope of the -1 dBFS, 99.95 kHz sine
(0.448 mV/ns at mid-scale). A constant delay only shifts the phase, but the
part that follows the level distorts the sine, and the model put it at
0.13 LSB rms at tt and 0.25 LSB rms at ss_cold, against the 0.1 LSB of
``frontend_sine_error``.

Cause
-----

Each bottom switch is an NMOS (``nfet_01v8_lvt``, 0.15 um) beside a PMOS
(``pfet_01v8_lvt``, 0.35 um, the shortest length of that device) of half the
NMOS width. Above about 0.9 V at ss_cold and 1 V at tt the NMOS turns off,
and the narrow PMOS alone carries the array current. The MSB switch then
measured 820 Ohm at tt and 1.4 kOhm at ss_cold, against 46 Ohm at 0.05 V, and
the bottom plates lag the input by that much longer.

Fix
---

The PMOS sides were first made three times as wide as the NMOS sides at 0.35 um (48 um in
four fingers for the MSB). At ff_hot with the supply at 1.71 V that failed two sampler rows
(sampled error 0.226 LSB, DAC settling 0.145 LSB, ``signoff sim signoff/gurvtc.toml sampler
--corner ff_hot`` at commit c550363, schematic): a 1.6 V input is only 0.11 V below the
PMOS gates there, and the wider short PMOS leaked in proportion. The PMOS sides are now
0.5 um long at the same W/L, 4.3 times the NMOS width (68.6 um in four fingers for the MSB,
34.3, 17.1, 8.6, 4.3, 2.1 and 1.07 um down to bit 4, the minimum below). The sampled error
at ff_hot and 1.71 V is then 0.025 LSB (the same command on a copy of commit 0e24f30 with
this sampler).

Results
-------

The delays come from the deck of ``measure/moving.py``, and the errors are
``sar.sine_error_lsb`` of each table, all from the schematic front end without mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Switches
     - Rising delay at 0.1 V, 0.8 V, 1.1 V (ns)
     - Error (LSB rms)
   * - tt
     - before
     - 5.28, 5.68, 7.01
     - 0.133
   * - tt
     - 3x at 0.35 um
     - 5.32, 5.88, 6.04
     - 0.042
   * - tt
     - 4.3x at 0.5 um
     - 5.32, 6.03, 6.49
     - 0.071
   * - ss_cold
     - before
     - 8.69, 10.37, 13.48
     - 0.254
   * - ss_cold
     - 3x at 0.35 um
     - 8.76, 10.42, 10.67
     - 0.094
   * - ss_cold
     - 4.3x at 0.5 um
     - 8.74, 10.51, 11.10
     - 0.113

The first two rows of each corner come from hand runs of the deck outside signoff (netlists of
commits 7f3448d and c550363, input gain from the array deck of the same netlist). The third
comes from ``signoff sim signoff/gurvtc.toml model --corner C --samples 0`` at commit 41c30e7
(tt) and with the code of commit d51e895 (ss_cold), with the real comparator on the sampler
bench and the longer ``vbias`` keeper.

What is left at ss_cold misses ``frontend_sine_error`` (0.1 LSB) and is not the bottom
switches' resistance. Switches 1.5 times wider on both sides gave 0.125 LSB (same command on
a copy), and opening the bottom switches 3 ns later left the error at 0.113 LSB (hand run of
the deck). About half of it is a delay that depends on the direction of the input: rising
samples read 1.1 to 1.5 ns later than falling ones from 0.5 V up at ss_cold, while at tt the
two agree within 0.2 ns. The top switch, whose slow turn-off at ss_cold and 1.71 V lets the
top plate follow the tracking current's direction, is the likely cause and has not been
changed. The row stays in ``signoff/pending``.
