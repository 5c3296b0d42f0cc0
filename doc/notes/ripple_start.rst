Ripple deck found no operating point at tt
==========================================

What was seen
-------------

The ripple bench ran at ss alone. At tt (rerun with the deck of 973d45c) dynamic gmin, true gmin
and source stepping all failed, and ngspice's transient fallback for the operating point stopped
with "Transient op failed, timestep too small", so no run reached its measurements. The crossings
ss at -40 C and ff with the passives at 1.15 failed the same way (``make crossings`` at 19816a0).
At ss the operating point came from source stepping, after both gmin methods had failed with a
singular matrix at the fine plates of the slave (``x_slave.mn_f4c``).

Cause
-----

The deck tied the slave's GATE to the rippled supply. With GATE high and CLKI low, ``back0`` is
high, so the window tap is low and the code latches are closed. A closed latch is bistable and
the unselected fine plates are held only by off devices, so the operating point has no single
solution, and whether a stepping method lands on one depends on the corner. Where source
stepping succeeds it leaves the latches in whatever state it ends in, and the first edge then
runs on that power-up code until the quiet window opens the latches.

Fix
---

The deck now starts as the core's loop deck does with the controller. The supplies ramp from
zero in 100 ps and the transient starts with ``uic``, so there is no operating point to find.
GATE comes from its own clean source, as the controller drives it in the core. It stays low
while the supplies come up, which opens the code latches and holds OUT low while the line
empties. It rises from 420 to 440 ps, while CLKI is low at every corner and 320 ps after the
supplies are up, which is more than the line needs to settle from zero (design note on the line
bench's early GATE release). The edge at 500 ps is the first to pass the slave, and it passes
whole. The ripple rides on the ramped supply as a series source, so the clean run still has
exactly the clean supply.

Results
-------

Schematic, ``signoff sim signoff/strobe.toml ripple`` at each corner. "Before" is the deck of
revision 973d45c, "after" that of 0debb3b (later commits changed its comments only). The two
crossings were run with ``--at temp=-40`` at ss and with ``--at res_scale=1.15 --at
cap_scale=1.15`` at ff. CPU is user plus system time of the whole command from GNU time, with
other simulations sharing the machine, and the runs after the fix include the two receiver runs
described below.

======================  ======  ======  ======  ======  ==========  ===========
figure                  ss,     ss      tt      ff      ss, -40 C   ff, passive
                        before                                      1.15
======================  ======  ======  ======  ======  ==========  ===========
``jitter_pp_ps``        2.554   2.435   1.633   0.997   2.559       1.086
``clean_pp_ps``         0.009   0.004   0.001   0.031   0.000       0.033
``slave_ripple_pp_ps``  1.457   1.329   0.916   0.587   1.424       0.654
``slave_delay_ps``      65.942  65.935  47.743  35.889  57.616      38.285
``path_delay_ps``       107.43  107.43  77.63   58.46   93.17       62.52
CPU (s)                 297     315     315     247     250         249
======================  ======  ======  ======  ======  ==========  ===========

The deck now starts at every corner and at both crossings that had failed. The row's figure at ss
fell by 0.12 ps, and nearly all of it comes from GATE's level, not from the start. The same deck
with GATE following the rippled supply once high (a copy of the 0debb3b run at ss under ngspice
outside signoff, the receiver runs left out) read 2.542 ps, within 0.012 ps of the old start, and
a ``slave_ripple_pp_ps`` of 1.438 ps. GATE drives the n stack of the half-line's input stage,
which carries the measured CLKI edge. Tied to the rippled supply, its gate drive followed the
ripple and added about 0.11 ps of spread that belongs to GATE's driver. In the core that driver
is the controller, which the specification's row leaves on the clean supply, so the new figure
is the one the row defines.

The other two crossings and doubled wire ran as well, with the deck of 0debb3b. The old deck had
read 2.29 ps and 1.50 ps at those crossings and 3.03 ps with doubled wire (``make crossings``
and ``make wire2`` with the circuits of 19816a0).

==========================  ==================  =================  ===============  =======
run                         ``jitter_pp_ps``    ``clean_pp_ps``    slave delay      CPU (s)
                                                                   (ps)
==========================  ==================  =================  ===============  =======
ss, passives at 0.85        2.207               0.004              61.108           242
ff, 125 C, 0.665 V          1.441               0.012              45.839           246
ss, ``--at cwire=3.0e-16``  2.859               0.018              80.222           208
==========================  ==================  =================  ===============  =======

Receiver on the rippled supply
------------------------------

The receiver shares the supply in the core, and the loop cannot correct ripple on it, but the
specification's row leaves it out. The deck therefore runs the crest and the trough a second
time with the receiver rippled as well, and prints ``jitter_receiver_pp_ps``. These two runs
measure from the clock source rather than from CLKI, because the receiver's own delay moves CLKI,
and their clean spread is taken the same way from the clean run. The row's figure does not use
them.

=====================  ==========================  ==================  =============
corner                 ``jitter_receiver_pp_ps``   ``jitter_pp_ps``    receiver adds
=====================  ==========================  ==================  =============
ss                     2.918                       2.435               0.48
tt                     1.959                       1.633               0.33
ff                     1.203                       0.997               0.21
ss, -40 C              3.103                       2.559               0.54
ff, passives at 1.15   1.337                       1.086               0.25
ss, passives at 0.85   2.667                       2.207               0.46
ff, 125 C, 0.665 V     1.711                       1.441               0.27
ss, doubled wire       3.471                       2.859               0.61
=====================  ==========================  ==================  =============

Schematic, the runs of the tables above. The receiver adds 0.48 ps at ss, more than the 0.3 ps
that was estimated for it. Note that at ss and -40 C (3.10 ps) and at ss with doubled wire
(3.47 ps) the path with the receiver goes above the 3 ps that the row sets for the slave and
buffer alone, although no row judges this figure.

The two runs cost 90 CPU s at ss. That comes from ngspice's own analysis time of each run in a
copy of the 0debb3b run at ss: 52.8, 48.3 and 46.7 s for the clean, crest and trough runs and
45.6 and 44.0 s for the two receiver runs, 239 s in all by GNU time. The bench takes about 1.6
times the CPU of the row's three.
