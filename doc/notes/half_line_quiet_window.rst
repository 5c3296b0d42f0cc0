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

Tracking near LATE's threshold
------------------------------

The schedule above is the one at lock. In TRACK the controller keeps moving
codes until LATE reads 1, and the quiet window shrinks as the master grows past
T/2. At 5.0 GHz and ss LATE's threshold is 32.1 ps (clocking testbench), so a
master 32 ps longer than T/2 leaves each half-line about 34 ps of quiet time,
while a load's taps take up to 40.5 ps to settle. FB also falls only about
34 ps before MID rises there, so QA, which needs about 41 ps from the FB fall
at ss, is still moving when lines A and S open their latches.

The line testbench runs this band as a case of its own. The case adds lines B
and S to the deck, so the retimer is clocked by MID and FB as in the core, and
gives every output its full load. It then makes three runs at 5.0 GHz:

* A held run at the code that the line table puts at the target (the
  corner's LATE threshold above T/2) measures the master. The table comes from
  a 2 ps step and a clock without line S, and at ss it read 2.4 ps short per
  half-line, so the later runs correct it by the difference.
* The fine run moves the fine code one LSB up across a boundary of eight codes
  and back through UPDATE, as TRACK does, so at least four fine switches move.
* The coarse run crosses a coarse boundary from fine 63 to the re-entry value
  (18 in the runs below, the reset value of REENTRY then, and 28 since) and back, which moves tap selects as well. Coarse crossings lie one
  coarse step (about 25 ps of master at ss) apart, so the run takes the highest
  one that is not more than 1 ps above the target.

The deck cannot read the clocking testbench, so it takes LATE's threshold from
that bench's figures (32.1 ps ss, 20.5 ps tt, 14.8 ps ff) and picks the corner
by the supply. Since the case costs 110 to 240 CPU s a corner, the deck runs it
at ss alone, where the window is shortest, and rows ``line_band_extra_edges`` and
``line_band_runts`` hold it there at 0. Over ten clock periods every edge of MID, FB and SQ is counted
at 20%, 50% and 80% of the supply. ``band_extra_edges`` counts extra or missing
crossings at 50%, and ``band_runts`` counts crossings at 20% or 80% that have no
partner at the other level. ``band_switch_ps`` is the time from the output edge
that opens a line's latches to the last fine switch gate or tap select that
crosses half supply, worst of lines A, B and S, and ``band_window_ps`` is the
shorter quiet window of lines A and B.

All figures are from the schematic (``signoff sim signoff/strobe.toml line``,
run at 4e5f542 for ss and at dc2104e for tt and ff, with the same deck).

=============================  ==========  ==========  ==========
figure                         ss          tt          ff
=============================  ==========  ==========  ==========
fine run codes                 1:39, 1:40  3:23, 3:24  5:15, 5:16
coarse run codes               0:63, 1:18  2:63, 3:18  4:63, 5:18
``band_fine_over_half_ps``     32.93       21.49       13.85
``band_coarse_over_half_ps``   23.36       20.38       14.83
``band_window_ps``             33.52       39.10       42.55
``band_switch_ps``             41.55       23.19       21.01
``band_extra_edges``           0           0           0
``band_runts``                 0           0           0
=============================  ==========  ==========  ==========

So at ss the switches settle about 8 ps after the window has closed, and still
no output shows a runt or an extra edge. In the fine run this is expected,
because the fine loads sit on the line's output stage. A late fine switch only
changes the load that the next edge meets there, half a line later, and in the
run the first falling edge after each load already had the new code's delay.

The coarse run is the tight one. With coarse 0 and 1 the turning tap is at the
front of the line. In a run of the same case at ss with the waveforms saved
(same codes and figures), line A's ``select_low1_n`` and ``select_low0`` switched 32 and 41.5 ps after MID
rose, while CLKI fell 38 ps after MID. The falling edge met the new taps and
came out with the new code's delay (61.9 ps), but on the way back down the
falling edge of the load cycle came out 0.4 ps slower than either code
(63.3 ps against 61.9 and 62.9 ps). That is no runt, but it shows the tap
selects changing while the edge passes the first elements, with a few ps to
spare. At 5.0 GHz and ss no coarse crossing in the band lies closer to LATE's
threshold than the one run here, but the margin is thin, and with doubled wire
(not run) the selects are slower.

The replica of the latch and predecode path, sampled like LATE, which would
close the band, has not been built.

The case is not cheap, because its runs simulate three half-lines and the
retimer. On this shared machine the line testbench took 398 CPU s at ss, 402 s
at tt and 457 s at ff with it, against 286, 190 and 221 s for the deck at
973d45c without it, run the same hour.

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
