* Precharge phase-frequency detector
* Two identical blocks with no reset path between them, after the precharge PFD in the
* survey of phase frequency detector designs (Section III) and the high-speed PFD of
* Low Power and Low Jitter Phase Frequency Detector for Phase Lock Loop (Section 2.3).
* Each block's seen node is precharged low while both clocks are low and set once both
* are high. The output stage is held low while its own clock is low, goes high on that
* clock's edge and falls two inverters after seen is set, so at zero error UP and DN are
* equal full-swing pulses.
.subckt pfd REF FB UP DN VDD VSS
X_ref_in REF VDD ref_b VDD VSS std_stage
X_fb_in FB VDD fb_b VDD VSS std_stage
Cw_ref_b ref_b VSS {cwire*cap_scale}
Cw_fb_b fb_b VSS {cwire*cap_scale}

* UP block, evaluates on REF
MP_up_set_e up_set ref_b VDD VDD pmos_rvt l=20n nfin=2
MP_up_set_r up_seen fb_b up_set VDD pmos_rvt l=20n nfin=2
MN_up_clr_e up_seen ref_b up_clr VSS nmos_rvt l=20n nfin=2
MN_up_clr_r up_clr fb_b VSS VSS nmos_rvt l=20n nfin=2
* skewed: strong on the precharge edge, weak on the set edge that ends the pulse
MP_up_hold1 up_seen_b up_seen VDD VDD pmos_rvt l=20n nfin=3
MN_up_hold1 up_seen_b up_seen VSS VSS nmos_rvt l=20n nfin=1
MP_up_hold2 up_ended up_seen_b VDD VDD pmos_rvt l=20n nfin=1
MN_up_hold2 up_ended up_seen_b VSS VSS nmos_rvt l=20n nfin=3
* series pull-up drives the eight integrator gates
MP_up_eval_e up_pull ref_b VDD VDD pmos_rvt l=20n nfin=3
MP_up_eval_s UP up_ended up_pull VDD pmos_rvt l=20n nfin=3
MN_up_pre UP ref_b VSS VSS nmos_rvt l=20n nfin=1
MN_up_end UP up_ended VSS VSS nmos_rvt l=20n nfin=1
Cw_up_set up_set VSS {cwire*cap_scale}
Cw_up_seen up_seen VSS {cwire*cap_scale}
Cw_up_clr up_clr VSS {cwire*cap_scale}
Cw_up_seen_b up_seen_b VSS {cwire*cap_scale}
Cw_up_ended up_ended VSS {cwire*cap_scale}
Cw_up_pull up_pull VSS {cwire*cap_scale}

* DN block, evaluates on FB
MP_dn_set_e dn_set fb_b VDD VDD pmos_rvt l=20n nfin=2
MP_dn_set_r dn_seen ref_b dn_set VDD pmos_rvt l=20n nfin=2
MN_dn_clr_e dn_seen fb_b dn_clr VSS nmos_rvt l=20n nfin=2
MN_dn_clr_r dn_clr ref_b VSS VSS nmos_rvt l=20n nfin=2
* skewed: strong on the precharge edge, weak on the set edge that ends the pulse
MP_dn_hold1 dn_seen_b dn_seen VDD VDD pmos_rvt l=20n nfin=3
MN_dn_hold1 dn_seen_b dn_seen VSS VSS nmos_rvt l=20n nfin=1
MP_dn_hold2 dn_ended dn_seen_b VDD VDD pmos_rvt l=20n nfin=1
MN_dn_hold2 dn_ended dn_seen_b VSS VSS nmos_rvt l=20n nfin=3
* series pull-up drives the eight integrator gates
MP_dn_eval_e dn_pull fb_b VDD VDD pmos_rvt l=20n nfin=3
MP_dn_eval_s DN dn_ended dn_pull VDD pmos_rvt l=20n nfin=3
MN_dn_pre DN fb_b VSS VSS nmos_rvt l=20n nfin=1
MN_dn_end DN dn_ended VSS VSS nmos_rvt l=20n nfin=1
Cw_dn_set dn_set VSS {cwire*cap_scale}
Cw_dn_seen dn_seen VSS {cwire*cap_scale}
Cw_dn_clr dn_clr VSS {cwire*cap_scale}
Cw_dn_seen_b dn_seen_b VSS {cwire*cap_scale}
Cw_dn_ended dn_ended VSS {cwire*cap_scale}
Cw_dn_pull dn_pull VSS {cwire*cap_scale}
.ends pfd
