* Mismatch bench: receivers and the three half-lines at one code

* The bench script sets coarse, fine, period and max_step.
.param t_gate=150p t_edge={t_gate+100p}

* code bits, C0..C3 coarse and F0..F5 fine
.param c0={coarse-2*floor(coarse/2)} c1={floor(coarse/2)-2*floor(coarse/4)}
.param c2={floor(coarse/4)-2*floor(coarse/8)} c3={floor(coarse/8)-2*floor(coarse/16)}
.param f0={fine-2*floor(fine/2)} f1={floor(fine/2)-2*floor(fine/4)} f2={floor(fine/4)-2*floor(fine/8)}
.param f3={floor(fine/8)-2*floor(fine/16)} f4={floor(fine/16)-2*floor(fine/32)} f5={floor(fine/32)-2*floor(fine/64)}

* The first CLK edge after GATE is timed. The second one moves each line by under 0.1 ps
* and the quarter error by under 0.02 ps, for almost twice the run time.
.csparam supply={vdd}
.csparam measure_from={t_edge-50p}
.csparam stop_at={t_edge+400p}
.csparam max_step={max_step}

* supplies ramp up because the latch-like nodes give no DC solution
V_supply vdd 0 PWL(0 0 100p {vdd})

* clocks through the receivers, 50 ohm and 20 ps edges, CLKB half a period after CLK
V_clk clk_source 0 PULSE(0 {vdd} {t_edge} 20p 20p {period/2-20p} {period})
V_clkb clkb_source 0 PULSE(0 {vdd} {t_edge+period/2} 20p 20p {period/2-20p} {period})
R_clk clk_source clk_pad {50*res_scale}
R_clkb clkb_source clkb_pad {50*res_scale}
X_receive_clk clk_pad clki vdd 0 receiver
X_receive_clkb clkb_pad clkbi vdd 0 receiver

* GATE holds the lines empty until the start-up has died out, and the code is static
V_gate gate 0 PWL(0 0 {t_gate} 0 {t_gate+20p} {vdd})
V_c0 c0 0 {vdd*c0}
V_c1 c1 0 {vdd*c1}
V_c2 c2 0 {vdd*c2}
V_c3 c3 0 {vdd*c3}
V_f0 f0 0 {vdd*f0}
V_f1 f1 0 {vdd*f1}
V_f2 f2 0 {vdd*f2}
V_f3 f3 0 {vdd*f3}
V_f4 f4 0 {vdd*f4}
V_f5 f5 0 {vdd*f5}

* master and slave lines
X_line_a clki mid gate c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 vdd 0 half_line
X_line_b mid fb gate c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 vdd 0 half_line
X_line_s clki sq gate c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 vdd 0 half_line
X_drive sq strobe vdd 0 out_buffer

* strobe wire and the clock pins of eight read samplers
* Standard input stages stand in for the kit flops' clock pins, which with their
* extracted wiring took a third of the run time.
C_near strobe 0 {10f*cap_scale}
R_wire strobe far {100*res_scale}
C_far far 0 {10f*cap_scale}
X_pin0 far vdd pin0 vdd 0 std_stage
X_pin1 far vdd pin1 vdd 0 std_stage
X_pin2 far vdd pin2 vdd 0 std_stage
X_pin3 far vdd pin3 vdd 0 std_stage
X_pin4 far vdd pin4 vdd 0 std_stage
X_pin5 far vdd pin5 vdd 0 std_stage
X_pin6 far vdd pin6 vdd 0 std_stage
X_pin7 far vdd pin7 vdd 0 std_stage

* line loads as in the core: retimer clock stages, sampler D pins, the PFD's FB entry
* A standard input stage (2 + 3 fins) stands in for each sampler flop's D pin (3 + 3 fins
* behind the kit's extracted wiring), which cost a fifth of the run time. Every line
* carries the same one, and each line runs 1.1 to 1.6 ps faster for it.
X_retime_mid mid vdd retime_mid vdd 0 std_stage
X_retime_fb fb vdd retime_fb vdd 0 std_stage
X_retime_sq sq vdd retime_sq vdd 0 std_stage
X_sample_mid mid vdd sample_mid vdd 0 std_stage
X_sample_fb fb vdd sample_fb vdd 0 std_stage
X_sample_sq sq vdd sample_sq vdd 0 std_stage
X_pfd_fb fb vdd pfd_fb vdd 0 std_stage
X_pfd_fb_next pfd_fb vdd pfd_fb_next vdd 0 std_stage

* CLKI loads: the sampler clock entry besides lines A and S
X_sample_entry clki vdd sample_clock_n vdd 0 std_stage
X_sample_next sample_clock_n vdd sample_clock vdd 0 std_stage

* CLKBI loads: the detector's REF pin, the divider and LATE sampler entries
X_clkbi0 clkbi vdd clkbi0 vdd 0 std_stage
X_clkbi1 clkbi vdd clkbi1 vdd 0 std_stage
X_clkbi2 clkbi vdd clkbi2 vdd 0 std_stage
X_clkbi0_next clkbi0 vdd clkbi0_next vdd 0 std_stage
X_clkbi1_next clkbi1 vdd clkbi1_next vdd 0 std_stage
X_clkbi2_next clkbi2 vdd clkbi2_next vdd 0 std_stage

* wire
Cw_clki clki 0 {cwire*cap_scale}
Cw_clkbi clkbi 0 {cwire*cap_scale}
Cw_mid mid 0 {cwire*cap_scale}
Cw_fb fb 0 {cwire*cap_scale}
Cw_sq sq 0 {cwire*cap_scale}
Cw_gate gate 0 {cwire*cap_scale}
Cw_retime_mid retime_mid 0 {cwire*cap_scale}
Cw_retime_fb retime_fb 0 {cwire*cap_scale}
Cw_retime_sq retime_sq 0 {cwire*cap_scale}
Cw_pfd_fb pfd_fb 0 {cwire*cap_scale}
Cw_pfd_fb_next pfd_fb_next 0 {cwire*cap_scale}
Cw_sample_mid sample_mid 0 {cwire*cap_scale}
Cw_sample_fb sample_fb 0 {cwire*cap_scale}
Cw_sample_sq sample_sq 0 {cwire*cap_scale}
Cw_sample_clock_n sample_clock_n 0 {cwire*cap_scale}
Cw_sample_clock sample_clock 0 {cwire*cap_scale}
Cw_clkbi0 clkbi0 0 {cwire*cap_scale}
Cw_clkbi1 clkbi1 0 {cwire*cap_scale}
Cw_clkbi2 clkbi2 0 {cwire*cap_scale}
Cw_clkbi0_next clkbi0_next 0 {cwire*cap_scale}
Cw_clkbi1_next clkbi1_next 0 {cwire*cap_scale}
Cw_clkbi2_next clkbi2_next 0 {cwire*cap_scale}
Cw_pin0 pin0 0 {cwire*cap_scale}
Cw_pin1 pin1 0 {cwire*cap_scale}
Cw_pin2 pin2 0 {cwire*cap_scale}
Cw_pin3 pin3 0 {cwire*cap_scale}
Cw_pin4 pin4 0 {cwire*cap_scale}
Cw_pin5 pin5 0 {cwire*cap_scale}
Cw_pin6 pin6 0 {cwire*cap_scale}
Cw_pin7 pin7 0 {cwire*cap_scale}

.options method=trap
.control
set num_threads=1
save clk_source clkb_source clki clkbi mid fb sq strobe
tran 0.5p $&stop_at 0 $&max_step uic
let half = supply/2

* rising edges after measure_from, every delay from the 50 % points
meas tran clk_at when v(clk_source)=$&half rise=1 td=$&measure_from
meas tran clkb_at when v(clkb_source)=$&half rise=1 td=$&measure_from
meas tran clki_at when v(clki)=$&half rise=1 td=$&measure_from
meas tran clkbi_at when v(clkbi)=$&half rise=1 td=$&measure_from
meas tran mid_at when v(mid)=$&half rise=1 td=$&measure_from
meas tran fb_at when v(fb)=$&half rise=1 td=$&measure_from
meas tran sq_at when v(sq)=$&half rise=1 td=$&measure_from
meas tran strobe_at when v(strobe)=$&half rise=1 td=$&measure_from
let line_a_ps = (mid_at - clki_at)*1e12
let line_b_ps = (fb_at - mid_at)*1e12
let line_s_ps = (sq_at - clki_at)*1e12
let buffer_ps = (strobe_at - sq_at)*1e12
let receiver_skew_ps = ((clkbi_at - clkb_at) - (clki_at - clk_at))*1e12
let drawn_mv = @n.x_receive_clk.nmp_in[delvtrand]*1e3
echo "line_a_ps = $&line_a_ps"
echo "line_b_ps = $&line_b_ps"
echo "line_s_ps = $&line_s_ps"
echo "receiver_skew_ps = $&receiver_skew_ps"
echo "buffer_ps = $&buffer_ps"
echo "drawn_mv = $&drawn_mv"
.endc
