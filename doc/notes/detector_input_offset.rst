Offset of the pin's input stage
===============================

What was seen
-------------

With one ``line_input`` stage on each detector pin, the offset under 20 mV of mismatch per
device rose from 0.76 ps to 1.37 ps sigma at ss and 2.5 GHz (20 seeds, 3001 to 3020), with
seeds from -2.81 to 2.44 ps. Without mismatch the bench still reads a dead zone of 0.05 ps and
a flip point of 0 at every corner.

Cause
-----

The input stage and the PFD clock buffer behind it (``detector_input``) sit ahead of the swap
gates, so each pin's rising edge carries its own stage's offset into both integrated cycles
and the swap cannot cancel it. The pin stage has to be the half-line's input stage, a 2-fin
pMOS and three single-fin nMOS, so it averages few devices. Before, the swap gates hung on the
pins directly and only the gates' own delays were left uncancelled.

Fix
---

Not fixed yet. We can move the swap ahead of the PFD clock buffers (the buffers then serve both
signs), or build the buffers from more single-fin repeats, and then run the seeded sweep
again. Together with the receivers the detector now takes 1.64 ps of the 1.5 ps that the
architecture's mismatch budget allows the two.
