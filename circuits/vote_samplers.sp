* Harmonic, late and early vote samplers and the vote rank
.subckt vote_samplers CK CKB MID FB SQ EARLY_IN VOTE_EN HARM LATE EARLY VDD VSS

* clock entries
X_entry CK VDD clock_n VDD VSS std_stage
X_entry_b CKB VDD clockb_n VDD VSS std_stage
Cw_clock_n clock_n VSS {cwire*cap_scale}
Cw_clockb_n clockb_n VSS {cwire*cap_scale}

* clock for HARM and the dummy
* 2+2 fins for two flop clock pins
MP_clock clock clock_n VDD VDD pmos_rvt l=20n nfin=2
MN_clock clock clock_n VSS VSS nmos_rvt l=20n nfin=2
Cw_clock clock VSS {cwire*cap_scale}

* clock for the LATE sampler
* LATE looks at FB's rising edge against CLKBI, not at its falling edge against
* CLKI, because each half-line stretches its high phase by about 11 ps. The flop
* takes a rising D about 3.5 ps before its clock pin, so three inverters are
* needed to put the threshold 20 ps after CLKBI at tt (15 ps ff, 32 ps ss),
* inside the PFD's 55 ps sign reach.
MP_late_delay0 late_delay0 clockb_n VDD VDD pmos_rvt l=20n nfin=1
MN_late_delay0 late_delay0 clockb_n VSS VSS nmos_rvt l=20n nfin=1
Cw_late_delay0 late_delay0 VSS {cwire*cap_scale}
MP_late_delay1 late_delay1 late_delay0 VDD VDD pmos_rvt l=20n nfin=1
MN_late_delay1 late_delay1 late_delay0 VSS VSS nmos_rvt l=20n nfin=1
Cw_late_delay1 late_delay1 VSS {cwire*cap_scale}
MP_late_clock clock_late late_delay1 VDD VDD pmos_rvt l=20n nfin=2
MN_late_clock clock_late late_delay1 VSS VSS nmos_rvt l=20n nfin=2
Cw_clock_late clock_late VSS {cwire*cap_scale}

* samplers, every cycle
* MID, FB and SQ each see one flop D pin clocked every cycle
X_harm VSS VDD clock MID harm_n DFFHQNx1_ASAP7_75t_R
X_late_sample VSS VDD clock_late FB late_sample_n DFFHQNx1_ASAP7_75t_R
X_dummy VSS VDD clock SQ dummy_n DFFHQNx1_ASAP7_75t_R
Cw_harm_n harm_n VSS {cwire*cap_scale}
Cw_late_sample_n late_sample_n VSS {cwire*cap_scale}
Cw_dummy_n dummy_n VSS {cwire*cap_scale}

* rank clock, CLKI gated by VOTE_EN
* VOTE_EN rises and falls a divider delay after CLKBI rises, which is while CLKI
* is low, so a plain gate passes exactly one CLKI high phase a frame. A latch
* would add two stages to the enable path, and the setup to the CLKI edge is the
* side with the least margin (5.0 GHz, ss).
MP_enable_n enable_n VOTE_EN VDD VDD pmos_rvt l=20n nfin=2
MN_enable_n enable_n VOTE_EN VSS VSS nmos_rvt l=20n nfin=2
Cw_enable_n enable_n VSS {cwire*cap_scale}
* 4-fin pull-up stack for three flop clock pins, clock_n next to the output
MP_rank_enable rank_p enable_n VDD VDD pmos_rvt l=20n nfin=4
MP_rank_clock rank_clock clock_n rank_p VDD pmos_rvt l=20n nfin=4
MN_rank_clock rank_clock clock_n VSS VSS nmos_rvt l=20n nfin=1
MN_rank_enable rank_clock enable_n VSS VSS nmos_rvt l=20n nfin=1
Cw_rank_p rank_p VSS {cwire*cap_scale}
Cw_rank_clock rank_clock VSS {cwire*cap_scale}

* vote rank
* Each vote leaves straight from a flop's QN, so the LATE and EARLY D pins take
* the inverse of their inputs, and HARM's sample is inverted already.
* HARM's sampler and the rank share the CLKI edge. At ff the rank clock rises
* 1.5 ps after the sampler clock and harm_n moves 35 ps after that, so the rank
* takes the sample of the edge before.
MP_late_sample late_sample late_sample_n VDD VDD pmos_rvt l=20n nfin=1
MN_late_sample late_sample late_sample_n VSS VSS nmos_rvt l=20n nfin=1
Cw_late_sample late_sample VSS {cwire*cap_scale}
* 2+2 fins, because the decision reaches EARLY_IN late in the frame
MP_early_in early_in_n EARLY_IN VDD VDD pmos_rvt l=20n nfin=2
MN_early_in early_in_n EARLY_IN VSS VSS nmos_rvt l=20n nfin=2
Cw_early_in_n early_in_n VSS {cwire*cap_scale}
X_rank_harm VSS VDD rank_clock harm_n HARM DFFHQNx1_ASAP7_75t_R
X_rank_late VSS VDD rank_clock late_sample LATE DFFHQNx1_ASAP7_75t_R
X_rank_early VSS VDD rank_clock early_in_n EARLY DFFHQNx1_ASAP7_75t_R
.ends vote_samplers
