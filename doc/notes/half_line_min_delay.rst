Half-line minimum delay over its budget at ss
=============================================

What was seen
-------------

The minimum delay must stay at or below 45 ps (the specification's row) and was
budgeted at 35 ps at ss. The line bench gives 39.6 ps at ss, and 49.6 ps at ss
with the wire doubled, so the doubled-wire stretch row is missed.

Cause
-----

The code-0 path is four loaded stages: the standard input stage, the element-0
turn gate, the element-0 return gate carrying the fine stage, and the gated
output stage driving the real load. Every local net carries 0.15 fF, which is
as much as four or five fins of gate.

Attempts
--------

1. One-fin regular-threshold devices: 42.5 ps at tt, about 60 ps at ss.
2. Low-threshold chain and return gates sized for the step: 34.7 ps at ss with
   no fine stage, 41.9 ps with it (the fine stage costs about 6 ps when empty).
3. Output NOR with a 12-fin static GATE device and a 5-fin signal device, and
   bottom-plate switched fine loads: 39.6 ps at ss.

A stronger element-0 return gate gave nothing, because its own input load
grows as fast. The standard input stage was left at regular threshold since
every block shares it. The spec row is met and the budget is not.

The code latches take their window from back0, and that tap adds about 1 ps.
The line bench now gives 41.2 ps at ss and 51.0 ps at ss with doubled wire
(schematic, see the note on the quiet window).
