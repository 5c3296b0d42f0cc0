// Known answers of the model blocks

`timescale 1ps / 1fs

module tb_model;

  localparam real TOLERANCE_PS = 0.001;

  int passed = 0, failed = 0;
  int total_passed = 0, total_failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %.3f ps: %s", $realtime, what);
    end
  endtask

  task automatic finish_case(input string name);
    $display("%s: %0d passed, %0d failed", name, passed, failed);
    total_passed += passed;
    total_failed += failed;
    passed = 0;
    failed = 0;
  endtask

  function automatic bit close(input real value, input real expected);
    return value - expected < TOLERANCE_PS && expected - value < TOLERANCE_PS;
  endfunction

  // Edge times
  real rise_time = -1.0, fall_time = -1.0;

  // Half-line: d(c) = 10 + 5c ps, span 6.3 ps (0.1 ps a fine code), offset 1 ps, taps settled 20 ps
  // after a code change
  real        line_delay[16], line_span[16];
  real        line_offset = 1.0, line_settle = 20.0;
  logic [9:0] line_code = {4'd3, 6'd20};
  logic       line_gate = 1'b1, line_in = 1'b0;
  wire        line_out;

  half_line line (
      .line_delay_ps(line_delay), .line_span_ps(line_span), .offset_ps(line_offset), .settle_ps(line_settle),
      .code(line_code), .gate(line_gate), .in(line_in), .out(line_out)
  );

  always @(posedge line_out) rise_time = $realtime;
  always @(negedge line_out) fall_time = $realtime;

  task automatic half_line_case();
    real start;
    int  hazards;
    for (int coarse = 0; coarse < 16; coarse++) begin
      line_delay[coarse] = 10.0 + 5.0 * coarse;
      line_span[coarse]  = 6.3;
    end
    #100;
    start   = $realtime;
    line_in = 1'b1;
    #100;
    check(close(rise_time - start, 28.0), $sformatf("rising edge at 3:20 takes 28 ps (%.3f)", rise_time - start));
    start   = $realtime;
    line_in = 1'b0;
    #100;
    check(close(fall_time - start, 28.0), $sformatf("falling edge at 3:20 takes 28 ps (%.3f)", fall_time - start));

    line_code = {4'd0, 6'd63};
    start     = $realtime;
    line_in   = 1'b1;
    #100;
    check(close(rise_time - start, 17.3), $sformatf("rising edge at 0:63 takes 17.3 ps (%.3f)", rise_time - start));
    line_in = 1'b0;
    #100;

    // GATE low holds the output low
    line_gate = 1'b0;
    #10;
    line_in = 1'b1;
    #100;
    check(line_out === 1'b0, "output low while GATE is low");
    line_in = 1'b0;
    #100;
    line_gate = 1'b1;

    // a code change with an edge inside is a hazard, and one after it leaves is not
    hazards   = line.hazards;
    line_in   = 1'b1;
    #10;
    line_code = {4'd1, 6'd0};
    #100;
    check(line.hazards == hazards + 1, "code change under an edge counted");
    line_code = {4'd2, 6'd0};
    #10;
    check(line.hazards == hazards + 1, "code change in a quiet line not counted");

    // an edge that enters while the taps settle is a hazard, and one after they have settled is not
    line_in = 1'b0;
    #1;
    check(line.hazards == hazards + 2, "edge 11 ps into the 20 ps settling counted");
    #100;
    line_code = {4'd2, 6'd1};
    #21;
    line_in = 1'b1;
    #1;
    check(line.hazards == hazards + 2, "edge 21 ps after a code change not counted");
    #100;

    // a gated line is recoded with no hazard, even with an edge inside or entering
    line_gate = 1'b0;
    line_code = {4'd3, 6'd0};
    #1;
    line_in = 1'b0;
    #100;
    check(line.hazards == hazards + 2, "code change while GATE is low not counted");
    line_gate = 1'b1;
    #100;
    finish_case("half_line");
  endtask

  // Receiver and output buffer
  logic pad = 1'b0;
  wire  received, buffered;

  receiver receive (.delay_ps(15.0), .pad(pad), .out(received));
  out_buffer buffer (.delay_ps(27.5), .sq(pad), .strobe(buffered));

  task automatic fixed_delay_case();
    real start, received_at, buffered_at;
    start = $realtime;
    pad   = 1'b1;
    fork
      begin
        @(posedge received);
        received_at = $realtime;
      end
      begin
        @(posedge buffered);
        buffered_at = $realtime;
      end
    join
    check(close(received_at - start, 15.0), $sformatf("receiver 15 ps (%.3f)", received_at - start));
    check(close(buffered_at - start, 27.5), $sformatf("buffer 27.5 ps (%.3f)", buffered_at - start));
    pad = 1'b0;
    #100;
    finish_case("fixed_delay");
  endtask

  // Detector: REF every 200 ps through frame edges e0..e7, WINDOW high from e3 to e4, and FB rising
  // leads[k] ahead of REF edge e_k and high for high_ps
  logic       ref_clock = 1'b0, detector_fb = 1'b0, detector_window = 1'b0;
  logic [9:0] detector_code = 10'd7;
  bit         detector_running = 1'b0, fb_running = 1'b1;
  int         ref_edge = 0;
  real        leads[8], high_ps = 100.0, detector_offset = 0.0;
  wire        early_raw;
  wire  [9:0] early_code;

  detector detect (
      .offset_ps(detector_offset), .dead_zone_ps(0.25), .blind_ps(20.0), .decide_delay_ps(50.0),
      .ref_clock(ref_clock), .fb(detector_fb), .window(detector_window), .fb_code(detector_code),
      .early(early_raw), .early_code(early_code)
  );

  always begin
    real lead;
    wait (detector_running);
    lead      = leads[(ref_edge + 1) % 8];
    ref_clock = 1'b1;
    detector_window <= #10.0 ref_edge == 3;
    if (fb_running) begin
      detector_fb <= #(200.0 - lead) 1'b1;
      detector_fb <= #(200.0 - lead + high_ps) 1'b0;
    end
    #100.0;
    ref_clock = 1'b0;
    #100.0;
    ref_edge = (ref_edge + 1) % 8;
  end

  // Two whole frames with FB leading e5 and e6 by their own amounts and every other edge by another
  task automatic detector_frames(input real lead5, input real lead6, input real other);
    foreach (leads[edge_index]) leads[edge_index] = other;
    leads[5] = lead5;
    leads[6] = lead6;
    repeat (16) @(posedge ref_clock);
  endtask

  task automatic detector_case();
    detector_running = 1'b1;
    detector_frames(5.0, 5.0, 5.0);
    detector_frames(5.0, 5.0, 5.0);
    check(early_raw === 1'b1 && early_code === 10'd7, "FB 5 ps ahead of REF reads early, on code 7");
    detector_frames(-5.0, -5.0, -5.0);
    check(early_raw === 1'b0, "FB 5 ps behind REF reads late");

    // e5 and e6 alone decide, on the mean of their errors
    detector_frames(5.0, 5.0, -20.0);
    check(early_raw === 1'b1, "e5 and e6 early decide against every other edge late");
    detector_frames(-5.0, -5.0, 20.0);
    check(early_raw === 1'b0, "e5 and e6 late decide against every other edge early");
    detector_frames(3.0, -1.0, -20.0);
    check(early_raw === 1'b1, "e5 3 ps early and e6 1 ps late read early");
    detector_frames(-3.0, 1.0, 20.0);
    check(early_raw === 1'b0, "e5 3 ps late and e6 1 ps early read late");

    // dead zone of 0.25 ps
    detector_frames(0.1, 0.1, 0.1);
    check(early_raw === 1'b0, "0.1 ps ahead keeps late inside the dead zone");
    detector_frames(5.0, 5.0, 5.0);
    detector_frames(-0.1, -0.1, -0.1);
    check(early_raw === 1'b1, "0.1 ps behind keeps early inside the dead zone");
    detector_frames(-0.4, -0.4, -0.4);
    check(early_raw === 1'b0, "0.4 ps behind reads late past the dead zone");
    detector_frames(0.4, 0.4, 0.4);
    check(early_raw === 1'b1, "0.4 ps ahead reads early past the dead zone");

    // offset of 2 ps
    detector_offset = 2.0;
    detector_frames(1.5, 1.5, 1.5);
    check(early_raw === 1'b0, "1.5 ps ahead reads late against a 2 ps offset");
    detector_frames(2.5, 2.5, 2.5);
    check(early_raw === 1'b1, "2.5 ps ahead reads early against a 2 ps offset");
    detector_offset = 0.0;

    // decision 50 ps after REF falls at 6.5 T
    leads = '{-5.0, -5.0, -5.0, -5.0, -5.0, -5.0, -5.0, -5.0};
    while (ref_edge != 6) @(posedge ref_clock);
    @(negedge ref_clock);
    #49.0;
    check(early_raw === 1'b1, "EARLY holds until 50 ps after REF falls at 6.5 T");
    #2.0;
    check(early_raw === 1'b0, "EARLY changes 50 ps after REF falls at 6.5 T");

    // FB 90 ps behind falls 10 ps before the REF edge, inside the 20 ps blind time: wrong sign
    detector_frames(-90.0, -90.0, -90.0);
    check(early_raw === 1'b1, "blind zone gives the wrong sign (early for a late FB)");
    detector_frames(-70.0, -70.0, -70.0);
    check(early_raw === 1'b0, "70 ps behind, clear of the blind zone, reads late");
    detector_frames(90.0, 90.0, 90.0);
    check(early_raw === 1'b1, "90 ps ahead reads early");

    // a code change between e5 and e6 leaves the decision on no one code
    detector_frames(5.0, 5.0, 5.0);
    while (ref_edge != 6) @(posedge ref_clock);
    detector_code = 10'd9;
    detector_frames(5.0, 5.0, 5.0);
    repeat (8) @(posedge ref_clock);
    check(early_code === 10'd9, "the next frame's decision is on code 9");
    while (ref_edge != 6) @(posedge ref_clock);
    detector_code = 10'd11;
    repeat (8) @(posedge ref_clock);
    check($isunknown(early_code), "a decision over two codes is on neither");

    // FB stopped: the UP pulse is alone
    fb_running = 1'b0;
    detector_frames(5.0, 5.0, 5.0);
    check(early_raw === 1'b0, "no FB edge reads late");
    detector_running = 1'b0;
    #400.0;
    finish_case("detector");
  endtask

  // Samplers: CLKI rises at 0 and CLKBI at 100 of a 200 ps period, LATE threshold 20 ps, rank 10 ps
  // after CLKI
  logic       clki = 1'b0, clkbi = 1'b0, sampler_mid = 1'b0, sampler_fb = 1'b0, sampler_early = 1'b0;
  logic       vote_enable = 1'b1;
  logic [9:0] sampler_code = 10'd3;
  bit         sampler_running = 1'b0;
  real        mid_ps = 50.0, fb_ps = 100.0;
  wire        early, harm, late;
  wire  [9:0] vote_code;

  samplers sample (
      .late_threshold_ps(20.0), .rank_delay_ps(10.0), .clki(clki), .clkbi(clkbi), .mid(sampler_mid),
      .fb(sampler_fb), .early_in(sampler_early), .early_code(sampler_code), .vote_enable(vote_enable),
      .early(early), .harm(harm), .late(late), .vote_code(vote_code)
  );

  always begin
    wait (sampler_running);
    clki = 1'b1;
    sampler_mid <= #(mid_ps) 1'b1;
    sampler_mid <= #(mid_ps + 100.0) 1'b0;
    sampler_fb  <= #(fb_ps) 1'b1;
    sampler_fb  <= #(fb_ps + 100.0) 1'b0;
    #100.0;
    clki  = 1'b0;
    clkbi = 1'b1;
    #100.0;
    clkbi = 1'b0;
  end

  // Three periods at the given delays, ending 11 ps after a CLKI edge
  task automatic sampler_cycles(input real mid, input real fb);
    mid_ps = mid;
    fb_ps  = fb;
    @(posedge clki);
    repeat (3) @(posedge clki);
    #11;
  endtask

  task automatic sampler_case();
    sampler_running = 1'b1;
    sampler_cycles(50.0, 100.0);
    check(harm === 1'b0 && late === 1'b0, "master at T/2 reads neither HARM nor LATE");
    sampler_cycles(60.0, 115.0);
    check(harm === 1'b0 && late === 1'b0, "FB 15 ps after CLKBI is inside the threshold");
    sampler_cycles(70.0, 125.0);
    check(harm === 1'b0 && late === 1'b1, "FB 25 ps after CLKBI reads LATE");
    sampler_cycles(150.0, 50.0);
    check(harm === 1'b1 && late === 1'b0, "MID high at CLKI rising reads HARM");

    sampler_early = 1'b1;
    sampler_code  = 10'd5;
    #50;
    check(early === 1'b0 && vote_code === 10'd3, "EARLY waits for the CLKI edge");
    @(posedge clki);
    #9;
    check(early === 1'b0 && vote_code === 10'd3, "the rank samples 10 ps after CLKI, not before");
    #2;
    check(early === 1'b1 && vote_code === 10'd5, "EARLY and its code follow 10 ps after CLKI");

    // VOTE_EN low holds all three votes
    vote_enable = 1'b0;
    sampler_early = 1'b0;
    sampler_code  = 10'd4;
    sampler_cycles(70.0, 125.0);
    check(early === 1'b1 && harm === 1'b1 && late === 1'b0 && vote_code === 10'd5,
          "votes hold while VOTE_EN is low");

    // one enabled edge takes all three
    @(negedge clki);
    vote_enable = 1'b1;
    @(negedge clki);
    vote_enable = 1'b0;
    #1;
    check(early === 1'b0 && harm === 1'b0 && late === 1'b1 && vote_code === 10'd4,
          "the enabled edge takes EARLY, HARM, LATE and the code");
    sampler_running = 1'b0;
    vote_enable     = 1'b1;
    #400.0;
    finish_case("samplers");
  endtask

  // Divider powered up as after e1, CLKBI edges every 100 ps: DIVCLK rises after edges 6, 14 and 22
  // (each e0), WINDOW after each e3 and VOTE_EN after each e7, all held for one edge
  logic divider_clock = 1'b0;
  wire  divclk, window, vote_enable_out;
  real  divider_rises[$], window_rises[$], window_falls[$], enable_rises[$], enable_falls[$];

  divider divide (
      .delay_ps(30.0), .decode_delay_ps(10.0), .clkbi(divider_clock), .divclk(divclk), .window(window),
      .vote_enable(vote_enable_out)
  );

  always @(posedge divclk) divider_rises.push_back($realtime);
  always @(posedge window) window_rises.push_back($realtime);
  always @(negedge window) window_falls.push_back($realtime);
  always @(posedge vote_enable_out) enable_rises.push_back($realtime);
  always @(negedge vote_enable_out) enable_falls.push_back($realtime);

  task automatic divider_case();
    real start;
    divide.power_up(3'd1);
    #1;
    divider_rises.delete();
    start = $realtime;
    repeat (24) begin
      divider_clock = 1'b1;
      #50;
      divider_clock = 1'b0;
      #50;
    end
    check(divider_rises.size() == 3, $sformatf("three DIVCLK rises in 24 edges (%0d)", divider_rises.size()));
    if (divider_rises.size() == 3) begin
      check(close(divider_rises[0] - start, 630.0),
            $sformatf("first rise 30 ps after edge 6 (%.1f)", divider_rises[0] - start));
      check(close(divider_rises[2] - divider_rises[1], 800.0),
            $sformatf("period of 8 edges (%.1f)", divider_rises[2] - divider_rises[1]));
    end
    check(window_rises.size() == 3 && window_falls.size() == 3, "WINDOW pulses three times");
    check(enable_rises.size() == 3 && enable_falls.size() == 3, "VOTE_EN pulses three times");
    if (window_rises.size() == 3 && window_falls.size() == 3 && enable_rises.size() == 3 && enable_falls.size() == 3)
    begin
      check(close(window_rises[0] - start, 110.0) && close(window_falls[0] - start, 210.0),
            $sformatf("WINDOW from 10 ps after e3 to 10 ps after e4 (%.1f to %.1f)", window_rises[0] - start,
                      window_falls[0] - start));
      check(close(enable_rises[0] - start, 510.0) && close(enable_falls[0] - start, 610.0),
            $sformatf("VOTE_EN from 10 ps after e7 to 10 ps after e0 (%.1f to %.1f)", enable_rises[0] - start,
                      enable_falls[0] - start));
      check(close(window_rises[2] - window_rises[1], 800.0) && close(enable_rises[2] - enable_rises[1], 800.0),
            "WINDOW and VOTE_EN once every 8 edges");
    end
    finish_case("divider");
  endtask

  // Code retimer: A and S at the third MID edge after UPDATE toggles, B at the next FB edge
  logic [9:0] retimer_code = 10'd100;
  logic       retimer_update = 1'b0, retimer_gate = 1'b0, retimer_mid = 1'b0, retimer_fb = 1'b0;
  wire  [9:0] code_a, code_b;

  code_retimer retime (
      .code(retimer_code), .update(retimer_update), .gate(retimer_gate), .mid(retimer_mid), .fb(retimer_fb),
      .code_a(code_a), .code_b(code_b)
  );

  task automatic retimer_cycle();
    #20 retimer_mid = 1'b1;
    #40 retimer_fb = 1'b1;
    #60 retimer_mid = 1'b0;
    #40 retimer_fb = 1'b0;
    #40;
  endtask

  task automatic retimer_case();
    #10;
    check(code_a == 10'd100 && code_b == 10'd100, "transparent while GATE is low");
    retimer_code = 10'd200;
    #1;
    check(code_a == 10'd200 && code_b == 10'd200, "follows CODE while GATE is low");
    retimer_gate = 1'b1;
    repeat (3) retimer_cycle();
    retimer_code   = 10'd201;
    retimer_update = 1'b1;
    retimer_cycle();
    check(code_a == 10'd200, "A holds after the first MID edge");
    retimer_cycle();
    check(code_a == 10'd200 && code_b == 10'd200, "A and B hold after the second MID edge");
    #20 retimer_mid = 1'b1;
    #1;
    check(code_a == 10'd201 && code_b == 10'd200, "A loads at the third MID edge, B still holds");
    #40 retimer_fb = 1'b1;
    #1;
    check(code_b == 10'd201, "B loads at the next FB edge");
    #59 retimer_mid = 1'b0;
    #40 retimer_fb = 1'b0;
    #40;
    repeat (3) retimer_cycle();
    check(code_a == 10'd201 && code_b == 10'd201, "no further load without a toggle");
    finish_case("code_retimer");
  endtask

  initial begin
    half_line_case();
    fixed_delay_case();
    detector_case();
    sampler_case();
    divider_case();
    retimer_case();
    $display("total: %0d passed, %0d failed", total_passed, total_failed);
    $finish(0);
  end

endmodule
