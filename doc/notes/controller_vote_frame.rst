Votes a frame old
=================

What was seen
-------------

The model used to load lines A and S at the second MID edge after UPDATE toggled, and its detector
decided at every REF edge. The circuit loads them at the third MID edge, integrates REF edges e5 and e6
of the divider's frame and decides after REF falls at 6.5 T, and the vote rank samples at 7.5 T. So the
model's votes were one to two reference periods fresher than the circuit's, and it could not show a vote
that comes too late.

With the model on the frame, the logic bench was run once with the decision moved to 250 ps after REF
falls at tt, which is past the rank's sample at 5.0 GHz (T plus 12 ps). Every vote at 5.0 GHz was then
about the code before last, and the loop hunted over four codes (2:23 to 2:26). LOCK still rose, because
a hunt over four codes reverses often enough within 16 votes. At 4.0 GHz the same decision came 12 ps
before the sample and every vote was fresh.

Cause
-----

The controller reads a vote and registers the next code on the same DIVCLK edge, so a bang-bang loop
with a fresh vote dithers between two codes. A vote that still describes the code before last lets the
loop take one more step before it turns. The lock detector counts reversals only and cannot tell the two
apart.

Fix
---

The model now follows the frame. The divider keeps its frame edge and decodes WINDOW (state entered at
e3) and VOTE_EN (state entered at e7) after ``decode_delay_ps``. The detector finds e5 and e6 from
WINDOW, integrates the phase error of the FB edge nearest each of them, and changes EARLY ``decide_delay_ps``
after REF falls at 6.5 T. The rank samples ``rank_delay_ps`` after the CLKI edge that VOTE_EN enables,
and the controller runs ``controller_delay_ps`` after DIVCLK. Each FB edge carries the code of the lines
it passed, and each decision the code of its two edges, so the logic bench checks at every vote the
controller reads that the vote was decided on the code the controller holds. The case ``vote_fresh``
also requires a dither over two codes in lock at 2.5, 4.0 and 5.0 GHz at every corner. A third code is
accepted only where the middle code's error lies inside the dead zone, because the SAFF then keeps its
last decision.

A test runs the logic bench with the late decision above and expects ``vote_fresh`` to fail at 5.0 GHz
and pass at 4.0 GHz.

In the model a search trial's vote is on its own code, and so is the vote that the controller drops
after the lines refill. This held for 80 of 80 trials over eight divider start states at 2.5, 4.0 and
5.0 GHz at every corner (model, with the frame delays still hand-set in the parameter sets). The
controller still drops that vote, as a margin for the first edges after GATE rises, which the model
does not time exactly.
