// Directed testbench for strobe_ctrl

`timescale 1ps / 1ps

module tb_ctrl;

  localparam int PERIOD = 1600;
  localparam logic [2:0] START = 3'd0, TRACK = 3'd3, LOCKED = 3'd4;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       early = 1'b0, harm = 1'b0, late = 1'b0;
  logic       preset = 1'b0;
  logic [9:0] preset_code = 10'd0;
  wire  [9:0] code;
  wire        update, gate, lock;
  wire  [2:0] state;

  strobe_ctrl dut (
      .clk(clk), .rst_n(rst_n), .early(early), .harm(harm), .late(late),
      .preset(preset), .preset_code(preset_code),
      .code(code), .update(update), .gate(gate), .lock(lock), .state(state)
  );

  always #(PERIOD / 2) clk = ~clk;

  int passed = 0, failed = 0;
  int total_passed = 0, total_failed = 0;
  int unknown_outputs = 0;
  bit reset_seen = 1'b0;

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

  // Icarus gives a wrong $isunknown on a concatenation, so the outputs are
  // gathered on one wire and checked with an XOR reduction.
  wire [15:0] outputs = {code, update, gate, lock, state};

  always @(clk) begin
    if (rst_n === 1'b0) reset_seen = 1'b1;
    if (reset_seen && (^outputs) === 1'bx) begin
      unknown_outputs++;
      $display("FAIL %0t ps: unknown output code %b update %b gate %b lock %b state %b",
               $time, code, update, gate, lock, state);
    end
  end

  // Inputs change at the falling edge, half a cycle from the sampling edge
  task automatic vote(input logic e, input logic h, input logic l);
    @(negedge clk);
    early = e;
    harm  = h;
    late  = l;
    @(posedge clk);
    #1;
  endtask

  task automatic up_votes(input int count);
    repeat (count) vote(1'b1, 1'b0, 1'b0);
  endtask

  task automatic down_votes(input int count);
    repeat (count) vote(1'b0, 1'b0, 1'b0);
  endtask

  // Preset a code, then release and let the dropped vote pass
  task automatic start_at(input logic [3:0] coarse, input logic [5:0] fine);
    @(negedge clk);
    preset      = 1'b1;
    preset_code = {coarse, fine};
    @(posedge clk);
    @(negedge clk);
    preset = 1'b0;
    @(posedge clk);
    @(posedge clk);
    #1;
  endtask

  task automatic alternate(input int count);
    repeat (count / 2) begin
      vote(1'b0, 1'b0, 1'b0);
      vote(1'b1, 1'b0, 1'b0);
    end
  endtask

  logic [9:0] code_before;
  logic       update_before;
  int         votes_to_lock;

  initial begin
    // reset
    rst_n = 1'b0;
    #(PERIOD * 2 + 100);
    check(code === 10'd0 && gate === 1'b0 && lock === 1'b0 && state === START && update === 1'b0,
          "outputs at reset");
    @(negedge clk) rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check(state === START && gate === 1'b0 && code === 10'd0, "START waits with lines gated");
    up_votes(3);
    check(state === START && code === 10'd0 && update === 1'b0, "START ignores votes");
    #(PERIOD / 4) rst_n = 1'b0;
    #1;
    check(state === START && gate === 1'b0 && code === 10'd0, "asynchronous reset");
    @(negedge clk) rst_n = 1'b1;
    finish_case("reset");

    // preset
    @(negedge clk);
    preset      = 1'b1;
    preset_code = {4'd7, 6'd33};
    early       = 1'b1;
    @(posedge clk);
    #1;
    check(code === {4'd7, 6'd33} && gate === 1'b0 && state === TRACK, "preset loads code with gate low");
    check(update === 1'b1, "preset code change toggles update");
    repeat (3) @(posedge clk);
    #1;
    check(code === {4'd7, 6'd33} && gate === 1'b0 && update === 1'b1, "held preset makes no change");
    @(negedge clk) preset = 1'b0;
    @(posedge clk);
    #1;
    check(gate === 1'b1 && code === {4'd7, 6'd33}, "release raises gate, code kept");
    @(posedge clk);
    #1;
    check(code === {4'd7, 6'd33}, "first vote after gate rises is dropped");
    @(posedge clk);
    #1;
    check(code === {4'd7, 6'd34}, "second vote acts");
    finish_case("preset");

    // vote rule: only early with no harm and no late asks for more delay
    start_at(4'd7, 6'd30);
    for (int pattern = 0; pattern < 8; pattern++) begin
      code_before = code;
      update_before = update;
      vote(pattern[2], pattern[1], pattern[0]);
      if (pattern == 3'b100) check(code == code_before + 10'd1, $sformatf("vote %03b steps up", pattern));
      else check(code == code_before - 10'd1, $sformatf("vote %03b steps down", pattern));
      check(update !== update_before, $sformatf("vote %03b toggles update", pattern));
      check(gate === 1'b1 && state === TRACK, "gate high in TRACK");
    end
    finish_case("vote_rule");

    // fine ends re-enter from the registers
    start_at(4'd5, 6'd62);
    up_votes(1);
    check(code === {4'd5, 6'd63}, "fine to 63");
    up_votes(1);
    check(code === {4'd6, 6'd18}, "up from fine 63 re-enters at 18");
    start_at(4'd5, 6'd1);
    down_votes(1);
    check(code === {4'd5, 6'd0}, "fine to 0");
    update_before = update;
    down_votes(1);
    check(code === {4'd4, 6'd45}, "down from fine 0 re-enters at 45");
    check(update !== update_before, "coarse step toggles update once");
    finish_case("reentry");

    // code ends hold and do not toggle update
    start_at(4'd15, 6'd62);
    up_votes(1);
    update_before = update;
    up_votes(5);
    check(code === {4'd15, 6'd63} && update === update_before, "top end holds without update");
    start_at(4'd0, 6'd1);
    down_votes(1);
    update_before = update;
    down_votes(5);
    check(code === 10'd0 && update === update_before, "bottom end holds without update");
    up_votes(1);
    check(code === {4'd0, 6'd1} && update !== update_before, "leaves the bottom end");
    finish_case("code_ends");

    // lock after 4 reversals within 16 votes
    start_at(4'd8, 6'd20);
    up_votes(3);
    votes_to_lock = 0;
    for (int count = 0; count < 20 && state !== LOCKED; count++) begin
      if (count % 2 == 0) down_votes(1);
      else up_votes(1);
      votes_to_lock++;
      check(lock === (state === LOCKED), "lock follows state");
    end
    check(state === LOCKED && lock === 1'b1 && votes_to_lock == 4, "locked at the 4th reversal");
    finish_case("lock_detect");

    // 4 reversals spread over exactly 16 votes still lock, over 19 votes do not
    start_at(4'd8, 6'd20);
    up_votes(2);
    down_votes(5);
    up_votes(5);
    down_votes(5);
    up_votes(1);
    check(state === LOCKED && lock === 1'b1, "4 reversals in 16 votes lock");
    start_at(4'd8, 6'd20);
    up_votes(2);
    down_votes(6);
    up_votes(6);
    down_votes(6);
    up_votes(1);
    check(state === TRACK && lock === 1'b0, "4 reversals in 19 votes do not lock");
    finish_case("lock_window");

    // loss after 64 one-sign votes, not 63
    start_at(4'd8, 6'd20);
    up_votes(2);
    alternate(8);
    check(state === LOCKED, "locked before the run");
    // The last alternating vote was up, so 62 more make a run of 63
    up_votes(62);
    check(state === LOCKED && lock === 1'b1, "63 one-sign votes keep lock");
    up_votes(1);
    check(state === TRACK && lock === 1'b0 && gate === 1'b1, "64th one-sign vote drops lock");
    alternate(8);
    check(state === LOCKED, "relocks");
    vote(1'b1, 1'b1, 1'b0);
    check(state === TRACK && lock === 1'b0, "harm drops lock at once");
    finish_case("loss");

    check(unknown_outputs == 0, "no unknown output after reset");
    finish_case("unknown_outputs");

    $display("total: %0d passed, %0d failed", total_passed, total_failed);
    $finish;
  end

endmodule
