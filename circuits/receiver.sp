* Clock receiver
.subckt receiver IN OUT VDD VSS

* input inverter
* 6+4 fins make up for the weaker stacked pull-up that follows, for a duty cycle
* within 0.2% of 50% at every corner
MP_in mid IN VDD VDD pmos_rvt l=20n nfin=6
MN_in mid IN VSS VSS nmos_rvt l=20n nfin=4
Cw_mid mid VSS {cwire*cap_scale}

* output stage
* A copy of the half-line's NOR output stage with its gate input held on, so
* that CLKI and CLKBI edges look like MID and FB edges.
MP_out1 out_stack VSS VDD VDD pmos_lvt l=20n nfin=12
MP_out2 OUT mid out_stack VDD pmos_lvt l=20n nfin=5
MN_out1 OUT mid VSS VSS nmos_lvt l=20n nfin=3
* held off, kept for its drain capacitance
MN_out2 OUT VSS VSS VSS nmos_lvt l=20n nfin=1
Cw_out_stack out_stack VSS {cwire*cap_scale}
.ends receiver
