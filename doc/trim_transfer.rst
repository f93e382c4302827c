Trim transfer on the mismatch seeds
===================================

``make transfer`` runs the ``trim`` bench on the eight mismatch seeds at tt from
``sweeps/transfer.toml``, outside CI. The bench sweeps all 256 codes, one clock period each,
applies each code in the period before the one that reads it, and refers the delay difference
of the two converters to the input. The comparator core is extracted (vtc_pair and saff from
Magic, the trim DAC from its merged extraction). The rule set at the design review is that
every seed is monotonic and has no step of 1.2 mV or more.

Steps
-----

Run of 2026-12-20 on the trim DAC with a cascode per bit (``signoff sim sweeps/transfer.toml
trim --corner tt --samples 8``, extracted core):

.. list-table::
   :header-rows: 1

   * - Seed
     - Smallest signed step (mV), between codes
     - Largest step (mV), between codes
   * - 1
     - 0.292 (127 to 128)
     - 0.387 (4 to 5)
   * - 2
     - 0.309 (55 to 56)
     - 0.431 (191 to 192)
   * - 3
     - 0.099 (127 to 128)
     - 0.396 (191 to 192)
   * - 4
     - 0.086 (127 to 128)
     - 0.433 (239 to 240)
   * - 5
     - 0.300 (127 to 128)
     - 0.420 (251 to 252)
   * - 6
     - 0.271 (127 to 128)
     - 0.401 (63 to 64)
   * - 7
     - 0.269 (159 to 160)
     - 0.403 (127 to 128)
   * - 8
     - 0.153 (127 to 128)
     - 0.402 (249 to 250)

The nominal run of the same sweep read steps of 0.328 to 0.382 mV and a range of -46.69 to
+46.70 mV. Every seed is monotonic and no step reaches 1.2 mV, so the transfer meets the rule.
The smallest steps sit at the main carry (127 to 128), where bit 7's 128 units meet the 127
units of bits 0 to 6. In this sweep code 127 is read at the end and code 128 at the start, so
that step is a static one, and what remains of it is the mismatch of the units (about 2.4% of a
unit's current for its 0.82 mV threshold sigma, 0.4 units over the 255 units of the carry).

Before the cascodes
-------------------

The same sweep on the DAC without cascodes read smallest steps of -0.05 to -0.94 mV (every seed
non-monotonic) and a largest step of 1.56 mV on seed 2; the nominal run read 0.133 to
0.476 mV. The converters' V1 nodes swing by about 0.19 V every cycle, and the swing reached
each bit's long cell track through the wiring and the switch. Each track gave the charge
back at its own time constant (C nUt / I, up to 0.43 us for bit 0), so the low bits weighed up
to about 2% more than their share, and a track also moved by up to 45 mV when its bit changed
side. Holding each code four periods (hand runs of seeds 2 and 3) had removed most of the
second part but not the first. The failure note "Trim DAC bit weights moved by the
converters' swing" has the analysis, the three attempts and the fix.
