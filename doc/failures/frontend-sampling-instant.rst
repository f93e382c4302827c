Offset moved by the sampling instant
====================================

Seen
----

The residual offset after calibration depended on when ``samp_top`` fell against
the clock edge. The ``skew`` bench at tt (schematic, no mismatch, trim code 128)
on the first cut, in which the converters' reset followed the buffered clock
directly, read a change of the sampled top-to-hold difference of -0.159 mV with
the sampling edges 2 ns early and -0.888 mV with them 2 ns late. The
controller's own edge lands after the clock edge, on the steep side of this
curve, while the first ``offset`` bench drove ``samp_top`` 0.5 ns ahead of the
clock and measured a timing that the converter never has.

Cause
-----

The converters' reset pulls both ramps down at the rising clock edge. The step
couples through MP3's gate-drain capacitance to the follower output and through
MN3's gate capacitance to ``top`` and ``hold``. While the top and hold switches
are still closed, part of that charge is sampled, and unequally, because ``top``
carries 3.7 pF and ``hold`` 1 pF. Any skew between the controller's edge and the
clock then moves the offset after the start-up trim, and the skew changes with
supply and temperature.

Fix
---

The converters' clock passes an interlock, ``comparator_clock`` in the
converter core: an and2b gate lets the reset start only once the sampler's own
sense of its top switch (``top_sense``, taken after the switch drivers) has
fallen. The reset therefore follows the switch, not the clock, and the order
holds for any skew of ``samp_top`` at every corner. In the sampling cycle the
reset is cut short when ``samp_top`` rises, and the decision of that cycle is
ignored by the controller, as before.

With the interlock the ``skew`` bench reads 0.0006 mV early and 0.0009 mV late at
tt (schematic). The row ``sampling_skew`` holds this change to 0.1 mV at every
corner, and the ``offset`` bench now drives the sampling edges with the
controller's timing.
