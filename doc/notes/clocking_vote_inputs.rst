Controller vote inputs against the frame
========================================

The rank puts a vote change 7.5 periods after e0 plus the rank's delay, and the controller captures it
on the DIVCLK edge at e8. At the controller's clock pin the vote is therefore only 28 ps (ss) to 65 ps
(ff) ahead of DIVCLK at 5.0 GHz (``vote_setup_at_pin_ps``, revision 1e5a74d), and the controller has
that time plus its clock latency between a vote pin and its flops. With the detector's present load on
CLKBI the bench reads 35.1 ps (ss) to 71.1 ps (ff), and the first change after a DIVCLK edge comes
1528.0 ps after it at ff (revision dd273b9, note on CLKBI's load), 5 ps under the constraint's 1533 ps.

What was seen
-------------

With the input delays of EARLY, HARM and LATE taken from the clocking bench, at most 1600 - 28 =
1572 ps and at least 1533 ps (``vote_hold_at_pin_ps`` at ff) after the launching edge, the routed
controller (stock flow, the RTL and flow scripts of revision 1e5a74d) misses
setup by 951.85 ps at the slow library corner and by 446.51 ps at the fast one. Hold is met (55.11 ps
and 13.37 ps), and so are routing, the period and the derate. With the former 320 ps input delay the
same paths had 254 ps of slack.

Cause
-----

The worst path runs from ``harm`` through the vote rule, the fine step with its adders and the state
logic into ``state[2]``, about 1066 ps of logic at the slow corner. The frame leaves about 28 + 82 ps
(the least slow latency) less 23 ps of setup and 20 ps of uncertainty, about 67 ps, which is enough
for an input buffer and one flop but not for logic. The old 320 ps input delay described a vote that
changes right after the capturing edge, which it never did.

Fix
---

None in the clocking blocks. With the windowed detector's 121 ps from REF falling to EARLY at ss
(detector note), a decision at 6.5T settles about 7.1 periods after e0 at 5.0 GHz, so the rank's CLKI
edge at 7.5T is the first one after it, and a later DIVCLK would cost the update slack, which is
24.0 ps at ss (clocking bench, revision 3f1205a, with the controller's registered votes).
The controller has to take the votes into flops of their own at the port and use them a DIVCLK period
later. To keep each vote about the code it measured, the code can then move every second DIVCLK
period, which halves the loop's update rate.
