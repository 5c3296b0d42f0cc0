* Code retimer testbench

* schedule
.param period=200p
.param t_code=300p t_gate=700p t_clock=1000p t_load1=1700p t_load2=2900p t_stop=3800p
.csparam t_gate={t_gate}
.csparam t_load1={t_load1}
.csparam t_load2={t_load2}
.csparam t_stop={t_stop}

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
V_update update 0 PWL(0 0 {t_load1} 0 {t_load1+20p} {vdd} {t_load2} {vdd} {t_load2+20p} 0)
V_d0 d0 0 PWL(0 {vdd} {t_code} {vdd} {t_code+20p} 0 {t_load1} 0 {t_load1+20p} {vdd} {t_load2} {vdd} {t_load2+20p} 0)
V_d1 d1 0 PWL(0 {vdd} {t_code} {vdd} {t_code+20p} 0 {t_load1} 0 {t_load1+20p} {vdd} {t_load2} {vdd} {t_load2+20p} 0)
V_d2 d2 0 PWL(0 {vdd} {t_code} {vdd} {t_code+20p} 0 {t_load1} 0 {t_load1+20p} {vdd} {t_load2} {vdd} {t_load2+20p} 0)
V_d3 d3 0 PWL(0 {vdd} {t_code} {vdd} {t_code+20p} 0 {t_load1} 0 {t_load1+20p} {vdd} {t_load2} {vdd} {t_load2+20p} 0)
V_d4 d4 0 PWL(0 {vdd} {t_code} {vdd} {t_code+20p} 0 {t_load1} 0 {t_load1+20p} {vdd} {t_load2} {vdd} {t_load2+20p} 0)
V_d5 d5 0 PWL(0 {vdd} {t_code} {vdd} {t_code+20p} 0 {t_load1} 0 {t_load1+20p} {vdd} {t_load2} {vdd} {t_load2+20p} 0)
V_d6 d6 0 PWL(0 {vdd} {t_code} {vdd} {t_code+20p} 0 {t_load1} 0 {t_load1+20p} {vdd} {t_load2} {vdd} {t_load2+20p} 0)
V_d7 d7 0 PWL(0 {vdd} {t_code} {vdd} {t_code+20p} 0 {t_load1} 0 {t_load1+20p} {vdd} {t_load2} {vdd} {t_load2+20p} 0)
V_d8 d8 0 PWL(0 {vdd} {t_code} {vdd} {t_code+20p} 0 {t_load1} 0 {t_load1+20p} {vdd} {t_load2} {vdd} {t_load2+20p} 0)
V_d9 d9 0 PWL(0 0 {t_code} 0 {t_code+20p} {vdd} {t_load1} {vdd} {t_load1+20p} 0 {t_load2} 0 {t_load2+20p} {vdd})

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

.tran 1p 3800p 0 1p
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

let qa_settle_ps = 1e12*qa_settle
let qb_settle_ps = 1e12*qb_settle
let load_cycles = floor(load_cycles + 0.5)
let glitch_count = floor(glitch_count + 0.5)
let transparent_ok = floor(transparent_ok + 0.5)
echo "transparent_ok = $&transparent_ok"
echo "glitch_count = $&glitch_count"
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
