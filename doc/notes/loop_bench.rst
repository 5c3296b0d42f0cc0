Closed-loop bench
=================

The loop bench (``scripts/loop_bench.py``) is the model bench continued onto the transistor core. At each
corner it fits the model to that corner's blocks, picks from the fitted line table the code that puts the
master at T/2 + 4 ps at 4.0 GHz, and runs the core with that code held and CLKB 4 ps late, at the maximum
step of the runs that the model is compared with (2 ps where the whole loop runs, 0.75 ps in the fallback). Where two coarse codes reach that delay, the bench takes the higher fine code (up to 55),
so that the step's walk of 10 to 14 fine codes stays inside one coarse code. The fine code is trimmed by the master measured there, and the same measurement sets the
model's line offset (half the master in the core less the table's half-line delay at that code), because
the table's absolute delays do not hold inside the core. The model then runs its step scenario from the
trimmed preset: the preset protocol through the register port, CLKB 4 ps late until 17.0 ns and exactly
T/2 after (design note on the preset writes).

At tt the whole loop runs on transistors, with the controller in ngspice's d_cosim and the preset written
through REG_WE, REG_ADDR and REG_WDATA at the same times as in the model. ngspice stops the run two votes
after LOCK rises. A loop that never locks runs to a limit of 16 votes past the updates that the fine LSB
predicts for the step. The whole loop runs at a 2 ps maximum step, because its figures (lock, settling,
update counts, agreement and power) read no absolute delay.

The static quarter error reads an absolute delay, so at tt it comes from held runs at 0.75 ps, the step at
which the line bench's half-line stays within 0.3 ps of a 0.5 ps run. After the whole loop the bench makes
the same held-code bracket as the fallback below. It starts from the loop's final pair moved by the
master's change between the two steps, which a second preset run at 0.75 ps gives at the preset code (the
master reads shorter at the finer step, so the core balances on a higher code there).

At ff the whole loop takes over 30 minutes of one core (2,344 CPU s at 973d45c), so the bench uses the
specification's two-run fallback there. At ss it took 1,674 CPU s, but with ss whole a two-core CI run was on
course for over 120 minutes, after which a run does not land, so ss keeps the fallback in CI too (design
note on CI run time), and ``make loop-corners`` runs both corners whole. The model's run gives lock, settling and its final code pair. The core then runs with
each code of that pair held through the retimers (GATE low, then high, and no controller), CLKB exactly
T/2 after CLK, for ten reference cycles after the lines have filled, at a 0.75 ps maximum step. EARLY must call for more delay at the
lower code and for less at the upper one. When both calls point the same way, the pair moves one fine
step that way and the new code is run, at most six times.

Both runs use one definition of settling. The final dither pair is the span of the codes after the last
four votes, because inside the dead zone the code can cycle over three neighbours. Settling is the time
from the step to the first vote after which the code stays on that pair.

.. list-table::
   :header-rows: 1
   :widths: 24 28 48

   * - figure
     - run
     - meaning
   * - ``locked``
     - tt: transistors. ss, ff: model and transistors
     - tt: LOCK high at the end, a pair two or three codes wide, and the code on it from the vote at which
       LOCK rose. ss, ff: the model locked, EARLY brackets the lock point at the transistor pair, and
       DIVCLK counts eight CLKB cycles
   * - ``quarter_error_ps``
     - transistors, held code at 0.75 ps
     - slave delay (CLKI to SQ) less T/4, the mean of the two held runs at the bracketing pair. At tt it is
       printed only when the held runs bracket
   * - ``analog_power_mw``
     - transistors, tt only
     - mean power from the core supply over the votes after LOCK rose
   * - ``settling_mismatch_pct``
     - model against transistors, tt only
     - 100 (model settling less transistor settling) / transistor settling. It is printed only when the
       two final pairs agree within one fine code, because otherwise the offset fit is wrong
   * - ``sa_code_mismatch_cycles``
     - transistors
     - reference cycles in which lines A and S differ by more than 1.5 fine LSB from their fixed offset

Figures of one run only carry its name (``model_settle_ns``, ``transistor_pair_low``, and at tt
``held_pair_low`` for the held runs after the whole loop), and a line such as ``run of locked: ...`` names
the run behind each judged figure. The bench prints its own CPU time as
``bench_cpu_s``.

Held votes read too early
-------------------------

In the first held-code run at ss (code 95, master 124.3 ps against 125 ps) EARLY read 0 at the first read
after the lines had filled and 1 at the eight after it, so the call came out mixed and the pair could not
bracket. The detector and the samplers need about three reference cycles after FB's first edge to give a
valid EARLY. The votes of a held run are now read from four cycles after the fill, which leaves six reads
of the ten cycles.

Model agreement lost at a coarse edge
-------------------------------------

The first whole run at tt took the preset (4, 9), the code nearest mid-range. The transistors settled on
(4, 0) and (4, 1) after 10 updates (16.97 ns), the model on (3, 36) and (3, 37) after 17 updates
(33.98 ns), and settling_mismatch_pct came out at +100%. The two pairs are 0.29 ps of half-line apart by
the fitted table, so they agree within one fine code and the comparison stood.

The transistor loop locks with the master 0.36 ps above T/2, while the fitted model has no detector offset
(the detector bench's sweep changes sign between -0.1 ps and +0.1 ps) and locks at T/2. The transistors
stopped at fine 0 of coarse 4. The model voted once more, stepped down to coarse 3 at the re-entry fine 45,
which by the fitted table is 1.5 ps of half-line above (4, 0) because this coarse step is only 37 fine LSB
long, and walked nine more codes. So with the lock point at a coarse edge the settling time hangs on a
fraction of a code.

The preset now takes the higher of the two fine codes that reach the wanted delay, so the walk after the
step stays inside one coarse code. At tt this is (3, 46). The next whole run settled on (3, 36) and (3, 37)
in both the model and the transistors, in 15.98 ns and 14.97 ns (8 and 9 updates), so
settling_mismatch_pct was +6.7%. The missing detector offset remains, and a lock point near a coarse edge
at another rate or corner would show it again.

Controller outputs unknown at start
-----------------------------------

UPDATE came out of the dac bridge at half supply for the whole run. The controller's flops reset on the
falling edge of RST_N or on a DIVCLK edge with RST_N low, and RST_N was high from time zero, so neither
happened. The bench now holds RST_N low for 2.2 ns, which spans at least one DIVCLK edge whatever state the
divider starts in.

Line table points with no operating point
-----------------------------------------

Some code points of the line table (coarse 3 at tt) gave no DC solution, so their delay was missing and the
run failed. Code pins sat at VDD while the supply ramp began at zero. Every run now starts from rest
(``uic``) with the supply ramping up in 100 ps.

Line table paired the wrong edges
---------------------------------

At the top codes the half-line is longer than half a period at 4.0 GHz, and a measure from the fifth input
edge to the fifth output edge gave a negative delay. The output edge is now searched from the input edge
onwards.

Loop walked down without end
----------------------------

The first closed loop at tt voted late at every vote and walked the code down through a coarse step, past
lock, and on. Each half-line delays its falling edge about 11 ps more than its rising edge, so at lock FB
fell 26 ps after CLKI. The LATE flop sampled FB 24 ps after CLKI, read it high, and forced a late vote. LATE
now samples FB's rising edge about 24 ps after CLKBI and is retimed onto CLKI (see the vote samplers), and the
same run locked.

Runs of one bench share a folder
--------------------------------

``signoff sim`` empties the bench's folder before it runs, so a second corner started by hand deleted the
first corner's results. Corners of the loop bench are run together by one ``signoff sim`` call.

Time step collapsed at ff
-------------------------

The first ff run stopped with "Timestep too small" at 4.96 ns, just before GATE rose, with the preset code
(6, 43). The same deck ran with a 1 Gohm shunt on every node (``rshunt``) or with gear integration. The bench keeps
trap and adds the shunt, which draws under 1 nA a node at 0.735 V. Its effect on the other corners was not measured on its own.

Time step of the closed loop
----------------------------

The line bench shows that a 2 ps maximum step moves a half-line's delay by 0.8 to 1.5 ps against a 0.5 ps
step, well over the 0.3 ps the plan assumed. In the loop all three half-lines carry the same error, so the
quarter-phase error, which is the slave against half the master, should move much less. One tt run of the
loop bench at a 1 ps maximum step (outside CI, on the netlist before the half-line's rise and fall were
balanced) gave a quarter error of 0.13 ps against 0.26 ps at 2 ps, a settling time of 24 ns against 28 ns, and
12 updates for the 4 ps step against 14. The quarter error is well inside its row at either step, but the
update count moved by two, which the model comparison will have to allow for or avoid by running the loop at
1 ps. CI keeps 2 ps because a 1 ps loop doubles the run time.

A 1 ps step still reads the half-line up to 0.52 ps long at ff, so the figures that read an absolute
delay now come from runs at 0.75 ps (design note on the half-line time step). The whole loop stays at
2 ps. At tt the bench then brackets the lock point with held runs at 0.75 ps, starting from the loop's
pair moved up by the master's change at the preset code.

In the tt run of 6c59916 (schematic) the whole loop locked on 223/224 as before, with the model on the
same pair and settling 0.13% apart. The master at the preset code read 0.86 ps shorter at 0.75 ps than
at 2 ps, which moved the held pair up two codes, and 225/226 bracketed at the first try (EARLY 1 at 225,
-1 at 226, eight DIVCLK cycles each). The quarter error there is -1.32 ps, against -1.25 ps from the
slave over the 2 ps loop's last votes (now printed as ``transistor_quarter_error_ps``). The two agree
within 0.07 ps because at 2 ps all three half-lines read long together, so the loop balances one or two
codes lower and the slave's error cancels.

=======  ==============  ===========  ===============  ======================================
corner   held pair       moves        quarter error    run
=======  ==============  ===========  ===============  ======================================
tt       225/226         0            -1.32 ps         6c59916, after the whole loop
ss       91/92           1            -2.19 ps         2ff5cc9, fallback (model on 90/91)
ff       400/401         0            -0.74 ps         fe27e09, fallback (model on 400/401)
=======  ==============  ===========  ===============  ======================================

In the clean-clone CI run of 81f4a7e, with the held runs at 2 ps, ss bracketed on the same 91/92 at
-2.04 ps and ff on 393/394 at -0.80 ps. At ff the fallback's preset run now reads the master at 0.75 ps,
so the model's offset and its pair moved up with it.

Each run above was one ``signoff sim`` of the loop bench at one corner, with the fit made in the run
(the model bench did not run beside it). CPU seconds from the bench's own ``bench_cpu_s``:

=======================  =======  =======  =======
part                     tt       ss       ff
=======================  =======  =======  =======
fit                      410      334      358
preset run at 2 ps       62
preset run at 0.75 ps    134      116      158
whole loop at 2 ps       1,826
held runs at 0.75 ps     440 (2)  597 (3)  490 (2)
whole bench              2,871    1,046    1,005
=======================  =======  =======  =======

A held run costs about 200 to 260 s at 0.75 ps, against 100 to 120 s at 2 ps. The whole loop simulated
55.26 ns, 2 ns less than before the preamble was cut (57.25 ns and 2,003 s in a tt run of 1ae46ba).
