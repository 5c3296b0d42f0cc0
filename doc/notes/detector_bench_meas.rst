A missing pulse hidden by a maximum
===================================

What was seen
-------------

At ss with doubled wire, in a frame with FB 55 ps late, the deck printed a SAFF clock margin of
35 ps although ngspice had reported that one of its meas lines found no crossing. The run only
failed because that report happened to match the bench's error check.

Cause
-----

A failed meas keeps its old value. The deck started each meas at -1 s, so that a failure would
show, but the later of the two pulse ends is a maximum, and -1 s is never the maximum. The
block in question had given no pulse at all in that cycle, which is allowed at that error.

Fix
---

Each meas now starts at -7 s and the deck counts, in the last column of each frame, the values
still at -7 s. The bench fails on any count but zero. A pulse end is looked for only where the
block's output rose above half the supply in that cycle, and otherwise the cycle's earlier clock
edge stands in for it.
