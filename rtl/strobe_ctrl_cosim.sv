// Controller with one input and one output vector, for ngspice d_cosim

`timescale 1ps / 1ps

// The shim hands the first node of the A-device list to the leftmost bit, so
// both vectors are declared ascending and bit i is the i-th node in the list.
/* verilator lint_off ASCRANGE */
module strobe_ctrl_cosim (
    input  wire [0:17] from_spice,
    output wire [0:15] to_spice
);
/* verilator lint_on ASCRANGE */

  // Input order: divclk early harm late rst_n reg_we addr0..addr3 data0..data7
  wire       divclk = from_spice[0];
  wire       early  = from_spice[1];
  wire       harm   = from_spice[2];
  wire       late   = from_spice[3];
  wire       rst_n  = from_spice[4];
  wire       reg_we = from_spice[5];
  wire [3:0] reg_addr;
  wire [7:0] reg_wdata;

  wire [7:0] reg_rdata;
  wire [9:0] code;
  wire       update, gate, lock;
  wire [2:0] state;

  genvar bit_index;
  generate
    for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin : g_addr
      assign reg_addr[bit_index] = from_spice[6 + bit_index];
    end
    for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1) begin : g_data
      assign reg_wdata[bit_index] = from_spice[10 + bit_index];
    end
    for (bit_index = 0; bit_index < 10; bit_index = bit_index + 1) begin : g_code
      assign to_spice[bit_index] = code[bit_index];
    end
  endgenerate

  // Output order: code0..code9 update gate lock state0 state1 state2
  assign to_spice[10] = update;
  assign to_spice[11] = gate;
  assign to_spice[12] = lock;
  assign to_spice[13] = state[0];
  assign to_spice[14] = state[1];
  assign to_spice[15] = state[2];

  // The register read port has no pin in the co-simulation
  /* verilator lint_off UNUSEDSIGNAL */
  wire [7:0] unused_rdata = reg_rdata;
  /* verilator lint_on UNUSEDSIGNAL */

  strobe_ctrl controller (
      .clk(divclk),
      .rst_n(rst_n),
      .early(early),
      .harm(harm),
      .late(late),
      .reg_we(reg_we),
      .reg_addr(reg_addr),
      .reg_wdata(reg_wdata),
      .reg_rdata(reg_rdata),
      .code(code),
      .update(update),
      .gate(gate),
      .lock(lock),
      .state(state)
  );

endmodule
