* Phase detector: precharge PFD, alternating pulse integrator and SAFF pair
.subckt phase_detector REF FB EARLY VDD VSS
X_pfd REF FB UP DN VDD VSS pfd
X_integrate UP DN REF SEL_A SEL_B SU_A SD_A SU_B SD_B VDD VSS pulse_integrator
X_decide SU_A SD_A SU_B SD_B SEL_A SEL_B EARLY VDD VSS saff

Cw_up UP VSS {cwire*cap_scale}
Cw_dn DN VSS {cwire*cap_scale}
Cw_sel_a SEL_A VSS {cwire*cap_scale}
Cw_sel_b SEL_B VSS {cwire*cap_scale}
Cw_su_a SU_A VSS {cwire*cap_scale}
Cw_sd_a SD_A VSS {cwire*cap_scale}
Cw_su_b SU_B VSS {cwire*cap_scale}
Cw_sd_b SD_B VSS {cwire*cap_scale}
.ends phase_detector
