The model's decide delay at the smallest errors
===============================================

What was seen
-------------

The model's decide delay was the latest EARLY after REF falls at 6.5T in the fit's 4.0 GHz
detector run, 118 ps at ss, while the detector bench saw EARLY settle up to 121 ps after REF at
5.0 GHz. A model whose vote is fresher than the circuit's hides a late vote at the rank.

Cause
-----

The SAFF is clocked by REF falling at 6.5T at every rate, and it resolves more slowly the smaller
the signal on its sense nodes. The 4.0 GHz fit run only decides errors 0.2 ps or more from the
balance, while the detector bench's dead-zone errors go down to 0.05 ps. At tt the fit's 5.0 GHz
frames at 0.2 ps from the balance settle in 76 to 81 ps, as the 4.0 GHz ones do (70 to 82 ps),
and the frame at 0.05 ps takes 83.4 ps. So the delay follows the error, not the period.

Fix
---

The fit's 5.0 GHz run starts with errors of 0.2 and 0.05 ps either side of the balance found at
4.0 GHz, each after a 2 ps error of the other sign, so that EARLY changes and its settling can be
timed. ``decide_delay_ps`` is the latest settling over both runs. The 5.0 GHz run finds FB's lag
through the stand-in driver afresh, because at 5.0 GHz it is 1.5 ps shorter at tt than at 4.0 GHz,
which would shift every small error by that much.

Schematic, model bench on revision 56bc13a:

==================================  =======  =======  =======
``decide_delay_ps``                 tt       ss       ff
==================================  =======  =======  =======
before (4.0 GHz run alone)          82.42    118.09   65.40
now                                 83.35    120.19   70.40
==================================  =======  =======  =======

The former figures are those of the committed parameter sets before this change. At ss and
5.0 GHz the new delay still leaves about 80 ps to the rank's sample.
