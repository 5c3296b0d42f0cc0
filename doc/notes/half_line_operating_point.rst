Half-line operating point does not converge
===========================================

What was seen
-------------

``op`` failed on the half-line with its load (dynamic gmin, true gmin and
source stepping all failed), and the transient fallback stopped with "timestep
too small". The half-line alone converged only through the transient fallback.

Cause
-----

The chain is a long run of stacked gates with many nodes held only by off
devices (turn-gate stacks of unselected elements, fine-stage plates). The kit
models give ngspice no usable path through gmin stepping there.

Fix
---

The line bench starts every transient from zero with ``uic``. GATE is held low
for the first 400 ps so the line empties and the retimer latches pass the
static code before the first clock edge, and every delay is taken on the
second clock edge after that. Adding ``rshunt`` did not help.
