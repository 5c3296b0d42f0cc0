* Detector bench: phase_detector on transistors behind real clock drivers
* The bench script gives the corner, the cells, the PWL sources ref_source and fb_source, and
* period, cycles, first_edge (cycle 0's rising edge in the sources) and stop_at.
.include ../circuits/phase_detector.sp
.csparam supply={vdd}
.csparam period={period}
.csparam cycles={cycles}
.csparam first_edge={first_edge}
.csparam stop_at={stop_at}

.subckt bench_driver IN OUT VDD VSS
Nmp_1 mid IN VDD VDD pmos_rvt l=20n nfin=2
Nmn_1 mid IN VSS VSS nmos_rvt l=20n nfin=2
Nmp_2 OUT mid VDD VDD pmos_rvt l=20n nfin=4
Nmn_2 OUT mid VSS VSS nmos_rvt l=20n nfin=4
Cw_mid mid VSS {cwire*cap_scale}
.ends bench_driver

V_supply vdd 0 {vdd}
R_ref ref_source ref_in {50*res_scale}
R_fb fb_source fb_in {50*res_scale}
X_ref_driver ref_in ref vdd 0 bench_driver
X_fb_driver fb_in fb vdd 0 bench_driver

X_detect ref fb early vdd 0 phase_detector

* REF also feeds the integrator, so FB carries an idle copy of it, loaded by an idle SAFF
X_fb_integrate 0 0 fb idle_sel_a idle_sel_b idle_su_a idle_sd_a idle_su_b idle_sd_b vdd 0 pulse_integrator
X_fb_decide idle_su_a idle_sd_a idle_su_b idle_sd_b idle_sel_a idle_sel_b idle_early vdd 0 saff
* EARLY drives one sampler D pin
Nmp_load early_load early vdd vdd pmos_rvt l=20n nfin=1
Nmn_load early_load early 0 0 nmos_rvt l=20n nfin=1

Cw_ref ref 0 {cwire*cap_scale}
Cw_fb fb 0 {cwire*cap_scale}
Cw_early early 0 {cwire*cap_scale}
Cw_early_load early_load 0 {cwire*cap_scale}
Cw_idle_sel_a idle_sel_a 0 {cwire*cap_scale}
Cw_idle_sel_b idle_sel_b 0 {cwire*cap_scale}
Cw_idle_su_a idle_su_a 0 {cwire*cap_scale}
Cw_idle_sd_a idle_sd_a 0 {cwire*cap_scale}
Cw_idle_su_b idle_su_b 0 {cwire*cap_scale}
Cw_idle_sd_b idle_sd_b 0 {cwire*cap_scale}
Cw_idle_early idle_early 0 {cwire*cap_scale}

* The kit's models often find no DC operating point for the latches, so the run starts from
* rest (uic) with both clocks high, the SAFFs in precharge and the sense nodes charged.
.ic v(x_detect.su_a)={vdd} v(x_detect.sd_a)={vdd} v(x_detect.su_b)={vdd} v(x_detect.sd_b)={vdd}
+ v(idle_su_a)={vdd} v(idle_sd_a)={vdd} v(idle_su_b)={vdd} v(idle_sd_b)={vdd}
.options method=trap
.control
save v(ref) v(fb) v(early) v(x_detect.up) v(x_detect.dn) v(x_detect.sel_a) v(x_detect.x_decide.ck_a)
+ v(x_detect.x_decide.ck_b) v(x_detect.x_pfd.x_up.ended) v(x_detect.x_pfd.x_dn.ended)
tran 0.5p $&stop_at 0 0.5p uic
let half = supply/2
let tenth = supply/10
* both clocks rest high until half a period before cycle 0, so edges are counted from before that
let start = first_edge - 0.75*period

* Each cycle, in ps: EARLY just before the next REF fall, where the samplers read it; each PFD
* block's precharge, from its own clock falling to its ended node within 10 % of ground; REF
* falling to the SAFF clock; the SAFF clock and the select edge against the later pulse end; and
* the next cycle's first pulse start against the select edge.
let cycle = 0
while cycle < cycles
  let rise_count = cycle + 1
  let fall_count = cycle + 2
  meas tran ref_rise when v(ref)=$&half rise=$&rise_count td=$&start
  meas tran ref_fall when v(ref)=$&half fall=$&fall_count td=$&start
  meas tran fb_rise when v(fb)=$&half rise=$&rise_count td=$&start
  meas tran fb_fall when v(fb)=$&half fall=$&fall_count td=$&start
  let read_at = ref_fall + period - 2p
  meas tran early_level find v(early) at=$&read_at
  meas tran up_ready when v(x_detect.x_pfd.x_up.ended)=$&tenth fall=1 td=$&ref_fall
  meas tran dn_ready when v(x_detect.x_pfd.x_dn.ended)=$&tenth fall=1 td=$&fb_fall

  let earlier = ref_rise
  if fb_rise < earlier
    let earlier = fb_rise
  end
  meas tran up_end when v(x_detect.up)=$&half fall=1 td=$&earlier
  meas tran dn_end when v(x_detect.dn)=$&half fall=1 td=$&earlier
  let later_end = up_end
  if dn_end > later_end
    let later_end = dn_end
  end

  * the half whose select falls is the one that has just closed, and its SAFF decides
  meas tran closed when v(x_detect.sel_a)=$&half cross=1 td=$&ref_rise
  let after_close = closed + 5p
  meas tran sel_after find v(x_detect.sel_a) at=$&after_close
  if sel_after < half
    meas tran clock when v(x_detect.x_decide.ck_a)=$&half rise=1 td=$&ref_rise
  else
    meas tran clock when v(x_detect.x_decide.ck_b)=$&half rise=1 td=$&ref_rise
  end
  let open_margin = 1
  if cycle < cycles - 1
    meas tran up_next when v(x_detect.up)=$&half rise=1 td=$&closed
    meas tran dn_next when v(x_detect.dn)=$&half rise=1 td=$&closed
    let open_margin = up_next - closed
    if dn_next < up_next
      let open_margin = dn_next - closed
    end
  end

  let pre_up = (up_ready - ref_fall)*1e12
  let pre_dn = (dn_ready - fb_fall)*1e12
  let clock_delay = (clock - ref_fall)*1e12
  let clock_margin = (clock - later_end)*1e12
  let close_margin = (closed - later_end)*1e12
  let open_margin = open_margin*1e12
  echo "cycle $&cycle $&early_level $&pre_up $&pre_dn $&clock_delay $&clock_margin $&close_margin $&open_margin"
  let cycle = cycle + 1
end
echo detector_run_finished
.endc
