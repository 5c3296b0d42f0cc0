Restart on LATE, HARM and long runs
===================================

In TRACK and LOCKED the controller moves the code one fine step a vote under a toggle of UPDATE, without
draining the lines. That is only safe near lock, where each half-line is quiet for about a quarter period
after an edge leaves it. So a tracking vote now steps the code only when it says the master is close, and
anything else sends the controller back to START and the drained search:

=============================================  ==========================  ==========================
vote the controller acts on                    TRACK                       LOCKED
=============================================  ==========================  ==========================
EARLY alone                                    one fine step up            one fine step up
no vote bit                                    one fine step down          one fine step down
LATE or HARM, whatever EARLY says              hold, restart               hold, restart
49th one-sign vote in a row                    hold, restart               step (run counts on)
one-sign vote reaching the loss count          (not used)                  hold, restart
past an end of the range                       hold, restart, then FAIL    hold, restart, then FAIL
=============================================  ==========================  ==========================

The held vote still toggles UPDATE, and the state goes to START one edge later, the same path that a
lost lock took before. While CTRL.freeze is set nothing of this happens. The code, the state and the
run count hold, LATE is ignored and HARM only sets STATUS bit 5.

Two details are worth knowing. First, the range end is checked ahead of the restart, because LATE or HARM
at code 0 asks for less delay than the line has. Such a vote counts as an end hit, so a clock too fast for
the shortest line still ends in FAIL after one restart, instead of restarting for ever. Second, only an
end hit sets the flag that turns the next end hit into FAIL. A restart for LATE, HARM or a long run leaves
the flag alone, and reaching LOCKED or writing CTRL.restart clears it, as before.

The TRACK limit of 48 steps comes from the line. The fine full scale must be 1.3 to 1.5 coarse steps, so
a coarse step is at most 63 / 1.3 = 48 fine LSBs. A walk longer than that has left the point the search
found by more than a coarse step, and the drained search finds the new one with the lines empty. The
model's tables have steps of 35 to 45 LSBs (note on fine re-entry). In LOCKED the loss count (LOCKCFG,
64 votes by default) still applies, and a run that began in TRACK keeps counting after lock is declared.
A 4 ps step of CLKB in lock takes 8 to 14 one-sign votes in the model, far below either limit.

What was seen
-------------

The design review found that after a register preset high in the range, or a rate change while locked,
the model's quiet-line check fired on every step of the walk (R20). We ran the logic bench's new cases
(model, tt, ss and ff parameter sets) on the previous controller, as at revision 973d45c:

* A TRACK preset at 5.0 GHz with the master between T plus LATE's threshold and 2T (13:6 at tt) walked
  down one step a vote with HARM high on every vote. The model's quiet-line check failed 742 times at tt,
  775 at ss and 478 at ff before the loop locked.
* After locking at 3.0 GHz and stepping the clock to 4.0 GHz, every vote read LATE, the loop walked down
  with LOCK high, and 16 votes later the quarter error was still 17.81 ps at tt (16.52 ps ss, 18.59 ps ff)
  against the 4 ps row.
* A TRACK preset 40 ps of master short of T/2 at 2.5 GHz was still walking after 76 steps, when the case
  stopped waiting, since nothing limited a run in TRACK.
* With REENTRY at 18, the 4 ps step in lock took 18 one-sign updates at ss where 7 were expected, because
  the down crossing moved the delay the wrong way (note on fine re-entry).

Cause
-----

TRACK and LOCKED trusted every vote to be near lock. A vote with LATE or HARM proves it is not, and the old
rule treated it as an ordinary down vote. A long run in TRACK means the same, and only LOCKED had a limit.

Fix
---

The rule in the table above. In the RTL the down selection now needs all three vote bits low, so a vote
with LATE or HARM selects neither step and is caught by the existing held-vote path. The ``take_harm``
flag is gone. The TRACK limit is compared from the registers one and two votes ahead, like the loss
count, and the next state picks between the two comparisons, so the vote pins still enter only their three
flops. REENTRY's default moved to 28 at the same time (note on fine re-entry).

Results
-------

Logic bench (``make -s logic-bench``, model with the tt, ss and ff parameter sets, controller of revision
2ad54e0), every case passing, 364 checks:

==========================  ==========================================================================
case                        what it shows at each of tt, ss and ff
==========================  ==========================================================================
``late_restart``            a TRACK preset that reads LATE, a rate step from 3.0 to 4.0 GHz in LOCKED,
                            and one forced LATE vote in LOCKED each hold the code, restart once
                            without arming FAIL and lock again within 1.5 us (122 to 129 ns)
``harm_restart``            the same for a TRACK preset that reads HARM alone at 5.0 GHz and one forced
                            HARM vote in LOCKED (98 to 103 ns)
``track_run``               the preset short of T/2 takes exactly 48 steps, and the 49th vote restarts
``step_in_lock``            a 4 ps step in lock takes 10 (tt), 8 (ss) and 14 (ff) one-sign updates, with
                            no restart and LOCK held
``freeze_votes``            frozen through the rate step, 50 votes reading LATE and one forced HARM move
                            nothing but STATUS bit 5, and the first vote after the freeze restarts
==========================  ==========================================================================

Every case of the bench also checks that no tracking vote with LATE or HARM moved the code or was
followed by anything but START or FAIL. The directed controller bench (``tests/rtl/tb_ctrl.sv``) checks
all eight vote patterns in TRACK and in LOCKED, four LATE and HARM restarts in a row without FAIL, LATE
and HARM at code 0 ending in FAIL after one restart, and the TRACK run edge by edge in both directions.

The ``registers`` case used to override to 5:20 at tt and 4.0 GHz and lock by tracking, which relied on
stepping down with LATE high. It now overrides to 4:20, 8 ps of master past T/2 and inside LATE's
threshold. The controller smoke deck's LATE vote now restarts, and its expected rows follow.

Timing
------

Routed controller, stock flow (``make flow``, RTL of revision 2ad54e0) at the library's corners. The
routing has no violations, and the clock period is 1600 ps.

========================  =========  =========
figure (ps)               slow       fast
========================  =========  =========
setup slack               21.70      38.00
hold slack                44.39      8.95
UPDATE at the port        277.65     127.97
========================  =========  =========

The worst setup path runs from ``harm_vote`` through the selection to CODE bit 1, which arrives 558.30 ps
after the edge against the 580 ps that the SDC allows. UPDATE arrives 3.10 ps later at slow than in the
timing file committed at 973d45c (274.55 ps). The clocking bench reads that file, and it has not been run
again with the new one.

What is not covered here: the transistor loop has not been run with this controller, and the band that
LATE cannot see (review finding R30, a master between the taps' settling limit and LATE's threshold at
5.0 GHz and ss) is not closed by this rule.
