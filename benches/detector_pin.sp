* Detector pin stand-in: the line input stage and the clock buffers behind it
.subckt detector_pin IN VDD VSS
* a copy of the half-line's line_input, second input high
* The deck cannot instantiate line_input itself, because the netlist carries only the
* cells that the deck names, so this copy must follow any change to line_input.
NP_A in_b IN VDD VDD pmos_rvt l=20n nfin=2
NP_B in_b VDD VDD VDD pmos_rvt l=20n nfin=2
NN_A_a in_b IN stack VSS nmos_rvt l=20n nfin=1
NN_A_b in_b IN stack VSS nmos_rvt l=20n nfin=1
NN_A_c in_b IN stack VSS nmos_rvt l=20n nfin=1
NN_B_a stack VDD VSS VSS nmos_rvt l=20n nfin=1
NN_B_b stack VDD VSS VSS nmos_rvt l=20n nfin=1
NN_B_c stack VDD VSS VSS nmos_rvt l=20n nfin=1
Cw_stack stack VSS {cwire*cap_scale}
Cw_in_b in_b VSS {cwire*cap_scale}

* PFD clock buffer, sized as in the detector's input
NP_clock_1 clock in_b VDD VDD pmos_rvt l=20n nfin=1
NP_clock_2 clock in_b VDD VDD pmos_rvt l=20n nfin=1
NP_clock_3 clock in_b VDD VDD pmos_rvt l=20n nfin=1
NP_clock_4 clock in_b VDD VDD pmos_rvt l=20n nfin=1
NP_clock_5 clock in_b VDD VDD pmos_rvt l=20n nfin=1
NN_clock clock in_b VSS VSS nmos_rvt l=20n nfin=10
Cw_clock clock VSS {cwire*cap_scale}

* window clock buffer
NP_timing timing in_b VDD VDD pmos_rvt l=20n nfin=4
NN_timing timing in_b VSS VSS nmos_rvt l=20n nfin=4
Cw_timing timing VSS {cwire*cap_scale}
.ends detector_pin
