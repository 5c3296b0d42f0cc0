* Detector bench: phase_detector on transistors behind real clock drivers
* The bench script gives the corner, the cells, the PWL sources ref_source, fb_source and
* window_source, and period, frames, frame_cycles, first_edge (frame 0's first REF rise in the
* sources), stop_at and max_step.
.include ../circuits/phase_detector.sp
.csparam supply={vdd}
.csparam period={period}
.csparam frames={frames}
.csparam frame_cycles={frame_cycles}
.csparam first_edge={first_edge}
.csparam stop_at={stop_at}
.csparam max_step={max_step}

.subckt bench_driver IN OUT VDD VSS
Nmp_1 mid IN VDD VDD pmos_rvt l=20n nfin=2
Nmn_1 mid IN VSS VSS nmos_rvt l=20n nfin=2
Nmp_2 OUT mid VDD VDD pmos_rvt l=20n nfin=4
Nmn_2 OUT mid VSS VSS nmos_rvt l=20n nfin=4
Cw_mid mid VSS {cwire*cap_scale}
.ends bench_driver

* FB's edge as the core gives it: the half-line's NOR output stage, whose input is slowed by a
* stand-in for the fine load on back0. With 4.5 fF FB rises in 6.7 ps (20-80 %) at tt and REF in
* 2.8 ps, about the 3.7 ps apart of the core's FB and CLKBI, which carry more load.
.subckt core_edge_driver IN OUT VDD VSS
Nmp_1 mid IN VDD VDD pmos_rvt l=20n nfin=2
Nmn_1 mid IN VSS VSS nmos_rvt l=20n nfin=2
C_fine mid VSS {4.5f*cap_scale}
Nmp_gate stack VSS VDD VDD pmos_lvt l=20n nfin=12
Nmp_out_a OUT mid stack VDD pmos_lvt l=20n nfin=1
Nmp_out_b OUT mid stack VDD pmos_lvt l=20n nfin=1
Nmp_out_c OUT mid stack VDD pmos_lvt l=20n nfin=1
Nmp_out_d OUT mid stack VDD pmos_lvt l=20n nfin=1
Nmp_out_e OUT mid stack VDD pmos_lvt l=20n nfin=1
Nmn_out_a OUT mid VSS VSS nmos_lvt l=20n nfin=1
Nmn_out_b OUT mid VSS VSS nmos_lvt l=20n nfin=1
Nmn_out_c OUT mid VSS VSS nmos_lvt l=20n nfin=1
Nmn_hold OUT VSS VSS VSS nmos_lvt l=20n nfin=1
Cw_mid mid VSS {cwire*cap_scale}
Cw_stack stack VSS {cwire*cap_scale}
.ends core_edge_driver

V_supply vdd 0 {vdd}
R_ref ref_source ref_in {50*res_scale}
R_fb fb_source fb_in {50*res_scale}
R_window window_source window_in {50*res_scale}
X_ref_driver ref_in ref vdd 0 bench_driver
.if (core_edge == 1)
X_fb_driver fb_in fb vdd 0 core_edge_driver
.else
X_fb_driver fb_in fb vdd 0 bench_driver
.endif
X_window_driver window_in window vdd 0 bench_driver

X_detect ref fb window early vdd 0 phase_detector

* EARLY drives one sampler D pin
Nmp_load early_load early vdd vdd pmos_rvt l=20n nfin=1
Nmn_load early_load early 0 0 nmos_rvt l=20n nfin=1

Cw_ref ref 0 {cwire*cap_scale}
Cw_fb fb 0 {cwire*cap_scale}
Cw_window window 0 {cwire*cap_scale}
Cw_early early 0 {cwire*cap_scale}
Cw_early_load early_load 0 {cwire*cap_scale}

* The kit's models find no DC operating point for the latches, so the run starts from rest
* (uic) with the sense nodes charged. Frame 0 is not judged.
.ic v(x_detect.su)={vdd} v(x_detect.sd)={vdd}
.options method=trap
.control
set num_threads=1
save v(ref) v(fb) v(x_detect.ref_clock) v(x_detect.fb_clock) v(early) v(x_detect.up) v(x_detect.dn) v(x_detect.open) v(x_detect.first)
+ v(x_detect.second) v(x_detect.x_pfd.ref_a) v(x_detect.x_pfd.fb_b) v(x_detect.x_pfd.fb_a) v(x_detect.x_pfd.ref_b)
+ v(x_detect.decide)
+ v(x_detect.x_pfd.x_up.ready) v(x_detect.x_pfd.x_dn.ready)
tran $&max_step $&stop_at 0 $&max_step uic
let half = supply/2
let tenth = supply/10
let nine_tenths = supply - tenth

* 20-80 % rise of both pins and FB's lag behind REF, in ps, in frame 0's third cycle, where the
* drivers have left their start from rest
let low = 0.2*supply
let high = 0.8*supply
let search = first_edge + 1.6*period
meas tran ref_low when v(ref)=$&low rise=1 td=$&search
meas tran ref_high when v(ref)=$&high rise=1 td=$&search
meas tran fb_low when v(fb)=$&low rise=1 td=$&search
meas tran fb_high when v(fb)=$&high rise=1 td=$&search
meas tran ref_middle when v(ref)=$&half rise=1 td=$&search
meas tran fb_middle when v(fb)=$&half rise=1 td=$&search
let ref_edge = (ref_high - ref_low)*1e12
let fb_edge = (fb_high - fb_low)*1e12
let fb_lag = (fb_middle - ref_middle)*1e12
echo "edges $&ref_edge $&fb_edge $&fb_lag"

* Each frame has frame_cycles REF cycles k = 0, 1, ...; the integrator opens after cycle 0,
* takes the pulses of cycles 1 and 2 (swapped in cycle 2) and decides when cycle 2's REF falls,
* and the samplers read EARLY when cycle 3's REF falls. Every time is printed in ps, one row per
* frame. A failed meas keeps its old value, so each one starts at the impossible time -7 s and
* the last column counts those still there.
let frame = 0
while frame < frames
  let base = first_edge + frame*frame_cycles*period
  let ref_pin_rise0 = -7
  let fb_pin_rise0 = -7
  let ref_pin_rise1 = -7
  let fb_pin_rise1 = -7
  let ref_pin_fall1 = -7
  let fb_pin_fall1 = -7
  let ref_pin_rise2 = -7
  let fb_pin_rise2 = -7
  let ref_pin_fall2 = -7
  let ref_pin_rise3 = -7
  let ref_pin_fall3 = -7
  let ref_rise0 = -7
  let fb_rise0 = -7
  let ref_fall0 = -7
  let ref_rise1 = -7
  let fb_rise1 = -7
  let ref_fall1 = -7
  let fb_fall1 = -7
  let ref_rise2 = -7
  let fb_rise2 = -7
  let ref_fall2 = -7
  let up_start1 = -7
  let dn_start1 = -7
  let up_start2 = -7
  let dn_start2 = -7
  let up_ready = -7
  let dn_ready = -7
  let open_rise = -7
  let first_fall = -7
  let second_rise = -7
  let ref_a_fall = -7
  let fb_b_fall = -7
  let fb_a_rise = -7
  let ref_b_rise = -7
  let decide_rise = -7
  let early_level = -7
  let early_before = -7
  let early_low = -7
  let early_high = -7

  * clock edges at the pins
  let search = base - 0.4*period
  meas tran ref_pin_rise0 when v(ref)=$&half rise=1 td=$&search
  meas tran fb_pin_rise0 when v(fb)=$&half rise=1 td=$&search
  let search = search + period
  meas tran ref_pin_rise1 when v(ref)=$&half rise=1 td=$&search
  meas tran fb_pin_rise1 when v(fb)=$&half rise=1 td=$&search
  meas tran ref_pin_fall1 when v(ref)=$&half fall=1 td=$&ref_pin_rise1
  meas tran fb_pin_fall1 when v(fb)=$&half fall=1 td=$&fb_pin_rise1
  let search = search + period
  meas tran ref_pin_rise2 when v(ref)=$&half rise=1 td=$&search
  meas tran fb_pin_rise2 when v(fb)=$&half rise=1 td=$&search
  meas tran ref_pin_fall2 when v(ref)=$&half fall=1 td=$&ref_pin_rise2
  let search = search + period
  meas tran ref_pin_rise3 when v(ref)=$&half rise=1 td=$&search
  meas tran ref_pin_fall3 when v(ref)=$&half fall=1 td=$&ref_pin_rise3

  * The same edges where they enter the swap gates, each the first after its pin edge. The
  * pulses, the swap and the window are timed against these, the precharge and EARLY against
  * the pins.
  meas tran ref_rise0 when v(x_detect.ref_clock)=$&half rise=1 td=$&ref_pin_rise0
  meas tran fb_rise0 when v(x_detect.fb_clock)=$&half rise=1 td=$&fb_pin_rise0
  meas tran ref_fall0 when v(x_detect.ref_clock)=$&half fall=1 td=$&ref_rise0
  meas tran ref_rise1 when v(x_detect.ref_clock)=$&half rise=1 td=$&ref_pin_rise1
  meas tran fb_rise1 when v(x_detect.fb_clock)=$&half rise=1 td=$&fb_pin_rise1
  meas tran ref_fall1 when v(x_detect.ref_clock)=$&half fall=1 td=$&ref_rise1
  meas tran fb_fall1 when v(x_detect.fb_clock)=$&half fall=1 td=$&fb_rise1
  meas tran ref_rise2 when v(x_detect.ref_clock)=$&half rise=1 td=$&ref_pin_rise2
  meas tran fb_rise2 when v(x_detect.fb_clock)=$&half rise=1 td=$&fb_pin_rise2
  meas tran ref_fall2 when v(x_detect.ref_clock)=$&half fall=1 td=$&ref_rise2

  * later pulse end of cycles 0, 1 and 2: each block's fall after the earlier clock rise, or
  * that rise itself where a block gave no pulse before the cycle's REF fall ended it
  let cycle = 0
  while cycle < 3
    let earlier = ref_rise0
    let latest = ref_fall0
    if cycle = 1
      let earlier = ref_rise1
      let latest = ref_fall1
    end
    if cycle = 2
      let earlier = ref_rise2
      let latest = ref_fall2
    end
    if cycle = 0
      if fb_rise0 < earlier
        let earlier = fb_rise0
      end
    end
    if cycle = 1
      if fb_rise1 < earlier
        let earlier = fb_rise1
      end
    end
    if cycle = 2
      if fb_rise2 < earlier
        let earlier = fb_rise2
      end
    end
    let later = earlier
    let peak = -7
    meas tran peak max v(x_detect.up) from=$&earlier to=$&latest
    if peak > half
      let pulse_end = -7
      meas tran pulse_end when v(x_detect.up)=$&half fall=1 td=$&earlier
      let later = pulse_end
    end
    let peak = -7
    meas tran peak max v(x_detect.dn) from=$&earlier to=$&latest
    if peak > half
      let pulse_end = -7
      meas tran pulse_end when v(x_detect.dn)=$&half fall=1 td=$&earlier
      if pulse_end > later
        let later = pulse_end
      end
      if pulse_end = -7
        let later = -7
      end
    end
    if cycle = 0
      let later_end0 = later
    end
    if cycle = 1
      let later_end1 = later
    end
    if cycle = 2
      let later_end2 = later
    end
    let cycle = cycle + 1
  end

  * first pulse starts of cycles 1 and 2, counted from the REF fall before them
  meas tran up_start1 when v(x_detect.up)=$&half rise=1 td=$&ref_fall0
  meas tran dn_start1 when v(x_detect.dn)=$&half rise=1 td=$&ref_fall0
  meas tran up_start2 when v(x_detect.up)=$&half rise=1 td=$&ref_fall1
  meas tran dn_start2 when v(x_detect.dn)=$&half rise=1 td=$&ref_fall1

  * precharge after cycle 1, from the earlier clock fall
  let earlier_fall = ref_pin_fall1
  if fb_pin_fall1 < earlier_fall
    let earlier_fall = fb_pin_fall1
  end
  meas tran up_ready when v(x_detect.x_pfd.x_up.ready)=$&nine_tenths rise=1 td=$&earlier_fall
  meas tran dn_ready when v(x_detect.x_pfd.x_dn.ready)=$&nine_tenths rise=1 td=$&earlier_fall

  * window and swap edges
  meas tran open_rise when v(x_detect.open)=$&half rise=1 td=$&ref_fall0
  meas tran first_fall when v(x_detect.first)=$&half fall=1 td=$&ref_fall1
  meas tran second_rise when v(x_detect.second)=$&half rise=1 td=$&ref_fall1
  meas tran ref_a_fall when v(x_detect.x_pfd.ref_a)=$&half fall=1 td=$&ref_fall1
  meas tran fb_b_fall when v(x_detect.x_pfd.fb_b)=$&half fall=1 td=$&ref_fall1
  meas tran fb_a_rise when v(x_detect.x_pfd.fb_a)=$&half rise=1 td=$&ref_fall1
  meas tran ref_b_rise when v(x_detect.x_pfd.ref_b)=$&half rise=1 td=$&ref_fall1
  meas tran decide_rise when v(x_detect.decide)=$&half rise=1 td=$&ref_fall2

  * EARLY where the samplers read it, its settling, and its hold until the next decision
  let read_at = ref_pin_fall3 - 2p
  meas tran early_level find v(early) at=$&read_at
  meas tran early_before find v(early) at=$&ref_pin_fall2
  let settle = 0
  let read_margin = 0
  if (early_before - half)*(early_level - half) < 0
    let early_cross = -7
    meas tran early_cross when v(early)=$&half cross=1 td=$&ref_pin_fall2
    let settle = (early_cross - ref_pin_fall2)*1e12
    let read_margin = (ref_pin_fall3 - early_cross)*1e12
  end
  let hold_to = base + (frame_cycles + 2.5)*period
  if hold_to > stop_at
    let hold_to = stop_at
  end
  meas tran early_low min v(early) from=$&read_at to=$&hold_to
  meas tran early_high max v(early) from=$&read_at to=$&hold_to

  * release: after cycle 0's pulses, before cycle 1's
  let start = up_start1
  if dn_start1 < start
    let start = dn_start1
  end
  let release_before = (open_rise - later_end0)*1e12
  let release_after = (start - open_rise)*1e12

  * swap: after cycle 1's pulses; each crossed gate closed before its new clock's edge in
  * cycle 2 and the second-cycle switches before cycle 2's first pulse; and each block
  * precharged before its new own clock rises
  let swap_start = first_fall
  if ref_a_fall < swap_start
    let swap_start = ref_a_fall
  end
  if fb_b_fall < swap_start
    let swap_start = fb_b_fall
  end
  let swap_early = (swap_start - later_end1)*1e12
  let start = up_start2
  if dn_start2 < start
    let start = dn_start2
  end
  let swap_late = (start - second_rise)*1e12
  if (fb_rise2 - fb_a_rise)*1e12 < swap_late
    let swap_late = (fb_rise2 - fb_a_rise)*1e12
  end
  if (ref_rise2 - ref_b_rise)*1e12 < swap_late
    let swap_late = (ref_rise2 - ref_b_rise)*1e12
  end
  let swap_precharge = (fb_rise2 - up_ready)*1e12
  if (ref_rise2 - dn_ready)*1e12 < swap_precharge
    let swap_precharge = (ref_rise2 - dn_ready)*1e12
  end

  * decision after cycle 2's pulses
  let clock_delay = (decide_rise - ref_pin_fall2)*1e12
  let clock_margin = (decide_rise - later_end2)*1e12
  let pre_up = (up_ready - ref_pin_fall1)*1e12
  let pre_dn = (dn_ready - fb_pin_fall1)*1e12

  let missing = (ref_pin_rise0 eq -7) + (fb_pin_rise0 eq -7) + (ref_pin_rise1 eq -7) + (fb_pin_rise1 eq -7)
  let missing = missing + (ref_pin_fall1 eq -7) + (fb_pin_fall1 eq -7) + (ref_pin_rise2 eq -7) + (fb_pin_rise2 eq -7)
  let missing = missing + (ref_pin_fall2 eq -7) + (ref_pin_rise3 eq -7) + (ref_pin_fall3 eq -7)
  let missing = missing + (ref_rise0 eq -7) + (fb_rise0 eq -7) + (ref_fall0 eq -7) + (ref_rise1 eq -7) + (fb_rise1 eq -7)
  let missing = missing + (ref_fall1 eq -7) + (fb_fall1 eq -7) + (ref_rise2 eq -7) + (fb_rise2 eq -7) + (ref_fall2 eq -7)
  let missing = missing + (later_end0 eq -7) + (later_end1 eq -7) + (later_end2 eq -7)
  let missing = missing + (up_start1 eq -7) + (dn_start1 eq -7) + (up_start2 eq -7) + (dn_start2 eq -7) + (up_ready eq -7)
  let missing = missing + (dn_ready eq -7) + (open_rise eq -7) + (first_fall eq -7) + (second_rise eq -7) + (ref_a_fall eq -7)
  let missing = missing + (fb_b_fall eq -7) + (fb_a_rise eq -7) + (ref_b_rise eq -7) + (decide_rise eq -7) + (early_level eq -7)
  let missing = missing + (early_before eq -7) + (early_low eq -7) + (early_high eq -7) + (settle lt -1e6)
  echo "frame $&frame $&early_level $&early_low $&early_high $&settle $&read_margin $&pre_up $&pre_dn $&clock_delay $&clock_margin $&swap_early $&swap_late $&swap_precharge $&release_before $&release_after $&missing"
  let frame = frame + 1
end
echo detector_run_finished
.endc
