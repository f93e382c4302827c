Untrimmed offset set by MP3
===========================

Seen
----

With MP3 at 3/0.5 um and the larger threshold node, 16 fixed-seed mismatch runs
at tt gave an untrimmed input offset of 11.3 mV rms, with one sample at
30 mV, against about 9 mV in the budget of the architecture plan and a trim
range of plus or minus 50 mV.

Cause
-----

MP3's source follows its gate through the degeneration resistor, so its
threshold mismatch appears at V1 almost one to one and is not divided by any
gain. At 1.5 um2 it was the largest single term. A larger MN2 (0.84/16 um)
changed the offset by less than the sampling spread.

Fix
---

MP3 is 8/1 um (8 um2), and the degeneration resistor and ramp capacitor were
adjusted to keep the delay. The same 16 seeds, now with the trim DAC at code
128, give 6.7 mV rms with a largest sample of 17.4 mV. These runs were made in
ngspice directly, with the kit's mismatch switched on and the offset taken
from the delay difference of the two converters divided by the measured
delay slope (275 ps/mV at tt). The offset testbench is the reference figure.
