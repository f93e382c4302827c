ngspice traps met in the trim bias start-up testbench
=====================================================

Supply source in the operating point
------------------------------------

The settled unit current is taken from an ``op`` at full supply before the
transient, but a PWL source that starts at 0 V gives 0 V in ``op`` as well.
The supply, bias and clock sources carry ``dc {vdd}`` (or ``dc {vdd/2}``)
beside their PWL ramps, which ``op`` uses and the transient ignores.

Measures of the netlist and of the control section
--------------------------------------------------

A ``.meas`` card at exactly the stop time failed with "out of interval", and
once the stop time was moved, its result was printed but could not be used in
the control section (``vector early is not available``). The transient now
runs 1 us past the first trim decision, and the decision time is taken from
the time vector and measured with ``meas`` in the control section.
