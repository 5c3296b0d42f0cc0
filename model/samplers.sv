// Vote samplers, with HARM, LATE and EARLY retimed on CLKI

`timescale 1ps / 1fs

module samplers (
    input  real  late_threshold_ps,
    input  logic clki,
    input  logic clkbi,
    input  logic mid,
    input  logic fb,
    input  logic early_raw,
    output logic early,
    output logic harm,
    output logic late
);

  logic late_clock = 1'b0;
  logic late_sample = 1'b0;

  initial begin
    early = 1'b0;
    harm  = 1'b0;
    late  = 1'b0;
  end

  always @(clkbi) late_clock <= #(late_threshold_ps) clkbi;

  always @(posedge late_clock) late_sample = !fb;

  // Votes change half a reference period from the DIVCLK edge that reads them
  always @(posedge clki) begin
    early <= early_raw;
    harm  <= mid;
    late  <= late_sample;
  end

endmodule
