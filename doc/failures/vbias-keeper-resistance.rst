Keeper too weak to hold vbias at 85 C
=====================================

Seen
----

The ``vbias`` keeper (two res_high_po of 0.35 by 320 um, about 300 kOhm a side) draws about
5.5 uW, the larger part of what the supply power rose by when it was added. It was made four
times longer (about 1.2 MOhm a side), which brought the power at tt from 55.7 to 52.0 uW
(clean-clone sign-off run of commit 711e6ed). In the same run ``offset_conversion_shift`` read
0.146 mV at ff_hot, against 0.1 mV.

Cause
-----

While the main divider is off, the keeper alone holds ``vbias`` against the leakage of the open
top and hold switches. At ff_hot (85 C, 1.89 V) the divider sets 0.939 V; with the longer
keeper ``vbias`` then wandered between 0.965 and 0.984 V over a conversion, against 0.950 to
0.951 V with the 300 kOhm keeper (hand runs of that run's ``sampler`` deck at ff_hot, the second
with the keeper's length changed alone). The open hold switch saw up to 45 mV instead of 12 mV
and leaked more onto ``hold`` over the ten comparisons.

Fix
---

The keeper is back at 0.35 by 320 um. The ``shift`` bench then read 0.024 mV at ff_hot
(``signoff sim signoff/gurvtc.toml shift --corner ff_hot`` on a copy of commit c9f4088 with the
keeper restored, schematic front end). No length between the two was tried, so the 85 C rows
allow at least 300 kOhm and not 1.2 MOhm.
