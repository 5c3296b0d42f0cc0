A 1 ps error decided late
=========================

The clocking bench's timing runs give FB a small error of each sign at the detector, from a driver like
a half-line's output stage, and time the decision.

What was seen
-------------

In a trial of the clocking bench at tt (schematic, the bench of revision dd273b9 with FB's source
1 ps away from CLKB's in place of 2 ps), the frame with FB ahead was decided late at 2.5 GHz, so EARLY
never rose and every figure of that rate read a miss. At the detector's pins
FB led by 0.27 ps at the 50 % crossings. The sense nodes differed by -0.2 mV at the decision, against
-34 mV in the frame with FB 1.7 ps late. At 5.0 GHz the same frame read +0.1 mV and was decided right.

Cause
-----

The decision is linear in the error at about 17 mV/ps here, so its zero lies at about 0.28 ps of FB
lead, measured between the 50 % crossings at the pins. FB and CLKBI come from different drivers with
different loads, so their edges differ in shape, and the detector's input stages compare them at their
own thresholds, not at 50 %. The detector bench drives both pins alike and reads its zero within
0.05 ps.

Fix
---

The sources keep 2 ps, which puts FB 2.5 to 3.1 ps late and 0.9 to 1.5 ps early at the pins over the
corners, and the bench prints both errors. EARLY's settling is timed on the late side, where it falls
and is slower. Nearer the dead zone the detector settles later (121.3 ps at 0.05 ps against 105.7 ps
at 2 ps, FB late, ss, 5.0 GHz, detector bench), so the decision slack at the smallest errors is about
16 ps less than the clocking bench prints.

In the core the same kind of offset appears between FB from line B's output stage and CLKBI from the
receiver, and the loop locks at it.

Since each detector pin has its own ``line_input`` stage the zero lies further out, and the bench takes
its errors about it (design note on the frame with FB ahead decided late at ss).
