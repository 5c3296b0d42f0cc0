* Code retimer testbench

* schedule
.param period=200p
.param t_code=300p t_gate=700p t_clock=1000p t_load1=1700p t_load2=2900p t_stop=3800p
* hold sweep, code changes after the MID edge that closes each load
.param t_hold=3900p hold1=60p hold2=90p hold3=110p hold4=125p hold5=150p t_end={t_hold+3440p}
.csparam t_gate={t_gate}
.csparam t_load1={t_load1}
.csparam t_load2={t_load2}
.csparam t_stop={t_stop}
.csparam t_hold={t_hold}
.csparam t_end={t_end}

* The supply ramps up with GATE low, as at power-up. This also skips the DC
* operating point, which ngspice does not find at ff with the supply already on.
Vdd vdd 0 PWL(0 0 100p {vdd})

* MID and FB, FB a quarter period late
V_mid mid_source 0 PULSE(0 {vdd} {t_clock} 20p 20p {period/2-20p} {period})
R_mid mid_source mid_in {50*res_scale}
X_mid1 0 vdd mid_in mid_n INVx1_ASAP7_75t_R
X_mid2 0 vdd mid_n mid INVx2_ASAP7_75t_R
V_fb fb_source 0 PULSE(0 {vdd} {t_clock+period/4} 20p 20p {period/2-20p} {period})
R_fb fb_source fb_in {50*res_scale}
X_fb1 0 vdd fb_in fb_n INVx1_ASAP7_75t_R
X_fb2 0 vdd fb_n fb INVx2_ASAP7_75t_R
Cw_mid_n mid_n 0 {cwire*cap_scale}
Cw_mid mid 0 {cwire*cap_scale}
Cw_fb_n fb_n 0 {cwire*cap_scale}
Cw_fb fb 0 {cwire*cap_scale}

* controller side
* GATE is low while the clocks are stopped, then each code is loaded once
* through UPDATE, with all ten bits flipping (0111111111 and 1000000000).
V_gate gate 0 PWL(0 0 {t_gate} 0 {t_gate+20p} {vdd})
* UPDATE: the two loads, then one toggle for each step of the hold sweep
V_update update 0 PWL(0 0 {t_load1} 0 {t_load1+20p} {vdd} {t_load2} {vdd} {t_load2+20p} 0 {t_hold} 0 {t_hold+20p} {vdd} {t_hold+600p} {vdd} {t_hold+620p} 0 {t_hold+1200p} 0 {t_hold+1220p} {vdd} {t_hold+1800p} {vdd} {t_hold+1820p} 0 {t_hold+2400p} 0 {t_hold+2420p} {vdd})
V_d0 d0 0 PWL(0 {vdd} {t_code} {vdd} {t_code+20p} 0 {t_load1} 0 {t_load1+20p} {vdd} {t_load2} {vdd} {t_load2+20p} 0 {t_hold+500p+hold1} 0 {t_hold+520p+hold1} {vdd} {t_hold+1100p+hold2} {vdd} {t_hold+1120p+hold2} 0 {t_hold+1700p+hold3} 0 {t_hold+1720p+hold3} {vdd} {t_hold+2300p+hold4} {vdd} {t_hold+2320p+hold4} 0 {t_hold+2900p+hold5} 0 {t_hold+2920p+hold5} {vdd})
V_d1 d1 0 PWL(0 {vdd} {t_code} {vdd} {t_code+20p} 0 {t_load1} 0 {t_load1+20p} {vdd} {t_load2} {vdd} {t_load2+20p} 0 {t_hold+500p+hold1} 0 {t_hold+520p+hold1} {vdd} {t_hold+1100p+hold2} {vdd} {t_hold+1120p+hold2} 0 {t_hold+1700p+hold3} 0 {t_hold+1720p+hold3} {vdd} {t_hold+2300p+hold4} {vdd} {t_hold+2320p+hold4} 0 {t_hold+2900p+hold5} 0 {t_hold+2920p+hold5} {vdd})
V_d2 d2 0 PWL(0 {vdd} {t_code} {vdd} {t_code+20p} 0 {t_load1} 0 {t_load1+20p} {vdd} {t_load2} {vdd} {t_load2+20p} 0 {t_hold+500p+hold1} 0 {t_hold+520p+hold1} {vdd} {t_hold+1100p+hold2} {vdd} {t_hold+1120p+hold2} 0 {t_hold+1700p+hold3} 0 {t_hold+1720p+hold3} {vdd} {t_hold+2300p+hold4} {vdd} {t_hold+2320p+hold4} 0 {t_hold+2900p+hold5} 0 {t_hold+2920p+hold5} {vdd})
V_d3 d3 0 PWL(0 {vdd} {t_code} {vdd} {t_code+20p} 0 {t_load1} 0 {t_load1+20p} {vdd} {t_load2} {vdd} {t_load2+20p} 0 {t_hold+500p+hold1} 0 {t_hold+520p+hold1} {vdd} {t_hold+1100p+hold2} {vdd} {t_hold+1120p+hold2} 0 {t_hold+1700p+hold3} 0 {t_hold+1720p+hold3} {vdd} {t_hold+2300p+hold4} {vdd} {t_hold+2320p+hold4} 0 {t_hold+2900p+hold5} 0 {t_hold+2920p+hold5} {vdd})
V_d4 d4 0 PWL(0 {vdd} {t_code} {vdd} {t_code+20p} 0 {t_load1} 0 {t_load1+20p} {vdd} {t_load2} {vdd} {t_load2+20p} 0 {t_hold+500p+hold1} 0 {t_hold+520p+hold1} {vdd} {t_hold+1100p+hold2} {vdd} {t_hold+1120p+hold2} 0 {t_hold+1700p+hold3} 0 {t_hold+1720p+hold3} {vdd} {t_hold+2300p+hold4} {vdd} {t_hold+2320p+hold4} 0 {t_hold+2900p+hold5} 0 {t_hold+2920p+hold5} {vdd})
V_d5 d5 0 PWL(0 {vdd} {t_code} {vdd} {t_code+20p} 0 {t_load1} 0 {t_load1+20p} {vdd} {t_load2} {vdd} {t_load2+20p} 0 {t_hold+500p+hold1} 0 {t_hold+520p+hold1} {vdd} {t_hold+1100p+hold2} {vdd} {t_hold+1120p+hold2} 0 {t_hold+1700p+hold3} 0 {t_hold+1720p+hold3} {vdd} {t_hold+2300p+hold4} {vdd} {t_hold+2320p+hold4} 0 {t_hold+2900p+hold5} 0 {t_hold+2920p+hold5} {vdd})
V_d6 d6 0 PWL(0 {vdd} {t_code} {vdd} {t_code+20p} 0 {t_load1} 0 {t_load1+20p} {vdd} {t_load2} {vdd} {t_load2+20p} 0 {t_hold+500p+hold1} 0 {t_hold+520p+hold1} {vdd} {t_hold+1100p+hold2} {vdd} {t_hold+1120p+hold2} 0 {t_hold+1700p+hold3} 0 {t_hold+1720p+hold3} {vdd} {t_hold+2300p+hold4} {vdd} {t_hold+2320p+hold4} 0 {t_hold+2900p+hold5} 0 {t_hold+2920p+hold5} {vdd})
V_d7 d7 0 PWL(0 {vdd} {t_code} {vdd} {t_code+20p} 0 {t_load1} 0 {t_load1+20p} {vdd} {t_load2} {vdd} {t_load2+20p} 0 {t_hold+500p+hold1} 0 {t_hold+520p+hold1} {vdd} {t_hold+1100p+hold2} {vdd} {t_hold+1120p+hold2} 0 {t_hold+1700p+hold3} 0 {t_hold+1720p+hold3} {vdd} {t_hold+2300p+hold4} {vdd} {t_hold+2320p+hold4} 0 {t_hold+2900p+hold5} 0 {t_hold+2920p+hold5} {vdd})
V_d8 d8 0 PWL(0 {vdd} {t_code} {vdd} {t_code+20p} 0 {t_load1} 0 {t_load1+20p} {vdd} {t_load2} {vdd} {t_load2+20p} 0 {t_hold+500p+hold1} 0 {t_hold+520p+hold1} {vdd} {t_hold+1100p+hold2} {vdd} {t_hold+1120p+hold2} 0 {t_hold+1700p+hold3} 0 {t_hold+1720p+hold3} {vdd} {t_hold+2300p+hold4} {vdd} {t_hold+2320p+hold4} 0 {t_hold+2900p+hold5} 0 {t_hold+2920p+hold5} {vdd})
V_d9 d9 0 PWL(0 0 {t_code} 0 {t_code+20p} {vdd} {t_load1} {vdd} {t_load1+20p} 0 {t_load2} 0 {t_load2+20p} {vdd} {t_hold+500p+hold1} {vdd} {t_hold+520p+hold1} 0 {t_hold+1100p+hold2} 0 {t_hold+1120p+hold2} {vdd} {t_hold+1700p+hold3} {vdd} {t_hold+1720p+hold3} 0 {t_hold+2300p+hold4} 0 {t_hold+2320p+hold4} {vdd} {t_hold+2900p+hold5} {vdd} {t_hold+2920p+hold5} 0)

XDUT d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 update gate mid fb
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 vdd 0 code_retimer

* loads of the pins: line B whole on QB, input held low, and the code latches of
* lines A and S on QA, closed as they are in the core while the pins move
* C0 and C2 (bits 6 and 8) have dual-rail latches in the half-line, C1 and C3
* single-rail ones and F0 to F5 fine ones.
X_line_b 0 out_b gate qb6 qb7 qb8 qb9 qb0 qb1 qb2 qb3 qb4 qb5 vdd 0 half_line
X_a0 qa0 0 vdd a_held0 a_held_n0 vdd 0 line_latch_fine
X_a1 qa1 0 vdd a_held1 a_held_n1 vdd 0 line_latch_fine
X_a2 qa2 0 vdd a_held2 a_held_n2 vdd 0 line_latch_fine
X_a3 qa3 0 vdd a_held3 a_held_n3 vdd 0 line_latch_fine
X_a4 qa4 0 vdd a_held4 a_held_n4 vdd 0 line_latch_fine
X_a5 qa5 0 vdd a_held5 a_held_n5 vdd 0 line_latch_fine
X_a6 qa6 0 vdd a_held6 a_held_n6 vdd 0 line_latch_dual
X_a7 qa7 0 vdd a_held7 a_held_n7 vdd 0 line_latch_single
X_a8 qa8 0 vdd a_held8 a_held_n8 vdd 0 line_latch_dual
X_a9 qa9 0 vdd a_held9 a_held_n9 vdd 0 line_latch_single
X_s0 qa0 0 vdd s_held0 s_held_n0 vdd 0 line_latch_fine
X_s1 qa1 0 vdd s_held1 s_held_n1 vdd 0 line_latch_fine
X_s2 qa2 0 vdd s_held2 s_held_n2 vdd 0 line_latch_fine
X_s3 qa3 0 vdd s_held3 s_held_n3 vdd 0 line_latch_fine
X_s4 qa4 0 vdd s_held4 s_held_n4 vdd 0 line_latch_fine
X_s5 qa5 0 vdd s_held5 s_held_n5 vdd 0 line_latch_fine
X_s6 qa6 0 vdd s_held6 s_held_n6 vdd 0 line_latch_dual
X_s7 qa7 0 vdd s_held7 s_held_n7 vdd 0 line_latch_single
X_s8 qa8 0 vdd s_held8 s_held_n8 vdd 0 line_latch_dual
X_s9 qa9 0 vdd s_held9 s_held_n9 vdd 0 line_latch_single
Cw_out_b out_b 0 {cwire*cap_scale}
Cw_a_held0 a_held0 0 {cwire*cap_scale}
Cw_a_held_n0 a_held_n0 0 {cwire*cap_scale}
Cw_a_held1 a_held1 0 {cwire*cap_scale}
Cw_a_held_n1 a_held_n1 0 {cwire*cap_scale}
Cw_a_held2 a_held2 0 {cwire*cap_scale}
Cw_a_held_n2 a_held_n2 0 {cwire*cap_scale}
Cw_a_held3 a_held3 0 {cwire*cap_scale}
Cw_a_held_n3 a_held_n3 0 {cwire*cap_scale}
Cw_a_held4 a_held4 0 {cwire*cap_scale}
Cw_a_held_n4 a_held_n4 0 {cwire*cap_scale}
Cw_a_held5 a_held5 0 {cwire*cap_scale}
Cw_a_held_n5 a_held_n5 0 {cwire*cap_scale}
Cw_a_held6 a_held6 0 {cwire*cap_scale}
Cw_a_held_n6 a_held_n6 0 {cwire*cap_scale}
Cw_a_held7 a_held7 0 {cwire*cap_scale}
Cw_a_held_n7 a_held_n7 0 {cwire*cap_scale}
Cw_a_held8 a_held8 0 {cwire*cap_scale}
Cw_a_held_n8 a_held_n8 0 {cwire*cap_scale}
Cw_a_held9 a_held9 0 {cwire*cap_scale}
Cw_a_held_n9 a_held_n9 0 {cwire*cap_scale}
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
Cw_qa0 qa0 0 {2*cwire*cap_scale}
Cw_qb0 qb0 0 {cwire*cap_scale}
Cw_qa1 qa1 0 {2*cwire*cap_scale}
Cw_qb1 qb1 0 {cwire*cap_scale}
Cw_qa2 qa2 0 {2*cwire*cap_scale}
Cw_qb2 qb2 0 {cwire*cap_scale}
Cw_qa3 qa3 0 {2*cwire*cap_scale}
Cw_qb3 qb3 0 {cwire*cap_scale}
Cw_qa4 qa4 0 {2*cwire*cap_scale}
Cw_qb4 qb4 0 {cwire*cap_scale}
Cw_qa5 qa5 0 {2*cwire*cap_scale}
Cw_qb5 qb5 0 {cwire*cap_scale}
Cw_qa6 qa6 0 {2*cwire*cap_scale}
Cw_qb6 qb6 0 {cwire*cap_scale}
Cw_qa7 qa7 0 {2*cwire*cap_scale}
Cw_qb7 qb7 0 {cwire*cap_scale}
Cw_qa8 qa8 0 {2*cwire*cap_scale}
Cw_qb8 qb8 0 {cwire*cap_scale}
Cw_qa9 qa9 0 {2*cwire*cap_scale}
Cw_qb9 qb9 0 {cwire*cap_scale}
Cw_gate gate 0 {cwire*cap_scale}

.tran 1p 7340p 0 1p
.control
set num_threads=1
run
let n = length(time)
let half = 0.5*v(vdd)[n-1]
let t0 = time[0,n-2]
let t1 = time[1,n-1]

* rising MID edges and falling FB edges
let v0 = v(mid)[0,n-2]
let v1 = v(mid)[1,n-1]
let mid_up = (v1 ge half) and (v0 lt half)
let mid_at = t0 + (half - v0)*(t1 - t0)/(v1 - v0 + 1 - mid_up)
let v0 = v(fb)[0,n-2]
let v1 = v(fb)[1,n-1]
let fb_down = (v1 lt half) and (v0 ge half)
let fb_at = t0 + (half - v0)*(t1 - t0)/(v1 - v0 + 1 - fb_down)
let fb_up = (v1 ge half) and (v0 lt half)
let fb_up_at = t0 + (half - v0)*(t1 - t0)/(v1 - v0 + 1 - fb_up)

* transparent phase
let v0 = v(d9)[0,n-2]
let v1 = v(d9)[1,n-1]
let x = (v1 ge half) ne (v0 ge half)
let at = t0 + (half - v0)*(t1 - t0)/(v1 - v0 + 1 - x)
let m = x*(at le t_gate)
let code_at = vecmin(at*m + 1 - m)
let transparent_ok = (mean(m)*(n-1) gt 0.5) and (mean(m)*(n-1) lt 1.5)
foreach node qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9
  let v0 = v($node)[0,n-2]
  let v1 = v($node)[1,n-1]
  let x = (v1 ge half) ne (v0 ge half)
  let at = t0 + (half - v0)*(t1 - t0)/(v1 - v0 + 1 - x)
  let m = x*(at gt code_at)*(at le t_gate)
  let count = mean(m)*(n-1)
  let ok = (count gt 0.5) and (count lt 1.5) and (vecmax(at*m) le code_at + 200p)
  let transparent_ok = transparent_ok and ok
end

* loads through UPDATE
* Every bit must cross exactly once after each toggle. Both settle times start
* at the FB falling edge that opened the latches, and load_cycles counts the
* MID rising edges from the toggle to the first QA bit.
let qa_settle = 0
let qb_settle = 0
let load_cycles = 0
let glitch_count = 0
let missing = 0
compose starts values $&t_load1 $&t_load2
compose stops values $&t_load2 $&t_stop
let load = 0
while load lt 2
  let start = starts[load]
  let stop = stops[load]
  let v0 = v(update)[0,n-2]
  let v1 = v(update)[1,n-1]
  let x = (v1 ge half) ne (v0 ge half)
  let at = t0 + (half - v0)*(t1 - t0)/(v1 - v0 + 1 - x)
  let m = x*(at gt start)*(at le stop)
  let toggle_at = vecmin(at*m + 1 - m)
  let missing = missing + (mean(m)*(n-1) lt 0.5)

  let first = 1
  let last = 0
  foreach node qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9
    let v0 = v($node)[0,n-2]
    let v1 = v($node)[1,n-1]
    let x = (v1 ge half) ne (v0 ge half)
    let at = t0 + (half - v0)*(t1 - t0)/(v1 - v0 + 1 - x)
    let m = x*(at gt toggle_at)*(at le stop)
    let count = mean(m)*(n-1)
    let glitch_count = glitch_count + (count gt 1.5)
    let missing = missing + (count lt 0.5)
    let first = min(first, vecmin(at*m + 1 - m))
    let last = max(last, vecmax(at*m))
  end
  let m = mid_up*(mid_at gt toggle_at)*(mid_at lt first)
  let load_cycles = max(load_cycles, mean(m)*(n-1))
  let m = fb_down*(fb_at gt toggle_at)*(fb_at lt first)
  let launch = vecmax(fb_at*m)
  let qa_settle = max(qa_settle, last - launch)

  let first = 1
  let last = 0
  foreach node qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9
    let v0 = v($node)[0,n-2]
    let v1 = v($node)[1,n-1]
    let x = (v1 ge half) ne (v0 ge half)
    let at = t0 + (half - v0)*(t1 - t0)/(v1 - v0 + 1 - x)
    let m = x*(at gt toggle_at)*(at le stop)
    let count = mean(m)*(n-1)
    let glitch_count = glitch_count + (count gt 1.5)
    let missing = missing + (count lt 0.5)
    let first = min(first, vecmin(at*m + 1 - m))
    let last = max(last, vecmax(at*m))
  end
  let m = fb_down*(fb_at gt toggle_at)*(fb_at lt first)
  let launch = vecmax(fb_at*m)
  let qb_settle = max(qb_settle, last - launch)
  let load = load + 1
end

* hold sweep
* Each step loads a code, and the controller side flips all ten bits a set time
* after the MID edge that closes the A latches. Until the next load opens them
* again, the pins must hold the old code or, for a code that beat the close,
* take the new one whole.
let v0 = v(xdut.en_a)[0,n-2]
let v1 = v(xdut.en_a)[1,n-1]
let en_down = (v1 lt half) and (v0 ge half)
let en_at = t0 + (half - v0)*(t1 - t0)/(v1 - v0 + 1 - en_down)
let v0 = v(d9)[0,n-2]
let v1 = v(d9)[1,n-1]
let d_cross = (v1 ge half) ne (v0 ge half)
let d_at = t0 + (half - v0)*(t1 - t0)/(v1 - v0 + 1 - d_cross)
let hold_partial_count = 0
let hold_late_taken = 0
let hold_dip = 0
let hold_held_from = 1
let hold_taken_to = -1
let step = 0
while step lt 5
  let close_at = t_hold + step*600p + 500p
  let window_end = min(close_at + 540p, t_end - 1p)
  let m = en_down*(en_at gt close_at - 100p)*(en_at lt close_at + 150p)
  let closed_at = vecmax(en_at*m)
  let m = d_cross*(d_at gt close_at - 100p)*(d_at lt close_at + 300p)
  let arrival = vecmax(d_at*m) - closed_at
  let m = mid_up*(mid_at gt close_at - 50p)*(mid_at lt close_at + 100p)
  let mid_rise = vecmax(mid_at*m)
  let m = fb_up*(fb_up_at gt mid_rise)*(fb_up_at lt mid_rise + 150p)
  let b_start = vecmin(fb_up_at*m + 1 - m)

  * At ss QA crosses half supply as MID rises and settles about 20 ps later,
  * so the A window starts 30 ps after MID and the B window as FB rises.
  let window_start = mid_rise + 30p
  let moved = 0
  let twice = 0
  let dip = 0
  let a_inside = (time ge window_start) and (time le window_end)
  let b_inside = (time ge b_start) and (time le window_end)
  let a_start_part = (time ge window_start) and (time le window_start + 5p)
  let b_start_part = (time ge b_start) and (time le b_start + 5p)
  let end_part = (time ge window_end - 10p) and (time le window_end)
  foreach bit 0 1 2 3 4 5 6 7 8 9
    let old_level = mean(v(qa$bit)*a_start_part)/mean(a_start_part)
    let old_bit = old_level gt half
    let a_end = mean(v(qa$bit)*end_part)/mean(end_part)
    let b_end = mean(v(qb$bit)*end_part)/mean(end_part)
    let moved = moved + ((a_end gt half) ne old_bit) + ((b_end gt half) ne old_bit)

    * a pin that moved must cross once, a held pin not at all
    let v0 = v(qa$bit)[0,n-2]
    let v1 = v(qa$bit)[1,n-1]
    let a_count = mean(((v1 ge half) ne (v0 ge half))*(t1 gt window_start)*(t1 le window_end))*(n-1)
    let v0 = v(qb$bit)[0,n-2]
    let v1 = v(qb$bit)[1,n-1]
    let b_count = mean(((v1 ge half) ne (v0 ge half))*(t1 gt b_start)*(t1 le window_end))*(n-1)
    let twice = twice + (a_count gt 1.5) + (b_count gt 1.5)
    if a_count lt 0.5
      let dip = max(dip, vecmax(abs(v(qa$bit) - old_level)*a_inside))
    end
    if b_count lt 0.5
      let b_level = mean(v(qb$bit)*b_start_part)/mean(b_start_part)
      let dip = max(dip, vecmax(abs(v(qb$bit) - b_level)*b_inside))
    end
  end
  let partial = (twice gt 0.5) or ((moved gt 0.5) and (moved lt 19.5))
  let hold_partial_count = hold_partial_count + partial*(arrival gt 0)
  let hold_late_taken = hold_late_taken + (moved gt 0.5)*(arrival gt 0)
  if moved lt 0.5
    let hold_dip = max(hold_dip, dip*(arrival gt 0))
    let hold_held_from = min(hold_held_from, arrival)
  else
    let hold_taken_to = max(hold_taken_to, arrival)
  end
  let arrival_ps = arrival*1e12
  let dip_mv = dip*1e3
  let moved = floor(moved + 0.5)
  echo "hold step $&step: code $&arrival_ps ps after the A latches close, $&moved of 20 pins moved, largest dip $&dip_mv mV"
  let step = step + 1
end
let hold_dip_mv = hold_dip*1e3
let hold_partial_count = floor(hold_partial_count + 0.5)
let hold_late_taken = floor(hold_late_taken + 0.5)
let hold_held_from_ps = hold_held_from*1e12
let hold_taken_to_ps = hold_taken_to*1e12

let qa_settle_ps = 1e12*qa_settle
let qb_settle_ps = 1e12*qb_settle
let load_cycles = floor(load_cycles + 0.5)
let glitch_count = floor(glitch_count + 0.5)
let transparent_ok = floor(transparent_ok + 0.5)
echo "transparent_ok = $&transparent_ok"
echo "glitch_count = $&glitch_count"
echo "hold_partial_count = $&hold_partial_count"
echo "hold_late_taken = $&hold_late_taken"
echo "hold_dip_mv = $&hold_dip_mv"
if hold_held_from lt 0.5
  echo "hold_held_from_ps = $&hold_held_from_ps"
else
  echo "hold_held_from_ps = failed"
end
if hold_taken_to gt -0.5
  echo "hold_taken_to_ps = $&hold_taken_to_ps"
end
if missing gt 0.5
  echo "qa_settle_ps = failed"
  echo "qb_settle_ps = failed"
  echo "load_cycles = failed"
else
  echo "qa_settle_ps = $&qa_settle_ps"
  echo "qb_settle_ps = $&qb_settle_ps"
  echo "load_cycles = $&load_cycles"
end
.endc

.end
