Ripple testbench slave delay off target
=======================================

The ripple testbench freezes the slave half-line at the code that gives about
62.5 ps at ss (a quarter period at 4.0 GHz) and puts 14 mV peak-to-peak of
50 MHz ripple on the supply of the half-line and the output buffer. The jitter
scales with the delay, so the code has to be right for the figure to mean
anything.

What was seen
-------------

The first ss run (schematic, coarse 0 and fine 10) printed a slave delay of
75 ps and a jitter of 2.98 ps, although a short code search had found 63 ps
for that code.

Cause
-----

The search had loaded SQ with the output buffer alone. The flop D pin and the
retimer clock stage that SQ also drives add about 7 ps at ss (5.4 ps for the D
pin, 2.6 ps for the stage, at coarse 0 and fine 0). The testbench also clocked
the SQ dummy flop straight from CLKI, and that clock pin slowed the CLKI edge
into the half-line by a few more picoseconds. In the design the dummy flop
sits behind the samplers' own entry stage and buffer.

Fix
---

The testbench now uses a vote_samplers instance on CLKI and SQ, so CLKI and SQ
both carry their real loads, and the code search is done with those loads.
After a later revision of the half-line the search gave coarse 2 and fine 12,
and the ss run prints a slave delay of 63.2 ps.
The testbench prints ``slave_delay_ps`` beside the jitter. When the half-line
is changed, that figure shows whether the frozen code (coarse 2, fine 12)
still gives about 62.5 ps.
