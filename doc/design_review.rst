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
     - Detector bench dead-zone sweep at ss (errors of 0.25 to 2 ps, both signs).
       Mismatch run: not yet covered.
   * - R2
     - A coarse trial could land in the PFD's blind zone (5.0 GHz, tt, coarse 8 gives a master 94 ps late
       with HARM low), and a wrong "early" ends the search near one period.
     - high
     - LATE sampler: FB sampled on CLKI delayed about 20 ps. A trial is late if EARLY is 0, HARM is 1 or
       LATE is 1.
     - Row late_sampler (clocking bench, threshold 20.5 ps tt, 32.1 ps ss, 14.8 ps ff). LATE now reads FB's
       rising edge against CLKBI, because the half-lines stretch FB's high phase. The search itself is not
       built yet, so the logic bench cases at 5.0 GHz are not yet covered.
   * - R3
     - The harmonic cap did not add up across corners and doubled wire, and HARM is blind above two periods.
     - medium
     - The bound the search needs replaces the cap: coarse step at ss under 3T/32 = 18.75 ps at 5.0 GHz.
       One restart before FAIL.
     - Row coarse_step_slow (line bench, 12.3 ps at ss). The FAIL case waits for the search logic.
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
     - Rows retimer_load_settle (met, 39.0 ps at ss) and line_quiet_window (missed: 79.1 ps from the MID
       edge to the last tap-select node at ss against 50 ps, listed in ``signoff/pending``).
   * - R6
     - With a 5-bit fine code a 4 ps step settled in 4 updates, so one update was 25% of the settling time
       and the 20% agreement row could not be resolved.
     - medium
     - 6-bit fine code, settling timed from the first vote after the step in both runs, preset code from
       the bench's own line measurement.
     - Loop bench prints step_updates beside the settling time. The model comparison is not built yet.
   * - R7
     - The closed loop was too short to see lock at ff and CI was too long, and the plan read as a
       two-cycle loop latency.
     - high
     - One-cycle latency (vote read and code registered on one DIVCLK edge), run length from the measured
       LSB until LOCK has held for four votes, 2 ps maximum step checked against 0.5 ps on the line bench.
     - Loop bench prints simulated_ns, votes_after_step and locked, and stops 4.6 votes after LOCK rises.
       Row line_time_step is missed (0.8 to 1.5 ps against 0.3 ps, listed in ``signoff/pending``). A loop
       run at 1 ps moved the quarter error by 0.13 ps and the update count by two (design note on the
       closed-loop bench). CI on two cores ran past the loop's time-out and is still over the 30-minute aim
       (design note on CI run time, listed as ci_time in ``signoff/pending``).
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
     - Row retimer_gated_transparent (retimer bench). The search modes that use it are not built yet.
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
