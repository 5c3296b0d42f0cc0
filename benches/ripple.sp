* Supply ripple testbench: slave half-line and output buffer

.include strobe_load.sp

.param period=250p
* ripple_sign is 0 for the clean run, 1 for the crest and -1 for the trough, which
* fall on ripple_at, the clock edge of the middle one of five measured cycles
.param first_cycle=4 ripple_pp=14m ripple_freq=50meg ripple_sign=0
.param ripple_at={(first_cycle + 2)*period} ripple_phase={90 - 360*ripple_freq*ripple_at}
.csparam period=250p first_cycle={first_cycle}

* supplies: rippled for the slave half-line and buffer, clean for the rest
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
V_ripple vddr 0 SIN({vdd} {ripple_sign*ripple_pp/2} {ripple_freq} 0 0 {ripple_phase})

* forwarded clock, 4.0 GHz
V_clk clk_source 0 PULSE(0 {vdd} 0 20p 20p {period/2-20p} {period})
R_clk clk_source clk {50*res_scale}
X_rx clk clki vdd 0 receiver
Cw_clki clki 0 {cwire*cap_scale}

* other CLKI taps: line A input stage and the samplers
X_line_a clki vdd line_a vdd 0 std_stage
X_load_line_a 0 vdd line_a line_a_n INVx1_ASAP7_75t_R
Cw_line_a line_a 0 {cwire*cap_scale}
Cw_line_a_n line_a_n 0 {cwire*cap_scale}
X_samplers clki 0 0 0 sq 0 0 harm late early vdd 0 vote_samplers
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

* The 50 MHz ripple is quasi-static to the path (the supply moves by 0.3 mV at
* most during one path delay), so the crest and the trough bound the spread.
* Simulating the 10 ns between them would triple the run, so the deck runs the path
* three times from its operating point: on a clean supply, and with the crest and
* then the trough on the middle one of five measured cycles, where the supply is
* within 0.09 mV of its extreme. All three runs measure the same cycles at 200
* steps a cycle, so the clean spread is taken over the cycles that the ripple
* runs measure. It is mostly the slow drift from the operating point, 0.01 ps at
* ss.

.control
set num_threads=1
set clean_low = 1
set clean_high = 0
set ripple_low = 1
set ripple_high = 0
set slave_low = 1
set slave_high = 0
set clean_cycles = 0
set ripple_cycles = 0
set missing = 0
foreach sign 0 1 -1
  alterparam ripple_sign = $sign
  reset
  let stop = (first_cycle + 4)*period + 200p
  tran 1.25p $&stop 0 1.25p
  let vh = 0.5*v(vdd)[0]

  * delay of each measured cycle, CLKI rising at the half-line to the far end of the strobe wire
  let low = 1
  let high = 0
  let slave_low = $slave_low
  let slave_high = $slave_high
  let missing = $missing
  let cycle = first_cycle
  repeat 5
    let t_from = (cycle - 0.25)*period
    let t_in = -1
    let t_out = -1
    let t_sq = -1
    meas tran t_in when v(clki)=$&vh rise=1 td=$&t_from
    meas tran t_out when v(x_load.far)=$&vh rise=1 td=$&t_in
    meas tran t_sq when v(sq)=$&vh rise=1 td=$&t_in
    let missing = missing + (t_in lt 0) + (t_out lt t_in) + (t_sq lt t_in)
    let delay = t_out - t_in
    let slave = t_sq - t_in
    if delay lt low
      let low = delay
    end
    if delay gt high
      let high = delay
    end
    if $sign ne 0
      if slave lt slave_low
        let slave_low = slave
      end
      if slave gt slave_high
        let slave_high = slave
      end
    end
    let cycle = cycle + 1
  end
  set missing = $&missing
  set slave_low = $&slave_low
  set slave_high = $&slave_high

  if $sign = 0
    set clean_low = $&low
    set clean_high = $&high
    let count = $clean_cycles + 5
    set clean_cycles = $&count
    * slave delay at the code, from the last clean cycle
    set slave_delay = $&slave
  else
    if low < $ripple_low
      set ripple_low = $&low
    end
    if high > $ripple_high
      set ripple_high = $&high
    end
    let count = $ripple_cycles + 5
    set ripple_cycles = $&count
  end
end

let clean_pp_ps = 1e12*($clean_high - $clean_low)
let ripple_pp_ps = 1e12*($ripple_high - $ripple_low)
let jitter_pp_ps = ripple_pp_ps - clean_pp_ps
let slave_ripple_pp_ps = 1e12*($slave_high - $slave_low)
let path_delay_ps = 1e12*$clean_low
let slave_delay_ps = 1e12*$slave_delay
echo "clean_cycles = $clean_cycles"
echo "ripple_cycles = $ripple_cycles"
echo "slave_delay_ps = $&slave_delay_ps"
echo "path_delay_ps = $&path_delay_ps"
echo "clean_pp_ps = $&clean_pp_ps"
echo "slave_ripple_pp_ps = $&slave_ripple_pp_ps"
if $missing = 0
  echo "jitter_pp_ps = $&jitter_pp_ps"
else
  echo "jitter_pp_ps = failed"
end
.endc

.end
