The frame with FB ahead decided late at ss
==========================================

The clocking bench's timing runs give FB a small error of each sign at the detector and time the
decision, the rank and the controller's capture from it.

What was seen
-------------

In the CI run of revision a57d971 the clocking bench at ss found no decision at any rate. The
measures ``t_decided`` (EARLY_IN rising after REF falls at 6.5T in the frame with FB ahead) and
``t_early`` found nothing, so every frame counted as lost, and rows ``late_sampler``,
``harmonic_sampler``, ``vote_rank``, ``vote_setup_distance``, ``vote_hold_distance`` and
``vote_fresh`` had no value at ss. The same run again on those circuits gives the same
(``signoff sim`` at ss, schematic). EARLY_IN stayed low through both frames, so neither its rise nor
its fall could be found: the frame with FB ahead was decided late.

Cause
-----

The bench took FB 2 ps behind and 2 ps ahead of CLKB at the sources. FB's driver puts it about
1.0 ps later at the detector's pins than at its source at ss, so at the pins FB was 3.0 ps late and
only 1.0 ps early (``fb_lag_at_detector_*`` and ``fb_lead_at_detector_*``). We read the sense nodes
just before DECIDE rises in a 5.0 GHz timing run at ss (a copy of the bench's deck, not kept). SU
minus SD was -3.2 mV with FB 1.02 ps ahead and -83.4 mV with FB 3.01 ps behind, which is
19.9 mV/ps with its zero at 1.18 ps of FB lead. The detector balances FB against CLKBI where its
two pin stages switch together, and FB and CLKBI come from differently loaded drivers, so their
edges differ in shape and the pin stages do not switch at their 50 % crossings. Before each pin
had its own ``line_input`` stage that zero lay 0.28 ps from equal crossings at tt (design note on a
1 ps error decided late), so 2 ps at the sources was enough on both sides.

For this bench the stimulus was at fault. In the core the loop locks where the detector balances,
so the errors near lock lie about that zero, and the detector bench, which drives both pins alike,
reads its flip point at 0. The offset itself stays a property of the core. It was also why the ff
held runs of the loop bench at 2ee4354 did not bracket their pair within six moves, before the model
took the offset from FB on the core's edge (design note on DIVCLK's glitch at e4).

Fix
---

The timing runs now take FB's errors about ``fb_zero`` of FB lead at the sources, 2 ps, which is
where the detector balances at ss (1.0 ps of FB's driver and 1.18 ps at the pins). FB is then
fb_error (2 ps) behind that point in the first frame and ahead of it in the second. At ss the pins
now see FB 1.04 to 1.09 ps late and 2.98 to 3.04 ps early, about 2.2 ps and 1.8 ps either side of
the zero, and every frame is decided right.

Results
-------

Clocking bench, schematic, ``signoff sim signoff/strobe.toml clocking`` at each corner on revision
984aebb, which also has the divider's next-state latch and the detector's own input cells on CLKBI
and FB in the function run. Figures at 5.0 GHz unless named otherwise; the distances and
``vote_fresh`` are the least over 2.5, 4.0 and 5.0 GHz. CPU is the user time of the whole
``signoff sim`` run.

==================================  =======  =======  =======
figure                              tt       ss       ff
==================================  =======  =======  =======
FB late at the pins (ps)            0.72     1.04     0.51
FB early at the pins (ps)           3.24     3.04     3.36
``frame_ok`` at each rate           1        1        1
``late_ok``, ``harm_ok``,           1        1        1
``rank_ok``
``vote_setup_distance_ps``          111.05   116.53   108.98
``vote_hold_distance_ps``           1473.41  1457.30  1478.99
``update_slack`` (ps)               143.73   35.88    204.16
``decision_slack`` (ps)             137.90   115.80   149.19
``early_settle`` (ps)               79.58    109.16   63.29
``vote_enable_setup_ps``            47.82    23.38    63.35
``vote_enable_hold_ps``             43.23    62.53    30.72
``vote_fresh_ps``                   137.90   35.88    149.19
CPU (s)                             243      215      226
==================================  =======  =======  =======

Every row of the bench is met at every corner. The least setup distance lies at 5.0 GHz at each
corner. At ss ``vote_fresh`` is set by UPDATE against MID (35.88 ps), not by the decision, and
the rank's own enable gate settles 23.38 ps before CLKI rises.
