Generator traps met in the converter pair layout
================================================

Each trap below was seen in the first cuts of ``layout/vtc_pair.tcl``, found
by Magic's DRC at the end of the script or by ``signoff extract
signoff/comparator.toml vtc_pair``, and is fixed in the script.

Contacts on two sides of a guard ring
-------------------------------------

With metal1 contacts asked for on the bottom and the left side of a
transistor's guard ring (``viagb`` and ``viagl``), the generator draws two
rows of mcon that meet at the corner closer than 0.19 um (mcon.2), 80 errors
in all. Every transistor now has ring contacts on one side only, the side of
its supply rail, and its source is tied to the ring in local interconnect.

Unused gate contact below the minimum area
------------------------------------------

A single-finger transistor has gate contacts at both ends. The one that is
not wired is a 0.29 x 0.23 um metal1 pad, below the 0.083 um2 minimum
(met1.6). The script widens that pad to 0.6 um.

MIM cell centred off its top plate
----------------------------------

The two dummy capacitors matched nothing in LVS: their top plates were left
floating, so they were not dropped as shorted dummies. The generated
cap_mim_m3_1 cell is centred 0.73 um off the centre of its top plate (towards
the bottom-plate contact), so the metal4 straps meant to short each dummy's
top plate to its bottom-plate contact missed the plate. Each cell is now
placed 0.73 um off, so that its top plate lands on the intended centre.

Supply line through a tap pad
-----------------------------

LVS reported fa with no device of its own and one more net on vss. The
metal2 line that takes the vss end of R2b to the ring crossed the via pad of
the fa tap on the neighbouring column at the same height. The two now sit
1.1 um apart on the 2.1 um tall resistor heads.
