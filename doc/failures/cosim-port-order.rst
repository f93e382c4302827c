Controller outputs scrambled in d_cosim
=======================================

Seen
----

The first whole-converter run at tt calibrated and converted, but every level read
code 1023. The bridged controller lines showed samp_top high through the whole
conversion and the sampling pulses of calibration on samp_bot.

Cause
-----

The controller ran behind a wrapper with one 33-bit output vector. d_cosim maps an
output port wider than 32 bits wrongly, so the lines reached the wrong bridges. A
32-bit vector mapped correctly, and two d_cosim instances of two wrappers in one
deck crashed ngspice, because both libraries carry the same Verilated symbols.

Fix
---

The wrapper keeps the controller's own ports, none wider than 10 bits. Verilator
orders them by width class and then by declaration, so the benches read the order
from the Verilated header (Vlng.h) and list each port's bits most significant first.
A port wider than 32 bits stops the bench with an error.
