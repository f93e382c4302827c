Top plate drifting behind a cut-off input follower
==================================================

Seen
----

The ``sampler`` bench loaded top and hold with 30 fF estimates until the real comparator
took their place. With the comparator in place, ``frontend_dac_settle`` rose from 0.0007 LSB
to 0.319 LSB at tt, 0.132 LSB at ss_cold and 0.155 LSB at ff_hot, against 0.1 LSB, and
``frontend_dac_settle_low_supply`` to 0.285, 0.132 and 0.231 LSB (``signoff sim
signoff/gurvtc.toml sampler`` at each corner, schematic front end, extracted comparator core,
commit 41c30e7 and the same sampler in a copy for ff_hot). Every other row of the bench is
still met.

Cause
-----

The worst trial is the first one after the full-scale rising step: code 512 with the input at
1.6 V puts top at 0.139 V. The input follower of each converter (``MN3``, an ``nfet_01v8``
with its 193 kOhm load) is then cut off, and its source falls slowly in weak inversion, from
35 mV at the end of the reset phase to 0.3 mV at the end of the cycle in a hand run of the
bench's deck at tt. The gate-source capacitance pulls top down with it by 0.47 mV, which the
row reads as 0.33 LSB of settling. At the next trial (code 768, top at 0.516 V) the follower
conducts, and top holds within 2 uV from 20 ns into the cycle. The comparator was first held
in reset for this bench, then clocked through its interlock as in the converter: the clocked
run read 0.153 LSB at tt, the kickback of the evaluations adding to the same drift.

The drift is capacitive and only appears while top is hundreds of millivolts below hold, where
the decision has that much margin, so no code depends on it. It still means that top is not
settled at the end of a reset phase across the whole range, which is what the row asks.

Status
------

Not fixed. Both rows stay in ``signoff/pending`` with these figures. A follower that conducts
down to the lowest top voltage (0.06 V at ss_cold), or a top-plate range kept above its
cut-off, would remove the drift; neither has been tried. The planted fault
``sampler_top_pmos_length`` was judged on ``frontend_dac_settle_low_supply`` and cannot be
told apart from this drift any more.
