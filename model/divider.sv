// Divide-by-8 ripple counter on CLKBI, with the frame decodes WINDOW and VOTE_EN

`timescale 1ps / 1fs

module divider (
    input  real  delay_ps,
    input  real  decode_delay_ps,
    input  logic clkbi,
    output logic divclk,
    output logic window,
    output logic vote_enable
);

  // Frame edge e0..e7 that the counter took last. The toggles hold (Q1, Q2, Q3) = ~edge_index, so
  // DIVCLK (Q3) rises at e0 and falls at e4.
  logic [2:0] edge_index = 3'd4;

  initial begin
    divclk      = 1'b0;
    window      = 1'b0;
    vote_enable = 1'b0;
  end

  // The counter has no reset, so a bench picks the state it powers up in
  task automatic power_up(input logic [2:0] edge_taken);
    edge_index  = edge_taken;
    divclk      = !edge_taken[2];
    window      = edge_taken == 3'd3;
    vote_enable = edge_taken == 3'd7;
  endtask

  // WINDOW and VOTE_EN decode states entered at e3 and e7, through the first toggle alone, so they
  // follow CLKBI much sooner than DIVCLK does
  always @(posedge clkbi) begin
    edge_index = edge_index + 3'd1;
    divclk      <= #(delay_ps) !edge_index[2];
    window      <= #(decode_delay_ps) edge_index == 3'd3;
    vote_enable <= #(decode_delay_ps) edge_index == 3'd7;
  end

endmodule
