Unknown-output check flagged known outputs
==========================================

Symptom
-------

The reset case of the controller testbench reported an unknown output at every
DIVCLK edge, although the printed code, UPDATE, GATE, LOCK and state were all 0
or 1.

Cause
-----

Icarus Verilog 13.0 returns 1 from ``$isunknown`` when its argument is a
concatenation, even when every bit is known. The same call on a single packed
variable gives the right answer.

Fix
---

The testbenches gather the outputs on one 16-bit wire and test
``(^outputs) === 1'bx``, which is X when any bit is X or Z. A planted X on one
output is caught by this form.
