// Model runner for lock from reset, the six rates, the preset 4 ps step, presets and rate changes

`timescale 1ps / 1fs

module model_run;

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

  localparam real NS = 1000.0;
  localparam real LOCK_LIMIT_PS = 5.0e6;
  localparam real NOT_LOCKED = 99.0;

  // Cold start: clocks stopped and lines drained, reset, the divider's power-up state, then the
  // clocks at a phase against the reset release
  task automatic restart(input real rate_ghz, input int divider_state, input real phase);
    real start;
    clocks.running = 1'b0;
    #(4.0 * NS);
    rst_n = 1'b0;
    clocks.period_ps = 1.0e3 / rate_ghz;
    dut.divide.power_up(divider_state[2:0]);
    start = $realtime;
    #(phase);
    clocks.running = 1'b1;
    #(start + 20.0 * clocks.period_ps - $realtime);
    rst_n = 1'b1;
  endtask

  // Time from RST_N rising to LOCK
  task automatic cold_start(input real rate_ghz, input int divider_state, input real phase,
                            output real lock_time_ps);
    real release_time;
    restart(rate_ghz, divider_state, phase);
    release_time = $realtime;
    for (int edge_count = 0; edge_count < LOCK_LIMIT_PS / (8.0 * clocks.period_ps) && !lock; edge_count++)
      @(posedge dut.controller_clock);
    #1;
    lock_time_ps = lock ? $realtime - release_time : -1.0;
  endtask

  // Mean slave delay less T/4 over the next votes
  task automatic quarter_error(input int votes, output real error);
    error = 0.0;
    for (int vote = 0; vote < votes; vote++) begin
      @(posedge dut.controller_clock);
      error += dut.slave_ps() - clocks.period_ps / 4.0;
    end
    error /= votes;
  endtask

  function automatic string rate_name(input real rate_ghz);
    int tenths;
    tenths = $rtoi(rate_ghz * 10.0 + 0.5);
    return $sformatf("%0dp%0d", tenths / 10, tenths % 10);
  endfunction

  function automatic bit near(input real delay, input real target, input real period);
    return delay > target - period / 4.0 && delay < target + period / 4.0;
  endfunction

  // Scenarios
  task automatic reset_lock();
    real rate_ghz, lock_time, worst;
    int  failed;
    rate_ghz = 2.5;
    void'($value$plusargs("rate_ghz=%f", rate_ghz));
    worst  = 0.0;
    failed = 0;
    for (int divider_state = 0; divider_state < 8; divider_state++) begin
      for (int quarter = 0; quarter < 4; quarter++) begin
        cold_start(rate_ghz, divider_state, quarter * 250.0 / rate_ghz, lock_time);
        if (lock_time < 0.0) begin
          failed++;
          worst = NOT_LOCKED * 1.0e6;
        end else if (lock_time > worst) worst = lock_time;
      end
    end
    $display("lock_time_us = %.4f", worst / 1.0e6);
    $display("lock_cases_failed = %0d", failed);
  endtask

  task automatic rates();
    real rate_ghz, lock_time, error, master, period;
    int  locked;
    locked = 0;
    for (int index = 0; index < 6; index++) begin
      rate_ghz = 2.5 + 0.5 * index;
      cold_start(rate_ghz, 4, 0.0, lock_time);
      period = clocks.period_ps;
      master = dut.master_ps();
      error  = NOT_LOCKED;
      if (lock_time >= 0.0) quarter_error(16, error);
      $display("lock_time_ns_%s = %.3f", rate_name(rate_ghz), lock_time >= 0.0 ? lock_time / NS : NOT_LOCKED * NS);
      $display("quarter_error_ps_%s = %.3f", rate_name(rate_ghz), error);
      $display("harmonic_%s = %0d", rate_name(rate_ghz), lock_time >= 0.0 && near(master, 1.5 * period, period));
      if (lock_time >= 0.0 && near(master, 0.5 * period, period) && error <= 4.0 && error >= -4.0) locked++;
    end
    $display("rates_locked = %0d", locked);
  endtask

  // Slave delay less T/4 at every CLKI edge while sampling
  bit  slave_sampling = 1'b0;
  real slave_error = 0.0;
  int  slave_samples = 0;

  always @(posedge dut.clki) begin
    if (slave_sampling) begin
      slave_error += dut.slave_ps() - clocks.period_ps / 4.0;
      slave_samples++;
    end
  end

  // Register write of the preset protocol, times in ns from the start of the run
  task automatic timed_write(input logic [3:0] address, input logic [7:0] data, input real rise_ns,
                             input real fall_ns);
    #((rise_ns - 0.1) * NS - $realtime);
    reg_addr  = address;
    reg_wdata = data;
    #(0.1 * NS);
    reg_we = 1'b1;
    #((fall_ns - rise_ns) * NS);
    reg_we = 1'b0;
    #(0.1 * NS);
    reg_addr  = 4'd0;
    reg_wdata = 8'd0;
  endtask

  task automatic step();
    localparam real STEP_NS = 17.0;
    localparam int  VOTE_LIMIT = 120;
    int         coarse, fine, votes, lock_vote, updates, settle_vote, direction, move;
    logic [9:0] codes[VOTE_LIMIT];
    real        vote_times[VOTE_LIMIT];
    logic [9:0] pair_low, pair_high;
    real        error;
    bit         turned;

    if (!$value$plusargs("coarse=%d", coarse) || !$value$plusargs("fine=%d", fine))
      $fatal(1, "the step scenario needs +coarse=C +fine=F");

    clocks.period_ps     = 250.0;
    clocks.clkb_late_ps  = 4.0;
    clocks.late_until_ps = STEP_NS * NS;
    clocks.running       = 1'b1;

    // RST_N's 20 ps edge starts at 2.2 ns
    #(2.21 * NS);
    rst_n = 1'b1;
    timed_write(4'd0, 8'h09, 5.9, 7.7);
    timed_write(4'd2, coarse[7:0], 7.9, 9.7);
    timed_write(4'd3, fine[7:0], 9.9, 11.7);
    #(STEP_NS * NS - $realtime);

    // votes after the step, until two after LOCK rises
    lock_vote = -1;
    votes     = 0;
    while (votes < VOTE_LIMIT && (lock_vote < 0 || votes < lock_vote + 2)) begin
      @(posedge dut.controller_clock);
      #1;
      codes[votes]      = dut.code;
      vote_times[votes] = $realtime - 1.0;
      votes++;
      if (lock && lock_vote < 0) begin
        lock_vote      = votes;
        slave_sampling = 1'b1;
      end
    end
    slave_sampling = 1'b0;

    // Final dither pair, and the first vote after which the code stays on it. Inside the dead zone
    // the detector keeps its last sign, so the code can cycle over three neighbours, and the pair is
    // taken as the span of the last four votes.
    pair_low  = codes[votes - 1];
    pair_high = codes[votes - 1];
    for (int vote = votes - 4; vote < votes - 1; vote++) begin
      if (vote >= 0 && codes[vote] < pair_low) pair_low = codes[vote];
      if (vote >= 0 && codes[vote] > pair_high) pair_high = codes[vote];
    end
    settle_vote = votes - 1;
    while (settle_vote > 0 && codes[settle_vote - 1] >= pair_low && codes[settle_vote - 1] <= pair_high)
      settle_vote--;

    // updates of one sign from the step until the code first turns
    updates   = 0;
    direction = 0;
    turned    = 1'b0;
    for (int vote = 1; vote < votes && !turned; vote++) begin
      move = codes[vote] > codes[vote - 1] ? 1 : codes[vote] < codes[vote - 1] ? -1 : 0;
      if (move == 0) continue;
      if (direction != 0 && move != direction) turned = 1'b1;
      else begin
        direction = move;
        updates++;
      end
    end

    error = slave_samples > 0 ? slave_error / slave_samples : NOT_LOCKED;

    $display("settle_ns = %.3f", (vote_times[settle_vote] - STEP_NS * NS) / NS);
    $display("pair_low = %0d", pair_low);
    $display("pair_high = %0d", pair_high);
    $display("step_updates = %0d", updates);
    $display("votes_to_lock = %0d", lock_vote < 0 ? VOTE_LIMIT : lock_vote);
    $display("locked = %0d", lock_vote >= 0 && lock);
    $display("quarter_error_ps = %.3f", error);
  endtask

  // Presets and rate changes

  localparam int FOLLOW_VOTES = 1500;
  localparam int STALE_VOTES = 2;
  localparam int HOLD_VOTES = 2;
  localparam int MEAN_VOTES = 4;
  localparam real ERROR_LIMIT_PS = 4.0;

  int scenario_runs = 0;

  // CTRL with enable and override, then COARSE and FINE, on consecutive controller edges. The
  // controller's reset synchroniser ignores writes for two edges after RST_N rises.
  task automatic preset(input int coarse, input int fine);
    repeat (2) @(posedge dut.controller_clock);
    @(negedge dut.controller_clock);
    reg_we    = 1'b1;
    reg_addr  = 4'd0;
    reg_wdata = 8'h09;
    @(negedge dut.controller_clock);
    reg_addr  = 4'd2;
    reg_wdata = coarse[7:0];
    @(negedge dut.controller_clock);
    reg_addr  = 4'd3;
    reg_wdata = fine[7:0];
    @(negedge dut.controller_clock);
    reg_we    = 1'b0;
    reg_addr  = 4'd0;
    reg_wdata = 8'd0;
    if (dut.code !== {coarse[3:0], fine[5:0]})
      $fatal(1, "the preset %0d:%0d did not load, the code is %0d:%0d", coarse, fine, dut.code[9:6], dut.code[5:0]);
  endtask

  // Follows the loop from an event (a preset or a rate change) until the code has settled with LOCK
  // high, then holds for two votes and averages the quarter error over four. The code counts as
  // settled at the second turn within its last six moves, which a walk never shows and a dither or
  // the dead zone's three-code cycle always does. Moves of the first votes after the event are left
  // out, because those votes can still come from decisions made before it. Prints one row a run and
  // returns the worst error of any vote with LOCK high.
  task automatic follow(input string name, input int failures_before, output real worst);
    int         moves[6], turns, votes, settled_vote;
    logic [9:0] last_code;
    real        error, mean, master, period;
    bit         dropped;
    string      status;

    foreach (moves[index]) moves[index] = 0;
    last_code    = dut.code;
    settled_vote = -1;
    dropped      = 1'b0;
    mean         = 0.0;
    worst        = 0.0;
    for (votes = 1; votes <= FOLLOW_VOTES; votes++) begin
      @(posedge dut.controller_clock);
      #1;
      error = dut.slave_ps() - clocks.period_ps / 4.0;
      if (lock && (error > worst || -error > worst)) worst = error > 0.0 ? error : -error;
      if (votes <= STALE_VOTES) last_code = dut.code;
      else if (dut.code != last_code) begin
        for (int index = 5; index > 0; index--) moves[index] = moves[index - 1];
        moves[0]  = dut.code > last_code ? 1 : -1;
        last_code = dut.code;
      end

      if (settled_vote < 0) begin
        turns = 0;
        for (int index = 0; index < 5; index++) if (moves[index] * moves[index + 1] < 0) turns++;
        if (lock && turns >= 2) settled_vote = votes;
      end else begin
        if (!lock) dropped = 1'b1;
        if (votes > settled_vote + HOLD_VOTES) mean += error / MEAN_VOTES;
        if (votes == settled_vote + HOLD_VOTES + MEAN_VOTES) break;
      end
    end

    period = clocks.period_ps;
    master = dut.master_ps();
    if (settled_vote < 0) status = "unsettled";
    else if (dropped || !lock) status = "dropped";
    else if (!near(master, 0.5 * period, period)) status = "harmonic";
    else if (mean > ERROR_LIMIT_PS || -mean > ERROR_LIMIT_PS) status = "error";
    else status = "locked";
    if (settled_vote < 0 || dropped || !lock) mean = NOT_LOCKED;
    $display("scenario %s %s quarter_error_ps %.3f worst_locked_error_ps %.3f master_ps %.2f votes %0d assertions %0d",
             name, status, mean, worst, master, votes > FOLLOW_VOTES ? FOLLOW_VOTES : votes,
             dut.assertion_failures() - failures_before);
    scenario_runs++;
  endtask

  // A register preset at both fine ends of every coarse code, at 2.5, 4.0 and 5.0 GHz
  task automatic presets();
    real rates_ghz[3] = '{2.5, 4.0, 5.0};
    real worst;
    int  failures;
    foreach (rates_ghz[index]) begin
      for (int coarse = 0; coarse < 16; coarse++) begin
        for (int fine = 0; fine < 64; fine += 63) begin
          failures = dut.assertion_failures();
          restart(rates_ghz[index], 4, 0.0);
          preset(coarse, fine);
          follow($sformatf("preset_%s_c%0d_f%0d", rate_name(rates_ghz[index]), coarse, fine), failures, worst);
        end
      end
    end
    $display("scenario_runs = %0d", scenario_runs);
  endtask

  // Rate steps while locked: 5% either way at 4.0 GHz, and across the range both ways. The worst
  // error with LOCK high after a 5% step is a figure.
  task automatic rate_changes();
    real from_ghz[4] = '{4.0, 4.0, 2.5, 5.0};
    real to_ghz[4] = '{4.2, 3.8, 5.0, 2.5};
    real lock_time, worst, step_error;
    int  failures;
    string name;
    step_error = 0.0;
    foreach (from_ghz[index]) begin
      name     = $sformatf("rate_%s_to_%s", rate_name(from_ghz[index]), rate_name(to_ghz[index]));
      failures = dut.assertion_failures();
      cold_start(from_ghz[index], 4, 0.0, lock_time);
      if (lock_time < 0.0) begin
        $display("scenario %s unlocked_before quarter_error_ps %.3f worst_locked_error_ps %.3f master_ps %.2f votes 0 assertions %0d",
                 name, NOT_LOCKED, NOT_LOCKED, dut.master_ps(), dut.assertion_failures() - failures);
        scenario_runs++;
        worst = NOT_LOCKED;
      end else begin
        repeat (HOLD_VOTES) @(posedge dut.controller_clock);
        clocks.period_ps = 1.0e3 / to_ghz[index];
        follow(name, failures, worst);
      end
      if (index < 2 && worst > step_error) step_error = worst;
    end
    $display("scenario_runs = %0d", scenario_runs);
    $display("rate_step_error_ps = %.3f", step_error);
  endtask

  initial begin
    string scenario;
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "no scenario: give +scenario=NAME");
    if (scenario == "reset_lock") reset_lock();
    else if (scenario == "rates") rates();
    else if (scenario == "step") step();
    else if (scenario == "presets") presets();
    else if (scenario == "rate_changes") rate_changes();
    else $fatal(1, "unknown scenario %s", scenario);
    $display("assertion_failures = %0d", dut.assertion_failures());
    $finish(0);
  end

endmodule
