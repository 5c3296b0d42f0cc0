Crossed gates with different drives
===================================

What was seen
-------------

At ss with doubled wire the detector read an offset of about -0.045 ps (FB late) at zero error,
although UP and DN agreed in the straight cycle. In the crossed cycle REF's pulse came out
0.15 to 0.16 ps wider than FB's.

Cause
-----

Two causes gave the same figure, one after the other. First, the two gates that carry the
clocks in the crossed cycle had different drives: the gate from FB to A was held on by a
three-high stack (it also waits for FB to be low), the gate from REF to B by a two-high one.
FB's edge couples through its gate's channel into the weaker-held gate node and slows that
gate just as the edge passes. Second, with the drives made alike, the wait signal of the FB
gate (FB low since REF fell) was cleared by REF's rise, which is the crossed cycle's edge
itself, and that transition kicked the FB gate's drive.

Fix
---

Each PFD input has one drive subcircuit (``swap_drive``), the same for both, whose crossed gate
waits for its READY input (``seen`` for A, tied high for B). ``seen`` is now cleared when ARM
falls, about 30 ps after REF's rise at 6T, when no edge passes the gates. The two cycles of a
frame then cancel to 0.004 ps at ss with doubled wire.
