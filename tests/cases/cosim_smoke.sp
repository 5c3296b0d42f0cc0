Controller d_cosim smoke test, no PDK

* DIVCLK at 500 MHz, rising edges at odd nanoseconds
Vdivclk divclk 0 pulse(0 0.7 1n 20p 20p 980p 2n)
Vrst rst_n 0 pwl(0 0 4.5n 0 4.52n 0.7)

* register writes CTRL = 0x09, COARSE = 3, FINE = 60 at the edges at 9, 11 and 13 ns;
* address and data change at even nanoseconds while REG_WE is low
Vwe reg_we 0 pwl(0 0 8.4n 0 8.42n 0.7 9.6n 0.7 9.62n 0 10.4n 0 10.42n 0.7 11.6n 0.7 11.62n 0
+ 12.4n 0 12.42n 0.7 13.6n 0.7 13.62n 0)
Vaddr0 addr0 0 pwl(0 0 12n 0 12.02n 0.7 14n 0.7 14.02n 0)
Vaddr1 addr1 0 pwl(0 0 10n 0 10.02n 0.7 14n 0.7 14.02n 0)
Vdata0 data0 0 pwl(0 0 8n 0 8.02n 0.7 12n 0.7 12.02n 0)
Vdata1 data1 0 pwl(0 0 10n 0 10.02n 0.7 12n 0.7 12.02n 0)
Vdata2 data2 0 pwl(0 0 12n 0 12.02n 0.7 14n 0.7 14.02n 0)
Vdata3 data3 0 pwl(0 0 8n 0 8.02n 0.7 10n 0.7 10.02n 0 12n 0 12.02n 0.7 14n 0.7 14.02n 0)
Vdata4 data4 0 pwl(0 0 12n 0 12.02n 0.7 14n 0.7 14.02n 0)
Vdata5 data5 0 pwl(0 0 12n 0 12.02n 0.7 14n 0.7 14.02n 0)
Vlow low 0 0

* votes, switched half a cycle away from DIVCLK edges
Vearly early 0 pwl(0 0.7 26n 0.7 26.02n 0 28n 0 28.02n 0.7 34n 0.7 34.02n 0 36n 0 36.02n 0.7 38n 0.7 38.02n 0)
Vharm harm 0 pwl(0 0 36n 0 36.02n 0.7 38n 0.7 38.02n 0)
Vlate late 0 pwl(0 0 30n 0 30.02n 0.7 32n 0.7 32.02n 0)

Ain [divclk early harm late rst_n reg_we addr0 addr1 low low data0 data1 data2 data3 data4 data5 low low]
+ [d_divclk d_early d_harm d_late d_rst_n d_we d_addr0 d_addr1 d_addr2 d_addr3
+ d_data0 d_data1 d_data2 d_data3 d_data4 d_data5 d_data6 d_data7]
+ to_logic
Actrl [d_divclk d_early d_harm d_late d_rst_n d_we d_addr0 d_addr1 d_addr2 d_addr3
+ d_data0 d_data1 d_data2 d_data3 d_data4 d_data5 d_data6 d_data7]
+ [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9
+ d_update d_gate d_lock d_state0 d_state1 d_state2] null controller
Aout [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9
+ d_update d_gate d_lock d_state0 d_state1 d_state2]
+ [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 update gate lock state0 state1 state2]
+ to_analog

.model to_logic adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 input_load=1f t_rise=20p t_fall=20p)
.model controller d_cosim(simulation="ivlng" sim_args=["build/rtl/strobe_ctrl_cosim.vvp"] delay=20p)

* loads so that every bridge output is an analog node
Rcode0 code0 0 1meg
Rcode1 code1 0 1meg
Rcode2 code2 0 1meg
Rcode3 code3 0 1meg
Rcode4 code4 0 1meg
Rcode5 code5 0 1meg
Rcode6 code6 0 1meg
Rcode7 code7 0 1meg
Rcode8 code8 0 1meg
Rcode9 code9 0 1meg
Rupdate update 0 1meg
Rgate gate 0 1meg
Rlock lock 0 1meg
Rstate0 state0 0 1meg
Rstate1 state1 0 1meg
Rstate2 state2 0 1meg

.control
set noaskquit
set num_threads=1
tran 1n 60n 0 10p
linearize
let level = 0.35
let code = (v(code0) gt level) + 2*(v(code1) gt level) + 4*(v(code2) gt level) + 8*(v(code3) gt level)
+ + 16*(v(code4) gt level) + 32*(v(code5) gt level) + 64*(v(code6) gt level) + 128*(v(code7) gt level)
+ + 256*(v(code8) gt level) + 512*(v(code9) gt level)
let state = (v(state0) gt level) + 2*(v(state1) gt level) + 4*(v(state2) gt level)
let toggle = v(update) gt level
let gated = v(gate) gt level
let locked = v(lock) gt level
let index = 0
while index < length(time)
  let now = time[index]
  let now_code = code[index]
  let now_state = state[index]
  let now_update = toggle[index]
  let now_gate = gated[index]
  let now_lock = locked[index]
  echo smoke $&now $&now_code $&now_state $&now_update $&now_gate $&now_lock
  let index = index + 1
end
echo smoke_done
quit
.endc
.end
