Tracking bench over its CPU allowance
=====================================

Seen
----

The ``track`` bench, which holds ``offset_tracked``, took 57.8 CPU-minutes over its three
corners in the clean-clone sign-off of commit 32e2712, against the 25 CPU-minutes allowed for
it. Each corner simulated 172 us: the 82 cycles of the start-up search and 26 tracking slots of
11 cycles, at 6.1 to 6.6 s of CPU a simulated microsecond. The code moved one step every other
request and converged after 13 to 19 requests.

Cause
-----

Three things added up.

- The tested side of the dead band turned after every request, so a drift in one direction
  was corrected only at every other request, and the step of the bench (2.9 mV, the drift
  record's largest change at the time) took about ten codes, so twenty requests.
- The offset decks placed the controller's code-line buffers, ten standard cells that drove
  nothing there. Two paired runs of the first 10 us of the tracking deck at tt, started
  together, spent 47.6 and 32.8 s in device evaluation with and without them, and 52.6 and
  40.2 s in a second pair, with the same iterations.
- About half of the deck's time points come from the largest step of 3 ns in the quiet parts
  of each cycle (327 points a cycle at tt in the run of 32e2712, of which about 150 at the
  step limit, 85 at the rising clock edge, 42 at the falling edge and 49 at the race).

Fix
---

A request that moved the code now tests the same side again, and one that held it turns to
the other side (README, "Trim tracking"). A drift in one direction is followed at one step a
request, and a turn of the drift costs one request. With the 2.9 mV step the code then
converged after 8 requests at tt (``signoff sim`` of the ``track`` bench at commit b28c50a).

The offset decks no longer place the code-line buffers: the converter core's input buffers
are split into ``frontend_inputs`` (switch, trim and cal lines) and the code lines, and the
offset, drift and tracking decks place ``frontend_inputs`` alone.

The tracking deck runs with a largest step of 5 ns, which holds the firing skew within 10 ps
(``rig.STEP``), and with device bypass. On the first 20 us of the deck at tt the 5 ns step cut
the time points from 18,089 to 15,769 and the iterations by 7%, with the same trim bits. Bypass
cut the device evaluation time from 76.0 to 50.9 s with the same iterations and trim bits. A
bisection of code 131 at tt with bypass ended one step of 31 uV higher than without it, so the
threshold moved by about 0.03 mV and at most 0.06 mV, a fifth to two fifths of the half step
that the votes decide. Bypass is therefore kept out of the bisection that gives the row its
figure. These were hand runs of copies of the run folder's deck, the bisection with signoff's
start-up file.

The step of the bench follows the drift record, which after the drain inverter and trim DAC
changes reads a largest change of 0.5625 mV (record "Offset drift over temperature", section
"Present design"), so the bench now steps by 0.6 mV, centred at each corner about the nominal
design's offset so that the code crosses the main carry. The number of requests is set per
corner from its smallest trim step: one a code of the step, one turn and four settled, seven in
all. In the clean-clone sign-off of commit 684ea33, still with a spare request (eight), the
bench took 25.1 CPU-minutes for its three corners (8.1 to 8.6 a corner). Without the spare it
took 23.0 CPU-minutes, 385 to 404 s for the tracking deck and 58 to 68 s for the bisection
(``signoff sim`` of the ``track`` bench at commit 93882c7, three corners and the power bench
run at once), with the same codes at every corner.
