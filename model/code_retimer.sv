// Code retimer between the controller and the three half-lines

`timescale 1ps / 1fs

module code_retimer (
    input  logic [9:0] code,
    input  logic       update,
    input  logic       gate,
    input  logic       mid,
    input  logic       fb,
    output logic [9:0] code_a,
    output logic [9:0] code_b
);

  // The tap switches move a little after the clock edge, which also orders the load after the
  // edge that has just left the line.
  localparam real SETTLE_PS = 5.0;

  logic sync1 = 1'b0, sync2 = 1'b0;
  logic b_pending = 1'b0;

  always begin
    if (!gate) begin
      code_a    = code;
      code_b    = code;
      b_pending = 1'b0;
    end
    @(code or gate);
  end

  // A and S at the second MID edge after the toggle
  always @(posedge mid) begin
    if (gate && sync1 != sync2) begin
      code_a    <= #(SETTLE_PS) code;
      b_pending <= #(SETTLE_PS) 1'b1;
    end
    sync2 = sync1;
    sync1 = update;
  end

  // B at the following FB edge
  always @(posedge fb) begin
    if (gate && b_pending) begin
      code_b    <= #(SETTLE_PS) code_a;
      b_pending = 1'b0;
    end
  end

endmodule
