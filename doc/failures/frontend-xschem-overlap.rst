Overlapping labels in an xschem schematic
=========================================

Seen
----

``make build/xschem/cdac.spice`` failed with exit code 10 and no message.
The netlist it left behind had the drain of a sense-inverter NMOS tied to
``vdd`` and, in an earlier layout of the sheet, the ``p_on0`` inverter placed
twice while the ``n_off5`` inverter was missing.

Cause
-----

Two ``lab_pin`` instances sat on the same coordinate, once because two
devices shared a pin point and once because two rows of the sheet overlapped.
xschem reports "overlapped instance found" and "Instance pin shorted" only in
its log (``-l FILE``) and then merges or renames the nets.

Fix
---

Every pin of every device has a point of its own, and rows of repeated cells
are spaced so that no two cells share a coordinate. After each edit the
netlist is regenerated and read. Running xschem with ``-l`` shows the reason
for a non-zero exit code.
