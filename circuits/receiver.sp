* Clock receiver
.subckt receiver IN OUT VDD VSS
MP_in mid IN VDD VDD pmos_rvt l=20n nfin=4
MN_in mid IN VSS VSS nmos_rvt l=20n nfin=4
Cw_mid mid VSS {cwire*cap_scale}
MP_out1 out_stack VSS VDD VDD pmos_rvt l=20n nfin=6
MP_out2 OUT mid out_stack VDD pmos_rvt l=20n nfin=4
MN_out1 OUT mid VSS VSS nmos_rvt l=20n nfin=3
MN_out2 OUT VSS VSS VSS nmos_rvt l=20n nfin=1
Cw_out_stack out_stack VSS {cwire*cap_scale}
.ends receiver
