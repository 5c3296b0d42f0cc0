Held-code runs on a skewed CLKBI
================================

What was seen
-------------

The ss loop bench (fallback, revision 4706101, schematic) moved its held pair up the full six
steps, from 80/81 to 86/87, and every code called for more delay, even with the master 2.72 ps
over T/2 at code 86. The pair ran out of moves and ``lock_corners`` was missed.

Cause
-----

We first read it as a detector that never saw WINDOW, because the held runs start the divider in
the state entered at e5. The waveforms say otherwise. In the run of code 86 EARLY_RAW rises at
2.373 ns, 96 ps after REF falls at 6.5T, so the window opened and the decision was made. The
decision was right for the clocks the detector saw: CLKBI rose 130.8 ps after CLKI, not 125 ps,
and FB crossed 3.1 ps ahead of CLKBI. The run had been made on the windowed detector before its
pin-load revision, whose REF pin carried about 35 fins and delayed CLKBI by 5.8 ps at ss (design
note on CLKBI's load). The detector balances FB against CLKBI, so the held pair climbed until FB
met the late CLKBI, beyond the six moves.

Fix
---

The detector's REF and FB pins are now one half-line input stage each. On that revision (01c4a62
with Gear in the held runs, schematic) the ss held runs show CLKBI 125.0 ps after CLKI, FB moves
from 2.0 ps ahead of CLKBI at code 91 to 0.2 ps behind it at code 95, and the pair brackets at
94/95 with ``lock_corners`` met. The held runs start at e5 as before.
