Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and the
plan was fixed after it. A second set of cases was found later by reading the plan and the specification.
Each finding is kept below with the case that failed, its severity, what was done about it and the test or
run that covers it now. "Not yet covered" means the part that would cover it is not built; such parts are
listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The SAFF was clocked after both PFD pulses had ended, so at ss and 4.0 GHz it compared two equal
       levels for errors of 0.5 to 2 ps and its decision came from its own offset.
     - high
     - Each pulse discharges its own precharged sense node for its width, and the SAFF compares the two
       nodes after both pulses. Integrator and SAFF input pair are built from repeated instances.
     - Detector bench dead-zone sweep at every corner (errors of 0.05 to 2 ps, both signs). Mismatch
       bench (eight seeds in CI, forty in ``make mismatch``, which reads 2.91, 3.68 and 2.80 ps
       at tt, ss and ff against 6 ps at c9d554d).
   * - R2
     - A coarse trial could land in the PFD's blind zone (5.0 GHz, tt, coarse 8 gives a master 94 ps late
       with HARM low), and a wrong "early" ends the search near one period.
     - high
     - LATE sampler: FB sampled on CLKI delayed about 20 ps. A trial is late if EARLY is 0, HARM is 1 or
       LATE is 1.
     - Row late_sampler (clocking bench, threshold 20.5 ps tt, 32.1 ps ss, 14.8 ps ff). LATE now reads FB's
       rising edge against CLKBI, because the half-lines stretch FB's high phase. Logic bench case
       ``search_guards`` (ss and tt at 5.0 GHz, trials decided by HARM and LATE) and the fault
       ``vote_ignores_late``.
   * - R3
     - The harmonic cap did not add up across corners and doubled wire, and HARM is blind above two periods.
     - medium
     - The bound the search needs replaces the cap: coarse step at ss under 3T/32 = 18.75 ps at 5.0 GHz.
       One restart before FAIL.
     - Row coarse_step_slow (line bench, 12.4 ps at ss). Logic bench case ``no_lock`` (one restart, then
       FAIL) and row ``logic_calibration_failure``.
   * - R4
     - The code bus reached the retimers at an uncontrolled phase, so at 5.0 GHz lines A and S could latch
       different mixes of an old and a new code.
     - high
     - CODE is held steady and a one-bit UPDATE toggle is synchronised on MID. A and S take one latch bank,
       loaded at a MID edge, and B copies it after the next FB edge.
     - Row slave_carries_master_code (loop bench, reference cycles in which the A and S delays differ by more
       than 1.5 fine LSB) and row retimer_glitch_free.
   * - R5
     - Lines were not quiet during a search (5.0 GHz, ss, coarse 8 is longer than T/2), and in TRACK a DFF
       plus decoder missed the 50 ps window.
     - high
     - GATE drains the lines around a code change in the search modes. In TRACK the retimer latches
       change just after the line's own edge.
     - Rows retimer_load_settle and line_quiet_window (40.5 ps at ss since the half-line code latches,
       see R11).
   * - R6
     - With a 5-bit fine code a 4 ps step settled in 4 updates, so one update was 25% of the settling time
       and the 20% agreement row could not be resolved.
     - medium
     - 6-bit fine code, settling timed from the first vote after the step in both runs, preset code from
       the bench's own line measurement.
     - Loop bench prints step_updates beside the settling time, and row ``model_agreement`` at tt
       (17.7%).
   * - R7
     - The closed loop was too short to see lock at ff and CI was too long, and the plan read as a
       two-cycle loop latency.
     - high
     - One-cycle latency (vote read and code registered on one DIVCLK edge), run length from the measured
       LSB until LOCK has held for four votes, 2 ps maximum step checked against 0.5 ps on the line bench.
     - Loop bench prints simulated_ns, votes_after_step and locked, and stops 4.6 votes after LOCK rises.
       Row line_time_step is missed (0.8 to 1.5 ps against 0.3 ps, listed in ``signoff/pending``). A loop
       run at 1 ps moved the quarter error by 0.13 ps and the update count by two (design note on the
       closed-loop bench). CI on two cores ran past the loop's time-out. The two-run fallback at ss and
       ff (R9) brought the whole sign-off under the CPU budget (design note on CI run time).
   * - R8
     - The ripple budget assumed a 22 ps output buffer, but the buffer drives about 27 fF.
     - medium
     - Budget 100 ps of supply-sensitive path. Low-threshold buffer stages near fanout 4.
     - Row supply_ripple_jitter (ripple bench at ss).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In START the lines are drained, so MID and FB stop and retimers clocked by them can never load the
       search codes. At power-up a retimer holding no tap gives no MID edge and locks up.
     - high
     - The retimer latches are static and transparent while GATE is low, and GATE comes straight from the
       controller without retiming.
     - Row retimer_gated_transparent (retimer bench), and the model's invariant checks in every logic
       bench search (lines A and S never carry different codes at a CLKI edge).
   * - S2
     - With CLKB left 4 ps off after the step, the closed loop measured a static quarter error biased by
       2 ps.
     - medium
     - The loop starts with CLKB 4 ps late and the code preset to match, then CLKB steps to exactly T/2
       and the quarter error is measured after the loop has settled there. The preset is trimmed on the
       master delay measured in the core, so the loop starts settled (the line table alone left it 2.1 to
       2.8 ps off).
     - Rows static_quarter_error and lock_corners (loop bench), and the synthetic-run tests of its
       measurement.
   * - S3
     - A 4 ps step in LOCKED at ff needs about 15 one-sign votes, so a loss count of 16 dropped LOCK and
       stopped the strobe just as tracking finished.
     - medium
     - Loss count default 64 votes.
     - Behavioural loop testbench case at the ff table with the step applied in LOCKED.

Review of the first closed loop
-------------------------------

After the first loop landed, its netlists, benches, pending list and a clean-clone sign-off run were read
again, and the new parts of the plan (search, registers, model, run time) went to a reviewer who had only
the specification and the plan. The numbering follows the plan's own review table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The whole sign-off took 13,090 CPU seconds, about 110 minutes on two cores, before the model,
       logic, mismatch, fault and flow benches were added, against a 120-minute landing limit.
     - high
     - Whole transistor loop at tt only, the specification's two-run fallback at ss and ff, doubled wire
       as ``make wire2``, and block benches that simulate only what their rows read.
     - CPU table of the clean-clone run in the design note on CI run time.
   * - R10
     - At ss the SAFF clock comes 2.5 ps after the later PFD pulse ends, and with doubled wire it comes
       before, so errors of 45 to 70 ps get the wrong sign.
     - high
     - The integrator has two halves that take alternate REF cycles, chosen by a REF/2 toggle, each with
       its own SAFF, so integrate, decide and reset each get a whole period. Each PFD block now
       precharges while its own clock is low. At ss with doubled wire the margin is 43.9 ps and the sign
       reach 70 ps (detector note).
     - Row ``detector_saff_margin`` (at least 15 ps, every corner, detector bench); the detector bench at
       ss with doubled wire in ``make wire2``.
   * - R11
     - The last tap-select node settles 79.1 ps after the MID edge at ss against a 50 ps quiet window, so a
       tracking update at 5.0 GHz can put a runt on MID, FB or SQ.
     - high
     - Each half-line latches its ten code pins, transparent only while back0 is low (OUT high) or GATE is
       low, with the predecode behind the latches. The taps settle 40.5 ps after MID at ss and 45.2 ps
       with doubled wire, and no extra MID edge follows a load (design note on the half-line code latches).
     - Rows ``line_quiet_window`` and ``line_extra_edges`` (line bench, every corner for the edge count);
       the line bench at ss with doubled wire in ``make wire2``.
   * - R12
     - The dead-zone figure is the detector sweep's smallest error (0.25 ps), so it can't tell 0.01 ps
       from 0.24 ps.
     - medium
     - The detector bench sweeps errors of 0.05, 0.1, 0.25, 0.5, 1 and 2 ps of both signs. Every corner
       reads 0.05 ps, so without mismatch the zone lies below the sweep's grid. The mismatch bench
       prints each seed's detector offset.
     - Detector bench (row ``detector_dead_zone``); mismatch bench (``offset_sigma_ps``).
   * - R13
     - A model that switches at zero error settles a different number of updates from the transistors,
       which settle at their own offset.
     - high
     - The model takes the detector's zero crossing and the receivers' skew from transistor runs at its
       corner. The zero crossing is read with FB on a stand-in for the core's slow FB edge, because
       the balance moves with the difference between the pin edges (design note on the balance moved
       by FB's slow edge). Settling times are compared only when both final dither pairs agree within
       one fine code.
     - Loop bench at tt (``settling_mismatch_pct`` printed beside both pairs).
   * - R14
     - A fallback that is all model would not show a detector offset that only the transistors have.
     - high
     - The transistor run holds the model's final pair with no controller and checks that EARLY calls for
       more delay at the lower code and less at the upper, stepping the pair until it does, and that
       DIVCLK counts eight CLKB cycles. The static quarter error at ss and ff comes from that run. Each held
       run reads the one vote that the rank takes in its frame, as the controller would (design note on
       held-code calls).
     - Loop bench at ss and ff.
   * - R15
     - With freeze set in LOCKED every vote has one sign, so after 65 votes LOCK fell and the lines were
       drained.
     - medium
     - While frozen the code, state, lock window and loss count hold, and HARM only sets STATUS bit 5.
     - Logic bench case ``freeze`` (200 one-sign votes) and the controller's unit bench.
   * - R16
     - The tt loop ran past 30 minutes, and four votes of LOCK high proved nothing about holding.
     - medium
     - The step comes at the first valid vote after the preset, the run stops two votes after LOCK
       rises, and the hold is the code staying on its final pair.
     - Loop bench at tt, and the held-pair tests of its measurement.
   * - R17
     - The line table's delays are not the core's, so a model fitted to the table alone settles 5 to 10
       fine codes away from the transistors.
     - high
     - The model takes the line's shape from the table and its absolute offset from the master measured
       in the core at the preset code, at the loop's time step.
     - Loop bench at tt (both final pairs printed).
   * - R18
     - The PFD blocks are not the named cascade of a p-precharge stage, an n-precharge stage and an
       inverter.
     - medium
     - The literal 16-transistor cascade was built and run at ss with doubled wire beside the block kept.
       Its pulses ended later (80.3 ps against 66.3 ps after the later clock edge at 55 ps of error) and
       did not end within the cycle from 60 ps of error, so the kept block is the faster one. The
       detector note shows stage by stage how the kept block maps onto the cascade.
     - Detector note (comparison table); detector bench rows at every corner.

Review of the built design
--------------------------

With every part built, the netlists, benches, controller and model were read again, the model was run on
cases that the benches do not hold, and the mismatch bench was run on seeds that the project had never used.
The changed plan then went to one more reviewer (R27 to R30). The mismatch row is judged at every corner
again, because the specification names no corner for it. R20, R23, R24, R25 and R30 are built, and what
they still miss is listed in ``signoff/pending``. R26 belongs to the doubled wire, which is not met yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The controller read its votes at an instant that nothing controlled. EARLY could change every
       reference cycle and the vote flops resampled it on every CLKI edge, while DIVCLK read it 87 ps (tt)
       to 135 ps (ss) after a change, modulo T. At some rate and corner the capture fell on a change that
       fans out into more than 20 flops.
     - high
     - A vote rank on CLKI, enabled by VOTE_EN (the divider state entered at e7 through the first toggle
       alone), samples EARLY, HARM and LATE at 7.5T, so the votes change once a DIVCLK period. The
       controller takes them into three flops of its own at the port (design note on the controller's
       vote path), and the flow's SDC takes its input delays from the clocking bench (-max 1565 ps,
       -min 1528 ps).
     - Rows ``vote_rank``, ``vote_setup_distance`` and ``vote_hold_distance`` (clocking bench, every
       corner at 2.5, 4.0 and 5.0 GHz, at least 100 ps). The least distances are 114.2 ps before the
       edge (ff, 5.0 GHz) and 1447.9 ps after it (ss, 5.0 GHz). Flow rows with the measured input delays
       (setup slack 33.34 ps slow and 38.95 ps fast, hold 44.26 and 8.65 ps).
   * - R20
     - Tracking from far away changes codes under travelling edges. After a preset high in the range or a
       rate change from a low rate to a high one, TRACK walked one fine step a vote under UPDATE with the
       half-lines far past their quiet window (13,931 quiet-line failures at tt in the model's presets).
     - high
     - In TRACK and LOCKED a vote with LATE or HARM restarts the acquisition through START and the drained
       search, and TRACK restarts at its 49th one-sign vote in a row (more than a coarse step's worth of
       fine steps). The freeze rule, the loss count of 64 and FAIL after one restart are unchanged, and
       only a hit on the end of the range arms FAIL (design note on the controller's restart).
     - Logic bench cases ``late_restart``, ``harm_restart``, ``track_run``, ``freeze_votes`` and
       ``step_in_lock`` (a 4 ps step in lock with each corner's parameters, where no restart may fire),
       all passing. Model scenarios at every corner (96 presets and four rate changes), rows
       ``model_scenarios_locked`` (0 misses at every corner) and ``model_quiet_line``: 3, 164 and 3
       failures at tt, ss and ff, listed in ``signoff/pending`` with their causes (a preset above two
       periods at ss, the R30 band, an update in flight at a rate change).
   * - R21
     - The mismatch row passed on a lucky draw. Eight seeds gave 5.49 ps at tt and forty gave 8.30 ps,
       and at ss eight other seeds gave 10.75 ps (A 2.33, B 2.51, S 1.66 and the detector 3.03 ps, one
       sigma). The half-lines spread 1.4 to 2.0 ps against a budget of 1.2 ps.
     - high
     - The half-lines carry their rising edges through single-fin repeats in elements 0 to 8, with the
       input stage and the receiver split the same way (design note on half-lines that average their
       devices). One windowed detector replaces the two halves (R27). The mismatch bench runs at tt, ss
       and ff.
     - Row ``mismatch_quarter_error`` at every corner (eight seeds in CI), and ``make mismatch`` with
       forty seeds at every corner, recorded in the README: 2.87 ps (tt), 3.54 ps (ss) and 2.80 ps (ff) at
       7c5513b.
   * - R22
     - The dead zone was shown for one integrator half only. One half never decided an error between
       -0.05 and -0.5 ps at 2.5 and 4.0 GHz, and neither half was tested right after a 2 ps error of its
       own.
     - medium
     - The windowed detector has one decision path. Every small error of both signs goes to it right
       after a 2 ps error of the other sign, and the bench prints the flip point and the dead zone at each
       rate.
     - Detector bench, row ``detector_dead_zone``: 0.05 ps at tt, ss, ff and at ss with doubled wire,
       flip point 0.
   * - R23
     - The loop's time step misreads the line. A 2 ps maximum step read the half-line 0.8 to 1.5 ps long.
     - medium
     - The line rows and the static quarter error come from runs at a 0.75 ps maximum step: the line
       bench, and at every corner held runs of the transistor core at the final pair (after the whole
       loop at tt, in the fallback at ss and ff, and after the whole loop in
       ``make loop-corners``, which runs ss and ff whole). The whole loop stays at 2 ps for its lock, settling,
       counts, agreement and power (design note on the half-line time step).
     - Row ``line_time_step``, which compares 0.75 ps with 0.5 ps at the mid and top codes: 0.170, 0.112
       and 0.215 ps at tt, ss and ff against 0.3 ps (line bench at a78ba18). Row ``quarter_error`` from
       the held runs at every corner (loop bench).
   * - R24
     - After a 5 % rate change the error leaves the row with LOCK high. With REENTRY at 18 a coarse
       crossing moved the delay against the vote, and at ss the quarter error reached 5.5 ps.
     - medium
     - REENTRY resets to 28, the smallest value that keeps every coarse crossing monotonic at every
       corner on the model's line tables (design note on the re-entry value).
     - ``tests/test_reentry.py`` (every crossing of the three fitted tables). Row
       ``model_rate_step_error``: 3.857, 4.403 and 3.682 ps at tt, ss and ff. The ss figure misses 4 ps
       at the first vote after 4.0 to 3.8 GHz, before the code can move, and is listed in
       ``signoff/pending``.
   * - R25
     - The ripple bench keeps the receiver on the clean supply.
     - low
     - The ripple bench also runs with the receiver on the rippled supply and prints
       ``jitter_receiver_pp_ps``, a figure beyond the specification's row. GATE is driven from a clean
       source as in the core, so the deck starts at every corner (design note on the ripple deck's start).
     - Ripple bench at ss: 2.435 ps for the row and 2.918 ps with the receiver on the rippled supply
       (``signoff sim`` at 0debb3b).
   * - R26
     - Doubled wire takes 5.0 GHz out of reach at ss.
     - high for the stretch row
     - Not built yet.
     - ``make wire2``, recorded in the README (``wire_doubled`` in ``signoff/pending``).
   * - R27
     - A vote read once in eight cycles always read the same integrator half, chosen at power-up, so the
       loop balanced that half's offset alone.
     - medium
     - One pulse integrator and one SAFF work in a window decoded from the divider. They integrate the
       pulses of e5 and e6 with the PFD inputs and the sense nodes swapped for e6, decide after REF falls
       at 6.5T and reset outside the window. The SAFF's input pair is 16 repeats a side. Each of REF and
       FB loads its net with one half-line input stage, like every other tap. That stage and the PFD
       clock buffer sit ahead of the swap, so their offsets stay: 1.32 ps sigma at ss over forty seeds,
       within the budget together with the receivers (design note on the offset of the pin's input
       stage).
     - Detector bench at every corner (dead zone 0.05 ps, sign reach 70 ps, precharge 37.79 ps at ss and
       44.63 ps with doubled wire, SAFF clock margin at least 22.37 ps). Mismatch bench at every corner.
   * - R28
     - Two-cycle integration could cost the loop its one-vote latency, and the model was one to two
       periods faster than the circuit.
     - medium
     - The window starts at e5 and the rank samples at 7.5T. The model loads A and S on the third MID edge
       after UPDATE, decides a fitted delay after REF falls at 6.5T (118.09 ps at ss) and samples at the
       rank's edge (design note on the model on the frame).
     - Row ``vote_fresh`` (clocking bench, every corner and rate, at least 20 ps): 25.9 ps at ss and
       5.0 GHz. Model and loop benches at every corner. The divider's next state comes from a latch
       set by VOTE_EN and reset by WINDOW, so DIVCLK's flop no longer takes the ripple's glitch at e4
       (row ``divider_flop_glitch_free``, design note on DIVCLK's glitch at e4).
   * - R29
     - The run-time budget did not add up once mismatch ran at three corners and the lines were split.
     - high
     - The whole tt loop stays at 2 ps. Devices were split only along the rising-edge path of elements 0
       to 8 (2,231 transistors in the core, against about 3,100 for a split of every device). The divider
       and clocking benches load their clocks with the detector's input cell alone where no decision is
       read.
     - CPU table of the design note on CI run time: 10,276 CPU s for the whole clean-clone run of
       7c5513b, under the 11,000 s budget; 12,799 s at ca3ab4f and 11,842 s at 81f4a7e, after the
       model and loop benches came to share one fit a corner and the ff fallback to two held runs;
       20,200 s and 173 minutes on two cores at 9260b4e, after the line rows moved to 0.75 ps and the
       held quarter-error runs to every corner. Over the budget and over CI's 120 minutes (``ci_cpu_budget`` in ``signoff/pending``).
   * - R30
     - The restart rule leaves a band where codes move in a short quiet window. At ss and 5.0 GHz the
       taps settle 40.8 ps after MID, so the window closes with the master about 19 ps long, while LATE
       fires only from about 30 ps.
     - medium
     - The line bench moves a code at ss and 5.0 GHz with the master at LATE's threshold and counts
       runts and extra edges on MID, FB and SQ. The model takes the taps' measured settling time
       (``tap_settle_ps``), so its quiet-line assertion sees the band. The replica of the latch and
       predecode path is not built, because the line bench shows no runt.
     - Rows ``line_band_extra_edges`` and ``line_band_runts`` at ss: 0 and 0 (line bench). The model
       still counts 53 failures in the band at ss (``model_quiet_line``, listed in
       ``signoff/pending``).
   * - R31
     - The documents called the ss settling agreement unprinted; it misses: +34% (``make loop-corners`` at
       973d45c).
     - low
     - Pending list, README and datasheet say missed.
     - ``model_agreement_corners`` in ``signoff/pending``.
