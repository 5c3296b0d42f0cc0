* Made-up core for the area estimate test
.subckt tiny_core A Y VDD VSS
X_first A b VDD VSS inv_pair
X_second b Y VDD VSS inv_pair
X_sample A Y q VDD VSS flop_holder
Cw_b b VSS {cwire*cap_scale}
.ends tiny_core

.subckt inv_pair A Y VDD VSS
MP_1 Y A VDD VDD pmos_lvt l=20n nfin=7
MN_1 Y A VSS VSS nmos_lvt l=20n nfin=2
C_load Y VSS {0.3f*cap_scale}
Cw_y Y VSS {cwire*cap_scale}
.ends inv_pair

.subckt flop_holder D CK Q VDD VSS
X_flop VSS VDD CK D Q DFFHQNx1_ASAP7_75t_R
MN_hold D Q VSS VSS nmos_rvt l=20n
+ nfin=4
.ends flop_holder
