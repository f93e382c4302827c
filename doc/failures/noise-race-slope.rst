Ramp noise referred through the small-signal gain
=================================================

Seen
----

The noise estimate referred the ramp's voltage errors (the ramp's reset kT/C and the
threshold noise of ``MN2``, over half of the noise power) to the input through the
small-signal gain of the input stage at mid-ramp. At tt that gain predicts a race slope of
0.340 ns/mV between the two converters' charging intervals, where a transient of the
comparator near its threshold gives 0.272 ns/mV (``signoff sim signoff/gurvtc.toml noise
--corner tt`` at commit 41c30e7, extracted comparator core). Those terms were therefore
understated by 1.25 in amplitude, and ``comparator_noise`` read 0.174 mV rms at tt where it
reads 0.195 with the slope of the transient.

Cause
-----

The input stage's gain falls as the ramp charges, so its value at mid-ramp is larger than the
average that the firing time integrates.

Fix
---

The noise deck's transient splits the inputs by +0.5 mV in its first cycle and -0.5 mV in its
third, and the slope of the charging intervals' difference over that 1 mV refers the ramp's
voltage errors to the input (``race_slope`` in ``charging.txt``). The branch noise keeps its
small-signal referral, because it enters as a current beside the signal's own. The figure
stays an estimate, for the reasons given under Benches in the README.

.. list-table::
   :header-rows: 1

   * - Corner
     - Small-signal slope (ns/mV)
     - Transient slope (ns/mV)
     - Noise before (mV rms)
     - Noise after (mV rms)
   * - tt
     - 0.340
     - 0.272
     - 0.174
     - 0.195
   * - ss_cold
     - 0.595
     - 0.490
     - 0.132
     - 0.143
   * - ff_hot
     - 0.215
     - 0.167
     - 0.210
     - 0.243

The slopes and the noise after the fix come from the noise decks of the model and convert
benches without mismatch (``signoff sim`` with the code of commits 41c30e7 to d51e895), the
noise before from the clean-clone sign-off run of commit 684ea33.
