* Detector input: a pin stage, two buffer stages, then the clock buffers
.subckt detector_input IN CLOCK TIMING VDD VSS

* pin stage
* 2 p and 3 n fins on the pin, as in a half-line input, so the core's loads stay matched.
* The stage drives only the next one, so it is fast, and its slvt n devices put the rising
* threshold low. A slow rising pin edge is then seen earlier, which makes up for the
* delay that the slower edge adds in the stages behind. With a half-line input here, FB's
* slow edge in the core moved the balance by about 1.1 ps.
MP_pin_a in_n IN VDD VDD pmos_rvt l=20n nfin=1
MP_pin_b in_n IN VDD VDD pmos_rvt l=20n nfin=1
MN_pin_a in_n IN VSS VSS nmos_slvt l=20n nfin=1
MN_pin_b in_n IN VSS VSS nmos_slvt l=20n nfin=1
MN_pin_c in_n IN VSS VSS nmos_slvt l=20n nfin=1

* buffer stages
* The devices on the rising clock edge are single-fin repeats, as they sit ahead of the swap.
* Behind in_p they are slvt, so that the rising clock edge is no later than through the former
* two stages, which the SAFF clock margin and the swap margins need.
* One slvt fin on the rising in_p. Two slvt fins or two lvt fins here raised the balance shift
* between slow and fast pin edges by 40 to 60 %.
MP_lift in_p in_n VDD VDD pmos_slvt l=20n nfin=1
* 3 fins carry the precharge edge
MN_lift in_p in_n VSS VSS nmos_lvt l=20n nfin=3
* 7 fins carry the precharge edge into the 23 fins of the clock buffers, and load in_p lightly
MP_drive in_b in_p VDD VDD pmos_lvt l=20n nfin=7
MN_drive_a in_b in_p VSS VSS nmos_slvt l=20n nfin=1
MN_drive_b in_b in_p VSS VSS nmos_slvt l=20n nfin=1
MN_drive_c in_b in_p VSS VSS nmos_slvt l=20n nfin=1
MN_drive_d in_b in_p VSS VSS nmos_slvt l=20n nfin=1
MN_drive_e in_b in_p VSS VSS nmos_slvt l=20n nfin=1
Cw_in_n in_n VSS {cwire*cap_scale}
Cw_in_p in_p VSS {cwire*cap_scale}
Cw_in_b in_b VSS {cwire*cap_scale}

* PFD clock, into the swap gates and the swap timing
* The pull-up carries the rising clock edge, which times the PFD pulses and sits ahead of the
* swap, so it is single-fin repeats whose offsets average. The 10-fin pull-down carries the
* precharge edge, which enters the precharge time at ss with doubled wire. It is lvt to win
* back the two buffer stages on that edge.
MP_clock_1 CLOCK in_b VDD VDD pmos_slvt l=20n nfin=1
MP_clock_2 CLOCK in_b VDD VDD pmos_slvt l=20n nfin=1
MP_clock_3 CLOCK in_b VDD VDD pmos_slvt l=20n nfin=1
MP_clock_4 CLOCK in_b VDD VDD pmos_slvt l=20n nfin=1
MP_clock_5 CLOCK in_b VDD VDD pmos_slvt l=20n nfin=1
MN_clock CLOCK in_b VSS VSS nmos_lvt l=20n nfin=10

* Window clock, 4+4 fins for the window's 5+5-fin clock inverters
MP_timing TIMING in_b VDD VDD pmos_rvt l=20n nfin=4
MN_timing TIMING in_b VSS VSS nmos_rvt l=20n nfin=4
.ends detector_input
