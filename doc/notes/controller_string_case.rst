Closed-loop cases all ran on one delay table
============================================

Symptom
-------

Every case of the closed-loop testbench locked at the same codes (coarse 2,
fine 8 and 9) whatever corner it asked for, and vvp printed
``%cmp/u operand width mismatch`` many times at the end of the run.

Cause
-----

The table was chosen with a ``case`` statement on a ``string`` argument.
Icarus Verilog 13.0 compiles that into a width-0 compare, so the selection
was wrong for every corner.

Fix
---

The table is chosen with an ``if`` chain of string compares. After the fix,
the typical case dithers at coarse 4, fine 18 and 19, which is the code for a
62.5 ps half-line in the typical table (25 + 4 x 8.5 + 18.5 x 0.19 ps).
