* Detector input: one half-line input stage on the pin, then the clock buffers
.subckt detector_input IN CLOCK TIMING VDD VSS

* The pin loads its line like a half-line input, so the core's loads stay matched. The
* second input is tied high, as in the core.
X_stage IN VDD in_b VDD VSS line_input
Cw_in_b in_b VSS {cwire*cap_scale}

* PFD clock, into the swap gates and the swap timing
* The pull-up carries the rising clock edge, which times the PFD pulses and sits ahead of the
* swap, so it is single-fin repeats whose offsets average. The 10-fin pull-down carries the
* precharge edge, which enters the precharge time at ss with doubled wire (44.6 ps of 45).
MP_clock_1 CLOCK in_b VDD VDD pmos_rvt l=20n nfin=1
MP_clock_2 CLOCK in_b VDD VDD pmos_rvt l=20n nfin=1
MP_clock_3 CLOCK in_b VDD VDD pmos_rvt l=20n nfin=1
MP_clock_4 CLOCK in_b VDD VDD pmos_rvt l=20n nfin=1
MP_clock_5 CLOCK in_b VDD VDD pmos_rvt l=20n nfin=1
MN_clock CLOCK in_b VSS VSS nmos_rvt l=20n nfin=10

* Window clock, 4+4 fins for the window's 5+5-fin clock inverters
MP_timing TIMING in_b VDD VDD pmos_rvt l=20n nfin=4
MN_timing TIMING in_b VSS VSS nmos_rvt l=20n nfin=4
.ends detector_input
