Threshold shift over a conversion at ff_hot
===========================================

Seen
----

The ``shift`` bench reads the comparator's threshold at the tenth comparison of a real
conversion against the first. In its first runs the threshold at ff_hot moved by -0.104 mV in
a conversion of level 1008 and by -0.117 mV in one of level 16, against the 0.1 mV of
``offset_conversion_shift``, and by -0.017 to -0.039 mV at tt and ss_cold (``signoff sim
signoff/gurvtc.toml shift`` at each corner, commit 0b49192, schematic front end, extracted
comparator core, nominal design).

What was found
--------------

In hand runs of the bench's decks at ff_hot on that commit, every node of the converters
probed in a reset phase (``v1a - v1b``, ``fa - fb``, ``rampa - rampb``) held the same
difference at comparison 10 as at comparison 1, and the converters' outputs fired 212.95 ps
apart at comparison 1 and 212.91 ps apart at comparison 10 for nearly the same input. Levels
1008 and 16 both decide 0 at comparisons 7 to 9, while comparison 1 follows a 1, and a
conversion of level 1010, with the same early bits but a 1 at comparison 9, moved by only
-0.003 mV. That pointed at a memory of the previous decision after the converters' outputs.

The shift then followed the front end instead. With the bottom switches' PMOS sides at
0.5 um (failure note "Sampling delay rising with the input level") and the ``vbias`` keeper
four times longer, it read -0.146 and -0.099 mV at ff_hot (code of commit d9e9d4b). With the
same bottom switches and the keeper back at about 300 kOhm a side it read -0.021 and +0.024 mV
(same bench on a copy with the keeper restored). At 1.2 MOhm a side the keeper let ``vbias``
wander 27 to 45 mV above its divider value at ff_hot while the divider is off, against 11 to
12 mV at 300 kOhm (hand runs of the ``sampler`` bench's deck at ff_hot), so the open hold
switch leaked more over the ten comparisons.

Fix
---

The keeper stays at about 300 kOhm a side. The share of the earlier 0.11 mV that came from the
decision history and the share that came from the old bottom switches were not separated; the
level-1010 control was not rerun on the present design.
