DIVCLK slowed by the decode loads
=================================

The divider's two decodes, WINDOW and VOTE_EN, hang on q1, q2 and q3 of the ripple counter. DIVCLK
used to be q3 through two inverters.

What was seen
-------------

With the decodes in place, DIVCLK rose 139.5 ps after CLKBI at ss in a short divider deck at
5.0 GHz (schematic, the divider alone with a standard input stage on WINDOW), against 121.8 ps
without them. The controller's UPDATE reaches its port 268.65 ps after DIVCLK at its clock pin at the
library's slow corner, so UPDATE would have come about 60 ps after the MID edge at 1.75T (350 ps) at
5.0 GHz, and the lines would have missed the frame's window.

Cause
-----

Each toggle stage drives its next stage's clock and the decode gates through a single-fin static
inverter. The decodes added 6 fins on q1 and 4 on q2, and DIVCLK waited for all three stages.

Fix
---

DIVCLK now comes from its own TSPC flop on the first stage's clock, whose D is the level q3 will have
after the next edge (``VOTE_EN or (q3 and not WINDOW)``). A first version with a static output
inverter and single-fin devices gave 75.7 ps at ss and left 5.3 ps of update slack at 5.0 GHz in the
clocking bench. The flop now has 2-fin devices from its clock to its own output node, which drives the
3+3 fin DIVCLK inverter directly, so a rising DIVCLK needs one discharge and one inverter after the
clock. DIVCLK follows CLKBI by 41.8 ps (ss), 28.6 ps (tt) and 20.3 ps (ff), and the update slack at
5.0 GHz and ss is 39.2 ps (clocking bench, schematic, revision 1e5a74d).

The flop's output node floats while its clock is low, at most 200 ps at 2.5 GHz, and drives only the
DIVCLK inverter.
