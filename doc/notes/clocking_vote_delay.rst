Votes late after the rank clock
===============================

What was seen
-------------

With each rank flop's QN driving the controller through a single-fin inverter, the votes changed 102
to 108 ps after the rank clock at 5.0 GHz and ss, later than the half period in which the clocking
bench looks for them, and the setup distance at 5.0 GHz read 96.2 ps at tt against the row's 100 ps.

Cause
-----

The kit flop takes about 85 ps from its clock to QN at ss, and the inverter added about 20 ps into
1 fF of controller input and wire. The bench also took the fast library's least clock latency
(40.88 ps) at every corner, while the setup distance is T/2 plus the divider delay plus that latency
less the vote's delay from CLKI.

Fix
---

Each vote now leaves straight from its rank flop's QN, and the inverters went ahead of the LATE and
EARLY D pins, where they have most of a period. The rank clock's NOR has a 4-fin pull-up stack. At
5.0 GHz and ss the votes change 84 to 86 ps after the rank clock. The flow's report now also times the
routed controller at the typical library corner, and the bench takes the latency of the library corner
that matches its supply. The setup distance at 5.0 GHz is 107.0 ps (tt), 110.3 ps (ss) and
106.2 ps (ff) (clocking bench, schematic, revision 1e5a74d).
