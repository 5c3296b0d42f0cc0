// Phase detector (PFD, pulse integrator and SAFF), deciding at each REF rising edge

`timescale 1ps / 1fs

module detector (
    input  real  offset_ps,
    input  real  dead_zone_ps,
    input  real  precharge_ps,
    input  logic ref_clock,
    input  logic fb,
    output logic early
);

  real ref_rise = -1.0e9, period = 1.0e9;
  real fb_rise = -1.0e9, fb_fall = -1.0e9;
  real lead, error;
  bit  blind;

  initial early = 1'b0;

  always @(posedge fb) fb_rise = $realtime;
  always @(negedge fb) fb_fall = $realtime;

  always @(posedge ref_clock) begin
    period   = $realtime - ref_rise;
    ref_rise = $realtime;

    // FB's lead over REF, folded into half a period either way. A lagging FB is taken from its edge
    // one cycle back, which is a cycle of latency against a vote read every eight.
    lead = ref_rise - fb_rise;
    if (lead > 1.5 * period) begin
      // with no FB edge the UP pulse is alone
      early = 1'b0;
    end else begin
      if (lead > period / 2.0) lead -= period;
      error = lead - offset_ps;

      // FB fell less than a precharge time before this edge, so the detector is not ready and
      // gives the wrong sign. Inside the dead zone it keeps its last decision.
      blind = !fb && ref_rise - fb_fall < precharge_ps;
      if (blind) early = !(error > 0.0);
      else if (error >= dead_zone_ps || -error >= dead_zone_ps) early = error > 0.0;
    end
  end

endmodule
