* Supply ripple testbench: slave half-line and output buffer

.include strobe_load.sp

.param period=250p
* Ripple starts at ripple_start, so the first cycles give the spread on a clean supply
.param ripple_start=4n ripple_pp=14m ripple_freq=50meg
.csparam period=250p ripple_start=4n

* supplies: rippled for the slave half-line and buffer, clean for the rest
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
V_ripple vddr 0 SIN({vdd} {ripple_pp/2} {ripple_freq} {ripple_start})

* forwarded clock, 4.0 GHz
V_clk clk_source 0 PULSE(0 {vdd} 0 20p 20p {period/2-20p} {period})
R_clk clk_source clk {50*res_scale}
X_rx clk clki vdd 0 receiver
Cw_clki clki 0 {cwire*cap_scale}

* other CLKI taps: line A input stage, the samplers and two dummies
X_dummy0 clki vdd dummy0 vdd 0 std_stage
X_dummy1 clki vdd dummy1 vdd 0 std_stage
Cw_dummy0 dummy0 0 {cwire*cap_scale}
Cw_dummy1 dummy1 0 {cwire*cap_scale}
X_line_a clki vdd line_a vdd 0 std_stage
X_load_line_a 0 vdd line_a line_a_n INVx1_ASAP7_75t_R
Cw_line_a line_a 0 {cwire*cap_scale}
Cw_line_a_n line_a_n 0 {cwire*cap_scale}
X_samplers clki 0 0 0 sq 0 harm late early vdd 0 vote_samplers
Cw_harm harm 0 {cwire*cap_scale}
Cw_late late 0 {cwire*cap_scale}
Cw_early early 0 {cwire*cap_scale}

* slave half-line, coarse 2 and fine 12, near 62.5 ps at ss
X_slave clki sq vddr 0 vddr 0 0 0 0 vddr vddr 0 0 vddr 0 half_line
Cw_sq sq 0 {cwire*cap_scale}

* SQ load as on a master half-line: buffer, the samplers' dummy flop above,
* and a retimer clock stage
X_buffer sq strobe vddr 0 out_buffer
X_retimer_ck sq vdd retimer_ck vdd 0 std_stage
X_load_retimer_ck 0 vdd retimer_ck retimer_ck_n INVx1_ASAP7_75t_R
Cw_retimer_ck retimer_ck 0 {cwire*cap_scale}
Cw_retimer_ck_n retimer_ck_n 0 {cwire*cap_scale}

* strobe wire and read samplers
X_load strobe vddl 0 strobe_load
Cw_strobe strobe 0 {cwire*cap_scale}

* 200 steps a cycle. The run ends 1 ns past the ripple's trough at 19 ns, because the
* 50 MHz ripple is quasi-static to the path and its peak (9 ns) and trough bound the spread.
.tran 1.25p 20.2n

.control
set num_threads=1
run
let vh = 0.5*v(vdd)[0]

* delay of every cycle, CLKI rising at the half-line to the far end of the strobe wire
let clean_low = 1
let clean_high = 0
let ripple_low = 1
let ripple_high = 0
let slave_low = 1
let slave_high = 0
let clean_cycles = 0
let ripple_cycles = 0
let cycle = 4
repeat 76
  let t_from = (cycle - 0.25)*period
  meas tran t_in when v(clki)=$&vh rise=1 td=$&t_from
  meas tran t_out when v(x_load.far)=$&vh rise=1 td=$&t_in
  meas tran t_sq when v(sq)=$&vh rise=1 td=$&t_in
  let delay = t_out - t_in
  let slave = t_sq - t_in
  if t_in lt ripple_start - period
    if delay lt clean_low
      let clean_low = delay
    end
    if delay gt clean_high
      let clean_high = delay
    end
    let clean_cycles = clean_cycles + 1
  end
  if t_in gt ripple_start + period
    if slave lt slave_low
      let slave_low = slave
    end
    if slave gt slave_high
      let slave_high = slave
    end
    if delay lt ripple_low
      let ripple_low = delay
    end
    if delay gt ripple_high
      let ripple_high = delay
    end
    let ripple_cycles = ripple_cycles + 1
  end
  let cycle = cycle + 1
end

let clean_pp_ps = 1e12*(clean_high - clean_low)
let ripple_pp_ps = 1e12*(ripple_high - ripple_low)
let jitter_pp_ps = ripple_pp_ps - clean_pp_ps
let slave_ripple_pp_ps = 1e12*(slave_high - slave_low)
let path_delay_ps = 1e12*clean_low
meas tran t_slave_in when v(clki)=$&vh rise=1 td=2n
meas tran t_slave_out when v(sq)=$&vh rise=1 td=$&t_slave_in
let slave_delay_ps = 1e12*(t_slave_out - t_slave_in)
echo "clean_cycles = $&clean_cycles"
echo "ripple_cycles = $&ripple_cycles"
echo "slave_delay_ps = $&slave_delay_ps"
echo "path_delay_ps = $&path_delay_ps"
echo "clean_pp_ps = $&clean_pp_ps"
echo "slave_ripple_pp_ps = $&slave_ripple_pp_ps"
echo "jitter_pp_ps = $&jitter_pp_ps"
.endc

.end
