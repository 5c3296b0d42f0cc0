// Real-number model of the DLL core around the controller RTL

`timescale 1ps / 1fs

module dll_model (
    input  logic       clk,
    input  logic       clkb,
    input  logic       rst_n,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic       divclk,
    output logic       strobe,
    output logic       lock
);

  // Parameters, ps
  real receiver_delay_ps, receiver_skew_ps;
  real line_delay_ps[16], line_span_ps[16];
  real line_offset_ps, slave_offset_ps;
  real tap_settle_ps;
  real detector_offset_ps, dead_zone_ps, detector_blind_ps;
  real late_threshold_ps, divider_delay_ps, buffer_delay_ps;
  real decode_delay_ps, decide_delay_ps, rank_delay_ps, controller_delay_ps;
  real clkb_delay_ps, slave_line_offset_ps;

  localparam int KEYS = 47;

  function automatic string key_name(input int index);
    if (index == 0) return "receiver_delay_ps";
    if (index == 1) return "receiver_skew_ps";
    if (index < 18) return $sformatf("line_delay_ps_%0d", index - 2);
    if (index < 34) return $sformatf("line_span_ps_%0d", index - 18);
    case (index)
      34: return "line_offset_ps";
      35: return "slave_offset_ps";
      36: return "detector_offset_ps";
      37: return "dead_zone_ps";
      38: return "detector_blind_ps";
      39: return "late_threshold_ps";
      40: return "divider_delay_ps";
      41: return "buffer_delay_ps";
      42: return "decode_delay_ps";
      43: return "decide_delay_ps";
      44: return "rank_delay_ps";
      45: return "controller_delay_ps";
      46: return "tap_settle_ps";
      default: return "";
    endcase
  endfunction

  // One key and value a line, and anything else stops the run
  task automatic load_params(input string file);
    int    handle, count, number, index;
    string line, key, rest;
    real   value, values[KEYS];
    bit    seen[KEYS];

    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "cannot read the parameter file %s", file);
    foreach (seen[index]) seen[index] = 1'b0;
    number = 0;
    while ($fgets(line, handle) > 0) begin
      number++;
      if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
      count = $sscanf(line, "%s %f %s", key, value, rest);
      if (count <= 0 || key.substr(0, 0) == "#") continue;
      if (count != 2) $fatal(1, "%s:%0d: unreadable line: %s", file, number, line);
      index = 0;
      while (index < KEYS && key_name(index) != key) index++;
      if (index == KEYS) $fatal(1, "%s:%0d: unknown key %s", file, number, key);
      if (seen[index]) $fatal(1, "%s:%0d: %s given twice", file, number, key);
      values[index] = value;
      seen[index]   = 1'b1;
    end
    $fclose(handle);
    for (index = 0; index < KEYS; index++)
      if (!seen[index]) $fatal(1, "%s: no value for %s", file, key_name(index));

    receiver_delay_ps = values[0];
    receiver_skew_ps  = values[1];
    for (index = 0; index < 16; index++) begin
      line_delay_ps[index] = values[2 + index];
      line_span_ps[index]  = values[18 + index];
    end
    line_offset_ps       = values[34];
    slave_offset_ps      = values[35];
    detector_offset_ps   = values[36];
    dead_zone_ps         = values[37];
    detector_blind_ps    = values[38];
    late_threshold_ps    = values[39];
    divider_delay_ps     = values[40];
    buffer_delay_ps      = values[41];
    decode_delay_ps      = values[42];
    decide_delay_ps      = values[43];
    rank_delay_ps        = values[44];
    controller_delay_ps  = values[45];
    tap_settle_ps        = values[46];
    clkb_delay_ps        = receiver_delay_ps + receiver_skew_ps;
    slave_line_offset_ps = line_offset_ps + slave_offset_ps;
  endtask

  initial begin
    string file;
    if (!$value$plusargs("params=%s", file)) $fatal(1, "no parameter file: give +params=FILE");
    load_params(file);
  end

  // Blocks
  wire        clki, clkbi, mid, fb, sq;
  wire        window, vote_enable;
  wire        early_raw, early, harm, late;
  wire  [9:0] code, code_a, code_b;
  wire  [9:0] early_code, vote_code;
  wire        update, gate;
  wire  [2:0] state;

  receiver receive_clk (.delay_ps(receiver_delay_ps), .pad(clk), .out(clki));
  receiver receive_clkb (.delay_ps(clkb_delay_ps), .pad(clkb), .out(clkbi));

  half_line line_a (
      .line_delay_ps(line_delay_ps), .line_span_ps(line_span_ps), .offset_ps(line_offset_ps),
      .settle_ps(tap_settle_ps), .code(code_a), .gate(gate), .in(clki), .out(mid)
  );
  half_line line_b (
      .line_delay_ps(line_delay_ps), .line_span_ps(line_span_ps), .offset_ps(line_offset_ps),
      .settle_ps(tap_settle_ps), .code(code_b), .gate(gate), .in(mid), .out(fb)
  );
  half_line line_s (
      .line_delay_ps(line_delay_ps), .line_span_ps(line_span_ps), .offset_ps(slave_line_offset_ps),
      .settle_ps(tap_settle_ps), .code(code_a), .gate(gate), .in(clki), .out(sq)
  );

  // Codes behind MID's and FB's last rising edges, for the freshness check. A FB edge is paired with
  // the last MID edge, which made it while line B is shorter than a period.
  logic [9:0] mid_code = 10'bx, fb_code = 10'bx;

  always @(posedge mid) mid_code = line_a.edge_code;
  always @(posedge fb) fb_code = line_b.edge_code === mid_code ? mid_code : 10'bx;

  code_retimer retime (
      .code(code), .update(update), .gate(gate), .mid(mid), .fb(fb), .code_a(code_a), .code_b(code_b)
  );

  detector detect (
      .offset_ps(detector_offset_ps), .dead_zone_ps(dead_zone_ps), .blind_ps(detector_blind_ps),
      .decide_delay_ps(decide_delay_ps), .ref_clock(clkbi), .fb(fb), .window(window), .fb_code(fb_code),
      .early(early_raw), .early_code(early_code)
  );

  samplers sample (
      .late_threshold_ps(late_threshold_ps), .rank_delay_ps(rank_delay_ps), .clki(clki), .clkbi(clkbi),
      .mid(mid), .fb(fb), .early_in(early_raw), .early_code(early_code), .vote_enable(vote_enable),
      .early(early), .harm(harm), .late(late), .vote_code(vote_code)
  );

  divider divide (
      .delay_ps(divider_delay_ps), .decode_delay_ps(decode_delay_ps), .clkbi(clkbi), .divclk(divclk),
      .window(window), .vote_enable(vote_enable)
  );

  out_buffer buffer (.delay_ps(buffer_delay_ps), .sq(sq), .strobe(strobe));

  // The controller's flops take DIVCLK through their clock tree, and the model moves the outputs at
  // that same edge. So controller_delay_ps is the clock latency plus the clock-to-output delay, and
  // each capture comes that much later than in the circuit.
  logic controller_clock = 1'b0;

  always @(divclk) controller_clock <= #(controller_delay_ps) divclk;

  strobe_ctrl ctrl (
      .clk(controller_clock), .rst_n(rst_n), .early(early), .harm(harm), .late(late),
      .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
      .code(code), .update(update), .gate(gate), .lock(lock), .state(state)
  );

  // Delays the benches read
  real period_ps = 0.0, clki_rise = 0.0;

  always @(posedge clki) begin
    period_ps = $realtime - clki_rise;
    clki_rise = $realtime;
  end

  function automatic real master_ps();
    return line_a.delay_ps() + line_b.delay_ps();
  endfunction

  function automatic real slave_ps();
    return line_s.delay_ps();
  endfunction

  function automatic real largest_coarse_step_ps();
    real largest = 0.0;
    for (int coarse = 1; coarse < 16; coarse++)
      if (line_delay_ps[coarse] - line_delay_ps[coarse - 1] > largest)
        largest = line_delay_ps[coarse] - line_delay_ps[coarse - 1];
    return largest;
  endfunction

  // Invariants
  int split_codes = 0, false_locks = 0;

  always @(clki) begin
    if (line_a.code !== line_s.code) begin
      split_codes++;
      $display("invariant failed in %m: lines A and S carry %0d and %0d at a CLKI edge", line_a.code, line_s.code);
    end
  end

  always @(posedge lock) begin
    real distance;
    distance = master_ps() - period_ps / 2.0;
    if (distance > 2.0 * largest_coarse_step_ps() || -distance > 2.0 * largest_coarse_step_ps()) begin
      false_locks++;
      $display("invariant failed in %m: LOCK rose with the master %.1f ps from T/2", distance);
    end
  end

  function automatic int assertion_failures();
    return split_codes + false_locks + line_a.hazards + line_b.hazards + line_s.hazards;
  endfunction

endmodule
