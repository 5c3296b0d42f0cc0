* Sense-amplifier flip-flop with SR output latch
.subckt saff SU SD REF EARLY VDD VSS
X_ref_in REF VDD ref_b VDD VSS std_stage
Cw_ref_b ref_b VSS {cwire*cap_scale}

* Clock buffer
* The SAFF decides on REF falling, half a period after REF rises. The pulses of every error
* up to 55 ps have ended by then at 5.0 GHz, and EARLY changes just after the samplers'
* CLKI edge rather than on it.
MP_ck1 ck_b ref_b VDD VDD pmos_rvt l=20n nfin=2
MN_ck1 ck_b ref_b VSS VSS nmos_rvt l=20n nfin=2
MP_ck2 ck ck_b VDD VDD pmos_rvt l=20n nfin=4
MN_ck2 ck ck_b VSS VSS nmos_rvt l=20n nfin=4
Cw_ck_b ck_b VSS {cwire*cap_scale}
Cw_ck ck VSS {cwire*cap_scale}

* Tail
MN_tail1 tail ck VSS VSS nmos_rvt l=20n nfin=3
MN_tail2 tail ck VSS VSS nmos_rvt l=20n nfin=3
Cw_tail tail VSS {cwire*cap_scale}

* Input pair
* four repeated devices a side, so device offsets average
MN_inu1 xu SU tail VSS nmos_rvt l=20n nfin=2
MN_inu2 xu SU tail VSS nmos_rvt l=20n nfin=2
MN_inu3 xu SU tail VSS nmos_rvt l=20n nfin=2
MN_inu4 xu SU tail VSS nmos_rvt l=20n nfin=2
MN_ind1 xd SD tail VSS nmos_rvt l=20n nfin=2
MN_ind2 xd SD tail VSS nmos_rvt l=20n nfin=2
MN_ind3 xd SD tail VSS nmos_rvt l=20n nfin=2
MN_ind4 xd SD tail VSS nmos_rvt l=20n nfin=2
Cw_xu xu VSS {cwire*cap_scale}
Cw_xd xd VSS {cwire*cap_scale}

* Regenerative latch
MN_latu qu qd xu VSS nmos_rvt l=20n nfin=3
MN_latd qd qu xd VSS nmos_rvt l=20n nfin=3
MP_latu qu qd VDD VDD pmos_rvt l=20n nfin=2
MP_latd qd qu VDD VDD pmos_rvt l=20n nfin=2
Cw_qu qu VSS {cwire*cap_scale}
Cw_qd qd VSS {cwire*cap_scale}

* Precharge
MP_pre_qu qu ck VDD VDD pmos_rvt l=20n nfin=1
MP_pre_qd qd ck VDD VDD pmos_rvt l=20n nfin=1
MP_pre_xu xu ck VDD VDD pmos_rvt l=20n nfin=1
MP_pre_xd xd ck VDD VDD pmos_rvt l=20n nfin=1

* Output latch
* Inverters give the latch outputs a load that does not depend on the held state. A NAND
* latch straight on qu and qd gave a few millivolts of hysteresis.
MP_su_out su_out qu VDD VDD pmos_rvt l=20n nfin=1
MN_su_out su_out qu VSS VSS nmos_rvt l=20n nfin=1
MP_sd_out sd_out qd VDD VDD pmos_rvt l=20n nfin=1
MN_sd_out sd_out qd VSS VSS nmos_rvt l=20n nfin=1
Cw_su_out su_out VSS {cwire*cap_scale}
Cw_sd_out sd_out VSS {cwire*cap_scale}

* EARLY set when SU stays higher than SD
MP_set1 set_mid sd_out VDD VDD pmos_rvt l=20n nfin=2
MP_set2 EARLY early_b set_mid VDD pmos_rvt l=20n nfin=2
MN_set1 EARLY sd_out VSS VSS nmos_rvt l=20n nfin=1
MN_set2 EARLY early_b VSS VSS nmos_rvt l=20n nfin=1
MP_clr1 clr_mid su_out VDD VDD pmos_rvt l=20n nfin=2
MP_clr2 early_b EARLY clr_mid VDD pmos_rvt l=20n nfin=2
MN_clr1 early_b su_out VSS VSS nmos_rvt l=20n nfin=1
MN_clr2 early_b EARLY VSS VSS nmos_rvt l=20n nfin=1
Cw_early_b early_b VSS {cwire*cap_scale}
Cw_set_mid set_mid VSS {cwire*cap_scale}
Cw_clr_mid clr_mid VSS {cwire*cap_scale}
.ends saff
