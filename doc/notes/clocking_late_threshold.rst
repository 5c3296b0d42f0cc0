LATE sampling point too late
============================

LATE is FB sampled a little after CLKI rises, so it reads 1 when the master
delay lies between T/2 plus that offset and T plus that offset. The offset
must stay well inside the PFD's sign reach, because the PFD alone decides
trials closer to lock.

What was seen
-------------

The first cut buffered the sampler clock to all four flops and took the LATE
clock from that buffer through two more inverters. The clocking testbench at
tt (schematic, 4.0 GHz) put the LATE clock pin 36 ps after CLKI, and LATE only
stepped to 1 once the falling edge of FB came 48 ps after CLKI.

Cause
-----

The buffer that drives three flop clock pins is slow, and the flop adds about
12 ps of its own between its clock pin and the point where it samples D. The
two extra inverters then put the sampling point near the PFD's reach instead
of about 20 ps from lock.

Fix
---

The LATE flop now has its own 2+2 fin inverter straight after the entry stage.
The sampling point is measured in the clocking testbench by sliding FB by 2 ps
a cycle past CLKI and noting where LATE steps (``late_threshold_ps``, within
1 ps).

.. list-table::
   :header-rows: 1

   * - Corner
     - LATE clock pin after CLKI (ps)
     - LATE sampling point after CLKI (ps)
   * - tt
     - 14.2
     - 24.4
   * - ss
     - 19.9
     - 36.0
   * - ff
     - 10.5
     - 18.7

The entry stage, one inverter and the flop set the shortest offset we can
reach, so LATE covers trials from 19 to 36 ps above lock, depending on the
corner, rather than 20 ps at every corner. The PFD must give the right sign up
to 36 ps at ss, which is inside the specification's 55 ps sign reach.
