Step count off by one in the locked cases
=========================================

Symptom
-------

In the closed-loop testbench the cases that lock first and then step CLKB
counted one update fewer than the walk of the delay table predicted, at all
three tables. The cases that start from TRACK agreed.

Cause
-----

The first version drove CLK, REF and DIVCLK from one process that waited
``T/2 - ref_offset`` after the REF edge. Before the step REF sits 4 ps past
``T/2``, so that wait was negative. Icarus Verilog 13.0 does not reject a
negative delay. In a small test it moved simulation time back by the same
amount, so the CLK edges after each REF edge landed in the wrong place.

Fix
---

REF now comes from its own process, started on every CLK rising edge and
delayed by the current offset. The offset is always under one period, so no
wait can go negative. With this change every case agrees with the predicted
count.
