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

No circuit change has been made. The forty-seed mismatch run at 7c5513b (schematic, flip read at
the pins) puts the offset at 0.85 ps (tt), 1.32 ps (ss) and 0.61 ps (ff) sigma, and the receivers'
skew at 0.49, 0.51 and 0.40 ps. Together they take 0.98, 1.41 and 0.73 ps of the 1.5 ps that the
architecture's mismatch budget allows the two, and the quarter error meets 6 ps at every corner.
The 0.9 ps we first assumed for the receivers came from the old line's run. If a later change needs
the margin, the swap can move ahead of the PFD clock buffers so that the buffers serve both signs,
or the buffers can be built from more single-fin repeats. Both touch the precharge edge, which has
0.37 ps to spare at ss with doubled wire.

A four-stage input that was tried against FB's slow edge (note "Balance moved by FB's slow edge")
raised the offset sigma at tt from 0.32 to 0.84 ps over the eight CI seeds of the mismatch
bench, because the single slvt fin of its second stage is on the rising clock edge ahead of the
swap. Any later input design has to be judged on this offset as well as on its edge balance.
