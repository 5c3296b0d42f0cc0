Half-line code latches and the quiet window
===========================================

A half-line is quiet from the moment its output edge has left it until its
input falls, a quarter period at lock. Every code change must land in that
window. Each half-line now enforces this itself: its ten code pins go
through latches that are transparent only while back0 is low, which is while
OUT is high, or while GATE is low. The retimer moves the pins while OUT is low,
so the new code waits at the latches and passes as soon as the window opens.

Design
------

``window = nand(back0, GATE)`` is one stage ahead of OUT, and two inverters
make the latch enables ``open_n`` and ``open``. The pull-up on back0 (3 fins)
sets how fast the latches open, and the closing edge needs only one fin.

The predecode is fed only from latch outputs that switch on the first latch
stage. C0 and C2 have dual-rail latches (a clocked inverter from the pin and
one from its inverse, with cross-coupled sram keepers). C1 and C3 have
single-rail latches, whose inverted rail is the clocked node. A predecode
function that needs the true rail of C1 or C3 is built as the gate of the
inverted rails followed by an inverter, for example
``select_low0 = not nand(coarse1_n, coarse0_n)``, and each high select is the
inverse of its partner from the other sense. The fine switches are driven from
their own latches.

The retimer loads QA when FB falls and QB while FB is low (see the note on the
code retimer). At lock lines A and S close their latches as MID falls, a
quarter period before QA moves, and line B closes as FB falls while QB only
follows QA some stages later. With GATE low everything is transparent, so a
code applied while the lines are drained reaches the taps directly.

The schedule at 5.0 GHz, for line A:

===============================  =========================================
event                            time from CLKI rising
===============================  =========================================
MID rises, latches open          T/4
taps settled (40.5 ps at ss)     T/4 + 40.5 ps, before CLKI falls at T/2
MID falls, latches close         3T/4
FB falls, QA moves               T, settled before MID rises at 5T/4
===============================  =========================================

Note that a code now takes effect only in a quiet window. A bench that ties
GATE high and changes the code pins while OUT is low sees the change at the
next output edge, and a deck that starts from its operating point with GATE
high runs its first edge on whatever code the latches settled in.

Latch slowed by its keeper
--------------------------

The first latches used a one-fin regular-threshold keeper, as the retimer's
did. In exploratory runs of the load alone at ss the fine switch gates settled
up to 75 ps after MID, because a stack of two-fin clocked devices is barely
stronger than a rvt fin, and the keeper fought it until the output inverter had
turned. An sram fin carries about 57% of a low-threshold fin's current at ss
(16.9 uA against 29.5 uA for the n devices, 125 C), and with sram keepers the
same switch gates settled 51 ps after MID.

Pins moved through a closing latch at ff
----------------------------------------

A first version opened the enables from OUT through a NOR, and the retimer
moved QA as soon as MID fell. At ff an exploratory run of the load showed one
extra MID edge.
``open`` was still high 40 ps after MID fell, because the NOR's two-fin series
pull-up drove 60 fins of enable, and the pins moved 20 ps after MID, so the
line took half of the new code in the wrong half of the clock. Speeding up the
close alone left under 5 ps between the latch closing and the first pin edge
at ff.

The A load moved to the FB fall, a quarter period after MID falls, which
makes the margin a quarter period at lock, and took the window from back0. The
line bench holds FB low, so there QA still moves right after MID falls through
the longer ``armed`` path. ``code_early_moves`` counts tap selects that cross
between the pin edge and the window and reads 0 at every corner.

Fine full scale moved with the window tap
-----------------------------------------

Any load on the output stage changes the fine full scale. A tap on OUT (11
fins) raised it by 4% at ss and pushed the ratio to 1.518, over its 1.5 limit,
and cost 2 ps of minimum delay. The tap on back0 lowered it by 1 to 3% and
took ff to 1.286, under its 1.3 limit. The metal part of every fine load was
raised by 3.2%, which keeps the weights binary, and the line bench now gives 1.485
(ss), 1.427 (tt) and 1.318 (ff), schematic. The margin to either limit is now
0.015 to 0.018.
