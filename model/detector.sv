// Phase detector (PFD, pulse integrator and SAFF), one decision a divider frame

`timescale 1ps / 1fs

module detector (
    input  real        offset_ps,
    input  real        dead_zone_ps,
    input  real        blind_ps,
    input  real        decide_delay_ps,
    input  logic       ref_clock,
    input  logic       fb,
    input  logic       window,
    input  logic [9:0] fb_code,
    output logic       early,
    output logic [9:0] early_code
);

  // Frame edge of the next and of the last REF rise. A REF fall that sees WINDOW is the one at 3.5 T,
  // so the next rise is e4. Until WINDOW has been seen the detector does not know the frame.
  int  next_edge = -1, this_edge = -1;

  real ref_rise = -1.0e9, period = 1.0e9;
  real fb_rise = -1.0e9, fb_fall = -1.0e9;
  bit  blind;

  // Integrated lead and the decision's error, ps. The code behind a decision is the one that both FB
  // edges passed through, or X, and only the benches read it.
  real        sum = 0.0, error = 0.0;
  logic [9:0] code;

  initial begin
    early      = 1'b0;
    early_code = 10'bx;
  end

  always @(posedge fb) fb_rise = $realtime;
  always @(negedge fb) fb_fall = $realtime;

  // A lagging FB that fell less than blind_ps before this edge gives the wrong sign. The fit takes
  // blind_ps from the largest lag that the detector still decides right at 5.0 GHz, so the model is
  // wrong wherever the transistors have not been shown right, and no wider.
  always @(posedge ref_clock) begin
    period    = $realtime - ref_rise;
    ref_rise  = $realtime;
    this_edge = next_edge;
    blind     = !fb && ref_rise - fb_fall < blind_ps;
  end

  // The pulses of e5 and e6 are integrated, those of e6 with the PFD's inputs and the sense nodes
  // swapped, which doubles the signal and cancels the PFD's own offsets. By REF falling the FB edge
  // nearest the REF rise has come, and a FB that has not risen for a period leaves UP alone.
  always @(negedge ref_clock) begin
    real        lead;
    logic [9:0] edge_code;
    if (this_edge == 5 || this_edge == 6) begin
      if ($realtime - fb_rise < period) begin
        lead      = ref_rise - fb_rise;
        edge_code = fb_code;
      end else begin
        lead      = -period / 2.0;
        edge_code = 10'bx;
      end
      if (blind) lead = -lead;
      if (this_edge == 5) begin
        sum  = lead;
        code = edge_code;
      end else begin
        sum += lead;
        if (edge_code !== code) code = 10'bx;
      end
    end

    // Decision after REF falls at 6.5 T, held until the next frame's. Inside the dead zone the SAFF
    // keeps its last decision.
    if (this_edge == 6) begin
      error = sum / 2.0 - offset_ps;
      if (error >= dead_zone_ps || -error >= dead_zone_ps) early <= #(decide_delay_ps) error > 0.0;
      early_code <= #(decide_delay_ps) code;
    end

    if (window) next_edge = 4;
    else if (next_edge >= 0) next_edge = (next_edge + 1) % 8;
  end

endmodule
