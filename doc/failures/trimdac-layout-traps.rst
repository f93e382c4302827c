Traps met in the trim DAC layout
===============================

Each trap below was seen in the first cuts of ``layout/trimdac.tcl``, found by
``signoff extract`` or by the DRC of the analog configuration, and is fixed in
the script.

A script procedure named switch
-------------------------------

The first extraction of the trim DAC held only the 399 array transistors, all
on one net, and LVS reported 94 nfet_01v8 against 37 and no pfet or resistor.
The script had defined its own Tcl procedure ``switch`` for the steering
switches. That replaced Tcl's ``switch`` command, which the kit's device
generators use, so every generator call after it drew nothing and raised no
error in the log. The procedure is now named ``steering``.

Via enclosure on a contact column
---------------------------------

With minimum via1 and via2 squares placed on the 0.23 um metal1 column of a
source or drain contact, Magic reported 6,921 via1 and 2,980 via2 enclosure
errors and KLayout 897 on m2.5. A via square of minimum size encloses its cut
by exactly the minimum on all four sides, and the column is narrower than the
square, so no side reaches the 0.085 um that two adjacent edges need. Every
via now sits on explicit pads: metal1 0.26 x 0.36 um on a column, metal2
0.4 um square in the array and 0.32 x 0.32 um beside each switch finger (the
fingers are 0.48 um apart), metal3 0.5 um square in a via stack for the
0.24 um2 minimum area.

Drain tracks in every row
-------------------------

The first array ran a metal4 track for each of the ten drain nets through
every row. On the extracted netlist the start-up testbench missed its row at
ss_cold (0.49% against 0.1%, startup bench, ss_cold, extracted), although the
schematic settled within 0.01%. Each cell node and the half-step node carried
1.4 pF of track, and the half-step track ran beside the bias track for 5.9 mm
(0.68 pF between them). After power-up these high nodes fall to their
operating level only at the unit current, about 90 us for one unit, and the
half-step node pulled 2 nA through that coupling from the 0.33 uA bias
branch. A row now carries only the tracks of the nets that it holds, each from
its first unit to its own bus. The half-step node then has 76 fF, the bias
coupling 28 fF, and the same run gives 0.0039%.
