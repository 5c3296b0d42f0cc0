Half-line delay depends on what the fine loads did before
=========================================================

What was seen
-------------

The model bench first measured its line table with CLK pulses from rest and a code
change between pulses while CLK was low. At tt and a 0.5 ps maximum step, coarse 8
fine 0 read 96.98 ps straight after coarse 7 fine 63, but 94.64 ps on the next
pulse at the same code and 94.45 ps in steady running at 4.0 GHz. A change from
coarse 0 to coarse 8 at rest also put a glitch on the line output.

Cause
-----

When a fine bit turns off, its bottom plate floats at the level it had. The next
swing of ``back0`` in the direction that pushes the plate below ground turns the
switch on again for a moment, so that first edge still sees the load. After one
edge the plate has found its level and the delay is the steady one. The glitch
comes from the chain itself, which is built to move no node at a code change only
while IN and GATE are high.

Fix
---

None in the circuit, because the controller changes codes while the lines are
drained during a search and at a MID edge (IN high) while tracking, and it discards
the vote after a reload. The model bench now applies each code while CLK is high,
after the rising edge has left the line, and measures the next rising edge, which
follows the falling edge by half a period at 4.0 GHz. That reads 94.46 ps for
coarse 8 fine 0 against 94.45 ps in steady running. The low time matters at
fine 63: with 60 ps instead of 125 ps of CLK low the delay reads 0.4 to 0.6 ps
less at tt.
