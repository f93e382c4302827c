Power replay ending calibration late
====================================

Seen
----

In the clean-clone sign-off of commit 684ea33 the power bench gave no figure: the replay of
the synthesised controller in transistors raised cal_done 8 edges after the end of its fast
calibration phase, so the bench stopped with "the replayed controller did not finish
calibration with the recorded decisions".

Cause
-----

The replay runs the 82 calibration edges with a 20 ns clock. A hand rerun of that run's replay
deck to 2.2 us showed the first trim bit taking 18 edges instead of 10, and the later bits 10.
The Yosys netlist that the replay uses is not buffered or sized, and the controller changed by
the tracking side rule (389 cells against 387) no longer met a 20 ns clock in transistors. An
Icarus run of the same netlist with the kit's functional cell models ended calibration at the
same edge as the RTL, so the logic is right and only its timing at the fast clock failed. At the
bench clock of 454.5 ns the routed controller has over 350 ns of setup slack.

Fix
---

The replay's fast clock is 40 ns. A hand run of the replay deck at 40 ns to 1.2 us showed 10
edges for each of the first bits. ``signoff sim signoff/gurvtc.toml power --corner tt`` at
commit 93882c7 then read 55.74 uW (schematic front end, extracted comparator core, controller
as its synthesised netlist), and the bench took 22.8 CPU-minutes. Replaying the flow's buffered
netlist instead would keep the fast clock but is not done.
