Closed-loop bench
=================

The loop bench (``scripts/loop_bench.py``) first measures one loaded half-line at the corner, at its two end
codes and then at four coarse codes around the wanted delay, picks the code that puts the master at
T/2 + 4 ps at 4.0 GHz, trims it in the core, and starts the whole core there with CLKB 4 ps late. After 10 ns
CLKB steps to exactly T/2 after CLK. ngspice stops the run when LOCK rises and then runs on for 4.6 votes, so
the last four votes of the run read LOCK high. A loop that never locks runs to a limit of 16 votes past the
updates that the fine LSB predicts for the step. The failures below were met while bringing it up.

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
(6, 43). The same deck ran with a 1 Gohm shunt on every node (``rshunt``) or with gear integration. We keep
trap and add the shunt, which draws under 1 nA a node at 0.735 V. Its effect on the other corners was not measured on its own.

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
