// Logic bench closing the controller RTL's loops around the real-number model

`timescale 1ps / 1fs

module tb_logic;

  localparam logic [2:0] START = 3'd0, COARSE = 3'd1, FINE = 3'd2, TRACK = 3'd3, LOCKED = 3'd4, FAIL = 3'd5;
  localparam logic [3:0] CTRL = 4'd0, STATUS = 4'd1, COARSE_CODE = 4'd2, FINE_CODE = 4'd3, REENTRY = 4'd4,
                         LOCKCFG = 4'd5;
  localparam real NS = 1000.0, US = 1.0e6;
  localparam real LOCK_LIMIT_PS = 1.5 * US;
  localparam real QUARTER_LIMIT_PS = 4.0;
  localparam real PHASE_STEP_PS = 4.0;

  logic       rst_n = 1'b0;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  wire  [7:0] reg_rdata;
  wire        clk, clkb, divclk, strobe, lock;

  clock_pair clocks (.clk(clk), .clkb(clkb));

  dll_model dut (
      .clk(clk), .clkb(clkb), .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr),
      .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .divclk(divclk), .strobe(strobe), .lock(lock)
  );

  // Checks
  int passed = 0, failed = 0;
  int total_passed = 0, total_failed = 0;
  int assertions_before = 0, stale_before = 0, read_before = 0, moved_before = 0, kept_before = 0;
  int read_votes = 0, stale_votes = 0, late_moves = 0, late_kept = 0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %.3f ns: %s (code %0d:%0d state %0d lock %b)", $realtime / NS, what, dut.code[9:6],
               dut.code[5:0], dut.state, lock);
    end
  endtask

  task automatic begin_case();
    passed = 0;
    failed = 0;
    assertions_before = dut.assertion_failures();
    stale_before      = stale_votes;
    read_before       = read_votes;
    moved_before      = late_moves;
    kept_before       = late_kept;
  endtask

  task automatic finish_case(input string name);
    check(dut.assertion_failures() == assertions_before, "model invariants held");
    check(stale_votes == stale_before, $sformatf("every vote read was decided on the code it follows (%0d stale of %0d)",
                                                 stale_votes - stale_before, read_votes - read_before));
    check(late_moves == moved_before && late_kept == kept_before,
          $sformatf("every tracking vote with LATE or HARM held the code and restarted (%0d moved, %0d kept on)",
                    late_moves - moved_before, late_kept - kept_before));
    $display("%s: %0d passed, %0d failed", name, passed, failed);
    total_passed += passed;
    total_failed += failed;
  endtask

  // Register port, one DIVCLK cycle a write
  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge divclk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge divclk);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  // Vote monitor, sampled at the controller's clock edge, so every value is the one the controller
  // reads there. A vote it acts on must have been decided on the code it holds, which is the code
  // registered one edge before.
  int   trial_votes = 0, trial_harm = 0, trial_late = 0, up_votes = 0;
  int   start_entries = 0, lock_falls = 0;
  logic gate_seen = 1'b0;
  logic [2:0] state_seen = START;

  always @(posedge dut.controller_clock) begin
    if (dut.ctrl.phase == 2'd0 && dut.gate && !dut.ctrl.freeze && dut.state >= COARSE && dut.state <= LOCKED) begin
      read_votes++;
      if (dut.vote_code !== dut.code) begin
        stale_votes++;
        if (stale_votes <= 10)
          $display("stale vote at %.3f ns: decided on %0d:%0d, code %0d:%0d", $realtime / NS, dut.vote_code[9:6],
                   dut.vote_code[5:0], dut.code[9:6], dut.code[5:0]);
      end
    end
    if (dut.gate && gate_seen) begin
      if (dut.state == COARSE || dut.state == FINE) begin
        trial_votes++;
        if (dut.harm) trial_harm++;
        if (dut.late) trial_late++;
      end
      if (dut.early && !dut.harm && !dut.late) up_votes++;
    end
    if (dut.state == START && state_seen != START) start_entries++;
    gate_seen  = dut.gate;
    state_seen = dut.state;
  end

  always @(negedge lock) lock_falls++;

  // Tracking votes, seen at the edge that takes them, which toggles UPDATE. One with LATE or HARM must
  // hold the code under its toggle and leave for START (or FAIL at a range end) at the next edge. One
  // without them that holds the code ends a run or points past an end.
  int   late_votes = 0, harm_votes = 0;
  int   tracking_steps = 0, held_restarts = 0;
  logic restart_due = 1'b0, held_due = 1'b0;

  always @(posedge dut.controller_clock) begin
    logic       late_read, harm_read, update_read;
    logic [9:0] code_read;
    logic [2:0] state_read;
    late_read   = dut.late;
    harm_read   = dut.harm;
    update_read = dut.update;
    code_read   = dut.code;
    state_read  = dut.state;
    // half the wait of the bench's tasks, so a task that resumes after an edge sees this edge counted
    #0.5;
    if (restart_due && !(dut.state == START || dut.state == FAIL)) late_kept++;
    if (held_due && (dut.state == START || dut.state == FAIL)) held_restarts++;
    restart_due = 1'b0;
    held_due    = 1'b0;
    if (dut.update !== update_read && (state_read == TRACK || state_read == LOCKED)) begin
      if (dut.code != code_read) tracking_steps++;
      if (late_read || harm_read) begin
        if (late_read) late_votes++;
        if (harm_read) harm_votes++;
        if (dut.code != code_read) late_moves++;
        restart_due = 1'b1;
      end else if (dut.code == code_read) held_due = 1'b1;
    end
  end

  task automatic clear_monitor();
    trial_votes   = 0;
    trial_harm    = 0;
    trial_late    = 0;
    up_votes      = 0;
    start_entries = 0;
    lock_falls    = 0;
    late_votes     = 0;
    harm_votes     = 0;
    tracking_steps = 0;
    held_restarts  = 0;
  endtask

  // Corners
  string corner_files[3];
  string corner_names[3] = '{"tt", "ss", "ff"};

  function automatic string corner_file(input string corner);
    for (int index = 0; index < 3; index++) if (corner_names[index] == corner) return corner_files[index];
    $fatal(1, "no parameter file for corner %s", corner);
  endfunction

  // Cold start. The clocks stop and the lines drain before reset, because a reset under a running
  // line would move its taps under an edge. The divider then powers up as after a given frame edge
  // and the clocks start at a phase against the reset release.
  real release_time;

  task automatic cold_start(input string corner, input real rate_ghz, input int divider_state,
                            input real phase);
    real start;
    clocks.running = 1'b0;
    #(4.0 * NS);
    rst_n = 1'b0;
    dut.load_params(corner_file(corner));
    clocks.period_ps     = 1.0e3 / rate_ghz;
    clocks.clkb_late_ps  = 0.0;
    clocks.late_until_ps = 1.0e15;
    dut.divide.power_up(divider_state[2:0]);
    start = $realtime;
    #(phase);
    clocks.running = 1'b1;
    #(start + 20.0 * clocks.period_ps - $realtime);
    rst_n = 1'b1;
    release_time = $realtime;
    clear_monitor();
  endtask

  // Time from the reset release to LOCK, or -1 when LOCK has not risen within limit_ps from now
  task automatic wait_lock(input real limit_ps, output real lock_time);
    int edges;
    edges = $rtoi(limit_ps / (8.0 * clocks.period_ps)) + 1;
    for (int edge_count = 0; edge_count < edges && !lock; edge_count++) @(posedge dut.controller_clock);
    #1;
    lock_time = lock ? $realtime - release_time : -1.0;
  endtask

  task automatic wait_votes(input int count);
    repeat (count) @(posedge dut.controller_clock);
    #1;
  endtask

  task automatic tick_until_start(input int limit);
    for (int count = 0; count < limit && dut.state != START; count++) wait_votes(1);
  endtask

  // Mean slave delay less T/4, and mean master delay, over the next votes
  task automatic measure(input int count, output real quarter_error, output real master);
    quarter_error = 0.0;
    master        = 0.0;
    for (int vote = 0; vote < count; vote++) begin
      @(posedge dut.controller_clock);
      #1;
      quarter_error += dut.slave_ps() - clocks.period_ps / 4.0;
      master += dut.master_ps();
    end
    quarter_error /= count;
    master /= count;
  endtask

  function automatic bit fundamental(input real master);
    return master > clocks.period_ps / 4.0 && master < 3.0 * clocks.period_ps / 4.0;
  endfunction

  function automatic bit no_more_than(input real value, input real limit);
    return value <= limit && value >= -limit;
  endfunction

  // Lock from reset at a corner and rate, with its quarter error
  task automatic lock_and_measure(input string corner, input real rate_ghz, input int divider_state,
                                  input real phase, input string what);
    real lock_time, quarter_error, master;
    cold_start(corner, rate_ghz, divider_state, phase);
    wait_lock(LOCK_LIMIT_PS, lock_time);
    check(lock_time >= 0.0, $sformatf("%s locks within 1.5 us", what));
    if (lock_time < 0.0) return;
    measure(16, quarter_error, master);
    check(fundamental(master), $sformatf("%s locks on the fundamental (master %.1f ps)", what, master));
    check(no_more_than(quarter_error, QUARTER_LIMIT_PS),
          $sformatf("%s quarter error %.2f ps within 4 ps", what, quarter_error));
    check(lock === 1'b1 && lock_falls == 0, $sformatf("%s holds LOCK", what));
  endtask

  // Code whose master delay lies nearest a target, from the loaded line table
  function automatic logic [9:0] code_for(input real master);
    real        best, delay;
    logic [9:0] found;
    best  = 1.0e9;
    found = 10'd0;
    for (int code = 0; code < 1024; code++) begin
      delay = 2.0 * (dut.line_delay_ps[code / 64] + (code % 64) * dut.line_span_ps[code / 64] / 63.0
                     + dut.line_offset_ps);
      if (delay - master < best && master - delay < best) begin
        best  = delay > master ? delay - master : master - delay;
        found = code;
      end
    end
    return found;
  endfunction

  // Override load in lock, as the loop benches preset, with the monitor cleared at the load
  task automatic override(input logic [9:0] code);
    write_register(CTRL, 8'h09);
    write_register(COARSE_CODE, {4'd0, code[9:6]});
    write_register(FINE_CODE, {2'd0, code[5:0]});
    clear_monitor();
    release_time = $realtime;
  endtask

  // One vote with LATE or HARM forced, read at the controller's next edge
  task automatic force_vote(input bit late, input bit harm);
    @(negedge divclk);
    if (late) force dut.late = 1'b1;
    if (harm) force dut.harm = 1'b1;
    @(negedge divclk);
    release dut.late;
    release dut.harm;
  endtask

  // After a restart that was not an end hit, the loop searches again and locks within 1.5 us of
  // release_time, on the fundamental and inside the quarter-error row
  task automatic relock(input string what);
    real lock_time, quarter_error, master;
    logic [7:0] status;
    check(dut.ctrl.restart_flag === 1'b0, $sformatf("%s: the restart does not count towards FAIL", what));
    wait_lock(LOCK_LIMIT_PS, lock_time);
    read_register(STATUS, status);
    check(lock_time >= 0.0 && status[1] === 1'b0,
          $sformatf("%s: locks again within 1.5 us (%.0f ns, STATUS 0x%02x)", what, lock_time / NS, status));
    check(start_entries == 1, $sformatf("%s: one restart (%0d)", what, start_entries));
    if (lock_time < 0.0) return;
    measure(16, quarter_error, master);
    $display("%s: LOCK high %.0f ns after the event, quarter error %.2f ps", what, lock_time / NS, quarter_error);
    check(fundamental(master) && no_more_than(quarter_error, QUARTER_LIMIT_PS),
          $sformatf("%s: on the fundamental (master %.1f ps), quarter error %.2f ps", what, master, quarter_error));
  endtask

  // Cases

  task automatic cold_start_rates();
    begin_case();
    for (int corner = 0; corner < 3; corner++) begin
      for (int index = 0; index < 6; index++) begin
        lock_and_measure(corner_names[corner], 2.5 + 0.5 * index, (corner + index + 4) % 8,
                         index * 250.0 / (2.5 + 0.5 * index),
                         $sformatf("%s at %.1f GHz", corner_names[corner], 2.5 + 0.5 * index));
      end
    end
    finish_case("cold_start");
  endtask

  // R2: trials far from lock are decided by HARM and LATE, not by the PFD's blind zone
  task automatic search_guards();
    begin_case();
    lock_and_measure("ss", 5.0, 7, 0.0, "ss at 5.0 GHz");
    check(trial_harm > 0, $sformatf("ss at 5.0 GHz: a trial read HARM (%0d)", trial_harm));
    check(trial_late > 0, $sformatf("ss at 5.0 GHz: a trial read LATE (%0d)", trial_late));
    check(trial_votes == 10, $sformatf("ss at 5.0 GHz: ten search trials (%0d)", trial_votes));
    // At 3.6 GHz and ss the first coarse trial (8:0) puts the master just short of one period, inside
    // the detector's blind time, where the PFD asks for more delay and only LATE reads the trial late
    lock_and_measure("ss", 3.6, 7, 0.0, "ss at 3.6 GHz");
    check(trial_late > 0, $sformatf("ss at 3.6 GHz: a trial read LATE (%0d)", trial_late));
    lock_and_measure("tt", 5.0, 1, 50.0, "tt at 5.0 GHz");
    check(trial_late > 0, $sformatf("tt at 5.0 GHz: a trial read LATE (%0d)", trial_late));
    check(trial_votes == 10, $sformatf("tt at 5.0 GHz: ten search trials (%0d)", trial_votes));
    finish_case("search_guards");
  endtask

  // A clock whose half period is longer than the longest master ends in FAIL after one restart
  bit failure_flagged = 1'b0;

  task automatic no_lock();
    logic [7:0] status;
    begin_case();
    cold_start("tt", 1.0, 4, 0.0);
    for (int vote = 0; vote < 400 && dut.state != FAIL; vote++) wait_votes(1);
    wait_votes(40);
    read_register(STATUS, status);
    check(dut.state == FAIL, "1.0 GHz ends in FAIL");
    check(lock === 1'b0, "LOCK low in FAIL");
    check(status[1] === 1'b1 && status[4:2] == FAIL && status[0] === 1'b0,
          $sformatf("STATUS reads fail, state FAIL and no lock (0x%02x)", status));
    check(start_entries == 1, $sformatf("exactly one restart before FAIL (%0d)", start_entries));
    failure_flagged = dut.state == FAIL && lock === 1'b0 && status[1] === 1'b1;

    // restart leaves FAIL and clears the flag
    write_register(CTRL, 8'h03);
    wait_votes(2);
    read_register(STATUS, status);
    check(status[1] === 1'b0 && dut.state != FAIL, $sformatf("restart leaves FAIL (STATUS 0x%02x)", status));
    read_register(CTRL, status);
    check(status == 8'h01, $sformatf("CTRL.restart reads 0 (CTRL 0x%02x)", status));
    finish_case("no_lock");
  endtask

  // A 4 ps CLKB step in LOCKED is tracked out with LOCK held at every corner. It takes 4 ps over the
  // master's fine step of one-sign updates, which stays far below the loss count.
  task automatic step_in_lock();
    real        lock_time, error_before, master_before, error_after, master_after, master_lsb, expected;
    logic [9:0] previous;
    int         updates;
    bit         turned;
    string      corner;
    begin_case();
    for (int index = 0; index < 3; index++) begin
      corner = corner_names[index];
      cold_start(corner, 4.0, (index + 4) % 8, 0.0);
      clocks.clkb_late_ps = PHASE_STEP_PS;
      wait_lock(LOCK_LIMIT_PS, lock_time);
      check(lock_time >= 0.0, $sformatf("%s: locked with CLKB 4 ps late", corner));
      measure(16, error_before, master_before);
      master_lsb = 0.0;
      for (int coarse = 0; coarse < 16; coarse++) master_lsb += 2.0 * dut.line_span_ps[coarse] / 63.0 / 16.0;
      expected = PHASE_STEP_PS / master_lsb;
      lock_falls    = 0;
      start_entries = 0;
      clocks.late_until_ps = $realtime;

      // one-sign updates until the code first turns
      previous = dut.code;
      updates  = 0;
      turned   = 1'b0;
      repeat (40) begin
        wait_votes(1);
        if (dut.code > previous) turned = 1'b1;
        else if (dut.code < previous && !turned) updates++;
        previous = dut.code;
      end
      $display("%s: %0d updates of one sign for the 4 ps step (%.1f fine steps of master)", corner, updates, expected);
      check(updates >= expected - 3.0 && updates <= expected + 3.0,
            $sformatf("%s: %0d updates of one sign for the step, %.1f expected", corner, updates, expected));
      measure(16, error_after, master_after);
      check(lock_falls == 0 && lock === 1'b1 && start_entries == 0,
            $sformatf("%s: LOCK never falls and no restart through the step", corner));
      check(master_after - master_before < -3.0 && master_after - master_before > -5.0,
            $sformatf("%s: master moved %.2f ps for the 4 ps step", corner, master_after - master_before));
      check(no_more_than(error_after, QUARTER_LIMIT_PS),
            $sformatf("%s: quarter error %.2f ps after the step", corner, error_after));
    end
    finish_case("step_in_lock");
  endtask

  // R20: in TRACK and LOCKED a vote with LATE restarts through START at every corner. The TRACK preset
  // puts the master between T/2 plus the LATE threshold and T, the rate step from 3.0 to 4.0 GHz moves
  // T/2 from 167 to 125 ps under a locked master, and the forced vote is one LATE reading in lock.
  task automatic late_restart();
    real        lock_time, period;
    logic [9:0] preset;
    string      what;
    begin_case();
    for (int index = 0; index < 3; index++) begin
      what = $sformatf("%s TRACK preset", corner_names[index]);
      cold_start(corner_names[index], 4.0, (index + 1) % 8, 0.0);
      wait_lock(LOCK_LIMIT_PS, lock_time);
      check(lock_time >= 0.0, $sformatf("%s: locked before the preset", what));
      period = clocks.period_ps;
      preset = code_for(0.75 * period + dut.late_threshold_ps / 2.0);
      override(preset);
      tick_until_start(8);
      check(late_votes == 1 && harm_votes == 0 && tracking_steps == 0,
            $sformatf("%s at %0d:%0d: the first vote reads LATE and moves no code (%0d LATE, %0d HARM, %0d steps)",
                      what, preset[9:6], preset[5:0], late_votes, harm_votes, tracking_steps));
      check(dut.state == START && dut.code == preset, $sformatf("%s: restarts from the preset code", what));
      relock(what);

      what = $sformatf("%s rate step in LOCKED", corner_names[index]);
      cold_start(corner_names[index], 3.0, (index + 2) % 8, 0.0);
      wait_lock(LOCK_LIMIT_PS, lock_time);
      check(lock_time >= 0.0, $sformatf("%s: locked at 3.0 GHz", what));
      wait_votes(8);
      clear_monitor();
      clocks.period_ps = 250.0;
      release_time = $realtime;
      tick_until_start(8);
      check(late_votes == 1 && harm_votes == 0 && lock_falls == 1,
            $sformatf("%s: one LATE vote in LOCKED drops lock (%0d LATE, %0d HARM)", what, late_votes, harm_votes));
      relock(what);

      what = $sformatf("%s forced LATE in LOCKED", corner_names[index]);
      wait_votes(8);
      clear_monitor();
      release_time = $realtime;
      force_vote(1'b1, 1'b0);
      tick_until_start(4);
      check(late_votes == 1 && tracking_steps == 0 && lock_falls == 1,
            $sformatf("%s: the vote holds the code and drops lock (%0d LATE, %0d steps)", what, late_votes,
                      tracking_steps));
      relock(what);
    end
    finish_case("late_restart");
  endtask

  // R20: a vote with HARM restarts in TRACK and in LOCKED at every corner. The TRACK preset at 5.0 GHz
  // puts the master between T plus the LATE threshold and 2T (or the longest code), where HARM alone reads.
  task automatic harm_restart();
    real        lock_time, period, longest;
    logic [9:0] preset;
    string      what;
    begin_case();
    for (int index = 0; index < 3; index++) begin
      what = $sformatf("%s TRACK preset", corner_names[index]);
      cold_start(corner_names[index], 5.0, (index + 3) % 8, 0.0);
      wait_lock(LOCK_LIMIT_PS, lock_time);
      check(lock_time >= 0.0, $sformatf("%s: locked before the preset", what));
      period  = clocks.period_ps;
      longest = 2.0 * (dut.line_delay_ps[15] + dut.line_span_ps[15] + dut.line_offset_ps);
      if (longest > 2.0 * period) longest = 2.0 * period;
      preset = code_for((period + dut.late_threshold_ps + longest) / 2.0);
      override(preset);
      tick_until_start(8);
      check(harm_votes == 1 && late_votes == 0 && tracking_steps == 0,
            $sformatf("%s at %0d:%0d: the first vote reads HARM and moves no code (%0d HARM, %0d LATE, %0d steps)",
                      what, preset[9:6], preset[5:0], harm_votes, late_votes, tracking_steps));
      check(dut.state == START && dut.code == preset, $sformatf("%s: restarts from the preset code", what));
      relock(what);

      what = $sformatf("%s forced HARM in LOCKED", corner_names[index]);
      wait_votes(8);
      clear_monitor();
      release_time = $realtime;
      force_vote(1'b0, 1'b1);
      tick_until_start(4);
      check(harm_votes == 1 && tracking_steps == 0 && lock_falls == 1,
            $sformatf("%s: the vote holds the code and drops lock (%0d HARM, %0d steps)", what, harm_votes,
                      tracking_steps));
      relock(what);
    end
    finish_case("harm_restart");
  endtask

  // R20: a TRACK preset 40 ps of master short of T/2 at 2.5 GHz walks up one fine step a vote, and the
  // 49th one-sign vote restarts. The walk would need 69 (ss) to 133 (ff) steps.
  task automatic track_run();
    real        lock_time;
    logic [9:0] preset;
    string      what;
    begin_case();
    for (int index = 0; index < 3; index++) begin
      what = $sformatf("%s run", corner_names[index]);
      cold_start(corner_names[index], 2.5, (index + 5) % 8, 0.0);
      wait_lock(LOCK_LIMIT_PS, lock_time);
      check(lock_time >= 0.0, $sformatf("%s: locked before the preset", what));
      preset = code_for(clocks.period_ps / 2.0 - 40.0);
      override(preset);
      tick_until_start(80);
      check(tracking_steps == 48 && held_restarts == 1 && late_votes == 0 && harm_votes == 0,
            $sformatf("%s from %0d:%0d: 48 steps, then the 49th vote restarts (%0d steps, %0d held)", what,
                      preset[9:6], preset[5:0], tracking_steps, held_restarts));
      check(dut.code > preset, $sformatf("%s: the steps went up, to %0d:%0d", what, dut.code[9:6], dut.code[5:0]));
      relock(what);
    end
    finish_case("track_run");
  endtask

  // R15 and R20: while frozen at every corner, the rate step from 3.0 to 4.0 GHz gives LATE on every vote
  // and a forced HARM sets harm_seen, and neither moves the code, the state or LOCK. Once unfrozen, the
  // next LATE vote restarts.
  task automatic freeze_votes();
    real        lock_time;
    logic [9:0] held_code;
    logic [7:0] status;
    int         late_reads, moved, unlocked;
    string      what;
    begin_case();
    for (int index = 0; index < 3; index++) begin
      what = $sformatf("%s frozen", corner_names[index]);
      cold_start(corner_names[index], 3.0, (index + 6) % 8, 0.0);
      wait_lock(LOCK_LIMIT_PS, lock_time);
      check(lock_time >= 0.0, $sformatf("%s: locked before freeze", what));
      wait_votes(8);
      write_register(CTRL, 8'h05);
      wait_votes(1);
      held_code = dut.code;
      clear_monitor();
      clocks.period_ps = 250.0;
      late_reads = 0;
      moved      = 0;
      unlocked   = 0;
      repeat (50) begin
        @(posedge dut.controller_clock);
        if (dut.late) late_reads++;
        #1;
        if (dut.code != held_code) moved++;
        if (dut.state != LOCKED || lock !== 1'b1) unlocked++;
      end
      read_register(STATUS, status);
      check(late_reads >= 48 && moved == 0 && unlocked == 0 && status[5] === 1'b0,
            $sformatf("%s: %0d of 50 votes read LATE, %0d moved the code, %0d left LOCKED, STATUS 0x%02x", what,
                      late_reads, moved, unlocked, status));
      force_vote(1'b0, 1'b1);
      wait_votes(2);
      read_register(STATUS, status);
      check(status[5] === 1'b1 && dut.state == LOCKED && lock === 1'b1 && dut.code == held_code,
            $sformatf("%s: HARM sets harm_seen and nothing else (STATUS 0x%02x)", what, status));
      check(start_entries == 0 && lock_falls == 0, $sformatf("%s: no restart while frozen", what));

      what = $sformatf("%s, then unfrozen", corner_names[index]);
      write_register(STATUS, 8'h20);
      clear_monitor();
      release_time = $realtime;
      write_register(CTRL, 8'h01);
      tick_until_start(4);
      check(late_votes == 1 && tracking_steps == 0, $sformatf("%s: the first LATE vote restarts", what));
      relock(what);
    end
    finish_case("freeze_votes");
  endtask

  // R15: a frozen lock holds through 200 one-sign votes, and HARM only sets harm_seen
  task automatic freeze();
    real        lock_time, quarter_error, master;
    logic [9:0] held_code;
    logic [7:0] status;
    int         moved, unlocked, up_before;
    begin_case();
    cold_start("tt", 4.0, 2, 0.0);
    wait_lock(LOCK_LIMIT_PS, lock_time);
    check(lock_time >= 0.0, "locked before freeze");
    wait_votes(8);
    write_register(CTRL, 8'h05);
    wait_votes(1);
    held_code = dut.code;

    // CLKB 4 ps late, so every vote asks for more delay
    clocks.clkb_late_ps  = PHASE_STEP_PS;
    clocks.late_until_ps = 1.0e15;
    lock_falls = 0;
    up_before  = up_votes;
    moved      = 0;
    unlocked   = 0;
    repeat (200) begin
      wait_votes(1);
      if (dut.code != held_code) moved++;
      if (dut.state != LOCKED || lock !== 1'b1) unlocked++;
    end
    check(up_votes - up_before >= 195, $sformatf("%0d of 200 frozen votes ask for more delay", up_votes - up_before));
    check(moved == 0, $sformatf("code held while frozen (%0d votes moved)", moved));
    check(unlocked == 0 && lock_falls == 0, $sformatf("LOCKED and LOCK held while frozen (%0d votes lost)", unlocked));

    // one HARM reading while frozen
    read_register(STATUS, status);
    check(status[5] === 1'b0, "harm_seen clear before HARM");
    @(negedge divclk);
    force dut.harm = 1'b1;
    @(negedge divclk);
    release dut.harm;
    wait_votes(2);
    read_register(STATUS, status);
    check(status[5] === 1'b1, $sformatf("HARM while frozen sets harm_seen (STATUS 0x%02x)", status));
    check(dut.state == LOCKED && lock === 1'b1 && dut.code == held_code, "HARM while frozen changes nothing else");
    write_register(STATUS, 8'h20);
    wait_votes(1);
    read_register(STATUS, status);
    check(status[5] === 1'b0, "harm_seen cleared by a write of 1");

    // unfrozen, the loop tracks the 4 ps out in lock
    write_register(CTRL, 8'h01);
    wait_votes(40);
    check(lock === 1'b1 && lock_falls == 0, "LOCK held after freeze ends");
    measure(16, quarter_error, master);
    check(no_more_than(quarter_error, QUARTER_LIMIT_PS), $sformatf("quarter error %.2f ps after freeze", quarter_error));
    finish_case("freeze");
  endtask

  // Clocks stop for 100 ns in lock and come back
  task automatic clock_stop();
    real lock_time, quarter_error, master;
    begin_case();
    cold_start("tt", 4.0, 5, 125.0);
    wait_lock(LOCK_LIMIT_PS, lock_time);
    check(lock_time >= 0.0, "locked before the stop");
    wait_votes(8);
    clocks.running = 1'b0;
    #(100.0 * NS);
    clocks.running = 1'b1;
    release_time = $realtime;
    wait_lock(LOCK_LIMIT_PS, lock_time);
    check(lock_time >= 0.0, "locked after the clocks return");
    wait_votes(20);
    check(lock === 1'b1, "LOCK high 20 votes on");
    measure(16, quarter_error, master);
    check(fundamental(master), $sformatf("relocked on the fundamental (master %.1f ps)", master));
    check(no_more_than(quarter_error, QUARTER_LIMIT_PS), $sformatf("quarter error %.2f ps after the stop", quarter_error));
    finish_case("clock_stop");
  endtask

  // Register reads and writes, override load, restart and enable
  task automatic registers();
    logic [7:0] data;
    real        lock_time, quarter_error, master;
    int         gated;
    begin_case();
    cold_start("tt", 4.0, 0, 0.0);
    wait_votes(2);

    // reset values
    read_register(CTRL, data);
    check(data == 8'h01, $sformatf("CTRL resets to 0x01 (0x%02x)", data));
    read_register(STATUS, data);
    check(data == 8'h00, $sformatf("STATUS reads 0x00 in START (0x%02x)", data));
    read_register(COARSE_CODE, data);
    check(data == 8'h00, $sformatf("COARSE resets to 0 (0x%02x)", data));
    read_register(FINE_CODE, data);
    check(data == 8'h00, $sformatf("FINE resets to 0 (0x%02x)", data));
    read_register(REENTRY, data);
    check(data == 8'd28, $sformatf("REENTRY resets to 28 (0x%02x)", data));
    read_register(LOCKCFG, data);
    check(data == 8'h84, $sformatf("LOCKCFG resets to 0x84 (0x%02x)", data));
    for (int address = 6; address < 16; address++) begin
      read_register(address[3:0], data);
      check(data == 8'h00, $sformatf("unmapped address %0d reads 0 (0x%02x)", address, data));
    end

    // writes
    write_register(REENTRY, 8'd21);
    read_register(REENTRY, data);
    check(data == 8'd21, $sformatf("REENTRY reads back 21 (0x%02x)", data));
    write_register(REENTRY, 8'd28);
    write_register(LOCKCFG, 8'h63);
    read_register(LOCKCFG, data);
    check(data == 8'h63, $sformatf("LOCKCFG reads back 0x63 (0x%02x)", data));
    write_register(LOCKCFG, 8'h84);
    write_register(4'd9, 8'hff);
    read_register(4'd9, data);
    check(data == 8'h00, "a write to an unmapped address is ignored");
    read_register(CTRL, data);
    check(data == 8'h01, $sformatf("CTRL unchanged by the unmapped write (0x%02x)", data));

    // search and lock from reset
    wait_lock(LOCK_LIMIT_PS, lock_time);
    check(lock_time >= 0.0, "locked from reset");
    read_register(STATUS, data);
    check(data == {2'b00, 1'b0, LOCKED, 1'b0, 1'b1}, $sformatf("STATUS reads LOCKED with lock (0x%02x)", data));

    // COARSE and FINE writes without override change nothing
    write_register(COARSE_CODE, 8'd9);
    write_register(FINE_CODE, 8'd40);
    wait_votes(1);
    check(dut.state == LOCKED && dut.code[9:6] != 4'd9, "COARSE and FINE writes ignored without override");

    // override load of 4:20, 8 ps of master past T/2 and inside LATE's threshold, enters TRACK through
    // the reload sequence
    write_register(CTRL, 8'h09);
    write_register(COARSE_CODE, 8'd4);
    start_entries = 0;
    write_register(FINE_CODE, 8'd20);
    wait_votes(2);
    read_register(COARSE_CODE, data);
    check(data == 8'd4, $sformatf("override loads coarse 4 (%0d)", data));
    read_register(FINE_CODE, data);
    check(data == 8'd20, $sformatf("override loads fine 20 (%0d)", data));
    check(dut.state == TRACK && lock === 1'b0, "override load enters TRACK with LOCK low");
    release_time = $realtime;
    wait_lock(LOCK_LIMIT_PS, lock_time);
    check(lock_time >= 0.0 && start_entries == 0, "locks by tracking from the override code");
    measure(16, quarter_error, master);
    check(no_more_than(quarter_error, QUARTER_LIMIT_PS), $sformatf("quarter error %.2f ps after the override", quarter_error));

    // restart
    write_register(CTRL, 8'h03);
    wait_votes(1);
    read_register(CTRL, data);
    check(data == 8'h01, $sformatf("restart reads back 0 and override clears (CTRL 0x%02x)", data));
    check(dut.state == START && lock === 1'b0, "restart goes to START with LOCK low");
    release_time = $realtime;
    wait_lock(LOCK_LIMIT_PS, lock_time);
    check(lock_time >= 0.0, "locks again after restart");

    // enable low holds START with the lines gated
    write_register(CTRL, 8'h00);
    gated = 0;
    wait_votes(4);
    repeat (50) begin
      wait_votes(1);
      if (dut.state == START && !dut.gate && lock === 1'b0) gated++;
    end
    check(gated == 50, $sformatf("enable low holds START, gated (%0d of 50 votes)", gated));
    write_register(CTRL, 8'h01);
    release_time = $realtime;
    wait_lock(LOCK_LIMIT_PS, lock_time);
    check(lock_time >= 0.0, "locks after enable returns");
    finish_case("registers");
  endtask

  // R19 and R28: in lock every vote is decided on the code registered one edge before, so after each
  // code change the next vote reflects the new code and the code dithers between two neighbours. A
  // third code is allowed only where the middle code's error lies inside the detector's dead zone,
  // because the SAFF then keeps its last decision.
  task automatic vote_fresh();
    localparam int VOTES = 48;
    real        rates[3] = '{2.5, 4.0, 5.0};
    real        lock_time, errors[VOTES];
    logic [9:0] codes[VOTES], lowest, highest, middle;
    int         changes, stale, distinct, unheld;
    string      what;
    begin_case();
    for (int corner = 0; corner < 3; corner++) begin
      for (int index = 0; index < 3; index++) begin
        what = $sformatf("%s at %.1f GHz", corner_names[corner], rates[index]);
        cold_start(corner_names[corner], rates[index], (3 * corner + index) % 8, index * 100.0 / rates[index]);
        wait_lock(LOCK_LIMIT_PS, lock_time);
        check(lock_time >= 0.0, $sformatf("%s locks", what));
        if (lock_time < 0.0) continue;

        // the code the controller holds at each read is the one the vote must be about
        stale = stale_votes;
        for (int vote = 0; vote < VOTES; vote++) begin
          @(posedge dut.controller_clock);
          codes[vote]  = dut.code;
          errors[vote] = dut.detect.error;
        end
        #1;
        changes = 0;
        lowest  = codes[0];
        highest = codes[0];
        for (int vote = 1; vote < VOTES; vote++) begin
          if (codes[vote] != codes[vote - 1]) changes++;
          if (codes[vote] < lowest) lowest = codes[vote];
          if (codes[vote] > highest) highest = codes[vote];
        end
        distinct = 0;
        middle   = lowest;
        for (int code = lowest; code <= highest; code++) begin
          bit seen = 1'b0;
          for (int vote = 0; vote < VOTES; vote++) if (codes[vote] == code) seen = 1'b1;
          if (seen) distinct++;
          if (seen && code != lowest && code != highest) middle = code;
        end
        unheld = 0;
        if (distinct == 3)
          for (int vote = 0; vote < VOTES; vote++)
            if (codes[vote] == middle && !(errors[vote] < dut.dead_zone_ps && -errors[vote] < dut.dead_zone_ps)) unheld++;

        $display("%s: %0d votes on %0d codes, %0d:%0d to %0d:%0d, %0d changes", what, VOTES, distinct, lowest[9:6],
                 lowest[5:0], highest[9:6], highest[5:0], changes);
        check(changes >= VOTES / 2, $sformatf("%s: the code moves in lock (%0d changes in %0d votes)", what, changes,
                                              VOTES));
        check(stale_votes == stale, $sformatf("%s: every vote after a change reflects the new code (%0d stale)", what,
                                              stale_votes - stale));
        check(distinct == 2 || (distinct == 3 && unheld == 0),
              $sformatf("%s: the code dithers over %0d codes, %0d:%0d to %0d:%0d", what, distinct, lowest[9:6],
                        lowest[5:0], highest[9:6], highest[5:0]));
      end
    end
    finish_case("vote_fresh");
  endtask

  initial begin
    for (int index = 0; index < 3; index++) begin
      string file;
      if (!$value$plusargs({"params_", corner_names[index], "=%s"}, file))
        $fatal(1, "no parameter file: give +params_%s=FILE", corner_names[index]);
      corner_files[index] = file;
    end

    cold_start_rates();
    search_guards();
    no_lock();
    step_in_lock();
    late_restart();
    harm_restart();
    track_run();
    freeze();
    freeze_votes();
    clock_stop();
    registers();
    vote_fresh();

    $display("failures = %0d", total_failed);
    $display("checks = %0d", total_passed + total_failed);
    $display("failure_flagged = %0d", failure_flagged);
    $finish(0);
  end

endmodule
