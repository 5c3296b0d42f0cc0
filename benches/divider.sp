* Divider testbench: CLKBI/8 and the state decodes at the ends of the clock range
.param fast=1
.param period=200p
.csparam period=200p period_slow=400p

Vdd vdd 0 {vdd}

.if (fast == 1)

* eight dividers at 5.0 GHz, one from each start state
* Four receivers each drive a detector pin and two dividers, the three loads that
* CLKBI carries in the core. The second divider's clock entry is the same input
* stage as the LATE sampler's. Each detector pin is the detector's own input cell
* with the wire on its two clocks.
V_clkb clkb_source 0 PULSE(0 {vdd} {period} 20p 20p {period/2-20p} {period})
R_clkb0 clkb_source clkb0 {50*res_scale}
X_rx0 clkb0 clkbi0 vdd 0 receiver
X_detect0 clkbi0 detect_clock0 detect_timing0 vdd 0 detector_input
Cw_detect_clock0 detect_clock0 0 {cwire*cap_scale}
Cw_detect_timing0 detect_timing0 0 {cwire*cap_scale}
X_fast0 clkbi0 divclk_0 window_0 vote_enable_0 vdd 0 tspc_div8
X_fast1 clkbi0 divclk_1 window_1 vote_enable_1 vdd 0 tspc_div8
Cw_clkbi0 clkbi0 0 {cwire*cap_scale}
R_clkb1 clkb_source clkb1 {50*res_scale}
X_rx1 clkb1 clkbi1 vdd 0 receiver
X_detect1 clkbi1 detect_clock1 detect_timing1 vdd 0 detector_input
Cw_detect_clock1 detect_clock1 0 {cwire*cap_scale}
Cw_detect_timing1 detect_timing1 0 {cwire*cap_scale}
X_fast2 clkbi1 divclk_2 window_2 vote_enable_2 vdd 0 tspc_div8
X_fast3 clkbi1 divclk_3 window_3 vote_enable_3 vdd 0 tspc_div8
Cw_clkbi1 clkbi1 0 {cwire*cap_scale}
R_clkb2 clkb_source clkb2 {50*res_scale}
X_rx2 clkb2 clkbi2 vdd 0 receiver
X_detect2 clkbi2 detect_clock2 detect_timing2 vdd 0 detector_input
Cw_detect_clock2 detect_clock2 0 {cwire*cap_scale}
Cw_detect_timing2 detect_timing2 0 {cwire*cap_scale}
X_fast4 clkbi2 divclk_4 window_4 vote_enable_4 vdd 0 tspc_div8
X_fast5 clkbi2 divclk_5 window_5 vote_enable_5 vdd 0 tspc_div8
Cw_clkbi2 clkbi2 0 {cwire*cap_scale}
R_clkb3 clkb_source clkb3 {50*res_scale}
X_rx3 clkb3 clkbi3 vdd 0 receiver
X_detect3 clkbi3 detect_clock3 detect_timing3 vdd 0 detector_input
Cw_detect_clock3 detect_clock3 0 {cwire*cap_scale}
Cw_detect_timing3 detect_timing3 0 {cwire*cap_scale}
X_fast6 clkbi3 divclk_6 window_6 vote_enable_6 vdd 0 tspc_div8
X_fast7 clkbi3 divclk_7 window_7 vote_enable_7 vdd 0 tspc_div8
Cw_clkbi3 clkbi3 0 {cwire*cap_scale}

* other loads: the controller's clock input, the rank's enable input and an input
* stage on WINDOW
X_window_in0 window_0 vdd window_in0 vdd 0 std_stage
Cw_window_in0 window_in0 0 {cwire*cap_scale}
X_enable_in0 vote_enable_0 vdd enable_in0 vdd 0 std_stage
C_divclk0 divclk_0 0 {1f*cap_scale}
Cw_divclk0 divclk_0 0 {cwire*cap_scale}
Cw_window0 window_0 0 {cwire*cap_scale}
Cw_vote_enable0 vote_enable_0 0 {cwire*cap_scale}
Cw_enable_in0 enable_in0 0 {cwire*cap_scale}
X_window_in1 window_1 vdd window_in1 vdd 0 std_stage
Cw_window_in1 window_in1 0 {cwire*cap_scale}
X_enable_in1 vote_enable_1 vdd enable_in1 vdd 0 std_stage
C_divclk1 divclk_1 0 {1f*cap_scale}
Cw_divclk1 divclk_1 0 {cwire*cap_scale}
Cw_window1 window_1 0 {cwire*cap_scale}
Cw_vote_enable1 vote_enable_1 0 {cwire*cap_scale}
Cw_enable_in1 enable_in1 0 {cwire*cap_scale}
X_window_in2 window_2 vdd window_in2 vdd 0 std_stage
Cw_window_in2 window_in2 0 {cwire*cap_scale}
X_enable_in2 vote_enable_2 vdd enable_in2 vdd 0 std_stage
C_divclk2 divclk_2 0 {1f*cap_scale}
Cw_divclk2 divclk_2 0 {cwire*cap_scale}
Cw_window2 window_2 0 {cwire*cap_scale}
Cw_vote_enable2 vote_enable_2 0 {cwire*cap_scale}
Cw_enable_in2 enable_in2 0 {cwire*cap_scale}
X_window_in3 window_3 vdd window_in3 vdd 0 std_stage
Cw_window_in3 window_in3 0 {cwire*cap_scale}
X_enable_in3 vote_enable_3 vdd enable_in3 vdd 0 std_stage
C_divclk3 divclk_3 0 {1f*cap_scale}
Cw_divclk3 divclk_3 0 {cwire*cap_scale}
Cw_window3 window_3 0 {cwire*cap_scale}
Cw_vote_enable3 vote_enable_3 0 {cwire*cap_scale}
Cw_enable_in3 enable_in3 0 {cwire*cap_scale}
X_window_in4 window_4 vdd window_in4 vdd 0 std_stage
Cw_window_in4 window_in4 0 {cwire*cap_scale}
X_enable_in4 vote_enable_4 vdd enable_in4 vdd 0 std_stage
C_divclk4 divclk_4 0 {1f*cap_scale}
Cw_divclk4 divclk_4 0 {cwire*cap_scale}
Cw_window4 window_4 0 {cwire*cap_scale}
Cw_vote_enable4 vote_enable_4 0 {cwire*cap_scale}
Cw_enable_in4 enable_in4 0 {cwire*cap_scale}
X_window_in5 window_5 vdd window_in5 vdd 0 std_stage
Cw_window_in5 window_in5 0 {cwire*cap_scale}
X_enable_in5 vote_enable_5 vdd enable_in5 vdd 0 std_stage
C_divclk5 divclk_5 0 {1f*cap_scale}
Cw_divclk5 divclk_5 0 {cwire*cap_scale}
Cw_window5 window_5 0 {cwire*cap_scale}
Cw_vote_enable5 vote_enable_5 0 {cwire*cap_scale}
Cw_enable_in5 enable_in5 0 {cwire*cap_scale}
X_window_in6 window_6 vdd window_in6 vdd 0 std_stage
Cw_window_in6 window_in6 0 {cwire*cap_scale}
X_enable_in6 vote_enable_6 vdd enable_in6 vdd 0 std_stage
C_divclk6 divclk_6 0 {1f*cap_scale}
Cw_divclk6 divclk_6 0 {cwire*cap_scale}
Cw_window6 window_6 0 {cwire*cap_scale}
Cw_vote_enable6 vote_enable_6 0 {cwire*cap_scale}
Cw_enable_in6 enable_in6 0 {cwire*cap_scale}
X_window_in7 window_7 vdd window_in7 vdd 0 std_stage
Cw_window_in7 window_in7 0 {cwire*cap_scale}
X_enable_in7 vote_enable_7 vdd enable_in7 vdd 0 std_stage
C_divclk7 divclk_7 0 {1f*cap_scale}
Cw_divclk7 divclk_7 0 {cwire*cap_scale}
Cw_window7 window_7 0 {cwire*cap_scale}
Cw_vote_enable7 vote_enable_7 0 {cwire*cap_scale}
Cw_enable_in7 enable_in7 0 {cwire*cap_scale}

* start states (q1,q2,q3), each node as a stage with that clock level holds it
* The toggles' static outputs are set too, because one rising from 0 V clocks the next
* stage, and the next-state latch holds the level that q3 takes after the first edge.
* The receivers and each clock entry start at their levels for a low CLKB, so
* that no stage is clocked at time 0.
.ic v(x_rx0.mid)={vdd} v(x_rx1.mid)={vdd} v(x_rx2.mid)={vdd} v(x_rx3.mid)={vdd}
* (0,0,0)
.ic v(x_fast0.x_div1.fb)={vdd} v(x_fast0.x_div1.x)=0 v(x_fast0.x_div1.y)={vdd}
.ic v(x_fast0.x_div2.fb)={vdd} v(x_fast0.x_div2.x)=0 v(x_fast0.x_div2.y)={vdd}
.ic v(x_fast0.x_div3.fb)={vdd} v(x_fast0.x_div3.x)=0 v(x_fast0.x_div3.y)={vdd}
.ic v(x_fast0.divclk_n)={vdd} v(x_fast0.x_retime.x)=0 v(x_fast0.x_retime.y)={vdd}
.ic v(x_fast0.ck_n)={vdd} v(x_fast0.clock)=0
.ic v(x_fast0.divclk_next)={vdd} v(x_fast0.next_n)=0
.ic v(x_fast0.q1)=0 v(x_fast0.q2)=0 v(x_fast0.q3)=0
* (1,0,0)
.ic v(x_fast1.x_div1.fb)=0 v(x_fast1.x_div1.x)={vdd} v(x_fast1.x_div1.y)={vdd}
.ic v(x_fast1.x_div2.fb)={vdd} v(x_fast1.x_div2.x)=0 v(x_fast1.x_div2.y)=0
.ic v(x_fast1.x_div3.fb)={vdd} v(x_fast1.x_div3.x)=0 v(x_fast1.x_div3.y)={vdd}
.ic v(x_fast1.divclk_n)={vdd} v(x_fast1.x_retime.x)={vdd} v(x_fast1.x_retime.y)={vdd}
.ic v(x_fast1.ck_n)={vdd} v(x_fast1.clock)=0
.ic v(x_fast1.divclk_next)=0 v(x_fast1.next_n)={vdd}
.ic v(x_fast1.q1)={vdd} v(x_fast1.q2)=0 v(x_fast1.q3)=0
* (0,1,0)
.ic v(x_fast2.x_div1.fb)={vdd} v(x_fast2.x_div1.x)=0 v(x_fast2.x_div1.y)={vdd}
.ic v(x_fast2.x_div2.fb)=0 v(x_fast2.x_div2.x)={vdd} v(x_fast2.x_div2.y)={vdd}
.ic v(x_fast2.x_div3.fb)={vdd} v(x_fast2.x_div3.x)=0 v(x_fast2.x_div3.y)=0
.ic v(x_fast2.divclk_n)={vdd} v(x_fast2.x_retime.x)={vdd} v(x_fast2.x_retime.y)={vdd}
.ic v(x_fast2.ck_n)={vdd} v(x_fast2.clock)=0
.ic v(x_fast2.divclk_next)=0 v(x_fast2.next_n)={vdd}
.ic v(x_fast2.q1)=0 v(x_fast2.q2)={vdd} v(x_fast2.q3)=0
* (1,1,0)
.ic v(x_fast3.x_div1.fb)=0 v(x_fast3.x_div1.x)={vdd} v(x_fast3.x_div1.y)={vdd}
.ic v(x_fast3.x_div2.fb)=0 v(x_fast3.x_div2.x)=0 v(x_fast3.x_div2.y)={vdd}
.ic v(x_fast3.x_div3.fb)={vdd} v(x_fast3.x_div3.x)=0 v(x_fast3.x_div3.y)=0
.ic v(x_fast3.divclk_n)={vdd} v(x_fast3.x_retime.x)={vdd} v(x_fast3.x_retime.y)={vdd}
.ic v(x_fast3.ck_n)={vdd} v(x_fast3.clock)=0
.ic v(x_fast3.divclk_next)=0 v(x_fast3.next_n)={vdd}
.ic v(x_fast3.q1)={vdd} v(x_fast3.q2)={vdd} v(x_fast3.q3)=0
* (0,0,1)
.ic v(x_fast4.x_div1.fb)={vdd} v(x_fast4.x_div1.x)=0 v(x_fast4.x_div1.y)={vdd}
.ic v(x_fast4.x_div2.fb)={vdd} v(x_fast4.x_div2.x)=0 v(x_fast4.x_div2.y)={vdd}
.ic v(x_fast4.x_div3.fb)=0 v(x_fast4.x_div3.x)={vdd} v(x_fast4.x_div3.y)={vdd}
.ic v(x_fast4.divclk_n)=0 v(x_fast4.x_retime.x)={vdd} v(x_fast4.x_retime.y)={vdd}
.ic v(x_fast4.ck_n)={vdd} v(x_fast4.clock)=0
.ic v(x_fast4.divclk_next)=0 v(x_fast4.next_n)={vdd}
.ic v(x_fast4.q1)=0 v(x_fast4.q2)=0 v(x_fast4.q3)={vdd}
* (1,0,1)
.ic v(x_fast5.x_div1.fb)=0 v(x_fast5.x_div1.x)={vdd} v(x_fast5.x_div1.y)={vdd}
.ic v(x_fast5.x_div2.fb)={vdd} v(x_fast5.x_div2.x)=0 v(x_fast5.x_div2.y)=0
.ic v(x_fast5.x_div3.fb)=0 v(x_fast5.x_div3.x)={vdd} v(x_fast5.x_div3.y)={vdd}
.ic v(x_fast5.divclk_n)=0 v(x_fast5.x_retime.x)=0 v(x_fast5.x_retime.y)={vdd}
.ic v(x_fast5.ck_n)={vdd} v(x_fast5.clock)=0
.ic v(x_fast5.divclk_next)={vdd} v(x_fast5.next_n)=0
.ic v(x_fast5.q1)={vdd} v(x_fast5.q2)=0 v(x_fast5.q3)={vdd}
* (0,1,1)
.ic v(x_fast6.x_div1.fb)={vdd} v(x_fast6.x_div1.x)=0 v(x_fast6.x_div1.y)={vdd}
.ic v(x_fast6.x_div2.fb)=0 v(x_fast6.x_div2.x)={vdd} v(x_fast6.x_div2.y)={vdd}
.ic v(x_fast6.x_div3.fb)=0 v(x_fast6.x_div3.x)=0 v(x_fast6.x_div3.y)={vdd}
.ic v(x_fast6.divclk_n)=0 v(x_fast6.x_retime.x)=0 v(x_fast6.x_retime.y)={vdd}
.ic v(x_fast6.ck_n)={vdd} v(x_fast6.clock)=0
.ic v(x_fast6.divclk_next)={vdd} v(x_fast6.next_n)=0
.ic v(x_fast6.q1)=0 v(x_fast6.q2)={vdd} v(x_fast6.q3)={vdd}
* (1,1,1)
.ic v(x_fast7.x_div1.fb)=0 v(x_fast7.x_div1.x)={vdd} v(x_fast7.x_div1.y)={vdd}
.ic v(x_fast7.x_div2.fb)=0 v(x_fast7.x_div2.x)=0 v(x_fast7.x_div2.y)={vdd}
.ic v(x_fast7.x_div3.fb)=0 v(x_fast7.x_div3.x)=0 v(x_fast7.x_div3.y)={vdd}
.ic v(x_fast7.divclk_n)=0 v(x_fast7.x_retime.x)=0 v(x_fast7.x_retime.y)={vdd}
.ic v(x_fast7.ck_n)={vdd} v(x_fast7.clock)=0
.ic v(x_fast7.divclk_next)={vdd} v(x_fast7.next_n)=0
.ic v(x_fast7.q1)={vdd} v(x_fast7.q2)={vdd} v(x_fast7.q3)={vdd}

.else

* one divider at 2.5 GHz, from 0 V on every node as at power-up
* CLKBI drives the divider, the detector pin and the LATE sampler's input stage,
* as in the core.
V_clkb clkb_source 0 PULSE(0 {vdd} {period} 20p 20p {period/2-20p} {period})
R_clkb clkb_source clkb {50*res_scale}
X_rx clkb clkbi vdd 0 receiver
X_slow clkbi divclk_slow window_slow vote_enable_slow vdd 0 tspc_div8
X_detect clkbi detect_clock detect_timing vdd 0 detector_input
Cw_detect_clock detect_clock 0 {cwire*cap_scale}
Cw_detect_timing detect_timing 0 {cwire*cap_scale}
X_window_in window_slow vdd window_in vdd 0 std_stage
X_late_entry clkbi vdd late_entry vdd 0 std_stage
X_enable_in vote_enable_slow vdd enable_in vdd 0 std_stage
C_divclk divclk_slow 0 {1f*cap_scale}
Cw_clkbi clkbi 0 {cwire*cap_scale}
Cw_late_entry late_entry 0 {cwire*cap_scale}
Cw_divclk divclk_slow 0 {cwire*cap_scale}
Cw_window window_slow 0 {cwire*cap_scale}
Cw_vote_enable vote_enable_slow 0 {cwire*cap_scale}
Cw_enable_in enable_in 0 {cwire*cap_scale}
Cw_window_in window_in 0 {cwire*cap_scale}

.endif

* The dividers' dynamic nodes have no DC operating point, so both runs start with uic.
.options klu
.tran 2p 5.2n uic

.control
set num_threads=1
run
let vh = 0.5*v(vdd)[0]
let d_low = 0.1*v(vdd)[0]
let d_high = 0.9*v(vdd)[0]

* 5.0 GHz, from each start state
* From the first DIVCLK rise after 0.3 ns, two periods of 8T at full swing, with
* WINDOW high once a frame from about 3T and VOTE_EN from about 7T, each for
* one period.
let fast_misses = 0
let fast_period_worst = 0
let fast_changes = 0
let fast_least = 2
let fast_hold = 1
let fast_setup = 1
foreach state 0 1 2 3 4 5 6 7
  * DIVCLK's rises are counted first, so that a divider that stops counts as a
  * miss in place of a measure that finds nothing.
  let points = length(time)
  let divclk_above = v(divclk_$state) gt vh
  let started = time[1,points-1] gt 0.3e-9
  let divclk_rises = (points - 1)*mean((divclk_above[1,points-1] gt divclk_above[0,points-2]) * started)
  if divclk_rises lt 2.5
    let fast_misses = fast_misses + 1
    let fast_least = 0
  else
    meas tran rise_1 when v(divclk_$state)=$&vh rise=1 td=0.3n > /dev/null
    meas tran rise_2 when v(divclk_$state)=$&vh rise=2 td=0.3n > /dev/null
    meas tran rise_3 when v(divclk_$state)=$&vh rise=3 td=0.3n > /dev/null
    meas tran high_level max v(divclk_$state) from=0.3n to=5.2n > /dev/null
    meas tran low_level min v(divclk_$state) from=0.3n to=5.2n > /dev/null
    let period_error = max(abs(rise_2 - rise_1 - 8*period), abs(rise_3 - rise_2 - 8*period))
    let fast_period_worst = max(fast_period_worst, period_error)
    let fast_misses = fast_misses + (period_error gt 1e-12) + (high_level lt 0.9*v(vdd)[0]) + (low_level gt 0.1*v(vdd)[0])

    * one WINDOW and one VOTE_EN pulse a frame over the two measured frames
    * The pulses are counted first, so that a divider that never decodes a state
    * counts as a miss in place of a measure that finds nothing.
    let counted = (time[1,points-1] gt rise_1) * (time[1,points-1] lt rise_3)
    let window_above = v(window_$state) gt vh
    let enable_above = v(vote_enable_$state) gt vh
    let window_rises = (points - 1)*mean((window_above[1,points-1] gt window_above[0,points-2]) * counted)
    let enable_rises = (points - 1)*mean((enable_above[1,points-1] gt enable_above[0,points-2]) * counted)
    let decoded = abs(window_rises - 2) lt 0.5 & abs(enable_rises - 2) lt 0.5
    let fast_misses = fast_misses + (1 - decoded)

    * each decode from about 3T and 7T after DIVCLK rises, for one period
    if decoded
      meas tran window_rise when v(window_$state)=$&vh rise=1 td=$&rise_1 > /dev/null
      meas tran window_fall when v(window_$state)=$&vh fall=1 td=$&window_rise > /dev/null
      meas tran enable_rise when v(vote_enable_$state)=$&vh rise=1 td=$&rise_1 > /dev/null
      meas tran enable_fall when v(vote_enable_$state)=$&vh fall=1 td=$&enable_rise > /dev/null
      let window_at = (window_rise - rise_1)/period
      let window_width = (window_fall - window_rise)/period
      let enable_at = (enable_rise - rise_1)/period
      let enable_width = (enable_fall - enable_rise)/period
      let fast_misses = fast_misses + (abs(window_at - 3) gt 0.5) + (abs(window_width - 1) gt 0.2)
      let fast_misses = fast_misses + (abs(enable_at - 7) gt 0.5) + (abs(enable_width - 1) gt 0.2)
    end

    * DIVCLK flop's D, counted in each frame
    * The [0] ends the variable's name ahead of the dot.
    * Hold runs from the flop's CK rise to D leaving a rail by 10 % of VDD, which also
    * catches a pulse too short to cross VDD/2. Setup runs from D settled within 10 %
    * of VDD to the next CK rise.
    let next_v = v(x_fast$state[0].divclk_next)
    let next_above = next_v gt vh
    let next_flips = abs(next_above[1,points-1] - next_above[0,points-2])
    let in_first = (time[1,points-1] gt rise_1) * (time[1,points-1] lt rise_2)
    let in_second = (time[1,points-1] gt rise_2) * (time[1,points-1] lt rise_3)
    let fast_changes = max(fast_changes, (points - 1)*max(mean(next_flips*in_first), mean(next_flips*in_second)))
    let fast_least = min(fast_least, (points - 1)*min(mean(next_flips*in_first), mean(next_flips*in_second)))
    let off_low = next_v gt d_low
    let off_high = next_v lt d_high
    let leave_ups = (points - 1)*mean((off_low[1,points-1] gt off_low[0,points-2]) * counted)
    let leave_downs = (points - 1)*mean((off_high[1,points-1] gt off_high[0,points-2]) * counted)
    let cross_ups = (points - 1)*mean((next_above[1,points-1] gt next_above[0,points-2]) * counted)
    let cross_downs = (points - 1)*mean((next_above[1,points-1] lt next_above[0,points-2]) * counted)
    let edge = 1
    while edge lt leave_ups + 0.5
      meas tran t_leave when v(x_fast$state[0].divclk_next)=$&d_low rise=$&edge td=$&rise_1 > /dev/null
      let t_back = t_leave - period
      meas tran t_clock when v(x_fast$state[0].clock)=$&vh rise=1 td=$&t_back > /dev/null
      let fast_hold = min(fast_hold, t_leave - t_clock)
      let edge = edge + 1
    end
    let edge = 1
    while edge lt leave_downs + 0.5
      meas tran t_leave when v(x_fast$state[0].divclk_next)=$&d_high fall=$&edge td=$&rise_1 > /dev/null
      let t_back = t_leave - period
      meas tran t_clock when v(x_fast$state[0].clock)=$&vh rise=1 td=$&t_back > /dev/null
      let fast_hold = min(fast_hold, t_leave - t_clock)
      let edge = edge + 1
    end
    let edge = 1
    while edge lt cross_ups + 0.5
      meas tran t_cross when v(x_fast$state[0].divclk_next)=$&vh rise=$&edge td=$&rise_1 > /dev/null
      meas tran t_settled when v(x_fast$state[0].divclk_next)=$&d_high rise=1 td=$&t_cross > /dev/null
      meas tran t_clock when v(x_fast$state[0].clock)=$&vh rise=1 td=$&t_cross > /dev/null
      let fast_setup = min(fast_setup, t_clock - t_settled)
      let edge = edge + 1
    end
    let edge = 1
    while edge lt cross_downs + 0.5
      meas tran t_cross when v(x_fast$state[0].divclk_next)=$&vh fall=$&edge td=$&rise_1 > /dev/null
      meas tran t_settled when v(x_fast$state[0].divclk_next)=$&d_low fall=1 td=$&t_cross > /dev/null
      meas tran t_clock when v(x_fast$state[0].clock)=$&vh rise=1 td=$&t_cross > /dev/null
      let fast_setup = min(fast_setup, t_clock - t_settled)
      let edge = edge + 1
    end
  end
end
let div_fast_worst_ps = 1e12*fast_period_worst
echo "div_fast_period_error_ps = $&div_fast_worst_ps"
let div_fast_ok = fast_misses eq 0
echo "div_fast_ok = $&div_fast_ok"
* the count furthest from 2
let div_fast_next_changes = fast_changes
if 2 - fast_least gt fast_changes - 2
  let div_fast_next_changes = fast_least
end
let div_fast_next_hold_ps = 1e12*fast_hold
let div_fast_next_setup_ps = 1e12*fast_setup
echo "div_fast_next_changes = $&div_fast_next_changes"
echo "div_fast_next_hold_ps = $&div_fast_next_hold_ps"
echo "div_fast_next_setup_ps = $&div_fast_next_setup_ps"
set fast_changes = "$&div_fast_next_changes"

* 2.5 GHz from power-up, measured from 4.2 ns
* The next-state latch powers up at either level and is right once the count has
* passed WINDOW or VOTE_EN, so DIVCLK can hold one level for up to a frame first.
* The measured periods start one frame (3.2 ns) after the first nanosecond.
alterparam fast=0
alterparam period=400p
reset
tran 2p 10.7n uic
let vh = 0.5*v(vdd)[0]
let d_low = 0.1*v(vdd)[0]
let d_high = 0.9*v(vdd)[0]
let points = length(time)
let divclk_above = v(divclk_slow) gt vh
let started = time[1,points-1] gt 4.2e-9
let divclk_rises = (points - 1)*mean((divclk_above[1,points-1] gt divclk_above[0,points-2]) * started)
let div_slow_period_ps = 0
let div_slow_ok = 0
let div_slow_next_changes = 0
let slow_hold = 1
let slow_setup = 1
if divclk_rises gt 1.5
  meas tran slow_rise_1 when v(divclk_slow)=$&vh rise=1 td=4.2n > /dev/null
  meas tran slow_rise_2 when v(divclk_slow)=$&vh rise=2 td=4.2n > /dev/null
  meas tran slow_high max v(divclk_slow) from=4.2n to=10.7n > /dev/null
  meas tran slow_low min v(divclk_slow) from=4.2n to=10.7n > /dev/null
  let div_slow_period_ps = 1e12*(slow_rise_2 - slow_rise_1)
  let div_slow_ok = abs(div_slow_period_ps - 8e12*period_slow) lt 1 & slow_high gt 0.9*v(vdd)[0] & slow_low lt 0.1*v(vdd)[0]

  * DIVCLK flop's D over that frame, as at 5.0 GHz
  let counted = (time[1,points-1] gt slow_rise_1) * (time[1,points-1] lt slow_rise_2)
  let next_v = v(x_slow.divclk_next)
  let next_above = next_v gt vh
  let off_low = next_v gt d_low
  let off_high = next_v lt d_high
  let div_slow_next_changes = (points - 1)*mean(abs(next_above[1,points-1] - next_above[0,points-2]) * counted)
  let leave_ups = (points - 1)*mean((off_low[1,points-1] gt off_low[0,points-2]) * counted)
  let leave_downs = (points - 1)*mean((off_high[1,points-1] gt off_high[0,points-2]) * counted)
  let cross_ups = (points - 1)*mean((next_above[1,points-1] gt next_above[0,points-2]) * counted)
  let cross_downs = (points - 1)*mean((next_above[1,points-1] lt next_above[0,points-2]) * counted)
  let edge = 1
  while edge lt leave_ups + 0.5
    meas tran t_leave when v(x_slow.divclk_next)=$&d_low rise=$&edge td=$&slow_rise_1 > /dev/null
    let t_back = t_leave - period_slow
    meas tran t_clock when v(x_slow.clock)=$&vh rise=1 td=$&t_back > /dev/null
    let slow_hold = min(slow_hold, t_leave - t_clock)
    let edge = edge + 1
  end
  let edge = 1
  while edge lt leave_downs + 0.5
    meas tran t_leave when v(x_slow.divclk_next)=$&d_high fall=$&edge td=$&slow_rise_1 > /dev/null
    let t_back = t_leave - period_slow
    meas tran t_clock when v(x_slow.clock)=$&vh rise=1 td=$&t_back > /dev/null
    let slow_hold = min(slow_hold, t_leave - t_clock)
    let edge = edge + 1
  end
  let edge = 1
  while edge lt cross_ups + 0.5
    meas tran t_cross when v(x_slow.divclk_next)=$&vh rise=$&edge td=$&slow_rise_1 > /dev/null
    meas tran t_settled when v(x_slow.divclk_next)=$&d_high rise=1 td=$&t_cross > /dev/null
    meas tran t_clock when v(x_slow.clock)=$&vh rise=1 td=$&t_cross > /dev/null
    let slow_setup = min(slow_setup, t_clock - t_settled)
    let edge = edge + 1
  end
  let edge = 1
  while edge lt cross_downs + 0.5
    meas tran t_cross when v(x_slow.divclk_next)=$&vh fall=$&edge td=$&slow_rise_1 > /dev/null
    meas tran t_settled when v(x_slow.divclk_next)=$&d_low fall=1 td=$&t_cross > /dev/null
    meas tran t_clock when v(x_slow.clock)=$&vh rise=1 td=$&t_cross > /dev/null
    let slow_setup = min(slow_setup, t_clock - t_settled)
    let edge = edge + 1
  end
end
echo "div_slow_period_ps = $&div_slow_period_ps"
echo "div_slow_ok = $&div_slow_ok"
let div_slow_next_hold_ps = 1e12*slow_hold
let div_slow_next_setup_ps = 1e12*slow_setup
echo "div_slow_next_changes = $&div_slow_next_changes"
echo "div_slow_next_hold_ps = $&div_slow_next_hold_ps"
echo "div_slow_next_setup_ps = $&div_slow_next_setup_ps"
let div_next_changes = $fast_changes
if abs(div_slow_next_changes - 2) gt abs(div_next_changes - 2)
  let div_next_changes = div_slow_next_changes
end
echo "div_next_changes = $&div_next_changes"
.endc

.end
