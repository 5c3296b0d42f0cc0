// Divide-by-8 ripple counter on CLKBI

`timescale 1ps / 1fs

module divider (
    input  real  delay_ps,
    input  logic clkbi,
    output logic divclk
);

  logic [2:0] count = 3'd0;

  initial divclk = 1'b0;

  // The counter has no reset, so a bench picks the state it powers up in
  task automatic power_up(input logic [2:0] state);
    count  = state;
    divclk = state[2];
  endtask

  always @(posedge clkbi) begin
    count = count + 3'd1;
    divclk <= #(delay_ps) count[2];
  end

endmodule
