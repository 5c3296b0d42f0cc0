Quarter error at the first vote after a 5% rate step
====================================================

What was seen
-------------

Row ``model_rate_step_error`` takes the worst quarter error at any vote with LOCK high after a 5% rate
step at 4.0 GHz, the first vote after the change included. On the model fitted at 4801368 it reads
3.86 ps at tt, 4.40 ps at ss and 3.68 ps at ff, so the row misses at ss. The worst vote at every corner
is the first one after 4.0 to 3.8 GHz, before the code has moved (design note on the model scenarios).

Cause
-----

A step down from 4.0 to 3.8 GHz lengthens the quarter period by

    (1/3.8 GHz - 1/4.0 GHz) / 4 = 3.29 ps

at once, while the slave keeps its delay until the loop has voted and the code has moved, which takes
one vote at the least. So the first vote reads the static quarter error plus 3.29 ps of the new sign.
The model's static error at ss is -1.42 ps on its dither pair, most of it the detector's edge offset
(FB's slower edge at its pin stage, design note on where the model balances), so the first vote reads
-4.40 ps. LOCK stays high, because eleven votes of walk back are far below the loss count of 64.

The row can only be met with a static error under 0.71 ps in magnitude at ss. The transistor core's own
static error at ss is larger than the model's: -2.06 ps in the whole loop of ``make loop-corners`` at
973d45c (2 ps step) and -2.19 ps from held runs at 0.75 ps.

Attempts
--------

1. REENTRY from 18 to 28 (design note on the re-entry value). With 18 a coarse crossing moved the delay
   against the vote, and the error grew to 5.5 ps after the step at ss. With 28 every crossing is
   monotonic and the error is set by the first vote alone. The walk back after 4.0 to 3.8 GHz crosses
   no coarse code, so the value plays no further part.
2. A detector input of four stages that removed the edge offset at nominal wire (design note on the
   detector's edge offset). It missed the SAFF clock margin with doubled wire at ss (13.48 against
   15 ps) and raised the offset's sigma, so it was not kept.
3. The detector fit on the core's own edges: REF through the receiver with CLKBI's loads, and FB
   through a half-line at the code where the core locks, so that the model balances where the
   transistors do (design note on where the model balances). The model bench ran it at 805d5d9, a
   branch off 4801368, at every corner on 2026-12-24 (schematic fits). The row read 4.06 ps at tt, a
   new miss, 4.12 ps at ss and 3.68 ps at ff, with static errors at 4.0 GHz of -0.87, -0.97 and
   -0.47 ps. The detector fit took 1,163 to 1,382 CPU s a corner against about 270 s, which the
   sign-off's CPU budget can't take, and the detector bench stopped on the branch's deck, whose cell
   list lacks the receiver that the new REF pin uses. It was not kept.

What would meet it
------------------

A detector whose balance lies within about 0.7 ps of T/2 at ss, which needs the two pin stages to see
the same edge rate while the SAFF keeps its clock margin with doubled wire. LOCK dropping for the first
votes after a step would also meet the row's words, but it would report a loss that the loop corrects
in eleven votes without a restart, so we have not made that change.
