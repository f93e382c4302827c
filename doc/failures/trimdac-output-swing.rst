Trim DAC bit weights moved by the converters' swing
===================================================

Seen
----

The trim transfer on the eight mismatch seeds at tt (``make transfer``, one clock period a
code, extracted core) was non-monotonic on every seed, with smallest steps of -0.05 to
-0.94 mV and a largest step of 1.56 mV on seed 2. The nominal run of the same sweep read
0.133 mV at the main carry (codes 127 to 128) against 0.367 mV on average, and its integral
nonlinearity rose through each block of 64 and 128 codes and fell at every major carry: the
low bits weighed more than their share. A DC operating point of the extracted DAC alone,
with both outputs held at 1.586 V, gave the exact binary currents (5.433 nA a unit, one unit
from code 127 to 128), so the error was in the dynamics.

Cause
-----

The V1 node of each converter (the source of MP3, where the DAC draws its current) rises by
about 0.19 V at the end of every evaluation, once the ramp has charged, and falls back when
the reset starts. Each bit's cell track, from its units across the array to its steering
switches, is a high-impedance node held only by the switch, which carries a few nanoamperes
and so acts as a subthreshold source follower: it settles with C nUt / I, 53 ns for bit 7
(1.0 pF at 666 nA) and 0.24 to 0.43 us for bits 2 to 0 (65 to 145 fF at 5 to 21 nA). The
swing reached the tracks through the extracted wiring (bit 7 had 17.6 fF to each output,
bit 1 3.4 fF) and through the drain-induced barrier lowering of the minimum-length switch
(about 12 mV of track for the 0.19 V swing), and each track gave that charge back through
its switch while the next ramp ran. The charge is about the same for every bit, but a low
bit returns it more slowly and its current is smaller, so its effective weight grew. The
error does not cancel between the two sides, because a bit delivers it to whichever
converter it is steered to.

A short testbench of the DAC alone, with both outputs replayed as ideal sources that swing
as the converters do, read the differential current averaged over the ramp (113.6 to
213.6 ns after the clock's falling edge) for codes 127 and 128 held several periods each. The
step was -4.86 nA against -11.1 nA at DC.

On top of that, the minimum-size switches (0.42 x 0.15 um a finger) carry a threshold sigma of
about 55 mV a finger in this kit, so a track moved by 10 to 45 mV when its bit changed side,
and the low bits took several periods to follow.

Attempts
--------

Each was a variant of the extracted netlist of the same run, simulated with the ``trim`` bench
on the eight seeds at tt (hand runs of the run folders with signoff's start-up file):

1. Switches of 4 x 2 um (one device a side, every bit): largest step 0.47 to 0.64 mV, but still
   non-monotonic (-0.19 to -0.46 mV), and the jump of the nominal integral nonlinearity at the
   main carry grew, because the larger switches added capacitance to the slow tracks.
2. A cascode per bit between the track and the switches, gate on vdd, with low-threshold
   switches: the tracks no longer saw the switch, but kept their wiring coupling to the
   outputs, and the transfer read -0.06 to -0.31 mV.
3. The same with the couplings of the switch block moved onto the node between cascode and
   switches, as a layout with the cascode at the switch block would have them: every seed
   monotonic (0.12 to 0.43 mV), largest step 0.57 mV. The DAC-only bench read -11.04 nA for
   the step, 0.5% from DC.

Fix
---

Each bit and the half-step cell has a cascode (nfet_01v8, gate on vdd) at the left end of its
steering row, between its bus and its switches. The long track stays at vdd minus the
cascode's gate-source voltage whatever the outputs do, and the node that the switches and
the outputs' wiring touch is short: 9 to 75 fF, which settles in 4 to 60 ns. A cascode's W/L is
about 1/50 of its switches', so its gate-source voltage exceeds theirs by about 0.13 V in weak
inversion, and the switches are low-threshold devices, so that the cascode keeps a
drain-source voltage of 0.09 to 0.31 V, at least 4.5 thermal voltages (DC operating points of
the drawn DAC's merged extraction, outputs held at 1.5 to 1.7 V, at tt; ss, -40 C, 1.71 and
1.89 V; ss, 85 C, 1.71 V; ff, 85 C, 1.71 and 1.89 V; ff, -40 C, 1.89 V; the least at ss, -40 C,
1.71 V). Its mismatch does not reach the output. The trim DAC grew from 95,467 to 100,550 um2.

With the drawn cascodes, ``make transfer`` reads every seed monotonic, with steps of 0.086 to
0.433 mV, and the nominal steps lie between 0.328 and 0.382 mV. The smallest steps now sit at
the main carry, where they come from the static mismatch of the units (record "Trim
transfer on the mismatch seeds").
