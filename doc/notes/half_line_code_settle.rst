Code load through the retimer missed the quiet window at ss
==========================================================

What was seen
-------------

After a load at a MID edge the last tap-select node of the half-line must be
settled inside the quiet window, a quarter period (50 ps) at 5.0 GHz at the
slow corner. The line bench, loading 7/63 to 8/0 and back through the code
retimer, gave 79.1 ps at ss from the MID edge (57.1 ps at tt, 44.0 ps at ff),
and 93.4 ps at ss with doubled wire, where it also showed an extra MID edge
about 150 ps after the first load.

The bench then drove the code pins of one half-line only, while in the core
every QA pin carries lines A and S. In an exploratory run of the load alone
(not kept as a bench) with line S added to the pins, the same netlist gave
90.3 ps at ss and an extra MID edge even with nominal wire.

Cause
-----

Between the MID edge and the taps there were seven loaded stages in series:
the retimer's input stage, its enable, the latch driving a pin with the code
inputs of two half-lines, and in the half-line a code inverter and a predecode
gate driving up to 24 fins of turn gates. A timeline of the load at ss showed
where the time went, counted from the MID edge at the line output:

========================================  ===========  ===============
node                                      50% (ps)     settled (ps)
========================================  ===========  ===============
retimer enable ``en_a``                   24           (pulse)
F0 pin (one fin of load)                  32           46
F5 pin (eight fins)                       35           53
C2 and C3 pins (about 26 fins each)       41 to 43     65 to 68
last select line (``select_high2``)       64           72
========================================  ===========  ===============

Sizing did not close the gap. In the same exploratory runs wider predecoders
only loaded the pins more (80.7 ps), and a stronger latch, a clocked keeper and
wider enables brought it to 72.8 ps with both lines on the pins. Even a pin
with one fin of load settled 46 ps after MID, and a logical-effort estimate of
the whole path from the MID input stage to the turn gates gave about 60 ps at
ss for any sizing.

The extra edge came from the same lateness. In the bench the line delay at
7/63 (145 ps at ss) is longer than half a period at 4.0 GHz, so IN has already
fallen when the taps move. A tap that drops out before its neighbour takes
over then turns a node of the return chain around, and the runt reaches MID.

Fix
---

The code path from MID is now out of the critical path. Each half-line now
holds its code in its own latches, which pass the pins only while its output
is high and so open exactly when its quiet window does. The retimer moves the
pins in the other half of the clock, so the new code already waits at the
latches when the window opens, and only the latch and one or two predecode
gates lie between the output edge and the taps. The note on the quiet window
has the details. The ports of both cells are unchanged.

Results
-------

Line bench, schematic, ``signoff sim signoff/strobe.toml line`` with the code
latches of line S on the pins as in the core. ``retimer_to_switch_ps`` runs
from the MID edge that opens the window after the pins moved to the last tap
select within 10% of its final level. ``code_setup_ps`` is how long the pins
were settled before that edge, and ``code_early_moves`` counts tap selects that
crossed between the pin edge and the window.

======================== ======= ======= ======= ==============
figure                   ss      tt      ff      ss, 2x wire
======================== ======= ======= ======= ==============
``retimer_to_switch_ps`` 40.47   29.94   22.72   45.22
``code_setup_ps``        69.28   86.06   95.11   59.05
``code_early_moves``     0       0       0       0
``load_extra_edges``     0       0       0       0
======================== ======= ======= ======= ==============

The half-line has 359 transistors instead of 269. The window tap on back0 adds
about 1 ps of minimum delay (41.22 ps at ss, 50.99 ps at ss with doubled
wire), and the latch enables, which toggle every cycle, add about 11 uW a
half-line at tt and 4.0 GHz (51.5 uW against 40.3 uW in an exploratory
one-line run at code 2/12, schematic).
