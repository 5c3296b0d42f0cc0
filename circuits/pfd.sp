* Precharge phase-frequency detector behind an input swap
* Two identical blocks with no reset path between them, after the precharge PFD in the survey
* of phase frequency detector designs (Section III). Each block precharges while its own clock
* is low, so it is ready again half a period later whatever the phase error.
.subckt pfd REF FB ARM ARM_B REF_B_B FB_A_B UP DN VDD VSS

* Input swap
* While crossed, REF and FB change places ahead of the input stages, so every device from here
* to the integrator's pulse devices serves both signs of the error. Transmission gates, because
* they load the pins alike in either state and their delays spread far less than a stage's.
* 3+3 fins: 2+2 fins added 5.5 ps to the precharge time at ss with doubled wire.
MN_gate_ref_a clock_a ref_a REF VSS nmos_rvt l=20n nfin=3
MP_gate_ref_a clock_a ref_a_b REF VDD pmos_rvt l=20n nfin=3
MN_gate_fb_a clock_a fb_a FB VSS nmos_rvt l=20n nfin=3
MP_gate_fb_a clock_a FB_A_B FB VDD pmos_rvt l=20n nfin=3
MN_gate_fb_b clock_b fb_b FB VSS nmos_rvt l=20n nfin=3
MP_gate_fb_b clock_b fb_b_b FB VDD pmos_rvt l=20n nfin=3
MN_gate_ref_b clock_b ref_b REF VSS nmos_rvt l=20n nfin=3
MP_gate_ref_b clock_b REF_B_B REF VDD pmos_rvt l=20n nfin=3
Cw_clock_a clock_a VSS {cwire*cap_scale}
Cw_clock_b clock_b VSS {cwire*cap_scale}

* Swap timing
* ARM is high from REF rising at 5T to 6T, so REF's own fall at 5.5T crosses the gates and its
* fall at 6.5T straightens them. Through the window's flops the swap came too late at ss.
MP_cross_1 cross_p ARM_B VDD VDD pmos_rvt l=20n nfin=3
MP_cross_2 cross REF cross_p VDD pmos_rvt l=20n nfin=3
MN_cross_1 cross ARM_B VSS VSS nmos_rvt l=20n nfin=2
MN_cross_2 cross REF VSS VSS nmos_rvt l=20n nfin=2
MP_straighten_1 straighten_p ARM VDD VDD pmos_rvt l=20n nfin=3
MP_straighten_2 straighten REF straighten_p VDD pmos_rvt l=20n nfin=3
MN_straighten_1 straighten ARM VSS VSS nmos_rvt l=20n nfin=2
MN_straighten_2 straighten REF VSS VSS nmos_rvt l=20n nfin=2
Cw_cross_p cross_p VSS {cwire*cap_scale}
Cw_cross cross VSS {cwire*cap_scale}
Cw_straighten_p straighten_p VSS {cwire*cap_scale}
Cw_straighten straighten VSS {cwire*cap_scale}

* Gate drives
* Each input node opens one gate fully before it closes the other, so REF and FB are never
* joined, and the two nodes share one drive design so that both crossed gates are held alike.
* A's gate from FB also waits until FB has been low since REF fell, so that a block is never
* handed a clock that is still high from a late FB edge. REF is always low here.
X_node_a cross straighten seen ref_a ref_a_b fb_a FB_A_B VDD VSS swap_drive
X_node_b cross straighten VDD fb_b fb_b_b ref_b REF_B_B VDD VSS swap_drive

* FB low since REF fell
* seen is cleared when ARM falls, after REF's edge at 6T, because clearing it on that edge
* kicked the drive of FB's gate just as the edge passed. The NOR has two pull-up stacks in
* opposite order, so REF and FB load it alike.
MP_low_ref1 low_p1 REF VDD VDD pmos_rvt l=20n nfin=2
MP_low_fb1 both_low FB low_p1 VDD pmos_rvt l=20n nfin=2
MP_low_fb2 low_p2 FB VDD VDD pmos_rvt l=20n nfin=2
MP_low_ref2 both_low REF low_p2 VDD pmos_rvt l=20n nfin=2
MN_low_ref both_low REF VSS VSS nmos_rvt l=20n nfin=2
MN_low_fb both_low FB VSS VSS nmos_rvt l=20n nfin=2
Cw_low_p1 low_p1 VSS {cwire*cap_scale}
Cw_low_p2 low_p2 VSS {cwire*cap_scale}
Cw_both_low both_low VSS {cwire*cap_scale}
* wait = not (ARM and (both_low or seen))
MP_wait_arm wait ARM VDD VDD pmos_rvt l=20n nfin=3
MP_wait_low wait_p both_low VDD VDD pmos_rvt l=20n nfin=3
MP_wait_keep wait seen wait_p VDD pmos_rvt l=20n nfin=3
MN_wait_arm wait ARM wait_n VSS nmos_rvt l=20n nfin=3
MN_wait_low wait_n both_low VSS VSS nmos_rvt l=20n nfin=3
MN_wait_keep wait_n seen VSS VSS nmos_rvt l=20n nfin=3
MP_seen seen wait VDD VDD pmos_rvt l=20n nfin=3
MN_seen seen wait VSS VSS nmos_rvt l=20n nfin=3
Cw_wait_p wait_p VSS {cwire*cap_scale}
Cw_wait_n wait_n VSS {cwire*cap_scale}
Cw_wait wait VSS {cwire*cap_scale}
Cw_seen seen VSS {cwire*cap_scale}

* Pin copies
* Every gate above that REF alone drives has a copy on FB of the same size and load, because
* a pin's edge depends on the kick back from its gates and the swap cannot cancel that.
MP_copy_cross_1 copy_cross_p ARM_B VDD VDD pmos_rvt l=20n nfin=3
MP_copy_cross_2 copy_cross FB copy_cross_p VDD pmos_rvt l=20n nfin=3
MN_copy_cross_1 copy_cross ARM_B VSS VSS nmos_rvt l=20n nfin=2
MN_copy_cross_2 copy_cross FB VSS VSS nmos_rvt l=20n nfin=2
MP_copy_cross_load copy_cross_load copy_cross VDD VDD pmos_rvt l=20n nfin=8
MN_copy_cross_load copy_cross_load copy_cross VSS VSS nmos_rvt l=20n nfin=6
MP_copy_straighten_1 copy_straighten_p ARM VDD VDD pmos_rvt l=20n nfin=3
MP_copy_straighten_2 copy_straighten FB copy_straighten_p VDD pmos_rvt l=20n nfin=3
MN_copy_straighten_1 copy_straighten ARM VSS VSS nmos_rvt l=20n nfin=2
MN_copy_straighten_2 copy_straighten FB VSS VSS nmos_rvt l=20n nfin=2
MP_copy_straighten_load copy_straighten_load copy_straighten VDD VDD pmos_rvt l=20n nfin=6
MN_copy_straighten_load copy_straighten_load copy_straighten VSS VSS nmos_rvt l=20n nfin=4
Cw_copy_cross_p copy_cross_p VSS {cwire*cap_scale}
Cw_copy_cross copy_cross VSS {cwire*cap_scale}
Cw_copy_cross_load copy_cross_load VSS {cwire*cap_scale}
Cw_copy_straighten_p copy_straighten_p VSS {cwire*cap_scale}
Cw_copy_straighten copy_straighten VSS {cwire*cap_scale}
Cw_copy_straighten_load copy_straighten_load VSS {cwire*cap_scale}

* Input stages
* 4+3 fins, strong on the precharge edge. Behind the swap, a standard input stage was 15 ps
* from the clock's fall to a_b at ss with doubled wire.
MP_a_in a_b clock_a VDD VDD pmos_rvt l=20n nfin=4
MN_a_in a_b clock_a VSS VSS nmos_rvt l=20n nfin=3
MP_b_in b_b clock_b VDD VDD pmos_rvt l=20n nfin=4
MN_b_in b_b clock_b VSS VSS nmos_rvt l=20n nfin=3
Cw_a_b a_b VSS {cwire*cap_scale}
Cw_b_b b_b VSS {cwire*cap_scale}

X_up a_b b_b UP VDD VSS pfd_block
X_dn b_b a_b DN VDD VSS pfd_block
.ends pfd

* One PFD block: OUT rises with its own clock and falls once the other clock is high too
* Both clocks come in inverted, as OWN_B and OTHER_B.
.subckt pfd_block OWN_B OTHER_B OUT VDD VSS

* Precharge stage
* seen is precharged low while the own clock is low and set once both clocks are high.
* 2-fin stack: its set time is the least overlap of the clocks that still ends a pulse.
MN_pre seen OWN_B VSS VSS nmos_rvt l=20n nfin=2
MP_own seen_mid OWN_B VDD VDD pmos_rvt l=20n nfin=2
MP_other seen OTHER_B seen_mid VDD pmos_rvt l=20n nfin=2
Cw_seen seen VSS {cwire*cap_scale}
Cw_seen_mid seen_mid VSS {cwire*cap_scale}

* Pulse width
* Slightly skewed, slow on the set edge and fast on the precharge edge. The two set edges make
* the pulses at zero error full swing (35 ps at ss with doubled wire), and the precharge edges
* add little to the precharge time.
MP_hold1 seen_b seen VDD VDD pmos_rvt l=20n nfin=4
MN_hold1 seen_b seen VSS VSS nmos_rvt l=20n nfin=3
MP_hold2 ended seen_b VDD VDD pmos_rvt l=20n nfin=3
MN_hold2 ended seen_b VSS VSS nmos_rvt l=20n nfin=4
Cw_seen_b seen_b VSS {cwire*cap_scale}
Cw_ended ended VSS {cwire*cap_scale}

* Output stage
* 3-fin series pull-up for the integrator's pulse gates, 2-fin pull-down to end the pulse. The
* single-fin device holds OUT low while the own clock is low, so a pulse never outlives its
* own clock's high phase.
MP_eval_own out_pull OWN_B VDD VDD pmos_rvt l=20n nfin=3
MP_eval OUT ended out_pull VDD pmos_rvt l=20n nfin=3
MN_cut OUT OWN_B VSS VSS nmos_rvt l=20n nfin=1
MN_end OUT ended VSS VSS nmos_rvt l=20n nfin=2
Cw_out_pull out_pull VSS {cwire*cap_scale}
.ends pfd_block

* Drive of the two gates into one PFD input: STRAIGHT while CROSS has not come, CROSSED from
* the first moment READY is high after it, back to STRAIGHT on STRAIGHTEN
.subckt swap_drive CROSS STRAIGHTEN READY STRAIGHT STRAIGHT_B CROSSED CROSSED_B VDD VSS

* straight gate, held off by the crossed one
MP_straight_1 straight_p CROSS VDD VDD pmos_rvt l=20n nfin=4
MP_straight_2 STRAIGHT CROSSED straight_p VDD pmos_rvt l=20n nfin=4
MN_straight_1 STRAIGHT CROSS VSS VSS nmos_rvt l=20n nfin=3
MN_straight_2 STRAIGHT CROSSED VSS VSS nmos_rvt l=20n nfin=3
MP_straight_b STRAIGHT_B STRAIGHT VDD VDD pmos_rvt l=20n nfin=3
MN_straight_b STRAIGHT_B STRAIGHT VSS VSS nmos_rvt l=20n nfin=3
Cw_straight_p straight_p VSS {cwire*cap_scale}
Cw_straight STRAIGHT VSS {cwire*cap_scale}
Cw_straight_b STRAIGHT_B VSS {cwire*cap_scale}

* go: straight gate off and not straightening
MP_go_1 go_p STRAIGHT VDD VDD pmos_rvt l=20n nfin=3
MP_go_2 go STRAIGHTEN go_p VDD pmos_rvt l=20n nfin=3
MN_go_1 go STRAIGHT VSS VSS nmos_rvt l=20n nfin=2
MN_go_2 go STRAIGHTEN VSS VSS nmos_rvt l=20n nfin=2
Cw_go_p go_p VSS {cwire*cap_scale}
Cw_go go VSS {cwire*cap_scale}

* crossed gate, CROSSED_B = not (go and (READY or CROSSED))
MP_go CROSSED_B go VDD VDD pmos_rvt l=20n nfin=2
MP_ready ready_p READY VDD VDD pmos_rvt l=20n nfin=2
MP_keep CROSSED_B CROSSED ready_p VDD pmos_rvt l=20n nfin=2
MN_go CROSSED_B go n1 VSS nmos_rvt l=20n nfin=4
MN_ready n1 READY VSS VSS nmos_rvt l=20n nfin=4
MN_keep n1 CROSSED VSS VSS nmos_rvt l=20n nfin=4
MP_crossed CROSSED CROSSED_B VDD VDD pmos_rvt l=20n nfin=3
MN_crossed CROSSED CROSSED_B VSS VSS nmos_rvt l=20n nfin=3
Cw_ready_p ready_p VSS {cwire*cap_scale}
Cw_n1 n1 VSS {cwire*cap_scale}
Cw_crossed CROSSED VSS {cwire*cap_scale}
.ends swap_drive
