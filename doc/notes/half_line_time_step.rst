Half-line delay at a 2 ps time step is off by more than 0.3 ps
==============================================================

What was seen
-------------

The loop is planned at a 2 ps maximum step, provided that 2 ps and 0.5 ps give
half-line delays within 0.3 ps. At the mid code (coarse 8, fine 32) the line
bench reads 1.22 ps at tt, 0.83 ps at ss and 1.52 ps at ff.

Cause
-----

The chain stages switch in 4 to 8 ps, so a 2 ps step puts only a few points
on each edge, and the error of about 0.05 ps a stage adds up over some 25
stages. Tighter ``reltol`` or ``trtol`` changed nothing because the step is
held by the maximum, not by the error control.

Fix
---

None in the circuit. At a 1 ps maximum step the error is 0.24 ps at tt,
0.15 ps at ss and 0.30 ps at ff (the bench prints it as ``step_check_1ps_ps``),
so the closed loop needs a 1 ps step or must carry the larger error in its
budget.
