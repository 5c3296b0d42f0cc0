* Sense-amplifier flip-flop with a held output
* The amplifier decides while CK is high and precharges while it is low, and EARLY keeps the
* last decision through the precharge.
.subckt saff SU SD CK EARLY VDD VSS

* Tail
* 8 fins, so the pair resolves a millivolt within about 60 ps at ss with doubled wire
MN_tail1 tail CK VSS VSS nmos_rvt l=20n nfin=4
MN_tail2 tail CK VSS VSS nmos_rvt l=20n nfin=4
Cw_tail tail VSS {cwire*cap_scale}

* Input pair
* Sixteen single-fin repeats a side. The offset is 20 mV a device whatever its width, so only
* repeats average it, and this pair's offset is the one the swap does not cancel: with eight a
* side it was most of the detector's offset under mismatch.
MN_inu1 xu SU tail VSS nmos_rvt l=20n nfin=1
MN_inu2 xu SU tail VSS nmos_rvt l=20n nfin=1
MN_inu3 xu SU tail VSS nmos_rvt l=20n nfin=1
MN_inu4 xu SU tail VSS nmos_rvt l=20n nfin=1
MN_inu5 xu SU tail VSS nmos_rvt l=20n nfin=1
MN_inu6 xu SU tail VSS nmos_rvt l=20n nfin=1
MN_inu7 xu SU tail VSS nmos_rvt l=20n nfin=1
MN_inu8 xu SU tail VSS nmos_rvt l=20n nfin=1
MN_inu9 xu SU tail VSS nmos_rvt l=20n nfin=1
MN_inu10 xu SU tail VSS nmos_rvt l=20n nfin=1
MN_inu11 xu SU tail VSS nmos_rvt l=20n nfin=1
MN_inu12 xu SU tail VSS nmos_rvt l=20n nfin=1
MN_inu13 xu SU tail VSS nmos_rvt l=20n nfin=1
MN_inu14 xu SU tail VSS nmos_rvt l=20n nfin=1
MN_inu15 xu SU tail VSS nmos_rvt l=20n nfin=1
MN_inu16 xu SU tail VSS nmos_rvt l=20n nfin=1
MN_ind1 xd SD tail VSS nmos_rvt l=20n nfin=1
MN_ind2 xd SD tail VSS nmos_rvt l=20n nfin=1
MN_ind3 xd SD tail VSS nmos_rvt l=20n nfin=1
MN_ind4 xd SD tail VSS nmos_rvt l=20n nfin=1
MN_ind5 xd SD tail VSS nmos_rvt l=20n nfin=1
MN_ind6 xd SD tail VSS nmos_rvt l=20n nfin=1
MN_ind7 xd SD tail VSS nmos_rvt l=20n nfin=1
MN_ind8 xd SD tail VSS nmos_rvt l=20n nfin=1
MN_ind9 xd SD tail VSS nmos_rvt l=20n nfin=1
MN_ind10 xd SD tail VSS nmos_rvt l=20n nfin=1
MN_ind11 xd SD tail VSS nmos_rvt l=20n nfin=1
MN_ind12 xd SD tail VSS nmos_rvt l=20n nfin=1
MN_ind13 xd SD tail VSS nmos_rvt l=20n nfin=1
MN_ind14 xd SD tail VSS nmos_rvt l=20n nfin=1
MN_ind15 xd SD tail VSS nmos_rvt l=20n nfin=1
MN_ind16 xd SD tail VSS nmos_rvt l=20n nfin=1
Cw_xu xu VSS {cwire*cap_scale}
Cw_xd xd VSS {cwire*cap_scale}

* Regenerative latch
* 4+3 fins against the wire on QU and QD, as single-fin repeats for the same reason
MN_latu1 QU QD xu VSS nmos_rvt l=20n nfin=1
MN_latu2 QU QD xu VSS nmos_rvt l=20n nfin=1
MN_latu3 QU QD xu VSS nmos_rvt l=20n nfin=1
MN_latu4 QU QD xu VSS nmos_rvt l=20n nfin=1
MN_latd1 QD QU xd VSS nmos_rvt l=20n nfin=1
MN_latd2 QD QU xd VSS nmos_rvt l=20n nfin=1
MN_latd3 QD QU xd VSS nmos_rvt l=20n nfin=1
MN_latd4 QD QU xd VSS nmos_rvt l=20n nfin=1
MP_latu1 QU QD VDD VDD pmos_rvt l=20n nfin=1
MP_latu2 QU QD VDD VDD pmos_rvt l=20n nfin=1
MP_latu3 QU QD VDD VDD pmos_rvt l=20n nfin=1
MP_latd1 QD QU VDD VDD pmos_rvt l=20n nfin=1
MP_latd2 QD QU VDD VDD pmos_rvt l=20n nfin=1
MP_latd3 QD QU VDD VDD pmos_rvt l=20n nfin=1
Cw_qu QU VSS {cwire*cap_scale}
Cw_qd QD VSS {cwire*cap_scale}

* Precharge
* single fins, with seven cycles to precharge
MP_pre_qu QU CK VDD VDD pmos_rvt l=20n nfin=1
MP_pre_qd QD CK VDD VDD pmos_rvt l=20n nfin=1
MP_pre_xu xu CK VDD VDD pmos_rvt l=20n nfin=1
MP_pre_xd xd CK VDD VDD pmos_rvt l=20n nfin=1

* Output inverters
* Each amplifier output drives one inverter, a load that does not depend on the held state.
* A NAND latch straight on QU and QD decided inputs of 2 to 5 mV the way of the decision before.
MP_up up QU VDD VDD pmos_rvt l=20n nfin=1
MN_up up QU VSS VSS nmos_rvt l=20n nfin=1
MP_dn dn QD VDD VDD pmos_rvt l=20n nfin=1
MN_dn dn QD VSS VSS nmos_rvt l=20n nfin=1
Cw_up up VSS {cwire*cap_scale}
Cw_dn dn VSS {cwire*cap_scale}

* Output latch
* single-fin cross-coupled pair that the 2-fin nMOS on either decision flips
MN_set held_b up VSS VSS nmos_rvt l=20n nfin=2
MN_clr held dn VSS VSS nmos_rvt l=20n nfin=2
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
