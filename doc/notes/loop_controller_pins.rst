The loop deck left the controller's pins unloaded
=================================================

What was seen
-------------

In the clean-clone CI run of revision ca3ab4f the loop bench at ff bracketed its lock point at codes
389/390, four fine steps below the model's 393/394, in six held runs that took 1,387 CPU s. Five of
the six runs stopped with "Timestep too small" under trap about 1.664 ns in, where DIVCLK falls at
e4, and the bench then made them again with Gear, or with Gear at reltol 1e-4: codes 393, 394 and
391 finished only with the tighter Gear, 392 and 390 with Gear, and 389 with trap.

The same netlists run outside signoff (the bench's own held-run code on the CI run's ``header.spice``
and ``cells.spice`` at ff, one run a code and method) show that the method moves the figures that
the bracket reads:

=====  ===========================  =============  ==============  =====  ========
code   method                       master (ps)    slave (ps)      call   CPU (s)
=====  ===========================  =============  ==============  =====  ========
389    trap                         122.80         61.04           +1     171
389    Gear, reltol 1e-4            124.52         62.00           -1     191
389    Gear                         stopped                               124
393    trap                         stopped                               119
393    Gear                         stopped                               91
393    Gear, reltol 1e-4            125.78         62.58           -1     191
=====  ===========================  =============  ==============  =====  ========

At one code Gear reads the master 1.7 ps longer than trap, more than five master fine steps
(0.31 ps each at ff). The bracket compared codes run with different methods, so it walked down to
where the one trap run called for more delay. Its pair was a figure of the integrators, not of the
core.

Cause
-----

DIVCLK, EARLY, HARM and LATE leave the core for the controller, and the loop deck (the held runs
and the whole loop alike) gave them no load at all, where the clocking, divider and model decks give
each the controller's input pin (1 fF) and the wire. DIVCLK's output inverter (3 fins a side) then
drives little more than its own drain, and its edge at e4 at ff is faster than the solver can follow
at the 2 ps maximum step.

Fix
---

The loop deck loads the four controller inputs as the block benches do: a standard-cell input pin
(the flow buffers each of these ports with a BUFx2 or BUFx4, 0.534 and 0.539 fF in the TT library),
rounded up to 1 fF and spread like every passive, and the wire. The held runs no longer try another
method: each run of a bracket uses the deck's trap, and a run that stops fails the bench.

With the load, trap finishes at every code tried at ff (same netlists, outside signoff):

=====  =============  ==============  =====  ========
code   master (ps)    slave (ps)      call   CPU (s)
=====  =============  ==============  =====  ========
391    123.42         61.35           +1     146
393    124.04         61.63           +1     142
394    124.36         61.78           -1     138
=====  =============  ==============  =====  ========

These runs had 1 fF and no wire on DIVCLK alone; a run of code 393 with 0.15 fF gave the same
figures to 0.001 ps. The ff bracket is then the model's own pair, 393/394, in two held runs, and
its quarter error (61.63 + 61.78) / 2 - 62.5 = -0.80 ps.
