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

* Other-clock delays
* Each block sees the other clock two 2+2-fin stages late, which keeps the pulses at zero error
* long enough to swing fully. The swap sits ahead of these stages, so their delays cancel.
MP_a_b a_b clock_a VDD VDD pmos_rvt l=20n nfin=2
MN_a_b a_b clock_a VSS VSS nmos_rvt l=20n nfin=2
MP_a_late a_late a_b VDD VDD pmos_rvt l=20n nfin=2
MN_a_late a_late a_b VSS VSS nmos_rvt l=20n nfin=2
MP_b_b b_b clock_b VDD VDD pmos_rvt l=20n nfin=2
MN_b_b b_b clock_b VSS VSS nmos_rvt l=20n nfin=2
MP_b_late b_late b_b VDD VDD pmos_rvt l=20n nfin=2
MN_b_late b_late b_b VSS VSS nmos_rvt l=20n nfin=2
Cw_a_b a_b VSS {cwire*cap_scale}
Cw_b_b b_b VSS {cwire*cap_scale}
Cw_a_late a_late VSS {cwire*cap_scale}
Cw_b_late b_late VSS {cwire*cap_scale}

X_up clock_a b_late UP VDD VSS pfd_block
X_dn clock_b a_late DN VDD VSS pfd_block
.ends pfd

* One PFD block: OUT rises with its own clock and falls once the other clock is high too
.subckt pfd_block OWN OTHER OUT VDD VSS

* p-precharge stage
* ready is precharged high while the own clock is low and cleared once both clocks are high.
* 4-fin precharge device for the precharge time at ss with doubled wire. 2-fin stack, because its
* clear time is the least overlap of the clocks that still ends a pulse.
MP_pre ready OWN VDD VDD pmos_rvt l=20n nfin=4
MN_own ready OWN set_n VSS nmos_rvt l=20n nfin=2
MN_other set_n OTHER VSS VSS nmos_rvt l=20n nfin=2
Cw_ready ready VSS {cwire*cap_scale}
Cw_set_n set_n VSS {cwire*cap_scale}

* n-precharge stage
* pulse_b falls with the own clock while ready is high, and returns high when ready is cleared
* or the own clock falls, so a pulse never outlives its own clock's high phase. 3-fin stack, so
* the pulse starts one stage after the own clock, and 2-fin pull-ups against the 2-fin output
* pull-down.
MN_start pulse_b OWN start_n VSS nmos_rvt l=20n nfin=3
MN_ready start_n ready VSS VSS nmos_rvt l=20n nfin=3
MP_end pulse_b ready VDD VDD pmos_rvt l=20n nfin=2
MP_reset pulse_b OWN VDD VDD pmos_rvt l=20n nfin=2
Cw_pulse_b pulse_b VSS {cwire*cap_scale}
Cw_start_n start_n VSS {cwire*cap_scale}

* output inverter, 3-fin pull-up for the integrator's pulse gates
MP_out OUT pulse_b VDD VDD pmos_rvt l=20n nfin=3
MN_out OUT pulse_b VSS VSS nmos_rvt l=20n nfin=2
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
