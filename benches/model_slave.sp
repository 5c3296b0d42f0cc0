* Slave path at the top code: one CLK pulse at 350 ps through the receiver, half-line and output buffer
.include "strobe_load.sp"

Vdd vdd 0 pwl(0 0 100p {vdd})
Vddl vddl 0 pwl(0 0 100p {vdd})
Vclk clk_source 0 pwl(0 0 3.4e-10 0 3.6e-10 {vdd} 7.9e-10 {vdd} 8.1e-10 0)
Rclk clk_source clk_pad {50*res_scale}
X_receive clk_pad clki vdd 0 receiver

* GATE holds the line empty until it has settled from the supply ramp
Vgate gate 0 pwl(0 0 3e-10 0 3.2e-10 {vdd})
X_line clki sq gate vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 half_line
X_dummy sq vdd dummy vdd 0 std_stage
X_drive sq strobe vdd 0 out_buffer
X_load strobe vddl 0 strobe_load

Cw_clki clki 0 {cwire*cap_scale}
Cw_sq sq 0 {cwire*cap_scale}
Cw_dummy dummy 0 {cwire*cap_scale}
.options method=trap rshunt=1e9
