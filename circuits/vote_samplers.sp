* Harmonic, late and early vote samplers
.subckt vote_samplers CK CKB MID FB SQ EARLY_IN HARM LATE EARLY VDD VSS

* clock entries
X_entry CK VDD clock_n VDD VSS std_stage
X_entry_b CKB VDD clockb_n VDD VSS std_stage
Cw_clock_n clock_n VSS {cwire*cap_scale}
Cw_clockb_n clockb_n VSS {cwire*cap_scale}

* clock for HARM, EARLY, the LATE retimer and the dummy
* 4+4 fins for four flop clock pins
MP_clock clock clock_n VDD VDD pmos_rvt l=20n nfin=4
MN_clock clock clock_n VSS VSS nmos_rvt l=20n nfin=4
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

* samplers
* SQ sees the same D pin as MID and FB
X_harm VSS VDD clock MID harm_n DFFHQNx1_ASAP7_75t_R
X_late_sample VSS VDD clock_late FB late_sample_n DFFHQNx1_ASAP7_75t_R
X_early VSS VDD clock EARLY_IN early_n DFFHQNx1_ASAP7_75t_R
X_dummy VSS VDD clock SQ dummy_n DFFHQNx1_ASAP7_75t_R
Cw_harm_n harm_n VSS {cwire*cap_scale}
Cw_late_sample_n late_sample_n VSS {cwire*cap_scale}
Cw_early_n early_n VSS {cwire*cap_scale}
Cw_dummy_n dummy_n VSS {cwire*cap_scale}

* LATE onto CLKI
* late_sample_n is high when FB was still low, which is the late reading. It is
* retimed on CLKI so that all three votes change together, half a period from
* the DIVCLK edge that reads them.
X_late_retime VSS VDD clock late_sample_n late_n DFFHQNx1_ASAP7_75t_R
Cw_late_n late_n VSS {cwire*cap_scale}

* true-polarity outputs
MP_harm HARM harm_n VDD VDD pmos_rvt l=20n nfin=1
MN_harm HARM harm_n VSS VSS nmos_rvt l=20n nfin=1
MP_late LATE late_n VDD VDD pmos_rvt l=20n nfin=1
MN_late LATE late_n VSS VSS nmos_rvt l=20n nfin=1
MP_early EARLY early_n VDD VDD pmos_rvt l=20n nfin=1
MN_early EARLY early_n VSS VSS nmos_rvt l=20n nfin=1
.ends vote_samplers
