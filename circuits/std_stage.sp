* Standard input stage
.subckt std_stage A B Y VDD VSS
MP_A Y A VDD VDD pmos_rvt l=20n nfin=2
MP_B Y B VDD VDD pmos_rvt l=20n nfin=2
* series stack, so one fin more than the pull-ups
MN_A Y A mid VSS nmos_rvt l=20n nfin=3
MN_B mid B VSS VSS nmos_rvt l=20n nfin=3
Cw_mid mid VSS {cwire*cap_scale}
.ends std_stage
