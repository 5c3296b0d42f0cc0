// Forwarded clock pair for the benches

`timescale 1ps / 1fs

module clock_pair (
    output logic clk,
    output logic clkb
);

  real period_ps = 250.0;

  // CLKB edges that start before late_until_ps come clkb_late_ps after T/2
  real clkb_late_ps = 0.0;
  real late_until_ps = 1.0e15;

  // A stopped pair finishes its cycle and parks low
  bit running = 1'b0;

  // Times are the 50% points of 20 ps edges that start on the cycle
  localparam real HALF_EDGE_PS = 10.0;

  initial begin
    clk  = 1'b0;
    clkb = 1'b0;
  end

  always begin
    real start, late;
    wait (running);
    start = $realtime;
    late  = start + period_ps / 2.0 < late_until_ps ? clkb_late_ps : 0.0;
    clk  <= #(HALF_EDGE_PS) 1'b1;
    clk  <= #(HALF_EDGE_PS + period_ps / 2.0) 1'b0;
    clkb <= #(HALF_EDGE_PS + period_ps / 2.0 + late) 1'b1;
    clkb <= #(HALF_EDGE_PS + period_ps + late) 1'b0;
    #(period_ps);
  end

endmodule
