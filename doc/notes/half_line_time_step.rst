Half-line delay at a 2 ps time step is off by more than 0.3 ps
==============================================================

What was seen
-------------

The loop was planned at a 2 ps maximum step, provided that 2 ps and 0.5 ps give
half-line delays within 0.3 ps. At the mid code (coarse 8, fine 32) the line
bench read 1.24 ps at tt, 0.84 ps at ss and 1.47 ps at ff (revision 973d45c,
schematic), so row ``line_time_step`` was missed at every corner.

Cause
-----

The chain stages switch in 4 to 8 ps, so a 2 ps step puts only a few points
on each edge, and the error of about 0.05 ps a stage adds up over some 25
stages. Tighter ``reltol`` or ``trtol`` changed nothing because the step is
held by the maximum, not by the error control. The error grows with the code,
because a longer path has more stages.

Fix
---

Every figure that reads an absolute delay now comes from runs at a 0.75 ps
maximum step. That is the line bench's delay runs and the loop bench's static
quarter error, which is read from held-code runs at the bracketing pair at
every corner (design note on the closed-loop bench). The whole tt loop stays
at 2 ps, because lock, settling, update counts, agreement and power read no
absolute delay.

We chose the step from a sweep at the mid code and at the top code (15, 63),
the longest path. The deck was the line bench of 973d45c with its runs
replaced by these two codes at each step, run with ngspice outside CI at each
corner (schematic). The table gives the rising delay less the one at 0.5 ps.

======  ======  ======  ======  ======  =======  ======  =======
corner  code    2 ps    1 ps    0.8 ps  0.75 ps  0.6 ps  0.25 ps
======  ======  ======  ======  ======  =======  ======  =======
tt      8/32    1.238   0.247   0.126   0.100    0.033
tt      15/63   1.971   0.402           0.171
ss      8/32    0.840   0.153   0.087   0.061    0.022   -0.043
ss      15/63   1.403   0.271   0.148   0.113    0.039   -0.074
ff      8/32    1.469   0.314           0.121
ff      15/63   2.736   0.518           0.214
======  ======  ======  ======  ======  =======  ======  =======

A 1 ps step misses 0.3 ps at the mid code at ff and at the top code at tt and
ff. At 0.75 ps the worst is 0.21 ps (top code, ff), and the mid code stays
within 0.12 ps. The 0.25 ps runs at ss show that 0.5 ps itself still reads
0.04 to 0.07 ps long, which the row does not count.

The line bench's ``step_check_ps`` is now the worse of the two codes at
0.75 ps against 0.5 ps (``step_check_mid_ps`` and ``step_check_top_ps``), and
``step_check_2ps_ps`` prints the mid code at the loop's 2 ps.

Line figures at the new step
----------------------------

The line bench of 2ff5cc9 (schematic) against the same bench of 973d45c at
2 ps, each run alone with ``signoff sim`` at one corner:

===========================  ======  ======  ======  ======  ======  ======
figure                       tt 2    tt .75  ss 2    ss .75  ff 2    ff .75
===========================  ======  ======  ======  ======  ======  ======
``min_delay_ps``             29.82   29.62   41.22   41.10   22.32   22.19
``max_delay_ps``             167.71  165.91  230.07  228.78  128.05  125.53
``coarse_step_ps``           9.05    8.90    12.42   12.28   7.05    6.76
``fine_fs_ps``               12.91   12.99   18.44   18.46   9.29    9.40
``fine_fs_ratio``            1.427   1.460   1.485   1.503   1.318   1.390
``step_check_ps``            1.238   0.171   0.839   0.113   1.470   0.214
``retimer_to_switch_ps``     29.94   29.44   40.47   40.68   22.72   23.54
``code_setup_ps``            86.06   86.09   69.28   69.31   95.11   95.12
CPU seconds                  235     365     246     404     176     422
===========================  ======  ======  ======  ======  ======  ======

Before the change ``step_check_ps`` was the mid code at 2 ps. It is now the
worse of the two codes at 0.75 ps, and at every corner that is the top code.
``step_check_2ps_ps`` still reads 1.24, 0.84 and 1.47 ps. The load and
extra-edge figures did not change (``load_extra_edges`` 0 and
``code_early_moves`` 0 everywhere). The bench's CPU rose by 55 to 140%
because every delay run takes 2.7 times as many points.

Fine full scale at ss past 1.5
------------------------------

At 0.75 ps the fine full scale over the largest coarse step reads 1.503 at ss,
so row ``fine_full_scale`` (1.3 to 1.5) is missed there. At 2 ps it read 1.485.
The coarse steps alternate between about 10.4 and 12.3 ps at ss, and the long
ones came out about 0.14 ps shorter at the finer step, while the fine full
scale grew by 0.015 ps. So the 2 ps reading had hidden a ratio that was already
at the edge. At tt (1.460) and ff (1.390) the row holds. The three corners
span 1.39 to 1.50, which fits the row only if the fine stage is resized so
that ss drops by at least 0.01 while ff stays above 1.3.

We took 3% off the metal part of each fine load (``C_f0`` to ``C_f5`` in
``circuits/half_line.sp``), which is about two thirds of each weight, so the
weights stay binary and the full scale drops by about 2%. The line bench at
revision a78ba18 (schematic, ``signoff sim`` at one corner each, 0.75 ps step):

=====================  ======  ======  ======
figure                 tt      ss      ff
=====================  ======  ======  ======
``fine_fs_ratio``      1.428   1.468   1.364
``min_delay_ps``       29.60   41.07   22.18
``max_delay_ps``       165.61  228.32  125.34
``coarse_step_ps``     8.90    12.28   6.76
``step_check_ps``      0.170   0.112   0.215
=====================  ======  ======  ======

The row now holds at every corner with 0.03 to spare at ss and 0.06 at ff.
The crossings and doubled wire were not run on this change; the fine full
scale there follows the passives (the crossing with passives at 0.85 read
1.24 before it and will read lower).
