* Sense-amplifier flip-flop pair with a shared output latch
* Each sense amplifier decides on its integrator half when that half's select falls and stays
* out of precharge until the select rises again, a period later. The two alternate, so the
* latch takes one decision a cycle.
.subckt saff SU_A SD_A SU_B SD_B SEL_A SEL_B EARLY VDD VSS

* Clocks
* 4+4 fins for eight tail fins and four precharge gates
MP_cka ck_a SEL_A VDD VDD pmos_rvt l=20n nfin=4
MN_cka ck_a SEL_A VSS VSS nmos_rvt l=20n nfin=4
MP_ckb ck_b SEL_B VDD VDD pmos_rvt l=20n nfin=4
MN_ckb ck_b SEL_B VSS VSS nmos_rvt l=20n nfin=4
Cw_ck_a ck_a VSS {cwire*cap_scale}
Cw_ck_b ck_b VSS {cwire*cap_scale}

X_sense_a SU_A SD_A ck_a qu_a qd_a VDD VSS saff_sense
X_sense_b SU_B SD_B ck_b qu_b qd_b VDD VSS saff_sense

* Output inverters
* Each sense amplifier output drives one inverter, a load that does not depend on the other
* amplifier's state. A NAND merge straight on the outputs made one amplifier copy the other's
* last decision for inputs near 1 mV, because the two hand over at the same moment.
MP_up_a up_a qu_a VDD VDD pmos_rvt l=20n nfin=1
MN_up_a up_a qu_a VSS VSS nmos_rvt l=20n nfin=1
MP_dn_a dn_a qd_a VDD VDD pmos_rvt l=20n nfin=1
MN_dn_a dn_a qd_a VSS VSS nmos_rvt l=20n nfin=1
MP_up_b up_b qu_b VDD VDD pmos_rvt l=20n nfin=1
MN_up_b up_b qu_b VSS VSS nmos_rvt l=20n nfin=1
MP_dn_b dn_b qd_b VDD VDD pmos_rvt l=20n nfin=1
MN_dn_b dn_b qd_b VSS VSS nmos_rvt l=20n nfin=1
Cw_up_a up_a VSS {cwire*cap_scale}
Cw_dn_a dn_a VSS {cwire*cap_scale}
Cw_up_b up_b VSS {cwire*cap_scale}
Cw_dn_b dn_b VSS {cwire*cap_scale}

* Output latch
* Single-fin cross-coupled pair that the 2-fin nMOS of either amplifier's decision flips
MN_set_a held_b up_a VSS VSS nmos_rvt l=20n nfin=2
MN_set_b held_b up_b VSS VSS nmos_rvt l=20n nfin=2
MN_clr_a held dn_a VSS VSS nmos_rvt l=20n nfin=2
MN_clr_b held dn_b VSS VSS nmos_rvt l=20n nfin=2
MP_keep held held_b VDD VDD pmos_rvt l=20n nfin=1
MN_keep held held_b VSS VSS nmos_rvt l=20n nfin=1
MP_keep_b held_b held VDD VDD pmos_rvt l=20n nfin=1
MN_keep_b held_b held VSS VSS nmos_rvt l=20n nfin=1
Cw_held held VSS {cwire*cap_scale}
Cw_held_b held_b VSS {cwire*cap_scale}

* EARLY drives the sampler's D pin and the core's wire
MP_early EARLY held_b VDD VDD pmos_rvt l=20n nfin=2
MN_early EARLY held_b VSS VSS nmos_rvt l=20n nfin=2
.ends saff

* One sense amplifier, precharged while CK is low
.subckt saff_sense SU SD CK QU QD VDD VSS

* Tail
* 8 fins, so the pair resolves 1 mV within 55 ps at ss with doubled wire
MN_tail1 tail CK VSS VSS nmos_rvt l=20n nfin=4
MN_tail2 tail CK VSS VSS nmos_rvt l=20n nfin=4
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
* 4+3 fins against the wire on QU and QD
MN_latu QU QD xu VSS nmos_rvt l=20n nfin=4
MN_latd QD QU xd VSS nmos_rvt l=20n nfin=4
MP_latu QU QD VDD VDD pmos_rvt l=20n nfin=3
MP_latd QD QU VDD VDD pmos_rvt l=20n nfin=3
Cw_qu QU VSS {cwire*cap_scale}
Cw_qd QD VSS {cwire*cap_scale}

* Precharge
* single fins, with a whole period to precharge
MP_pre_qu QU CK VDD VDD pmos_rvt l=20n nfin=1
MP_pre_qd QD CK VDD VDD pmos_rvt l=20n nfin=1
MP_pre_xu xu CK VDD VDD pmos_rvt l=20n nfin=1
MP_pre_xd xd CK VDD VDD pmos_rvt l=20n nfin=1
.ends saff_sense
