Code load through the retimer misses the quiet window at ss
===========================================================

What we saw
-----------

After a load at a MID edge the last tap-select node of the half-line must be
settled inside the quiet window, a quarter period (50 ps) at 5.0 GHz at the
slow corner. The line bench, loading 7/63 to 8/0 and back through the code
retimer, gives 73.0 ps at ss (52.5 ps at tt, 40.1 ps at ff) from the MID edge.

Cause
-----

About 33 ps at ss is the retimer, from MID to the first code pin edge. The
remaining 40 ps is the half-line from its first code pin edge to the last
predecode line within 10% of its final level, through an inverter and a NAND2
or NOR2. With ideal 15 ps pin edges the decode alone takes 21 ps at ss, so the
rest is the skew and slew of the latch outputs driving the predecoders.

Attempts
--------

1. Decode with two-fin select devices in the turn stacks: 28 ps at ss from
   ideal pin edges.
2. One-fin select devices and three-fin code inverters: 23 ps.
3. Four-fin predecode stacks: 21 ps, but 20% more load on the code pins, so it
   was not kept.

This stays open. Note that the falling edge that follows a load reaches element
k about k forward stages after IN falls, which leaves the high elements some
more time than the window.
