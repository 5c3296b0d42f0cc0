LATE vote stuck at 1 by the half-line duty cycle
================================================

LATE tells the controller that the master line is longer than half a period.
At lock FB rises together with CLKBI, so LATE samples FB a little after CLKBI
rises and reads 1 when FB is still low. The sample then passes the vote rank on
CLKI with HARM and EARLY (see the note on the vote rank).

What was seen
-------------

The first sampler took FB's falling edge against CLKI, with the LATE flop
clocked about 24 ps after CLKI. In the closed loop on transistors at tt, LATE
voted late at every DIVCLK edge, and the loop kept shortening the line without
ever settling.

Cause
-----

A half-line does not delay both edges equally. At tt a rising edge takes
28.5 ps and a falling edge 41 ps, so each half-line stretches the high phase
by about 11 ps and FB arrives with its high phase about 22 ps longer than T/2.
At lock FB therefore falls about 26 ps after CLKI, just after the LATE flop had
sampled it, and the flop saw FB high on every cycle. Only FB's rising edge is a
clean copy of the master delay.

Fix
---

LATE now samples FB's rising edge on a clock taken from CLKBI through its own
std_stage and one inverter, the same edge pair that the PFD compares. The
inverted sample is retimed by a fourth flop on the CLKI-side clock. CLKI and
CLKBI each drive five input stages in the core, and the clocking testbench
loads them the same way.

The testbench gave FB a high phase 22 ps longer than T/2 and a period 2 ps
longer than the clock, so its rising edge slid from about 11 ps ahead of
CLKBI to 107 ps behind it over 60 cycles (now 3 ps a cycle, from 5 ps ahead to
100 ps behind). ``late_threshold_ps`` is the lag of
FB's rising edge after CLKBI (50% points) at which LATE steps to 1. LATE must
read 0 for every lag up to 10 ps and 1 from the threshold up to T/2 - 30 ps,
with exactly one step (``late_ok``). The threshold must also stay at or above
12 ps at ff and at or below 45 ps at ss, which keeps it clear of the residual
phase error near lock and inside the PFD's 55 ps sign reach.

Results
-------

Schematic runs of the clocking testbench at 4.0 GHz:

.. list-table::
   :header-rows: 1

   * - LATE clock
     - Corner
     - ``late_delay_ps``
     - ``late_threshold_ps``
     - ``late_ok``
   * - one inverter
     - tt
     - 12.0
     - 8.5
     - 0
   * - one inverter
     - ss
     - 17.7
     - 12.1
     - 1
   * - one inverter
     - ff
     - 8.6
     - 4.7
     - 0
   * - three inverters
     - tt
     - 24.6
     - 20.5
     - 1
   * - three inverters
     - ss
     - 36.2
     - 32.1
     - 1
   * - three inverters
     - ff
     - 17.2
     - 14.8
     - 1

With one inverter the threshold is well short of the 24 ps that the falling
edge gave. The kit flop captures a rising D about 3.5 ps before its clock pin
rises at tt, whereas a falling D was captured about 10 ps after the pin, so the
old sampling offset doesn't carry over to the new edge. At 8.5 ps (tt) and
4.7 ps (ff) LATE can fire from a small phase error at lock.

The three-inverter rows put two 1+1 fin inverters ahead of the 2+2 fin
inverter that drives the LATE flop clock pin. That meets the 12 ps and 45 ps
bounds at every corner, and HARM, EARLY and the divider figures are unchanged.
