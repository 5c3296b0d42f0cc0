Fine re-entry after a coarse step
=================================

What was seen
-------------

The first whole tt loop bench with the model preset at (4, 9). The transistors settled on (4, 0) and (4, 1)
after ten updates, while the model stepped down to coarse 3, re-entered at fine 45 and walked on to
(3, 36) after seventeen, so the settling times differed by 100%.

Cause
-----

The model bench's line tables show that the coarse steps alternate between two sizes, because odd and even
NAND elements differ. In fine LSBs they are 36.8 and 43.7 at tt, 36.0 and 43.2 at ss, and 38.3 and 45.3 at
ff. The controller re-enters a step down at fine 45 and a step up at fine 18, which was set for a step of
about 45 LSBs. On the short steps a down vote at fine 0 therefore gives up to 9 LSBs more delay (2.0 ps of
half-line at ss), and the loop must walk back through them. The loop still converges, but a lock point
near fine 0 costs extra votes, and here it put the model's lock point one coarse code away from the
transistors' for a master offset of 0.36 ps that the model does not have.

Fix
---

The loop bench now picks a preset whose walk stays inside one coarse code (the higher fine code where two
codes reach the wanted delay, up to fine 55), and the tt agreement reads +6.7% (loop bench at tt). The
re-entry default itself is not changed yet. A REENTRY of 27, so that a step down re-enters at fine 36, would
make every crossing move the delay the way the vote asks at every corner, and it can be written through the
register port meanwhile. It is listed in ``signoff/pending``.
