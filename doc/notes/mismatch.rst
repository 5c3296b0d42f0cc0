Mismatch bench
==============

The mismatch bench gives every transistor of the receivers, the three half-lines, the output
buffer and the detector its own threshold offset, and measures how far that moves the
quarter-phase error at 2.5 GHz. It runs at tt, ss and ff, with eight fixed seeds a corner in CI
and forty under ``make mismatch``. It is a command bench (``scripts/mismatch_bench.py``) with two
decks, ``benches/mismatch_line.sp`` for the receivers, lines and buffer, and
``benches/mismatch_detector.sp`` for the detector, because the detector needs many frames of
eight cycles while a line needs a single edge.

Method
------

BSIM-CMG takes a threshold offset as the instance parameter ``delvtrand``. The script copies
the netlist that signoff gives and appends ``delvtrand={agauss(0,delvt_sigma,1)}`` to every
transistor line, with ``delvt_sigma`` = 20 mV, one sigma whatever the device's size. ngspice
draws the value once for every expanded device, so two devices of one subcircuit get
different offsets. The nominal runs use the same copy with ``delvt_sigma`` = 0.

Each deck sets its own seed with ``.option seed``, placed ahead of the corner header, because
ngspice keeps the first seed option it reads and the header carries one of its own. Seed k runs
the line deck with seed 1000 + k and the detector deck with seed 2000 + k, so that the two
circuits draw from different streams. Every run prints the offset it drew for one receiver
transistor, and the bench fails if two runs drew the same value. A seed draws the same offsets
for as long as the deck and the netlist keep their devices in the same order, so a change to
either deck starts a new set of samples.

No kit cell is used in the varied blocks. Standard input stages (2 + 3 fins) stand in for the
sampler flops' D pins and the read samplers' clock pins (3 + 3 fins behind the kit's extracted
wiring), because the kit flop cost a fifth of a line run and half of a detector run. A kit cell
in the netlist would be varied like the rest, and the bench lists any it finds.

Line deck
---------

Lock code
   The codes are static levels on the C0..C3 and F0..F5 pins with GATE high. Without
   mismatch, the bench takes the coarse code as the controller's search would (the highest
   whose master delay at fine 0 stays within T/2 = 200 ps), then closes in on the fine code
   whose master delay is closest to 200 ps. This takes seven runs, and the code is found afresh
   at every corner in every run of the bench.

Half-lines, receivers and buffer
   CLK and CLKB come from 50 ohm sources with 20 ps edges, half a period apart, through the two
   receivers. Lines A and B form the master, and line S drives the output buffer. Every line
   output carries the core's load (next stage, retimer clock stage, sampler input, wire), and
   CLKI and CLKBI carry the same entry stages as in the core. STROBE drives the strobe wire (a pi
   of 10 fF, 100 ohm and 10 fF, spread like every passive) into eight pin stand-ins. The first
   clock edge after GATE rises is timed at the 50 % points: A is CLKI to MID, B is MID to FB, S
   is CLKI to SQ, the buffer is SQ to STROBE, and the receiver skew is (CLKB to CLKBI) minus
   (CLK to CLKI). The second edge moved the line part of the error by 0.006 to 0.017 ps at the
   three corners (nominal and seed 1001), so one edge is enough.

Time step
   The deck runs at a 2 ps maximum step. A sigma over seeds is a difference of delays, and the
   step's error is nearly the same in every line. The table compares the same eight seeds at a
   0.5 ps and a 2 ps step, each with its own lock code (``MISMATCH_LINE_STEP_PS=0.5`` against
   the default, line deck of 801ecd7, schematic). No sigma moved by more than 0.16 ps, against
   the 0.3 ps allowed.

   ========================  ===============  ===============  ===============
   sigma (ps), 0.5 / 2 ps    tt               ss               ff
   ========================  ===============  ===============  ===============
   lock code                 8/25, 8/19       5/8, 5/7         12/21, 12/6
   A                         1.089 / 1.059    2.220 / 2.176    0.912 / 0.890
   B                         1.540 / 1.496    2.019 / 2.004    1.088 / 0.929
   S                         1.657 / 1.622    1.790 / 1.793    1.291 / 1.238
   receiver skew             0.723 / 0.723    0.828 / 0.790    0.654 / 0.619
   buffer                    0.891 / 0.890    1.340 / 1.343    0.578 / 0.554
   S - (A + B)/2 + skew/2    1.443 / 1.440    1.908 / 1.921    1.438 / 1.381
   ========================  ===============  ===============  ===============

   The fifteen line runs of a corner took about 460 CPU seconds at 0.5 ps and 150 to 190 s at
   2 ps.

Detector deck
-------------

The windowed detector takes one decision a frame of eight reference cycles. It integrates the
PFD pulses of the REF edges e5 and e6, with the inputs and sense nodes swapped for e6, decides
after REF falls at 6.5 periods and holds EARLY until the next frame's decision. The loop
balances where that decision flips, so the deck finds the flip for each seed.

REF and FB come from 50 ohm sources with 20 ps edges through receivers, with the core's pin
loads. WINDOW comes from a 50 ohm source through one standard stage, high for the fourth cycle
of every frame, as the divider's decode would give it. It rises 40 to 43 ps after e3 at the
pins at the three corners, and the bench fails if it lies outside the divider's 20 to 70 ps.

The run pauses at 7.75 periods into every frame, 1.25 periods after the decision and with FB
low. The control block reads EARLY, moves FB's source for the next frame (``alter`` on its
pulse delay) and resumes, so the next frame has five cycles at its new lateness before e5. The
search starts at 0 ps. While only one answer has been seen, FB moves 1 ps, then 2 ps, then 4 ps
the way EARLY points (later while EARLY = 1). Once both answers are seen, it bisects until the
lateness with EARLY = 1 and the one with EARLY = 0 lie 0.25 ps apart or less. Frame 0 is run at
0 ps and not judged. A seed with an offset within 1 ps takes four judged frames, one within
3 ps six, and the search gives up after 14 frames in all. Seed 2004 at tt, for example:

=====  ==================  ===================  =====
frame  FB late at source   FB late at the pins  EARLY
=====  ==================  ===================  =====
1      0                   -0.817               1
2      1                   0.186                1
3      3                   2.177                1
4      7                   6.186                0
5      5                   4.186                0
6      4                   3.188                0
7      3.5                 2.688                1
8      3.75                2.938                1
=====  ==================  ===================  =====

The offset is the midpoint at the pins, 3.063 ps. The lateness is measured at the detector's
pins at e5 and e6, so the drivers' own mismatch drops out. The script replays the search from
the printed decisions and fails if the deck ran any frame at another lateness, if the search
did not close to 0.25 ps, if e5 and e6 saw lateness 0.05 ps apart, if the drivers' skew moved
by more than 0.1 ps between frames, or if EARLY sat between 10 % and 90 % of VDD.

The method was tried with the alternating detector behind the windowed detector's ports, which
ignores WINDOW and decides every cycle, read once a frame (so always the same half) at 7.9
periods at tt and 8.25 periods at ss and ff, where its EARLY settles later:

* Started at -3 ps with a first step of 0.5 ps, the search gave the same eight flips at tt to
  0.0001 ps, so a decision depends on its own frame's lateness alone.
* Frame 0 decided like frame 1 in all 24 seed runs at the three corners.
* At a 2 ps maximum step the drivers' skew wandered by up to 0.08 ps between frames and one
  flip moved by 0.23 ps, so the deck keeps 1 ps. At 1 ps the skew moved by up to 0.03 ps at
  tt and ss and 0.06 ps at ff.

Offset sign
-----------

Take CLKI rising at 0. CLKBI then rises at T/2 plus the receiver skew, and the loop settles
where the detector balances, which is with FB late on REF by the offset. So
A + B = T/2 + skew + offset, and the quarter error is

   e = S - T/4 = S - (A + B)/2 + (skew + offset)/2.

The offset is therefore FB's lateness at REF (FB minus REF at the pins) at which EARLY turns
from 1 (FB early) to 0. A detector that balances with FB late raises e.

The buffer's insertion delay is matched in the data path and excluded from e, but its spread
is not. The bench also prints the error at STROBE, e plus the buffer's deviation from its mean
over the seeds (``strobe_error_3sigma_ps``), which no row of the specification judges.

Budget
------

The architecture's budget gives a sigma of 1.0 ps to the slave, 1.2 ps each to A and B, and
1.5 ps to the detector's residual offset and the receivers together. With the slave at full
weight, A and B at half and the detector and receivers at half, e has a sigma of 1.51 ps and
3 sigma is 4.5 ps, against the specification's 6 ps. The row is met only by the forty-seed
figure at every corner, because eight seeds can pass a design that forty miss.

Figures
-------

Schematic, at 2.5 GHz and 20 mV a device. The line terms come from ``make mismatch`` (forty
seeds at each corner, line deck of 801ecd7). Its detector runs stopped on the ports, because
the windowed detector was not in the netlist, so the forty-seed table has no offset and no e.
The last column is the line part of e, which alone gives 3 sigma of 6.5 ps at tt and 8.2 ps at
ss.

==========  =====  =====  =====  =============  ======  ======================
sigma (ps)  A      B      S      receiver skew  buffer  S - (A + B)/2 + skew/2
==========  =====  =====  =====  =============  ======  ======================
tt          1.96   1.35   1.62   0.91           0.88    2.18
ss          2.40   1.95   1.93   0.99           1.30    2.75
ff          1.31   0.94   0.99   0.78           0.60    1.32
budget      1.2    1.2    1.0
==========  =====  =====  =====  =============  ======  ======================

The eight CI seeds are the first eight of these. With the alternating detector behind the
windowed detector's ports and read once a frame, as above, they give the figures below (sigma
in ps, the offset's mean in brackets). These runs were made outside signoff, by the bench
script on the corner's header and a copy of signoff's netlist with the wrapper added. The eight
seeds draw well below the forty at tt, and the detector is not the one the bench is written
for, so the table shows only that the bench runs end to end at every corner.

=======  =====  =====  =====  =====  ======  ===========  =========  ==============
8 seeds  A      B      S      skew   buffer  offset       e 3 sigma  STROBE 3 sigma
=======  =====  =====  =====  =====  ======  ===========  =========  ==============
tt       1.06   1.50   1.62   0.72   0.89    1.52 (0.44)  2.89       2.42
ss       2.18   2.00   1.79   0.79   1.34    2.87 (0.48)  4.60       4.39
ff       0.89   0.93   1.24   0.62   0.55    0.85 (0.34)  3.30       3.11
=======  =====  =====  =====  =====  ======  ===========  =========  ==============

CPU seconds of one corner with eight seeds, two ngspice runs at a time while other simulations
shared the machine:

======  ==========================  ===============================
corner  lock code and line runs     whole bench, alternating detector
======  ==========================  ===============================
tt      189                         648
ss      152                         706
ff      147                         618
======  ==========================  ===============================

The line column comes from ``signoff sim`` runs whose detector runs stopped on the ports. The
eight detector runs alone took 446 s at tt, about 9 s a frame, and a seed took five to nine
frames. The forty-seed runs of ``make mismatch`` took 605 to 619 s a corner.

Not run yet
-----------

The windowed detector was not in the netlist, so nothing above measures it. Once it is, the
following are run at the three corners on the same eight seeds, and the deck is shortened only
where they show no change in any flip beyond the 0.25 ps resolution:

* Frame 0 judged (``STARTUP`` = 0) against frame 0 skipped, which saves a frame a seed.
* Four-cycle frames (WINDOW every fourth cycle) against eight, which halves the detector's cost
  if the flip does not depend on the idle cycles.
* WINDOW 20 ps and 70 ps after e3 against 41 ps.
* The search started at -3 ps with a first step of 0.5 ps, as above.

Problems met and their fixes
----------------------------

The header's seed wins
   A ``.option seed`` after the header's include was ignored with a warning, and every seed
   drew the same offsets. The bench now puts its own seed ahead of the header, and checks the
   drawn values.

The line deck's step was 1 ps
   The deck's ``tran 0.5p ... 0 1p`` set a maximum step of 1 ps (its fourth argument), not the
   0.5 ps of its first argument. The step is now a parameter of the deck, and the comparison
   above is against a true 0.5 ps step (1,332 time points in the run where 1 ps gives 683).

Measured times keep six digits
   A ``meas ... when`` result holds about six significant digits, which is 0.05 ps at 40 ns. The
   first detector runs read FB's lateness in steps of 0.01 ps or more, so the deck now measures
   it as one trig-targ interval, which keeps its digits.

A stop condition that stays true
   After ``stop when time > t`` the run stopped again at once on ``resume``, because the
   condition still held. The deck deletes the stop before it resumes and sets a new one for
   the next frame.

Sweeping the detector one cycle at a time
   With the alternating detector and FB's lateness moving every cycle, the flip on a 2 ps ramp
   lay up to 3 ps from the one on a 0.5 ps ramp, and the two integrator halves flipped up to
   2.5 ps apart. The windowed detector gives one decision a frame from one path, and the deck
   holds each lateness for a whole frame.

Run time
   The strobe load with the kit's flops took a third of a line run and the kit flops on the
   detector's pins half of a detector run, so both have stand-ins. One detector decision costs
   a frame of eight cycles, about 9 s of CPU at tt, which is why the deck searches in place of
   sweeping: a sweep over 8 ps at 0.25 ps would take 32 frames a seed.
