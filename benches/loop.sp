* Analog core with its strobe load at 4.0 GHz, held code or closed loop (controller = 1)
.include "strobe_load.sp"

Vclk clk_source 0 pulse(0 {vdd} 0 2e-11 2e-11 1.05e-10 2.5e-10)
Rclk clk_source clk_pad {50*res_scale}
Rclkb clkb_source clkb_pad {50*res_scale}
X_core clk_pad clkb_pad code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 update gate strobe divclk
+ early harm late vdd 0 dll_core
X_load strobe vddl 0 strobe_load

* controller inputs, as in the clocking and divider benches: a standard-cell input pin (the flow
* buffers each port with a BUFx2 or BUFx4, 0.54 fF in the library at TT) rounded up to 1 fF, and the
* wire. Unloaded, DIVCLK's edge at e4 was too fast for the time step at ff (design note on the
* unloaded controller pins).
C_divclk divclk 0 {1f*cap_scale}
C_early early 0 {1f*cap_scale}
C_harm harm 0 {1f*cap_scale}
C_late late 0 {1f*cap_scale}
Cw_divclk divclk 0 {cwire*cap_scale}
Cw_early early 0 {cwire*cap_scale}
Cw_harm harm 0 {cwire*cap_scale}
Cw_late late 0 {cwire*cap_scale}

.if (controller == 1)
* supplies ramp up with GATE low, because the retimer latches have no DC solution at ff
Vdd vdd 0 pwl(0 0 100p {vdd})
Vddl vddl 0 pwl(0 0 100p {vdd})

A_in [divclk early harm late rst_n reg_we addr0 addr1 addr2 addr3 data0 data1 data2 data3 data4 data5 data6 data7]
+ [d_divclk d_early d_harm d_late d_rst_n d_reg_we d_addr0 d_addr1 d_addr2 d_addr3
+ d_data0 d_data1 d_data2 d_data3 d_data4 d_data5 d_data6 d_data7] to_logic
A_ctrl [d_divclk d_early d_harm d_late d_rst_n d_reg_we d_addr0 d_addr1 d_addr2 d_addr3
+ d_data0 d_data1 d_data2 d_data3 d_data4 d_data5 d_data6 d_data7]
+ [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9
+ d_update d_gate d_lock d_state0 d_state1 d_state2] null controller
A_out [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9
+ d_update d_gate d_lock d_state0 d_state1 d_state2]
+ [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 update gate lock state0 state1 state2] to_core
.model to_logic adc_bridge(in_low={vdd*0.5} in_high={vdd*0.5} rise_delay=1p fall_delay=1p)
.model to_core dac_bridge(out_low=0 out_high={vdd} out_undef={vdd*0.5} input_load=1f t_rise=15p t_fall=15p)
* ngspice lowers the case of sim_args, so the controller is linked into the run folder
.model controller d_cosim(simulation="ivlng" sim_args=["controller.vvp"] delay=20p)

.else
* Held code: the supplies are on from the start, so that the divider can start in the state
* entered at e5 and take e0 at the third CLKB edge (625 ps). The frame then ends at 2.625 ns,
* inside ten cycles from the first FB edge. The receivers and the divider's clock entry start at
* their levels for a low clock, because a start from 0 V would clock them.
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
.ic v(x_core.x_receive_clk.mid)={vdd} v(x_core.x_receive_clkb.mid)={vdd}
.ic v(x_core.x_divide.ck_n)={vdd} v(x_core.x_divide.clock)=0
* toggles (q1, q2, q3) = (0, 1, 0), the third clocked by q2 and so in its evaluate phase
.ic v(x_core.x_divide.x_div1.fb)={vdd} v(x_core.x_divide.x_div1.x)=0 v(x_core.x_divide.x_div1.y)={vdd}
.ic v(x_core.x_divide.x_div2.fb)=0 v(x_core.x_divide.x_div2.x)={vdd} v(x_core.x_divide.x_div2.y)={vdd}
.ic v(x_core.x_divide.x_div3.fb)={vdd} v(x_core.x_divide.x_div3.x)=0 v(x_core.x_divide.x_div3.y)=0
.ic v(x_core.x_divide.q1)=0 v(x_core.x_divide.q2)={vdd} v(x_core.x_divide.q3)=0
* decodes and the DIVCLK flop, with DIVCLK low
.ic v(x_core.x_divide.q3_n)={vdd} v(x_core.x_divide.any_n)=0 v(x_core.x_divide.any)={vdd}
.ic v(x_core.x_divide.third_n)=0 v(x_core.x_divide.third)={vdd}
.ic v(x_core.x_divide.next_n)={vdd} v(x_core.x_divide.divclk_next)=0
.ic v(x_core.x_divide.x_retime.x)={vdd} v(x_core.x_divide.x_retime.y)={vdd} v(x_core.x_divide.divclk_n)={vdd}
.endif

* rshunt of 1 Gohm (under 1 nA a node) stops a time-step collapse seen at ff about 5 ns in
.options method=trap rshunt=1e9 klu
