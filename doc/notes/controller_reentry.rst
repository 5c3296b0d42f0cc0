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
codes reach the wanted delay, up to fine 55), and the tt agreement reads +6.7% (loop bench at tt).

REENTRY now resets to 28, so a step up enters the next coarse code at fine 28 and a step down enters the
one below at fine 35. We chose it from the model's line tables (``tests/cases/model_*.params``, the model
bench's fit of the schematic as committed at a669bb3). A step up from (c, 63) to (c+1, e) must not lower
the delay, which needs e of at least 63 less the coarse step in LSBs of the code above, and a step down
from (c, 0) to (c-1, 63-e) needs the same of the code below. The shortest steps set the bound:

======  ===================  ==================  ==================================
corner  shortest coarse      e needed            crossing at e = 28, LSBs (ps of
        step (LSBs)                              half-line)
======  ===================  ==================  ==================================
tt      36.2                 26.9                +1.1 to +7.9 (0.23 to 1.65)
ss      35.3                 27.8                +0.2 to +7.3 (0.06 to 2.12)
ff      37.8                 25.2                +2.8 to +9.9 (0.42 to 1.49)
======  ===================  ==================  ==================================

The review's 27 still moves the delay back by 0.8 LSB at ss on the crossing between coarse 1 and 2, so
28 is the smallest value that is monotonic at all three corners. The tightest crossing is that same one
at ss, with 0.06 ps to spare, which a refit of the tables could use up. A larger value would give more
margin but also a larger forward jump on the long steps.

Note that no single value makes every jump small. The steps alternate between about 36 and 43 LSBs, so
when the short steps just stay monotonic, the long ones jump forward by the difference, up to 9.9 LSBs
(1.5 ps of half-line) at ff. A crossing never moves the delay against the vote, but it can overshoot
the lock point by that much, and the loop then walks back. Separate entries for odd and even coarse
codes would remove the jump, and that would need a change to the register map.

``tests/test_reentry.py`` reads the reset value from the RTL and checks every crossing of the three
tables, so a refit of the tables that breaks monotonicity fails there. The crossings of the
specification's ranges (``make crossings``) have no line table, and 28 has not been checked against them.

After the fine loads' trim
--------------------------

The metal part of each fine load was cut by 3% at a78ba18 to bring the fine full scale at ss under 1.5
coarse steps (design note on the half-line time step). The fine LSB shrank with it, so each coarse step
is more LSBs long and every crossing gained margin. On the tables refitted at 321fa20 (model bench at
each corner, schematic):

======  ===================  ==================  ====================
corner  shortest coarse      e needed            crossing at e = 28,
        step (LSBs)                              LSBs
======  ===================  ==================  ====================
tt      37.0                 26.0                +1.9 to +8.9
ss      36.1                 26.9                +1.0 to +8.3
ff      38.6                 24.4                +3.5 to +10.7
======  ===================  ==================  ====================

The tightest crossing at ss now has 1.0 LSB (about 0.29 ps of half-line) to spare. The review's 27 now
clears it by 0.02 LSB, so the test that expected 27 to go back at ss fails and stays in the test file as
a listed miss (marked as an expected failure). We kept 28, because 0.02 LSB is within what a refit moves.
