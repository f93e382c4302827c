CPU time of the whole-converter benches
=======================================

Seen
----

The convert bench took 1,522 s of analysis time at tt for 62.8 us of simulated
time (0.40 CPU-minutes a microsecond), and the power bench took 42 minutes, most
of it in the replay of the synthesised controller. Of the first trials to speed
them up, two changed a result and three bought nothing:

- ``.option bypass=1`` cut the load time by a third, but moved the converters'
  race by up to 52 ps and the replayed controller's supply current by 8%.
- ``chgtol=1e-12`` cut three quarters of the steps, but moved the race by 32 ps
  and flipped the first trim decision, whose race is 34 ps.
- ``trtol`` from 1 to 50 left every step of the converter deck unchanged, and
  ``method=gear`` took 29% more steps.
- Delays of 100 ps instead of 1 ps on the bridges and in d_cosim took 3% more
  iterations, so the breakpoints after each digital edge are not what limits
  the step.

All figures are from runs at tt on the schematic with the two separate
converters, each against its own reference on the same netlist.

Cause
-----

The converter deck has about 3,000 equations, because every MOSFET of the kit
carries the body resistor network. Sparse 1.3 spent 22% of the time in factoring
and solving them. Most steps are set by the truncation error of small charges:
the tolerance is reltol times the larger of the charge and ``chgtol``, so at
reltol=1e-4 a gate or junction charge below 1e-14 C is held to 1e-18 C. The
ramp capacitors, whose charge decides the race, hold far more than that.

The replay of the controller has about 14,700 equations, and Sparse spent 43%
of its time in factoring and solving.

Fix
---

The decks that hold the whole converter run with ``.option klu chgtol=5e-14``,
and the replay with ``klu`` at its default tolerance. Over the first 10 us of
the convert deck the close races moved by at most 1.3 ps against a run at
reltol=1e-5 (0.2 ps at ``chgtol=1e-14``, 0.5 ps at ``3e-14``), and the
iterations fell by a third. The full convert run gave the same five codes and
calibration time on the same netlist in 829 s of analysis time, against 1,522 s.
The replay gave the same supply current to seven digits in 43% of the time,
whereas ``chgtol=1e-13`` in the replay moved it by 10%.
