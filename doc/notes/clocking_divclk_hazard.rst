DIVCLK takes a glitch of the ripple at e4
=========================================

What was seen
-------------

At ff the loop bench's held-code runs (7c5513b, schematic, 4.0 GHz) either stopped with
"timestep too small" about 21 ps after e4 (codes 395 and 397 with trap integration, 395 with
Gear as well) or showed an extra DIVCLK rise there. In the run of code 392 DIVCLK rose at 658 ps
(e0), at 1666 ps and at 2658 ps, so that frame held four CLKB cycles, its vote was not read, and
the held pair could not bracket the lock point. Row ``lock_corners`` was missed at ff. The same
runs at ss and tt show no extra edge.

Cause
-----

DIVCLK comes from a TSPC flop clocked by the divider's own clock stage, and its data is the
next state's q3 decoded from the present state: ``divclk_next = VOTE_EN or (q3 and not WINDOW)``.
At e4 the counter leaves (0,0,1) through (1,0,1) and (1,1,1) to (1,1,0), because the toggles
ripple. WINDOW falls one q1 delay after the edge while q3 is still high, so ``divclk_next``
rises for the two toggle delays until q3 falls. At ff that pulse reaches the flop before its
hold time has passed, and the flop takes it. The transition at e0 has the mirror hazard
(VOTE_EN falls before q3 rises), which has not been seen to fire.

Fix
---

Not made yet. The decode into the DIVCLK flop must hold for the flop's hold time after every
edge, for example by taking WINDOW and VOTE_EN into ``divclk_next`` through a delay longer than
the flop's hold window, or by a decode that changes through q3 alone. The divider and clocking
benches must then add a hold figure for that flop at ff, which they do not print now.
