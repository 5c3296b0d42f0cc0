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

The turn gates were widened later for equal rising and falling delays (see the
note on the duty cycle), and each select line now drives up to 20 fins. The
line bench then gives 79.1 ps at ss, 57.1 ps at tt and 44.0 ps at ff.

A timeline of the 7/63 to 8/0 load at ss shows where the time goes, counted
from the MID edge at the line output:

========================================  ===========  ===============
node                                      50% (ps)     settled (ps)
========================================  ===========  ===============
retimer enable ``en_a``                   24           (pulse)
F0 pin (one fin of load)                  32           46
F5 pin (eight fins)                       35           53
C2 and C3 pins (about 26 fins each)       41 to 43     65 to 68
last select line (``select_high2``)       64           72
========================================  ===========  ===============

Even a pin with one fin of load settles 46 ps after MID, so a faster decode
alone cannot reach 50 ps. The code pins must be unloaded first, for example
with one small inverter at each C and F pin so that the latch outputs switch
fast and the decode starts at their 50% point. The F switch gates would then be
internal nodes, and the bench must measure those instead of the pins.

This stays open. Note that the falling edge that follows a load reaches element
k about k forward stages after IN falls, which leaves the high elements some
more time than the window.
