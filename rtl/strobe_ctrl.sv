// The controller starts every acquisition at the minimum delay, finds the half-period code by a binary
// search over the coarse and then the fine bits, and then tracks it bang-bang with one fine step per vote.
// Outside tracking every code change drains the lines with GATE low first and discards the first vote after
// they refill, while in TRACK and LOCKED the code changes under a toggle of UPDATE that the retimers follow.
// Lock is declared after enough vote reversals within 16 votes, and is dropped on a long run of one-sign
// votes or a harmonic reading, which restarts the acquisition.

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

  // Reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Register block
  logic       enable, freeze, override;
  logic       harm_seen;
  logic [3:0] pending_coarse;
  logic [5:0] reentry;
  logic [3:0] lock_reversals, loss_units;

  // Sequencer
  logic [1:0]  phase;
  logic [9:0]  target;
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
  logic [9:0]  code_next, target_next;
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

  assign restart_now   = write_ctrl && reg_wdata[1];
  assign override_load = write_fine && override && enable && (state != FAIL);

  // CTRL to LOCKCFG
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      enable         <= 1'b1;
      freeze         <= 1'b0;
      override       <= 1'b0;
      harm_seen      <= 1'b0;
      pending_coarse <= 4'd0;
      reentry        <= 6'd18;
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
      harm_seen <= (harm_seen && !(write_status && reg_wdata[5]) && !restart_now) || (freeze && harm);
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
  assign vote_up = early && !harm && !late;

  // Bang-bang step with fine re-entry
  logic [9:0] step_code;

  always_comb begin
    step_code = code;
    if (vote_up) begin
      if (fine != 6'd63) step_code = code + 10'd1;
      else if (coarse != 4'd15) step_code = {coarse + 4'd1, reentry};
    end else begin
      if (fine != 6'd0) step_code = code - 10'd1;
      else if (coarse != 4'd0) step_code = {coarse - 4'd1, 6'd63 - reentry};
    end
  end

  // Lock window and loss run
  logic        reversal;
  logic [15:0] reversal_window;
  logic [14:0] reversal_shifted;
  logic [4:0]  reversal_total;
  logic [3:0]  reversals_needed;
  logic [6:0]  run_step;
  logic        lock_found, run_lost, end_hit;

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
    run_lost = (loss_units != 4'd0) && (run_step >= {loss_units, 3'b000});

    end_hit = vote_up ? (code == CODE_MAX) : (code == 10'd0);
  end

  // Next state
  logic       start_request, reload_request, clear_votes;
  logic [9:0] reload_code, decided;

  always_comb begin
    state_next            = state;
    phase_next            = phase;
    code_next             = code;
    target_next           = target;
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
    reload_code    = 10'd0;
    decided        = code;

    // Restart and enable act even while frozen. FAIL is left only by restart.
    if (restart_now || (!enable && state != START && state != FAIL)) begin
      start_request = 1'b1;
      if (restart_now) restart_flag_next = 1'b0;
    end else if (freeze) begin
      // frozen, everything holds
    end else if (override_load) begin
      state_next     = TRACK;
      lock_next      = 1'b0;
      reload_request = 1'b1;
      reload_code    = override_code;
      clear_votes    = 1'b1;
    end else begin
      case (state)
        START: begin
          if (phase == LOAD) begin
            code_next  = 10'd0;
            phase_next = READY;
          end else if (!enable) begin
            wait_count_next = 3'd0;
          end else if (wait_count == START_CYCLES) begin
            state_next      = COARSE;
            trial_bit_next  = FIRST_TRIAL;
            wait_count_next = 3'd0;
            reload_request  = 1'b1;
            reload_code     = 10'b10_0000_0000;
          end else begin
            wait_count_next = wait_count + 3'd1;
          end
        end

        COARSE, FINE, TRACK, LOCKED: begin
          case (phase)
            LOAD: begin
              code_next  = target;
              phase_next = FILL;
            end
            FILL: begin
              gate_next  = 1'b1;
              phase_next = SKIP;
            end
            SKIP: phase_next = READY;

            default: begin
              if (state == COARSE || state == FINE) begin
                // search trial
                if (!vote_up) decided[trial_bit] = 1'b0;
                if (trial_bit == 4'd0) begin
                  state_next     = TRACK;
                  reload_request = 1'b1;
                  reload_code    = decided;
                  clear_votes    = 1'b1;
                end else begin
                  if (trial_bit == LAST_COARSE) state_next = FINE;
                  trial_bit_next = trial_bit - 4'd1;
                  reload_request = 1'b1;
                  reload_code    = decided;
                  reload_code[trial_bit - 4'd1] = 1'b1;
                end
              end else if (state == LOCKED && (harm || run_lost)) begin
                start_request = 1'b1;
              end else if (end_hit) begin
                // one restart, then FAIL
                if (restart_flag) begin
                  state_next = FAIL;
                  lock_next  = 1'b0;
                end else begin
                  restart_flag_next = 1'b1;
                  start_request     = 1'b1;
                end
              end else begin
                code_next             = step_code;
                update_next           = update ^ (step_code != code);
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
          endcase
        end

        default: ;
      endcase
    end

    // Reload sequence. DRAIN is skipped when the lines have been empty since the edge before.
    if (reload_request) begin
      target_next = reload_code;
      if (gate || gate_before) begin
        gate_next  = 1'b0;
        phase_next = LOAD;
      end else begin
        code_next  = reload_code;
        phase_next = FILL;
      end
    end

    if (start_request) begin
      state_next      = START;
      lock_next       = 1'b0;
      wait_count_next = 3'd0;
      clear_votes     = 1'b1;
      if (gate || gate_before) begin
        gate_next  = 1'b0;
        phase_next = LOAD;
      end else begin
        code_next  = 10'd0;
        phase_next = READY;
      end
    end

    if (clear_votes) begin
      have_vote_next        = 1'b0;
      reversal_history_next = 15'd0;
      run_count_next        = 7'd0;
    end
  end

  // Sequencer registers
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state            <= START;
      phase            <= READY;
      code             <= 10'd0;
      target           <= 10'd0;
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
      code             <= code_next;
      target           <= target_next;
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
