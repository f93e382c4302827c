Large-signal tail of the sampling loop
======================================

Seen
----

At ss_cold the input current of the sampling loop after a 0 to 1.6 V step
took 142 ns to fall from 20 mV to 2 mV across the 1 kOhm source, a time
constant of 62 ns against the 50 ns loop rule. The falling step settled with
36 ns, and the loop estimate from the switch resistances gives about 34 ns.

Cause
-----

A full-scale step couples into the floating top plate, which jumps to about
1.9 V and pulls the ``vbias`` node and the hold capacitor up with it. Above
mid-rail the NMOS half of the top switch is off, so only the PMOS half
conducts, and it had been narrowed to 4 um at 0.7 um length to cut its
leakage (see frontend-off-leakage). The hold capacitor also sits on the
``vbias`` node while the array current returns through it, which the loop
estimate leaves out.

Fix
---

The PMOS half of the top switch is 12 um wide at 0.7 um length, and the hold
switch PMOS 3.3 um to keep the pedestals matched. The rising step now settles
with 50 ns at ss_cold and the sampled error after both full-scale steps stays
below 0.02 LSB at every corner. The margin to the 50 ns rule is nil at
ss_cold, so a mismatch sample can exceed it. A lower ``vbias`` Thevenin
resistance would buy margin at the cost of divider power.
