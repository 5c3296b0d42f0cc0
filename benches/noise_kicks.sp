* Slave path under small charge kicks: receiver, slave half-line and output buffer at 4.0 GHz

* The script sets stop_at and reference, and includes the kick current sources
* (none for the reference run) ahead of this deck.
.param period=250p t_gate=150p t_edge={t_gate+100p}
.csparam stop_at={stop_at}
.csparam reference={reference}

* supplies ramp up because the code latches give no DC solution
Vdd vdd 0 PWL(0 0 100p {vdd})

* forwarded clock, 50 ohm and 20 ps edges
V_clk clk_source 0 PULSE(0 {vdd} {t_edge} 20p 20p {period/2-20p} {period})
R_clk clk_source clk {50*res_scale}
X_rx clk clki vdd 0 receiver

* GATE holds the slave empty until the start-up has died out
V_gate gate 0 PWL(0 0 {t_gate} 0 {t_gate+20p} {vdd})

* other CLKI taps: line A and the samplers' clock entries, two dummies
X_line_a clki vdd line_a vdd 0 std_stage
X_line_a_next line_a vdd line_a_next vdd 0 std_stage
X_samplers clki vdd samplers_n vdd 0 std_stage
X_samplers_next samplers_n vdd samplers vdd 0 std_stage
X_dummy0 clki vdd dummy0 vdd 0 std_stage
X_dummy1 clki vdd dummy1 vdd 0 std_stage

* slave half-line, coarse 2 and fine 12
X_slave clki sq gate 0 vdd 0 0 0 0 vdd vdd 0 0 vdd 0 half_line

* SQ loads: buffer, retimer clock stage, the samplers' dummy flop
* Standard input stages stand in for the flop pins here and on the strobe wire.
* With the kit's flops (extracted wiring) the run took four times as long.
X_buffer sq strobe vdd 0 out_buffer
X_retimer_ck sq vdd retimer_ck vdd 0 std_stage
X_retimer_ck_next retimer_ck vdd retimer_ck_n vdd 0 std_stage
X_sampler_d sq vdd sampler_d vdd 0 std_stage

* strobe wire and the clock pins of eight read samplers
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

* wire
Cw_clki clki 0 {cwire*cap_scale}
Cw_gate gate 0 {cwire*cap_scale}
Cw_sq sq 0 {cwire*cap_scale}
Cw_strobe strobe 0 {cwire*cap_scale}
Cw_line_a line_a 0 {cwire*cap_scale}
Cw_line_a_next line_a_next 0 {cwire*cap_scale}
Cw_samplers_n samplers_n 0 {cwire*cap_scale}
Cw_samplers samplers 0 {cwire*cap_scale}
Cw_dummy0 dummy0 0 {cwire*cap_scale}
Cw_dummy1 dummy1 0 {cwire*cap_scale}
Cw_retimer_ck retimer_ck 0 {cwire*cap_scale}
Cw_retimer_ck_n retimer_ck_n 0 {cwire*cap_scale}
Cw_sampler_d sampler_d 0 {cwire*cap_scale}
Cw_pin0 pin0 0 {cwire*cap_scale}
Cw_pin1 pin1 0 {cwire*cap_scale}
Cw_pin2 pin2 0 {cwire*cap_scale}
Cw_pin3 pin3 0 {cwire*cap_scale}
Cw_pin4 pin4 0 {cwire*cap_scale}
Cw_pin5 pin5 0 {cwire*cap_scale}
Cw_pin6 pin6 0 {cwire*cap_scale}
Cw_pin7 pin7 0 {cwire*cap_scale}

* 200 steps a cycle, and the kicks add their own breakpoints
.options method=trap
.control
set num_threads=1
tran 0.25p $&stop_at 0 1.25p uic
set wr_singlescale
set wr_vecnames
* the path of the rising strobe edge, one column a stage from the clock pad
wrdata path.txt v(clk) v(x_rx.mid) v(clki) v(x_slave.fwd0) v(x_slave.fwd1) v(x_slave.fwd2)
+ v(x_slave.x_e2.turn) v(x_slave.back2) v(x_slave.back1) v(x_slave.back0) v(sq)
+ v(x_buffer.a) v(x_buffer.b) v(x_buffer.c) v(strobe) v(far)
if reference > 0
  wrdata nodes.txt all
end
echo "kicks_done = 1"
.endc
