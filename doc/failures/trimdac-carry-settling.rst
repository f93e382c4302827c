Trim steps lost at the carries of the drawn DAC
===============================================

Seen
----

With the drawn comparator core (vtc_pair and saff extracted, the trim DAC from its merged
extraction) the ``trim`` bench at tt read a smallest step of -0.255 mV and a largest of
0.894 mV, against 0.367 and 0.371 mV on the schematic. The bad steps sat at the carries:
code 192 read 1.49 steps below the straight line through the transfer and code 224 1.25
steps below it, while the codes after them were back on the line.

Cause
-----

The bench changed the code 5 to 19 ns after the rising clock edge and read it about 190 ns
later, in the same period. In the drawn DAC each bit's cell node carries its drain track
across the array, up to 1 pF for bits 6 and 7, with hundreds of femtofarads to the
neighbouring bits' tracks and to the bias gates. The steering switches disturb those nodes
when several bits change at once, and at currents of a few nanoamperes a unit they take most
of a period to recover. The schematic has none of this wiring, so it settled at once. The
controller never reads a code this early: a trim code is set at the edge that starts a
sampling cycle, and the first comparison that uses it comes a cycle later.

Fix
---

The bench now applies each code in the period before the one that reads it, 305 to 319 ns
after the rising edge, once both converters of that period have fired. The same run at tt
then read steps from 0.133 to 0.476 mV (``trim`` bench, extracted core). The remaining spread
around the carries is the part of the disturbance that has not settled after one period, and
is within the step rows.

Later
-----

On the mismatch seeds the same bench still read non-monotonic steps at the carries, from
-0.05 to -0.94 mV, and a largest step of 1.56 mV on seed 2 (``make transfer``). The cause
was wider than the code changes: the converters' V1 nodes swing every cycle and the slow cell
tracks returned that charge at their own time constants. A cascode per bit at the switch
block fixed both (failure note "Trim DAC bit weights moved by the converters' swing").
