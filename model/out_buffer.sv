// Output buffer, a fixed delay from SQ to STROBE

`timescale 1ps / 1fs

module out_buffer (
    input  real  delay_ps,
    input  logic sq,
    output logic strobe
);

  initial strobe = 1'b0;

  always @(sq) strobe <= #(delay_ps) sq;

endmodule
