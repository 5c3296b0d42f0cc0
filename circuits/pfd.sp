* Precharge phase-frequency detector
* Two identical blocks with no reset path between them, after the precharge PFD in the survey
* of phase frequency detector designs (Section III). Each block precharges while its own clock
* is low, so it is ready again half a period later whatever the phase error.
.subckt pfd REF FB UP DN VDD VSS
X_ref_in REF VDD ref_b VDD VSS std_stage
X_fb_in FB VDD fb_b VDD VSS std_stage
Cw_ref_b ref_b VSS {cwire*cap_scale}
Cw_fb_b fb_b VSS {cwire*cap_scale}

X_up ref_b fb_b UP VDD VSS pfd_block
X_dn fb_b ref_b DN VDD VSS pfd_block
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
* 3-fin series pull-up for the eight integrator gates, 2-fin pull-down to end the pulse. The
* single-fin device holds OUT low while the own clock is low, so a pulse never outlives its
* own clock's high phase.
MP_eval_own out_pull OWN_B VDD VDD pmos_rvt l=20n nfin=3
MP_eval OUT ended out_pull VDD pmos_rvt l=20n nfin=3
MN_cut OUT OWN_B VSS VSS nmos_rvt l=20n nfin=1
MN_end OUT ended VSS VSS nmos_rvt l=20n nfin=2
Cw_out_pull out_pull VSS {cwire*cap_scale}
.ends pfd_block
