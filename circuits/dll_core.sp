* islet-strobe analog core
.subckt dll_core CLK_IN CLKB_IN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 UPDATE GATE
+ STROBE DIVCLK EARLY HARM LATE VDD VSS

* receivers
X_receive_clk CLK_IN CLKI VDD VSS receiver
X_receive_clkb CLKB_IN CLKBI VDD VSS receiver

* code hand-off
X_retime CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 UPDATE GATE MID FB
+ QA0 QA1 QA2 QA3 QA4 QA5 QA6 QA7 QA8 QA9 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 VDD VSS code_retimer

* master line
X_line_a CLKI MID GATE QA6 QA7 QA8 QA9 QA0 QA1 QA2 QA3 QA4 QA5 VDD VSS half_line
X_line_b MID FB GATE QB6 QB7 QB8 QB9 QB0 QB1 QB2 QB3 QB4 QB5 VDD VSS half_line

* slave line
X_line_s CLKI SQ GATE QA6 QA7 QA8 QA9 QA0 QA1 QA2 QA3 QA4 QA5 VDD VSS half_line
X_drive SQ STROBE VDD VSS out_buffer

* detector
X_detect CLKBI FB WINDOW EARLY_RAW VDD VSS phase_detector

* samplers and divider
X_sample CLKI CLKBI MID FB SQ EARLY_RAW VOTE_EN HARM LATE EARLY VDD VSS vote_samplers
X_divide CLKBI DIVCLK WINDOW VOTE_EN VDD VSS tspc_div8

* load matching
* SQ has no retimer, so it drives a dummy of the retimer's clock stage
X_dummy_sq SQ VDD dummy_sq VDD VSS std_stage
* CLKI feeds lines A and S and the sampler clock, and CLKBI the detector, the divider and the
* LATE sampler, three input stages each, so neither needs a dummy

* wire on the core's own nets
Cw_clki CLKI VSS {cwire*cap_scale}
Cw_clkbi CLKBI VSS {cwire*cap_scale}
Cw_mid MID VSS {cwire*cap_scale}
Cw_fb FB VSS {cwire*cap_scale}
Cw_sq SQ VSS {cwire*cap_scale}
Cw_early_raw EARLY_RAW VSS {cwire*cap_scale}
Cw_dummy_sq dummy_sq VSS {cwire*cap_scale}
Cw_window WINDOW VSS {cwire*cap_scale}
Cw_vote_en VOTE_EN VSS {cwire*cap_scale}
Cw_qa0 QA0 VSS {cwire*cap_scale}
Cw_qa1 QA1 VSS {cwire*cap_scale}
Cw_qa2 QA2 VSS {cwire*cap_scale}
Cw_qa3 QA3 VSS {cwire*cap_scale}
Cw_qa4 QA4 VSS {cwire*cap_scale}
Cw_qa5 QA5 VSS {cwire*cap_scale}
Cw_qa6 QA6 VSS {cwire*cap_scale}
Cw_qa7 QA7 VSS {cwire*cap_scale}
Cw_qa8 QA8 VSS {cwire*cap_scale}
Cw_qa9 QA9 VSS {cwire*cap_scale}
Cw_qb0 QB0 VSS {cwire*cap_scale}
Cw_qb1 QB1 VSS {cwire*cap_scale}
Cw_qb2 QB2 VSS {cwire*cap_scale}
Cw_qb3 QB3 VSS {cwire*cap_scale}
Cw_qb4 QB4 VSS {cwire*cap_scale}
Cw_qb5 QB5 VSS {cwire*cap_scale}
Cw_qb6 QB6 VSS {cwire*cap_scale}
Cw_qb7 QB7 VSS {cwire*cap_scale}
Cw_qb8 QB8 VSS {cwire*cap_scale}
Cw_qb9 QB9 VSS {cwire*cap_scale}
.ends dll_core
