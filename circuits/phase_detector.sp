* Phase detector: swapped precharge PFD, two-cycle pulse integrator and SAFF in a window
.subckt phase_detector REF FB WINDOW EARLY VDD VSS
X_window REF FB WINDOW REF_B_B FB_A_B OPEN FIRST SECOND ARM ARM_B DECIDE VDD VSS detector_window
X_pfd REF FB ARM ARM_B REF_B_B FB_A_B UP DN VDD VSS pfd
X_integrate UP DN OPEN FIRST SECOND SU SD VDD VSS pulse_integrator
X_decide SU SD DECIDE EARLY VDD VSS saff

Cw_up UP VSS {cwire*cap_scale}
Cw_dn DN VSS {cwire*cap_scale}
Cw_open OPEN VSS {cwire*cap_scale}
Cw_first FIRST VSS {cwire*cap_scale}
Cw_second SECOND VSS {cwire*cap_scale}
Cw_arm ARM VSS {cwire*cap_scale}
Cw_arm_b ARM_B VSS {cwire*cap_scale}
Cw_ref_b_b REF_B_B VSS {cwire*cap_scale}
Cw_fb_a_b FB_A_B VSS {cwire*cap_scale}
Cw_decide DECIDE VSS {cwire*cap_scale}
Cw_su SU VSS {cwire*cap_scale}
Cw_sd SD VSS {cwire*cap_scale}
.ends phase_detector
