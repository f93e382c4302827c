Threshold that follows the previous decision
============================================

Seen
----

The ``shift`` bench reads the comparator's threshold at the tenth comparison of a real
conversion against the first. At ff_hot the threshold moved by -0.104 mV in a conversion of
level 1008 and by -0.117 mV in one of level 16, against the 0.1 mV of
``offset_conversion_shift``. At tt and ss_cold the shifts were -0.035 to -0.039 mV and -0.017
to -0.037 mV (``signoff sim signoff/gurvtc.toml shift`` at each corner, commit 0b49192,
schematic front end, extracted comparator core, nominal design). After the bottom switches
and the ``vbias`` keeper changed, the same bench read -0.146 and -0.099 mV at ff_hot, -0.043 and
-0.033 mV at tt and -0.015 and -0.019 mV at ss_cold (code of commit d9e9d4b).

Cause
-----

The shift is not the top plate's excursion near a rail. In hand runs of the bench's decks at
ff_hot, every node of the converters probed in a reset phase (``v1a - v1b``, ``fa - fb``,
``rampa - rampb``) held the same difference at comparison 10 as at comparison 1, and the
converters' outputs fired 212.95 ps apart at comparison 1 and 212.91 ps apart at comparison
10 for nearly the same input. Levels 1008 and 16 both decide 0 at comparisons 7 to 9, while
comparison 1 follows a 1. A conversion of level 1010 has the same early bits and takes top to
the same 0.22 V, but decides 1 at comparison 9, and its threshold at comparison 10 moved by
only -0.003 mV. The threshold therefore depends on the previous decision, by about 0.11 mV at
ff_hot and 0.04 mV at tt and ss_cold, and the memory sits after the converters' outputs, in
the output inverters or the flip-flop.

Status
------

Not fixed. ``offset_conversion_shift`` stays in ``signoff/pending`` at ff_hot with this
figure. ``offset_trimmed`` adds each corner's shift to every seed's residual at the first
comparison, so it carries the hysteresis. The same memory acts on the trim search's votes,
each of which follows the previous vote, and that is not measured separately.
