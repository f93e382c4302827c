Top plate leaking through the open top switch at low supply
===========================================================

Seen
----

At the crossed corner ff_hot_low_supply (ff, 1.71 V, 85 C, passives low) the sampler bench
read a sampled error of 0.31 LSB after a full-scale step and a DAC settling error of
0.20 LSB, against 0.2 and 0.1 LSB (``make crossed``, schematic). The same rows read 0.017 and
0.015 LSB at ff_hot, which differs only in its 1.89 V supply.

Cause
-----

With the input at 0 V the first trial code lifts the top plate to 1.625 V, and the gate of
the top switch's LVT PMOS is then only 85 mV above its source. The device leaks 2.4 nA towards
``vbias`` at ff and 85 C (11 pA at 1.89 V), and the top plate falls by 0.30 mV in that cycle.
The charge lost stays on the plate for the later trials.

Attempts
--------

1. A regular-threshold PMOS removes the leak (0.048 and 0.064 LSB at the crossed corner) but
   leaves the sampling loop without the current that the LVT PMOS carries after a full-scale
   step at ss_cold, where the loop time constant rose from 48.9 ns to 94.3 ns, and to 78.2 ns
   with the NMOS doubled. Reverted.
2. The LVT PMOS of both switches at L = 1.4 um and twice the width (24 and 6.6 um), the same
   W/L: it leaks 0.96 nA instead of 2.4 nA (operating point of the device alone), and the two
   rows read 0.159 and 0.088 LSB with the loop time constant at 49.6 ns. But its fourfold gate
   area gives the top plate more channel charge when it opens, and the top plate rose to
   1.7554 V at ff_hot, a locked corner, against 1.75 V. Reverted.

Fix
---

The PMOS sides stay at L = 1.4 um, now 27 and 7.4 um wide (W/L 13% above the former
12/0.7, so that the loop time constant at ss_cold returns to 48.9 ns). A dummy LVT PMOS on each
node (10.5 and 2.9 um by 1.4 um, source and drain on ``top`` or ``hold``, gate on
``top_on``) turns on as the switch opens. It takes back about the channel charge that the
longer PMOS adds, and its channel adds about 3% to the node's capacitance only after
sampling, which narrows the top plate's range without slowing the sampling loop. The sign of a
decision does not depend on that capacitance, and the top plate returns to ``vbias`` at the
decisions that set the last bits.

The sampler bench on a copy of the project (2026-12-20, schematic) then met every front-end row
at the locked and at the five crossed corners: at ff_hot_low_supply the sampled error is
0.075 LSB and the DAC settling error 0.064 LSB, the loop time constant is 48.9 ns at ss_cold,
and the top plate stays within 0.060 V (ss_cold) and 1.737 V (ff_passives_high). The same
change removed the top-plate peak of "Crossed corners" (1.770 V at ss_hot before). Record
"Crossed corners" has the run of ``make crossed`` on the changed sampler.
