CLKBI loaded by the detector's REF pin
======================================

The core matches CLKI and CLKBI by giving each three input stages and no dummies. The clocking and
divider benches now load both clocks exactly so, with the detector itself on CLKBI and FB.

What was seen
-------------

With the detector in place of its std_stage stand-ins, the clocking bench's receiver skew (CLKBI's
rising edge less CLKI's, less T/2) went from 0.02 ps at tt (the bench of revision 4de245d) to 4.23 ps
at tt, 5.79 ps at ss and 3.28 ps at ff (revision dd273b9). Against the stand-ins of revision 1e5a74d,
at ss the divider's delay grew from 41.8 to 44.8 ps, and at 5.0 GHz the VOTE_EN setup to the rank's
CLKI edge fell from 23.5 to 13.9 ps and the update slack from 39.2 to 33.7 ps, although the
controller's timing file of the later revision had UPDATE 1.9 ps earlier. WINDOW now rises
19.9 ps before REF falls at 3.5T, where it was 22.5 ps. All of these are clocking bench figures on the
schematic.

Cause
-----

The detector's REF pin carries about 33 fins of gate, where a standard input stage has 5: the window's
5+5-fin clock inverter, the both-low NOR, the two swap-timing NORs and, through one closed transmission
gate, a 4+3-fin inverter. FB carries a copy of all this. So CLKBI (the detector, the divider and the
LATE sampler's clock) is loaded like about eight and a half input stages while CLKI carries three. Every
path launched on CLKBI and ended on CLKI loses the skew, and the divider's delay grows with CLKBI's
slower edge.

At lock the loop aligns FB with CLKBI, so lines A and B together take T/2 plus the skew, and line S,
a copy of A, takes half of it more than T/4. With the present detector STROBE's quarter-period error
would therefore grow by about 2.1 ps (tt) to 2.9 ps (ss).

Fix
---

None in the clocking blocks. The detector's REF and FB pins must each load like one standard input
stage, as the core's matching assumes, and the benches are to be run again once they do. The figures in
the note on the vote rank are those with the present detector. Every clocking row is met with it, with
the VOTE_EN setup at 5.0 GHz and ss as the smallest margin.
