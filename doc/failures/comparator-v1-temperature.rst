Converter delay drift from the MP3 source voltage
=================================================

Seen
----

The first VTC cut followed the architecture plan (Blocks, vtc): MN3 in weak
inversion, MP3 in moderate inversion and a threshold device MN2 of 2/1 um. Its
MP3 source voltage V1 fell with temperature by 0.4 to 0.9 mV/K instead of
rising by about 0.4 mV/K, and the zero-input delay of a single converter at tt
drifted by +22 to +25 % at -40 C and by -14 % at 85 C against 27 C. Where
MP3 ran at a lower current density the -40 C delay fell outside the evaluation
phase altogether.

Cause
-----

The |Vgs| of pfet_01v8 at a few microamperes falls by 1.0 to 1.6 mV/K for the
sizes that leave any headroom (W/L from 2 to 10). Its zero-temperature point
needs |Vgs| close to 2 V, above the supply. The follower adds at most
+0.75 to +1.0 mV/K at its source even with MN3 deep in weak inversion, so V1
cannot rise with temperature in this process, and the charging current grows
with temperature instead of following MN2's threshold.

Fix
---

The drift is taken out at the threshold device instead. MN2 is 0.42/8 um and
its dynamic node carries a 4 x 4 um MIM capacitor (about 40 fF), so the node
flips at a higher MN2 current density, where the threshold moves less with
temperature. MN3 is 200/0.15 um at about 2 uA, which gives the largest
follower coefficient found (+0.97 mV/K), and MP3 is 8/1 um.

The trip voltage is then 1.1 to 1.2 V and the headroom vdd - V1 is about
0.21 V at tt. The ramp capacitor is 0.6 pF (17 x 17 um MIM) with about 8 uA of
charging current. Both ratios keep the input-referred kT/C and resistor noise
small, so the 2 pF of the plan is not needed.

With the fix the comparator delay at tt is 112.0 ns at 27 C, with a drift of
5.9 % at -40 C and 4.4 % at 85 C (``signoff sim signoff/gurvtc.toml delay
--corner tt`` on the schematic, trim code 128).
