Preset writes that landed on different DIVCLK edges
===================================================

What was seen
-------------

We set out to shorten the 19 ns that the tt loop simulated before the CLKB step. Tracing the
controller's clock in the model's step scenario (revision 973d45c, each corner's fitted parameters)
showed that the old protocol did not run the same way at every corner. The three preset writes had
REG_WE high from 6.3 to 8.4, 8.6 to 10.7 and 10.9 to 13.0 ns.

=======  ==================  ===================================  ==========================
corner   controller clock    writes taken (ns)                    first vote of TRACK (ns)
=======  ==================  ===================================  ==========================
tt       0.956 ns + 2n       6.96, 8.96, then FINE at 10.96        18.96
                             and again at 12.96
ss       1.217 ns + 2n       7.22, 9.22, 11.22                     17.22
ff       1.044 ns + 2n       7.04, 9.04, 11.04                     17.04
=======  ==================  ===================================  ==========================

At tt CLKB stepped at 19.0 ns, 44 ps after the first vote of TRACK was taken, so the next vote was
the first to see the step. At ss and ff the first vote of TRACK came 2 ns earlier, and its frame's
integration window (from the fifth reference period) had already passed with CLKB still late when
the step came. The step therefore reached the loop one vote later at ss and ff than at tt. An
earlier whole transistor loop at tt (revision 1ae46ba, schematic) had DIVCLK at 0.92 ns + 2n and,
like the model at tt, wrote FINE twice.

Cause
-----

Each REG_WE window was 2.1 ns long, longer than a DIVCLK period, and the window ends sat 0.05 to
0.3 ns from a DIVCLK rise. Which rises fell inside a window then depended on DIVCLK's phase, which
moves with the controller's clock insertion (28.5 ps through d_cosim, 275 ps for the routed
controller at ss) and with the divider's start.

Fix
---

The writes now take consecutive DIVCLK rises, starting with the first one after the controller's
reset synchroniser lets go (the second rise after RST_N rises at 2.2 ns). Each REG_WE window is
1.8 ns long (5.9 to 7.7, 7.9 to 9.7 and 9.9 to 11.7 ns), so it holds exactly one rise for any
DIVCLK phase from 0.3 to 1.4 ns. GATE rises on the edge after FINE, one vote is dropped, and the
first vote of TRACK is taken at 16.96 ns (tt), 17.22 ns (ss) and 17.04 ns (ff) in the model. CLKB
now steps at 17.0 ns, which lies before the integration window of that vote's frame at every corner,
so the first vote after it sees the step everywhere. The loop bench's sources and the model's step
scenario use the same times, and a test keeps them equal.

The controller sets the floor. Its reset synchroniser needs two DIVCLK rises after RST_N, and
then come three writes, the fill, the dropped vote and the first vote of TRACK, eight rises in all.
RST_N cannot rise sooner, because it must stay low across at least one clean DIVCLK rise whatever
state the divider starts in. So the preamble went from 19 to 17 ns, which saves about 74 CPU s at
tt, less than the 700 s that the CI note hoped for.

With the model fitted at 973d45c, the step scenario gave exactly the same figures as before at tt
(pair 223/224, settling 21.952 ns, 11 updates). At ss (preset 1/37) and ff (preset 6/26) the model
walked the same codes at the same votes as before, and its settling time, counted from the step, grew
by one vote (ss 18.213 to 20.213 ns, ff 28.04 to 30.04 ns), because the step now comes one vote
earlier there.
