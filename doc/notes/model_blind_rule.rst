The model's blind rule and the LATE fault
=========================================

What was seen
-------------

The model's detector gave the wrong sign for a lagging FB that fell less than the PFD's
precharge time before REF rose. At ss that was 32.6 ps, so at 5.0 GHz every lag above 67 ps read
as FB ahead of REF. The detector bench decides every error up to 70 ps right at 5.0 GHz at every corner,
so the model was wrong where the transistors are right.

The rule had been kept for the logic bench. Its planted fault (the vote rule leaving out LATE)
only shows where the detector gives the wrong sign and LATE is 0, and without the rule no search
trial landed there.

Cause
-----

The precharge time says when a PFD block is ready again near lock. It does not say when the
decision turns wrong, and nobody had run lags past the detector bench's 70 ps.

Fix
---

The model bench's fit now runs the detector at 5.0 GHz, with FB on the stand-in for the core's
edge, at FB lags of 60, 70, 80, 90 and 95 ps. The lag only grows from frame to frame, so FB's low
time never shrinks below what the detector bench's stimulus allows. At the longer lags FB rises after the
swap has opened (from 60 ps at ss, 90 ps at tt and 95 ps at ff), so the deck's swap timings find
no edge and ngspice logs those measures as errors. The fit accepts exactly these errors, in those frames, and reads EARLY's level alone
there.

``detector_blind_ps`` is T/2 less the largest lag up to which every lag was decided right. FB is
high for T/2, so this is the time both inputs are low before REF rises at that lag. The model
gives the wrong sign when a lagging FB fell less than ``detector_blind_ps`` before REF rose, so it
is wrong wherever the transistors have not been shown right, and nowhere else.

Schematic, model bench on revision 56bc13a (``make model-params``):

=====================================  ===========  ===========  ===========
figure                                 tt           ss           ff
=====================================  ===========  ===========  ===========
lags decided right at 5.0 GHz (ps)     60 to 95     60 to 80     60 to 95
``detector_blind_ps``                  5            20           5
former rule, ``precharge_ps``          23.38        32.64        17.21
=====================================  ===========  ===========  ===========

The former figures are those of the committed parameter sets before this change.

The LATE fault
--------------

With the fitted rule the model's detector is wrong only for a master between T less
``detector_blind_ps`` and T. Above T, FB comes ahead of the next REF edge, which gives the wrong
sign by nature, and HARM reads 1 there. So without LATE in the vote the model goes wrong only if
a search trial puts the master in those last few ps below one period.

``make -s logic-bench`` with the restart rule of the controller (LATE or HARM in TRACK restarts)
and the new parameter sets passes, and with ``tests/faults/vote_ignores_late.patch`` applied it
still reports ``failures = 0``. The same bench on the former parameter sets, with their precharge
times as blind times, catches the fault (three cold starts and four search guards fail). So the fault row is not caught
by the logic bench as it stands. A case that catches it needs a trial master in that sliver. At ss the 90 ps lag is decided
wrong, so the sliver is 20 ps wide, and at 3.6 GHz (T = 277.8 ps) the first coarse trial (8:0,
a master of 262.6 ps on the ss table) lands in it with LATE high and HARM low. The model's lock
from reset on the ss set at 3.6 GHz (``model_run`` with ``+scenario=reset_lock +rate_ghz=3.6``)
fails all 32 starts with the fault applied and locks every start in 0.131 us without it. At 3.5
GHz the same trial lies outside the sliver, and the faulty controller locks. A cold start at ss
and 3.6 GHz in the logic bench would catch the fault.
