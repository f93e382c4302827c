Trim DAC unit current set from an isolated converter
====================================================

Seen
----

The first cut of the trim DAC with the real converters gave plus or minus
98 mV of range at tt in the trim testbench, twice the 50 mV aimed at, with a
unit current of 10.3 nA.

Cause
-----

The unit current had been sized from a single converter simulated alone,
where the sensitivities to a current drawn from V1 and to the input were both
read from output crossing times with a 0.1 to 0.2 ns time step. Those
crossings are quantised to the step (see the note on output edges), so the
input sensitivity came out about 2.4 times low. The converter's degeneration
resistor is also 29 kOhm (res_high_po 1/88 um), not the 50 to 100 kOhm first
assumed, so each millivolt needs more current than planned.

Fix
---

The replica's current is divided among 64 diode units instead of 32, which
halves the unit current to about 5.2 nA at tt with the same 0.33 uA replica
branch. The testbench then gives plus or minus 47.0 mV at tt and 36.6 mV at
ss_cold. Sensitivities are now taken only from the trim testbench, which times
the ramps.
