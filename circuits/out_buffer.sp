* Strobe output buffer
.subckt out_buffer IN OUT VDD VSS

* entry, the standard input stage that every half-line output drives
X_entry IN VDD a VDD VSS std_stage
Cw_a a VSS {cwire*cap_scale}

* low-threshold inverters
* Fanout near 3.6 a stage into about 22 fF of strobe wire
* and flop clock pins. Low threshold cuts the delay and its supply sensitivity.
MP_1 b a VDD VDD pmos_lvt l=20n nfin=5
MN_1 b a VSS VSS nmos_lvt l=20n nfin=5
Cw_b b VSS {cwire*cap_scale}
MP_2 c b VDD VDD pmos_lvt l=20n nfin=18
MN_2 c b VSS VSS nmos_lvt l=20n nfin=18
Cw_c c VSS {cwire*cap_scale}
MP_3 OUT c VDD VDD pmos_lvt l=20n nfin=64
MN_3 OUT c VSS VSS nmos_lvt l=20n nfin=64
.ends out_buffer
