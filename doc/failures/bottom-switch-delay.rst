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

The PMOS sides are three times as wide as the NMOS sides, scaled with the bit
weight as before (48 um in four fingers for the MSB, 24, 12, 6, 3, 1.5 and
0.75 um down to bit 4, the minimum 0.42 um below). The MSB switch now stays
below 350 Ohm at ss_cold and 165 Ohm at tt over the whole input range. Its
larger channel charge is released onto the bottom plates after the top switch
has opened, so it does not reach the held charge.

Results
-------

The delays come from the deck of ``measure/moving.py`` (``moving.measure``),
run outside signoff on the corner's models without mismatch and the netlist
that ``signoff sim`` writes, all from the schematic. The input gain is that of
the array deck of ``measure/blocks.py`` on the same netlist. Before the fix
the netlist is that of commit 7f3448d, after it that of commit c550363. The
errors are ``sar.sine_error_lsb`` of each table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay at 0.1 V, rising (ns)
     - Delay at 1.1 V, rising (ns)
     - Error before (LSB rms)
     - Error after (LSB rms)
   * - tt
     - 5.28 / 5.32
     - 7.01 / 6.04
     - 0.133
     - 0.042
   * - ss_cold
     - 8.69 / 8.76
     - 13.48 / 10.67
     - 0.254
     - 0.094

Each delay cell gives the value before and after the fix. What is left at
ss_cold comes mostly from the NMOS weakening between 0.1 V and 0.8 V, and the
margin to 0.1 LSB is small there, so a mismatch sample can exceed it. A wider
NMOS with the PMOS kept at three times its width (24 um and 72 um for the MSB)
narrows the MSB switch's spread from 310 Ohm to 205 Ohm at ss_cold in a DC
sweep of the pair. The loop time constant of the sampler bench at ss_cold fell
from 48.9 ns to 47.8 ns with the fix.

At ff_hot with the supply at 1.71 V the fix fails two sampler rows: the
sampled error is 0.226 LSB (at most 0.2) and the DAC settling error 0.145 LSB
(at most 0.1), from ``signoff sim signoff/gurvtc.toml sampler --corner ff_hot``
at commit c550363 on the schematic. A 1.6 V input is then only 0.11 V below
the PMOS gates, and the wider 0.35 um PMOS sides leak in proportion to their
width. A longer PMOS at the same strength is the next step.
