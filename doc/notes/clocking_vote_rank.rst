Vote rank and the frame
=======================

The controller reads EARLY, HARM and LATE on DIVCLK. Those votes used to be resampled on every CLKI
edge, so they could change a few picoseconds from the DIVCLK edge that captured them, and one vote fans
out into more than 20 of the controller's flops. The votes now pass a rank of three flops on CLKI that
is clocked once every eight reference cycles, so each vote changes once a DIVCLK period at a known phase.
The divider decodes the enable for the rank and the window for the detector from its own state.

The frame
---------

The CLKBI rising edges of one DIVCLK period are e0 to e7, where e0 is the edge on which DIVCLK rises.
Times are in reference periods T after e0, and CLKI rises at (k + 1/2)T. The divider counts down
through the states (q1,q2,q3) below, and the two decoded states are entered through the first toggle
alone, so their decodes cannot glitch.

=====  ===========  =================================================
edge   state after  what happens
=====  ===========  =================================================
e0     (1,1,1)      DIVCLK rises, the controller captures the votes and toggles UPDATE
e1     (0,1,1)
e2     (1,0,1)
e3     (0,0,1)      WINDOW rises (the detector retimes it on REF falling at 3.5T)
e4     (1,1,0)      WINDOW falls, DIVCLK falls
e5     (0,1,0)      first FB edge through A and B on the new code, if UPDATE beat MID at 1.75T
e6     (1,0,0)      the detector integrates e5 and e6 and decides after REF falls at 6.5T
e7     (0,0,0)      VOTE_EN rises, the rank samples on CLKI at 7.5T, VOTE_EN falls at e8
=====  ===========  =================================================

DIVCLK is not taken from q3. A TSPC flop on the first stage's clock takes the level that q3 will have
after the next edge, so DIVCLK follows CLKBI by one flop (44.8 ps at ss) and not by the whole ripple.
The flop's D is a set-reset latch, set by VOTE_EN in (0,0,0) and reset by WINDOW in (0,0,1), so it
is high from e7 to e3 and low from e3 to e7 (design note on DIVCLK's glitch at e4).

The rank
--------

``vote_samplers`` keeps its three samplers on MID (HARM), FB (LATE) and SQ (the dummy), clocked on
every cycle, so the three half-line outputs still see one flop D pin each. The rank has three more
flops, whose clock is CLKI gated by VOTE_EN in one NOR (``rank_clock``). VOTE_EN moves a divider delay
after CLKBI rises, which is while CLKI is low, so the gate passes exactly the CLKI high phase that
starts at 7.5T. EARLY_IN goes to the rank directly, HARM and LATE through their samplers, and each vote
leaves straight from a rank flop's QN.

========== ================================================================================
port       meaning
========== ================================================================================
CK, CKB    CLKI and CLKBI, each through one standard input stage
MID, FB    HARM and LATE sampler inputs
SQ         dummy sampler, for the load
EARLY_IN   the detector's decision, sampled by the rank at 7.5T
VOTE_EN    the divider's decode of state (0,0,0)
HARM       MID at the CLKI edge at 6.5T, from 7.5T plus a clock-to-Q
LATE       FB still low at CLKBI plus the LATE threshold at e7, from 7.5T plus a clock-to-Q
EARLY      EARLY_IN at 7.5T, from 7.5T plus a clock-to-Q
========== ================================================================================

Timing
------

The clocking bench takes the DIVCLK edge at the core's pin and adds the controller's clock latency from
the routed flow, which ``flow/report.tcl`` writes into ``flow/controller_timing.sp``. The controller
shares the core's supply, so the bench takes the library's slow corner at 0.665 V, the fast one at
0.735 V and the typical one at 0.70 V. The setup distance uses the least latency and the hold distance
the greatest. The bench includes the file as committed:

================================  =======  ========  =======
controller, routed (ps)           slow     typical   fast
================================  =======  ========  =======
clock latency, least              87.15    59.09     43.14
clock latency, greatest           109.27   73.84     53.93
UPDATE at the port                276.52   180.76    127.61
================================  =======  ========  =======

The results below were taken with that file. With the vote input delays at the measured extremes the
flow (``make flow`` at revision 4b06670) gives 88.21, 59.68 and 43.48 ps least latency, 110.62, 74.68
and 54.50 ps greatest, and UPDATE at 274.55, 179.12 and 126.76 ps, all within 1.4 ps of the table. With
that file (revision aa4ce1a) the ss run reads 123.4 ps setup distance, 1447.9 ps hold distance and
25.9 ps update slack at 5.0 GHz, so ``vote_fresh`` is 25.9 ps there, and the tt run reads 117.9 ps
and 1466.5 ps with ``vote_fresh`` unchanged at 134.1 ps.

The figures are defined as follows, each the least (or for the settling, the greatest) over the
measured frames and votes.

=========================  ===================================================================  =====
figure                     definition                                                           limit
=========================  ===================================================================  =====
``vote_setup_distance``    last vote change to the next DIVCLK edge at the controller's flops   100
``vote_hold_distance``     DIVCLK edge at the flops to the first vote change after it           100
update slack               MID rising at 1.75T less (DIVCLK at the pin plus UPDATE's arrival)
decision slack             rank clock at 7.5T less EARLY_IN's crossing after REF falls at 6.5T
``vote_fresh``             the lesser of the update and decision slacks                         20
EARLY settling             REF falling at 6.5T to EARLY_IN's 50 % crossing
VOTE_EN setup              ``enable_n`` settled to ``clock_n`` falling at 7.5T and at 8.5T
VOTE_EN hold               ``clock_n`` rising at 7T and at 8T to ``enable_n`` moving
=========================  ===================================================================  =====

The decision slack takes the detector as it is in the core, on CLKBI, FB and the divider's WINDOW,
with FB from a driver like a half-line's output stage. Its EARLY_IN must rise in the frame with FB
ahead and fall in the next, and EARLY must follow at the rank's edge, or the rate counts as missed.

Results
-------

Schematic, clocking bench at revision 3f1205a (``signoff sim signoff/strobe.toml clocking`` at each
corner), with CLKI and CLKBI loaded as in the core, the detector of that revision and the timing file of
the controller with registered votes. All figures are in ps.

=======  =====  ========  =========  ======  ========  ========  =======  =======  ========
corner   GHz    setup     hold       update  decision  EARLY     VOTE_EN  VOTE_EN  DIVCLK
                distance  distance   slack   slack     settling  setup    hold     delay
=======  =====  ========  =========  ======  ========  ========  =======  =======  ========
tt       2.5    217.7     2967.2     485.1   334.4     78.9      140.6    50.3     30.7
tt       4.0    142.6     1842.3     222.6   184.4     78.9      65.9     50.3     30.7
tt       5.0    117.4     1467.3     135.1   134.1     79.3      40.9     50.3     30.7
ss       2.5    226.8     2948.9     374.0   311.2     108.5     112.9    72.4     44.8
ss       4.0    151.8     1823.8     111.4   161.0     108.5     38.2     72.5     44.8
ss       5.0    122.3     1449.3     24.0    111.8     108.5     13.9     72.5     44.8
ff       2.5    214.2     2974.1     547.9   342.3     66.6      157.9    36.3     21.8
ff       4.0    139.2     1849.1     285.4   192.0     66.9      83.0     36.3     21.8
ff       5.0    114.2     1474.1     197.9   141.8     67.1      58.0     36.2     21.8
=======  =====  ========  =========  ======  ========  ========  =======  =======  ========

``vote_fresh`` is therefore 134.1 (tt), 24.0 (ss) and 141.8 (ff), set by the decision slack at tt and
ff and by the update slack at ss, all at 5.0 GHz. The update slack at ss lost 9.8 ps to the controller
with registered votes, whose UPDATE reaches its port later, and about 7 ps to CLKBI's load (note on
CLKBI's load), so it is 4 ps above its row. In the core MID follows CLKI through the lines, which at lock take
half the skew more than T/4, so there it has about 3 ps more. The function run gives the rest:

=======  =========  ========  ========  =======  =================  =================
corner   LATE       receiver  receiver  CLKBI    FB late at the     FB early at the
         threshold  delay     duty (%)  skew     detector, 5.0 GHz  detector, 5.0 GHz
=======  =========  ========  ========  =======  =================  =================
tt       20.9       10.48     50.06     4.23     2.70               1.22
ss       29.3       12.76     49.93     5.79     2.98               1.05
ff       12.7       8.71      50.16     3.28     2.51               1.50
=======  =========  ========  ========  =======  =================  =================

The LATE threshold is read on a 4 ps grid that passes through 10 ps, so at ff it lies between 10 and
14 ps and LATE still reads 0 at 10 ps of lag. The skew is CLKBI's heavier load with the present
detector (see the note on CLKBI's load). It adds to every path launched on CLKBI and ended on CLKI, the
VOTE_EN gate among them.

The decode delays, from the CLKBI edge to each 50 % crossing at 5.0 GHz, are the divider's tq1:

=======  ===========  ===========  ============  ============
corner   WINDOW rise  WINDOW fall  VOTE_EN rise  VOTE_EN fall
=======  ===========  ===========  ============  ============
tt       55.0         46.8         55.1          46.5
ss       80.1         66.9         80.3          66.6
ff       39.1         33.9         39.1          33.7
=======  ===========  ===========  ============  ============

At 5.0 GHz and ss WINDOW rises 19.9 ps before REF falls at 3.5T, and VOTE_EN's gate is set up
13.9 ps before the rank's CLKI edge. Those two, the update slack at ss and the setup distance at
5.0 GHz (14 to 22 ps above its row) are the tightest margins of the frame. The detector bench takes
WINDOW 70 ps after REF rises, 10 ps earlier than the divider gives it at ss. The hold side is far from
any limit, because a vote stays for a whole frame.

EARLY settles here after an error of about 3 ps. Nearer the dead zone the detector settles about
16 ps later (note on the 1 ps error), which leaves about 96 ps of decision slack at ss and 5.0 GHz.

The votes reach the controller's clock pin 35.1 ps (ss), 58.3 ps (tt) and 71.1 ps (ff) ahead of
DIVCLK at 5.0 GHz (``vote_setup_at_pin_ps``), and the first change after a DIVCLK edge comes
1528.0 ps (ff), 1541.2 ps (tt) and 1558.5 ps (ss) after it (``vote_hold_at_pin_ps``). CLKBI's skew
delays DIVCLK against the rank's CLKI edge, so the least of these fell 5 ps under the former 1533 ps
input delay. ``flow/constraint.sdc`` now takes the measured extremes, rounded outwards: at least 1528 ps
(ff) and at most 1600 - 35.1 = 1565 ps (ss) after the launching edge. The note on the controller's vote inputs covers what the flow makes of
these distances.

Testbench
---------

``benches/clocking.sp`` makes four runs. CLKI carries the input stages of lines A and S and the
sampler clock, CLKBI the detector, the divider and the LATE sampler's clock, as in the core, and MID
and FB carry their loads in the core. The core expects each detector pin to load its net as one line
input stage (the half-line's ``line_input``, second input high) with the detector's clock buffers
behind it. The function run reads no decision, so it carries a copy of that load on CLKBI and on FB
(``benches/detector_pin.sp``) in place of the detector, and the timing runs keep the detector.

1. A function run at 4.0 GHz. FB slides past CLKBI by 4 ps a cycle, from 10 ps ahead (cycle 2) to
   98 ps behind (cycle 29) through exactly 10 ps, for the LATE threshold (``late_ok``). MID and
   EARLY_IN take both levels at the rank's edges, EARLY_IN from a source, and ``rank_ok`` checks over three frames that each vote
   takes its input at the enabled edge and changes nowhere else.
2. Three timing runs, at 2.5, 4.0 and 5.0 GHz, with the detector deciding the rank's EARLY_IN. The
   divider starts in state (0,0,0) so that frame 0 begins at the first CLKBI edge, and FB and MID
   repeat a two-frame pattern. FB's source lags CLKB's by 2 ps in the first frame and leads it by 2 ps
   in the second, so EARLY changes every frame. In the first frame FB's e7 edge also comes T/4 late
   (LATE reads 1), and MID stays high across the CLKI edge at 6.5T (HARM reads 1). MID otherwise rises
   T/4 after CLKI, as at lock. Frame 0 follows the start from rest, so votes and decisions are read in
   frames 1 and 2.

A frame in which DIVCLK does not rise right after e0, a measure finds nothing, the detector decides
the wrong way or a vote does not change within half a period of the rank's edge counts as a miss of a
million picoseconds in every figure of that rate.

Every run steps at 2 ps. At 3 ps the 2.5 GHz timing run took 24 % less CPU and read within 0.35 ps
of the 2 ps run at tt, but it stopped at ff with "timestep too small", as a 4 ps step had before. A
2 ps function run read the LATE threshold within 0.01 ps of a 1 ps run at tt. KLU gave the same
figures as Sparse in 71 % of the CPU time (327 s against 460 s at tt, on an earlier version of the
bench). At revision dd273b9 the bench took 302 s (tt), 292 s (ss) and 292 s (ff) of CPU, two corners
at a time with the machine shared, and at 3f1205a 306 s (tt), 287 s (ss) and 398 s (ff, alone on a
machine that was busier). The function run and the 2.5 GHz timing run take about 30 % each,
and the detector is half of the transistors in every run. The bench before these changes,
with the present detector in its timing runs alone, took 272 s at tt.

With the detector pin stand-ins in the function run (revision 71be88f) the bench took 249 s (ss),
252 s (tt) and 249 s (ff) of CPU, against 291 s at ss at c1aebcd on the same machine, with every timing-run figure unchanged to the last
digit. CLKBI now carries the same load as CLKI in the function run, so the receiver skew there reads
-0.01 ps at ss (5.79 ps with the present detector) and the LATE sampler's clock delay 35.6 ps
(38.9 ps). The LATE threshold reads 20.8 ps (tt), 29.1 ps (ss) and 12.5 ps (ff). The ss and tt runs at
aa4ce1a took 285 s and 305 s while they ran together beside the flow, so a run's CPU varies by
about 20 % with the machine's load. The timing runs still carry the present detector, whose heavier REF pin gives the skew in
the tables above.

The divider checks at the ends of the clock range run in ``benches/divider.sp``. Eight dividers run at
5.0 GHz, one from each start state, on four receivers that each drive a detector pin stand-in and two
dividers, so every CLKBI carries the core's three input stages. One divider runs at 2.5 GHz from 0 V,
on a receiver with a detector pin stand-in and the LATE sampler's input stage. WINDOW goes to an input
stage. At revision e07dd98, with four real detectors, the bench took 144 s (tt), 151 s (ss) and
158 s (ff) of CPU, and 162 s at ss at c1aebcd. With the stand-ins (revision 299e29e) it takes 48 s
(tt), 50 s (ss) and 39 s (ff), with ``div_fast_ok`` and ``div_slow_ok`` met at each corner.
