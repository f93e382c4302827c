Top-plate excursion at the DAC hand-over
========================================

Seen
----

In the first cut of ``cdac`` the top plate fell to -0.22 V at tt (-0.35 V at
ss_cold) for about 5 ns when the first trial code 512 was applied after a 1.6 V
sample. The final value for that case is Vs - 0.8 V, about 0.06 V at ss_cold,
and the allowed range is 0.05 to 1.75 V.

Cause
-----

At the hand-over the bottom plates of bits 8 to 0 fall from vin to vss while the
MSB plate must stay at vref. The MSB PMOS (4 um) could not supply the current
that the nine NMOS drivers drew through the array, so the MSB plate sagged to
0.67 V and the top plate followed it.

Two further attempts showed that this is a ratio between the holding and the
moving drivers, not an ordering problem:

* Enabling the PMOS side about 0.7 ns before the NMOS side left bits 8 to 0
  floating while the MSB rose, and with vin = 0 the top plate reached 2.1 V.
* Sizing every driver for the same small-signal time constant (1.5 ns) gave
  -0.06 V at tt, because a moving driver works in saturation while a holding
  driver works in triode.

With vin near full scale the MSB PMOS holds and the NMOS drivers move; with vin
near zero the roles swap. The PMOS to NMOS strength ratio changes by about 1.4
between ss_cold and ff_hot, so the undershoot grows at ss_cold and the
overshoot at ff_hot.

Fix
---

Both sides of every bit are enabled together. The PMOS drivers scale as
20 um x weight / 512 and the NMOS drivers as 3 um x weight / 512, with 0.42 um
as the minimum. The bottom-switch NMOS and PMOS gate areas were brought close
to each other (16 um / 0.15 um against 8 um / 0.35 um for the MSB), which
removed a 0.16 V kick of every plate when the bottom switches open.

The testbench now reports the top plate within 0.057 to 1.746 V at the three
corners. The margins are small (7 mV at ss_cold, 4 mV at ff_hot), and the
``vbias`` divider mismatch alone moves the low end by several millivolts.
A driver whose turn-on current is limited independently of its on-resistance
would remove the trade-off.
