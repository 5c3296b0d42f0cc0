Half-line fine code was not monotonic
=====================================

What was seen
-------------

A first fine stage hung p switches with MOS loads on ``back0``, one switched
node per bit. In exploratory runs at ss (not kept as a bench) the code 32 was
0.6 ps faster than the code 31, and the LSB alone added about 1.1 ps against a
target of 0.26 ps.

Cause
-----

Each switched node carries its own 0.15 fF of wire, which is worth about
0.85 ps on ``back0`` at ss. Every bit gets that offset on top of its binary
weight, so the five low bits together outweigh the MSB and the LSB can never
be small.

Fix
---

The load is now a capacitor from ``back0`` to a bottom plate that an n switch
grounds. When the switch is off the plate wire sits in series with the load
instead of adding to it, and the capacitor values are trimmed to absorb what
is left. In the same exploratory runs every major code transition (7 to 8,
15 to 16, 31 to 32) moved the delay up at all three corners, and the line bench
now gives an LSB of 0.19 ps at tt.
