ngspice traps met in the comparator testbenches
===============================================

Initial condition on the flip-flop output
-----------------------------------------

The NAND latch has no reset, so the testbenches set its state with
``.ic v(xcmp.q)=0``. The node must be named by the net in the comparator
(``xcmp.q``), because q is a port of the flip-flop. The name inside the
flip-flop (``xcmp.xff.q``) is reported as a non-existent node and ignored.
An expression such as ``{vdd}`` on a ``.ic`` line is a syntax error, so only
q is set and qb follows from it.

Vectors lost between analyses
-----------------------------

Measured values of the transient are gone once the ``op`` of the noise
analysis creates its own plot. The noise testbench copies them into ``set``
variables first. A ``save`` list made for the transient also hides every
other vector, so the noise testbench clears it with ``delete all`` and
``save all`` before ``op`` and ``noise``. The noise spectra are in the first
plot of each noise analysis (noise1, noise3, noise5 and noise7), which must be
selected with ``setplot`` before ``wrdata``.

Holding the ramp for .noise
---------------------------

The ramp node has no operating point while charging, so the noise testbench
holds it with a source reached through a resistor with ``noisy=0`` (at half
its trip voltage for the charging current, at the trip voltage for MN2, whose
dynamic node is held at vdd/2 the same way). The resistor is 1 TOhm in the
transient and is switched to 1 Ohm with ``alter`` before ``op``, so neither
run needs a second netlist.
The res_high_po body and head resistors both appear in the noise summary of
``.noise``, so the kit's poly resistors are noisy there.
