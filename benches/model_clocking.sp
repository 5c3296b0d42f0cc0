* Receivers, vote samplers, vote rank and divider at 4.0 GHz, with FB sliding past CLKBI

* Times are plain numbers. Numparam rewrites a parameter to 16 digits, which ngspice can
* read one bit away from the same number written short, and that moves the time steps.

Vdd vdd 0 pwl(0 0 100p {vdd})
Vclk clk_source 0 pulse(0 {vdd} 0 20p 20p 1.05e-10 2.5e-10)
Vclkb clkb_source 0 pulse(0 {vdd} 1.25e-10 20p 20p 1.05e-10 2.5e-10)
* FB's period is 3 ps longer than the clock's, so its rising edge slides past CLKBI from
* 3 ps ahead at cycle 2, in coarser steps than the clocking bench's 2 ps for run time.
* FB is high 22 ps longer than T/2, as after two half-lines.
Vfb fb_source 0 pulse(0 {vdd} 1.16e-10 20p 20p 1.27e-10 2.53e-10)
Rclk clk_source clk_pad {50*res_scale}
Rclkb clkb_source clkb_pad {50*res_scale}
Rfb fb_source fb_pad {50*res_scale}
X_receive_clk clk_pad clki vdd 0 receiver
X_receive_clkb clkb_pad clkbi vdd 0 receiver
* FB comes from a copy of the half-line output stage, which the receiver is
X_drive_fb fb_pad fb vdd 0 receiver
X_sample clki clkbi 0 fb 0 0 vote_enable harm late early vdd 0 vote_samplers
X_divide clkbi divclk window vote_enable vdd 0 tspc_div8

* The core's other input stages on CLKI, CLKBI and FB, with a stage behind each. The detector
* pins are stand-ins of one standard input stage each.
X_line_a clki vdd line_a vdd 0 std_stage
Cw_line_a line_a 0 {cwire*cap_scale}
X_line_a_next line_a vdd line_a_next vdd 0 std_stage
Cw_line_a_next line_a_next 0 {cwire*cap_scale}
X_line_s clki vdd line_s vdd 0 std_stage
Cw_line_s line_s 0 {cwire*cap_scale}
X_line_s_next line_s vdd line_s_next vdd 0 std_stage
Cw_line_s_next line_s_next 0 {cwire*cap_scale}
X_detect_ref clkbi vdd detect_ref vdd 0 std_stage
Cw_detect_ref detect_ref 0 {cwire*cap_scale}
X_detect_ref_next detect_ref vdd detect_ref_next vdd 0 std_stage
Cw_detect_ref_next detect_ref_next 0 {cwire*cap_scale}
X_detect_fb fb vdd detect_fb vdd 0 std_stage
Cw_detect_fb detect_fb 0 {cwire*cap_scale}
X_retime_fb fb vdd retime_fb vdd 0 std_stage
Cw_retime_fb retime_fb 0 {cwire*cap_scale}

* WINDOW drives the D inputs of two single-fin flops in the detector
Nmp_window_load0 window_load0 window vdd vdd pmos_rvt l=20n nfin=1
Nmn_window_load0 window_load0 window 0 0 nmos_rvt l=20n nfin=1
Nmp_window_load1 window_load1 window vdd vdd pmos_rvt l=20n nfin=1
Nmn_window_load1 window_load1 window 0 0 nmos_rvt l=20n nfin=1
Cw_window_load0 window_load0 0 {cwire*cap_scale}
Cw_window_load1 window_load1 0 {cwire*cap_scale}

* wire and flop inputs on the observed nets
Cw_clki clki 0 {cwire*cap_scale}
Cw_clkbi clkbi 0 {cwire*cap_scale}
Cw_fb fb 0 {cwire*cap_scale}
Cw_window window 0 {cwire*cap_scale}
Cw_vote_enable vote_enable 0 {cwire*cap_scale}
Cw_harm harm 0 {cwire*cap_scale}
Cw_late late 0 {cwire*cap_scale}
Cw_early early 0 {cwire*cap_scale}
Cw_divclk divclk 0 {cwire*cap_scale}
C_harm harm 0 {1f*cap_scale}
C_late late 0 {1f*cap_scale}
C_early early 0 {1f*cap_scale}
C_divclk divclk 0 {1f*cap_scale}
.options method=trap rshunt=1e9
