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

  logic sync1 = 1'b0, sync2 = 1'b0, held = 1'b0;
  logic b_pending = 1'b0;

  always begin
    if (!gate) begin
      code_a    = code;
      code_b    = code;
      b_pending = 1'b0;
    end
    @(code or gate);
  end

  // UPDATE passes two flops on MID and a third keeps its last value, so a toggle loads A and S at the
  // third MID edge. The first edge samples it, QA moves while MID is low after the second, and the
  // lines' own latches take it while MID is high after the third. The code reaches the lines at the
  // clock edge itself, and each line times its taps' settling from there.
  always @(posedge mid) begin
    if (gate && sync2 != held) begin
      code_a    <= code;
      b_pending <= 1'b1;
    end
    held  = sync2;
    sync2 = sync1;
    sync1 = update;
  end

  // B at the following FB edge
  always @(posedge fb) begin
    if (gate && b_pending) begin
      code_b    <= code_a;
      b_pending = 1'b0;
    end
  end

endmodule
