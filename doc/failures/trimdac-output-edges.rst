Converter output edges quantised by the time step
=================================================

Seen
----

The first run of the trim testbench at tt timed the two converter outputs
with a 0.5 ns largest time step. The delays clustered on values 0.5 ns apart,
and the input-referred steps ranged from -0.30 to 2.93 mV although the DAC
currents were exactly binary in a DC check.

Cause
-----

The output of each converter is three inverters behind a precharged node, and
switches in well under 0.1 ns. ngspice's truncation-error control does not
shorten the step around such an edge, so the whole transition falls inside one
step and the interpolated crossing time is set by where the step happens to
end. A 0.1 ns step would cost about 25 minutes of CPU time for the 261 periods.

Fix
---

The testbench times each converter's ramp node crossing 0.8 V, below the
trip point (1.12 V at tt and ss_cold, 1.16 V at ff_hot). The ramp is linear,
so interpolation is exact, and the skew agreed within 0.4 ps with a 0.1 ns
reference run at a 2 ns largest step. The trip level and the inverter delays
are the same for both converters, and the delay slope is taken on the same
ramps, so the input-referred figures do not depend on the level chosen. The
output times are still recorded, and measure.trim fails if the outputs fire in
the opposite order to the ramps wherever the skew exceeds 5 ns.
