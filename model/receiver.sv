// Clock receiver, a fixed delay on both edges

`timescale 1ps / 1fs

module receiver (
    input  real  delay_ps,
    input  logic pad,
    output logic out
);

  initial out = 1'b0;

  always @(pad) out <= #(delay_ps) pad;

endmodule
