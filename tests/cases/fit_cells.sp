* Made-up cells for the fit-key tests: every cell that the model fits, as one inverter, and one
* cell beyond them that the fit never instantiates.
.subckt inv IN OUT VDD VSS
MP OUT IN VDD VDD pmos_rvt l=20n nfin=2
MN OUT IN VSS VSS nmos_rvt l=20n nfin=1
.ends inv
.subckt receiver A Z VDD VSS
x1 A Z VDD VSS inv
.ends receiver
.subckt half_line A Z VDD VSS
x1 A Z VDD VSS inv
.ends half_line
.subckt detector_input A Z VDD VSS
x1 A Z VDD VSS inv
.ends detector_input
.subckt detector_window A Z VDD VSS
x1 A Z VDD VSS inv
.ends detector_window
.subckt pfd A Z VDD VSS
x1 A Z VDD VSS inv
.ends pfd
.subckt pulse_integrator A Z VDD VSS
x1 A Z VDD VSS inv
.ends pulse_integrator
.subckt saff A Z VDD VSS
x1 A Z VDD VSS inv
.ends saff
.subckt vote_samplers A Z VDD VSS
x1 A Z VDD VSS inv
.ends vote_samplers
.subckt tspc_div8 A Z VDD VSS
x1 A Z VDD VSS inv
.ends tspc_div8
.subckt out_buffer A Z VDD VSS
x1 A Z VDD VSS inv
.ends out_buffer
.subckt core_top A Z VDD VSS
x1 A m VDD VSS receiver
x2 m Z VDD VSS half_line
C1 m VSS 1f
.ends core_top
