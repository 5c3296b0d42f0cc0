* Half-line delay, code range and code settling bench

* codes before and after each load, GATE and the load times
.param coarse_a=0 fine_a=0 coarse_b=0 fine_b=0
.param t_gate=400p t_change1={t_gate+700p} t_change2={t_gate+1850p}
.param period=250p
.param band_case=0

* code bits, D0..D5 fine and D6..D9 coarse
.param fa0={fine_a-2*floor(fine_a/2)} fa1={floor(fine_a/2)-2*floor(fine_a/4)} fa2={floor(fine_a/4)-2*floor(fine_a/8)}
.param fa3={floor(fine_a/8)-2*floor(fine_a/16)} fa4={floor(fine_a/16)-2*floor(fine_a/32)} fa5={floor(fine_a/32)-2*floor(fine_a/64)}
.param fb0={fine_b-2*floor(fine_b/2)} fb1={floor(fine_b/2)-2*floor(fine_b/4)} fb2={floor(fine_b/4)-2*floor(fine_b/8)}
.param fb3={floor(fine_b/8)-2*floor(fine_b/16)} fb4={floor(fine_b/16)-2*floor(fine_b/32)} fb5={floor(fine_b/32)-2*floor(fine_b/64)}
.param ca0={coarse_a-2*floor(coarse_a/2)} ca1={floor(coarse_a/2)-2*floor(coarse_a/4)}
.param ca2={floor(coarse_a/4)-2*floor(coarse_a/8)} ca3={floor(coarse_a/8)-2*floor(coarse_a/16)}
.param cb0={coarse_b-2*floor(coarse_b/2)} cb1={floor(coarse_b/2)-2*floor(coarse_b/4)}
.param cb2={floor(coarse_b/4)-2*floor(coarse_b/8)} cb3={floor(coarse_b/8)-2*floor(coarse_b/16)}

Vdd vdd 0 {vdd}

* clock through the receiver, 50 ohm and 20 ps edges
V_clk clk_source 0 PULSE(0 {vdd} {t_gate+100p} 20p 20p {period/2-20p} {period})
R_clk clk_source clk_pad {50*res_scale}
X_receiver clk_pad clk vdd 0 receiver

* GATE holds the line empty until the start-up transient is over
V_gate gate 0 PWL(0 0 {t_gate} 0 {t_gate+20p} {vdd})

* controller side of the retimer
V_d0 d0 0 PWL(0 {vdd*fa0} {t_change1} {vdd*fa0} {t_change1+15p} {vdd*fb0} {t_change2} {vdd*fb0} {t_change2+15p} {vdd*fa0})
V_d1 d1 0 PWL(0 {vdd*fa1} {t_change1} {vdd*fa1} {t_change1+15p} {vdd*fb1} {t_change2} {vdd*fb1} {t_change2+15p} {vdd*fa1})
V_d2 d2 0 PWL(0 {vdd*fa2} {t_change1} {vdd*fa2} {t_change1+15p} {vdd*fb2} {t_change2} {vdd*fb2} {t_change2+15p} {vdd*fa2})
V_d3 d3 0 PWL(0 {vdd*fa3} {t_change1} {vdd*fa3} {t_change1+15p} {vdd*fb3} {t_change2} {vdd*fb3} {t_change2+15p} {vdd*fa3})
V_d4 d4 0 PWL(0 {vdd*fa4} {t_change1} {vdd*fa4} {t_change1+15p} {vdd*fb4} {t_change2} {vdd*fb4} {t_change2+15p} {vdd*fa4})
V_d5 d5 0 PWL(0 {vdd*fa5} {t_change1} {vdd*fa5} {t_change1+15p} {vdd*fb5} {t_change2} {vdd*fb5} {t_change2+15p} {vdd*fa5})
V_d6 d6 0 PWL(0 {vdd*ca0} {t_change1} {vdd*ca0} {t_change1+15p} {vdd*cb0} {t_change2} {vdd*cb0} {t_change2+15p} {vdd*ca0})
V_d7 d7 0 PWL(0 {vdd*ca1} {t_change1} {vdd*ca1} {t_change1+15p} {vdd*cb1} {t_change2} {vdd*cb1} {t_change2+15p} {vdd*ca1})
V_d8 d8 0 PWL(0 {vdd*ca2} {t_change1} {vdd*ca2} {t_change1+15p} {vdd*cb2} {t_change2} {vdd*cb2} {t_change2+15p} {vdd*ca2})
V_d9 d9 0 PWL(0 {vdd*ca3} {t_change1} {vdd*ca3} {t_change1+15p} {vdd*cb3} {t_change2} {vdd*cb3} {t_change2+15p} {vdd*ca3})
V_update update 0 PWL(0 0 {t_change1+50p} 0 {t_change1+65p} {vdd} {t_change2+50p} {vdd} {t_change2+65p} 0)

* The retimer drives the code pins, transparent while GATE is low, so static
* codes reach the line before it starts and loads use the real latch outputs.
* FB is held low, so the retimer moves the pins as soon as MID falls, where in
* the core it waits a quarter period for FB to fall. That is the harder case for
* the line's own code latches, which close as MID falls.
X_retimer d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 update gate out fb
+ f0 f1 f2 f3 f4 f5 c0 c1 c2 c3 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 vdd 0 code_retimer

* device under test
X_line clk out gate c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 vdd 0 half_line

.if (band_case == 0)
* code latches of line S, which shares the pins in the core, closed as they are
* while the pins move
X_s0 c0 0 vdd s_held0 s_held_n0 vdd 0 line_latch_dual
X_s1 c1 0 vdd s_held1 s_held_n1 vdd 0 line_latch_single
X_s2 c2 0 vdd s_held2 s_held_n2 vdd 0 line_latch_dual
X_s3 c3 0 vdd s_held3 s_held_n3 vdd 0 line_latch_single
X_s4 f0 0 vdd s_held4 s_held_n4 vdd 0 line_latch_fine
X_s5 f1 0 vdd s_held5 s_held_n5 vdd 0 line_latch_fine
X_s6 f2 0 vdd s_held6 s_held_n6 vdd 0 line_latch_fine
X_s7 f3 0 vdd s_held7 s_held_n7 vdd 0 line_latch_fine
X_s8 f4 0 vdd s_held8 s_held_n8 vdd 0 line_latch_fine
X_s9 f5 0 vdd s_held9 s_held_n9 vdd 0 line_latch_fine
.endif

* load of every half-line output, the retimer clock input being inside X_retimer
.if (band_case == 0)
X_next out vdd next_out vdd 0 std_stage
.endif
X_sampler 0 vdd clk out sampler_qn DFFHQNx1_ASAP7_75t_R

* wire
Cw_clk clk 0 {cwire*cap_scale}
Cw_out out 0 {cwire*cap_scale}
Cw_gate gate 0 {cwire*cap_scale}
.if (band_case == 0)
Cw_next_out next_out 0 {cwire*cap_scale}
Cw_s_held0 s_held0 0 {cwire*cap_scale}
Cw_s_held_n0 s_held_n0 0 {cwire*cap_scale}
Cw_s_held1 s_held1 0 {cwire*cap_scale}
Cw_s_held_n1 s_held_n1 0 {cwire*cap_scale}
Cw_s_held2 s_held2 0 {cwire*cap_scale}
Cw_s_held_n2 s_held_n2 0 {cwire*cap_scale}
Cw_s_held3 s_held3 0 {cwire*cap_scale}
Cw_s_held_n3 s_held_n3 0 {cwire*cap_scale}
Cw_s_held4 s_held4 0 {cwire*cap_scale}
Cw_s_held_n4 s_held_n4 0 {cwire*cap_scale}
Cw_s_held5 s_held5 0 {cwire*cap_scale}
Cw_s_held_n5 s_held_n5 0 {cwire*cap_scale}
Cw_s_held6 s_held6 0 {cwire*cap_scale}
Cw_s_held_n6 s_held_n6 0 {cwire*cap_scale}
Cw_s_held7 s_held7 0 {cwire*cap_scale}
Cw_s_held_n7 s_held_n7 0 {cwire*cap_scale}
Cw_s_held8 s_held8 0 {cwire*cap_scale}
Cw_s_held_n8 s_held_n8 0 {cwire*cap_scale}
Cw_s_held9 s_held9 0 {cwire*cap_scale}
Cw_s_held_n9 s_held_n9 0 {cwire*cap_scale}
.endif
Cw_sampler_qn sampler_qn 0 {cwire*cap_scale}
Cw_c0 c0 0 {cwire*cap_scale}
Cw_c1 c1 0 {cwire*cap_scale}
Cw_c2 c2 0 {cwire*cap_scale}
Cw_c3 c3 0 {cwire*cap_scale}
Cw_f0 f0 0 {cwire*cap_scale}
Cw_f1 f1 0 {cwire*cap_scale}
Cw_f2 f2 0 {cwire*cap_scale}
Cw_f3 f3 0 {cwire*cap_scale}
Cw_f4 f4 0 {cwire*cap_scale}
Cw_f5 f5 0 {cwire*cap_scale}
Cw_qb0 qb0 0 {cwire*cap_scale}
Cw_qb1 qb1 0 {cwire*cap_scale}
Cw_qb2 qb2 0 {cwire*cap_scale}
Cw_qb3 qb3 0 {cwire*cap_scale}
Cw_qb4 qb4 0 {cwire*cap_scale}
Cw_qb5 qb5 0 {cwire*cap_scale}
Cw_qb6 qb6 0 {cwire*cap_scale}
Cw_qb7 qb7 0 {cwire*cap_scale}
Cw_qb8 qb8 0 {cwire*cap_scale}
Cw_qb9 qb9 0 {cwire*cap_scale}

* tracking band case: lines B and S, so that FB clocks the retimer as in the core
* The other runs tie FB low and keep line S as its closed code latches.
.if (band_case == 1)
X_line_b out fb gate qb6 qb7 qb8 qb9 qb0 qb1 qb2 qb3 qb4 qb5 vdd 0 half_line
X_line_s clk sq gate c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 vdd 0 half_line
X_fb_next fb vdd fb_next vdd 0 std_stage
X_fb_sampler 0 vdd clk fb fb_sampler_qn DFFHQNx1_ASAP7_75t_R
X_sq_next sq vdd sq_next vdd 0 std_stage
X_sq_dummy sq vdd sq_dummy vdd 0 std_stage
X_sq_sampler 0 vdd clk sq sq_sampler_qn DFFHQNx1_ASAP7_75t_R
Cw_fb fb 0 {cwire*cap_scale}
Cw_sq sq 0 {cwire*cap_scale}
Cw_fb_next fb_next 0 {cwire*cap_scale}
Cw_fb_sampler_qn fb_sampler_qn 0 {cwire*cap_scale}
Cw_sq_next sq_next 0 {cwire*cap_scale}
Cw_sq_dummy sq_dummy 0 {cwire*cap_scale}
Cw_sq_sampler_qn sq_sampler_qn 0 {cwire*cap_scale}
.else
V_fb fb 0 0
.endif

.control
* Every transient starts from zero with uic. The operating point of the gated
* line does not converge (gmin and source stepping both fail on these models),
* and GATE keeps the line empty until the start-up transient has died out.

* Run timing
* From zero the line settles in about three quarters of its own delay, as back0
* settles only once the start-up has rippled along the selected path (210 ps
* for 15/63 at ss with doubled wire). So each run raises GATE 30 ps after three
* quarters of a bound on its code's delay, and stops 385 ps (rising edge only)
* or 510 ps after GATE plus that bound, about 10 ps after the second clock edge
* plus the bound. The bound is the delay of a slower code measured earlier in
* the deck, and a code slower than its bound fails its measures. GATE, the
* clock, the code loads and the measure windows all move with t_gate.

* Every delay run takes a 0.75 ps maximum step. At the loop's 2 ps the
* half-line reads up to 2.7 ps long, and runs 3 and 1 against runs 4 and 6 at
* 0.5 ps check the step.
set table_step = 0.75p
set table_print = 0.375p

* delay at one code: second clock edge after GATE, rising and falling
* Each run measures under its own names, so a failed measure cannot hand an
* earlier run's value to a later figure.

* top code first, bounded by the slowest case (275 ps at ss, doubled wire)
alterparam coarse_a = 15
alterparam coarse_b = 15
alterparam fine_a = 63
alterparam fine_b = 63
let gate_at = 0.75*300p + 30p
let stop_at = gate_at + 510p + 300p
let measure_from = gate_at + 50p
set measure_from = $&measure_from
alterparam t_gate = $&gate_at
reset
tran $table_print $&stop_at 0 $table_step uic
let vsupply = v(vdd)[length(time)-1]
meas tran in_rise_r1 when v(clk)=$&vsupply/2 rise=2 td=$measure_from
meas tran out_rise_r1 when v(out)=$&vsupply/2 rise=2 td=$measure_from
meas tran in_fall_r1 when v(clk)=$&vsupply/2 fall=2 td=$measure_from
meas tran out_fall_r1 when v(out)=$&vsupply/2 fall=2 td=$measure_from
let rise = out_rise_r1 - in_rise_r1
let fall = out_fall_r1 - in_fall_r1
set rise_r1 = $&rise
set fall_r1 = $&fall
let bound = rise
if fall > rise
  let bound = fall
end
set bound = $&bound

* run 6: top code again at 0.5 ps, rising edge only, where the step error is
* largest (about twice that at the mid code)
let stop_at = gate_at + 385p + 300p
reset
tran 0.25p $&stop_at 0 0.5p uic
let vsupply = v(vdd)[length(time)-1]
meas tran in_rise_r6 when v(clk)=$&vsupply/2 rise=2 td=$measure_from
meas tran out_rise_r6 when v(out)=$&vsupply/2 rise=2 td=$measure_from
let rise = out_rise_r6 - in_rise_r6
set rise_r6 = $&rise

* coarse sweep at fine 0, top down so that each code is bounded by the one above
set step_max = 0
set skew_coarse = 0
set band_rise_list = ( )
alterparam fine_a = 0
alterparam fine_b = 0
foreach code 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  alterparam coarse_a = $code
  alterparam coarse_b = $code
  let gate_at = 0.75*$bound + 30p
  let stop_at = gate_at + 510p + $bound
  let measure_from = gate_at + 50p
  set measure_from = $&measure_from
  alterparam t_gate = $&gate_at
  reset
  tran $table_print $&stop_at 0 $table_step uic
  let vsupply = v(vdd)[length(time)-1]
  meas tran in_rise_c$code when v(clk)=$&vsupply/2 rise=2 td=$measure_from
  meas tran out_rise_c$code when v(out)=$&vsupply/2 rise=2 td=$measure_from
  meas tran in_fall_c$code when v(clk)=$&vsupply/2 fall=2 td=$measure_from
  meas tran out_fall_c$code when v(out)=$&vsupply/2 fall=2 td=$measure_from
  let rise = out_rise_c$code - in_rise_c$code
  let fall = out_fall_c$code - in_fall_c$code
  if $code < 15
    let step = $rise_last - rise
    if step > $step_max
      set step_max = $&step
    end
  end
  if $code = 0
    set rise_min = $&rise
    set fall_min = $&fall
  end
  if $code = 8
    set rise_mid0 = $&rise
  end
  set rise_last = $&rise
  set band_rise_list = ( $band_rise_list $&rise )
  let skew = abs(fall - rise)
  if skew > $skew_coarse
    set skew_coarse = $&skew
  end
  let bound = rise
  if fall > rise
    let bound = fall
  end
  set bound = $&bound
  if $code = 10
    set bound_mid = $&bound
  end
end

* runs 2 to 5: mid code at full fine, and at half fine at the table step,
* 0.5 ps and the loop's 2 ps, all bounded by code 10 at fine 0
* Only run 3 feeds a falling delay into a figure, so runs 2, 4 and 5 stop
* after the rising edge.
alterparam coarse_a = 8
alterparam coarse_b = 8
foreach run 2 3 4 5
  if $run = 2
    alterparam fine_a = 63
    alterparam fine_b = 63
  else
    alterparam fine_a = 32
    alterparam fine_b = 32
  end
  let gate_at = 0.75*$bound_mid + 30p
  let stop_at = gate_at + 385p + $bound_mid
  if $run = 3
    let stop_at = gate_at + 510p + $bound_mid
  end
  let measure_from = gate_at + 50p
  set measure_from = $&measure_from
  alterparam t_gate = $&gate_at
  reset
  if $run = 4
    tran 0.25p $&stop_at 0 0.5p uic
  end
  if $run = 5
    tran 1p $&stop_at 0 2p uic
  end
  if $run < 4
    tran $table_print $&stop_at 0 $table_step uic
  end
  let vsupply = v(vdd)[length(time)-1]
  meas tran in_rise_r$run when v(clk)=$&vsupply/2 rise=2 td=$measure_from
  meas tran out_rise_r$run when v(out)=$&vsupply/2 rise=2 td=$measure_from
  let rise = out_rise_r$run - in_rise_r$run
  set rise_r$run = $&rise
  if $run = 3
    meas tran in_fall_r3 when v(clk)=$&vsupply/2 fall=2 td=$measure_from
    meas tran out_fall_r3 when v(out)=$&vsupply/2 fall=2 td=$measure_from
    let fall = out_fall_r3 - in_fall_r3
    set fall_r3 = $&fall
  end
end

* two loads through the retimer, 7/63 to 8/0 and back, every code pin toggling
* The second load is taken on the MID edge of the tenth clock edge, 2370 ps
* after GATE plus one line delay, and its window closes 250 ps later, so the
* run stops 20 ps after that at the delay bound of code 10. The second load
* cannot come a period sooner, since its code change would then reach the
* retimer while the latch is still closing after the first load.
alterparam coarse_a = 7
alterparam fine_a = 63
alterparam coarse_b = 8
alterparam fine_b = 0
let gate_at = 0.75*$bound_mid + 30p
let stop_at = gate_at + 2640p + $bound_mid
set gate_at = $&gate_at
alterparam t_gate = $&gate_at
reset
tran $table_print $&stop_at 0 $table_step uic
let gate_at = $gate_at
let vsupply = v(vdd)[length(time)-1]
let half = vsupply/2
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let v0 = v(out)[0,n-2]
let v1 = v(out)[1,n-1]
let out_up = (v1 ge half) and (v0 lt half)
let out_at = t0 + (half - v0)*(t1 - t0)/(v1 - v0 + 1 - out_up)
* output edges against input edges across both loads
let v0 = v(clk)[0,n-2]
let v1 = v(clk)[1,n-1]
let in_up = (v1 ge half) and (v0 lt half)
let in_edges = mean(in_up*(t1 gt (gate_at + 50p))*(t1 lt (gate_at + 2500p)))*(n-1)
let out_edges = mean(out_up*(t1 gt (gate_at + 50p))*(t1 lt (gate_at + 2610p)))*(n-1)
let load_extra_edges = out_edges - in_edges
set switch_max = 0
set setup_min = 0
set early_total = 0
set loads_seen = 0
foreach load 1 2
  if $load = 1
    let start = gate_at + 750p
  else
    let start = gate_at + 1900p
  end

  * first code pin edge after the UPDATE toggle
  let pin_at = 1
  foreach pin c0 c1 c2 c3 f0 f1 f2 f3 f4 f5
    let v0 = v($pin)[0,n-2]
    let v1 = v($pin)[1,n-1]
    let cross = (v1 ge half) ne (v0 ge half)
    let at = t0 + (half - v0)*(t1 - t0)/(v1 - v0 + 1 - cross)
    let late = cross*(at gt start)
    let first = vecmin(at*late + 1 - late)
    if first < pin_at
      let pin_at = first
    end
  end

  * the MID edge that opens the window after the pins moved, and the last
  * tap-select node to settle after it
  * The switch gates of the fine stage sit behind the line's code latches.
  let window = out_up*(out_at gt pin_at)
  let mid_at = vecmin(out_at*window + 1 - window)
  let window_end = mid_at + 250p
  let settled_at = 0
  let early_moves = 0
  let pins_done = 0
  if window_end < time[n-1]
    foreach node x_line.select_low0 x_line.select_low2 x_line.select_low1_n x_line.select_low3_n x_line.select_high0 x_line.select_high1 x_line.select_high2 x_line.select_high3 x_line.select_high0_n x_line.select_high1_n x_line.select_high2_n x_line.select_high3_n x_line.fine0 x_line.fine1 x_line.fine2 x_line.fine3 x_line.fine4 x_line.fine5
      let tail = (time ge window_end - 10p) and (time le window_end)
      let final = mean(v($node)*tail)/mean(tail)
      let away = (abs(v($node) - final) gt 0.1*vsupply) and (time ge mid_at) and (time le window_end)
      let last = vecmax(time*away)
      if last > settled_at
        let settled_at = last
      end

      * a tap select that crosses between the pin edge and the window moved early
      let v0 = v($node)[0,n-2]
      let v1 = v($node)[1,n-1]
      let cross = (v1 ge half) ne (v0 ge half)
      let early_moves = early_moves + mean(cross*(t1 gt pin_at)*(t0 lt mid_at))*(n-1)
    end

    * last code pin edge before the window
    foreach pin c0 c1 c2 c3 f0 f1 f2 f3 f4 f5
      let v0 = v($pin)[0,n-2]
      let v1 = v($pin)[1,n-1]
      let cross = (v1 ge half) ne (v0 ge half)
      let at = t0 + (half - v0)*(t1 - t0)/(v1 - v0 + 1 - cross)
      let mine = cross*(at gt start)*(at lt window_end)
      let pins_done = max(pins_done, vecmax(at*mine))
    end
  end

  * a load must show a pin edge within 1 ns of the toggle, a MID edge after it
  * and its whole window inside the run
  if (pin_at < start + 1n) & (mid_at < pin_at + 1n) & (window_end < time[n-1])
    let switch = settled_at - mid_at
    let setup = mid_at - pins_done
    if switch > $switch_max
      set switch_max = $&switch
    end
    if $loads_seen = 0
      set setup_min = $&setup
    end
    if setup < $setup_min
      set setup_min = $&setup
    end
    let moves = $early_total + early_moves
    set early_total = $&moves
    let seen = $loads_seen + 1
    set loads_seen = $&seen
  end
end

* figures
let min_delay_ps = $rise_min*1e12
let min_fall_delay_ps = $fall_min*1e12
let max_delay_ps = $rise_r1*1e12
let max_fall_delay_ps = $fall_r1*1e12
let coarse_step_ps = $step_max*1e12
let fine_fs_ps = ($rise_r2 - $rise_mid0)*1e12
let fine_lsb_ps = fine_fs_ps/63
let fine_fs_ratio = fine_fs_ps/coarse_step_ps

* table step against 0.5 ps, worse of the mid and top codes
let step_check_mid_ps = ($rise_r3 - $rise_r4)*1e12
let step_check_top_ps = ($rise_r1 - $rise_r6)*1e12
let step_check_ps = abs(step_check_mid_ps)
if abs(step_check_top_ps) > step_check_ps
  let step_check_ps = abs(step_check_top_ps)
end
let step_check_2ps_ps = ($rise_r5 - $rise_r4)*1e12

* falling minus rising delay, worst of the min, mid and max codes
let skew_min = $fall_min - $rise_min
let skew_mid = $fall_r3 - $rise_r3
let skew_max = $fall_r1 - $rise_r1
let skew_worst = abs(skew_min)
if abs(skew_mid) > skew_worst
  let skew_worst = abs(skew_mid)
end
if abs(skew_max) > skew_worst
  let skew_worst = abs(skew_max)
end
let fall_minus_rise_ps = skew_worst*1e12
let fall_minus_rise_coarse_ps = $skew_coarse*1e12
echo "min_delay_ps = $&min_delay_ps"
echo "min_fall_delay_ps = $&min_fall_delay_ps"
echo "max_delay_ps = $&max_delay_ps"
echo "max_fall_delay_ps = $&max_fall_delay_ps"
echo "coarse_step_ps = $&coarse_step_ps"
echo "fine_fs_ps = $&fine_fs_ps"
echo "fine_lsb_ps = $&fine_lsb_ps"
echo "fine_fs_ratio = $&fine_fs_ratio"
echo "step_check_ps = $&step_check_ps"
echo "step_check_mid_ps = $&step_check_mid_ps"
echo "step_check_top_ps = $&step_check_top_ps"
echo "step_check_2ps_ps = $&step_check_2ps_ps"
echo "fall_minus_rise_ps = $&fall_minus_rise_ps"
echo "fall_minus_rise_coarse_ps = $&fall_minus_rise_coarse_ps"
echo "load_extra_edges = $&load_extra_edges"
if $loads_seen = 2
  let code_setup_ps = $setup_min*1e12
  let code_early_moves = floor($early_total + 0.5)
  let retimer_to_switch_ps = $switch_max*1e12
  echo "code_setup_ps = $&code_setup_ps"
  echo "code_early_moves = $&code_early_moves"
  echo "retimer_to_switch_ps = $&retimer_to_switch_ps"
else
  echo "code_setup_ps = failed"
  echo "code_early_moves = failed"
  echo "retimer_to_switch_ps = failed"
end

* tracking band at 5.0 GHz
* TRACK moves codes as long as LATE reads 0, so the master is set to LATE's
* threshold above T/2, where the quiet window is shortest. The deck cannot read
* the clocking bench, so it takes the threshold measured there at each corner
* (32.1 ps ss, 20.5 ps tt, 14.8 ps ff), told apart by the supply.
* The case runs at ss alone, where the window is shortest, because it costs
* 110 to 240 CPU s a corner (design note on the quiet window).
if vsupply < 0.68
let band_threshold = 20.5p
if vsupply < 0.68
  let band_threshold = 32.1p
end
if vsupply > 0.72
  let band_threshold = 14.8p
end
let band_target = (100p + band_threshold)/2
set band_threshold = $&band_threshold
set band_target = $&band_target
let band_lsb = ($rise_r2 - $rise_mid0)/63
set band_lsb = $&band_lsb
set band_offset = 0
alterparam band_case = 1
alterparam period = 200p
let gate_at = 0.75*$bound_mid + 30p
set band_gate = $&gate_at
alterparam t_gate = $&gate_at
set band_extra_total = 0
set band_loads_missing = 0
set band_runts_total = 0
set band_switch_worst = 0
set band_window_least = 1

* Three runs with all three lines. The first holds its code and corrects the
* table's delays, which come from a 2 ps step and a lighter clock, by the
* master it measures. The second steps the fine code up across a boundary of
* eight codes and back, so that at least four fine switches move. The third
* crosses a coarse boundary as TRACK does from fine 63 (re-entry 28 above),
* which moves tap selects. Coarse crossings lie a coarse step apart, so the
* third run takes the highest one that is not more than 1 ps above the target.
foreach band_run 1 2 3

  * code nearest the target delay
  set band_miss = 1
  set band_code = 15
  set band_above = 0
  foreach rise_fine0 $band_rise_list
    if $band_run < 3
      foreach boundary 8 16 24 32 40 48 56
        let miss = abs($rise_fine0 + ($boundary - 0.5)*$band_lsb + $band_offset - $band_target)
        if miss < $band_miss
          set band_miss = $&miss
          set band_coarse_a = $band_code
          set band_coarse_b = $band_code
          let below = $boundary - 1
          set band_fine_a = $&below
          set band_fine_b = $boundary
        end
      end
    end
    if ($band_run = 3) & ($band_code < 15)
      let miss = $band_target - ($rise_fine0 + $band_above)/2 - 40.5*$band_lsb - $band_offset
      if (miss > -1p) & (miss < $band_miss)
        set band_miss = $&miss
        set band_coarse_a = $band_code
        let above = $band_code + 1
        set band_coarse_b = $&above
        set band_fine_a = 63
        set band_fine_b = 28
      end
    end
    set band_above = $rise_fine0
    let next = $band_code - 1
    set band_code = $&next
  end
  alterparam coarse_a = $band_coarse_a
  alterparam coarse_b = $band_coarse_b
  alterparam fine_a = $band_fine_a
  alterparam fine_b = $band_fine_b
  if $band_run = 1
    alterparam coarse_b = $band_coarse_a
    alterparam fine_b = $band_fine_a
  end

  * Each toggle lands about half a period after a MID edge, four periods
  * apart. The controller waits eight, but the retimer is idle again after
  * three. Ten clock periods cover both loads and their next edges.
  let change_at = $band_gate + 370p + $band_target
  let change2_at = change_at + 800p
  let stop_at = $band_gate + 2120p + 2*$band_target
  if $band_run = 1
    let stop_at = $band_gate + 400p + 2*$band_target
  end
  set band_change1 = $&change_at
  set band_change2 = $&change2_at
  alterparam t_change1 = $&change_at
  alterparam t_change2 = $&change2_at
  reset
  tran 0.5p $&stop_at 0 1p uic
  let n = length(time)
  let t0 = time[0,n-2]
  let t1 = time[1,n-1]
  let vsupply = v(vdd)[n-1]
  let half = vsupply/2
  meas tran band_clk_r$band_run when v(clk)=$&half rise=2 td=$band_gate
  meas tran band_mid_r$band_run when v(out)=$&half rise=2 td=$band_gate
  meas tran band_fb_r$band_run when v(fb)=$&half rise=2 td=$band_gate
  let master = band_fb_r$band_run - band_clk_r$band_run
  let window = 100p - (band_mid_r$band_run - band_clk_r$band_run)
  let window_b = 100p - (band_fb_r$band_run - band_mid_r$band_run)
  if window_b < window
    let window = window_b
  end
  set band_master_r$band_run = $&master

  * table correction from the held run
  if $band_run = 1
    let table = 0
    set band_code = 15
    foreach rise_fine0 $band_rise_list
      if $band_code = $band_coarse_a
        let table = $rise_fine0 + $band_fine_a*$band_lsb
      end
      let next = $band_code - 1
      set band_code = $&next
    end
    let offset = master/2 - table
    set band_offset = $&offset
  end

  if $band_run > 1
    * both loads must reach QA and QB
    let v0 = v(f0)[0,n-2]
    let v1 = v(f0)[1,n-1]
    let qa_moves = mean(((v1 ge half) ne (v0 ge half))*(t1 gt $band_gate))*(n-1)
    let v0 = v(qb0)[0,n-2]
    let v1 = v(qb0)[1,n-1]
    let qb_moves = mean(((v1 ge half) ne (v0 ge half))*(t1 gt $band_gate))*(n-1)
    let loads_ok = (qa_moves gt 1.5) and (qa_moves lt 2.5) and (qb_moves gt 1.5) and (qb_moves lt 2.5)
    if loads_ok < 0.5
      set band_loads_missing = 1
    end

    * ten periods from one before the second CLKI edge, shifted by each
    * output's delay
    * A runt crosses 20% or 80% of the supply without crossing the other.
    let from = band_clk_r$band_run - 250p
    let extra = $band_extra_total
    let runts = $band_runts_total
    foreach lap 1 2 3
      if $lap = 1
        let trace = v(out)
        let shift = band_mid_r$band_run - band_clk_r$band_run
      end
      if $lap = 2
        let trace = v(sq)
        let shift = band_mid_r$band_run - band_clk_r$band_run
      end
      if $lap = 3
        let trace = v(fb)
        let shift = master
      end
      let v0 = trace[0,n-2]
      let v1 = trace[1,n-1]
      let inside = (t1 gt (from + shift)) and (t1 le (from + shift + 2000p))
      let low = 0.2*vsupply
      let high = 0.8*vsupply
      let up_low = mean(inside*(v1 ge low)*(v0 lt low))*(n-1)
      let down_low = mean(inside*(v1 lt low)*(v0 ge low))*(n-1)
      let up_half = mean(inside*(v1 ge half)*(v0 lt half))*(n-1)
      let down_half = mean(inside*(v1 lt half)*(v0 ge half))*(n-1)
      let up_high = mean(inside*(v1 ge high)*(v0 lt high))*(n-1)
      let down_high = mean(inside*(v1 lt high)*(v0 ge high))*(n-1)
      let extra = extra + abs(up_half - 10) + abs(down_half - 10)
      let runts = runts + (abs(up_low - up_high) + abs(down_low - down_high))/2
    end
    set band_extra_total = $&extra
    set band_runts_total = $&runts

    * last switch gate to cross after the output edge that opens its latches
    * Tap selects change only in the third run.
    let switch = 0
    foreach lap 1 2 3
      if $lap = 1
        let trace = v(out)
      end
      if $lap = 2
        let trace = v(sq)
      end
      if $lap = 3
        let trace = v(fb)
      end
      let v0 = trace[0,n-2]
      let v1 = trace[1,n-1]
      let rise_up = (v1 ge half) and (v0 lt half)
      let rise_at = t0 + (half - v0)*(t1 - t0)/(v1 - v0 + 1 - rise_up)
      foreach start $band_change1 $band_change2
        let first = 1
        let last = 0
        foreach node fine0 fine1 fine2 fine3 fine4 fine5 select_low0 select_low2 select_low1_n select_low3_n select_high0 select_high1 select_high2 select_high3 select_high0_n select_high1_n select_high2_n select_high3_n
          if $lap = 1
            let gate_trace = v(x_line.$node)
          end
          if $lap = 2
            let gate_trace = v(x_line_s.$node)
          end
          if $lap = 3
            let gate_trace = v(x_line_b.$node)
          end
          let v0 = gate_trace[0,n-2]
          let v1 = gate_trace[1,n-1]
          let cross = (v1 ge half) ne (v0 ge half)
          let at = t0 + (half - v0)*(t1 - t0)/(v1 - v0 + 1 - cross)
          let mine = cross*(at gt $start)*(at lt ($start + 800p))
          let first = min(first, vecmin(at*mine + 1 - mine))
          let last = max(last, vecmax(at*mine))
        end
        let opening = rise_up*(rise_at lt first)
        let open_at = vecmax(rise_at*opening)
        let switch = max(switch, last - open_at)
      end
    end
    let worst = max($band_switch_worst, switch)
    set band_switch_worst = $&worst
    let least = min($band_window_least, window)
    set band_window_least = $&least
    set band_codes_r$band_run = "$band_coarse_a:$band_fine_a $band_coarse_b:$band_fine_b"
  end
end

* figures
let threshold_ps = $band_threshold*1e12
echo "band codes $band_codes_r2 and $band_codes_r3, LATE threshold $&threshold_ps ps"
let band_fine_over_half_ps = ($band_master_r2 - 100p)*1e12
let band_coarse_over_half_ps = ($band_master_r3 - 100p)*1e12
let band_window_ps = $band_window_least*1e12
let band_switch_ps = $band_switch_worst*1e12
echo "band_fine_over_half_ps = $&band_fine_over_half_ps"
echo "band_coarse_over_half_ps = $&band_coarse_over_half_ps"
echo "band_window_ps = $&band_window_ps"
echo "band_switch_ps = $&band_switch_ps"
if $band_loads_missing = 1
  echo "band_extra_edges = failed"
  echo "band_runts = failed"
else
  let band_extra_edges = floor($band_extra_total + 0.5)
  let band_runts = floor($band_runts_total + 0.5)
  echo "band_extra_edges = $&band_extra_edges"
  echo "band_runts = $&band_runts"
end
end
.endc

.end
