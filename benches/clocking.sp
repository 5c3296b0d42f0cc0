* Clocking testbench: receivers, divider, vote samplers and vote rank
.param period=250p
.csparam period=250p
* 0 for the function run at 4.0 GHz, 1 for the timing runs with the detector
.param timing=0
.param sweep_step=4p fb_lag0=-18p
.param fb_error=2p fb_zero=2p late_lag={period/4}
.param fb_late={fb_error-fb_zero} fb_early={fb_error+fb_zero}
.param fb_high={period/2+22p} mid_high={period/2+11p}

* controller clock latency and UPDATE arrival from the routed flow
* The controller shares the core's supply, so the library corner follows it:
* slow at 0.665 V, fast at 0.735 V, typical between.
.include flow/controller_timing.sp
.param controller_slow={vdd < 0.6825 ? 1 : 0} controller_fast={vdd > 0.7175 ? 1 : 0}
.param latency_min={controller_slow ? controller_latency_min_slow : (controller_fast ? controller_latency_min_fast : controller_latency_min_typical)}
.param latency_max={controller_slow ? controller_latency_max_slow : (controller_fast ? controller_latency_max_fast : controller_latency_max_typical)}
.param update_arrival={controller_slow ? update_arrival_slow : (controller_fast ? update_arrival_fast : update_arrival_typical)}
.csparam latency_min={latency_min} latency_max={latency_max} update_arrival={update_arrival}

Vdd vdd 0 {vdd}

* forwarded clock
* CLKB rises first at one period, so the divider's first edge is e0.
V_clk clk_source 0 PULSE({vdd} 0 0 20p 20p {period/2-20p} {period})
V_clkb clkb_source 0 PULSE(0 {vdd} {period} 20p 20p {period/2-20p} {period})
R_clk clk_source clk {50*res_scale}
R_clkb clkb_source clkb {50*res_scale}
X_rx_clk clk clki vdd 0 receiver
X_rx_clkb clkb clkbi vdd 0 receiver
Cw_clki clki 0 {cwire*cap_scale}
Cw_clkbi clkbi 0 {cwire*cap_scale}

* CLKI taps, as in the core: the input stages of lines A and S and the sampler clock
* CLKBI's are the detector (below), the divider and the LATE sampler clock.
X_line_a clki vdd line_a vdd 0 std_stage
X_line_s clki vdd line_s vdd 0 std_stage
X_samplers clki clkbi mid fb sq early_in vote_enable harm late early vdd 0 vote_samplers
X_load_line_a 0 vdd line_a line_a_n INVx1_ASAP7_75t_R
X_load_line_s 0 vdd line_s line_s_n INVx1_ASAP7_75t_R
Cw_line_a line_a 0 {cwire*cap_scale}
Cw_line_s line_s 0 {cwire*cap_scale}
Cw_line_a_n line_a_n 0 {cwire*cap_scale}
Cw_line_s_n line_s_n 0 {cwire*cap_scale}

* divider
X_div clkbi divclk window vote_enable vdd 0 tspc_div8
Cw_window window 0 {cwire*cap_scale}
Cw_vote_enable vote_enable 0 {cwire*cap_scale}

* The divider starts in state (0,0,0) with every stage precharged, so its first
* edge is e0. The CLKB receiver and the divider's clock entry start at their
* levels for a low CLKB, because a start from 0 V would clock the first stage.
.ic v(x_rx_clkb.mid)={vdd} v(x_div.ck_n)={vdd} v(x_div.clock)=0
.ic v(x_div.x_div1.fb)={vdd} v(x_div.x_div1.x)=0 v(x_div.x_div1.y)={vdd}
.ic v(x_div.x_div2.fb)={vdd} v(x_div.x_div2.x)=0 v(x_div.x_div2.y)={vdd}
.ic v(x_div.x_div3.fb)={vdd} v(x_div.x_div3.x)=0 v(x_div.x_div3.y)={vdd}
.ic v(x_div.divclk_n)={vdd} v(x_div.x_retime.x)=0 v(x_div.x_retime.y)={vdd}

* MID, FB and SQ loads besides the sampler D pins: line B and the retimer on MID,
* the retimer on FB, the retimer dummy on SQ
X_line_b mid vdd line_b vdd 0 std_stage
X_retimer_mid mid vdd retimer_mid vdd 0 std_stage
X_retimer_fb fb vdd retimer_fb vdd 0 std_stage
X_retimer_sq sq vdd retimer_sq vdd 0 std_stage
X_load_line_b 0 vdd line_b line_b_n INVx1_ASAP7_75t_R
X_load_retimer_mid 0 vdd retimer_mid retimer_mid_n INVx1_ASAP7_75t_R
X_load_retimer_fb 0 vdd retimer_fb retimer_fb_n INVx1_ASAP7_75t_R
X_load_retimer_sq 0 vdd retimer_sq retimer_sq_n INVx1_ASAP7_75t_R
Cw_line_b line_b 0 {cwire*cap_scale}
Cw_retimer_mid retimer_mid 0 {cwire*cap_scale}
Cw_retimer_fb retimer_fb 0 {cwire*cap_scale}
Cw_retimer_sq retimer_sq 0 {cwire*cap_scale}
Cw_line_b_n line_b_n 0 {cwire*cap_scale}
Cw_retimer_mid_n retimer_mid_n 0 {cwire*cap_scale}
Cw_retimer_fb_n retimer_fb_n 0 {cwire*cap_scale}
Cw_retimer_sq_n retimer_sq_n 0 {cwire*cap_scale}

* sampler inputs, each from a driver like a half-line output stage
R_mid mid_source mid_in {50*res_scale}
R_fb fb_source fb_in {50*res_scale}
R_sq sq_source sq_in {50*res_scale}
X_drv_mid mid_in mid vdd 0 receiver
X_drv_fb fb_in fb vdd 0 receiver
X_drv_sq sq_in sq vdd 0 receiver
Cw_mid mid 0 {cwire*cap_scale}
Cw_fb fb 0 {cwire*cap_scale}
Cw_sq sq 0 {cwire*cap_scale}
Cw_early_in early_in 0 {cwire*cap_scale}
V_sq sq_source 0 PULSE(0 {vdd} {0.75*period} 20p 20p {period/2-20p} {period})

* controller inputs
C_harm harm 0 {1f*cap_scale}
C_late late 0 {1f*cap_scale}
C_early early 0 {1f*cap_scale}
C_divclk divclk 0 {1f*cap_scale}
Cw_harm harm 0 {cwire*cap_scale}
Cw_late late 0 {cwire*cap_scale}
Cw_early early 0 {cwire*cap_scale}
Cw_divclk divclk 0 {cwire*cap_scale}

.if (timing == 0)

* detector pins and an input stage on WINDOW
* The rank takes EARLY_IN from a source here, so that it sees both levels, and no
* decision is read. CLKBI and FB are loaded by the detector's two input cells alone,
* with the wire on their clocks, at half the run's transistors.
X_ref_pin clkbi ref_clock ref_timing vdd 0 detector_input
X_fb_pin fb fb_clock fb_timing vdd 0 detector_input
Cw_ref_clock ref_clock 0 {cwire*cap_scale}
Cw_ref_timing ref_timing 0 {cwire*cap_scale}
Cw_fb_clock fb_clock 0 {cwire*cap_scale}
Cw_fb_timing fb_timing 0 {cwire*cap_scale}
X_window_in window vdd window_in vdd 0 std_stage
Cw_window_in window_in 0 {cwire*cap_scale}

* MID is high one cycle in three and EARLY_IN two in three, both changing a
* quarter or half a period away from CLKI rising, so the rank sees both levels.
V_mid mid_source 0 PULSE(0 {vdd} 0 20p 20p {period-20p} {3*period})
V_early early_source 0 PULSE(0 {vdd} {period/4} 20p 20p {1.5*period-20p} {3*period})
R_early early_source early_drive {50*res_scale}
X_drv_early early_drive early_in vdd 0 receiver
* FB's period is sweep_step longer than the clock's, so its rising edge slides past CLKBI
* from 10 ps ahead (cycle 2) to 98 ps behind (cycle 29), through exactly 10 ps. Its
* high phase is 22 ps longer than T/2, as it is after two half-lines.
V_fb fb_source 0 PULSE(0 {vdd} {period+fb_lag0} 20p 20p {period/2+2p} {period+sweep_step})

.else

* detector, deciding on REF edges e5 and e6 of every frame
* Its sense nodes start charged, as its reset leaves them.
X_detect clkbi fb window early_in vdd 0 phase_detector
.ic v(x_detect.su)={vdd} v(x_detect.sd)={vdd}

* The timing runs repeat two frames. FB lags the detector's zero by fb_error in
* the first and leads it in the second, so EARLY changes every frame. In the first
* frame FB's rise at e7 comes late_lag late, so LATE reads 1, and MID stays high
* across the CLKI edge at 6.5T, so HARM reads 1. MID otherwise rises a quarter
* period after CLKI, as at lock.
* The errors are taken about fb_zero of FB lead at the source, where the detector
* balances at ss. FB reaches the pins 1.0 ps later than CLKBI, and the pin stages
* balance with FB 1.2 ps ahead there, because the two edges differ in shape. With
* the errors about equal source edges the frame with FB ahead was decided late.
V_fb fb_source 0 PWL(0 0 {0.875*period} 0
+ {1*period+fb_late} 0 {1*period+fb_late+20p} {vdd} {1*period+fb_late+fb_high} {vdd} {1*period+fb_late+fb_high+20p} 0
+ {2*period+fb_late} 0 {2*period+fb_late+20p} {vdd} {2*period+fb_late+fb_high} {vdd} {2*period+fb_late+fb_high+20p} 0
+ {3*period+fb_late} 0 {3*period+fb_late+20p} {vdd} {3*period+fb_late+fb_high} {vdd} {3*period+fb_late+fb_high+20p} 0
+ {4*period+fb_late} 0 {4*period+fb_late+20p} {vdd} {4*period+fb_late+fb_high} {vdd} {4*period+fb_late+fb_high+20p} 0
+ {5*period+fb_late} 0 {5*period+fb_late+20p} {vdd} {5*period+fb_late+fb_high} {vdd} {5*period+fb_late+fb_high+20p} 0
+ {6*period+fb_late} 0 {6*period+fb_late+20p} {vdd} {6*period+fb_late+fb_high} {vdd} {6*period+fb_late+fb_high+20p} 0
+ {7*period+fb_late} 0 {7*period+fb_late+20p} {vdd} {7*period+fb_late+fb_high} {vdd} {7*period+fb_late+fb_high+20p} 0
+ {8*period+fb_late+late_lag} 0 {8*period+fb_late+late_lag+20p} {vdd} {8*period+fb_late+fb_high} {vdd} {8*period+fb_late+fb_high+20p} 0
+ {9*period-fb_early} 0 {9*period-fb_early+20p} {vdd} {9*period-fb_early+fb_high} {vdd} {9*period-fb_early+fb_high+20p} 0
+ {10*period-fb_early} 0 {10*period-fb_early+20p} {vdd} {10*period-fb_early+fb_high} {vdd} {10*period-fb_early+fb_high+20p} 0
+ {11*period-fb_early} 0 {11*period-fb_early+20p} {vdd} {11*period-fb_early+fb_high} {vdd} {11*period-fb_early+fb_high+20p} 0
+ {12*period-fb_early} 0 {12*period-fb_early+20p} {vdd} {12*period-fb_early+fb_high} {vdd} {12*period-fb_early+fb_high+20p} 0
+ {13*period-fb_early} 0 {13*period-fb_early+20p} {vdd} {13*period-fb_early+fb_high} {vdd} {13*period-fb_early+fb_high+20p} 0
+ {14*period-fb_early} 0 {14*period-fb_early+20p} {vdd} {14*period-fb_early+fb_high} {vdd} {14*period-fb_early+fb_high+20p} 0
+ {15*period-fb_early} 0 {15*period-fb_early+20p} {vdd} {15*period-fb_early+fb_high} {vdd} {15*period-fb_early+fb_high+20p} 0
+ {16*period-fb_early} 0 {16*period-fb_early+20p} {vdd} {16*period-fb_early+fb_high} {vdd} {16*period-fb_early+fb_high+20p} 0
+ {16.875*period} 0) r={0.875*period}
V_mid mid_source 0 PWL(0 0 {1.5*period} 0
+ {1.75*period} 0 {1.75*period+20p} {vdd} {1.75*period+mid_high} {vdd} {1.75*period+mid_high+20p} 0
+ {2.75*period} 0 {2.75*period+20p} {vdd} {2.75*period+mid_high} {vdd} {2.75*period+mid_high+20p} 0
+ {3.75*period} 0 {3.75*period+20p} {vdd} {3.75*period+mid_high} {vdd} {3.75*period+mid_high+20p} 0
+ {4.75*period} 0 {4.75*period+20p} {vdd} {4.75*period+mid_high} {vdd} {4.75*period+mid_high+20p} 0
+ {5.75*period} 0 {5.75*period+20p} {vdd} {5.75*period+mid_high} {vdd} {5.75*period+mid_high+20p} 0
+ {6.75*period} 0 {6.75*period+20p} {vdd} {7.75*period+mid_high} {vdd} {7.75*period+mid_high+20p} 0
+ {8.75*period} 0 {8.75*period+20p} {vdd} {8.75*period+mid_high} {vdd} {8.75*period+mid_high+20p} 0
+ {9.75*period} 0 {9.75*period+20p} {vdd} {9.75*period+mid_high} {vdd} {9.75*period+mid_high+20p} 0
+ {10.75*period} 0 {10.75*period+20p} {vdd} {10.75*period+mid_high} {vdd} {10.75*period+mid_high+20p} 0
+ {11.75*period} 0 {11.75*period+20p} {vdd} {11.75*period+mid_high} {vdd} {11.75*period+mid_high+20p} 0
+ {12.75*period} 0 {12.75*period+20p} {vdd} {12.75*period+mid_high} {vdd} {12.75*period+mid_high+20p} 0
+ {13.75*period} 0 {13.75*period+20p} {vdd} {13.75*period+mid_high} {vdd} {13.75*period+mid_high+20p} 0
+ {14.75*period} 0 {14.75*period+20p} {vdd} {14.75*period+mid_high} {vdd} {14.75*period+mid_high+20p} 0
+ {15.75*period} 0 {15.75*period+20p} {vdd} {15.75*period+mid_high} {vdd} {15.75*period+mid_high+20p} 0
+ {16.75*period} 0 {16.75*period+20p} {vdd} {16.75*period+mid_high} {vdd} {16.75*period+mid_high+20p} 0
+ {17.5*period} 0) r={1.5*period}

.endif

* KLU gives the same figures as Sparse here in two thirds of the time.
.options klu
.tran 2p 8.3n uic

.control
set num_threads=1
run
let vh = 0.5*v(vdd)[0]

* Intermediate measures go to /dev/null so that only the figures are printed.

* receiver delay, duty cycle and skew, from the first and fifth cycles after 2 ns
* FB lags CLKBI by about 14 ps in the first of them. Keep that lag when moving
* this window, because late_delay_ps reads 0.16 ps more with FB 19 ps behind.
let t_start = 2n + 0.25*period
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
meas tran div_rise_1 when v(divclk)=$&vh rise=1 td=2n > /dev/null
meas tran div_rise_3 when v(divclk)=$&vh rise=3 td=2n > /dev/null
meas tran div_high max v(divclk) from=2n to=8.2n > /dev/null
meas tran div_low min v(divclk) from=2n to=8.2n > /dev/null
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

* samplers, cycle by cycle from cycle 2 to 29
* Each pass takes one CLKBI rising edge and the CLKI edge that follows it. The
* LATE sampler takes FB against the CLKBI edge and is read 0.8 period later, and
* the HARM sampler takes MID at the CLKI edge and is read 0.8 period after that.
* A measure that fails keeps its old value, so each one is preset to -1 and a
* pass with a missing edge is counted.
let unmeasured = 0
let harm_misses = 0
let harm_ones = 0
let late_steps = 0
let late_ones = 0
let late_early_ones = 0
let late_first = -1
let late_previous = -1
let lag_first = 0
let lag_previous = 0
let late_threshold_ps = 1000
let cycle = 2
repeat 28
  let t_from = (cycle + 0.75)*period
  let t_clkbi = -1
  let t_fb_rise = -1
  let t_clki = -1
  meas tran t_clkbi when v(clkbi)=$&vh rise=1 td=$&t_from > /dev/null
  let t_fb_from = t_clkbi - 0.3*period
  meas tran t_fb_rise when v(fb)=$&vh rise=1 td=$&t_fb_from > /dev/null
  meas tran t_clki when v(clki)=$&vh rise=1 td=$&t_clkbi > /dev/null
  let unmeasured = unmeasured + (t_clkbi lt 0) + (t_fb_rise lt 0) + (t_clki lt 0)
  let t_late_read = t_clkbi + 0.8*period
  let t_harm_read = t_clki + 0.8*period
  meas tran mid_level find v(mid) at=$&t_clki > /dev/null
  meas tran harm_level find v(x_samplers.harm_n) at=$&t_harm_read > /dev/null
  meas tran late_level find v(x_samplers.late_sample_n) at=$&t_late_read > /dev/null
  let mid_bit = mid_level gt vh
  let late_bit = late_level gt vh
  let harm_misses = harm_misses + ((harm_level lt vh) ne mid_bit)
  let harm_ones = harm_ones + mid_bit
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
* with one step between, over a sweep that covers both ends. FB rising further
* ahead only holds D high for longer before the LATE flop's clock, and lags
* beyond T/2 - 30 ps are outside the range that LATE must hold, so the sweep
* stops at both ends.
let swept = lag_first le 0 & lag_previous ge period/2 - 30e-12 & unmeasured eq 0
let harm_ok = swept & harm_misses eq 0 & harm_ones ge 6 & harm_ones le 22
let late_ok = swept & late_first eq 0 & late_previous eq 1 & late_steps eq 1 & late_early_ones eq 0
echo "harm_ok = $&harm_ok"
echo "late_ok = $&late_ok"
echo "late_threshold_ps = $&late_threshold_ps"

* vote rank, frame by frame
* The rank clock must rise once a frame, at the CLKI edge 7.5 periods after e0.
* Each vote must then take its input as it was at that edge, keep it through the
* frame, and change nowhere else. Frame f starts at e0 = (8f + 1) periods, and
* every vote must read both levels over the three frames.
let rank_misses = 0
let rank_late_edges = 0
let expected_changes = 0
let early_rank_ones = 0
let harm_rank_ones = 0
let late_rank_ones = 0
let early_previous = -1
let harm_previous = -1
let late_previous = -1
let frame = 0
repeat 3
  let t_search = (8*frame + 7.75)*period
  let t_rank = -1
  meas tran t_rank when v(x_samplers.rank_clock)=$&vh rise=1 td=$&t_search > /dev/null
  let rank_late_edges = rank_late_edges + (t_rank lt t_search) + (t_rank gt t_search + period)
  meas tran early_in_level find v(early_in) at=$&t_rank > /dev/null
  meas tran harm_in_level find v(x_samplers.harm_n) at=$&t_rank > /dev/null
  meas tran late_in_level find v(x_samplers.late_sample) at=$&t_rank > /dev/null
  let t_settled = t_rank + 0.5*period
  let t_held = t_rank + 7.9*period
  meas tran early_settled find v(early) at=$&t_settled > /dev/null
  meas tran harm_settled find v(harm) at=$&t_settled > /dev/null
  meas tran late_settled find v(late) at=$&t_settled > /dev/null
  meas tran early_held find v(early) at=$&t_held > /dev/null
  meas tran harm_held find v(harm) at=$&t_held > /dev/null
  meas tran late_held find v(late) at=$&t_held > /dev/null
  * HARM and LATE take the inverse of their D pins, EARLY the inverse of its own
  let early_bit = early_in_level gt vh
  let harm_bit = harm_in_level lt vh
  let late_bit = late_in_level lt vh
  let rank_misses = rank_misses + ((early_settled gt vh) ne early_bit) + ((early_held gt vh) ne early_bit)
  let rank_misses = rank_misses + ((harm_settled gt vh) ne harm_bit) + ((harm_held gt vh) ne harm_bit)
  let rank_misses = rank_misses + ((late_settled gt vh) ne late_bit) + ((late_held gt vh) ne late_bit)
  if frame gt 0
    let expected_changes = expected_changes + (early_bit ne early_previous) + (harm_bit ne harm_previous) + (late_bit ne late_previous)
  else
    let t_first_rank = t_rank
  end
  let early_rank_ones = early_rank_ones + early_bit
  let harm_rank_ones = harm_rank_ones + harm_bit
  let late_rank_ones = late_rank_ones + late_bit
  let early_previous = early_bit
  let harm_previous = harm_bit
  let late_previous = late_bit
  let frame = frame + 1
end

* every crossing of the three votes and every rise of the rank clock between
* the first rank edge and the last hold read
let t_count_from = t_first_rank + 0.5*period
let t_count_to = t_held
let points = length(time)
let counted = (time[1,points-1] gt t_count_from) * (time[1,points-1] lt t_count_to)
let early_above = v(early) gt vh
let harm_above = v(harm) gt vh
let late_above = v(late) gt vh
let rank_above = v(x_samplers.rank_clock) gt vh
let early_flips = abs(early_above[1,points-1] - early_above[0,points-2]) * counted
let harm_flips = abs(harm_above[1,points-1] - harm_above[0,points-2]) * counted
let late_flips = abs(late_above[1,points-1] - late_above[0,points-2]) * counted
let rank_rises = (rank_above[1,points-1] gt rank_above[0,points-2]) * counted
let vote_changes = (points - 1)*(mean(early_flips) + mean(harm_flips) + mean(late_flips))
let rank_edges = (points - 1)*mean(rank_rises)
let both_levels = early_rank_ones gt 0 & early_rank_ones lt 3 & harm_rank_ones gt 0 & harm_rank_ones lt 3 & late_rank_ones gt 0 & late_rank_ones lt 3
let rank_ok = rank_misses eq 0 & rank_late_edges eq 0 & abs(vote_changes - expected_changes) lt 0.5 & abs(rank_edges - 2) lt 0.5 & both_levels
echo "rank_ok = $&rank_ok"

* timing runs at 2.5, 4.0 and 5.0 GHz
* Frame f starts at e0 = (8f + 1) periods, the CLKBI edge on which DIVCLK rises.
* Frame 0 follows the start from rest, so votes and decisions are read in frames
* 1 and 2, and the DIVCLK edges and MID edges in frames 0 to 2. FB leads in
* frame 1, so the detector decides EARLY = 1 there and EARLY = 0 in frame 2.
* Every measure is preset to -7 s, and one still there counts as a lost frame.
* per-rate figures are named like vote_setup_distance_5000mhz_ps
set per_rate = mhz_ps
set per_rate_flag = mhz
set frame_measures = ( t_e0 t_e3 t_e4 t_e5 t_e6 t_e7 t_e8 t_divclk t_divclk_next t_window_rise t_window_fall t_enable_rise t_enable_fall t_open_7 t_open_8 t_close_7 t_close_8 t_gate_on t_gate_off t_mid t_rank )
set decision_measures = ( t_ref_fall t_decided t_fb_e5 t_fb_e6 t_early t_harm t_late early_vote )
set setup_distance = 1e9
set hold_distance = 1e9
set setup_at_pin = 1e9
set hold_at_pin = 1e9
set fresh = 1e9
set enable_setup = 1e9
set enable_hold = 1e9
foreach mhz 2500 4000 5000
  let run_period = 1/($mhz*1e6)
  alterparam period=$&run_period
  alterparam timing=1
  reset
  let t_stop = 25.8*run_period
  tran 2p $&t_stop uic
  let run_period = 1/($mhz*1e6)
  let vh = 0.5*v(vdd)[0]
  let frame_misses = 0
  let change_misses = 0
  let setup_least = 1
  let hold_least = 1
  let update_least = 1
  let decision_least = 1
  let settle_most = 0
  let pin_lag = 0
  let pin_lead = 0
  let enable_setup_least = 1
  let enable_hold_least = 1
  let window_rise_most = 0
  let window_fall_most = 0
  let enable_rise_most = 0
  let enable_fall_most = 0
  let divider_most = 0
  let frame = 0
  repeat 3
    foreach name $frame_measures $decision_measures
      let $name = -7
    end
    let t_frame = (8*frame + 0.75)*run_period
    meas tran t_e0 when v(clkbi)=$&vh rise=1 td=$&t_frame > /dev/null
    let t_frame = t_e0 + 2.75*run_period
    meas tran t_e3 when v(clkbi)=$&vh rise=1 td=$&t_frame > /dev/null
    let t_frame = t_e0 + 3.75*run_period
    meas tran t_e4 when v(clkbi)=$&vh rise=1 td=$&t_frame > /dev/null
    let t_frame = t_e0 + 4.75*run_period
    meas tran t_e5 when v(clkbi)=$&vh rise=1 td=$&t_frame > /dev/null
    let t_frame = t_e0 + 5.75*run_period
    meas tran t_e6 when v(clkbi)=$&vh rise=1 td=$&t_frame > /dev/null
    let t_frame = t_e0 + 6.75*run_period
    meas tran t_e7 when v(clkbi)=$&vh rise=1 td=$&t_frame > /dev/null
    let t_frame = t_e0 + 7.75*run_period
    meas tran t_e8 when v(clkbi)=$&vh rise=1 td=$&t_frame > /dev/null

    * DIVCLK at the core's pin, on e0 and e8
    meas tran t_divclk when v(divclk)=$&vh rise=1 td=$&t_e0 > /dev/null
    meas tran t_divclk_next when v(divclk)=$&vh rise=1 td=$&t_e8 > /dev/null
    let frame_misses = frame_misses + (t_divclk gt t_e0 + 0.5*run_period) + (t_divclk_next gt t_e8 + 0.5*run_period)
    let divider_most = max(divider_most, t_divclk - t_e0)

    * decodes
    meas tran t_window_rise when v(window)=$&vh rise=1 td=$&t_e3 > /dev/null
    meas tran t_window_fall when v(window)=$&vh fall=1 td=$&t_e4 > /dev/null
    meas tran t_enable_rise when v(vote_enable)=$&vh rise=1 td=$&t_e7 > /dev/null
    meas tran t_enable_fall when v(vote_enable)=$&vh fall=1 td=$&t_e8 > /dev/null
    let window_rise_most = max(window_rise_most, t_window_rise - t_e3)
    let window_fall_most = max(window_fall_most, t_window_fall - t_e4)
    let enable_rise_most = max(enable_rise_most, t_enable_rise - t_e7)
    let enable_fall_most = max(enable_fall_most, t_enable_fall - t_e8)

    * rank gate: enable_n must move after clock_n rises (CLKI falling at e7 and
    * e8) and be settled before clock_n falls (CLKI rising half a period later)
    let t_frame = t_e7 - 0.25*run_period
    meas tran t_open_7 when v(x_samplers.clock_n)=$&vh rise=1 td=$&t_frame > /dev/null
    let t_frame = t_e8 - 0.25*run_period
    meas tran t_open_8 when v(x_samplers.clock_n)=$&vh rise=1 td=$&t_frame > /dev/null
    meas tran t_close_7 when v(x_samplers.clock_n)=$&vh fall=1 td=$&t_open_7 > /dev/null
    meas tran t_close_8 when v(x_samplers.clock_n)=$&vh fall=1 td=$&t_open_8 > /dev/null
    meas tran t_gate_on when v(x_samplers.enable_n)=$&vh fall=1 td=$&t_e6 > /dev/null
    meas tran t_gate_off when v(x_samplers.enable_n)=$&vh rise=1 td=$&t_gate_on > /dev/null
    let enable_setup_least = min(enable_setup_least, min(t_close_7 - t_gate_on, t_close_8 - t_gate_off))
    let enable_hold_least = min(enable_hold_least, min(t_gate_on - t_open_7, t_gate_off - t_open_8))

    * update slack: UPDATE at the controller's output against MID at 1.75T
    let t_frame = t_e0 + 1.5*run_period
    meas tran t_mid when v(mid)=$&vh rise=1 td=$&t_frame > /dev/null
    let update_least = min(update_least, t_mid - t_divclk - update_arrival)

    * rank edge, from frame 0 on
    meas tran t_rank when v(x_samplers.rank_clock)=$&vh rise=1 td=$&t_e7 > /dev/null
    let frame_misses = frame_misses + (t_rank gt t_e8)
    foreach name $frame_measures
      let frame_misses = frame_misses + ($name lt -1)
    end

    * decision, from frame 1 on
    * The detector must settle EARLY_IN in the expected direction after REF falls at
    * 6.5T, and the rank must pass it to EARLY. The FB error at the pins is read at e5
    * and e6.
    if frame gt 0
      let leads = frame eq 1
      meas tran t_ref_fall when v(clkbi)=$&vh fall=1 td=$&t_e6 > /dev/null
      if leads
        meas tran t_decided when v(early_in)=$&vh rise=1 td=$&t_ref_fall > /dev/null
      else
        meas tran t_decided when v(early_in)=$&vh fall=1 td=$&t_ref_fall > /dev/null
      end
      let decision_least = min(decision_least, t_rank - t_decided)
      let settle_most = max(settle_most, t_decided - t_ref_fall)
      let t_frame = t_e5 - 0.25*run_period
      meas tran t_fb_e5 when v(fb)=$&vh rise=1 td=$&t_frame > /dev/null
      let t_frame = t_e6 - 0.25*run_period
      meas tran t_fb_e6 when v(fb)=$&vh rise=1 td=$&t_frame > /dev/null
      let lag = (t_fb_e5 - t_e5 + t_fb_e6 - t_e6)/2
      if leads
        let pin_lead = -lag
      else
        let pin_lag = lag
      end

      * votes
      meas tran t_early when v(early)=$&vh cross=1 td=$&t_rank > /dev/null
      meas tran t_harm when v(harm)=$&vh cross=1 td=$&t_rank > /dev/null
      meas tran t_late when v(late)=$&vh cross=1 td=$&t_rank > /dev/null
      let t_settled = t_rank + 0.5*run_period
      meas tran early_vote find v(early) at=$&t_settled > /dev/null
      let frame_misses = frame_misses + ((early_vote gt vh) ne leads)
      let first_change = min(t_early, min(t_harm, t_late))
      let last_change = max(t_early, max(t_harm, t_late))
      let change_misses = change_misses + (last_change gt t_rank + 0.5*run_period)
      let setup_least = min(setup_least, t_divclk_next - last_change)
      let hold_least = min(hold_least, first_change - t_divclk)
      foreach name $decision_measures
        let frame_misses = frame_misses + ($name lt -1)
      end
    end
    let frame = frame + 1
  end
  let frame_ok = frame_misses eq 0 & change_misses eq 0
  echo "frame_ok_$mhz$per_rate_flag = $&frame_ok"

  * at the pin, and at the controller's flops with the flow's clock latency
  * A frame that lost its phase counts as a miss of a million ps.
  let missed = 1e6*(1 - frame_ok)
  let setup_pin_ps = 1e12*setup_least - missed
  let hold_pin_ps = 1e12*hold_least - missed
  let setup_ps = 1e12*(setup_least + latency_min) - missed
  let hold_ps = 1e12*(hold_least - latency_max) - missed
  let update_ps = 1e12*update_least - missed
  let decision_ps = 1e12*decision_least - missed
  let settle_ps = 1e12*settle_most
  let pin_lag_ps = 1e12*pin_lag
  let pin_lead_ps = 1e12*pin_lead
  let enable_setup_ps = 1e12*enable_setup_least - missed
  let enable_hold_ps = 1e12*enable_hold_least - missed
  let divider_ps = 1e12*divider_most
  echo "vote_setup_distance_$mhz$per_rate = $&setup_ps"
  echo "vote_hold_distance_$mhz$per_rate = $&hold_ps"
  echo "update_slack_$mhz$per_rate = $&update_ps"
  echo "decision_slack_$mhz$per_rate = $&decision_ps"
  echo "early_settle_$mhz$per_rate = $&settle_ps"
  echo "fb_lag_at_detector_$mhz$per_rate = $&pin_lag_ps"
  echo "fb_lead_at_detector_$mhz$per_rate = $&pin_lead_ps"
  echo "vote_enable_setup_$mhz$per_rate = $&enable_setup_ps"
  echo "vote_enable_hold_$mhz$per_rate = $&enable_hold_ps"
  echo "divider_delay_$mhz$per_rate = $&divider_ps"

  * least over the rates so far
  let least = min($setup_distance, setup_ps)
  set setup_distance = "$&least"
  let least = min($hold_distance, hold_ps)
  set hold_distance = "$&least"
  let least = min($setup_at_pin, setup_pin_ps)
  set setup_at_pin = "$&least"
  let least = min($hold_at_pin, hold_pin_ps)
  set hold_at_pin = "$&least"
  let least = min($fresh, min(update_ps, decision_ps))
  set fresh = "$&least"
  let least = min($enable_setup, enable_setup_ps)
  set enable_setup = "$&least"
  let least = min($enable_hold, enable_hold_ps)
  set enable_hold = "$&least"
end

* decode delays of the 5.0 GHz run, from the CLKBI edge
let window_rise_ps = 1e12*window_rise_most
let window_fall_ps = 1e12*window_fall_most
let vote_enable_rise_ps = 1e12*enable_rise_most
let vote_enable_fall_ps = 1e12*enable_fall_most
echo "window_rise_ps = $&window_rise_ps"
echo "window_fall_ps = $&window_fall_ps"
echo "vote_enable_rise_ps = $&vote_enable_rise_ps"
echo "vote_enable_fall_ps = $&vote_enable_fall_ps"

echo "vote_setup_at_pin_ps = $setup_at_pin"
echo "vote_hold_at_pin_ps = $hold_at_pin"
echo "vote_setup_distance_ps = $setup_distance"
echo "vote_hold_distance_ps = $hold_distance"
echo "vote_enable_setup_ps = $enable_setup"
echo "vote_enable_hold_ps = $enable_hold"
echo "vote_fresh_ps = $fresh"
.endc

.end
