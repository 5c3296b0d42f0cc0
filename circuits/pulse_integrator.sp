* Matched pulse integrator for the detector
.subckt pulse_integrator UP DN REF SU SD VDD VSS
X_ref_in REF VDD ref_b VDD VSS std_stage
Cw_ref_b ref_b VSS {cwire*cap_scale}

* Reset pulse
* We reset SU and SD with a short pulse about five stages after REF falls, once the SAFF
* (clocked on REF falling) has decided, and end it before the next pulses near lock. Holding
* the reset for all of REF low would wipe a DN pulse that starts while REF is still low,
* as it does whenever FB leads.
MP_d1 d1 ref_b VDD VDD pmos_rvt l=20n nfin=1
MN_d1 d1 ref_b VSS VSS nmos_rvt l=20n nfin=1
MP_d2 d2 d1 VDD VDD pmos_rvt l=20n nfin=1
MN_d2 d2 d1 VSS VSS nmos_rvt l=20n nfin=1
MP_d3 d3 d2 VDD VDD pmos_rvt l=20n nfin=1
MN_d3 d3 d2 VSS VSS nmos_rvt l=20n nfin=1
MP_arm arm d3 VDD VDD pmos_rvt l=20n nfin=1
MN_arm arm d3 VSS VSS nmos_rvt l=20n nfin=1
MP_w1 w1 arm VDD VDD pmos_rvt l=20n nfin=1
MN_w1 w1 arm VSS VSS nmos_rvt l=20n nfin=1
MP_w2 w2 w1 VDD VDD pmos_rvt l=20n nfin=1
MN_w2 w2 w1 VSS VSS nmos_rvt l=20n nfin=1
MP_stop stop w2 VDD VDD pmos_rvt l=20n nfin=1
MN_stop stop w2 VSS VSS nmos_rvt l=20n nfin=1
MP_pulse_a pulse_b arm VDD VDD pmos_rvt l=20n nfin=1
MP_pulse_s pulse_b stop VDD VDD pmos_rvt l=20n nfin=1
MN_pulse_a pulse_b arm pulse_n VSS nmos_rvt l=20n nfin=2
MN_pulse_s pulse_n stop VSS VSS nmos_rvt l=20n nfin=2
MP_rst rst pulse_b VDD VDD pmos_rvt l=20n nfin=2
MN_rst rst pulse_b VSS VSS nmos_rvt l=20n nfin=2
* drives 24 fins of reset gate
MP_rst_b rst_b rst VDD VDD pmos_rvt l=20n nfin=4
MN_rst_b rst_b rst VSS VSS nmos_rvt l=20n nfin=4
Cw_d1 d1 VSS {cwire*cap_scale}
Cw_d2 d2 VSS {cwire*cap_scale}
Cw_d3 d3 VSS {cwire*cap_scale}
Cw_arm arm VSS {cwire*cap_scale}
Cw_w1 w1 VSS {cwire*cap_scale}
Cw_w2 w2 VSS {cwire*cap_scale}
Cw_stop stop VSS {cwire*cap_scale}
Cw_pulse_b pulse_b VSS {cwire*cap_scale}
Cw_pulse_n pulse_n VSS {cwire*cap_scale}
Cw_rst rst VSS {cwire*cap_scale}
Cw_rst_b rst_b VSS {cwire*cap_scale}

* Sense node reset
* 12 fins a side bring the last cycle's difference down by e^5 within the pulse
MP_rsu1 SU rst_b VDD VDD pmos_rvt l=20n nfin=4
MP_rsu2 SU rst_b VDD VDD pmos_rvt l=20n nfin=4
MP_rsu3 SU rst_b VDD VDD pmos_rvt l=20n nfin=4
MP_rsd1 SD rst_b VDD VDD pmos_rvt l=20n nfin=4
MP_rsd2 SD rst_b VDD VDD pmos_rvt l=20n nfin=4
MP_rsd3 SD rst_b VDD VDD pmos_rvt l=20n nfin=4

* Sense capacitors
* with four stacks this gives about 18 mV/ps at tt and keeps SU and SD near 0.45 V or more at zero error
C_su SU VSS {5f*cap_scale}
C_sd SD VSS {5f*cap_scale}

* UP discharge
* four repeated stacks, so device offsets average, and stacked to halve the current
MN_u1a SU UP u1 VSS nmos_rvt l=20n nfin=1
MN_u1b u1 UP VSS VSS nmos_rvt l=20n nfin=1
MN_u2a SU UP u2 VSS nmos_rvt l=20n nfin=1
MN_u2b u2 UP VSS VSS nmos_rvt l=20n nfin=1
MN_u3a SU UP u3 VSS nmos_rvt l=20n nfin=1
MN_u3b u3 UP VSS VSS nmos_rvt l=20n nfin=1
MN_u4a SU UP u4 VSS nmos_rvt l=20n nfin=1
MN_u4b u4 UP VSS VSS nmos_rvt l=20n nfin=1
Cw_u1 u1 VSS {cwire*cap_scale}
Cw_u2 u2 VSS {cwire*cap_scale}
Cw_u3 u3 VSS {cwire*cap_scale}
Cw_u4 u4 VSS {cwire*cap_scale}

* DN discharge
MN_d1a SD DN n1 VSS nmos_rvt l=20n nfin=1
MN_d1b n1 DN VSS VSS nmos_rvt l=20n nfin=1
MN_d2a SD DN n2 VSS nmos_rvt l=20n nfin=1
MN_d2b n2 DN VSS VSS nmos_rvt l=20n nfin=1
MN_d3a SD DN n3 VSS nmos_rvt l=20n nfin=1
MN_d3b n3 DN VSS VSS nmos_rvt l=20n nfin=1
MN_d4a SD DN n4 VSS nmos_rvt l=20n nfin=1
MN_d4b n4 DN VSS VSS nmos_rvt l=20n nfin=1
Cw_n1 n1 VSS {cwire*cap_scale}
Cw_n2 n2 VSS {cwire*cap_scale}
Cw_n3 n3 VSS {cwire*cap_scale}
Cw_n4 n4 VSS {cwire*cap_scale}
.ends pulse_integrator
