Quiet-line failures at the start of the model's step run
=======================================================

What was seen
-------------

The loop bench's model step run at ff counted three quiet-line failures, one in each of lines A,
B and S: "code 0:0 applied 1.13 ps before the last edge leaves". At tt and ss it counted none.
All three came at 1,043.8 ps, long before the preset and the step, and 1.13 ps was exactly the
line offset that the loop bench had measured in the core at ff.

Cause
-----

The model was at fault, not the design. RST_N is low from time zero, so the controller's flops
hold X until the first DIVCLK edge reaches them, and CODE and GATE are X until then. A half-line
with an X code reads no delay from its table, so its delay is the line offset alone. At the
controller's first clock GATE goes from X to 0 and CODE from X to 0:0 at the same instant. At ff
CLKI happened to be high there, so each line's input went from X to 0 and was timed to leave
1.13 ps later, and the code change in the same instant was counted as a change under an edge. At
tt and ss CLKI was low at that moment, so nothing moved.

A gated line cannot be glitched by a code change. Its output stage holds OUT low while GATE is
low, and the controller drains the lines before it raises GATE again.

Fix
---

The half-line counts a quiet-line failure only while GATE is high, both for a code change with
an edge inside and for an edge that enters while the taps settle. The known-answer case of the
half-line recodes a gated line with an edge inside and checks that nothing is counted.

The loop bench at ff on revision 56bc13a (``signoff sim``, schematic, 707 CPU s) prints
``model_assertion_failures = 0`` for the same preset (6:26), and its model and held runs agree on
the pair 393/394. The model before the fix, on that run's parameters less the new keys, counts the
same three failures.
