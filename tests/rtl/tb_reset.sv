// Reset test of strobe_ctrl: no output bit may be unknown from the first clock edge in reset on

`timescale 1ps / 1ps

module tb_reset;

  localparam int PERIOD = 1600;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       early, harm, late;
  logic       reg_we;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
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

  // Unknown bits are counted one by one, because Icarus gives a wrong
  // $isunknown on a concatenation.
  wire [15:0] outputs = {code, update, gate, lock, state};
  int  unknown_bits = 0, checks = 0, reports = 0;
  bit  checking = 1'b0;

  function automatic int unknown_in(input logic [15:0] value);
    int count = 0;
    for (int index = 0; index < 16; index++)
      if (value[index] !== 1'b0 && value[index] !== 1'b1) count++;
    return count;
  endfunction

  // One check: the outputs, then REG_RDATA at every address. The address is
  // put back afterwards, so an X address stays X on the clock edges.
  task automatic check_outputs(input string where);
    logic [3:0] address_kept;
    int         found;
    address_kept = reg_addr;
    found = unknown_in(outputs);
    for (int address = 0; address < 16; address++) begin
      reg_addr = address[3:0];
      #1;
      found += unknown_in({8'd0, reg_rdata});
    end
    reg_addr = address_kept;
    checks++;
    unknown_bits += found;
    if (found != 0 && reports < 5) begin
      reports++;
      $display("unknown output bits at %0t ps (%s): %0d, code %b update %b gate %b lock %b state %b", $time, where,
               found, code, update, gate, lock, state);
    end
  endtask

  // Checks 20 ps after every clock edge; inputs change a quarter period after the edge
  string phase_name = "reset";

  always @(clk) begin
    if (checking) begin
      #20;
      check_outputs(phase_name);
    end
  end

  task automatic quarter_after_edge();
    @(clk);
    #(PERIOD / 4);
  endtask

  task automatic all_unknown();
    early     = 1'bx;
    harm      = 1'bx;
    late      = 1'bx;
    reg_we    = 1'bx;
    reg_addr  = 4'bx;
    reg_wdata = 8'bx;
  endtask

  task automatic all_random();
    early     = $urandom;
    harm      = $urandom;
    late      = $urandom;
    reg_we    = $urandom;
    reg_addr  = $urandom;
    reg_wdata = $urandom;
  endtask

  // Random inputs after release; writes are rare so that the controller gets to run
  task automatic run_random(input int half_cycles);
    repeat (half_cycles) begin
      quarter_after_edge();
      early     = $urandom;
      harm      = ($urandom % 8) == 0;
      late      = ($urandom % 4) == 0;
      reg_we    = ($urandom % 16) == 0;
      reg_addr  = $urandom % 8;
      reg_wdata = $urandom;
    end
  endtask

  // One input at 0, at 1, then toggling, with every other input unknown
  task automatic drive_one(input int which);
    for (int step = 0; step < 16; step++) begin
      logic [7:0] value;
      quarter_after_edge();
      all_unknown();
      value = step < 4 ? 8'h00 : step < 8 ? 8'hFF : (step % 2 == 0 ? 8'h00 : 8'hFF);
      case (which)
        0: early = value[0];
        1: harm = value[0];
        2: late = value[0];
        3: reg_we = value[0];
        4: reg_addr = value[3:0];
        default: reg_wdata = value;
      endcase
    end
  endtask

  int seed = 7;

  initial begin
    void'($urandom(seed));

    // in reset from time zero with every input unknown
    rst_n = 1'b0;
    all_unknown();
    checking = 1'b1;
    repeat (16) quarter_after_edge();

    // each input alone known, then all random
    phase_name = "one input known";
    for (int which = 0; which < 6; which++) drive_one(which);
    phase_name = "random inputs in reset";
    repeat (32) begin
      quarter_after_edge();
      all_random();
    end

    // release and run
    phase_name = "after release";
    quarter_after_edge();
    rst_n = 1'b1;
    run_random(400);

    // asynchronous assertion between edges with the inputs unknown again
    phase_name = "asynchronous reset";
    quarter_after_edge();
    rst_n = 1'b0;
    all_unknown();
    #20;
    check_outputs(phase_name);
    repeat (16) quarter_after_edge();

    phase_name = "second release";
    all_random();
    quarter_after_edge();
    rst_n = 1'b1;
    run_random(200);

    checking = 1'b0;
    #(PERIOD);
    $display("reset_unknown_outputs = %0d", unknown_bits);
    $display("reset_checks = %0d", checks);
    $finish;
  end

endmodule
