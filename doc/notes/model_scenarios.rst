Model scenarios over presets and rate changes
=============================================

The model bench runs two scenario groups after lock from reset and the six rates, each group in
one ``vvp`` process on the model it has just fitted:

``presets``
   A register preset through CTRL.override at every coarse code with fine 0 and with fine 63, at
   2.5, 4.0 and 5.0 GHz, 96 runs. Each run starts cold (clocks stopped, lines drained, reset,
   divider state 4) and writes CTRL, COARSE and FINE on three consecutive controller edges while
   the controller is still in START, so the code loads with the lines empty and the controller
   enters TRACK. The run stops with an error if the code read back is not the preset.

``rate_changes``
   Lock from reset at the first rate, two more votes, then the clock period changes at the
   controller edge that took the second vote: 4.0 to 4.2 GHz, 4.0 to 3.8 GHz, 2.5 to 5.0 GHz and
   5.0 to 2.5 GHz.

After the preset or the rate change every vote is followed until the code has settled with LOCK
high, which we take as the second turn of the code within its last six moves. A walk never turns,
while a dither turns every vote and the dead zone's cycle over three codes turns every second
vote. Moves of the first two votes after the event are left out, because those votes can still
come from decisions made before it. Two votes of hold and four of averaging follow. A run that
locks by tracking takes 14 to 60 votes, and one that restarts through the search 68 to 116. A run
that has not settled after 1,500 votes is a miss.

A run ends locked on the fundamental when LOCK stays high from settling to the end, the master
lies within a quarter period of T/2 and the mean quarter error of the last four votes is within
4 ps. Each run prints one row to ``model_presets.log`` or ``model_rate_changes.log`` in the bench
folder, with its status (``locked``, ``unsettled``, ``dropped``, ``harmonic`` or ``error``), mean
error, worst error at any vote with LOCK high, master, votes and its own quiet-line failures. The
bench prints a ``scenario missed:`` line for every run that is not ``locked``.

=================================  ===========================================================  ======
figure                             definition                                                   limit
=================================  ===========================================================  ======
``scenario_assertion_failures``    the model's assertion failures over all 100 runs, mostly     0
                                   the quiet-line check (R20)
``scenario_misses``                runs that do not end locked on the fundamental within 4 ps   0
``rate_step_error_ps``             worst quarter error at any vote with LOCK high after either  4 ps
                                   5% step, the first vote after the change included (R24)
``scenario_cpu_s``                 CPU seconds of the two ``vvp`` runs
=================================  ===========================================================  ======

What was seen before the restart rule
-------------------------------------

On the controller that treated a vote with LATE or HARM in TRACK as an ordinary down vote
(revision f0037f3, model bench at tt, schematic block benches), every run ended locked, but the
quiet-line check failed 13,931 times. A preset high in the range walked down one fine step a vote
under UPDATE, for up to 657 votes, with each half-line far longer than its quiet window, and every step
moved taps under travelling edges in all three lines. The committed parameter sets gave 28,669
failures at ss and 3,184 at ff in the same scenario.

Results
-------

Model bench (``signoff sim signoff/strobe.toml model``) at revision 1d1c350, which carries the
controller's restart on LATE or HARM in TRACK and LOCKED, the 49-vote run limit in TRACK and a
REENTRY default of 28. The model is fitted to that corner's schematic block benches. CPU is the
user time of the two ``vvp`` runs, as the bench reports it.

===================================  ========  ========  ========
figure                               tt        ss        ff
===================================  ========  ========  ========
preset runs ending locked            96 of 96  96 of 96  96 of 96
worst mean quarter error, presets    0.71 ps   1.50 ps   0.46 ps
most votes after a preset            116       116       116
quiet-line failures, presets         0         108       0
4.0 to 4.2 GHz, worst with LOCK      2.38 ps   1.79 ps   2.65 ps
4.0 to 3.8 GHz, worst with LOCK      3.88 ps   4.47 ps   3.62 ps
2.5 to 5.0 GHz                       locked    locked    locked
5.0 to 2.5 GHz                       locked    locked    locked
quiet-line failures, rate changes    3         3         3
``scenario_assertion_failures``      3         111       3
``scenario_misses``                  0         0         0
``rate_step_error_ps``               3.88      4.47      3.62
``scenario_cpu_s``                   2.3       2.2       2.8
===================================  ========  ========  ========

So ``model_scenarios_locked`` is met at every corner, ``model_quiet_line`` is missed at every
corner and ``model_rate_step_error`` is missed at ss. The three causes follow.

A preset above two periods at ss
   At ss and 5.0 GHz the preset 14:63 puts the master at 434.8 ps, 2.17 periods. Above two periods
   both samplers are blind: FB rises 34.8 ps into the period, so it is high when LATE samples at
   CLKBI plus 29.6 ps, and MID is low at CLKI rising. FB leads REF by 65 ps, inside the detector's
   sign reach, so EARLY asks for more delay. TRACK walks up from 15:28 to 15:63 under UPDATE, 36
   steps in all three lines (108 failures), and the end of the range restarts the search, which
   then locks. The 49-vote limit comes too late, because the range ends first. The model agrees
   with the circuit here, so the cause is in the controller. No other preset walks under UPDATE
   with its lines past the quiet window.

A rate step with an update in flight
   In LOCKED every vote toggles UPDATE, and lines A and S take the code at the third MID edge
   after the toggle. In 2.5 to 5.0 GHz the rate changes at the edge that made such a toggle, so
   the new code arrives with the clock at 5.0 GHz and each half-line 100 ps long, as long as the
   half period, and the quiet window is gone. That one update fails in all three lines. No
   controller rule can take back an update that is already on its way. We moved the change later
   in a copy of the runner (not kept) in steps of 0.4 ns over the 3.2 ns frame: a change from 1.2
   to 2.0 ns after the vote edge is clean at every corner, because the update has landed and the
   next vote already sees LATE or HARM, and a change from 2.4 ns to 0.4 ns of the next frame
   fails at every corner. The bench keeps the change at the vote edge.

The first vote after a 5% step down at ss
   The worst error after 4.0 to 3.8 GHz comes at the first vote after the change, before the code
   has moved. T/4 has grown by 3.29 ps, and the model's static quarter error at ss is already
   -1.27 to -1.56 ps on its dither pair (the detector balances with FB ahead of CLKBI, because of
   FB's slower edge at its pin stage), so the error reads -4.47 ps. The walk back takes eleven
   votes on coarse 1 without a coarse crossing, so the re-entry value plays no part. LOCK stays
   high, since eleven votes are far below the loss count.

On the trimmed fine loads
-------------------------

Model bench at each corner on the circuits of 4801368 (the fine loads' metal part 3% smaller, design
note on the half-line time step), with the model's taps settling in their measured time
(``tap_settle_ps`` 30.0, 40.8 and 23.6 ps) and the detector's fitted blind rule:

===================================  ========  ========  ========
figure                               tt        ss        ff
===================================  ========  ========  ========
preset runs ending locked            96 of 96  96 of 96  96 of 96
worst mean quarter error, presets    0.70 ps   1.46 ps   0.48 ps
most votes after a preset            116       116       116
quiet-line failures, presets         0         161       0
4.0 to 4.2 GHz, worst with LOCK      2.41 ps   1.86 ps   2.58 ps
4.0 to 3.8 GHz, worst with LOCK      3.86 ps   4.40 ps   3.68 ps
quiet-line failures, rate changes    3         3         3
``scenario_assertion_failures``      3         164       3
``scenario_misses``                  0         0         0
``rate_step_error_ps``               3.86      4.40      3.68
``scenario_cpu_s``                   3.0       4.3       3.2
===================================  ========  ========  ========

At ss the measured settling time brings in two more presets at 5.0 GHz. From 0:63 (7 failures) and
from 2:0 (46) TRACK walks through the codes around the lock pair, with the master between the taps'
settling limit and LATE's threshold, and each step lets an edge into the lines 0.1 to 4.5 ps before
the taps of the new code have settled. That is the band of the review's R30. The line bench moved a
code in that band on transistors at ss (its band case) and saw no runt and no extra edge. The model's
rule is the stricter of the two, because it compares each edge entering a line with the last
tap-select node to settle, where the line bench counts what reaches MID, FB and SQ. The other causes
are as above.

Attempts on the quiet-line count
--------------------------------

Row ``model_quiet_line`` stays missed at every corner. These attempts were made on the model. The
second and third ran on 2026-12-24 in a copy of revision 7e4f48d, with the model runner compiled from
the model and the controller, on the committed ss parameter set (the model bench's fit at 4801368);
neither was kept.

1. The controller's restart on LATE or HARM in TRACK and LOCKED, with a 49-vote run limit (kept,
   above). It took the count from 13,931 to 3 at tt and from 28,669 to 111 at ss on the parameter
   sets of the time.
2. The run limit at 25 votes in place of 49. At ss the presets gave 125 failures in place of 161:
   14:63 at 5.0 GHz restarts after 24 steps (72 failures in place of 108), while 0:63 (7) and 2:0
   (46) lock before either limit. A walk whose every step fails fails from its first step, so a
   shorter limit only shortens it. tt stayed at 0.
3. LATE sampled earlier, as a faster LATE delay cell would do: the fitted ``late_threshold_ps`` of
   29.57 ps set to 22, 18 and 15 ps. At 22 ps the walk from 2:0 no longer fails, and from 18 ps down
   neither does the one from 0:63: LATE restarts them before they enter the band. But the preset 15:0
   then lands where LATE's earlier sample reads FB low with the master past two periods, and walks
   blind for 144 failures at every setting, while 14:63 keeps its 108: 259 failures at 22 ps and 252
   at 18 and 15 ps. The rates row, the rate changes (3 failures, 4.40 ps) and every run's lock were
   unchanged.

What would meet it: the R30 band needs LATE's sample, or a replica of the latch and predecode path,
no later than the taps' settling allows (about 19 ps past T/2 at ss and 5.0 GHz), and a master beyond
two periods needs a sensor of its own, for example a second HARM sampler at twice the period, because
neither sampler nor the detector tells it from a master near lock. Both are circuit changes that
have not been made. The three failures of the 2.5 to 5.0 GHz change are an update already in flight,
which no rule can take back.

What was not run
----------------

The transistor loop was not run with these scenarios, and the R30 band (a master between the taps'
settling limit and LATE's threshold at ss and 5.0 GHz) is not among them. The model's retimer still
settles in a fixed 5 ps. The scenarios were also run on the model of revision 1abbb64 (a fitted
tap settling time and a new detector blind rule), with that revision's fixed test parameter set and
with the tt fit above given a 30 ps tap settling time. Both ran through, and only the 2.5 to 5.0 GHz
step failed the quiet-line check, three times.
