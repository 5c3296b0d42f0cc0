* Harmonic, late and early vote samplers
.subckt vote_samplers CK MID FB SQ EARLY_IN HARM LATE EARLY VDD VSS

* clock entry
X_entry CK VDD clock_n VDD VSS std_stage
Cw_clock_n clock_n VSS {cwire*cap_scale}

* clock for HARM, EARLY and the dummy
* 3+3 fins for three flop clock pins
MP_clock clock clock_n VDD VDD pmos_rvt l=20n nfin=3
MN_clock clock clock_n VSS VSS nmos_rvt l=20n nfin=3
Cw_clock clock VSS {cwire*cap_scale}

* clock for LATE
* One inverter for the LATE flop alone. With the entry stage and the flop's own
* clock-to-sample delay, FB is sampled 24 ps after CLKI at tt (19 ps ff, 36 ps ss).
* A longer chain would bring that close to the PFD's 55 ps sign reach at ss.
MP_late_clock clock_late clock_n VDD VDD pmos_rvt l=20n nfin=2
MN_late_clock clock_late clock_n VSS VSS nmos_rvt l=20n nfin=2
Cw_clock_late clock_late VSS {cwire*cap_scale}

* samplers
* SQ sees the same D pin as MID and FB
X_harm VSS VDD clock MID harm_n DFFHQNx1_ASAP7_75t_R
X_late VSS VDD clock_late FB late_n DFFHQNx1_ASAP7_75t_R
X_early VSS VDD clock EARLY_IN early_n DFFHQNx1_ASAP7_75t_R
X_dummy VSS VDD clock SQ dummy_n DFFHQNx1_ASAP7_75t_R
Cw_harm_n harm_n VSS {cwire*cap_scale}
Cw_late_n late_n VSS {cwire*cap_scale}
Cw_early_n early_n VSS {cwire*cap_scale}
Cw_dummy_n dummy_n VSS {cwire*cap_scale}

* true-polarity outputs
MP_harm HARM harm_n VDD VDD pmos_rvt l=20n nfin=1
MN_harm HARM harm_n VSS VSS nmos_rvt l=20n nfin=1
MP_late LATE late_n VDD VDD pmos_rvt l=20n nfin=1
MN_late LATE late_n VSS VSS nmos_rvt l=20n nfin=1
MP_early EARLY early_n VDD VDD pmos_rvt l=20n nfin=1
MN_early EARLY early_n VSS VSS nmos_rvt l=20n nfin=1
.ends vote_samplers
