Swap handing a block a high clock
=================================

What was seen
-------------

At ff and 5.0 GHz an FB edge 55 ps late was decided as early. Both sense nodes ended near
ground at the decision (SU -0.004 V, SD 0.083 V), and the SAFF's input pair was off.

Cause
-----

The first swap was four plain transmission gates, changed over about 25 ps after REF fell.
With FB 55 ps late, FB was still high at the swap, so the A block's own clock went from REF
(low) to FB (high): it started a pulse at once and kept it until FB fell 30 ps later. In the
crossed cycle the A block's pulses go to SD, so SD lost 30 ps of charge that belongs to no
edge, on top of the true pulses, while SU had bottomed out on the large error.

Fix
---

The gate from FB to A closes only once FB has been low since REF fell (``seen``), so a block is
never handed a clock that is already high. The gate from REF to B needs no wait, because REF is
always low between its fall and the next edge. At ff an FB edge 55 ps late now leaves SD at
0.35 V at the decision.
