One SAFF copying the other's decision
=====================================

What was seen
-------------

With the two sense amplifiers merged into EARLY through NAND gates straight on their
outputs, the amplifier of one integrator half decided inputs of 0.5 to 1.2 mV the same way as
the other half's decision of the cycle before, even though its sense nodes had the right sign.
The other half decided the same inputs correctly.

Cause
-----

The halves hand over at the same moment: one amplifier starts to evaluate as the other starts
to precharge. For the first 10 to 20 ps the precharging amplifier still holds a decision, so one
of the two NAND gates on the evaluating amplifier has its other input low. The gate capacitance
that the evaluating amplifier sees then differs between its two outputs, by an amount set by
the old decision, and that is enough to tip a millivolt input. It is the same hysteresis that
a NAND latch straight on a single SAFF gave earlier.

Fix
---

Each amplifier output now drives one inverter, whose input load does not depend on anything
else, and the four inverter outputs flip a weak cross-coupled pair through 2-fin nMOS devices.
At ss with doubled wire, errors of 0.05 ps either side of a 2 ps error of the other sign are
now decided right.
