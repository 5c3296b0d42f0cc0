// The controller starts every acquisition at the minimum delay, finds the half-period code by a binary
// search over the coarse and then the fine bits, and then tracks it bang-bang with one fine step per vote.
// Outside tracking every code change drains the lines with GATE low first and discards the first vote after
// they refill, while in TRACK and LOCKED the code changes under a toggle of UPDATE that the retimers follow.
// A tracking vote with LATE or HARM, or a long one-sign run, restarts through START instead, so UPDATE only
// moves the code near lock. The votes change just ahead of the clock edge, so they only enter three flops,
// and at the edge that takes a vote CODE selects its step from codes registered a cycle earlier. The lock
// count, which declares lock after enough reversals within 16 votes, and the restarts act on the registered
// vote a cycle later.

`timescale 1ps / 1ps

module strobe_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       harm,
    input  logic       late,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic [9:0] code,
    output logic       update,
    output logic       gate,
    output logic       lock,
    output logic [2:0] state
);

  localparam logic [2:0] START  = 3'd0;
  localparam logic [2:0] COARSE = 3'd1;
  localparam logic [2:0] FINE   = 3'd2;
  localparam logic [2:0] TRACK  = 3'd3;
  localparam logic [2:0] LOCKED = 3'd4;
  localparam logic [2:0] FAIL   = 3'd5;

  // Reload phases, READY is the vote edge
  localparam logic [1:0] READY = 2'd0;
  localparam logic [1:0] LOAD  = 2'd1;
  localparam logic [1:0] FILL  = 2'd2;
  localparam logic [1:0] SKIP  = 2'd3;

  localparam logic [3:0] ADDR_CTRL    = 4'd0;
  localparam logic [3:0] ADDR_STATUS  = 4'd1;
  localparam logic [3:0] ADDR_COARSE  = 4'd2;
  localparam logic [3:0] ADDR_FINE    = 4'd3;
  localparam logic [3:0] ADDR_REENTRY = 4'd4;
  localparam logic [3:0] ADDR_LOCKCFG = 4'd5;

  localparam logic [9:0] CODE_MAX     = 10'd1023;
  localparam logic [3:0] FIRST_TRIAL  = 4'd9;
  localparam logic [3:0] LAST_COARSE  = 4'd6;
  localparam logic [2:0] START_CYCLES = 3'd7;
  localparam logic [6:0] RUN_MAX      = 7'd127;

  // TRACK restarts at the 49th one-sign vote. The fine full scale is at least 1.3 coarse steps, so a coarse
  // step is at most 48 fine LSBs, and a longer walk is left to the drained search.
  localparam logic [7:0] TRACK_RUN    = 8'd49;

  // Reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Vote flops. Nothing else may load the vote pins, because the clocking bench puts their last change
  // only about 30 ps ahead of the edge at the clock pin.
  logic early_vote, harm_vote, late_vote, vote_frozen;
  logic freeze;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      early_vote  <= 1'b0;
      harm_vote   <= 1'b0;
      late_vote   <= 1'b0;
      vote_frozen <= 1'b0;
    end else begin
      early_vote  <= early;
      harm_vote   <= harm;
      late_vote   <= late;
      vote_frozen <= freeze;
    end
  end

  // Register block
  logic       enable, override;
  logic       harm_seen;
  logic [3:0] pending_coarse;
  logic [5:0] reentry;
  logic [3:0] lock_reversals, loss_units;

  // Sequencer
  logic [1:0]  phase;
  logic [9:0]  base_code, up_code, down_code;
  logic        step_vote, trial_vote;
  logic        take_up, take_down;
  logic [3:0]  trial_bit;
  logic [2:0]  wait_count;
  logic        gate_before;
  logic        restart_flag;
  logic        have_vote;
  logic        last_up;
  logic [14:0] reversal_history;
  logic [6:0]  run_count;

  logic [2:0]  state_next;
  logic [1:0]  phase_next;
  logic [9:0]  base_code_next, up_code_next, down_code_next;
  logic        step_vote_next, trial_vote_next;
  logic        take_up_next, take_down_next;
  logic        update_next, gate_next, lock_next;
  logic [3:0]  trial_bit_next;
  logic [2:0]  wait_count_next;
  logic        restart_flag_next, have_vote_next, last_up_next;
  logic [14:0] reversal_history_next;
  logic [6:0]  run_count_next;

  // Register writes
  logic write_ctrl, write_status, write_coarse, write_fine, write_reentry, write_lockcfg;
  logic restart_now, override_load;

  assign write_ctrl    = reg_we && (reg_addr == ADDR_CTRL);
  assign write_status  = reg_we && (reg_addr == ADDR_STATUS);
  assign write_coarse  = reg_we && (reg_addr == ADDR_COARSE);
  assign write_fine    = reg_we && (reg_addr == ADDR_FINE);
  assign write_reentry = reg_we && (reg_addr == ADDR_REENTRY);
  assign write_lockcfg = reg_we && (reg_addr == ADDR_LOCKCFG);

  assign restart_now = write_ctrl && reg_wdata[1];

  // CTRL to LOCKCFG
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      enable         <= 1'b1;
      freeze         <= 1'b0;
      override       <= 1'b0;
      harm_seen      <= 1'b0;
      pending_coarse <= 4'd0;
      reentry        <= 6'd28;
      lock_reversals <= 4'd4;
      loss_units     <= 4'd8;
    end else begin
      if (write_ctrl) begin
        enable   <= reg_wdata[0];
        freeze   <= reg_wdata[2];
        override <= reg_wdata[3];
      end
      if (write_coarse) pending_coarse <= reg_wdata[3:0];
      if (write_reentry) reentry <= reg_wdata[5:0];
      if (write_lockcfg) {loss_units, lock_reversals} <= reg_wdata;

      // A harmonic seen while frozen is kept for software, because it cannot drop lock then
      harm_seen <= (harm_seen && !(write_status && reg_wdata[5]) && !restart_now) || (vote_frozen && harm_vote);
    end
  end

  // Code fields
  logic [3:0] coarse;
  logic [5:0] fine;
  logic [9:0] override_code;

  assign {coarse, fine} = code;
  assign override_code  = {pending_coarse, reg_wdata[5:0]};

  // Vote rule
  logic vote_up;
  assign vote_up = early_vote && !harm_vote && !late_vote;

  // Bang-bang step with fine re-entry
  function automatic logic [9:0] step(input logic [9:0] from, input logic up, input logic [5:0] entry);
    logic [3:0] from_coarse;
    logic [5:0] from_fine;
    {from_coarse, from_fine} = from;
    step = from;
    if (up) begin
      if (from_fine != 6'd63) step = from + 10'd1;
      else if (from_coarse != 4'd15) step = {from_coarse + 4'd1, entry};
    end else begin
      if (from_fine != 6'd0) step = from - 10'd1;
      else if (from_coarse != 4'd0) step = {from_coarse - 4'd1, 6'd63 - entry};
    end
  endfunction

  // Lock window and loss run
  logic        reversal;
  logic [15:0] reversal_window;
  logic [14:0] reversal_shifted;
  logic [4:0]  reversal_total;
  logic [3:0]  reversals_needed;
  logic [6:0]  run_step;
  logic        lock_found, end_hit, lock_drop;
  logic        select_up, select_down;

  assign reversal         = have_vote && (vote_up != last_up);
  assign reversal_window  = {reversal_history, reversal};
  assign reversal_shifted = {reversal_history[13:0], reversal};

  always_comb begin
    reversal_total = 5'd0;
    for (int index = 0; index < 16; index++) reversal_total = reversal_total + {4'd0, reversal_window[index]};

    reversals_needed = (lock_reversals == 4'd0) ? 4'd1 : lock_reversals;
    lock_found       = reversal_total >= {1'b0, reversals_needed};

    if (!have_vote || reversal) run_step = 7'd1;
    else if (run_count != RUN_MAX) run_step = run_count + 7'd1;
    else run_step = run_count;

    end_hit = vote_up ? (base_code == CODE_MAX) : (base_code == 10'd0);
  end

  // Applied code. A step vote selects its step at the edge that took it, and a vote with LATE or HARM, or
  // one that ends a run, holds the code. At either end of the range the step is the code itself. The
  // selection starts at flops and stays a few gates deep, because the retimers take CODE when FB falls
  // before the third MID edge after UPDATE toggles, about 3.5 reference periods after the edge.
  assign select_up   = early_vote && !harm_vote && !late_vote && take_up;
  assign select_down = !early_vote && !harm_vote && !late_vote && take_down;
  assign lock_drop   = step_vote && !select_up && !select_down;
  assign code        = select_up ? up_code : select_down ? down_code : base_code;

  // Next state
  logic       start_request, reload_request, clear_votes, counted;
  logic       loss_one_short, loss_two_short, track_one_short, track_two_short;
  logic       run_one_short, run_two_short, run_full;
  logic [9:0] reload_up, reload_down, decided;

  always_comb begin
    state_next            = state;
    phase_next            = phase;
    base_code_next        = code;
    up_code_next          = up_code;
    down_code_next        = down_code;
    step_vote_next        = 1'b0;
    trial_vote_next       = 1'b0;
    update_next           = update;
    gate_next             = gate;
    lock_next             = lock;
    trial_bit_next        = trial_bit;
    wait_count_next       = wait_count;
    restart_flag_next     = restart_flag;
    have_vote_next        = have_vote;
    last_up_next          = last_up;
    reversal_history_next = reversal_history;
    run_count_next        = run_count;

    start_request  = 1'b0;
    reload_request = 1'b0;
    clear_votes    = 1'b0;
    reload_up      = 10'd0;
    reload_down    = 10'd0;
    decided        = vote_up ? up_code : down_code;

    // A search trial's vote picks its reload code one edge later, and the choice is kept through a freeze
    if (trial_vote) begin
      up_code_next   = decided;
      down_code_next = decided;
    end

    // Count the vote that stepped the code at the last edge. One that points past an end of the range, or
    // that held the code, restarts or fails from here. The end is checked first, because LATE or HARM at
    // code 0 points below the range, and only that restart counts towards FAIL.
    counted = 1'b0;
    if (step_vote) begin
      if (end_hit) begin
        // one restart, then FAIL
        if (restart_flag) begin
          state_next = FAIL;
          lock_next  = 1'b0;
        end else begin
          restart_flag_next = 1'b1;
          start_request     = 1'b1;
        end
      end else if (lock_drop) begin
        start_request = 1'b1;
      end else begin
        counted               = 1'b1;
        have_vote_next        = 1'b1;
        last_up_next          = vote_up;
        reversal_history_next = reversal_shifted;
        run_count_next        = run_step;
        if (state == TRACK && lock_found) begin
          state_next        = LOCKED;
          lock_next         = 1'b1;
          restart_flag_next = 1'b0;
        end
      end
    end

    // Restart and enable act even while frozen. FAIL is left only by restart. Register writes take
    // precedence over the count above, as they did over a vote at its own edge.
    override_load = write_fine && override && enable && (state_next != FAIL);

    if (restart_now || (!enable && state_next != START && state_next != FAIL)) begin
      start_request = 1'b1;
      if (restart_now) restart_flag_next = 1'b0;
    end else if (freeze) begin
      // frozen, everything but the count above holds
    end else if (override_load) begin
      start_request  = 1'b0;
      state_next     = TRACK;
      lock_next      = 1'b0;
      reload_request = 1'b1;
      reload_up      = override_code;
      reload_down    = override_code;
      clear_votes    = 1'b1;
    end else begin
      case (state)
        START: begin
          if (phase == LOAD) begin
            if (gate) begin
              gate_next = 1'b0;
            end else begin
              base_code_next = 10'd0;
              phase_next     = READY;
            end
          end else if (!enable) begin
            wait_count_next = 3'd0;
          end else if (wait_count == START_CYCLES) begin
            state_next      = COARSE;
            trial_bit_next  = FIRST_TRIAL;
            wait_count_next = 3'd0;
            reload_request  = 1'b1;
            reload_up       = 10'b10_0000_0000;
            reload_down     = 10'b10_0000_0000;
          end else begin
            wait_count_next = wait_count + 3'd1;
          end
        end

        COARSE, FINE, TRACK, LOCKED: begin
          case (phase)
            LOAD: begin
              if (gate) begin
                gate_next = 1'b0;
              end else begin
                base_code_next = decided;
                phase_next     = FILL;
              end
            end
            FILL: begin
              gate_next  = 1'b1;
              phase_next = SKIP;
            end
            SKIP: phase_next = READY;

            default: begin
              if (state == COARSE || state == FINE) begin
                // search trial, the trial bit kept on an up vote and cleared otherwise
                trial_vote_next = 1'b1;
                reload_request  = 1'b1;
                reload_up       = code;
                reload_down     = code;
                reload_down[trial_bit] = 1'b0;
                if (trial_bit == 4'd0) begin
                  state_next  = TRACK;
                  clear_votes = 1'b1;
                end else begin
                  if (trial_bit == LAST_COARSE) state_next = FINE;
                  trial_bit_next = trial_bit - 4'd1;
                  reload_up[trial_bit - 4'd1]   = 1'b1;
                  reload_down[trial_bit - 4'd1] = 1'b1;
                end
              end else if (!(step_vote && (lock_drop || end_hit))) begin
                // the vote taken at this edge picks one of the two steps
                step_vote_next = 1'b1;
                update_next    = !update;
                up_code_next   = step(code, 1'b1, reentry);
                down_code_next = step(code, 1'b0, reentry);
              end
            end
          endcase
        end

        default: ;
      endcase
    end

    // Reload sequence. DRAIN is skipped when the lines have been empty since the edge before. A search
    // trial always drains, because GATE is high at every READY edge, so LOAD applies its vote.
    // GATE falls only at an edge that follows a cycle without a step vote. CODE can glitch at the edge
    // after one, which is harmless while GATE is high and no UPDATE toggle is pending, but not while the
    // lines drain. So after a step vote GATE falls one edge later, in LOAD.
    if (reload_request) begin
      up_code_next   = reload_up;
      down_code_next = reload_down;
      if (gate || gate_before) begin
        gate_next  = gate && step_vote;
        phase_next = LOAD;
      end else begin
        base_code_next = reload_up;
        phase_next     = FILL;
      end
    end

    if (start_request) begin
      state_next      = START;
      lock_next       = 1'b0;
      wait_count_next = 3'd0;
      clear_votes     = 1'b1;
      if (gate || gate_before) begin
        gate_next  = gate && step_vote;
        phase_next = LOAD;
      end else begin
        base_code_next = 10'd0;
        phase_next     = READY;
      end
    end

    if (clear_votes) begin
      have_vote_next        = 1'b0;
      reversal_history_next = 15'd0;
      run_count_next        = 7'd0;
    end

    // Which kinds of the next vote step the code. A vote that continues a run up to the loss count in
    // LOCKED, or to TRACK_RUN in TRACK, restarts. The run is compared from the registers, one and two
    // votes on, so that the vote counted here only picks the comparison.
    loss_one_short  = (loss_units != 4'd0) && ({1'b0, run_count} + 8'd1 >= {1'b0, loss_units, 3'b000});
    loss_two_short  = (loss_units != 4'd0) && ({1'b0, run_count} + 8'd2 >= {1'b0, loss_units, 3'b000});
    track_one_short = {1'b0, run_count} + 8'd1 >= TRACK_RUN;
    track_two_short = {1'b0, run_count} + 8'd2 >= TRACK_RUN;
    run_one_short   = (state_next == LOCKED) ? loss_one_short : track_one_short;
    run_two_short   = (state_next == LOCKED) ? loss_two_short : track_two_short;
    run_full        = (state_next == LOCKED || state_next == TRACK) && have_vote_next
                      && (counted ? have_vote && !reversal && run_two_short : run_one_short);
    take_up_next    = step_vote_next && !(run_full && last_up_next);
    take_down_next  = step_vote_next && !(run_full && !last_up_next);
  end

  // Sequencer registers
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state            <= START;
      phase            <= READY;
      base_code        <= 10'd0;
      up_code          <= 10'd0;
      down_code        <= 10'd0;
      step_vote        <= 1'b0;
      trial_vote       <= 1'b0;
      take_up          <= 1'b0;
      take_down        <= 1'b0;
      update           <= 1'b0;
      gate             <= 1'b0;
      gate_before      <= 1'b0;
      lock             <= 1'b0;
      trial_bit        <= 4'd0;
      wait_count       <= 3'd0;
      restart_flag     <= 1'b0;
      have_vote        <= 1'b0;
      last_up          <= 1'b0;
      reversal_history <= 15'd0;
      run_count        <= 7'd0;
    end else begin
      state            <= state_next;
      phase            <= phase_next;
      base_code        <= base_code_next;
      up_code          <= up_code_next;
      down_code        <= down_code_next;
      step_vote        <= step_vote_next;
      trial_vote       <= trial_vote_next;
      take_up          <= take_up_next;
      take_down        <= take_down_next;
      update           <= update_next;
      gate             <= gate_next;
      gate_before      <= gate;
      lock             <= lock_next;
      trial_bit        <= trial_bit_next;
      wait_count       <= wait_count_next;
      restart_flag     <= restart_flag_next;
      have_vote        <= have_vote_next;
      last_up          <= last_up_next;
      reversal_history <= reversal_history_next;
      run_count        <= run_count_next;
    end
  end

  // Register read
  always_comb begin
    case (reg_addr)
      ADDR_CTRL:    reg_rdata = {4'd0, override, freeze, 1'b0, enable};
      ADDR_STATUS:  reg_rdata = {2'd0, harm_seen, state, state == FAIL, lock};
      ADDR_COARSE:  reg_rdata = {4'd0, coarse};
      ADDR_FINE:    reg_rdata = {2'd0, fine};
      ADDR_REENTRY: reg_rdata = {2'd0, reentry};
      ADDR_LOCKCFG: reg_rdata = {loss_units, lock_reversals};
      default:      reg_rdata = 8'd0;
    endcase
  end

endmodule
