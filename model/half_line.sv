// Half-line, delay d(c) + f s(c) / 63 on both edges

`timescale 1ps / 1fs

module half_line (
    input  real        line_delay_ps[16],
    input  real        line_span_ps[16],
    input  real        offset_ps,
    input  logic [9:0] code,
    input  logic       gate,
    input  logic       in,
    output logic       out
);

  int  hazards = 0;
  real busy_until = 0.0;

  // Code that delayed the last rising edge out, for the benches. It is scheduled ahead of the edge
  // itself, so a process woken by the edge reads the new value.
  logic [9:0] edge_code = 10'bx;

  function automatic real delay_ps();
    return line_delay_ps[code[9:6]] + code[5:0] * line_span_ps[code[9:6]] / 63.0 + offset_ps;
  endfunction

  // GATE is the second input of the first NAND, so a low GATE holds the line empty
  logic entry;
  assign entry = in && gate;

  initial out = 1'b0;

  always @(entry) begin
    if (entry) edge_code <= #(delay_ps()) code;
    out <= #(delay_ps()) entry;
    if ($realtime + delay_ps() > busy_until) busy_until = $realtime + delay_ps();
  end

  // An edge still inside the line would see a tap move under it. Failures are counted and printed
  // rather than raised with $error, because the sign-off takes a line that starts with ERROR as a
  // broken run, not as a figure.
  always @(code) begin
    if (!$isunknown(code) && $realtime < busy_until) begin
      hazards++;
      $display("invariant failed in %m: code %0d:%0d applied %.2f ps before the last edge leaves", code[9:6],
               code[5:0], busy_until - $realtime);
    end
  end

endmodule
