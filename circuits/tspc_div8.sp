* Divide-by-8 controller clock with the detector window and vote enable decodes
.subckt tspc_div8 CK DIVCLK WINDOW VOTE_EN VDD VSS

* clock entry
X_entry CK VDD ck_n VDD VSS std_stage
Cw_ck_n ck_n VSS {cwire*cap_scale}
* 3+3 fins for the clock gates of the first stage and the output flop
MP_clock clock ck_n VDD VDD pmos_rvt l=20n nfin=3
MN_clock clock ck_n VSS VSS nmos_rvt l=20n nfin=3
Cw_clock clock VSS {cwire*cap_scale}

* ripple counter
* Every one of the eight states lies on the count cycle, so no reset is needed.
* Each stage toggles on its clock's rising edge, so (q1,q2,q3) counts down.
X_div1 clock q1 VDD VSS tspc_toggle
Cw_q1 q1 VSS {cwire*cap_scale}
X_div2 q1 q2 VDD VSS tspc_toggle
Cw_q2 q2 VSS {cwire*cap_scale}
X_div3 q2 q3 VDD VSS tspc_toggle
Cw_q3 q3 VSS {cwire*cap_scale}

* retimed output
* DIVCLK comes from a flop on the first stage's clock, not from q3, so it
* follows CLKBI by one flop in place of the whole ripple (42 ps at ss against
* 140 ps with the decode loads on the ripple). The flop takes the level that q3
* will have after the edge, which a set-reset latch holds: set by VOTE_EN
* (0,0,0), reset by WINDOW (0,0,1). A decode of q3 itself would pulse while the
* toggles ripple through (1,0,1) and (1,1,1) at e4, and the flop took that pulse
* at ff. The latch moves only when a decode rises, after q1 falls at e3 and e7,
* and needs no reset because every frame passes both states.

* next-state latch, two NOR2
* single-fin gates, they have most of a period to settle
MP_reset next_s WINDOW VDD VDD pmos_rvt l=20n nfin=1
MP_hold divclk_next next_n next_s VDD pmos_rvt l=20n nfin=1
MN_reset divclk_next WINDOW VSS VSS nmos_rvt l=20n nfin=1
MN_hold divclk_next next_n VSS VSS nmos_rvt l=20n nfin=1
MP_set set_s VOTE_EN VDD VDD pmos_rvt l=20n nfin=1
MP_keep next_n divclk_next set_s VDD pmos_rvt l=20n nfin=1
MN_set next_n VOTE_EN VSS VSS nmos_rvt l=20n nfin=1
MN_keep next_n divclk_next VSS VSS nmos_rvt l=20n nfin=1
Cw_next_s next_s VSS {cwire*cap_scale}
Cw_set_s set_s VSS {cwire*cap_scale}
Cw_next_n next_n VSS {cwire*cap_scale}
Cw_divclk_next divclk_next VSS {cwire*cap_scale}

X_retime clock divclk_next divclk_n VDD VSS tspc_flop
Cw_divclk_n divclk_n VSS {cwire*cap_scale}

* 3+3 fins for 1 fF of controller input and wire
MP_out DIVCLK divclk_n VDD VDD pmos_rvt l=20n nfin=3
MN_out DIVCLK divclk_n VSS VSS nmos_rvt l=20n nfin=3

* state decodes
* WINDOW is state (0,0,1) and VOTE_EN state (0,0,0). Both are entered when q1
* falls, with q2 and q3 settled since the edge before, and left when q1 rises
* ahead of the ripple, so neither can glitch. q2 and q3 are predecoded by
* single-fin gates, which keeps their load light and leaves q1 alone in the
* last gate, next to the output in its pull-up stack.
MP_q3_n q3_n q3 VDD VDD pmos_rvt l=20n nfin=1
MN_q3_n q3_n q3 VSS VSS nmos_rvt l=20n nfin=1
Cw_q3_n q3_n VSS {cwire*cap_scale}

MP_any_n2 any_n_s q2 VDD VDD pmos_rvt l=20n nfin=1
MP_any_n3 any_n q3 any_n_s VDD pmos_rvt l=20n nfin=1
MN_any_n2 any_n q2 VSS VSS nmos_rvt l=20n nfin=1
MN_any_n3 any_n q3 VSS VSS nmos_rvt l=20n nfin=1
MP_any any any_n VDD VDD pmos_rvt l=20n nfin=1
MN_any any any_n VSS VSS nmos_rvt l=20n nfin=1
Cw_any_n_s any_n_s VSS {cwire*cap_scale}
Cw_any_n any_n VSS {cwire*cap_scale}
Cw_any any VSS {cwire*cap_scale}

MP_third_n2 third_n_s q2 VDD VDD pmos_rvt l=20n nfin=1
MP_third_n3 third_n q3_n third_n_s VDD pmos_rvt l=20n nfin=1
MN_third_n2 third_n q2 VSS VSS nmos_rvt l=20n nfin=1
MN_third_n3 third_n q3_n VSS VSS nmos_rvt l=20n nfin=1
MP_third third third_n VDD VDD pmos_rvt l=20n nfin=1
MN_third third third_n VSS VSS nmos_rvt l=20n nfin=1
Cw_third_n_s third_n_s VSS {cwire*cap_scale}
Cw_third_n third_n VSS {cwire*cap_scale}
Cw_third third VSS {cwire*cap_scale}

* 2-fin pull-up stacks for a standard input stage and wire
MP_window_state window_s third VDD VDD pmos_rvt l=20n nfin=2
MP_window WINDOW q1 window_s VDD pmos_rvt l=20n nfin=2
MN_window WINDOW q1 VSS VSS nmos_rvt l=20n nfin=1
MN_window_state WINDOW third VSS VSS nmos_rvt l=20n nfin=1
Cw_window_s window_s VSS {cwire*cap_scale}
MP_enable_state enable_s any VDD VDD pmos_rvt l=20n nfin=2
MP_enable VOTE_EN q1 enable_s VDD pmos_rvt l=20n nfin=2
MN_enable VOTE_EN q1 VSS VSS nmos_rvt l=20n nfin=1
MN_enable_state VOTE_EN any VSS VSS nmos_rvt l=20n nfin=1
Cw_enable_s enable_s VSS {cwire*cap_scale}
.ends tspc_div8

* TSPC flop with its inverted output fed back, toggling on CK rising
* Single-fin devices throughout, fast enough for 5.0 GHz at ss.
.subckt tspc_toggle CK Q VDD VSS

* input stage, transparent while CK is low
MP_a1 a1 fb VDD VDD pmos_rvt l=20n nfin=1
MP_a2 x CK a1 VDD pmos_rvt l=20n nfin=1
MN_a x fb VSS VSS nmos_rvt l=20n nfin=1
Cw_a1 a1 VSS {cwire*cap_scale}
Cw_x x VSS {cwire*cap_scale}

* precharged stage, evaluates while CK is high
MP_b y CK VDD VDD pmos_rvt l=20n nfin=1
MN_b1 y x b1 VSS nmos_rvt l=20n nfin=1
MN_b2 b1 CK VSS VSS nmos_rvt l=20n nfin=1
Cw_y y VSS {cwire*cap_scale}
Cw_b1 b1 VSS {cwire*cap_scale}

* output stage, holds fb while CK is low
MP_c fb y VDD VDD pmos_rvt l=20n nfin=1
MN_c1 fb CK c1 VSS nmos_rvt l=20n nfin=1
MN_c2 c1 y VSS VSS nmos_rvt l=20n nfin=1
Cw_fb fb VSS {cwire*cap_scale}
Cw_c1 c1 VSS {cwire*cap_scale}

* static output, so the next stage's clock never hangs on a dynamic node
MP_q Q fb VDD VDD pmos_rvt l=20n nfin=1
MN_q Q fb VSS VSS nmos_rvt l=20n nfin=1
.ends tspc_toggle

* TSPC flop, QN takes the inverse of D on CK rising
* QN is the flop's own output node, with no static inverter behind it, so a
* rising D reaches a falling QN through one discharge. It floats while CK is low,
* at most 200 ps, and drives one gate.
* 2-fin devices on the path from CK to QN, single fins in the input stage, since D
* settles a period ahead.
.subckt tspc_flop CK D QN VDD VSS

* input stage, transparent while CK is low
MP_a1 a1 D VDD VDD pmos_rvt l=20n nfin=1
MP_a2 x CK a1 VDD pmos_rvt l=20n nfin=1
MN_a x D VSS VSS nmos_rvt l=20n nfin=1
Cw_a1 a1 VSS {cwire*cap_scale}
Cw_x x VSS {cwire*cap_scale}

* precharged stage, evaluates while CK is high
MP_b y CK VDD VDD pmos_rvt l=20n nfin=1
MN_b1 y x b1 VSS nmos_rvt l=20n nfin=2
MN_b2 b1 CK VSS VSS nmos_rvt l=20n nfin=2
Cw_y y VSS {cwire*cap_scale}
Cw_b1 b1 VSS {cwire*cap_scale}

* output stage, holds QN while CK is low
MP_c QN y VDD VDD pmos_rvt l=20n nfin=2
MN_c1 QN CK c1 VSS nmos_rvt l=20n nfin=2
MN_c2 c1 y VSS VSS nmos_rvt l=20n nfin=2
Cw_c1 c1 VSS {cwire*cap_scale}
.ends tspc_flop
