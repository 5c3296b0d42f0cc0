// Closed loop of strobe_ctrl around real-number lines and samplers at 4.0 GHz

`timescale 1ps / 1fs

module tb_loop;

  localparam real PERIOD = 250.0;
  localparam real LATE_OFFSET = 20.0;
  localparam real DIVIDER_DELAY = 30.0;
  localparam real PHASE_STEP = 4.0;
  localparam int  VOTE_LIMIT = 200;
  localparam logic [2:0] TRACK = 3'd3, LOCKED = 3'd4;
  localparam logic [5:0] REENTRY_UP = 6'd18, REENTRY_DOWN = 6'd45;

  // Half-line delay table, ps
  real line_offset, coarse_step, fine_lsb;

  task automatic use_table(input string corner);
    // Icarus mis-compiles a case statement on strings, so this is an if chain
    if (corner == "ss") begin
      line_offset = 35.0;
      coarse_step = 12.6;
      fine_lsb    = 0.26;
    end else if (corner == "ff") begin
      line_offset = 18.0;
      coarse_step = 6.4;
      fine_lsb    = 0.14;
    end else begin
      line_offset = 25.0;
      coarse_step = 8.5;
      fine_lsb    = 0.19;
    end
  endtask

  function automatic real half_line(input logic [9:0] value);
    return line_offset + value[9:6] * coarse_step + value[5:0] * fine_lsb;
  endfunction

  // Bang-bang step, written apart from the controller
  function automatic logic [9:0] next_code(input logic [9:0] value, input bit up);
    if (up) begin
      if (value[5:0] != 6'd63) return value + 10'd1;
      if (value[9:6] != 4'd15) return {value[9:6] + 4'd1, REENTRY_UP};
    end else begin
      if (value[5:0] != 6'd0) return value - 10'd1;
      if (value[9:6] != 4'd0) return {value[9:6] - 4'd1, REENTRY_DOWN};
    end
    return value;
  endfunction

  // Lowest coarse code whose fine code reaches the wanted delay
  function automatic logic [9:0] code_for(input real delay);
    int fine;
    for (int coarse = 0; coarse < 16; coarse++) begin
      fine = $rtoi((delay - line_offset - coarse * coarse_step) / fine_lsb + 0.5);
      if (fine >= 0 && fine <= 63) return {coarse[3:0], fine[5:0]};
    end
    return 10'd0;
  endfunction

  // Controller
  logic       divclk = 1'b0;
  logic       rst_n;
  logic       early = 1'b0, harm = 1'b0, late = 1'b0;
  logic       preset = 1'b0;
  logic [9:0] preset_code = 10'd0;
  wire  [9:0] code;
  wire        update, gate, lock;
  wire  [2:0] state;

  strobe_ctrl dut (
      .clk(divclk), .rst_n(rst_n), .early(early), .harm(harm), .late(late),
      .preset(preset), .preset_code(preset_code),
      .code(code), .update(update), .gate(gate), .lock(lock), .state(state)
  );

  // Lines and retimers
  logic [9:0] applied = 10'd0;
  logic       clk = 1'b0;

  function automatic real master();
    return 2.0 * half_line(applied);
  endfunction

  always @(code or gate) if (!gate) applied = code;

  // A code reaches the lines at the third CLK edge after the UPDATE toggle
  always @(update) begin
    if (gate) begin
      repeat (3) @(posedge clk);
      applied = code;
    end
  end

  // Clocks, detector and samplers
  real ref_offset = PERIOD / 2.0;
  bit  saff_early = 1'b0;
  int  cycle = 0;

  initial forever begin
    clk   = 1'b1;
    early = saff_early;
    harm  = master() > PERIOD && master() <= 2.0 * PERIOD;
    late  = master() > PERIOD / 2.0 + LATE_OFFSET && master() <= PERIOD + LATE_OFFSET;
    #(PERIOD / 2.0);
    clk = 1'b0;
    #(PERIOD / 2.0);
  end

  // REF (CLKB) edge, about half a period after CLK
  always @(posedge clk) begin
    #(ref_offset);
    saff_early = master() < ref_offset;
    if (cycle % 8 == 0) begin
      divclk <= #(DIVIDER_DELAY) 1'b1;
      divclk <= #(DIVIDER_DELAY + 4.0 * PERIOD) 1'b0;
    end
    cycle++;
  end

  // Checks
  int passed = 0, failed = 0;
  int total_passed = 0, total_failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %0t ps: %s (code %0d:%0d state %0d lock %b)", $time, what, code[9:6], code[5:0],
               state, lock);
    end
  endtask

  task automatic finish_case(input string name);
    $display("%s: %0d passed, %0d failed", name, passed, failed);
    total_passed += passed;
    total_failed += failed;
    passed = 0;
    failed = 0;
  endtask

  // Per-vote record
  logic [9:0] code_before;
  logic       update_before, gate_before;
  int         votes, coarse_up, coarse_down, bad_steps, bad_toggles, bad_gate, bad_outputs;
  int         lock_vote, lock_drops;
  bit         monitor = 1'b0;
  wire [15:0] outputs = {code, update, gate, lock, state};

  always @(posedge divclk) begin
    code_before   = code;
    update_before = update;
    gate_before   = gate;
    #1;
    if (monitor) begin
      votes++;
      if ((^outputs) === 1'bx) bad_outputs++;
      if ((update !== update_before) != (code !== code_before)) bad_toggles++;
      if (gate_before && gate && code !== code_before) begin
        if (code !== next_code(code_before, 1'b1) && code !== next_code(code_before, 1'b0)) begin
          bad_steps++;
          $display("FAIL %0t ps: step %0d:%0d to %0d:%0d", $time, code_before[9:6], code_before[5:0],
                   code[9:6], code[5:0]);
        end
        if (code[9:6] > code_before[9:6]) coarse_up++;
        if (code[9:6] < code_before[9:6]) coarse_down++;
      end
      if ((state == TRACK || state == LOCKED) && !preset && !gate_before && !gate) bad_gate++;
      if (lock !== (state === LOCKED)) bad_outputs++;
      if (lock && lock_vote < 0) lock_vote = votes;
      if (!lock && lock_vote >= 0) lock_drops++;
    end
  end

  task automatic wait_votes(input int count);
    repeat (count) @(posedge divclk);
    #(PERIOD);
  endtask

  // Reset, then preset a code and release it half a DIVCLK cycle from an edge
  task automatic start_case(input string corner, input real offset, input logic [9:0] start_code);
    use_table(corner);
    ref_offset = offset;
    monitor    = 1'b0;
    @(negedge divclk);
    rst_n = 1'b0;
    #(PERIOD);
    rst_n       = 1'b1;
    preset      = 1'b1;
    preset_code = start_code;
    wait_votes(3);
    votes       = 0;
    coarse_up   = 0;
    coarse_down = 0;
    bad_steps   = 0;
    bad_toggles = 0;
    bad_gate    = 0;
    bad_outputs = 0;
    lock_vote   = -1;
    lock_drops  = 0;
    monitor     = 1'b1;
    @(negedge divclk);
    preset = 1'b0;
  endtask

  // Down steps after a phase step until the first vote that points back
  task automatic count_step(output int updates, output int expected);
    logic [9:0] walk;
    walk     = applied;
    expected = 0;
    while (2.0 * half_line(walk) >= ref_offset && expected < 64) begin
      walk = next_code(walk, 1'b0);
      expected++;
    end
    updates = 0;
    for (int vote_index = 0; vote_index < 64; vote_index++) begin
      @(posedge divclk);
      #2;
      if (code == code_before) continue;
      if (code != next_code(code_before, 1'b0)) break;
      updates++;
    end
  endtask

  // Lock, its hold, the dither and the final quarter error over the last votes
  real        worst_error;
  logic [9:0] seen_codes[4];
  int         distinct;

  task automatic settle_and_check(input string name, input int hold_votes);
    real quarter_error;
    bit  known;
    for (int vote_index = 0; vote_index < VOTE_LIMIT && lock_vote < 0; vote_index++) wait_votes(1);
    check(lock_vote >= 0, "lock reached");
    wait_votes(hold_votes);
    check(lock === 1'b1 && lock_drops == 0, "lock held");

    worst_error = 0.0;
    distinct    = 0;
    for (int vote_index = 0; vote_index < 16; vote_index++) begin
      @(posedge divclk);
      #2;
      quarter_error = half_line(applied) - PERIOD / 4.0;
      if (quarter_error < 0.0) quarter_error = -quarter_error;
      if (quarter_error > worst_error) worst_error = quarter_error;
      known = 1'b0;
      for (int index = 0; index < distinct; index++) if (seen_codes[index] == applied) known = 1'b1;
      if (!known && distinct < 4) seen_codes[distinct++] = applied;
    end

    check(worst_error <= 2.0 * fine_lsb, $sformatf("quarter error %.3f ps within 2 LSB", worst_error));
    check(distinct == 2 && (next_code(seen_codes[0], 1'b1) == seen_codes[1] ||
                            next_code(seen_codes[1], 1'b1) == seen_codes[0]),
          $sformatf("dither between two neighbouring codes (%0d seen)", distinct));
    check(bad_steps == 0, "every code change is one bang-bang step");
    check(bad_toggles == 0, "UPDATE toggles exactly when the code changes");
    check(bad_gate == 0, "GATE high in TRACK and LOCKED");
    check(bad_outputs == 0, "outputs known and LOCK follows the state");
    $display("%s: lock at vote %0d, worst quarter error %.3f ps, dither %0d:%0d and %0d:%0d", name,
             lock_vote, worst_error, seen_codes[0][9:6], seen_codes[0][5:0], seen_codes[1][9:6],
             seen_codes[1][5:0]);
  endtask

  // Cases
  int updates, expected;

  task automatic step_from_track(input string corner);
    string name;
    name = {"step_", corner};
    use_table(corner);
    start_case(corner, PERIOD / 2.0, code_for((PERIOD / 2.0 + PHASE_STEP) / 2.0));
    wait_votes(1);
    count_step(updates, expected);
    check(updates == expected, $sformatf("%0d updates for the step, %0d expected", updates, expected));
    $display("%s: %0d updates for the 4 ps step", name, updates);
    settle_and_check(name, 32);
    finish_case(name);
  endtask

  task automatic step_in_lock(input string corner);
    string name;
    name = {"step_in_lock_", corner};
    use_table(corner);
    start_case(corner, PERIOD / 2.0 + PHASE_STEP, code_for((PERIOD / 2.0 + PHASE_STEP) / 2.0));
    for (int vote_index = 0; vote_index < VOTE_LIMIT && lock_vote < 0; vote_index++) wait_votes(1);
    check(lock_vote >= 0, "locked before the step");
    wait_votes(4);
    @(negedge divclk);
    ref_offset = PERIOD / 2.0;
    count_step(updates, expected);
    check(updates == expected, $sformatf("%0d updates for the step, %0d expected", updates, expected));
    check(lock_drops == 0, "LOCK never dropped through the step");
    $display("%s: %0d updates for the 4 ps step in lock", name, updates);
    settle_and_check(name, 32);
    finish_case(name);
  endtask

  task automatic crossing(input string name, input string corner, input logic [9:0] start_code,
                          input bit going_up);
    use_table(corner);
    start_case(corner, PERIOD / 2.0, start_code);
    settle_and_check(name, 16);
    if (going_up) check(coarse_up >= 1, "coarse step up with re-entry");
    else check(coarse_down >= 1, "coarse step down with re-entry");
    $display("%s: %0d coarse steps up, %0d down", name, coarse_up, coarse_down);
    finish_case(name);
  endtask

  task automatic long_dither(input string corner);
    string name;
    name = {"dither_", corner};
    use_table(corner);
    start_case(corner, PERIOD / 2.0, code_for(PERIOD / 4.0));
    settle_and_check(name, 128);
    finish_case(name);
  endtask

  initial begin
    rst_n = 1'b0;
    #(3.0 * PERIOD);

    step_from_track("tt");
    step_from_track("ss");
    step_from_track("ff");
    step_in_lock("ff");
    step_in_lock("tt");
    step_in_lock("ss");
    crossing("cross_up_tt", "tt", {4'd2, 6'd60}, 1'b1);
    crossing("cross_down_tt", "tt", {4'd5, 6'd2}, 1'b0);
    crossing("cross_up_ss", "ss", {4'd0, 6'd50}, 1'b1);
    crossing("cross_down_ff", "ff", {4'd8, 6'd3}, 1'b0);
    long_dither("tt");

    $display("total: %0d passed, %0d failed", total_passed, total_failed);
    $finish;
  end

endmodule
