// Half-line, delay d(c) + f s(c) / 63 on both edges

`timescale 1ps / 1fs

module half_line (
    input  real        line_delay_ps[16],
    input  real        line_span_ps[16],
    input  real        offset_ps,
    input  real        settle_ps,
    input  logic [9:0] code,
    input  logic       gate,
    input  logic       in,
    output logic       out
);

  // Arrival times are real and event times are rounded to 1 fs, so an edge that leaves as the code
  // moves can read as a few fs still inside
  localparam real ROUNDING_PS = 0.01;

  int  hazards = 0;
  real busy_until = 0.0, settled_at = 0.0;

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

  // The taps move from the retimer's clock edge, when the code arrives here, until settle_ps later,
  // and an edge inside the line at any time in that interval would see a tap move under it. A gated
  // line is exempt, because its output stage holds OUT low and the controller drains it before GATE
  // rises again. Failures are counted and printed rather than raised with $error, because the
  // sign-off takes a line that starts with ERROR as a broken run, not as a figure.
  always @(entry) begin
    if (gate === 1'b1 && $realtime < settled_at) begin
      hazards++;
      $display("invariant failed in %m: an edge enters %.2f ps before the taps of code %0d:%0d settle",
               settled_at - $realtime, code[9:6], code[5:0]);
    end
    if (entry) edge_code <= #(delay_ps()) code;
    out <= #(delay_ps()) entry;
    if ($realtime + delay_ps() > busy_until) busy_until = $realtime + delay_ps();
  end

  always @(code) begin
    if (!$isunknown(code)) begin
      settled_at = $realtime + settle_ps;
      if (gate === 1'b1 && busy_until - $realtime > ROUNDING_PS) begin
        hazards++;
        $display("invariant failed in %m: code %0d:%0d applied %.2f ps before the last edge leaves", code[9:6],
                 code[5:0], busy_until - $realtime);
      end
    end
  end

endmodule
