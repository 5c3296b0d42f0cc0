Integrator reset before the SAFF had resolved
=============================================

What was seen
-------------

In the first alternating integrator, errors of 0.05 ps at ss with doubled wire were decided
at random. The sense nodes held about 0.6 mV of the right sign when the SAFF was clocked.

Cause
-----

A half is reset while REF is high and its select is low, and its SAFF is clocked when the
select falls, about 60 ps after REF falls. At 5.0 GHz that left the SAFF some 60 ps before
the reset started, while a 0.6 mV input took 90 ps to resolve at a common mode of 0.39 V.
The reset then pulled both inputs to VDD and the latch settled on its own offset.

Fix
---

Three changes were made together. The reset now waits two more inverter stages
after REF rises. The sense capacitors went from 5 fF to 6 fF, which keeps the common mode
above 0.42 V. The SAFF tail went from 6 to 8 fins and the latch from 3+2 to 4+3 fins. A
0.6 mV input now resolves in about 55 ps, well before the reset starts.
