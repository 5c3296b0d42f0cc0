Select edges outside the gap between pulses
===========================================

What was seen
-------------

At ss with doubled wire and 5.0 GHz the bench's select margin read 2.6 ps: in the cycle with
REF leading by 55 ps, the integrator halves swapped only 2.6 ps after the later pulse ended.
Every decision was still right, but a little more delay in the PFD would have cut the tail of
that pulse into the next half.

Cause
-----

The integrator halves swap when the REF/2 divider toggles, 44 or 60 ps after REF falls at ss
with doubled wire (the divider's two edges differ by one stage). The swap must fall after the
later pulse of one cycle has ended and before the first pulse of the next begins. The PFD then
had a two-inverter driver on each output, which had been added to move the pulses later, and
it pushed the end of a 55 ps cycle's pulses to within 3 ps of the earlier select edge.

Fix
---

The driver was removed and the output stage drives the integrator directly, which ends the
pulses about 16 ps earlier. The skewed inverters were then made milder (4+3 and 3+4 fins),
narrowing the pulses at zero error from 41 to 35 ps while they stay full swing. The gap to
aim at runs from the later pulse end, about 45 ps before REF falls plus the pulse delay and
width, to the next cycle's first pulse start, about 45 ps after REF falls plus the pulse
delay. Note that anything that delays the pulses or the divider moves this balance.
