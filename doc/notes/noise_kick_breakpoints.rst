Kick stepped over by the time step
==================================

What was seen
-------------

The first run of the noise bench with packed kick cycles (tt, schematic) gave 0.1944 ps, 1.3 % above
the run with fixed kick sets. Most of the rise came from one node, ``x_slave.x_e0.back_s``, whose
sensitivity curve had turned ragged from cycle 20 on. Run alone, the same pair of kicks in the same
cycle gave the earlier answer at every cycle number from 3 to 72.

Cause
-----

The kicked run's time points showed that the run had stepped over 26 corners of that node's PWL source,
all of them from the middle of its kick in cycle 20 on. The charges it delivered then ranged from
nothing to 2.4 times the intended 0.02 fC. ngspice sets a PWL source's next corner as a breakpoint only
when the run stands on the corner before it. In cycle 20 a plain 1.25 ps step reached the kick's first
corner, and the source never set its next one, so every later corner of that source was a time point
only by chance. The corners had been written to the femtosecond (``%.6e``), and the steps that follow
the clock's own corners fall on that grid too, which is probably what made such a landing likely. The
runs with fixed sets had hit every corner at tt, ss and ff, so their figures stand.

Fix
---

The bench writes the corner times with every digit, so that they do not fall on the grid of the steps.
After the kicked run it checks that every corner of every kick is a time point of the run, and it
fails if one is not, because a kick that was stepped over delivers an unknown charge and the figure
would otherwise come out silently wrong. The runs after the fix hit all 972 corners at tt, ss and ff.

Note that this can happen to any deck that puts many narrow PWL pulses in one source. The time points
written by ``wrdata`` are the quickest check.
