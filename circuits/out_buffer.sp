* Strobe output buffer
.subckt out_buffer IN OUT VDD VSS
X_entry IN VDD a VDD VSS std_stage
Cw_a a VSS {cwire*cap_scale}
MP_1 b a VDD VDD pmos_lvt l=20n nfin=4
MN_1 b a VSS VSS nmos_lvt l=20n nfin=4
Cw_b b VSS {cwire*cap_scale}
MP_2 c b VDD VDD pmos_lvt l=20n nfin=14
MN_2 c b VSS VSS nmos_lvt l=20n nfin=14
Cw_c c VSS {cwire*cap_scale}
MP_3 OUT c VDD VDD pmos_lvt l=20n nfin=48
MN_3 OUT c VSS VSS nmos_lvt l=20n nfin=48
.ends out_buffer
