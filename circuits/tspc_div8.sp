* Divide-by-8 controller clock
.subckt tspc_div8 CK DIVCLK VDD VSS

* clock entry
X_entry CK VDD ck_n VDD VSS std_stage
Cw_ck_n ck_n VSS {cwire*cap_scale}
* 2+2 fins for the first stage's three clock gates
MP_clock clock ck_n VDD VDD pmos_rvt l=20n nfin=2
MN_clock clock ck_n VSS VSS nmos_rvt l=20n nfin=2
Cw_clock clock VSS {cwire*cap_scale}

* ripple counter
* Every one of the eight states lies on the count cycle, so no reset is needed.
X_div1 clock q1 VDD VSS tspc_toggle
Cw_q1 q1 VSS {cwire*cap_scale}
X_div2 q1 q2 VDD VSS tspc_toggle
Cw_q2 q2 VSS {cwire*cap_scale}
X_div3 q2 q3 VDD VSS tspc_toggle
Cw_q3 q3 VSS {cwire*cap_scale}

* output buffer
* 1 fin to keep the last stage's load small, 2 fins for 1 fF of controller input and wire
MP_out1 q3_n q3 VDD VDD pmos_rvt l=20n nfin=1
MN_out1 q3_n q3 VSS VSS nmos_rvt l=20n nfin=1
Cw_q3_n q3_n VSS {cwire*cap_scale}
MP_out2 DIVCLK q3_n VDD VDD pmos_rvt l=20n nfin=2
MN_out2 DIVCLK q3_n VSS VSS nmos_rvt l=20n nfin=2
.ends tspc_div8

* TSPC flop with its inverted output fed back, toggling on CK rising
* Single-fin devices throughout, fast enough for 5.0 GHz at ss.
.subckt tspc_toggle CK Q VDD VSS

* input stage, transparent while CK is low
MP_a1 a1 fb VDD VDD pmos_rvt l=20n nfin=1
MP_a2 x CK a1 VDD pmos_rvt l=20n nfin=1
MN_a x fb VSS VSS nmos_rvt l=20n nfin=1
Cw_a1 a1 VSS {cwire*cap_scale}
Cw_x x VSS {cwire*cap_scale}

* precharged stage, evaluates while CK is high
MP_b y CK VDD VDD pmos_rvt l=20n nfin=1
MN_b1 y x b1 VSS nmos_rvt l=20n nfin=1
MN_b2 b1 CK VSS VSS nmos_rvt l=20n nfin=1
Cw_y y VSS {cwire*cap_scale}
Cw_b1 b1 VSS {cwire*cap_scale}

* output stage, holds fb while CK is low
MP_c fb y VDD VDD pmos_rvt l=20n nfin=1
MN_c1 fb CK c1 VSS nmos_rvt l=20n nfin=1
MN_c2 c1 y VSS VSS nmos_rvt l=20n nfin=1
Cw_fb fb VSS {cwire*cap_scale}
Cw_c1 c1 VSS {cwire*cap_scale}

* static output, so the next stage's clock never hangs on a dynamic node
MP_q Q fb VDD VDD pmos_rvt l=20n nfin=1
MN_q Q fb VSS VSS nmos_rvt l=20n nfin=1
.ends tspc_toggle
