* Divide-by-8 controller clock
.subckt tspc_div8 CK DIVCLK VDD VSS

* clock entry, same load as the other CLKBI taps
X_entry CK VDD ckb VDD VSS std_stage
Cw_ckb ckb VSS {cwire*cap_scale}
MP_ck ck1 ckb VDD VDD pmos_rvt l=20n nfin=2
MN_ck ck1 ckb VSS VSS nmos_rvt l=20n nfin=2
Cw_ck1 ck1 VSS {cwire*cap_scale}

* three toggle stages, ripple clocked
X_div1 ck1 q1 VDD VSS tspc_toggle
Cw_q1 q1 VSS {cwire*cap_scale}
X_div2 q1 q2 VDD VSS tspc_toggle
Cw_q2 q2 VSS {cwire*cap_scale}
X_div3 q2 q3 VDD VSS tspc_toggle
Cw_q3 q3 VSS {cwire*cap_scale}

* output buffer for the controller input
MP_out1 q3b q3 VDD VDD pmos_rvt l=20n nfin=1
MN_out1 q3b q3 VSS VSS nmos_rvt l=20n nfin=1
Cw_q3b q3b VSS {cwire*cap_scale}
MP_out2 DIVCLK q3b VDD VDD pmos_rvt l=20n nfin=2
MN_out2 DIVCLK q3b VSS VSS nmos_rvt l=20n nfin=2
.ends tspc_div8

* TSPC flop with its inverted output fed back, toggling on CK rising
.subckt tspc_toggle CK Q VDD VSS
MP_a1 a1 fb VDD VDD pmos_rvt l=20n nfin=1
MP_a2 x CK a1 VDD pmos_rvt l=20n nfin=1
MN_a x fb VSS VSS nmos_rvt l=20n nfin=1
Cw_a1 a1 VSS {cwire*cap_scale}
Cw_x x VSS {cwire*cap_scale}
MP_b y CK VDD VDD pmos_rvt l=20n nfin=1
MN_b1 y x b1 VSS nmos_rvt l=20n nfin=1
MN_b2 b1 CK VSS VSS nmos_rvt l=20n nfin=1
Cw_y y VSS {cwire*cap_scale}
Cw_b1 b1 VSS {cwire*cap_scale}
MP_c fb y VDD VDD pmos_rvt l=20n nfin=1
MN_c1 fb CK c1 VSS nmos_rvt l=20n nfin=1
MN_c2 c1 y VSS VSS nmos_rvt l=20n nfin=1
Cw_fb fb VSS {cwire*cap_scale}
Cw_c1 c1 VSS {cwire*cap_scale}
MP_q Q fb VDD VDD pmos_rvt l=20n nfin=1
MN_q Q fb VSS VSS nmos_rvt l=20n nfin=1
.ends tspc_toggle
