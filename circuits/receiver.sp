* Clock receiver
.subckt receiver IN OUT VDD VSS

* input inverter
* 6+4 fins make up for the weaker stacked pull-up that follows, for a duty cycle
* within 0.2% of 50% at every corner
MP_in mid IN VDD VDD pmos_rvt l=20n nfin=6
* The n device carries the rising edge in four one-fin instances, so its
* threshold offsets average and the CLK and CLKB receivers skew less.
MN_in_a mid IN VSS VSS nmos_rvt l=20n nfin=1
MN_in_b mid IN VSS VSS nmos_rvt l=20n nfin=1
MN_in_c mid IN VSS VSS nmos_rvt l=20n nfin=1
MN_in_d mid IN VSS VSS nmos_rvt l=20n nfin=1
Cw_mid mid VSS {cwire*cap_scale}

* output stage
* A copy of the half-line's NOR output stage with its gate input held on, so
* that CLKI and CLKBI edges look like MID and FB edges.
MP_out1 out_stack VSS VDD VDD pmos_lvt l=20n nfin=12
* the rising edge's p device in five instances, as in the half-line
MP_out2_a OUT mid out_stack VDD pmos_lvt l=20n nfin=1
MP_out2_b OUT mid out_stack VDD pmos_lvt l=20n nfin=1
MP_out2_c OUT mid out_stack VDD pmos_lvt l=20n nfin=1
MP_out2_d OUT mid out_stack VDD pmos_lvt l=20n nfin=1
MP_out2_e OUT mid out_stack VDD pmos_lvt l=20n nfin=1
MN_out1 OUT mid VSS VSS nmos_lvt l=20n nfin=3
* held off, kept for its drain capacitance
MN_out2 OUT VSS VSS VSS nmos_lvt l=20n nfin=1
Cw_out_stack out_stack VSS {cwire*cap_scale}
.ends receiver
