Line bench released GATE before the line had settled
====================================================

What was seen
-------------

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

GATE was moved to 400 ps, with the clock at 500 ps and measurements from
450 ps. The line bench now scales this wait with the code. From zero the line
settles in about three quarters of its own delay (210 ps for code 15/63 at ss
with doubled wire), so each run raises GATE 30 ps after three quarters of a
bound on its code's delay, taken from a slower code measured earlier in the
deck. Note that any bench or loop deck that starts the half-line from zero must
allow this time before it releases GATE.
