Trim DAC bits scaled by fingers
===============================

Seen
----

The first draft of the trim DAC drew bit k as one unit transistor with
W = 1.5 um x 2^k and nf = 2^k. In a DC check at tt, a 128-finger device
carried 13% more current per unit than the single-finger unit, which would
have made the step from code 127 to 128 about 17 units wide. With the bits
drawn as parallel units, the MSB still came out 1.7% short (2.2 units), so the
127 to 128 step was 0.4 of a unit.

Cause
-----

The kit's continuous model applies its narrow-width threshold term to the
total width W, not to the width of one finger, so a device with many fingers
does not behave as the same number of separate units. The remaining 1.7% came
from the steering switches. All bits had the same 0.42/0.15 um switch, so the
MSB's switch needed a larger gate-source voltage and held its cell drain
0.17 V lower than the LSB's, and the 14 um cell has enough output conductance
for that to show.

Fix
---

Each bit is one instance of the unit (1.5/14 um, nf = 1) with mult = 2^k. It
is a separate instance, so every bit draws its own mismatch, and the model
divides the threshold sigma by sqrt(W L mult), which gives the area scaling
of 2^k units. The two steering switches of each bit carry the same mult, so
every cell drain sits at the same voltage. The 127 to 128 step then equals one
unit within 0.1% in the same check.
