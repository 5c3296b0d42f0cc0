* Alternating pulse integrator for the detector
* Two matched halves take turns, one reference cycle each, chosen by a REF/2 divider that
* toggles after REF falls, between one cycle's pulses and the next. While one half integrates,
* the other holds its sense nodes for its SAFF and is then reset, so integrating, deciding and
* resetting each get a whole period.
.subckt pulse_integrator UP DN REF SEL_A SEL_B SU_A SD_A SU_B SD_B VDD VSS
* REF enters through two input stages, one for the divider and one for the resets
X_ref_in REF VDD ref_b VDD VSS std_stage
X_ref_clock REF VDD ref_clock_b VDD VSS std_stage
Cw_ref_b ref_b VSS {cwire*cap_scale}
Cw_ref_clock_b ref_clock_b VSS {cwire*cap_scale}

* REF/2 select
X_toggle ref_clock_b state state_b VDD VSS select_toggle
Cw_state state VSS {cwire*cap_scale}
Cw_state_b state_b VSS {cwire*cap_scale}
* 3+3 fins: each select drives eight stack gates, a reset gate and a SAFF clock inverter
MP_sel_a SEL_A state_b VDD VDD pmos_rvt l=20n nfin=3
MN_sel_a SEL_A state_b VSS VSS nmos_rvt l=20n nfin=3
MP_sel_b SEL_B state VDD VDD pmos_rvt l=20n nfin=3
MN_sel_b SEL_B state VSS VSS nmos_rvt l=20n nfin=3

* Reset timing
* Each half's reset waits two more stages after REF rises, so that its SAFF, clocked when the
* half closed, has resolved even a sub-millivolt input before the sense nodes move. Small
* devices, since only the delay matters.
MP_late1 ref_late ref_b VDD VDD pmos_rvt l=20n nfin=1
MN_late1 ref_late ref_b VSS VSS nmos_rvt l=20n nfin=1
MP_late2 ref_late_b ref_late VDD VDD pmos_rvt l=20n nfin=2
MN_late2 ref_late_b ref_late VSS VSS nmos_rvt l=20n nfin=2
Cw_ref_late ref_late VSS {cwire*cap_scale}
Cw_ref_late_b ref_late_b VSS {cwire*cap_scale}

X_half_a UP DN SEL_A ref_late_b SU_A SD_A VDD VSS integrator_half
X_half_b UP DN SEL_B ref_late_b SU_B SD_B VDD VSS integrator_half
.ends pulse_integrator

* One integrator half: discharges SU and SD while SEL is high, resets them while REF is high
* and SEL is low
.subckt integrator_half UP DN SEL REF_B SU SD VDD VSS

* Reset
* 2-fin series pull-up, so the NOR's rising edge keeps up with its falling one
MP_rst_ref rst_mid REF_B VDD VDD pmos_rvt l=20n nfin=2
MP_rst_sel rst SEL rst_mid VDD pmos_rvt l=20n nfin=2
MN_rst_ref rst REF_B VSS VSS nmos_rvt l=20n nfin=1
MN_rst_sel rst SEL VSS VSS nmos_rvt l=20n nfin=1
Cw_rst_mid rst_mid VSS {cwire*cap_scale}
Cw_rst rst VSS {cwire*cap_scale}
* drives 24 fins of reset gate
MP_rst_b rst_b rst VDD VDD pmos_rvt l=20n nfin=4
MN_rst_b rst_b rst VSS VSS nmos_rvt l=20n nfin=4
Cw_rst_b rst_b VSS {cwire*cap_scale}

* Sense node reset
* 12 fins a side, far more than the 100 ps of REF high at 5.0 GHz needs
MP_rsu1 SU rst_b VDD VDD pmos_rvt l=20n nfin=4
MP_rsu2 SU rst_b VDD VDD pmos_rvt l=20n nfin=4
MP_rsu3 SU rst_b VDD VDD pmos_rvt l=20n nfin=4
MP_rsd1 SD rst_b VDD VDD pmos_rvt l=20n nfin=4
MP_rsd2 SD rst_b VDD VDD pmos_rvt l=20n nfin=4
MP_rsd3 SD rst_b VDD VDD pmos_rvt l=20n nfin=4

* Sense capacitors
* 6 fF keeps SU and SD above 0.42 V at zero error at ss with doubled wire, where the SAFF
* input pair still resolves 1 mV within 55 ps, and gives about 11 mV/ps
C_su SU VSS {6f*cap_scale}
C_sd SD VSS {6f*cap_scale}

* UP discharge
* Four repeated single-fin stacks, so device offsets average. SEL sits next to the sense node,
* so the idle half's stack nodes are discharged by the other half's pulses and never draw
* charge from a held sense node.
MN_u1s SU SEL u1 VSS nmos_rvt l=20n nfin=1
MN_u1p u1 UP VSS VSS nmos_rvt l=20n nfin=1
MN_u2s SU SEL u2 VSS nmos_rvt l=20n nfin=1
MN_u2p u2 UP VSS VSS nmos_rvt l=20n nfin=1
MN_u3s SU SEL u3 VSS nmos_rvt l=20n nfin=1
MN_u3p u3 UP VSS VSS nmos_rvt l=20n nfin=1
MN_u4s SU SEL u4 VSS nmos_rvt l=20n nfin=1
MN_u4p u4 UP VSS VSS nmos_rvt l=20n nfin=1
Cw_u1 u1 VSS {cwire*cap_scale}
Cw_u2 u2 VSS {cwire*cap_scale}
Cw_u3 u3 VSS {cwire*cap_scale}
Cw_u4 u4 VSS {cwire*cap_scale}

* DN discharge
MN_d1s SD SEL n1 VSS nmos_rvt l=20n nfin=1
MN_d1p n1 DN VSS VSS nmos_rvt l=20n nfin=1
MN_d2s SD SEL n2 VSS nmos_rvt l=20n nfin=1
MN_d2p n2 DN VSS VSS nmos_rvt l=20n nfin=1
MN_d3s SD SEL n3 VSS nmos_rvt l=20n nfin=1
MN_d3p n3 DN VSS VSS nmos_rvt l=20n nfin=1
MN_d4s SD SEL n4 VSS nmos_rvt l=20n nfin=1
MN_d4p n4 DN VSS VSS nmos_rvt l=20n nfin=1
Cw_n1 n1 VSS {cwire*cap_scale}
Cw_n2 n2 VSS {cwire*cap_scale}
Cw_n3 n3 VSS {cwire*cap_scale}
Cw_n4 n4 VSS {cwire*cap_scale}
.ends integrator_half

* TSPC flop with its inverted output fed back, toggling on CK rising
* 2 fins throughout, to place the select edges within about 60 ps of REF falling at ss
.subckt select_toggle CK Q QB VDD VSS

* input stage, transparent while CK is low
MP_a1 a1 QB VDD VDD pmos_rvt l=20n nfin=2
MP_a2 x CK a1 VDD pmos_rvt l=20n nfin=2
MN_a x QB VSS VSS nmos_rvt l=20n nfin=2
Cw_a1 a1 VSS {cwire*cap_scale}
Cw_x x VSS {cwire*cap_scale}

* precharged stage, evaluates while CK is high
MP_b y CK VDD VDD pmos_rvt l=20n nfin=2
MN_b1 y x b1 VSS nmos_rvt l=20n nfin=2
MN_b2 b1 CK VSS VSS nmos_rvt l=20n nfin=2
Cw_y y VSS {cwire*cap_scale}
Cw_b1 b1 VSS {cwire*cap_scale}

* output stage, holds QB while CK is low
MP_c QB y VDD VDD pmos_rvt l=20n nfin=2
MN_c1 QB CK c1 VSS nmos_rvt l=20n nfin=2
MN_c2 c1 y VSS VSS nmos_rvt l=20n nfin=2
Cw_c1 c1 VSS {cwire*cap_scale}

* static output, which also feeds the input stage back
MP_q Q QB VDD VDD pmos_rvt l=20n nfin=2
MN_q Q QB VSS VSS nmos_rvt l=20n nfin=2
.ends select_toggle
