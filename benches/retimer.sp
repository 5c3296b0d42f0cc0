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

* code inputs of lines A and S on QA, line B on QB
XLA0 qa0 vdd la0 vdd 0 std_stage
XLS0 qa0 vdd ls0 vdd 0 std_stage
XLB0 qb0 vdd lb0 vdd 0 std_stage
XLA1 qa1 vdd la1 vdd 0 std_stage
XLS1 qa1 vdd ls1 vdd 0 std_stage
XLB1 qb1 vdd lb1 vdd 0 std_stage
XLA2 qa2 vdd la2 vdd 0 std_stage
XLS2 qa2 vdd ls2 vdd 0 std_stage
XLB2 qb2 vdd lb2 vdd 0 std_stage
XLA3 qa3 vdd la3 vdd 0 std_stage
XLS3 qa3 vdd ls3 vdd 0 std_stage
XLB3 qb3 vdd lb3 vdd 0 std_stage
XLA4 qa4 vdd la4 vdd 0 std_stage
XLS4 qa4 vdd ls4 vdd 0 std_stage
XLB4 qb4 vdd lb4 vdd 0 std_stage
XLA5 qa5 vdd la5 vdd 0 std_stage
XLS5 qa5 vdd ls5 vdd 0 std_stage
XLB5 qb5 vdd lb5 vdd 0 std_stage
XLA6 qa6 vdd la6 vdd 0 std_stage
XLS6 qa6 vdd ls6 vdd 0 std_stage
XLB6 qb6 vdd lb6 vdd 0 std_stage
XLA7 qa7 vdd la7 vdd 0 std_stage
XLS7 qa7 vdd ls7 vdd 0 std_stage
XLB7 qb7 vdd lb7 vdd 0 std_stage
XLA8 qa8 vdd la8 vdd 0 std_stage
XLS8 qa8 vdd ls8 vdd 0 std_stage
XLB8 qb8 vdd lb8 vdd 0 std_stage
XLA9 qa9 vdd la9 vdd 0 std_stage
XLS9 qa9 vdd ls9 vdd 0 std_stage
XLB9 qb9 vdd lb9 vdd 0 std_stage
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

.tran 1p 3800p 0 1p
.control
set num_threads=1
run
let n = length(time)
let half = 0.5*v(vdd)[n-1]
let t0 = time[0,n-2]
let t1 = time[1,n-1]

* rising clock edges
let v0 = v(mid)[0,n-2]
let v1 = v(mid)[1,n-1]
let mid_up = (v1 ge half) and (v0 lt half)
let mid_at = t0 + (half - v0)*(t1 - t0)/(v1 - v0 + 1 - mid_up)
let v0 = v(fb)[0,n-2]
let v1 = v(fb)[1,n-1]
let fb_up = (v1 ge half) and (v0 lt half)
let fb_at = t0 + (half - v0)*(t1 - t0)/(v1 - v0 + 1 - fb_up)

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
* Every bit must cross exactly once after each toggle, and the settle times start at the clock edge that launched the change.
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
  let launch = vecmax(mid_at*m)
  let load_cycles = max(load_cycles, mean(m)*(n-1))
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
  let m = fb_up*(fb_at gt toggle_at)*(fb_at lt first)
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
