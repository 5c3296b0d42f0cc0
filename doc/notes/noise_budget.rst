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
* Nodes at least five stages apart share a cycle, so 288 kicks fit in one transient of about 100 cycles.
  A kick's share is the shift two stages after its node, less the shift two stages before it when a kick
  further up shares the cycle.
* Edges are refined by a cubic through the four samples around each crossing, so that the 0.25 ps step
  moves an edge by well under 0.01 ps.
* The first set of nodes is kicked again at twice the charge. The rms sensitivity of the two differs by
  ``kick_linearity_pct``, about 1 to 1.5 %, so the kicks are small enough to be linear.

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
two equally sensitive nodes moves nothing, and that a missing or garbled grid or path file fails.

Results
-------

Schematic, the noise bench through ``signoff sim signoff/strobe.toml noise --corner C`` on 2026-12-22
with the circuits of revision af346eb (the bench was not yet committed). Femtoseconds rms, an estimate:

====================  =====  =====  =====
source                tt     ss     ff
====================  =====  =====  =====
receiver              66     101    51
slave half-line       156    262    105
output buffer         91     151    56
whole path            192    319    129
====================  =====  =====  =====

Flicker is under 6 fs at every corner: at 4.0 GHz the path is short enough that only the white noise of
the switching devices counts. The largest single sources are the two n devices of the slave's input stage
and of the buffer's entry stage (about 50 fs each at tt), then a p device at the turn of the fold-back
chain and the receiver's input device.

At ss the path misses the stretch row by 19 fs (0.319 ps). The slave half-line alone gives 262 fs there.
The figure falls with wider input stages, but the half-lines are identical, so a change to the input
stage moves the master's delays and every line row with it. No design change for it has been tried yet,
and the row is listed in ``signoff/pending``.

``make noise-plot`` runs the bench at the three corners and draws ``doc/jitter_by_source.png``. Each
corner takes about 235 CPU seconds.

What this leaves out
--------------------

* Noise of the supply, the clock source and the loop's own dither is not part of this figure. The
  loop's dither is a deterministic step of one fine code.
* The kicks sample each sensitivity at 12 moments and interpolate between them; a finer spacing was not
  run.
* The grid reads each device at one bias; body effect in stacks and the device's own charge at the
  kicked node are taken as in the reference cycle.
