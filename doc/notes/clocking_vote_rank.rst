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
after the next edge, so DIVCLK follows CLKBI by one flop (42 ps at ss) and not by the whole ripple.
The flop's D is ``VOTE_EN or (q3 and not WINDOW)``, which is high after (0,0,0) and low after (0,0,1).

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
the greatest.

================================  =======  ========  =======
controller, routed (ps)           slow     typical   fast
================================  =======  ========  =======
clock latency, least              82.18    55.91     40.88
clock latency, greatest           102.51   69.68     51.07
UPDATE at the port                268.65   175.82    124.56
================================  =======  ========  =======

The figures are defined as follows, each the least over the measured frames and votes.

=========================  ===================================================================  =====
figure                     definition                                                           limit
=========================  ===================================================================  =====
``vote_setup_distance``    last vote change to the next DIVCLK edge at the controller's flops   100
``vote_hold_distance``     DIVCLK edge at the flops to the first vote change after it           100
update slack               MID rising at 1.75T less (DIVCLK at the pin plus UPDATE's arrival)
decision slack             rank clock at 7.5T less EARLY_IN's crossing after REF falls at 6.5T
``vote_fresh``             the lesser of the update and decision slacks                         20
VOTE_EN setup              ``enable_n`` settled to ``clock_n`` falling at 7.5T and at 8.5T
VOTE_EN hold               ``clock_n`` rising at 7T and at 8T to ``enable_n`` moving
=========================  ===================================================================  =====

Results, schematic, clocking bench at revision 1e5a74d. These runs had the present detector wrapped
behind the new port order (WINDOW on one input stage) in place of the detector with a window, which
had not landed, so the decision slack is not given here. The vote timing does not depend on the detector.

=======  =====  ========  =========  ======  ========  =======  ========
corner   GHz    setup     hold       update  VOTE_EN   VOTE_EN  DIVCLK
                distance  distance   slack   setup     hold     delay
=======  =====  ========  =========  ======  ========  =======  ========
tt       2.5    207.1     2978.8     495.2   147.8     42.7     28.6
tt       4.0    132.1     1853.8     232.7   72.8      42.7     28.6
tt       5.0    107.0     1478.8     145.1   48.0      42.7     28.6
ss       2.5    211.8     2965.9     389.2   122.9     62.3     41.8
ss       4.0    136.7     1840.9     126.6   48.2      62.3     41.8
ss       5.0    110.3     1465.7     39.2    23.5      62.3     41.8
ff       2.5    206.2     2982.6     554.9   163.4     30.1     20.3
ff       4.0    131.2     1857.6     292.4   88.5      30.1     20.3
ff       5.0    106.2     1482.6     204.9   63.6      30.1     20.3
=======  =====  ========  =========  ======  ========  =======  ========

All figures are in ps. The decode delays, from the CLKBI edge to each 50 % crossing at 5.0 GHz, are
the divider's tq1:

=======  ===========  ===========  ============  ============
corner   WINDOW rise  WINDOW fall  VOTE_EN rise  VOTE_EN fall
=======  ===========  ===========  ============  ============
tt       53.2         45.4         53.0          44.4
ss       77.5         64.8         77.3          63.6
ff       37.8         33.0         37.7          32.1
=======  ===========  ===========  ============  ============

At 5.0 GHz and ss WINDOW rises 22.5 ps before REF falls at 3.5T, and VOTE_EN's gate is set up
23.5 ps before the rank's CLKI edge. Those two and the setup distance at 5.0 GHz (6 to 10 ps above
its row) are the tightest margins of the frame. The hold side is far from any limit, because a vote
stays for a whole frame.

The votes reach the controller's clock pin only 28 ps (ss) to 65 ps (ff) ahead of DIVCLK at 5.0 GHz,
so the controller has its clock latency plus that time for everything between a vote pin and its flops.
The note on the controller's vote inputs covers what the flow makes of it.

Testbench
---------

``benches/clocking.sp`` makes four runs:

1. A function run at 4.0 GHz, the old one with detector stand-ins. FB slides past CLKBI by 3 ps a
   cycle for the LATE threshold (``late_ok``), MID and EARLY_IN take both levels at the rank's edges,
   and ``rank_ok`` checks over four frames that each vote takes its input at the enabled edge and
   changes nowhere else.
2. Three timing runs, at 2.5, 4.0 and 5.0 GHz, with the detector on its new ports. The divider starts
   in state (0,0,0) so that frame 0 begins at the first CLKBI edge, and FB and MID repeat a two-frame
   pattern. FB's source lags CLKB's by 2 ps in the first frame and leads it by 2 ps in the second, so
   EARLY changes every frame. At the detector's pins that is 1.6 ps late and 2.3 ps early at tt
   (1.6 and 2.4 ps at ss). In the first frame FB's e7 edge also comes T/4 late (LATE reads 1), and MID
   stays high across the CLKI edge at 6.5T (HARM reads 1). MID otherwise rises T/4 after CLKI, as at
   lock. Frame 0 follows the start from rest, so votes and decisions are read in frames 1 and 2.

A frame in which DIVCLK does not rise right after e0, or a vote does not change within half a period
of the rank's edge, counts as a miss of a million picoseconds in every figure of that rate.

The function run steps at 2 ps and the timing runs at 2 ps. At a 4 ps step the 2.5 GHz run stopped with
"timestep too small", and a 2 ps function run read the LATE threshold within 0.01 ps of a 1 ps run at
tt. KLU gave the same figures as Sparse in 71 % of the CPU time (327 s against 460 s at tt, on an
earlier version of the bench). The bench took 237 s (ss),
243 s (tt) and 244 s (ff) of CPU at revision 1e5a74d, with the stand-in detector and the machine shared.
The divider checks at the ends of the clock range run in ``benches/divider.sp``: eight dividers at
5.0 GHz, one from each start state, and one at 2.5 GHz from 0 V, in 48 to 54 s of CPU.
