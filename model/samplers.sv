// Vote samplers and the vote rank, which takes EARLY, HARM and LATE once a frame on CLKI

`timescale 1ps / 1fs

module samplers (
    input  real        late_threshold_ps,
    input  real        rank_delay_ps,
    input  logic       clki,
    input  logic       clkbi,
    input  logic       mid,
    input  logic       fb,
    input  logic       early_in,
    input  logic [9:0] early_code,
    input  logic       vote_enable,
    output logic       early,
    output logic       harm,
    output logic       late,
    output logic [9:0] vote_code
);

  logic late_clock = 1'b0, late_sample = 1'b0;
  logic rank_clock = 1'b0;

  initial begin
    early     = 1'b0;
    harm      = 1'b0;
    late      = 1'b0;
    vote_code = 10'bx;
  end

  // LATE: FB still low at CLKBI plus the threshold
  always @(clkbi) late_clock <= #(late_threshold_ps) clkbi;

  always @(posedge late_clock) late_sample = !fb;

  // The rank's flops sample rank_delay_ps after CLKI rises, and only at the edge that VOTE_EN enables,
  // which is the one at 7.5 T. HARM is MID at that edge.
  always @(clki) rank_clock <= #(rank_delay_ps) clki;

  always @(posedge rank_clock) begin
    if (vote_enable) begin
      early     <= early_in;
      harm      <= mid;
      late      <= late_sample;
      vote_code <= early_code;
    end
  end

endmodule
