Front-end testbench run time and ngspice control traps
======================================================

Seen
----

The first version of ``benches/sampler.sp`` took 403 s of CPU at tt for
11.4 us of simulated time, and ngspice stopped on its measurement lines with
"no such vector as par(...)" and "&: no such variable".

Cause
-----

With ``tran 0.2n`` ngspice never takes a step longer than 0.2 ns, so the run
had 25,000 time points although the circuit is idle for most of each cycle.
In a ``.control`` block ``meas`` does not accept ``par('...')`` expressions,
and ``echo`` does not expand ``$&{expression}``.

A scratch run of the generated deck outside ``signoff`` also stopped with a
BSIM4 "Pclm is not positive" error for one nfet_01v8_lvt bin at ff, because
the model check that signoff turns off (``set ng_nomodcheck``) was still on.

Fix
---

The testbench runs the same sequence with three trial codes for each
conversion instead of ten (5.05 us), uses ``tran 1n`` and keeps
``reltol=1e-4``. Sampled errors agree with the 0.2 ns run within 0.003 LSB.
A run now takes 45 to 70 s of CPU. Each node is measured on its own and every
printed value is first computed into a vector. Scratch runs use a
``.spiceinit`` with ``set ngbehavior=hsa`` and ``set ng_nomodcheck`` as
signoff does.
