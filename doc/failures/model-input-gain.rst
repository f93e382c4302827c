Model input gain read from a floating top plate
===============================================

Seen
----

The model gave 1009 for the level 1008.5 LSB at tt, and 1007 and 763 for 1008.5 and
764.5 LSB at ss_cold, where the transistors read 1008 and 764, so ``model_agreement`` sat at
its limit of 1 LSB. The model's sum of bit weights over its input gain times 1.6 V was
0.998357 at tt and 0.999918 at ss_cold, against 0.999023 for an ideal binary array
(1023/1024).

Cause
-----

The bit weights were the bits' charges into the top plate clamped at ``vbias``, as in
"Model bit weights read from a floating top plate", but the input gain still came from
floating top-plate steps of about 78 mV for input steps of 0.1 V. The top plate's capacitance
is not linear (the dummy PMOS on ``top`` sits in moderate inversion near mid-rail), so the
two methods disagree by -0.067% at tt and +0.090% at ss_cold, which is -0.67 and +0.90 LSB at
code 1008.

Fix
---

The input now steps by 0.1 V either way while the top plate is still clamped, and the gain is
the input's charge per volt into the clamp over the top plate's capacitance, the same ratio as
the weights. An ideal binary array then gives 1023/1024 whatever the top plate's capacitance
(unit test of ``measure/blocks.py``), and the model bench at tt without mismatch gives
0.999024 (``signoff sim signoff/gurvtc.toml model --corner tt --samples 0`` at commit
41c30e7, schematic front end, extracted comparator core). The top plate's capacitance is
still measured floating, with charge steps of about 25 mV about ``vbias``, and sets only the
sampled kT/C.

A finer figure than the codes now stands beside ``model_agreement``: the top-to-hold residue
at the last decision of each level, transistors against the model, held to 0.25 LSB by
``model_residue``.
