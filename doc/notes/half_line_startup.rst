Line bench released GATE before the line had settled
====================================================

What we saw
-----------

With GATE released at 150 ps and the clock starting at 300 ps, the ss run at
code 15 showed an extra output pulse at 180 ps, the falling-edge count slipped
by one, and the fine full scale read 12.9 ps instead of 16.5 ps.

Cause
-----

From a zero start the state has to ripple through sixteen forward and sixteen
return stages, which takes over 200 ps at ss. The output NOR stopped holding OUT
low while ``back0`` was still wrong.

Fix
---

GATE now rises at 400 ps, the clock starts at 500 ps and measurements start at
450 ps. Note that any bench or loop deck that starts the half-line from zero
must allow the same time before it releases GATE.
