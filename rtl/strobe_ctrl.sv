// On every DIVCLK rising edge the controller reads one early/late vote from the
// analog samplers and registers the next line code, so each vote sees the code
// set one cycle before and in lock the code dithers between two neighbours.
// In TRACK and LOCKED the fine code moves by one per vote with a coarse step and
// fine re-entry at the fine ends, and every code change flips UPDATE once for the
// retimers. Lock is declared after enough vote reversals in a short window and is
// dropped after a long run of one-sign votes or a harmonic reading.

`timescale 1ps / 1ps

// Fine re-entry sits 45 codes from the far end because a coarse step is 44.7
// (tt) to 48.5 (ss) fine LSBs, so a coarse step moves the half-line by at most
// 0.9 ps (ss) and the two re-entry points give hysteresis at every coarse edge.
// LOSS_COUNT is 64 rather than 16 because a 4 ps CLKB step at ff takes about
// 15 one-sign votes, and LOCK must stay high while such a step is tracked out.
module strobe_ctrl #(
    parameter logic [5:0] REENTRY_UP     = 6'd18,
    parameter logic [5:0] REENTRY_DOWN   = 6'd45,
    parameter logic [3:0] LOCK_REVERSALS = 4'd4,
    parameter logic [4:0] LOCK_WINDOW    = 5'd16,
    parameter logic [7:0] LOSS_COUNT     = 8'd64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       harm,
    input  logic       late,
    input  logic       preset,
    input  logic [9:0] preset_code,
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

  localparam logic [3:0] COARSE_MAX = 4'd15;
  localparam logic [5:0] FINE_MAX   = 6'd63;

  logic       gate_before;
  logic       have_vote;
  logic       last_up;
  logic [4:0] window_count;
  logic [3:0] reversal_count;
  logic [7:0] run_count;

  // Vote rule
  logic vote_up;
  assign vote_up = early && !harm && !late;

  // One bang-bang step
  function automatic logic [9:0] step_code(input logic [9:0] current, input logic up);
    logic [3:0] coarse_part;
    logic [5:0] fine_part;
    coarse_part = current[9:6];
    fine_part   = current[5:0];
    if (up) begin
      if (fine_part != FINE_MAX) return {coarse_part, fine_part + 6'd1};
      if (coarse_part != COARSE_MAX) return {coarse_part + 4'd1, REENTRY_UP};
    end else begin
      if (fine_part != 6'd0) return {coarse_part, fine_part - 6'd1};
      if (coarse_part != 4'd0) return {coarse_part - 4'd1, REENTRY_DOWN};
    end
    return current;
  endfunction

  // The first vote after GATE rises is dropped because the samplers may still
  // hold a reading taken while the lines were empty.
  logic tracking, vote_valid;
  assign tracking   = (state == TRACK) || (state == LOCKED);
  assign vote_valid = tracking && gate && gate_before;

  logic [9:0] code_step;
  assign code_step = step_code(code, vote_up);

  // Lock and loss bookkeeping. A window of LOCK_WINDOW votes opens at a
  // reversal, and LOCKED is entered once LOCK_REVERSALS reversals fall inside it.
  logic       reversal;
  logic [4:0] window_next;
  logic [3:0] reversals_next;
  logic [7:0] run_next;
  logic       lock_found, lock_lost;

  always_comb begin
    reversal = have_vote && (vote_up != last_up);

    if (window_count != 5'd0) begin
      window_next    = window_count + 5'd1;
      reversals_next = reversal_count + {3'd0, reversal};
    end else begin
      window_next    = {4'd0, reversal};
      reversals_next = {3'd0, reversal};
    end
    lock_found = (window_next != 5'd0) && (reversals_next >= LOCK_REVERSALS);

    // A window that runs out restarts at once if this vote is itself a reversal.
    if (!lock_found && window_next >= LOCK_WINDOW) begin
      window_next    = {4'd0, reversal};
      reversals_next = {3'd0, reversal};
    end

    if (!have_vote || reversal) run_next = 8'd1;
    else if (run_count != 8'hff) run_next = run_count + 8'd1;
    else run_next = run_count;
    lock_lost = harm || (run_next >= LOSS_COUNT);
  end

  // Registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= START;
      code           <= 10'd0;
      update         <= 1'b0;
      gate           <= 1'b0;
      lock           <= 1'b0;
      gate_before    <= 1'b0;
      have_vote      <= 1'b0;
      last_up        <= 1'b0;
      window_count   <= 5'd0;
      reversal_count <= 4'd0;
      run_count      <= 8'd0;
    end else begin
      gate_before <= gate;

      if (preset) begin
        state          <= TRACK;
        code           <= preset_code;
        update         <= update ^ (preset_code != code);
        gate           <= 1'b0;
        lock           <= 1'b0;
        have_vote      <= 1'b0;
        window_count   <= 5'd0;
        reversal_count <= 4'd0;
        run_count      <= 8'd0;
      end else begin
        case (state)
          TRACK, LOCKED: begin
            gate <= 1'b1;
            if (vote_valid) begin
              code      <= code_step;
              update    <= update ^ (code_step != code);
              have_vote <= 1'b1;
              last_up   <= vote_up;
              run_count <= run_next;

              // Loss of lock returns to TRACK until the search states are built.
              if (state == TRACK) begin
                window_count   <= window_next;
                reversal_count <= reversals_next;
                if (lock_found) begin
                  state          <= LOCKED;
                  lock           <= 1'b1;
                  window_count   <= 5'd0;
                  reversal_count <= 4'd0;
                end
              end else if (lock_lost) begin
                state <= TRACK;
                lock  <= 1'b0;
              end
            end
          end

          // START holds the drained lines at the minimum code until the search
          // states are built. COARSE, FINE and FAIL are not reachable yet.
          START: begin
            code   <= 10'd0;
            update <= update ^ (code != 10'd0);
            gate   <= 1'b0;
            lock   <= 1'b0;
          end

          default: begin
            state <= START;
            gate  <= 1'b0;
            lock  <= 1'b0;
          end
        endcase
      end
    end
  end

endmodule
