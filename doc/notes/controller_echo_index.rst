Smoke deck printed empty rows
=============================

Symptom
-------

The first cut of the d_cosim smoke deck printed ``smoke`` lines with no
numbers, or with the whole vector on one line, and ngspice reported
``no such variable`` errors while still exiting with code 0.

Cause
-----

In ngspice 45, ``echo $&vector[index]`` does not take a vector element when
the index is itself a vector. The substitution then fails or returns the whole
vector.

Fix
---

The loop copies each element into a scalar first (``let now = time[index]``)
and echoes the scalar. The pytest check also fails on any ``Error`` line and on
a missing ``smoke_done`` marker, because ngspice returned 0 in this case.
