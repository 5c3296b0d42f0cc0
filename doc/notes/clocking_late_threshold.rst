LATE sampling point
===================

LATE reads 1 when FB's rising edge comes more than about 20 ps after CLKBI's, so the PFD alone decides
trials closer to lock and never works near its blind zone. The threshold must stay well inside the PFD's
55 ps sign reach at ss and well clear of the dither around lock at ff.

What was seen
-------------

The first cut sampled FB's falling edge against CLKI, with a LATE clock 36 ps after CLKI, and LATE stepped
to 1 only when FB fell 48 ps after CLKI. A single faster inverter brought that to 24 ps. Once LATE was moved
to FB's rising edge against CLKBI (see the note on the stuck LATE vote), the same single inverter gave a
threshold of only 8.5 ps at tt and 4.7 ps at ff in the clocking testbench.

Cause
-----

The kit flop captures a rising D about 3.5 ps before its clock pin rises at tt, but a falling D about 10 ps
after it. Moving from the falling to the rising edge of FB moved the sampling point by about 14 ps.

Fix
---

The LATE clock now passes three inverters after the entry stage (two of 1+1 fins, then the 2+2 fin driver).
The clocking testbench puts the threshold at 20.5 ps at tt, 32.1 ps at ss and 14.8 ps at ff.
