Swap too late for the next edges
================================

What was seen
-------------

At ss with doubled wire and 5.0 GHz, every error was decided the wrong way or the deck found a
pulse that never ended. The gates into the PFD's inputs closed 60 to 100 ps after REF fell,
within a few ps of the next REF edge at 100 ps, and one PFD block missed its clock edge.

Cause
-----

The swap was driven from the window's flops: a clock buffer, a TSPC flop, a non-overlap pair
and the gate drives, about eight loaded stages at 12 to 20 ps each at ss with doubled wire. Two
later versions failed the same way for smaller reasons: the flop that arms the swap on REF
rising was a single-fin flop behind a single-fin inverter and took 90 ps, so it settled as REF
fell, and B's crossed gate waited for A's straight gate as well as its own, so after an FB edge
55 ps late B floated high until 23 ps before REF rose.

Fix
---

A flop on REF rising arms the swap half a cycle ahead (ARM, high from 5T to 6T, a strong flop
behind a 3+3-fin inverter), and REF's own fall at 5.5T fires it through one NOR. Each input
node is sequenced on its own: straight gate off, then crossed gate on. The crossed gates now
close 66 ps after REF falls at ss and 83 ps with doubled wire, near lock 34 and 16 ps before
the next edges. Note that at 5.0 GHz and ss the time between REF's fall and the next edges is shorter
than this chain for the largest errors of either sign: see the detector note.
