* Half-line behind the receiver, with the load of every half-line output

* the supply ramps up because latch-like nodes give no DC solution with it on
Vdd vdd 0 pwl(0 0 100p {vdd})
Rclk clk_source clk_pad {50*res_scale}
X_receive clk_pad line_in vdd 0 receiver
X_line line_in line_out gate c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 vdd 0 half_line

* loads
X_next line_out vdd next_out vdd 0 std_stage
X_clock_stage line_out vdd clock_out vdd 0 std_stage
X_flop 0 vdd line_in line_out flop_out DFFHQNx1_ASAP7_75t_R
X_rate_dummy line_in vdd rate_out vdd 0 std_stage

* wire
Cw_in line_in 0 {cwire*cap_scale}
Cw_out line_out 0 {cwire*cap_scale}
Cw_next next_out 0 {cwire*cap_scale}
Cw_clock clock_out 0 {cwire*cap_scale}
Cw_flop flop_out 0 {cwire*cap_scale}
Cw_rate rate_out 0 {cwire*cap_scale}

Vgate gate 0 pwl(0 0 100p {vdd})
.options method=trap rshunt=1e9
