Controller vote path
====================

The controller takes EARLY, HARM and LATE into three flops of their own at every DIVCLK edge, and
nothing else loads those pins. At the same edge it registers three codes: the code the lines carry
(``base_code``) and its up and down steps with the fine re-entry (``up_code``, ``down_code``), computed
during the cycle before. CODE is a selection among the three by the registered vote, so a vote still
moves the code at the edge that takes it, and UPDATE toggles at that edge whatever the vote says. The
rest of the sequencer reads the registered vote and acts on it at the next edge.

What was seen
-------------

With the input delays measured by the clocking bench (the note on the controller's vote inputs), the
routed controller of revision 1e5a74d missed setup by 951.85 ps at the slow library corner and by
446.51 ps at the fast one. The worst path ran from ``harm`` through the vote rule, the fine step adders
and the state logic into ``state[2]``, about 1066 ps of logic at the slow corner.

Cause
-----

A vote reached the controller's flops only about 28 ps (ss, 5.0 GHz) ahead of the DIVCLK edge at the
clock pin, and every decision of the sequencer was taken from the vote pins in the same cycle. The
frame leaves room for an input buffer and one flop, about 67 ps with the clock latency.

Fix
---

The vote pins go into ``early_vote``, ``harm_vote`` and ``late_vote`` only. The table gives the
registers added, and ``target`` and the old ``code`` register are gone.

======================  =============================================================================
register                contents
======================  =============================================================================
``base_code``           code before the vote, and CODE whenever no vote is being applied
``up_code``             step up from it, or the reload target while a drain is under way
``down_code``           step down from it, or the reload target with the trial bit cleared
``step_vote``           the vote taken at this edge moves the code (TRACK and LOCKED, READY)
``take_up``             an up vote steps the code (it does not reach the run limit of its state)
``take_down``           a down vote steps, by the same rule
``trial_vote``          the vote taken at this edge decides a search trial at the next edge
``vote_frozen``         CTRL.freeze at the edge that took the vote, for STATUS bit 5
======================  =============================================================================

CODE is ``select_up ? up_code : select_down ? down_code : base_code``, where each select is an AND of
the vote flops and one ``take`` flag. A vote with LATE or HARM selects neither and restarts (note on the
restart rule), so the ``take_harm`` flag of the first version is gone. At the ends of the range the
step equals the code, so a vote that points past an end holds it. A search trial's vote decides only its
reload code, which the old design also applied at the LOAD edge, so the trial now resolves ``up_code``
or ``down_code`` at that edge and search timing is unchanged (four cycles a trial). The run comparisons
for the next vote are made from the registers one and two votes ahead, so the counted vote only picks
between them.

These decisions now come one DIVCLK cycle after the vote's edge, where they used to come at it:

==================================  ==================================================================
decision                            effect
==================================  ==================================================================
lock declared (TRACK to LOCKED)     LOCK rises one cycle later, the code is the same
LATE, HARM or a run limit           the code holds at the vote's edge under the UPDATE toggle, LOCK and
                                    the state drop at the next edge
range end in TRACK                  the code holds at the vote's edge, restart or FAIL at the next edge
reversal history, run count         counted one edge later, and LOCKCFG's reversal count applies from
                                    the vote at the write's edge, one vote earlier
STATUS bit 5 (HARM while frozen)    set one edge later
==================================  ==================================================================

A register write (restart, disable or an override load) at the edge after a step vote takes precedence
over that vote's count, as it used to over a vote at its own edge. The only thing that differs is that a
lock the vote would have declared never shows on LOCK. A freeze written with a vote still counts that
vote, and the vote at the edge that clears the freeze is dropped, as before.

The directed bench ``tests/rtl/tb_ctrl.sv`` takes the new edges (the held vote, then the state change),
checks that an UPDATE toggle with an unchanged code is always followed by a restart or FAIL, and
freezes a search on a trial's vote edge with the frozen votes spoiled, so the trial must keep its own
vote. A comparison in Icarus against the previous controller (as at revision 1e5a74d), over 400 random
vote sequences from random override presets, gave the same CODE at all 72,341 edges up to the first
restart, the same code at each of the 388 restarts and FAILs with the state following one edge later,
and LOCK exactly one edge late throughout.

GATE waits an edge after a step vote
------------------------------------

The logic bench's ``registers`` case then failed one check. An override load from LOCKED moved lines A
and S while an edge was still inside them (model invariant). At the edge that started the drain the
``take`` flags fell and the candidates took the new target at once, and for a moment CODE showed the
target while GATE fell and made the retimers transparent. CODE can change like this at the edge after
any step vote, which does no harm while GATE is high, because no UPDATE toggle is pending then (a
toggle is taken within about four reference periods). So GATE now falls only at an edge whose cycle
before had no step vote. After a step vote a restart, disable, override or a lost lock keeps GATE high
for one more edge, and the code loads one edge later than before. A drain from the search or from
START is unchanged.

Timing
------

Routed controller, stock flow (``make flow``), with the measured input delays, 20 ps uncertainty and
5 % derate. The previous figures come from the note on the controller's vote inputs and from
``flow/controller_timing.sp`` as committed at 250bf06, both with the RTL of 1e5a74d. The new ones come
from the revision that adds this note.

=========================  ==================  ==================
figure (ps)                previous RTL        this design
=========================  ==================  ==================
setup slack, slow          -951.85             54.77
setup slack, fast          -446.51             30.83
hold slack, slow           55.11               42.62
hold slack, fast           13.37               8.02
UPDATE at the port, slow   266.76              275.80
UPDATE, typical            174.38              180.08
UPDATE, fast               122.91              127.35
CODE at the port, slow     (a flop output)     729.86
=========================  ==================  ==================

The worst setup path is now a vote pin into its flop through one input buffer. UPDATE is still a plain
flop output but arrives 9.04 ps later at slow (5.70 ps typical, 4.44 ps fast), mostly clock latency
(4.43 ps more at slow), because the controller has 105 flops in place of 86 and the clock tree grew.
On the clocking bench's 39.2 ps of update slack at ss and 5.0 GHz that would leave about 32 ps, an
estimate that the bench has not yet measured.

CODE is late against the retimer
--------------------------------

The SDC gives every output 320 ps of external delay, so the tools accept CODE up to 1260 ps after the
edge, and they placed the selection with extra buffers on the heavily loaded vote flops. The latest CODE
bit reaches the port 729.86 ps after DIVCLK at the clock pin at the slow corner (467.99 typical, 322.52
fast). A first version made the loss-run comparison inside the selection, and CODE came at 1093.55 ps,
which is why the ``take`` flags now carry it from the edge before. The retimers' A latches open when FB falls before the third MID edge, 3.5 T after e0, which is
700 ps at 5.0 GHz, and DIVCLK follows CLKBI by 41.8 ps at ss. CODE therefore arrives about 70 ps after
the latches open at ss and 5.0 GHz, and QA has that much less than its quarter period to settle. This
is an estimate from the routed timing and the frame, not a simulation.

The constraint that describes the retimer is

.. code-block:: tcl

   set_output_delay -max 1000 -clock divclk [get_ports {code*}]

which asks for CODE within 580 ps of the edge. A trial run of the same flow with that line added met
every row (setup slack 23.56 ps slow and 29.66 ps fast, route violations 0), and the latest CODE bit
arrived at 556.44 ps at slow (363.09 typical, 255.88 fast), about 100 ps before the latches open. The
line is not yet in ``flow/constraint.sdc``.
