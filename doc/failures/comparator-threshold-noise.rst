Threshold noise of MN2 left out of the noise estimate
=====================================================

Seen
----

The noise testbench first followed the budget split of the architecture plan
(Budgets): the ramp-current noise of each side, weighted by the charging
interval, plus the reset kT/C of the ramp capacitor. It gave 0.17 mV rms at
ff_hot. A separate .noise run of MN2 with its gate held at the trip voltage and
its drain at vdd/2 showed 0.44 mV rms per side referred to the input, which
brings the comparator to about 0.65 mV rms, above the 0.6 mV limit of the
specification.

Cause
-----

MN2 discharges its precharged node with its own drain current, so its current
noise is integrated on that node over roughly I / (gm x ramp slope) before the
output flips. With the long and narrow MN2 chosen for the temperature drift
and only a few femtofarads on the node, the trip current was 0.4 uA at a low
gm/I, the window was about 14 ns and the gate-referred noise was
130 nV/rtHz. The ramp-current estimate never sees this noise, because the ramp
node is held by a source in that run.

Fix
---

The dynamic node has a 4 x 4 um MIM capacitor, so MN2 must move about ten
times more charge before the output flips. Its noise falls by about the square
root of that, and the higher trip current also lowers the drift. The noise
testbench now includes the MN2 term in every run: a second .noise per side
with the ramp at its trip voltage and the node at vdd/2, whose gate-referred
spectrum is weighted by a window of I / (gm x ramp slope) and referred to the
input like the kT/C term. With the trim DAC in place the estimate at ff_hot is
then 0.25 mV rms, of which MN2 is 0.12 mV per side (``signoff sim
signoff/gurvtc.toml noise --corner ff_hot`` on the schematic).
