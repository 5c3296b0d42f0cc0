CI ran past the loop bench's time-out
======================================

What was seen
-------------

On the CI machine the whole ``signoff run`` took 5,975 s and failed, because the loop bench at ff had not
finished after its 90 minutes. The same revision passed here on 8 cores. CI has two cores, so it runs two
simulations at a time, and the ff loop shared them with the block benches for most of its run.

Cause
-----

The plan assumed 6 s a simulated nanosecond for 400 transistors at a 2 ps maximum step. The core runs
at about 56 s a nanosecond with Sparse on this machine, nearly three times the plan's rate. Device
evaluation is most of it (the BSIM-CMG model is evaluated for every transistor at every Newton iteration),
and the step is held at its 2 ps maximum almost everywhere, so the cost follows the simulated time. One
whole ``signoff run`` of that revision used 21,556 CPU seconds here, 12,400 of them in the three loop runs.

Fix
---

The loop bench simulates less and solves faster, and the block benches drop what fed no figure.

* The run stops when LOCK rises and then runs on for 4.6 votes, in place of a fixed 16 votes past the
  predicted updates. At tt this cut 62 ns to 45.2 ns.
* The preset code comes from ten line points (the two end codes, then four coarse codes around the wanted
  delay at fine 0 and 63), not eighteen. At ss this picks the same code as the full table did.
* The core decks use KLU, which factors the core's matrix in a third of Sparse's time. The block benches
  stay on Sparse because KLU stopped one detector run with "timestep too small".
* The detector bench saves only the probes it reads, settles for one cycle and stops just after its last
  decision. The ripple bench ends 1 ns after the ripple's trough, where it ran on for another 5 ns.

The loop bench at tt went from 4,185 to 2,141 CPU seconds, with the same figures (quarter error
0.413 ps before, 0.408 ps after, from the last four votes of each run). Its time-out is now 150 minutes,
because on two cores a corner can wait for a core as long as it runs.

A whole ``.ci/run`` of this revision on a clean clone used 13,090 CPU seconds (48 minutes on 8 cores
here), against 21,556 before. The loop figures at tt, ss and ff are the same as before to 0.01 ps, and the
ff loop simulated 51.2 ns in place of 70 ns.

The specification aims CI at 30 minutes. With two cores and a transistor loop at every corner this is not
reached. The specification's fallback (a settling run on the model and ten reference cycles on
transistors) needs the real-number model, which is not built yet.

Block benches
-------------

The ripple bench was the longest block bench. It simulated 20.2 ns at 1.25 ps (200 steps a cycle at
4.0 GHz): clean cycles first, then the ripple from its zero crossing at 4 ns through its crest at 9 ns
to its trough at 19 ns. The 50 MHz ripple is quasi-static to the path, so only the cycles at the crest
and at the trough set the spread. The bench now runs the path three times for 2.2 ns each, on a clean
supply and then with the crest and with the trough on the middle one of five measured cycles (cycles 4
to 8), where the supply stays within 0.09 mV of its extreme. The ripple keeps its 14 mV and 50 MHz, and
the clock, the loads and the maximum step are unchanged. The clean spread is now taken over the same
five cycles as the ripple runs, where it was taken over eleven cycles before the ripple started.

Figures of ``signoff sim signoff/strobe.toml ripple --corner ss`` before and after the change, the
doubled-wire columns with ``--at cwire=3.0e-16``:

======================  =======  =======  ==============  =============
figure (ps)             before   after    before, wire×2  after, wire×2
======================  =======  =======  ==============  =============
``jitter_pp_ps``        2.476    2.484    2.919           2.943
``clean_pp_ps``         0.016    0.010    0.030           0.018
``slave_ripple_pp_ps``  1.384    1.383    1.723           1.731
``slave_delay_ps``      66.536   66.536   80.702          80.702
``path_delay_ps``       107.924  107.930  126.145         126.157
======================  =======  =======  ==============  =============

The spread between crest and trough (``jitter_pp_ps`` plus ``clean_pp_ps``) agrees within 0.002 ps
with the normal wire and within 0.012 ps with doubled wire. The rest of the change in the figure
comes from the clean spread, which is mostly the slow drift from the operating point and so shrinks
with the shorter window. Both changes raise the figure. The 0.012 ps with doubled wire is probably
the supply's history, because the old bench reached each extreme after 5 ns of ripple and the new runs
start near it. Measuring cycles 8 to 12 in place of 4 to 8, 1 ns further from the operating point,
moved that spread by only 0.003 ps and cost half as much again, so the shorter runs were kept.

CPU seconds of each ``signoff sim BENCH --corner CORNER`` command (user plus system time, from GNU
time), measured while other simulations shared the eight cores:

========  ==============  ======  =====  ============================================
bench     corner          before  after  change
========  ==============  ======  =====  ============================================
ripple    ss              386     150    three runs of 2.2 ns in place of one of 20.2 ns
ripple    ss, wire×2      452     186    the same
line      tt              120            none
line      ss              153            none
detector  tt              181            none
detector  ss              186            none
clocking  tt              148            none
clocking  ss              138            none
retimer   tt              28      24     one thread set, as in the other decks
retimer   ss              23      25     the same
========  ==============  ======  =====  ============================================

The line, detector, clocking and retimer benches each took under 190 s a corner, and every run in
them feeds a row or a figure that a design note reports, so they were not cut. At tt and ff only the sign reach is judged of the detector's rows, so the 2.5 and 4.0 GHz
runs there feed no row, but the dead zone and the precharge time are reported at every corner.

``make wire2`` runs every bench that has corners, except the model and the loop, one bench after
another through ``signoff sim`` at cwire = 0.3 fF, at the corners of the bench's rows (two at a time,
``WIRE2_JOBS``) and each into its own folder under ``build/wire2``. Everything that each run prints, rows met and missed included,
goes to ``build/wire2/summary.txt``, and the target fails at the end if any bench failed or missed a
row. It has been run for the retimer bench alone (``make wire2 WIRE2_BENCHES=retimer WIRE2_JOBS=1``,
80 CPU seconds), where every row was met at every corner, with ``qa_settle_ps`` at 32.74 ps (tt), 46.46 ps
(ss) and 23.88 ps (ff) against 50 ps. The whole target has not been run.

Sign-off with the model and the two-run fallback
------------------------------------------------

With the whole transistor loop at tt alone and the specification's two-run fallback at ss and ff, a whole
``.ci/run`` on a clean clone of revision 7c778f2, on eight cores here, took 24 minutes and 3,828 CPU
seconds (GNU time over the whole run), against 13,090 before and a budget of 10,000. The verdict was
SIGNOFF OPEN. On two cores of the same speed that is about 32 minutes of CPU-bound work, and the tt loop
(about 21 minutes of one core) is the longest single run. The two-core run itself (``taskset``) was not
made, because the total is far under the budget.

CPU seconds of each bench and corner:

==========  ======  ======  ======  ==========================================================
bench       tt      ss      ff      run
==========  ======  ======  ======  ==========================================================
loop        1,289   349     366     bench_cpu_s printed by the clean-clone run
model       182     184     155     signoff sim runs of the same bench code, one corner each
line        120     153             signoff sim runs (ff not timed on its own)
detector    181     186             signoff sim runs (ff not timed on its own)
clocking    148     138             signoff sim runs (ff not timed on its own)
retimer     24      25              signoff sim runs (ff not timed on its own)
ripple              150             signoff sim run, ss only
logic       2                       no corners, RTL and model in Icarus
==========  ======  ======  ======  ==========================================================

The block bench figures were timed on their own while other simulations shared the machine, not taken
from the clean-clone run, whose report gives no CPU time a bench. The specification aims CI at 30 minutes,
which the eight-core run meets.

Sign-off with the flow, the noise bench and four faults
-------------------------------------------------------

A whole ``.ci/run`` on a clean clone of revision 289200a with ``../shared`` beside it, on eight cores here,
took 36 minutes and 8,240 CPU seconds (GNU time over the whole run: 8,183 s user, 56 s system), against
the budget of 10,000. The verdict was SIGNOFF OPEN, with the line's time-step check the one failed item,
listed in ``signoff/pending``, and the four faults caught. On two cores of the same speed that is about
70 minutes of CPU-bound work, under the 120 minutes in which a CI run must land; the two-core run itself
(``taskset``) was not made.

The last whole ``.ci/run``, on a clean clone of 1ade225 (the benches' netlist reading shared in one
function, with the same figures to the last digit), ran alone on the eight cores: exit 0, SIGNOFF OPEN with
the same failed item, four faults caught, 39 minutes and 8,796 CPU seconds (8,740 s user, 55 s system).
Every bench took 5 to 10% more CPU than in the run of 289200a, with the same work; the kernel's memory
daemon took 89 s of it.

CPU seconds of each bench and corner in the run of 1ade225, from a sampler that read every process's user
and system time from ``/proc`` every 3 s and grouped it by the run folder each process worked in. It counted
8,610 s in all; what it missed are the last seconds of each process and the short ones.

==============================  ======  ======  ======  =======================================
bench                           tt      ss      ff      notes
==============================  ======  ======  ======  =======================================
loop                            1,673   521     512     tt whole loop, ss and ff fallback
mismatch                        613                     eight seeds
detector                        362     373     352
noise                           273     256     263
model                           209     234     206
ripple                                  227
line                            181     200     186
clocking                        109     100     120
retimer                         51      49      56
flow                            470                     ORFS, flow bench and its fault together
fault fine_metal_grounded       530                     model bench at three corners
fault divider_stage_skipped     320                     clocking bench at three corners
fault vote_ignores_late         19                      logic bench
logic, tests and the rest       about 30
==============================  ======  ======  ======  =======================================

The area bench feeds no row, so ``signoff run`` did not run it (``make area`` runs it).

The release run (``signoff run signoff/strobe.toml --release``) of the same revision ran while another
whole CI run shared the eight cores. It used 10,047 CPU seconds of user time and 57 minutes, against
8,183 s of user time for the whole CI run alone, which runs the same benches and faults and little else.
Sharing the machine cost about a fifth more CPU time for the same work, so the 8,240 s of the lone run
leaves a margin of about that size to the budget.

A second whole ``.ci/run`` on a clean clone of 56b8b13 (289200a with the datasheet, these notes, the
pending list's unkeyed rows and two comments changed) ran at the same time as that release run. It passed
(exit 0, SIGNOFF OPEN with the same failed item, four faults caught) in 57 minutes and used 10,303 CPU
seconds (10,240 s user, 63 s system), over the budget because the two runs shared the cores; its figures
are not the budget's measure, the lone run's are.

Sign-off with the windowed detector and mismatch at every corner
----------------------------------------------------------------

A whole ``.ci/run`` on a clean clone of 7c5513b with ``../shared`` beside it ran on the eight cores
here, with one other loop run sharing them for its first half. It took 47 minutes and 10,276 CPU seconds
(GNU time over the whole run: 10,215 s user, 61 s system), under the budget of 11,000, and failed (SIGNOFF
FAIL, listed in the README). On two cores of the same speed that is about 86 minutes of CPU-bound work;
the two-core run itself was not made.

CPU seconds of each bench and corner, from a sampler that read every process's user and system
time from ``/proc`` every 3 s and grouped it by run folder. It started about three minutes after
the run, so the first minutes of the line, detector and mismatch benches and the whole of any
command that had finished by then are missing from it.

==========  ======  ======  ======  ==================================================
bench       tt      ss      ff      notes
==========  ======  ======  ======  ==================================================
loop        2,092   770     1,228   tt whole loop; ss and ff fallback (ff with retries)
mismatch    151     188     311     eight seeds (tt and ss started before the sampler)
detector    142     281     147
noise       274     264     274
clocking    234     226     233
line        190     196     183
model       178     194     162     stopped at its detector run (a missing cell)
ripple              217
retimer     46      46      52
divider     36      36      37      detector-pin stand-ins in place of four detectors
==========  ======  ======  ======  ==================================================

The faults took 522 s (``fine_metal_grounded``, the model bench at three corners) and 142 s
(``divider_stage_skipped``, the divider bench at three corners). The flow bench and the logic bench
were not caught by the sampler.

Against the run of 1ade225 (8,796 s) the mismatch bench now runs at three corners, the line and
clocking benches carry the split half-lines and the real detector's timing runs, and the ff
fallback makes some held runs twice or three times, because of the DIVCLK glitch that
stops them (design note on DIVCLK's glitch at e4). The divider bench went from 144 to 158 s a
corner to 37 s with stand-ins of the detector's pin.

Over the budget again at ca3ab4f
--------------------------------

A whole ``.ci/run`` on a clean clone of ca3ab4f with ``../shared`` beside it and an empty HOME ran
on the eight cores here on 2026-12-23 and took 54.5 minutes and 12,799 CPU seconds (GNU time:
12,724 s user, 75 s system), over the budget of 11,000. On two cores that is about 107 minutes of
CPU-bound work, under CI's 120 minutes but with little room. The run itself was not made on two
cores.

CPU seconds of each bench and corner, from the ``/proc`` sampler (every 5 s, grouped by run
folder, started with the run). It did not catch the logic and flow benches, and its sum is
11,613 s.

==========  ======  ======  ======  ===================================================
bench       tt      ss      ff      notes
==========  ======  ======  ======  ===================================================
loop        2,409   818     1,731   tt whole loop; ss fallback 4 held runs, ff 6 (with retries)
model       347     355     331     now runs whole (it stopped at its detector run before)
mismatch    336     355     325     eight seeds
noise       319     307     303
clocking    271     262     270     the real detector input cell on every clock
detector    162     327     175
line        223     231     220
ripple              246
retimer     48      51      57
divider     44      42      40      next-state latch, the real detector input cell
==========  ======  ======  ======  ===================================================

The faults took 848 s (``fine_metal_grounded``, the model bench at three corners, whose ss run
stopped early) and 135 s (``divider_stage_skipped``).

Against the run of 7c5513b (10,276 s) the model bench and its fault run whole at every corner
(about 900 s more, as their detector run no longer stops them), the detector fit reads its zero
crossing on the core's edge over 19 frames after a run that finds the driver's lag, and the ff
fallback makes six held runs, most of them twice (a trap run that stops where DIVCLK falls at e4,
then Gear). The budget is missed (``ci_cpu_budget`` in ``signoff/pending``). The largest cuts not
yet made are the ff held runs' failed trap attempts (about 100 s each) and the line table, which the
model bench and the loop bench each measure at every corner.

One fit a corner, and the ff bracket on trap alone, at 81f4a7e
--------------------------------------------------------------

Two changes cut the work of the loop bench:

* The model bench and the loop bench fitted the same cells at the same corner, each on its own
  (about 365 CPU s a corner: slave path, line table, clocking and detector runs). The first of the
  two to start now writes its fit into the run's ``fits`` folder, under a key made of the header, the
  fitted cells' subcircuits as netlisted (with every cell they instantiate), the decks, the scripts
  and the corner's settings, and the other waits on a file lock and reads it. Both print
  ``fit_reused``. The fitted parameters are the same either way: the two benches' fits at ca3ab4f
  agreed to the last printed digit.
* The ff held runs no longer stop and run again (design note on the unloaded controller pins), and
  the bracket starts on the right pair, so ff makes two held runs in place of six.

A whole ``.ci/run`` on a clean clone of 81f4a7e with ``../shared`` beside it and an empty HOME, on the
eight cores here on 2026-12-23: exit 0, SIGNOFF OPEN (42 of 43 specification items, the open
``line_time_step`` failed; four faults caught), 58.9 minutes and 11,842 CPU seconds (GNU time:
11,769 s user, 73 s system). That is still over the budget of 11,000, and on two cores about 99
minutes of CPU-bound work. The run itself was not made on two cores, where a bench that waits for
another's fit leaves its core idle for up to one fit (about 6 minutes a corner), so the two-core estimate with
those waits is about 108 minutes, under CI's 120.

CPU seconds of each bench and corner, from the ``/proc`` sampler (every 5 s, grouped by run folder;
it does not catch the logic and flow benches, and its sum is 10,577 s):

==========  ======  ======  ======  =======================================================
bench       tt      ss      ff      notes
==========  ======  ======  ======  =======================================================
loop        2,139   516     323     fit read from the model bench at every corner; ss 4 held
                                    runs, ff 2
model       354     374     339     the fit at every corner
mismatch    445     486     331     eight seeds, two ngspice runs at a time
noise       347     327     330
clocking    311     299     309
line        288     295     284
detector    219     383     234     two rates at ss
ripple              274
retimer     60      51      73
divider     51      50      54
==========  ======  ======  ======  =======================================================

The faults took 877 s (``fine_metal_grounded``, the model bench at three corners) and 122 s
(``divider_stage_skipped``).

Against the run of ca3ab4f the loop bench took 1,980 s less (tt 270 s, ss 302 s, ff 1,408 s), but the
block benches each took 9 to 37 % more for the same runs: the line bench 288 s at tt against 223 s,
the mismatch bench 445 s against 336 s, with no change to either. The loop bench's own printed CPU
for the same held runs at ss (112 to 118 s each) matches ca3ab4f's (100 to 116 s), so the block
benches' rise is the machine's, most likely from more of them running at once now that the ff loop
ends early. The budget is missed by 842 s (``ci_cpu_budget`` in ``signoff/pending``).

Cuts not yet made, largest first: the tt loop's 19 ns before the step (about 700 s of its 2,069 s,
in the model's step scenario as well, and the register writes there could be packed closer); the
noise bench's 288 kicks a corner (about 320 s a corner, for a stretch row); the mismatch bench's
seven nominal line runs a corner that find the lock code (about 100 s a corner).

Line rows at 0.75 ps and the model as built
-------------------------------------------

Since 81f4a7e the benches do more work a corner for the rows of findings R20, R23, R24 and R30. The
line bench reads every delay at 0.75 ps and checks that step against two runs at 0.5 ps. The loop
bench reads the static quarter error from held runs at 0.75 ps at every corner, tt included. The
model's fit finds the detector's balance on the core's FB edge at 4.0 GHz and EARLY's settling and the
blind rule at 5.0 GHz, and reads the taps' settling in its line table run. The model bench runs 100
preset and rate-change scenarios, the line bench moves a code in the quiet-window band at ss, and the
retimer bench sweeps a code past its closing latches.

With the whole ss loop in CI, a two-core run of 0be4170 (``taskset`` on two of the eight cores, other
runs on the rest) had used 10,496 CPU s after 89 minutes. The tt and ss loops were still running, and
the ff loop, the noise, clocking, retimer, divider, logic and flow benches and the faults had not
started, so the run was stopped and CI went back to the fallback at ss (``loop_whole_ss`` in
``signoff/pending``).

At fbd33c6, with the fallback at ss, a clean-clone run on six cores and one on two cores ran side by
side on 2026-12-24 and were both stopped early. The six-core run had counted 15,615 CPU s after 51
minutes, with the loop bench's held runs, the flow and the faults still to come. The two-core run had
counted about 5,400 s after 48 minutes. CPU seconds of each bench and corner in the six-core run when
it was stopped, from the ``/proc`` sampler:

==========  ======  ======  ======  ========================================================
bench       tt      ss      ff      notes
==========  ======  ======  ======  ========================================================
line        811     1,182   816     every delay at 0.75 ps, two runs at 0.5 ps
loop        1,223   1,150   965     stopped: tt in its whole loop, ss and ff in held runs
model       819     864     836     the fit at every corner, of which the detector part
                                    takes 420 to 470 s and the line table 310 to 380 s
mismatch    746     771     599     eight seeds
detector    331     668     354     two rates at ss
noise       388     419     410
clocking    353     295     231     stopped before its end
retimer     240     216     232     with the hold sweep
ripple              433
divider     71      66      61
==========  ======  ======  ======  ========================================================

Eight jobs at once slow each other down here. The line bench at tt, the same work in both runs, took
811 CPU s in the six-core run and 507 s in the two-core run of 9260b4e below, which had the
machine to itself.

Two changes followed. Neither moves a figure, because each part is the same simulation wherever it
runs:

* Each part of the model's fit (the line, the clocking and the detector) is stored under a key of the
  cells that it simulates, with the decks, the circuit files that they include and the scripts. The
  fault ``fine_metal_grounded`` patches the half-line alone, so its model runs read the clocking and
  detector parts from the clean run's fits and simulate only the line part again.
* The model and loop benches at one corner take the parts between them. A bench leaves a part that
  the other is fitting until it has done the rest, so on two cores the loop bench no longer waits idle
  for a whole fit.

The model's line table at 0.75 ps in place of 0.5 ps was tried as a third cut and dropped, because at ss
ngspice stopped it with "timestep too small" at 1.53 ns (``signoff sim signoff/strobe.toml model
--corner ss``).

The whole ``.ci/run`` of 9260b4e on a clean clone with ``../shared`` beside it and an empty HOME ran on
two cores (``taskset``, the other six cores idle) on 2026-12-24: exit 0, SIGNOFF OPEN (46 of 48
specification items, the open ``model_quiet_line`` and ``model_rate_step_error`` failed; four faults
caught). It took 173 minutes and 20,200 CPU seconds (GNU time: 20,130 s user, 69 s system). That is
over the 120 minutes in which a CI run on two cores must land, and over the project's 11,000 CPU
seconds (``ci_cpu_budget`` in ``signoff/pending``). In the fault's model runs the clocking and detector
parts were read from the clean run at every corner (``fit_parts_reused = 2``), and the fault was caught
as before (``rates_locked`` 4, 2 and 3 at tt, ss and ff).

CPU seconds of each bench and corner in that run, from the ``/proc`` sampler (it does not catch the
logic and flow benches nor the flow's fault, and its sum is 18,351 s):

==========  ======  ======  ======  =======================================================
bench       tt      ss      ff      notes
==========  ======  ======  ======  =======================================================
loop        3,765   1,451   944     tt whole loop 2,838 s for 55.3 ns, then a 0.75 ps preset
                                    run and two held runs; ss four held runs, ff two
line        507     807     562
model       755     760     707     the fit at every corner, parts shared with the loop bench
mismatch    521     607     569     eight seeds
clocking    534     480     509
detector    277     546     286     two rates at ss
noise       378     368     404
retimer     214     206     251     with the hold sweep
ripple              398
divider     82      102     102
==========  ======  ======  ======  =======================================================

The faults took 965 s (``fine_metal_grounded``, the line part of the fit at three corners, one after
another) and 226 s (``divider_stage_skipped``).

The run is long for two reasons. The work has grown to about 20,000 CPU s, and the tt loop bench is one
process of 3,778 CPU s that cannot start before the fit at tt, so even with more cores the run lasts at
least that long plus the faults. The whole tt loop took 2,838 CPU s for 55.3 ns here, against 1,626 s
for 50.3 ns in an earlier ``make lock`` on a fresh clone; the second core was busy throughout, and the
same benches took 8 to 60 % more CPU with eight jobs on the machine than with two, so the per-process
speed depends on what else runs. Cuts not yet made, largest first:

* The ss fallback makes four held runs (about 320 CPU s each), because the model settles two codes
  below the transistors' lock point there (detector edge offset in ``signoff/pending``). A model that
  balanced where the core does would save two.
* The tt held runs and the 0.75 ps preset run after the whole loop (about 850 s) could start while the
  whole loop runs, from a pair predicted by the model, if the bench ran them in a second process; that
  shortens the run, not its CPU.
* The fault's three model runs run one after another in the fault phase (965 s), and only the line
  part of the fit changes under it.
* The retimer's hold sweep (about 100 s a corner) feeds no row and could become a make target.
