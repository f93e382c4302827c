Trim transfer on the mismatch seeds
===================================

``make transfer`` runs the ``trim`` bench on the eight mismatch seeds at tt from
``sweeps/transfer.toml``, outside CI. The bench sweeps all 256 codes, one clock period each,
applies each code in the period before the one that reads it, and refers the delay difference
of the two converters to the input. The comparator core is extracted (vtc_pair and saff from
Magic, the trim DAC from its merged extraction), at the state of 2026-12-20.

Steps
-----

Run of 2026-12-20, ``signoff sim sweeps/transfer.toml trim --corner tt --samples 8``:

.. list-table::
   :header-rows: 1

   * - Seed
     - Smallest signed step (mV)
     - Largest step (mV)
   * - 1
     - -0.111
     - 0.898
   * - 2
     - -0.940
     - 1.563
   * - 3
     - -0.343
     - 0.889
   * - 4
     - -0.345
     - 1.075
   * - 5
     - -0.049
     - 0.772
   * - 6
     - -0.072
     - 0.795
   * - 7
     - -0.299
     - 1.000
   * - 8
     - -0.209
     - 0.687

The nominal run in the same sweep read 0.133 to 0.476 mV. Every seed is non-monotonic, and
seed 2 has a step of 1.56 mV, so the transfer fails the rule that the design review set for
the seeds (monotonic, steps below 1.2 mV). This is a design failure that is not fixed yet, and
it stands in ``signoff/pending``.

Cause
-----

The bad steps sit at the carries (63 to 64 and 191 to 192 on seed 2, 3 to 4 and 131 to 132 on
seed 3), and the code after each one is back on the line. Each bit's cell node is held only by
its steering switch, which carries a few nanoamperes and so works as a subthreshold source
follower. With the drawn drain tracks the node carries 65 fF (bit 0) to 1 pF (bit 7), so it
settles with C / gm of about 0.1 us for bit 7 and up to 0.7 us for bits 0 to 2. When the
steering changes side, the node has to move by the difference of V1a and V1b plus the
mismatch of the two switches, and until it has, part of the bit's current charges the node
instead of reaching V1. Mismatch makes that step larger than at nominal.

Two hand runs of the bench with each code held for four periods and read in the last one
(seeds 2 and 3, same netlists) separate the settling from the static transfer. Seed 2 is then
monotonic with steps of 0.134 to 0.481 mV, and seed 3 has steps of 0.080 to 0.427 mV but for
-0.078 mV at the main carry (127 to 128). The static transfer is therefore close to the rule,
and the slow cell nodes account for most of the failure.

The controller sets a trim code at the edge that starts a sampling cycle and takes its first
comparison one cycle later, so the search sees the code after about one period. After
calibration the code does not change. The fix still to be made is in the DAC: lower cell-node
capacitance (shorter drain tracks), or cell nodes held by a low-impedance path while the
steering changes side, so that every code settles within a fraction of a period.
