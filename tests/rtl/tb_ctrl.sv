// Directed testbench for strobe_ctrl

`timescale 1ps / 1ps

module tb_ctrl;

  localparam int PERIOD = 1600;
  localparam logic [2:0] START = 3'd0, COARSE = 3'd1, FINE = 3'd2, TRACK = 3'd3, LOCKED = 3'd4, FAIL = 3'd5;
  localparam logic [3:0] CTRL = 4'd0, STATUS = 4'd1, COARSE_REG = 4'd2, FINE_REG = 4'd3, REENTRY = 4'd4,
                         LOCKCFG = 4'd5;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       early = 1'b0, harm = 1'b0, late = 1'b0;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  wire  [7:0] reg_rdata;
  wire  [9:0] code;
  wire        update, gate, lock;
  wire  [2:0] state;

  strobe_ctrl dut (
      .clk(clk), .rst_n(rst_n), .early(early), .harm(harm), .late(late),
      .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
      .code(code), .update(update), .gate(gate), .lock(lock), .state(state)
  );

  always #(PERIOD / 2) clk = ~clk;

  int passed = 0, failed = 0;
  int total_passed = 0, total_failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %0t ps: %s (code %0d:%0d state %0d gate %b lock %b update %b)",
               $time, what, code[9:6], code[5:0], state, gate, lock, update);
    end
  endtask

  task automatic finish_case(input string name);
    $display("%s: %0d passed, %0d failed", name, passed, failed);
    total_passed += passed;
    total_failed += failed;
    passed = 0;
    failed = 0;
  endtask

  // Unknown outputs after the first reset. Icarus gives a wrong $isunknown on a
  // concatenation, so the outputs are gathered on one wire and XOR-reduced.
  wire [23:0] outputs = {reg_rdata, code, update, gate, lock, state};
  int  unknown_outputs = 0;
  bit  reset_seen = 1'b0;

  always @(clk) begin
    if (reset_seen && (^outputs) === 1'bx) begin
      unknown_outputs++;
      $display("FAIL %0t ps: unknown output %b", $time, outputs);
    end
    if (rst_n === 1'b0 && clk === 1'b0) reset_seen = 1'b1;
  end

  // Reload rules, checked after every edge. A code change without an UPDATE
  // toggle is a load and needs GATE low before and after the edge, and an
  // UPDATE toggle needs GATE high in TRACK or LOCKED. A toggle that leaves the
  // code alone is a vote that drops lock or points past an end, so the next
  // edge must leave tracking. GATE never falls at the edge after a toggle,
  // because CODE can glitch there.
  bit         monitor_on = 1'b0, held_pending = 1'b0, toggled_before = 1'b0;
  logic [9:0] code_prev;
  logic       gate_prev, gate_earlier, update_prev;
  int         loads_seen = 0, toggles_seen = 0, held_toggles = 0, rule_errors = 0;
  logic [9:0] load_codes[0:63];
  logic [2:0] load_states[0:63];
  int         load_count = 0;

  always @(posedge clk) begin
    #1;
    if (monitor_on) begin
      if (held_pending && !(state === START || state === FAIL)) begin
        rule_errors++;
        $display("FAIL %0t ps: held vote followed by state %0d", $time, state);
      end
      held_pending = 1'b0;
      if (toggled_before && gate_prev === 1'b1 && gate === 1'b0) begin
        rule_errors++;
        $display("FAIL %0t ps: gate fell at the edge after an update toggle", $time);
      end
      if (code !== code_prev && update === update_prev) begin
        loads_seen++;
        if (load_count < 64) begin
          load_codes[load_count]  = code;
          load_states[load_count] = state;
        end
        load_count++;
        if (!(gate === 1'b0 && gate_prev === 1'b0)) begin
          rule_errors++;
          $display("FAIL %0t ps: code loaded to %0d with gate %b before and %b after", $time, code, gate_prev, gate);
        end
      end
      if (update !== update_prev) begin
        toggles_seen++;
        if (gate !== 1'b1 || gate_prev !== 1'b1 || !(state === TRACK || state === LOCKED)) begin
          rule_errors++;
          $display("FAIL %0t ps: update toggled with code %0d to %0d, gate %b, state %0d",
                   $time, code_prev, code, gate, state);
        end
        if (code === code_prev) begin
          held_toggles++;
          held_pending = 1'b1;
        end
      end
    end
    toggled_before = monitor_on && update !== update_prev;
    gate_earlier   = gate_prev;
    gate_prev      = gate;
    code_prev    = code;
    update_prev  = update;
  end

  // Ideal line: EARLY while the code is below the target, HARM and LATE from
  // given codes up. With spoil set, every vote that the controller must drop
  // (gate low, or the edge after gate rises) is the opposite of the line's.
  bit ideal = 1'b0, spoil = 1'b0, blind = 1'b0;
  int line_target = 0, harm_from = 4096, late_from = 4096;

  always @(negedge clk) begin
    if (ideal) begin
      early = blind || (code < line_target);
      harm  = code >= harm_from;
      late  = code >= late_from;
      if (spoil && (gate === 1'b0 || gate_earlier === 1'b0)) begin
        if (early && !harm && !late) early = 1'b0;
        else {early, harm, late} = 3'b100;
      end
    end
  end

  // Bang-bang step, written apart from the controller
  function automatic logic [9:0] next_code(input logic [9:0] value, input bit up, input logic [5:0] reentry);
    if (up) begin
      if (value[5:0] != 6'd63) return value + 10'd1;
      if (value[9:6] != 4'd15) return {value[9:6] + 4'd1, reentry};
    end else begin
      if (value[5:0] != 6'd0) return value - 10'd1;
      if (value[9:6] != 4'd0) return {value[9:6] - 4'd1, 6'd63 - reentry};
    end
    return value;
  endfunction

  // Bench tasks. Inputs change at the falling edge and checks run 1 ps after the rising edge.
  task automatic tick();
    @(posedge clk);
    #1;
  endtask

  task automatic ticks(input int count);
    repeat (count) tick();
  endtask

  task automatic vote(input logic e, input logic h, input logic l);
    @(negedge clk);
    early = e;
    harm  = h;
    late  = l;
    tick();
  endtask

  task automatic up_votes(input int count);
    repeat (count) vote(1'b1, 1'b0, 1'b0);
  endtask

  task automatic down_votes(input int count);
    repeat (count) vote(1'b0, 1'b0, 1'b0);
  endtask

  task automatic alternate(input int count);
    repeat (count / 2) begin
      vote(1'b0, 1'b0, 1'b0);
      vote(1'b1, 1'b0, 1'b0);
    end
  endtask

  task automatic write_reg(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    tick();
    reg_we = 1'b0;
  endtask

  // Write with a given vote on the same edge
  task automatic write_with_vote(input logic [3:0] address, input logic [7:0] data, input logic e);
    @(negedge clk);
    early     = e;
    harm      = 1'b0;
    late      = 1'b0;
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    tick();
    reg_we = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [7:0] data);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  function automatic logic [7:0] status_of(input logic [2:0] value, input bit harm_bit);
    return {2'b00, harm_bit, value, value == FAIL, value == LOCKED};
  endfunction

  // Reset, release at a falling edge, and pass the two synchroniser edges
  task automatic reset_dut();
    monitor_on   = 1'b0;
    held_pending = 1'b0;
    ideal      = 1'b0;
    spoil      = 1'b0;
    blind      = 1'b0;
    harm_from  = 4096;
    late_from  = 4096;
    @(negedge clk);
    rst_n  = 1'b0;
    early  = 1'b0;
    harm   = 1'b0;
    late   = 1'b0;
    reg_we = 1'b0;
    tick();
    @(negedge clk);
    rst_n = 1'b1;
    ticks(2);
    monitor_on = 1'b1;
  endtask

  // From reset into TRACK at a given code, ready for a valid vote at the next edge
  task automatic preset(input logic [3:0] coarse, input logic [5:0] fine);
    reset_dut();
    override_load(coarse, fine);
  endtask

  task automatic override_load(input logic [3:0] coarse, input logic [5:0] fine);
    int count;
    write_reg(CTRL, 8'h09);
    write_reg(COARSE_REG, {4'd0, coarse});
    write_reg(FINE_REG, {2'd0, fine});
    count = 0;
    while (!(gate === 1'b1 && code === {coarse, fine}) && count < 8) begin
      tick();
      count++;
    end
    tick();
  endtask

  // Preset, then alternate until LOCKED, ending on an up vote
  task automatic preset_locked(input logic [3:0] coarse, input logic [5:0] fine);
    preset(coarse, fine);
    up_votes(2);
    alternate(8);
  endtask

  task automatic tick_until_state(input logic [2:0] wanted, input int limit);
    int count = 0;
    while (state !== wanted && count < limit) begin
      tick();
      count++;
    end
  endtask

  // Search against the ideal line until the first valid vote is due in TRACK
  task automatic search(input int target);
    int count = 0;
    reset_dut();
    line_target = target;
    ideal       = 1'b1;
    load_count  = 0;
    tick_until_state(TRACK, 80);
    while (gate !== 1'b1 && count < 8) begin
      tick();
      count++;
    end
    tick();
  endtask

  logic [7:0] value;
  logic [9:0] code_before, code_expected;
  logic       update_before, gate_before;
  logic [2:0] state_before;
  logic [2:0] want_state;
  logic [9:0] want_code;
  logic       want_gate;
  int         trial, step;
  int         count, expected, loads_before;
  bit         all_ok;

  localparam int TRIAL_TARGET = 677;
  int trial_codes[0:10] = '{512, 768, 640, 704, 672, 688, 680, 676, 678, 677, 676};
  int search_targets[0:7] = '{1, 2, 64, 65, 300, 640, 1000, 1023};

  initial begin
    // reset
    rst_n = 1'b0;
    #(PERIOD * 2 + 100);
    check(code === 10'd0 && gate === 1'b0 && lock === 1'b0 && state === START && update === 1'b0,
          "outputs in reset");
    reset_dut();
    check(code === 10'd0 && gate === 1'b0 && lock === 1'b0 && state === START && update === 1'b0,
          "outputs after release");
    read_reg(CTRL, value);
    check(value === 8'h01, "CTRL resets to 0x01");
    read_reg(STATUS, value);
    check(value === 8'h00, "STATUS resets to 0x00");
    read_reg(COARSE_REG, value);
    check(value === 8'h00, "COARSE resets to 0");
    read_reg(FINE_REG, value);
    check(value === 8'h00, "FINE resets to 0");
    read_reg(REENTRY, value);
    check(value === 8'd28, "REENTRY resets to 28");
    read_reg(LOCKCFG, value);
    check(value === 8'h84, "LOCKCFG resets to 0x84");
    for (int address = 6; address < 16; address++) begin
      read_reg(address[3:0], value);
      check(value === 8'h00, $sformatf("address %0d reads 0 after reset", address));
    end

    // asynchronous assertion from TRACK, and every register back at its reset value
    preset(4'd7, 6'd33);
    write_reg(REENTRY, 8'd5);
    write_reg(LOCKCFG, 8'h12);
    monitor_on = 1'b0;
    @(negedge clk);
    #(PERIOD / 4) rst_n = 1'b0;
    #1;
    check(code === 10'd0 && gate === 1'b0 && lock === 1'b0 && state === START && update === 1'b0,
          "asynchronous reset without a clock edge");
    read_reg(REENTRY, value);
    check(value === 8'd28, "REENTRY back at 28");
    read_reg(LOCKCFG, value);
    check(value === 8'h84, "LOCKCFG back at 0x84");
    read_reg(CTRL, value);
    check(value === 8'h01, "CTRL back at 0x01");

    // the first two edges after release are synchroniser edges and ignore writes
    @(negedge clk);
    rst_n     = 1'b1;
    reg_we    = 1'b1;
    reg_addr  = REENTRY;
    reg_wdata = 8'd7;
    tick();
    reg_we = 1'b0;
    read_reg(REENTRY, value);
    check(value === 8'd28, "write at the first edge after release ignored");
    write_reg(REENTRY, 8'd8);
    read_reg(REENTRY, value);
    check(value === 8'd28, "write at the second edge after release ignored");
    write_reg(REENTRY, 8'd9);
    read_reg(REENTRY, value);
    check(value === 8'd9, "write at the third edge after release taken");
    finish_case("reset");

    // registers
    reset_dut();
    write_reg(CTRL, 8'h0D);
    read_reg(CTRL, value);
    check(value === 8'h0D, "CTRL enable, freeze and override read back");
    write_reg(CTRL, 8'hF1);
    read_reg(CTRL, value);
    check(value === 8'h01, "CTRL upper bits read 0");
    write_reg(CTRL, 8'h03);
    read_reg(CTRL, value);
    check(value === 8'h01, "CTRL restart reads 0");
    write_reg(STATUS, 8'hDF);
    read_reg(STATUS, value);
    check(value === 8'h00, "STATUS is read only");
    write_reg(COARSE_REG, 8'hFB);
    read_reg(COARSE_REG, value);
    check(value === 8'h00 && code === 10'd0, "COARSE write only stores the pending value");
    write_reg(FINE_REG, 8'h2A);
    read_reg(FINE_REG, value);
    check(value === 8'h00 && code === 10'd0 && state === START, "FINE write without override ignored");
    write_reg(REENTRY, 8'hFF);
    read_reg(REENTRY, value);
    check(value === 8'h3F, "REENTRY keeps six bits");
    write_reg(REENTRY, 8'h15);
    read_reg(REENTRY, value);
    check(value === 8'h15, "REENTRY reads back");
    write_reg(LOCKCFG, 8'h5A);
    read_reg(LOCKCFG, value);
    check(value === 8'h5A, "LOCKCFG reads back");
    for (int address = 6; address < 16; address++) write_reg(address[3:0], 8'hFF);
    read_reg(CTRL, value);
    check(value === 8'h01, "CTRL kept after unmapped writes");
    read_reg(REENTRY, value);
    check(value === 8'h15, "REENTRY kept after unmapped writes");
    read_reg(LOCKCFG, value);
    check(value === 8'h5A, "LOCKCFG kept after unmapped writes");
    for (int address = 6; address < 16; address++) begin
      read_reg(address[3:0], value);
      check(value === 8'h00, $sformatf("address %0d reads 0 after a write", address));
    end
    // the pending coarse value of 0xB went in above
    write_reg(CTRL, 8'h09);
    write_reg(FINE_REG, 8'hC5);
    ticks(2);
    read_reg(COARSE_REG, value);
    check(value === 8'h0B, "COARSE reads the applied coarse code");
    read_reg(FINE_REG, value);
    check(value === 8'h05, "FINE reads the applied fine code, upper bits dropped");
    read_reg(STATUS, value);
    check(value === status_of(TRACK, 1'b0), "STATUS reads the state");
    finish_case("registers");

    // START waits 8 cycles at the minimum code with the lines gated, whatever the votes
    reset_dut();
    for (int edge_index = 1; edge_index <= 7; edge_index++) begin
      vote(edge_index[0], 1'b0, 1'b0);
      check(state === START && code === 10'd0 && gate === 1'b0 && update === 1'b0,
            $sformatf("START wait at edge %0d", edge_index));
    end
    vote(1'b1, 1'b0, 1'b0);
    check(state === COARSE && code === 10'd512 && gate === 1'b0, "first coarse trial at the 8th edge");
    read_reg(STATUS, value);
    check(value === status_of(COARSE, 1'b0), "STATUS reads COARSE");
    finish_case("start");

    // binary search against the ideal line: trial codes for one target
    search(TRIAL_TARGET);
    check(load_count == 11, $sformatf("11 code loads in the search (%0d)", load_count));
    for (int index = 0; index < 11 && index < load_count; index++) begin
      check(load_codes[index] === trial_codes[index][9:0],
            $sformatf("load %0d is %0d (%0d)", index, trial_codes[index], load_codes[index]));
      expected = index < 4 ? COARSE : index < 10 ? FINE : TRACK;
      check(load_states[index] === expected[2:0], $sformatf("load %0d in state %0d", index, expected));
    end
    update_before = update;
    vote(1'b1, 1'b0, 1'b0);
    check(code === 10'd677 && update !== update_before && state === TRACK, "first TRACK vote steps up");

    // search results for more targets: the code just below the target
    foreach (search_targets[index]) begin
      search(search_targets[index]);
      check(state === TRACK && code === search_targets[index] - 1,
            $sformatf("search for target %0d ends at %0d", search_targets[index], code));
      // the final load repeats the last trial code when its bit was kept, and is then not seen
      expected = search_targets[index] % 2 == 0 ? 10 : 11;
      check(load_count == expected, $sformatf("%0d loads for target %0d", expected, search_targets[index]));
      for (int trial = 0; trial < 4 && trial < load_count; trial++)
        check(load_codes[trial][5:0] === 6'd0, "fine 0 during the coarse trials");
      for (int trial = 4; trial < 11 && trial < load_count; trial++)
        check(load_codes[trial][9:6] === code[9:6], "coarse result kept during the fine trials");
    end

    // the line locks after the search
    ideal = 1'b1;
    tick_until_state(LOCKED, 20);
    check(state === LOCKED && lock === 1'b1, "search then lock");
    check(code === 10'd1022 || code === 10'd1023, "dither at the target");
    finish_case("search");

    // reload timing of every edge from release to the first TRACK vote
    reset_dut();
    line_target = TRIAL_TARGET;
    ideal       = 1'b1;
    all_ok      = 1'b1;
    for (int edge_index = 1; edge_index <= 51; edge_index++) begin
      tick();
      if (edge_index < 8) begin
        want_state = START;
        want_code  = 10'd0;
        want_gate  = 1'b0;
      end else begin
        trial = (edge_index - 8) / 4;
        step  = (edge_index - 8) % 4;
        want_state = trial < 4 ? COARSE : trial < 10 ? FINE : TRACK;
        want_code  = trial_codes[trial][9:0];
        // LOAD, FILL, SKIP, then VOTE with the next DRAIN
        want_gate  = step == 1 || step == 2;
        if (step == 3 && trial == 3) want_state = FINE;
        if (step == 3 && trial == 9) want_state = TRACK;
        if (trial == 10 && step == 3) begin
          want_code = 10'd677;
          want_gate = 1'b1;
        end
      end
      if (!(state === want_state && code === want_code && gate === want_gate)) begin
        all_ok = 1'b0;
        $display("FAIL edge %0d: state %0d code %0d gate %b, expected %0d %0d %b", edge_index, state, code, gate,
                 want_state, want_code, want_gate);
      end
    end
    check(all_ok, "edge by edge reload timing");

    // votes on the dropped edges are ignored
    foreach (search_targets[index]) begin
      reset_dut();
      line_target = search_targets[index];
      spoil       = 1'b1;
      ideal       = 1'b1;
      tick_until_state(TRACK, 80);
      ticks(3);
      check(code === search_targets[index] - 1, $sformatf("spoiled drops keep the search at %0d", code));
    end
    finish_case("reload");

    // harmonic and late readings count as late in the search
    reset_dut();
    blind     = 1'b1;
    harm_from = 300;
    ideal     = 1'b1;
    tick_until_state(TRACK, 80);
    ticks(3);
    check(code === 10'd299, "HARM from code 300 ends the search at 299");
    reset_dut();
    blind     = 1'b1;
    late_from = 900;
    ideal     = 1'b1;
    tick_until_state(TRACK, 80);
    ticks(3);
    check(code === 10'd899, "LATE from code 900 ends the search at 899");
    reset_dut();
    line_target = 700;
    late_from   = 400;
    ideal       = 1'b1;
    tick_until_state(TRACK, 80);
    ticks(3);
    check(code === 10'd399, "LATE wins over EARLY");

    // every vote pattern in TRACK and LOCKED. EARLY alone steps up, no vote steps down, and LATE or HARM
    // holds the code under its toggle and restarts at the next edge.
    for (int locked = 0; locked < 2; locked++) begin
      for (int pattern = 0; pattern < 8; pattern++) begin
        if (locked) preset_locked(4'd7, 6'd30);
        else preset(4'd7, 6'd30);
        state_before  = state;
        code_before   = code;
        update_before = update;
        vote(pattern[2], pattern[1], pattern[0]);
        check(update !== update_before && gate === 1'b1 && state === state_before,
              $sformatf("vote %03b in state %0d toggles update with gate high", pattern, state_before));
        if (pattern == 3'b100) check(code == code_before + 10'd1, $sformatf("vote %03b steps up", pattern));
        else if (pattern == 3'b000) check(code == code_before - 10'd1, $sformatf("vote %03b steps down", pattern));
        else check(code == code_before, $sformatf("vote %03b in state %0d holds the code", pattern, state_before));
        tick();
        if (pattern == 3'b100 || pattern == 3'b000)
          check(state === state_before, $sformatf("vote %03b keeps state %0d", pattern, state_before));
        else begin
          check(state === START && lock === 1'b0 && gate === 1'b1 && code === code_before,
                $sformatf("vote %03b in state %0d restarts at the next edge", pattern, state_before));
          tick();
          check(state === START && gate === 1'b0, "then drains");
          read_reg(STATUS, value);
          check(value === status_of(START, 1'b0), $sformatf("vote %03b restart is not a fail", pattern));
        end
      end
    end

    // LATE and HARM restarts never lead to FAIL, however often they come
    reset_dut();
    for (int round = 0; round < 4; round++) begin
      override_load(4'd7, 6'd30);
      vote(1'b0, round[0], !round[0]);
      tick();
      check(state === START, $sformatf("LATE or HARM restart %0d", round + 1));
    end
    tick_until_state(COARSE, 12);
    read_reg(STATUS, value);
    check(value === status_of(COARSE, 1'b0), "four restarts, then the search");

    // the restart flag that an end hit sets is kept through a LATE restart
    search(1024);
    ticks(2);
    check(state === START, "first end hit");
    tick_until_state(TRACK, 80);
    while (gate !== 1'b1) tick();
    tick();
    ideal = 1'b0;
    vote(1'b1, 1'b0, 1'b1);
    check(state === TRACK && code === 10'd1023, "LATE at the top code holds it");
    tick();
    check(state === START, "and restarts, since it points down");
    ideal = 1'b1;
    tick_until_state(TRACK, 80);
    tick_until_state(FAIL, 8);
    check(state === FAIL, "the next end hit fails");

    // LATE or HARM at code 0 points below the range, so it is an end hit
    reset_dut();
    late_from = 0;
    ideal     = 1'b1;
    tick_until_state(TRACK, 80);
    tick_until_state(START, 8);
    check(code === 10'd0 && state === START, "LATE at code 0 restarts");
    read_reg(STATUS, value);
    check(value === status_of(START, 1'b0), "no fail after the first");
    tick_until_state(TRACK, 80);
    tick_until_state(FAIL, 8);
    check(state === FAIL && code === 10'd0, "the second LATE at code 0 fails");
    reset_dut();
    harm_from = 0;
    ideal     = 1'b1;
    tick_until_state(TRACK, 80);
    tick_until_state(START, 8);
    tick_until_state(TRACK, 80);
    tick_until_state(FAIL, 8);
    check(state === FAIL && code === 10'd0, "HARM at code 0 fails after one restart");
    finish_case("vote_rule");

    // a one-sign run in TRACK steps 48 times and restarts on the 49th vote
    for (int direction = 0; direction < 2; direction++) begin
      preset(4'd8, 6'd20);
      code_expected = code;
      repeat (48) code_expected = next_code(code_expected, direction == 0, 6'd28);
      if (direction == 0) up_votes(48);
      else down_votes(48);
      check(state === TRACK && code === code_expected,
            $sformatf("48 one-sign votes step in TRACK (%0d, %0d)", code, code_expected));
      code_before = code;
      vote(direction == 0, 1'b0, 1'b0);
      check(state === TRACK && code === code_before, "the 49th holds the code");
      tick();
      check(state === START && lock === 1'b0 && code === code_before, "and restarts at the next edge");
      read_reg(STATUS, value);
      check(value === status_of(START, 1'b0), "a run restart is not a fail");
    end
    preset(4'd8, 6'd20);
    up_votes(40);
    down_votes(48);
    check(state === TRACK, "a reversal starts the run again");
    down_votes(1);
    tick();
    check(state === START, "which restarts at its 49th vote");
    preset(4'd8, 6'd20);
    up_votes(44);
    down_votes(1);
    up_votes(1);
    down_votes(1);
    up_votes(2);
    check(state === LOCKED, "locked after a run of 44");
    up_votes(61);
    check(state === LOCKED, "a run of 63 that began in TRACK keeps lock");
    up_votes(1);
    tick();
    check(state === START, "the 64th in LOCKED restarts");
    finish_case("track_run");

    // an end hit restarts once, the second ends in FAIL
    search(1024);
    check(code === 10'd1023 && state === TRACK, "search up to the top code");
    update_before = update;
    tick();
    check(state === TRACK && gate === 1'b1 && code === 10'd1023 && update !== update_before,
          "top end hit holds the code");
    tick();
    check(state === START && gate === 1'b1 && code === 10'd1023 && lock === 1'b0, "and restarts at the next edge");
    tick();
    check(state === START && gate === 1'b0 && code === 10'd1023, "then drains");
    tick();
    check(state === START && code === 10'd0 && gate === 1'b0, "then loads the minimum code");
    read_reg(STATUS, value);
    check(value === status_of(START, 1'b0), "no fail after the first end hit");
    tick_until_state(TRACK, 80);
    tick_until_state(FAIL, 8);
    check(state === FAIL && code === 10'd1023 && gate === 1'b1 && lock === 1'b0, "second end hit fails");
    read_reg(STATUS, value);
    check(value === 8'h16, "STATUS reads fail in FAIL");
    ideal         = 1'b0;
    update_before = update;
    alternate(20);
    vote(1'b1, 1'b1, 1'b0);
    check(state === FAIL && code === 10'd1023 && update === update_before && gate === 1'b1, "FAIL holds");
    write_reg(CTRL, 8'h00);
    ticks(10);
    write_reg(CTRL, 8'h01);
    ticks(10);
    check(state === FAIL, "FAIL stays through enable low");

    search(0);
    check(code === 10'd0 && state === TRACK, "search down to the bottom code");
    tick();
    check(state === TRACK && code === 10'd0, "bottom end hit holds the code");
    tick();
    check(state === START && lock === 1'b0, "and restarts at the next edge");
    tick_until_state(TRACK, 80);
    tick_until_state(FAIL, 8);
    check(state === FAIL && code === 10'd0 && gate === 1'b1, "second bottom end hit fails");

    // reaching LOCKED clears the restart flag, a loss does not set it
    search(1024);
    ticks(2);
    check(state === START, "first end hit");
    line_target = 500;
    tick_until_state(LOCKED, 120);
    check(state === LOCKED, "locks after the restart");
    line_target = 1024;
    tick_until_state(START, 120);
    tick_until_state(TRACK, 80);
    tick_until_state(START, 10);
    check(state === START, "end hit after a lock restarts again");
    tick_until_state(TRACK, 80);
    tick_until_state(FAIL, 10);
    check(state === FAIL, "then fails");
    finish_case("end_fail");

    // restart leaves FAIL and clears the restart flag
    write_reg(CTRL, 8'h03);
    check(state === START && gate === 1'b0, "restart enters START");
    read_reg(STATUS, value);
    check(value === status_of(START, 1'b0), "restart clears fail");
    read_reg(CTRL, value);
    check(value === 8'h01, "restart bit reads 0");
    tick_until_state(TRACK, 80);
    ticks(3);
    check(state === TRACK && code === 10'd1023, "search runs again after restart");
    ticks(2);
    check(state === START, "one end hit after restart restarts");
    finish_case("restart");

    // lock after 4 reversals, declared at the edge after the vote, loss by run count and by HARM
    preset(4'd8, 6'd20);
    up_votes(3);
    count = 0;
    while (state !== LOCKED && count < 20) begin
      if (count % 2 == 0) down_votes(1);
      else up_votes(1);
      count++;
      check(lock === (state === LOCKED), "lock follows state");
    end
    check(state === LOCKED && lock === 1'b1 && count == 5,
          $sformatf("locked at the vote after the 4th reversal (%0d)", count));
    read_reg(STATUS, value);
    check(value === status_of(LOCKED, 1'b0), "STATUS reads lock");
    // the last vote was down
    up_votes(63);
    check(state === LOCKED && lock === 1'b1, "63 one-sign votes keep lock");
    code_before = code;
    up_votes(1);
    check(state === LOCKED && code === code_before, "64th holds the code");
    tick();
    check(state === START && lock === 1'b0 && gate === 1'b1 && code === code_before,
          "and drops lock at the next edge");
    tick();
    check(state === START && gate === 1'b0 && code === code_before, "then drains");
    tick();
    check(code === 10'd0 && state === START, "loss loads the minimum code");

    preset_locked(4'd8, 6'd20);
    check(state === LOCKED, "locked again");
    code_before = code;
    vote(1'b1, 1'b1, 1'b0);
    check(state === LOCKED && code === code_before, "HARM holds the code");
    tick();
    check(state === START && lock === 1'b0, "and drops lock at the next edge");
    read_reg(STATUS, value);
    check(value[5] === 1'b0, "HARM while not frozen leaves harm_seen clear");

    // 4 reversals within 16 votes lock, spread over 17 they do not
    preset(4'd8, 6'd20);
    up_votes(2);
    down_votes(5);
    up_votes(5);
    down_votes(5);
    up_votes(2);
    check(state === LOCKED, "reversals at votes 1, 6, 11 and 16 lock");
    preset(4'd8, 6'd20);
    up_votes(2);
    down_votes(5);
    up_votes(5);
    down_votes(6);
    up_votes(1);
    down_votes(1);
    check(state === TRACK && lock === 1'b0, "reversals at votes 1, 6, 11 and 17 do not lock");
    down_votes(1);
    check(state === LOCKED, "a reversal at vote 18 locks with those at 6, 11 and 17");
    finish_case("lock_loss");

    // freeze in LOCKED for 200 one-sign votes
    preset_locked(4'd8, 6'd20);
    up_votes(9);
    write_with_vote(CTRL, 8'h0D, 1'b1);
    // a run of 11 up votes so far, the one on the write edge included
    code_before   = code;
    update_before = update;
    all_ok        = 1'b1;
    for (int index = 0; index < 200; index++) begin
      vote(1'b1, index % 50 == 7, index % 50 == 31);
      if (!(state === LOCKED && lock === 1'b1 && code === code_before && update === update_before)) all_ok = 1'b0;
    end
    check(all_ok, "lock, state and code held through 200 frozen votes with HARM and LATE");
    read_reg(STATUS, value);
    check(value === status_of(LOCKED, 1'b1), "HARM while frozen sets harm_seen");
    write_with_vote(CTRL, 8'h09, 1'b1);
    check(code === code_before, "vote on the edge that clears freeze ignored");
    up_votes(52);
    check(state === LOCKED, "run count held through freeze (63 votes)");
    up_votes(1);
    tick();
    check(state === START, "run count held through freeze (64 votes)");
    read_reg(STATUS, value);
    check(value[5] === 1'b1, "harm_seen is sticky");
    write_reg(STATUS, 8'h00);
    read_reg(STATUS, value);
    check(value[5] === 1'b1, "writing 0 keeps harm_seen");
    write_reg(STATUS, 8'h20);
    read_reg(STATUS, value);
    check(value[5] === 1'b0, "writing 1 clears harm_seen");
    write_reg(CTRL, 8'h05);
    vote(1'b1, 1'b1, 1'b0);
    vote(1'b1, 1'b0, 1'b0);
    read_reg(STATUS, value);
    check(value[5] === 1'b1, "HARM while frozen in START sets harm_seen");
    write_reg(CTRL, 8'h03);
    read_reg(STATUS, value);
    check(value[5] === 1'b0, "restart clears harm_seen");

    // lock window held through freeze
    preset(4'd8, 6'd20);
    up_votes(2);
    down_votes(2);
    up_votes(2);
    down_votes(1);
    write_with_vote(CTRL, 8'h0D, 1'b0);
    alternate(200);
    check(state === TRACK, "frozen reversals do not lock");
    code_before   = code;
    update_before = update;
    vote(1'b0, 1'b0, 1'b1);
    vote(1'b1, 1'b1, 1'b0);
    vote(1'b0, 1'b1, 1'b1);
    ticks(2);
    check(state === TRACK && code === code_before && update === update_before && gate === 1'b1,
          "LATE and HARM while frozen in TRACK change nothing");
    write_with_vote(CTRL, 8'h09, 1'b1);
    up_votes(2);
    check(state === LOCKED, "window kept through freeze");

    // code, state and gate held mid-search. The freeze lands on a trial's vote edge, and the frozen votes
    // are spoiled, so the trial must keep its own vote.
    reset_dut();
    line_target = TRIAL_TARGET;
    ideal       = 1'b1;
    spoil       = 1'b1;
    ticks(14);
    write_reg(CTRL, 8'h05);
    code_before  = code;
    state_before = state;
    gate_before  = gate;
    ticks(20);
    check(code === code_before && state === state_before && gate === gate_before, "search held by freeze");
    write_reg(CTRL, 8'h01);
    tick_until_state(TRACK, 80);
    ticks(3);
    check(code === 10'd676, "search finishes after freeze");
    finish_case("freeze");

    // override from START, from LOCKED, and right after a restart
    reset_dut();
    write_reg(CTRL, 8'h09);
    write_reg(COARSE_REG, 8'd5);
    update_before = update;
    write_reg(FINE_REG, 8'd40);
    check(code === {4'd5, 6'd40} && state === TRACK && gate === 1'b0 && update === update_before,
          "override loads at the write edge with the lines already drained");
    vote(1'b1, 1'b0, 1'b0);
    check(gate === 1'b1 && code === {4'd5, 6'd40}, "FILL");
    vote(1'b1, 1'b0, 1'b0);
    check(gate === 1'b1 && code === {4'd5, 6'd40}, "vote after FILL dropped");
    vote(1'b1, 1'b0, 1'b0);
    check(code === {4'd5, 6'd41} && update !== update_before, "next vote steps");
    read_reg(COARSE_REG, value);
    check(value === 8'd5, "COARSE reads the loaded coarse code");
    read_reg(FINE_REG, value);
    check(value === 8'd41, "FINE reads the stepped fine code");

    alternate(8);
    check(state === LOCKED, "locked before the override");
    write_with_vote(COARSE_REG, 8'd9, 1'b0);
    code_before = code;
    check(code[9:6] === 4'd5, "COARSE write does not move the code");
    write_with_vote(FINE_REG, 8'd3, 1'b1);
    check(state === TRACK && lock === 1'b0 && gate === 1'b1 && code === code_before,
          "override after a step vote keeps GATE high for an edge");
    tick();
    check(gate === 1'b0 && code === code_before, "then drains");
    tick();
    check(code === {4'd9, 6'd3} && gate === 1'b0, "then loads");
    tick();
    check(gate === 1'b1, "then fills");
    vote(1'b0, 1'b0, 1'b0);
    check(code === {4'd9, 6'd3}, "then drops a vote");
    vote(1'b0, 1'b0, 1'b0);
    check(code === {4'd9, 6'd2}, "then tracks");

    write_reg(CTRL, 8'h0B);
    code_before = code;
    check(state === START && gate === 1'b1, "restart after a step vote keeps GATE high for an edge");
    write_reg(FINE_REG, 8'd7);
    check(state === TRACK && gate === 1'b0 && code === code_before, "override right after a drain drains again");
    tick();
    check(code === {4'd9, 6'd7}, "and loads at the next edge");

    write_reg(CTRL, 8'h08);
    ticks(2);
    write_reg(FINE_REG, 8'd12);
    ticks(3);
    check(state === START && code === 10'd0, "override ignored while disabled");
    finish_case("override");

    // re-entry at the fine ends, default and written
    preset(4'd5, 6'd62);
    up_votes(1);
    check(code === {4'd5, 6'd63}, "fine to 63");
    update_before = update;
    up_votes(1);
    check(code === {4'd6, 6'd28} && update !== update_before, "up from fine 63 re-enters at 28");
    preset(4'd5, 6'd1);
    down_votes(2);
    check(code === {4'd4, 6'd35}, "down from fine 0 re-enters at 35");
    preset(4'd5, 6'd63);
    write_with_vote(REENTRY, 8'd10, 1'b0);
    check(code === {4'd5, 6'd62}, "vote on the REENTRY write edge");
    up_votes(2);
    check(code === {4'd6, 6'd10}, "up re-enters at the written 10");
    down_votes(11);
    check(code === {4'd5, 6'd53}, "down re-enters at 63 - 10");
    finish_case("reentry");

    // LOCKCFG reversal and loss counts
    preset(4'd8, 6'd20);
    write_with_vote(LOCKCFG, 8'h82, 1'b1);
    up_votes(1);
    down_votes(1);
    up_votes(1);
    check(state === TRACK, "one reversal does not lock at 2");
    tick();
    check(state === LOCKED, "two reversals lock at 2");
    preset(4'd8, 6'd20);
    write_with_vote(LOCKCFG, 8'h80, 1'b1);
    up_votes(4);
    check(state === TRACK, "no reversal no lock at 0");
    down_votes(1);
    write_with_vote(LOCKCFG, 8'h14, 1'b0);
    check(state === LOCKED, "0 is taken as one reversal");
    down_votes(5);
    code_before = code;
    down_votes(1);
    check(state === LOCKED && code === code_before, "7 one-sign votes keep lock at loss count 1, the 8th holds");
    tick();
    check(state === START, "8 one-sign votes drop lock at loss count 1");
    preset(4'd5, 6'd20);
    write_with_vote(LOCKCFG, 8'h04, 1'b1);
    alternate(8);
    check(state === LOCKED, "locked with the run check off");
    code_expected = code;
    repeat (200) code_expected = next_code(code_expected, 1'b1, 6'd28);
    up_votes(200);
    check(state === LOCKED && code === code_expected,
          $sformatf("200 one-sign votes keep lock with the run check off (%0d, %0d)", code, code_expected));
    vote(1'b1, 1'b1, 1'b0);
    tick();
    check(state === START, "HARM still drops lock with the run check off");
    finish_case("lockcfg");

    // enable low returns to START and holds it there
    preset_locked(4'd8, 6'd20);
    write_reg(CTRL, 8'h00);
    check(state === LOCKED, "enable takes effect after the write edge");
    tick();
    check(state === START && lock === 1'b0 && gate === 1'b1, "enable low enters START");
    tick();
    check(gate === 1'b0, "and drains");
    tick();
    check(code === 10'd0, "and loads the minimum code");
    alternate(50);
    check(state === START && gate === 1'b0 && code === 10'd0, "START held while disabled");
    write_reg(CTRL, 8'h01);
    for (int edge_index = 1; edge_index <= 7; edge_index++) begin
      tick();
      check(state === START, $sformatf("START wait %0d after enable", edge_index));
    end
    tick();
    check(state === COARSE && code === 10'd512, "search at the 8th edge after enable");
    finish_case("enable");

    // every load and toggle seen so far
    check(rule_errors == 0, $sformatf("reload rule errors %0d", rule_errors));
    check(loads_seen > 200, $sformatf("loads seen %0d", loads_seen));
    check(toggles_seen > 500, $sformatf("toggles seen %0d", toggles_seen));
    check(held_toggles > 10, $sformatf("held votes seen %0d", held_toggles));
    finish_case("reload_rules");

    check(unknown_outputs == 0, "no unknown output after reset");
    finish_case("unknown_outputs");

    $display("total: %0d passed, %0d failed", total_passed, total_failed);
    $finish;
  end

endmodule
