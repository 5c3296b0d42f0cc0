Half-line fine stage did not track the coarse step over corners
===============================================================

What was seen
-------------

The fine stage must span 1.3 to 1.5 coarse steps at every corner. In
exploratory runs (not kept as a bench) with the loads made only of MOS capacitors (n devices with the gate on ``back0``), the
fine full scale hardly moved between corners (about 15 ps at tt, 16 ps at ss
and 14 ps at ff) while the coarse step went from 11.5 ps at ss to 6.4 ps at ff,
so the ratio ran from 1.4 at ss to 2.2 at ff. With only metal capacitors the
line bench showed the error the other way (1.85 at ss, 1.39 at ff).

Cause
-----

The coarse step is set by gate and wire loads together. The metal capacitors
follow ``cap_scale`` (plus or minus 15%) like the wire, and the MOS capacitors
do not, so neither kind alone scales like the chain.

Fix
---

Each bit is now a metal capacitor in parallel with an n MOS capacitor on one
switched bottom plate, about two parts metal to one part MOS by delay since the
stronger ``back0`` driver of element 0 came in. The line bench gives a ratio of
1.41 at tt, 1.47 at ss and 1.32 at ff, with an LSB of 0.20, 0.29 and 0.15 ps.
