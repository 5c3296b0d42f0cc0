* Clocking testbench: receivers, divider and vote samplers

.param period=250p
.param period_fast=200p period_slow=400p
.param sweep_step=2p
.param fb_lag0=-11p
* 1 for the second run, which holds only the dividers at the ends of the clock range
.param end_rates=0
.csparam period=250p period_fast=200p period_slow=400p

Vdd vdd 0 {vdd}

* The dividers at the ends of the clock range share nothing with the rest but the
* supply. They get a short run of their own, so that they don't add to every step
* of the long one.
.if (end_rates == 0)

* forwarded clock, 4.0 GHz
V_clk clk_source 0 PULSE(0 {vdd} 0 20p 20p {period/2-20p} {period})
V_clkb clkb_source 0 PULSE({vdd} 0 0 20p 20p {period/2-20p} {period})
R_clk clk_source clk {50*res_scale}
R_clkb clkb_source clkb {50*res_scale}
X_rx_clk clk clki vdd 0 receiver
X_rx_clkb clkb clkbi vdd 0 receiver
Cw_clki clki 0 {cwire*cap_scale}
Cw_clkbi clkbi 0 {cwire*cap_scale}

* CLKI taps, as in the core
X_line_a clki vdd line_a vdd 0 std_stage
X_line_s clki vdd line_s vdd 0 std_stage
X_samplers clki clkbi mid fb sq early_in harm late early vdd 0 vote_samplers
X_dummy_clki0 clki vdd dummy_clki0 vdd 0 std_stage
X_dummy_clki1 clki vdd dummy_clki1 vdd 0 std_stage

* CLKBI taps: PFD, integrator and SAFF reference stages, divider, LATE sampler
X_pfd_ref clkbi vdd pfd_ref vdd 0 std_stage
X_integrator_ref clkbi vdd integrator_ref vdd 0 std_stage
X_saff_ref clkbi vdd saff_ref vdd 0 std_stage
X_div clkbi divclk vdd 0 tspc_div8

* stand-ins for the gate behind each input stage
X_load_line_a 0 vdd line_a line_a_n INVx1_ASAP7_75t_R
X_load_line_s 0 vdd line_s line_s_n INVx1_ASAP7_75t_R
X_load_pfd_ref 0 vdd pfd_ref pfd_ref_n INVx1_ASAP7_75t_R
X_load_integrator_ref 0 vdd integrator_ref integrator_ref_n INVx1_ASAP7_75t_R
X_load_saff_ref 0 vdd saff_ref saff_ref_n INVx1_ASAP7_75t_R
Cw_line_a line_a 0 {cwire*cap_scale}
Cw_line_s line_s 0 {cwire*cap_scale}
Cw_dummy_clki0 dummy_clki0 0 {cwire*cap_scale}
Cw_dummy_clki1 dummy_clki1 0 {cwire*cap_scale}
Cw_pfd_ref pfd_ref 0 {cwire*cap_scale}
Cw_integrator_ref integrator_ref 0 {cwire*cap_scale}
Cw_saff_ref saff_ref 0 {cwire*cap_scale}
Cw_line_a_n line_a_n 0 {cwire*cap_scale}
Cw_line_s_n line_s_n 0 {cwire*cap_scale}
Cw_pfd_ref_n pfd_ref_n 0 {cwire*cap_scale}
Cw_integrator_ref_n integrator_ref_n 0 {cwire*cap_scale}
Cw_saff_ref_n saff_ref_n 0 {cwire*cap_scale}

* sampler inputs, each from a driver like a half-line output stage
* MID is high every other cycle and EARLY_IN two cycles in four, both
* changing half a period away from CLK rising.
V_mid mid_source 0 PULSE(0 {vdd} {period/2} 20p 20p {period-20p} {2*period})
V_early early_source 0 PULSE(0 {vdd} {period/2} 20p 20p {2*period-20p} {4*period})
* FB's period is sweep_step longer than the clock's, so its rising edge slides past CLKBI
* from about 7 ps ahead (cycle 2) to 99 ps behind (cycle 55). Its high phase is
* 22 ps longer than T/2, as it is after two half-lines.
V_fb fb_source 0 PULSE(0 {vdd} {period/2+fb_lag0} 20p 20p {period/2+2p} {period+sweep_step})
V_sq sq_source 0 PULSE(0 {vdd} {period/4} 20p 20p {period/2-20p} {period})
R_mid mid_source mid_in {50*res_scale}
R_early early_source early_in_in {50*res_scale}
R_fb fb_source fb_in {50*res_scale}
R_sq sq_source sq_in {50*res_scale}
X_drv_mid mid_in mid vdd 0 receiver
X_drv_early early_in_in early_in vdd 0 receiver
X_drv_fb fb_in fb vdd 0 receiver
X_drv_sq sq_in sq vdd 0 receiver
Cw_mid mid 0 {cwire*cap_scale}
Cw_early_in early_in 0 {cwire*cap_scale}
Cw_fb fb 0 {cwire*cap_scale}
Cw_sq sq 0 {cwire*cap_scale}

* controller inputs
C_harm harm 0 {1f*cap_scale}
C_late late 0 {1f*cap_scale}
C_early early 0 {1f*cap_scale}
C_divclk divclk 0 {1f*cap_scale}
Cw_harm harm 0 {cwire*cap_scale}
Cw_late late 0 {cwire*cap_scale}
Cw_early early 0 {cwire*cap_scale}
Cw_divclk divclk 0 {cwire*cap_scale}

.else

* divider at the ends of the clock range
V_clkb_fast clkb_fast_source 0 PULSE({vdd} 0 0 20p 20p {period_fast/2-20p} {period_fast})
R_clkb_fast clkb_fast_source clkb_fast {50*res_scale}
X_rx_fast clkb_fast clkbi_fast vdd 0 receiver
X_div_fast clkbi_fast divclk_fast vdd 0 tspc_div8
Cw_clkbi_fast clkbi_fast 0 {cwire*cap_scale}
C_divclk_fast divclk_fast 0 {1f*cap_scale}
V_clkb_slow clkb_slow_source 0 PULSE({vdd} 0 0 20p 20p {period_slow/2-20p} {period_slow})
R_clkb_slow clkb_slow_source clkb_slow {50*res_scale}
X_rx_slow clkb_slow clkbi_slow vdd 0 receiver
X_div_slow clkbi_slow divclk_slow vdd 0 tspc_div8
Cw_clkbi_slow clkbi_slow 0 {cwire*cap_scale}
C_divclk_slow divclk_slow 0 {1f*cap_scale}

* The fast divider starts from another state.
.ic v(x_div_fast.x_div1.fb)={vdd} v(x_div_fast.x_div2.y)=0 v(x_div_fast.x_div3.fb)={vdd} v(x_div_fast.x_div3.x)={vdd}

.endif

* Both runs start from 0 V on every node because the divider's dynamic nodes
* have no DC operating point.
.tran 1p 14.25n uic

.control
set num_threads=1
run
let vh = 0.5*v(vdd)[0]

* Intermediate measures go to /dev/null so that only the figures are printed.

* receiver delay, duty cycle and skew, from the first and fifth cycles after 3 ns
* FB lags CLKBI by about 13 ps in the first of them. Keep that lag when moving
* this window, because late_delay_ps reads 0.16 ps more with FB 19 ps behind.
let t_start = 3n - 0.25*period
meas tran rx_rise trig v(clk) val=$&vh td=$&t_start rise=1 targ v(clki) val=$&vh td=$&t_start rise=1 > /dev/null
meas tran rx_fall trig v(clk) val=$&vh td=$&t_start fall=1 targ v(clki) val=$&vh td=$&t_start fall=1 > /dev/null
meas tran clki_rise_1 when v(clki)=$&vh rise=1 td=$&t_start > /dev/null
meas tran clki_rise_5 when v(clki)=$&vh rise=5 td=$&t_start > /dev/null
meas tran clki_fall_1 when v(clki)=$&vh fall=1 td=$&clki_rise_1 > /dev/null
meas tran clki_fall_5 when v(clki)=$&vh fall=5 td=$&clki_rise_1 > /dev/null
meas tran clkbi_rise_1 when v(clkbi)=$&vh rise=1 td=$&clki_rise_1 > /dev/null
meas tran clkbi_rise_5 when v(clkbi)=$&vh rise=5 td=$&clki_rise_1 > /dev/null
let high_time = (clki_fall_1 + clki_fall_5 - clki_rise_1 - clki_rise_5)/2
let receiver_delay_ps = 1e12*(rx_rise + rx_fall)/2
let receiver_duty_pct = 100*high_time/period
* rounded to 1 fs so that a zero skew doesn't print as a tiny number without its prefix
let receiver_skew_ps = 1e-3*floor(1e15*((clkbi_rise_1 + clkbi_rise_5 - clki_rise_1 - clki_rise_5)/2 - period/2) + 0.5)
echo "receiver_delay_ps = $&receiver_delay_ps"
echo "receiver_duty_pct = $&receiver_duty_pct"
echo "receiver_skew_ps = $&receiver_skew_ps"

* divider period and swing
meas tran div_rise_1 when v(divclk)=$&vh rise=1 td=4n > /dev/null
meas tran div_rise_3 when v(divclk)=$&vh rise=3 td=4n > /dev/null
meas tran div_high max v(divclk) from=4n to=12.5n > /dev/null
meas tran div_low min v(divclk) from=4n to=12.5n > /dev/null
let div_period_ps = 1e12*(div_rise_3 - div_rise_1)/2
echo "div_period_ps = $&div_period_ps"
let div_ok = abs(div_period_ps - 8e12*period) lt 1 & div_high gt 0.9*v(vdd)[0] & div_low lt 0.1*v(vdd)[0]
echo "div_ok = $&div_ok"

* flop clocks, LATE behind CLKBI and the rest behind CLKI
meas tran late_clock when v(x_samplers.clock_late)=$&vh rise=1 td=$&clkbi_rise_1 > /dev/null
meas tran sample_clock when v(x_samplers.clock)=$&vh rise=1 td=$&clki_rise_1 > /dev/null
let late_delay_ps = 1e12*(late_clock - clkbi_rise_1)
let sample_clock_ps = 1e12*(sample_clock - clki_rise_1)
echo "late_delay_ps = $&late_delay_ps"
echo "sample_clock_ps = $&sample_clock_ps"

* FB high phase beyond T/2
meas tran fb_rise when v(fb)=$&vh rise=1 td=3n > /dev/null
meas tran fb_fall when v(fb)=$&vh fall=1 td=$&fb_rise > /dev/null
let fb_stretch_ps = 1e12*(fb_fall - fb_rise - period/2)
echo "fb_stretch_ps = $&fb_stretch_ps"

* sampler function, cycle by cycle from cycle 2
* Each pass takes one CLKBI rising edge and the CLKI edge that follows it. LATE
* samples FB against the CLKBI edge and is retimed on the CLKI edge, where HARM
* and EARLY sample MID and EARLY_IN. Every vote is read 0.8 period after that
* CLKI edge. A measure that fails keeps its old value, so each one is preset
* to -1 and a pass with a missing edge is counted.
let unmeasured = 0
let harm_misses = 0
let early_misses = 0
let harm_ones = 0
let early_ones = 0
let late_steps = 0
let late_ones = 0
let late_early_ones = 0
let late_first = -1
let late_previous = -1
let lag_first = 0
let lag_previous = 0
let late_threshold_ps = 1000
let cycle = 2
repeat 54
  let t_from = (cycle + 0.25)*period
  let t_clkbi = -1
  let t_fb_rise = -1
  let t_clki = -1
  meas tran t_clkbi when v(clkbi)=$&vh rise=1 td=$&t_from > /dev/null
  let t_fb_from = t_clkbi - 0.3*period
  meas tran t_fb_rise when v(fb)=$&vh rise=1 td=$&t_fb_from > /dev/null
  meas tran t_clki when v(clki)=$&vh rise=1 td=$&t_clkbi > /dev/null
  let unmeasured = unmeasured + (t_clkbi lt 0) + (t_fb_rise lt 0) + (t_clki lt 0)
  let t_vote = t_clki + 0.8*period
  meas tran mid_level find v(mid) at=$&t_clki > /dev/null
  meas tran early_level find v(early_in) at=$&t_clki > /dev/null
  meas tran harm_level find v(harm) at=$&t_vote > /dev/null
  meas tran early_vote find v(early) at=$&t_vote > /dev/null
  meas tran late_level find v(late) at=$&t_vote > /dev/null
  let mid_bit = mid_level gt vh
  let early_bit = early_level gt vh
  let late_bit = late_level gt vh
  let harm_misses = harm_misses + ((harm_level gt vh) ne mid_bit)
  let early_misses = early_misses + ((early_vote gt vh) ne early_bit)
  let harm_ones = harm_ones + mid_bit
  let early_ones = early_ones + early_bit
  let lag = t_fb_rise - t_clkbi
  if late_first lt 0
    let late_first = late_bit
    let lag_first = lag
  else
    if late_bit ne late_previous
      let late_steps = late_steps + 1
      let late_threshold_ps = 1e12*(lag + lag_previous)/2
    end
  end
  let late_early_ones = late_early_ones + (late_bit & (lag le 10e-12))
  let late_ones = late_ones + late_bit
  let late_previous = late_bit
  let lag_previous = lag
  let cycle = cycle + 1
end

* LATE must read 0 up to 10 ps of lag and 1 from its threshold to T/2 - 30 ps,
* with one step between, over a sweep that covers both ends. The sweep used to
* run from 11 ps ahead to 107 ps behind. FB rising 9 or 11 ps ahead only holds D
* high for longer before the LATE flop's clock than at 7 ps, and lags beyond
* T/2 - 30 ps are outside the range that LATE must hold, so those ends are left out.
let swept = lag_first le 0 & lag_previous ge period/2 - 30e-12 & unmeasured eq 0
let harm_ok = swept & harm_misses eq 0 & harm_ones ge 8 & harm_ones le 48
let early_ok = swept & early_misses eq 0 & early_ones ge 8 & early_ones le 48
let late_ok = swept & late_first eq 0 & late_previous eq 1 & late_steps eq 1 & late_early_ones eq 0
echo "harm_ok = $&harm_ok"
echo "early_ok = $&early_ok"
echo "late_ok = $&late_ok"
echo "late_threshold_ps = $&late_threshold_ps"

* dividers at the ends of the clock range
* Measured from 1 ns, so that the first periods out of each start state count.
alterparam end_rates=1
reset
tran 1p 7.25n uic
let vh = 0.5*v(vdd)[0]
meas tran fast_rise_1 when v(divclk_fast)=$&vh rise=1 td=1n > /dev/null
meas tran fast_rise_4 when v(divclk_fast)=$&vh rise=4 td=1n > /dev/null
meas tran fast_high max v(divclk_fast) from=1n to=7.25n > /dev/null
meas tran fast_low min v(divclk_fast) from=1n to=7.25n > /dev/null
let div_fast_period_ps = 1e12*(fast_rise_4 - fast_rise_1)/3
echo "div_fast_period_ps = $&div_fast_period_ps"
let div_fast_ok = abs(div_fast_period_ps - 8*1e12*period_fast) lt 1 & fast_high gt 0.9*v(vdd)[0] & fast_low lt 0.1*v(vdd)[0]
meas tran slow_rise_1 when v(divclk_slow)=$&vh rise=1 td=1n > /dev/null
meas tran slow_rise_2 when v(divclk_slow)=$&vh rise=2 td=1n > /dev/null
meas tran slow_high max v(divclk_slow) from=1n to=7.25n > /dev/null
meas tran slow_low min v(divclk_slow) from=1n to=7.25n > /dev/null
let div_slow_period_ps = 1e12*(slow_rise_2 - slow_rise_1)
echo "div_slow_period_ps = $&div_slow_period_ps"
let div_slow_ok = abs(div_slow_period_ps - 8*1e12*period_slow) lt 1 & slow_high gt 0.9*v(vdd)[0] & slow_low lt 0.1*v(vdd)[0]
echo "div_fast_ok = $&div_fast_ok"
echo "div_slow_ok = $&div_slow_ok"
.endc

.end
