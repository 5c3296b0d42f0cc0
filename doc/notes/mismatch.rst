Mismatch bench
==============

The mismatch bench gives every transistor of the receivers, the three half-lines, the output
buffer and the detector its own threshold offset, and measures how far that moves the
quarter-phase error at 2.5 GHz. It runs at tt, ss and ff, with eight fixed seeds a corner in CI
and forty under ``make mismatch``. It is a command bench (``scripts/mismatch_bench.py``) with two
decks. ``benches/mismatch_line.sp`` times the receivers, lines and buffer on one clock edge, and
``benches/mismatch_detector.sp`` finds the lateness of FB at which the detector's decision
flips.

Method
------

BSIM-CMG takes a threshold offset as the instance parameter ``delvtrand``. The script copies
the netlist that signoff gives and appends ``delvtrand={agauss(0,delvt_sigma,1)}`` to every
transistor line, with ``delvt_sigma`` = 20 mV, one sigma whatever the device's size. ngspice
draws the value once for every expanded device, so two devices of one subcircuit get
different offsets. The nominal runs use the same copy with ``delvt_sigma`` = 0.

There are two copies. The line deck's has every transistor varied. The detector deck's leaves
the ``receiver`` cells as drawn, because in that deck two receivers only drive REF and FB, and
their own mismatch is already in the line deck's terms.

Each deck sets its own seed with ``.option seed``, placed ahead of the corner header, because
ngspice keeps the first seed option it reads and the header carries one of its own. Seed k runs
the line deck with seed 1000 + k and the detector deck with seed 2000 + k, so that the two
circuits draw from different streams. Every run prints the offset it drew for one device (a
receiver transistor in the line deck, an SAFF input device in the detector deck), and the bench
fails if two runs drew the same value. A seed draws the same offsets for as long as the deck
and the netlist keep their devices in the same order, so a change to either starts a new set of
samples.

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
   output carries the core's load (next stage, retimer clock stage, sampler input, wire). CLKI
   and CLKBI carry three input stages each, as in the core: lines A and S and the sampler clock
   entry on CLKI, and the detector's REF pin and the divider and LATE sampler entries on CLKBI.
   The detector's pin is a standard input stage here, which is the load its revised input stage
   is to have. STROBE drives the strobe wire (a pi of 10 fF, 100 ohm and 10 fF, spread like
   every passive) into eight pin stand-ins. The first clock edge after GATE rises is timed at
   the 50 % points: A is CLKI to MID, B is MID to FB, S is CLKI to SQ, the buffer is SQ to
   STROBE, and the receiver skew is (CLKB to CLKBI) minus (CLK to CLKI). The second edge moved
   the line part of the error by 0.006 to 0.017 ps at the three corners (nominal and seed 1001,
   line deck of 801ecd7), so one edge is enough.

Time step
   The deck runs at a 2 ps maximum step. A sigma over seeds is a difference of delays, and the
   step's error is nearly the same in every line. The table compares the same eight seeds at a
   0.5 ps and a 2 ps step, each with its own lock code (``MISMATCH_LINE_STEP_PS=0.5`` against
   the default, line deck and half-lines of 801ecd7, before the half-lines were averaged,
   schematic). No sigma moved by more than 0.16 ps, against the 0.3 ps allowed. The comparison
   has not been rerun on the averaged half-lines.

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

Detector deck
-------------

The windowed detector takes WINDOW in cycle 3 of a frame, counted from its REF edge e0. It
integrates the PFD pulses of e5 and e6, decides when REF falls at 6.5 periods and holds EARLY
until the next decision. The loop balances where that decision flips, so the deck finds the
flip for each seed.

The deck holds no copy of the detector. It instantiates ``phase_detector`` from the netlist that
signoff builds from ``circuits/``, and the bench's cell list carries it with its four parts, so a
revised detector is what the bench varies. A revision that adds a circuit file must add it to that
list too, or the netlist will lack the subcircuit and the run fails.

REF and FB come from 50 ohm sources with 20 ps edges through unvaried receivers, and carry the
core's pin loads. WINDOW comes from a 50 ohm source through one standard stage, high in the
last cycle of every four-cycle frame, from 45 ps after REF rises at the source. At the pins that
is 35 to 41 ps after e3 at the three corners, and the bench fails if it lies outside the
divider's 20 to 70 ps. Frame k's WINDOW thus gives a decision on the edges of frame k + 1.

The run pauses 7.75 periods after frame k's e0, which is 1.25 periods after the decision and
with FB low. The control block reads EARLY, moves FB's source for the next decision (``alter``
on its pulse delay) and resumes. Every edge of frame k + 1, from the one that opens the
integrator to the one in which EARLY is read, then has the new lateness, as in the detector
bench. Frame 0 runs at the first lateness of the search and is judged.

The search starts at 0 ps, the flip without mismatch (between 0 and 0.25 ps at every corner in
this deck, 0 ps in the detector bench). While only one answer has been seen, FB moves 0.5 ps
from there the way EARLY points (later while EARLY = 1), then 1, 2 and 4 ps. Once both answers
are seen, it bisects until the lateness with EARLY = 1 and the one with EARLY = 0 lie 0.25 ps
apart. The search steps the source, and the offset is read at the pins (below). With the offsets seen here
(sigma about 0.3 to 1 ps) a seed takes three to six frames. Seed 2004 at ss, for example:

=====  ==================  ========================  =====
frame  FB late at source   FB late at the pins,      EARLY
                           e5 / e6
=====  ==================  ========================  =====
0      0                   0.008 / 0.273             1
1      0.5                 0.471 / 0.753             1
2      1                   0.945 / 1.235             1
3      2                   2.001 / 2.297             0
4      1.5                 1.498 / 1.774             1
5      1.75                1.716 / 2.003             1
=====  ==================  ========================  =====

This seed ran on the detector before its pin-load revision. At the sources its flip is 1.875 ps,
and at the pins, midway between 1.860 ps (mean of e5 and e6, early) and 2.149 ps (late), 2.004 ps.
The receivers have no mismatch here, so the pins' lateness includes what the detector's own pin
loads do to the edges. Those loads differ between e5
and e6 under mismatch, because REF and FB reach the PFD blocks through the swap, and in this
seed e6 sees FB 0.28 ps later than e5 does. The bench prints the mean of the pins' lateness
less the source's (``pin_skew_ps`` in the seed table), under 0.2 ps in these runs. The
script replays the search from the printed decisions and fails if the deck ran any frame at
another lateness or had not closed to 0.25 ps, if FB at the pins moved against its source's
order at e5 or at e6 (a failed measurement leaves -7 s), or if EARLY sat between 10 % and 90 %
of VDD. The offset is read at the pins, midway between the latest mean lateness of e5 and e6
called early and the earliest called late.

The offset was first read at the sources, with a check that the pins kept their skew to the
source within 0.1 ps over all frames. On the detector with one input stage a pin, five seeds at
tt and every seed at ff failed that check. The pins' driver carries the detector's kickback and
its decision, so the pins do not follow the source one for one. In seed 2001 at ff a 0.25 ps
move of the source after EARLY turned moved FB at the pins by only 0.037 ps. The pins are the
detector's inputs, so we read the flip there. In that seed the two readings are -0.631 ps at
the pins and -0.625 ps at the source.

Where the offset comes from
   A private copy of the deck also printed SU - SD just before the decision. That difference
   falls by 22.7 mV/ps at tt, 12.4 mV/ps at ss and 38.2 mV/ps at ff with FB's lateness, and its
   zero is the offset of everything ahead of the SAFF. Over seeds 2001 to 2008 (1 ps step) that
   zero has a sigma of 0.27, 0.37 and 0.18 ps, and the flip minus that zero, the SAFF's share,
   0.41, 0.83 and 0.22 ps at tt, ss and ff. In millivolts the SAFF's share is 8 to 10 mV at
   every corner, so ss gives the most picoseconds because its integrator gives the fewest
   millivolts per picosecond.

Shortening the deck
~~~~~~~~~~~~~~~~~~~

Three shortcuts were each checked on the same seeds (2001 to 2008, circuits of 4de245d,
schematic).

Four-cycle frames
   At ss and a 1 ps step, frames of eight cycles (WINDOW in cycle 3, the pause at 7.75 periods)
   and of four gave the same decisions in all 41 frames and the same eight offsets. SU - SD
   before each decision agreed within 0.006 mV (0.0005 ps) and the pins' lateness within
   0.0001 ps. The eight seeds took 634 CPU seconds with eight-cycle frames and 398 s with
   four.

Frame 0 judged
   With frame 0 not judged, frame 1 runs at the same lateness as frame 0. In all 24 seed runs
   (tt, ss and ff, 1 ps step) frame 0 decided like frame 1, and SU - SD before the two decisions
   agreed within 0.0063 mV, which is 0.0005 ps at ss. Frame 0 is therefore judged, which saves
   one frame in four to seven.

2 ps step
   The runs of the figures below (2 ps) against the same seeds at 1 ps, both with four-cycle
   frames: at tt the eight offsets were the same, at ss two moved by one 0.25 ps bracket (seed
   2004 from 1.625 to 1.875 ps and seed 2005 from 0.125 to -0.125 ps) and at ff one (seed 2003
   from 0.375 to 0.125 ps). The offset sigma went from 0.558 to 0.558 ps at tt, 0.940 to 1.004
   ps at ss and 0.320 to 0.297 ps at ff, so it moved by at most 0.064 ps, against 0.3 ps
   allowed, and the deck runs at 2 ps. In the 31 frames at ss that both steps ran at the same
   lateness, SU - SD before the decision moved by 0.57 mV at most (0.05 ps), and by about 2.5 %
   of its value, and the pins' lateness by 0.07 ps at most.

``MISMATCH_FRAME_CYCLES=8``, ``MISMATCH_STARTUP=1`` and ``MISMATCH_DETECTOR_STEP_PS=1`` rerun
the three comparisons. WINDOW 20 ps and 70 ps after e3 has not been compared with 45 ps.

Offset sign
-----------

Take CLKI rising at 0. CLKBI then rises at T/2 plus the receiver skew, and the loop settles
where the detector balances, which is with FB late on REF by the offset. So
A + B = T/2 + skew + offset, and the quarter error is

   e = S - T/4 = S - (A + B)/2 + (skew + offset)/2.

The offset is therefore FB's lateness on REF at which EARLY turns from 1 (FB early) to 0, taken
at the sources of two matched drivers. A detector that balances with FB late raises e.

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

Schematic, 2.5 GHz, 20 mV a device, bench and circuits of c9d554d, run on 2026-12-23 with the
detector of that revision (before its REF and FB pins get a ``line_input`` stage each). Sigma in
ps, with the offset's mean in brackets. The same seeds gave the same figures on the circuits of
4de245d, because none of the varied circuits has changed since.

Eight seeds, ``signoff sim signoff/strobe.toml mismatch --corner X``. At c9d554d only ss was run
this way; tt and ff are the first eight seeds of the forty-seed run, which are the same seeds
and give the same figures (at ss the two agree in every digit):

======  =====  =====  =====  =====  =====  ======  ===========  =========  ==============
corner  code   A      B      S      skew   buffer  offset       e 3 sigma  STROBE 3 sigma
======  =====  =====  =====  =====  =====  ======  ===========  =========  ==============
tt      8/22   0.64   1.14   0.88   0.47   0.67    0.56 (0.09)  3.14       3.74
ss      5/9    0.83   1.10   0.70   0.49   0.97    1.00 (0.09)  3.59       5.35
ff      12/10  0.74   0.72   1.14   0.38   0.47    0.30 (0.03)  3.27       3.61
budget         1.2    1.2    1.0                                4.5
======  =====  =====  =====  =====  =====  ======  ===========  =========  ==============

Forty seeds, ``make mismatch`` (the eight CI seeds are its first eight):

======  =====  =====  =====  =====  =====  ======  ===========  =========  ==============
corner  code   A      B      S      skew   buffer  offset       e 3 sigma  STROBE 3 sigma
======  =====  =====  =====  =====  =====  ======  ===========  =========  ==============
tt      8/22   0.71   0.78   0.76   0.49   0.85    0.52 (0.04)  2.91       3.30
ss      5/9    0.87   1.02   0.85   0.51   1.23    0.85 (0.04)  3.68       5.00
ff      12/10  0.74   0.67   0.74   0.40   0.58    0.32 (0.01)  2.80       3.06
budget         1.2    1.2    1.0                                4.5
======  =====  =====  =====  =====  =====  ======  ===========  =========  ==============

The row is met at every corner, and so is the budget of each term. The detector's offset and
the receiver skew together have a sigma of 0.71, 0.99 and 0.51 ps at tt, ss and ff against
their 1.5 ps. The largest term at ss is the SAFF's share of the offset (see above), and the
buffer, which only the STROBE figure carries. The mean of e (-0.48, -0.79 and -0.32 ps, with
B about 1 ps longer than A and S) is a systematic error, which the static-error row judges in
the closed loop. This row judges the spread.

CPU seconds of the whole bench for one corner at c9d554d, two ngspice runs at a time while
other simulations shared the machine:

======  ==========  ===========
corner  8 seeds     40 seeds
======  ==========  ===========
tt      not run     1,374
ss      343         1,657
ff      not run     1,478
======  ==========  ===========

At 4de245d the eight seeds took 337, 320 and 333 s at tt, ss and ff, on the same frames.

The detector took 25 to 33 frames for the eight seeds of a corner, about 5 CPU seconds a frame
at a 2 ps step (10 s at 1 ps, 16 s for an eight-cycle frame).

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

e5 and e6 at the pins differ
   The first runs on the windowed detector failed the check that e5 and e6 see the same
   lateness at the pins within 0.05 ps. Under mismatch the detector's pins load the drivers
   differently before and after the swap, by up to 0.4 ps at ss. The drivers now carry no
   mismatch, the offset is read at the sources, and each edge is checked against its source
   on its own.

Run time
   The strobe load with the kit's flops took a third of a line run and the kit flops on the
   detector's pins half of a detector run, so both have stand-ins. One detector decision costs
   a frame, which is why the deck searches in place of sweeping: a sweep over 8 ps at 0.25 ps
   would take 32 frames a seed where the search takes three to six.
