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
     - LATE sampler function in the clocking bench. The search itself is not built yet, so the logic bench
       cases at 5.0 GHz are not yet covered.
   * - R3
     - The harmonic cap did not add up across corners and doubled wire, and HARM is blind above two periods.
     - medium
     - The bound the search needs replaces the cap: coarse step at ss under 3T/32 = 18.75 ps at 5.0 GHz.
       One restart before FAIL.
     - Line bench prints the largest coarse step at each corner. The FAIL case waits for the search logic.
   * - R4
     - The code bus reached the retimers at an uncontrolled phase, so at 5.0 GHz lines A and S could latch
       different mixes of an old and a new code.
     - high
     - CODE is held steady and a one-bit UPDATE toggle is synchronised on MID. A and S take one latch bank,
       loaded at a MID edge, and B copies it after the next FB edge.
     - Loop bench prints the reference cycles in which A and S delays differ by more than 1.5 fine LSB
       (sa_code_mismatch_cycles). Retimer bench load and glitch counts.
   * - R5
     - Lines were not quiet during a search (5.0 GHz, ss, coarse 8 is longer than T/2), and in TRACK a DFF
       plus decoder missed the 50 ps window.
     - high
     - GATE drains the lines around a code change in the search modes. In TRACK the retimer latches
       change just after the line's own edge.
     - Retimer bench settle times and line bench code settle time at ss and 5.0 GHz against T/4.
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
     - Loop bench prints simulated_ns, votes_after_step and locked. Line bench prints step_check_ps.
   * - R8
     - The ripple budget assumed a 22 ps output buffer, but the buffer drives about 27 fF.
     - medium
     - Budget 100 ps of supply-sensitive path. Low-threshold buffer stages near fanout 4.
     - Ripple bench at ss.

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
     - Retimer bench transparent_ok. The search modes that use it are not built yet.
   * - S2
     - With CLKB left 4 ps off after the step, the closed loop measured a static quarter error biased by
       2 ps.
     - medium
     - The loop starts with CLKB 4 ps late and the code preset to match, then CLKB steps to exactly T/2
       and the quarter error is measured after the loop has settled there.
     - Loop bench (scripts/loop_bench.py), and the synthetic-run tests of its measurement.
   * - S3
     - A 4 ps step in LOCKED at ff needs about 15 one-sign votes, so a loss count of 16 dropped LOCK and
       stopped the strobe just as tracking finished.
     - medium
     - Loss count default 64 votes.
     - Behavioural loop testbench case at the ff table with the step applied in LOCKED.
