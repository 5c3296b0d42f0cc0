Divider has no DC operating point
=================================

The divide-by-8 is three TSPC toggle stages in a ripple counter. Each stage
holds its state on dynamic nodes, and every one of the eight counter states is
on the count cycle, so the divider needs no reset.

What was seen
-------------

The first divider run at ff (schematic, 5.0 and 2.5 GHz) stopped before the
transient with "Transient op failed, timestep too small" after gmin and source
stepping had failed.

Cause
-----

With the clock held at a DC level, one dynamic node in each stage has no DC
path (``fb`` while the stage clock is low, ``x`` while it is high and ``fb`` is
low), and ngspice can't solve the operating point with floating nodes.

Fix
---

The testbenches run the transient with ``uic``. In the divider testbench the
2.5 GHz divider starts from 0 V on every node as at power-up and has to find its
own way into the count, and eight 5.0 GHz dividers start from the eight states,
set by ``.ic`` on each stage's dynamic nodes as a stage at that clock level
holds them. The clocking testbench starts its divider in state (0,0,0) the same
way, so that its frames begin at the first CLKBI edge. Every divider divides by
exactly 8 with full swing at tt, ss and ff, which ``div_ok`` (clocking),
``div_fast_ok`` and ``div_slow_ok`` (divider) check. A testbench that places the
divider inside a larger deck must also start with ``uic`` or give the dynamic
nodes initial conditions, and the receiver and the divider's clock entry must
start at their levels for the clock's first level, or the first stage is
clocked at time 0.
