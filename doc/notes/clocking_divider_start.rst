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

The clocking testbench runs the transient with ``uic``, so every node starts at
0 V as at power-up and the divider has to find its own way into the count. The
5.0 GHz divider starts from a different state set by ``.ic`` on its dynamic
nodes. All three dividers (2.5, 4.0 and 5.0 GHz) divide by exactly 8 with full
swing at tt, ss and ff, which ``div_ok``, ``div_fast_ok`` and ``div_slow_ok``
check. A testbench that places the divider inside a larger deck must also start
with ``uic`` or give the dynamic nodes initial conditions.
