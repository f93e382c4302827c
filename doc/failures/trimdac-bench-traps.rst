ngspice traps met in the trim testbench
=======================================

Nearly coincident breakpoints
-----------------------------

With every trim bit switching 5 ns after the rising clock edge, the run
stopped at 104 us with "Timestep too small". The edges of the eight pulse
sources were computed from different delays and periods, so breakpoints that
should have coincided differed by rounding, and ngspice tried to step between
them. Each bit now switches at its own offset, 5 to 19 ns after the clock
edge.

Absolute times from meas
------------------------

A ``meas ... when`` result is kept to about seven significant digits, so
absolute crossing times near 100 us lost everything below 0.1 ns and the
per-code delays became coarse late in the run. Each delay is measured as a
trig and targ difference from the falling clock edge, which keeps its
resolution in every period.

vector(n) counts up
-------------------

``let x = vector(n)`` holds 0 to n-1, not zeros, so result vectors are
cleared with ``vector(n)*0`` before the loop.

Newton tolerance and ramp timing
--------------------------------

At the default reltol of 1e-3 the ramp crossing times scattered by 10 to
20 ps from period to period, and at ff_hot one step read 0.49 mV beside its
neighbour at 0.37 mV, where the DC currents were exactly binary. The charging
current is (vdd - V1) / R with only 0.2 V across R, so a small error left in
V1 by the Newton iteration moves the ramp. The testbench sets reltol to 1e-4,
after which the steps at ff_hot lie within 0.422 to 0.428 mV. The run then
takes about 230 s of CPU time instead of 145 s.
