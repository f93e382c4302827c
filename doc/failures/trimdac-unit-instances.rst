Trim DAC units as separate instances
====================================

Seen
----

On mismatch seed 7 at tt, two neighbouring trim steps (codes 110 to 111 and
111 to 112) had read 0.13 and 0.69 mV against 0.37 mV nominal. The current
cells were one instance a bit with ``mult = m = 2^k``, so each bit took one
mismatch draw, and the schematic was changed to one instance a unit (320
units), as the cells are drawn. The trim testbench at tt then took
1,518 s of analysis time instead of 290 s (trim bench, tt, schematic, with
the converter pair), while its range and steps did not change (46.97 mV,
steps 0.3665 to 0.3718 mV).

Cause
-----

The kit's nfet_01v8 divides the threshold sigma by ``sqrt(l*w*mult)``, so a
bit of 2^k units with ``mult = 2^k`` draws the threshold spread of the mean of
2^k independent units. In subthreshold a unit's current moves 2% for its
0.73 mV sigma, and the sum of 2^k exponentials differs from 2^k times the
exponential of the mean only in the second order (below 0.02% of the
current), so the shared draw explains neither step. The trim testbench
with the bits as single instances and mismatch on seed 7 (tt, schematic,
converters a and b before the pair) gave 0.371 and 0.365 mV for the same two
steps, and 0.34 to 0.50 mV over all codes. The
separate instances only added 320 transistors, each with its internal body
and series resistance nodes, to every run that contains the DAC.

Fix
---

The schematic keeps one instance a bit with ``mult = 2^k`` (and the diode
with ``mult = 64``). LVS matches it to the drawn array, because netgen merges
the drawn parallel units. The steps of 0.13 and 0.69 mV therefore do not come
from the mismatch of the DAC cells.
