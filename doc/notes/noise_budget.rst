Noise budget of the slave path
==============================

The specification asks for at most 0.3 ps rms of random jitter added by the slave path (a stretch row),
estimated from device noise and sensitivity. ngspice has no periodic noise analysis, and its devices make
no noise in a transient, so the noise bench (``scripts/noise_budget.py``) builds the figure from two
things it can simulate: how far the strobe edge moves when a small charge lands on a node at a given
moment, and how much noise current each device makes at the bias it has at that moment. Every figure
here is such an estimate, not a noise simulation.

The path
--------

``benches/noise_kicks.sp`` runs the receiver of CLK, the slave half-line at coarse 2 and fine 12 and the
output buffer at 4.0 GHz and tt, ss or ff, with each block loaded by its next stage as in the core: the
other taps of CLKI, the retimer and sampler loads on SQ, and the strobe wire into the clock pins of eight
read samplers. Standard input stages stand in for the flop pins, because the kit's flops with their
extracted wiring made the run four times as long. The receiver is counted, because its noise is on every
STROBE edge and the loop is far too slow to follow it.

Sensitivity from kicks
----------------------

A charge dropped on a node shifts every edge that passes the node after it. For a small charge the shift
is proportional to the charge, and the factor, read against the moment of the kick, is the node's
impulse sensitivity (in seconds per coulomb; the impulse sensitivity function of the general theory of
phase noise in electrical oscillators by Hajimiri and Lee, applied to one edge of a driven path).

* 24 nodes of the path are kicked, each with a charge of about 20 mV on its capacitance (0.02 to 0.4 fC),
  as a 1 ps triangle of current.
* Each node is kicked at 12 moments spread over the time its stage switches, from 5 ps before the edge
  leaves the stage two back to 3 ps after it leaves the next stage.
* A kick's share is read between two columns of the path record (one column a stage, from the clock
  pad to the far end of the strobe wire). It is the shift at the last column, two stages after its
  node, less the shift at the first column when a kick further up shares the cycle.
* Edges are refined by a cubic through the four samples around each crossing, so that the 1.25 ps
  maximum step moves an edge by well under 0.01 ps.
* Three nodes, one in each block (``x_rx.mid``, ``x_slave.x_e2.turn`` and ``x_buffer.b``), are kicked
  again at twice the charge. The rms sensitivity of the two differs by ``kick_linearity_pct``, 0.3 to
  1.5 % at the three corners, so the kicks are small enough to be linear.

Packing the kicks
~~~~~~~~~~~~~~~~~

The transient costs in proportion to its time points, so we put as many kicks in one cycle as can be
read apart. The first column of a kick is two stages before its node, or a later stage whose edge
crossed at least 3 ps before the kick, because a kick cannot move an edge that has already passed. The
3 ps cover the cubic fit, which reads up to two 1.25 ps steps past a crossing, and the half width of the
kick. Kicks share a cycle when each one's first column is at or after the last column of the kick
before it in the path. The script takes the kicks in order of their first column and puts each in the
first cycle that has room. For spans on a line this needs no more cycles than the most kicks that span
one gap between two columns, and a test checks that the schedule meets that bound.

As an example, at tt the edge leaves back0 53.4 ps after the clock pad. A kick on back0 at 57.4 ps is
read from back0 itself to the buffer's node ``a``, while its early kicks, from 34.5 ps on, are read from
back2. The busiest gap is the one between SQ and the buffer's node ``a``, which the four nodes of stage 9
span at all of their moments, so about 100 cycles is the floor for this way of reading the kicks.

At tt and ss the 324 kicks (288 plus the 36 at twice the charge) take 102 cycles, and at ff 104. The
kicks at twice the charge add no cycle at tt, four at ss and two at ff. With ``x_buffer.c`` in place of
``x_buffer.b`` they would add none, which has not been run. The earlier bench kicked fixed sets of nodes
at least five stages apart, 12 sets at 12 moments and the first set again, which took 156 cycles.
Twelve sets were already the fewest that rule allows, because stages 7 to 11 hold 12 of the nodes, so
packing the nodes more tightly would not have helped. A cycle now holds up to eight kicks, where it held
three.

Each kick moves the edge, so a later kick in the same cycle lands off its nominal moment against the
edge, by up to 0.45 ps at tt, 0.66 ps at ss and 0.32 ps at ff. The fixed sets had the same effect on a
smaller scale. We checked it by reading the sensitivity curves of the runs with the fixed sets at the
moved moments. The figure fell by 0.3 % at every corner for the fixed sets and by 0.2 to 0.3 % for the
packed cycles, so the packing adds nothing of note. Single samples on the steep part of a curve do
move, by up to about 0.05 ps of shift (``x_slave.fwd2`` just after its own edge, for example). At tt each
node's rms sensitivity stays within 7 % of the fixed sets', except ``x_slave.plate2`` (26 % lower),
whose samples are only a few hundredths of a picosecond.

The kicks are PWL current sources, one for each node. ngspice sets a PWL source's next corner as a
breakpoint only when the run stands on the corner before it. The bench writes the corner times with
every digit and fails if any corner is not a time point of the kicked run (the note "Kick stepped over
by the time step" has the failure that led to this).

Device noise
------------

``benches/noise_points.sp`` runs ``.noise`` on one-fin devices of each of the four models on a 15 by 15
grid of gate and drain bias, on the Sparse solver (``.noise`` is not run with KLU here). The density at
100 GHz is the white part, and the difference from 1 MHz is the flicker part, taken as K/f. Along the
reference cycle each device's density is read from the grid at its own gate drive and drain-source voltage
and scaled by its fins. ``.noise`` stops without an AC source at the input it names, which the first
version of the deck lacked, so the n gate source carries ``AC 1``; the bench reads only the output noise,
never a gain.

A device's noise current flows from its drain to its source, so its edge variance uses the difference of
the two nodes' sensitivities:

* white: sigma squared = integral of h(t) squared times S(t) / 2 over the cycle, with S the one-sided density;
* flicker: the density is taken as constant over the edge, so sigma squared = (integral of h(t) times the
  square root of K(t))\ :sup:`2` times ln(f2/f1), with f1 = 8 MHz, below which the loop follows the
  wander, and f2 = 2 GHz, half the sampling rate of the edges.

The tests in ``tests/test_noise_budget.py`` check both sums against known answers, that a current between
two equally sensitive nodes moves nothing, that kicks sharing a cycle are read apart, that a stepped-over
corner is found, and that a missing or garbled grid or path file fails.

Results
-------

Schematic, the noise bench through ``signoff sim signoff/strobe.toml noise --corner C`` on 2026-12-24
with revision 3c0444d. Femtoseconds rms, an estimate from kick sensitivities and device noise:

====================  =====  =====  =====
source                tt     ss     ff
====================  =====  =====  =====
receiver              67     102    52
slave half-line       154    261    103
output buffer         92     155    59
whole path            191    320    130
====================  =====  =====  =====

With the fixed kick sets (revision 973d45c, run the same day) the whole path read 192, 319 and 129 fs,
so the packing moved the figure by -0.5 %, +0.4 % and +0.2 %.

Flicker is under 6 fs at every corner: at 4.0 GHz the path is short enough that only the white noise of
the switching devices counts. The largest single sources at tt are the two n devices of the buffer's
entry stage (55 and 49 fs), the buffer's first p device (38 fs) and the n devices of the slave's input
stage (34 fs each).

At ss the path misses the stretch row by 20 fs (0.320 ps). The slave half-line alone gives 261 fs there.
The figure falls with wider input stages, but the half-lines are identical, so a change to the input
stage moves the master's delays and every line row with it. No design change for it has been tried yet,
and the row is listed in ``signoff/pending``.

Run time
~~~~~~~~

Nearly all of the bench's time is the kicked transient, and its cost follows its time points. The
grid of ``.noise`` points and the reference run take about 9 CPU seconds together. CPU seconds of each
``signoff sim`` command (user plus system, from GNU time) while other simulations shared the eight
cores, and the time points of the kicked transient:

======  =============  ============  ===================  ==================
corner  CPU s, before  CPU s, after  time points, before  time points, after
======  =============  ============  ===================  ==================
tt      342            213           37,905               26,441
ss      278            203           37,912               26,442
ff      303            232           37,893               26,872
======  =============  ============  ===================  ==================

Before is revision 973d45c and after is 3c0444d. The two ff runs shared the machine at the same time.
The same command at tt took 342 s and 369 s in two runs an hour apart, so the time points, 30 % fewer at
every corner, are the steadier measure of the cut.

``make noise-plot`` runs the bench at the three corners and draws ``doc/jitter_by_source.png``. The plot
in the repository was drawn from the fixed kick sets and has not been redrawn.

What this leaves out
--------------------

* Noise of the supply, the clock source and the loop's own dither is not part of this figure. The
  loop's dither is a deterministic step of one fine code.
* The kicks sample each sensitivity at 12 moments and interpolate between them; a finer spacing was not
  run.
* The grid reads each device at one bias; body effect in stacks and the device's own charge at the
  kicked node are taken as in the reference cycle.
