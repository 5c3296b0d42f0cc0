* Half-line with a fold-back coarse chain and a switched-load fine stage
.subckt half_line IN OUT GATE C0 C1 C2 C3 F0 F1 F2 F3 F4 F5 VDD VSS

* input stage
X_input IN GATE fwd0 VDD VSS line_input

* coarse chain
* Elements alternate NAND and NOR so that every code change made while IN and
* GATE are high moves no node of the chain, which keeps tracking updates glitch-free.
X_e0 fwd0 fwd1 back1 back0 select_low0 select_high0 VDD VSS line_element_first
X_e1 fwd1 fwd2 back2 back1 select_low1_n select_high0_n VDD VSS line_element_nor
X_e2 fwd2 fwd3 back3 back2 select_low2 select_high0 VDD VSS line_element_nand
X_e3 fwd3 fwd4 back4 back3 select_low3_n select_high0_n VDD VSS line_element_nor
X_e4 fwd4 fwd5 back5 back4 select_low0 select_high1 VDD VSS line_element_nand
X_e5 fwd5 fwd6 back6 back5 select_low1_n select_high1_n VDD VSS line_element_nor
X_e6 fwd6 fwd7 back7 back6 select_low2 select_high1 VDD VSS line_element_nand
X_e7 fwd7 fwd8 back8 back7 select_low3_n select_high1_n VDD VSS line_element_nor
X_e8 fwd8 fwd9 back9 back8 select_low0 select_high2 VDD VSS line_element_nand
X_e9 fwd9 fwd10 back10 back9 select_low1_n select_high2_n VDD VSS line_element_nor_upper
X_e10 fwd10 fwd11 back11 back10 select_low2 select_high2 VDD VSS line_element_nand_upper
X_e11 fwd11 fwd12 back12 back11 select_low3_n select_high2_n VDD VSS line_element_nor_upper
X_e12 fwd12 fwd13 back13 back12 select_low0 select_high3 VDD VSS line_element_nand_upper
X_e13 fwd13 fwd14 back14 back13 select_low1_n select_high3_n VDD VSS line_element_nor_upper
X_e14 fwd14 fwd15 back15 back14 select_low2 select_high3 VDD VSS line_element_nand_upper
* last element turns back into a grounded input, the idle level of a NOR
X_e15 fwd15 fwd16 VSS back15 select_low3_n select_high3_n VDD VSS line_element_nor_upper

* code latches
* The latches pass the pins only while back0 is low (OUT high, the line's quiet
* window) or while GATE is low. The retimer moves the pins while OUT is low, so
* a new code already waits at the latches when the window opens, and only the
* latch and one or two predecode gates lie between the output edge and the taps.
* window tap on back0, one stage ahead of OUT
* The 3-fin pull-up opens the latches, and the closing edge needs only one fin.
* The 4 fins cost about 1 ps of minimum delay at ss, against about 2 ps of code
* settling with doubled wire for each fin taken off the pull-up.
MP_w1 window back0 VDD VDD pmos_lvt l=20n nfin=3
MP_w2 window GATE VDD VDD pmos_lvt l=20n nfin=1
MN_w1 window back0 window_s VSS nmos_lvt l=20n nfin=1
MN_w2 window_s GATE VSS VSS nmos_lvt l=20n nfin=4
* latch enables, each drives about 50 fins of clocked devices
MP_on open_n window VDD VDD pmos_lvt l=20n nfin=4
MN_on open_n window VSS VSS nmos_lvt l=20n nfin=8
MP_open open open_n VDD VDD pmos_lvt l=20n nfin=10
MN_open open open_n VSS VSS nmos_lvt l=20n nfin=3
* C0 and C2 drive both rails, C1 and C3 only the inverted one
X_l0 C0 open open_n coarse0 coarse0_n VDD VSS line_latch_dual
X_l1 C1 open open_n coarse1 coarse1_n VDD VSS line_latch_single
X_l2 C2 open open_n coarse2 coarse2_n VDD VSS line_latch_dual
X_l3 C3 open open_n coarse3 coarse3_n VDD VSS line_latch_single
X_l4 F0 open open_n fine0 fine0_n VDD VSS line_latch_fine
X_l5 F1 open open_n fine1 fine1_n VDD VSS line_latch_fine
X_l6 F2 open open_n fine2 fine2_n VDD VSS line_latch_fine
X_l7 F3 open open_n fine3 fine3_n VDD VSS line_latch_fine
X_l8 F4 open open_n fine4 fine4_n VDD VSS line_latch_fine
X_l9 F5 open open_n fine5 fine5_n VDD VSS line_latch_fine

* low predecode, active high for NAND elements and active low for NOR elements
* Only latch outputs that switch on the first latch stage feed the predecode:
* both rails of C0 and C2 and the inverted rail of C1 and C3. Functions of two
* inverted rails take a gate and an inverter.
X_low0 coarse1_n coarse0_n low0_pre VDD VSS line_nand2
X_low2 coarse1_n coarse0 select_low2 VDD VSS line_nor2
X_low1 coarse1_n coarse0 select_low1_n VDD VSS line_nand2
X_low3 coarse1_n coarse0_n low3_pre VDD VSS line_nor2
* inverters for four turn gates each
MP_low0 select_low0 low0_pre VDD VDD pmos_lvt l=20n nfin=5
MN_low0 select_low0 low0_pre VSS VSS nmos_lvt l=20n nfin=3
MP_low3 select_low3_n low3_pre VDD VDD pmos_lvt l=20n nfin=4
MN_low3 select_low3_n low3_pre VSS VSS nmos_lvt l=20n nfin=4

* high predecode, one sense from a gate and the other from an inverter
X_high0_n coarse3_n coarse2_n select_high0_n VDD VSS line_nand2
X_high1_n coarse3_n coarse2 select_high1_n VDD VSS line_nand2
X_high2 coarse3_n coarse2 select_high2 VDD VSS line_nor2
X_high3 coarse3_n coarse2_n select_high3 VDD VSS line_nor2
* inverters for two turn gates each, stronger on the edge that selects
MP_high0 select_high0 select_high0_n VDD VDD pmos_lvt l=20n nfin=5
MN_high0 select_high0 select_high0_n VSS VSS nmos_lvt l=20n nfin=3
MP_high1 select_high1 select_high1_n VDD VDD pmos_lvt l=20n nfin=5
MN_high1 select_high1 select_high1_n VSS VSS nmos_lvt l=20n nfin=3
MP_high2 select_high2_n select_high2 VDD VDD pmos_lvt l=20n nfin=3
MN_high2 select_high2_n select_high2 VSS VSS nmos_lvt l=20n nfin=4
MP_high3 select_high3_n select_high3 VDD VDD pmos_lvt l=20n nfin=3
MN_high3 select_high3_n select_high3 VSS VSS nmos_lvt l=20n nfin=4

* fine stage
* Each load is a metal capacitor in parallel with an n MOS capacitor, whose
* shared bottom plate an n switch grounds when its bit is 1. The metal part
* follows cap_scale and the MOS part does not, and this mix keeps the fine full
* scale near 1.4 coarse steps at every corner, where either alone misses one end.
* Values are trimmed for the wire on each plate, so the weights stay binary,
* and for the window tap on back0, which takes 1 to 3% off the full scale.
* metal part, about two thirds of each weight
C_f0 back0 plate0 {0.0634f*cap_scale}
C_f1 back0 plate1 {0.149f*cap_scale}
C_f2 back0 plate2 {0.221f*cap_scale}
C_f3 back0 plate3 {0.415f*cap_scale}
C_f4 back0 plate4 {0.798f*cap_scale}
C_f5 back0 plate5 {1.43f*cap_scale}
* MOS part, about one third of each weight
MN_f0c plate0 back0 plate0 VSS nmos_lvt l=20n nfin=1
MN_f1c plate1 back0 plate1 VSS nmos_lvt l=20n nfin=1
MN_f2c plate2 back0 plate2 VSS nmos_lvt l=20n nfin=2
MN_f3c plate3 back0 plate3 VSS nmos_lvt l=20n nfin=3
MN_f4c plate4 back0 plate4 VSS nmos_lvt l=20n nfin=5
MN_f5c plate5 back0 plate5 VSS nmos_lvt l=20n nfin=10
* switches sized to keep the plate time constant near 1 ps, gated by the latches
MN_f0 plate0 fine0 VSS VSS nmos_lvt l=20n nfin=1
MN_f1 plate1 fine1 VSS VSS nmos_lvt l=20n nfin=1
MN_f2 plate2 fine2 VSS VSS nmos_lvt l=20n nfin=1
MN_f3 plate3 fine3 VSS VSS nmos_lvt l=20n nfin=2
MN_f4 plate4 fine4 VSS VSS nmos_lvt l=20n nfin=4
MN_f5 plate5 fine5 VSS VSS nmos_lvt l=20n nfin=8

* output stage
* NOR with the inverted GATE, so that OUT stays low while a gated line is recoded
MP_g gate_n GATE VDD VDD pmos_lvt l=20n nfin=1
MN_g gate_n GATE VSS VSS nmos_lvt l=20n nfin=1
* gate_n is static in use, so its p device is wide and back0 sees a near-inverter
MP_out1 out_stack gate_n VDD VDD pmos_lvt l=20n nfin=12
* back0's devices are one instance a fin (five p, three n), so the output edge
* averages their threshold offsets
MP_out2_a OUT back0 out_stack VDD pmos_lvt l=20n nfin=1
MP_out2_b OUT back0 out_stack VDD pmos_lvt l=20n nfin=1
MP_out2_c OUT back0 out_stack VDD pmos_lvt l=20n nfin=1
MP_out2_d OUT back0 out_stack VDD pmos_lvt l=20n nfin=1
MP_out2_e OUT back0 out_stack VDD pmos_lvt l=20n nfin=1
MN_out1_a OUT back0 VSS VSS nmos_lvt l=20n nfin=1
MN_out1_b OUT back0 VSS VSS nmos_lvt l=20n nfin=1
MN_out1_c OUT back0 VSS VSS nmos_lvt l=20n nfin=1
* holds OUT low while gated, no speed needed
MN_out2 OUT gate_n VSS VSS nmos_lvt l=20n nfin=1

* wire
Cw_fwd0 fwd0 VSS {cwire*cap_scale}
Cw_fwd1 fwd1 VSS {cwire*cap_scale}
Cw_fwd2 fwd2 VSS {cwire*cap_scale}
Cw_fwd3 fwd3 VSS {cwire*cap_scale}
Cw_fwd4 fwd4 VSS {cwire*cap_scale}
Cw_fwd5 fwd5 VSS {cwire*cap_scale}
Cw_fwd6 fwd6 VSS {cwire*cap_scale}
Cw_fwd7 fwd7 VSS {cwire*cap_scale}
Cw_fwd8 fwd8 VSS {cwire*cap_scale}
Cw_fwd9 fwd9 VSS {cwire*cap_scale}
Cw_fwd10 fwd10 VSS {cwire*cap_scale}
Cw_fwd11 fwd11 VSS {cwire*cap_scale}
Cw_fwd12 fwd12 VSS {cwire*cap_scale}
Cw_fwd13 fwd13 VSS {cwire*cap_scale}
Cw_fwd14 fwd14 VSS {cwire*cap_scale}
Cw_fwd15 fwd15 VSS {cwire*cap_scale}
Cw_fwd16 fwd16 VSS {cwire*cap_scale}
Cw_back0 back0 VSS {cwire*cap_scale}
Cw_back1 back1 VSS {cwire*cap_scale}
Cw_back2 back2 VSS {cwire*cap_scale}
Cw_back3 back3 VSS {cwire*cap_scale}
Cw_back4 back4 VSS {cwire*cap_scale}
Cw_back5 back5 VSS {cwire*cap_scale}
Cw_back6 back6 VSS {cwire*cap_scale}
Cw_back7 back7 VSS {cwire*cap_scale}
Cw_back8 back8 VSS {cwire*cap_scale}
Cw_back9 back9 VSS {cwire*cap_scale}
Cw_back10 back10 VSS {cwire*cap_scale}
Cw_back11 back11 VSS {cwire*cap_scale}
Cw_back12 back12 VSS {cwire*cap_scale}
Cw_back13 back13 VSS {cwire*cap_scale}
Cw_back14 back14 VSS {cwire*cap_scale}
Cw_back15 back15 VSS {cwire*cap_scale}
Cw_window window VSS {cwire*cap_scale}
Cw_window_s window_s VSS {cwire*cap_scale}
Cw_open_n open_n VSS {cwire*cap_scale}
Cw_open open VSS {cwire*cap_scale}
Cw_coarse0 coarse0 VSS {cwire*cap_scale}
Cw_coarse0_n coarse0_n VSS {cwire*cap_scale}
Cw_coarse1 coarse1 VSS {cwire*cap_scale}
Cw_coarse1_n coarse1_n VSS {cwire*cap_scale}
Cw_coarse2 coarse2 VSS {cwire*cap_scale}
Cw_coarse2_n coarse2_n VSS {cwire*cap_scale}
Cw_coarse3 coarse3 VSS {cwire*cap_scale}
Cw_coarse3_n coarse3_n VSS {cwire*cap_scale}
Cw_fine0 fine0 VSS {cwire*cap_scale}
Cw_fine0_n fine0_n VSS {cwire*cap_scale}
Cw_fine1 fine1 VSS {cwire*cap_scale}
Cw_fine1_n fine1_n VSS {cwire*cap_scale}
Cw_fine2 fine2 VSS {cwire*cap_scale}
Cw_fine2_n fine2_n VSS {cwire*cap_scale}
Cw_fine3 fine3 VSS {cwire*cap_scale}
Cw_fine3_n fine3_n VSS {cwire*cap_scale}
Cw_fine4 fine4 VSS {cwire*cap_scale}
Cw_fine4_n fine4_n VSS {cwire*cap_scale}
Cw_fine5 fine5 VSS {cwire*cap_scale}
Cw_fine5_n fine5_n VSS {cwire*cap_scale}
Cw_select_low0 select_low0 VSS {cwire*cap_scale}
Cw_low0_pre low0_pre VSS {cwire*cap_scale}
Cw_low3_pre low3_pre VSS {cwire*cap_scale}
Cw_select_low2 select_low2 VSS {cwire*cap_scale}
Cw_select_low1_n select_low1_n VSS {cwire*cap_scale}
Cw_select_low3_n select_low3_n VSS {cwire*cap_scale}
Cw_select_high0 select_high0 VSS {cwire*cap_scale}
Cw_select_high1 select_high1 VSS {cwire*cap_scale}
Cw_select_high2 select_high2 VSS {cwire*cap_scale}
Cw_select_high3 select_high3 VSS {cwire*cap_scale}
Cw_select_high0_n select_high0_n VSS {cwire*cap_scale}
Cw_select_high1_n select_high1_n VSS {cwire*cap_scale}
Cw_select_high2_n select_high2_n VSS {cwire*cap_scale}
Cw_select_high3_n select_high3_n VSS {cwire*cap_scale}
Cw_plate0 plate0 VSS {cwire*cap_scale}
Cw_plate1 plate1 VSS {cwire*cap_scale}
Cw_plate2 plate2 VSS {cwire*cap_scale}
Cw_plate3 plate3 VSS {cwire*cap_scale}
Cw_plate4 plate4 VSS {cwire*cap_scale}
Cw_plate5 plate5 VSS {cwire*cap_scale}
Cw_gate_n gate_n VSS {cwire*cap_scale}
Cw_out_stack out_stack VSS {cwire*cap_scale}
.ends half_line

* Input stage: the sizes, device types and node names of std_stage, with the
* n devices one instance a fin
* The rising line edge takes the n stack, and its three rvt IN fins were the
* largest single offset of the line at ss. IN and GATE carry the load of a
* std_stage input, so this copy must follow any change to std_stage.
.subckt line_input A B Y VDD VSS
MP_A Y A VDD VDD pmos_rvt l=20n nfin=2
MP_B Y B VDD VDD pmos_rvt l=20n nfin=2
MN_A_a Y A mid VSS nmos_rvt l=20n nfin=1
MN_A_b Y A mid VSS nmos_rvt l=20n nfin=1
MN_A_c Y A mid VSS nmos_rvt l=20n nfin=1
MN_B_a mid B VSS VSS nmos_rvt l=20n nfin=1
MN_B_b mid B VSS VSS nmos_rvt l=20n nfin=1
MN_B_c mid B VSS VSS nmos_rvt l=20n nfin=1
Cw_mid mid VSS {cwire*cap_scale}
.ends line_input

* Coarse element, NAND type: forward inverter, NAND3 turn, NAND2 return
* The devices that carry the rising line edge are one instance a fin, so their
* threshold offsets average. No row times the falling edge under mismatch, so
* its devices keep one instance each.
.subckt line_element_nand FWD_IN FWD_OUT BACK_IN BACK_OUT SEL_A SEL_B VDD VSS
* forward stage, p one fin up to match the n pull-down, p in four instances
MP_fwd_a FWD_OUT FWD_IN VDD VDD pmos_lvt l=20n nfin=1
MP_fwd_b FWD_OUT FWD_IN VDD VDD pmos_lvt l=20n nfin=1
MP_fwd_c FWD_OUT FWD_IN VDD VDD pmos_lvt l=20n nfin=1
MP_fwd_d FWD_OUT FWD_IN VDD VDD pmos_lvt l=20n nfin=1
MN_fwd FWD_OUT FWD_IN VSS VSS nmos_lvt l=20n nfin=3
* turn gate, selects at the bottom of the stack so that the inner nodes sit
* discharged. The stack is sized to pull down as fast as the two-fin p device
* pulls up, because the falling line edge always takes the stack.
MN_turn1 turn FWD_IN turn_s1 VSS nmos_lvt l=20n nfin=3
MN_turn2 turn_s1 SEL_A turn_s2 VSS nmos_lvt l=20n nfin=4
MN_turn3 turn_s2 SEL_B VSS VSS nmos_lvt l=20n nfin=4
* the signal pull-up sets the rising turn edge in two instances, the select
* pull-ups only hold
MP_turn1_a turn FWD_IN VDD VDD pmos_lvt l=20n nfin=1
MP_turn1_b turn FWD_IN VDD VDD pmos_lvt l=20n nfin=1
MP_turn2 turn SEL_A VDD VDD pmos_lvt l=20n nfin=1
MP_turn3 turn SEL_B VDD VDD pmos_lvt l=20n nfin=1
* return gate, the stack carries the rising-input edge and sets the coarse
* step, and the three-fin pull-ups keep the falling delay within about 10%.
* The stack is eight one-fin instances on the shared back_s.
MN_back1_a BACK_OUT BACK_IN back_s VSS nmos_lvt l=20n nfin=1
MN_back1_b BACK_OUT BACK_IN back_s VSS nmos_lvt l=20n nfin=1
MN_back1_c BACK_OUT BACK_IN back_s VSS nmos_lvt l=20n nfin=1
MN_back1_d BACK_OUT BACK_IN back_s VSS nmos_lvt l=20n nfin=1
MN_back2_a back_s turn VSS VSS nmos_lvt l=20n nfin=1
MN_back2_b back_s turn VSS VSS nmos_lvt l=20n nfin=1
MN_back2_c back_s turn VSS VSS nmos_lvt l=20n nfin=1
MN_back2_d back_s turn VSS VSS nmos_lvt l=20n nfin=1
MP_back1 BACK_OUT BACK_IN VDD VDD pmos_lvt l=20n nfin=3
MP_back2 BACK_OUT turn VDD VDD pmos_lvt l=20n nfin=3
Cw_turn turn VSS {cwire*cap_scale}
Cw_turn_s1 turn_s1 VSS {cwire*cap_scale}
Cw_turn_s2 turn_s2 VSS {cwire*cap_scale}
Cw_back_s back_s VSS {cwire*cap_scale}
.ends line_element_nand

* Coarse element, NAND type, for elements 10 to 14
* The sizes and reasons of line_element_nand, one instance a device. Elements above 8
* carry the 2.5 GHz lock edge only at ff, where the spread is smallest, and
* single devices save simulation time.
.subckt line_element_nand_upper FWD_IN FWD_OUT BACK_IN BACK_OUT SEL_A SEL_B VDD VSS
MP_fwd FWD_OUT FWD_IN VDD VDD pmos_lvt l=20n nfin=4
MN_fwd FWD_OUT FWD_IN VSS VSS nmos_lvt l=20n nfin=3
MN_turn1 turn FWD_IN turn_s1 VSS nmos_lvt l=20n nfin=3
MN_turn2 turn_s1 SEL_A turn_s2 VSS nmos_lvt l=20n nfin=4
MN_turn3 turn_s2 SEL_B VSS VSS nmos_lvt l=20n nfin=4
MP_turn1 turn FWD_IN VDD VDD pmos_lvt l=20n nfin=2
MP_turn2 turn SEL_A VDD VDD pmos_lvt l=20n nfin=1
MP_turn3 turn SEL_B VDD VDD pmos_lvt l=20n nfin=1
MN_back1 BACK_OUT BACK_IN back_s VSS nmos_lvt l=20n nfin=4
MN_back2 back_s turn VSS VSS nmos_lvt l=20n nfin=4
MP_back1 BACK_OUT BACK_IN VDD VDD pmos_lvt l=20n nfin=3
MP_back2 BACK_OUT turn VDD VDD pmos_lvt l=20n nfin=3
Cw_turn turn VSS {cwire*cap_scale}
Cw_turn_s1 turn_s1 VSS {cwire*cap_scale}
Cw_turn_s2 turn_s2 VSS {cwire*cap_scale}
Cw_back_s back_s VSS {cwire*cap_scale}
.ends line_element_nand_upper

* Coarse element 0, a NAND element whose return gate drives back0
.subckt line_element_first FWD_IN FWD_OUT BACK_IN BACK_OUT SEL_A SEL_B VDD VSS
* forward stage, p one fin up to match the n pull-down, p in four instances
* because it carries the rising edge at every code
MP_fwd_a FWD_OUT FWD_IN VDD VDD pmos_lvt l=20n nfin=1
MP_fwd_b FWD_OUT FWD_IN VDD VDD pmos_lvt l=20n nfin=1
MP_fwd_c FWD_OUT FWD_IN VDD VDD pmos_lvt l=20n nfin=1
MP_fwd_d FWD_OUT FWD_IN VDD VDD pmos_lvt l=20n nfin=1
MN_fwd FWD_OUT FWD_IN VSS VSS nmos_lvt l=20n nfin=3
* turn gate, selects at the bottom of the stack so that the inner nodes sit
* discharged. The stack is sized to pull down as fast as the two-fin p device
* pulls up, because the falling line edge always takes the stack.
MN_turn1 turn FWD_IN turn_s1 VSS nmos_lvt l=20n nfin=3
MN_turn2 turn_s1 SEL_A turn_s2 VSS nmos_lvt l=20n nfin=4
MN_turn3 turn_s2 SEL_B VSS VSS nmos_lvt l=20n nfin=4
* the signal pull-up sets the rising turn edge, the select pull-ups only hold
MP_turn1 turn FWD_IN VDD VDD pmos_lvt l=20n nfin=2
MP_turn2 turn SEL_A VDD VDD pmos_lvt l=20n nfin=1
MP_turn3 turn SEL_B VDD VDD pmos_lvt l=20n nfin=1
* return gate into back0 and the fine stage
* The MOS part of the fine load is larger while back0 is high, so back0 falls
* more slowly than it rises under the same load. The wider n stack and the
* trimmed pull-ups balance the two edges over the fine range. The n stack
* carries the rising edge into the fine load at every code and is ten one-fin
* instances on the shared back_s.
MN_back1_a BACK_OUT BACK_IN back_s VSS nmos_lvt l=20n nfin=1
MN_back1_b BACK_OUT BACK_IN back_s VSS nmos_lvt l=20n nfin=1
MN_back1_c BACK_OUT BACK_IN back_s VSS nmos_lvt l=20n nfin=1
MN_back1_d BACK_OUT BACK_IN back_s VSS nmos_lvt l=20n nfin=1
MN_back1_e BACK_OUT BACK_IN back_s VSS nmos_lvt l=20n nfin=1
MN_back2_a back_s turn VSS VSS nmos_lvt l=20n nfin=1
MN_back2_b back_s turn VSS VSS nmos_lvt l=20n nfin=1
MN_back2_c back_s turn VSS VSS nmos_lvt l=20n nfin=1
MN_back2_d back_s turn VSS VSS nmos_lvt l=20n nfin=1
MN_back2_e back_s turn VSS VSS nmos_lvt l=20n nfin=1
MP_back1 BACK_OUT BACK_IN VDD VDD pmos_lvt l=20n nfin=3
* regular threshold, a fraction of a fin for the fine balance
MP_back1_trim BACK_OUT BACK_IN VDD VDD pmos_rvt l=20n nfin=1
MP_back2 BACK_OUT turn VDD VDD pmos_lvt l=20n nfin=4
Cw_turn turn VSS {cwire*cap_scale}
Cw_turn_s1 turn_s1 VSS {cwire*cap_scale}
Cw_turn_s2 turn_s2 VSS {cwire*cap_scale}
Cw_back_s back_s VSS {cwire*cap_scale}
.ends line_element_first

* Coarse element, NOR type: the dual of line_element_nand
* The devices that carry the rising line edge are one instance a fin, so their
* threshold offsets average. No row times the falling edge under mismatch, so
* its devices keep one instance each.
.subckt line_element_nor FWD_IN FWD_OUT BACK_IN BACK_OUT SEL_A SEL_B VDD VSS
* forward stage, as in the NAND element, n in three instances
MP_fwd FWD_OUT FWD_IN VDD VDD pmos_lvt l=20n nfin=4
MN_fwd_a FWD_OUT FWD_IN VSS VSS nmos_lvt l=20n nfin=1
MN_fwd_b FWD_OUT FWD_IN VSS VSS nmos_lvt l=20n nfin=1
MN_fwd_c FWD_OUT FWD_IN VSS VSS nmos_lvt l=20n nfin=1
* turn gate, selects at the top of the stack so that the inner nodes sit
* charged, and sized as the NAND turn gate for equal rising and falling edges
MP_turn1 turn FWD_IN turn_s1 VDD pmos_lvt l=20n nfin=4
MP_turn2 turn_s1 SEL_A turn_s2 VDD pmos_lvt l=20n nfin=5
MP_turn3 turn_s2 SEL_B VDD VDD pmos_lvt l=20n nfin=5
* the signal pull-down sets the falling turn edge in two instances
MN_turn1_a turn FWD_IN VSS VSS nmos_lvt l=20n nfin=1
MN_turn1_b turn FWD_IN VSS VSS nmos_lvt l=20n nfin=1
MN_turn2 turn SEL_A VSS VSS nmos_lvt l=20n nfin=1
MN_turn3 turn SEL_B VSS VSS nmos_lvt l=20n nfin=1
* return gate, p stack one fin wider than the NAND n stack to even out odd and
* even steps, and the turn pull-down one fin up for the slower turn edge.
* The p stack is ten one-fin instances on the shared back_s.
MP_back1_a BACK_OUT BACK_IN back_s VDD pmos_lvt l=20n nfin=1
MP_back1_b BACK_OUT BACK_IN back_s VDD pmos_lvt l=20n nfin=1
MP_back1_c BACK_OUT BACK_IN back_s VDD pmos_lvt l=20n nfin=1
MP_back1_d BACK_OUT BACK_IN back_s VDD pmos_lvt l=20n nfin=1
MP_back1_e BACK_OUT BACK_IN back_s VDD pmos_lvt l=20n nfin=1
MP_back2_a back_s turn VDD VDD pmos_lvt l=20n nfin=1
MP_back2_b back_s turn VDD VDD pmos_lvt l=20n nfin=1
MP_back2_c back_s turn VDD VDD pmos_lvt l=20n nfin=1
MP_back2_d back_s turn VDD VDD pmos_lvt l=20n nfin=1
MP_back2_e back_s turn VDD VDD pmos_lvt l=20n nfin=1
MN_back1 BACK_OUT BACK_IN VSS VSS nmos_lvt l=20n nfin=3
MN_back2 BACK_OUT turn VSS VSS nmos_lvt l=20n nfin=4
Cw_turn turn VSS {cwire*cap_scale}
Cw_turn_s1 turn_s1 VSS {cwire*cap_scale}
Cw_turn_s2 turn_s2 VSS {cwire*cap_scale}
Cw_back_s back_s VSS {cwire*cap_scale}
.ends line_element_nor

* Coarse element, NOR type, for elements 9 to 15
* The sizes and reasons of line_element_nor, one instance a device, as in
* line_element_nand_upper
.subckt line_element_nor_upper FWD_IN FWD_OUT BACK_IN BACK_OUT SEL_A SEL_B VDD VSS
MP_fwd FWD_OUT FWD_IN VDD VDD pmos_lvt l=20n nfin=4
MN_fwd FWD_OUT FWD_IN VSS VSS nmos_lvt l=20n nfin=3
MP_turn1 turn FWD_IN turn_s1 VDD pmos_lvt l=20n nfin=4
MP_turn2 turn_s1 SEL_A turn_s2 VDD pmos_lvt l=20n nfin=5
MP_turn3 turn_s2 SEL_B VDD VDD pmos_lvt l=20n nfin=5
MN_turn1 turn FWD_IN VSS VSS nmos_lvt l=20n nfin=2
MN_turn2 turn SEL_A VSS VSS nmos_lvt l=20n nfin=1
MN_turn3 turn SEL_B VSS VSS nmos_lvt l=20n nfin=1
MP_back1 BACK_OUT BACK_IN back_s VDD pmos_lvt l=20n nfin=5
MP_back2 back_s turn VDD VDD pmos_lvt l=20n nfin=5
MN_back1 BACK_OUT BACK_IN VSS VSS nmos_lvt l=20n nfin=3
MN_back2 BACK_OUT turn VSS VSS nmos_lvt l=20n nfin=4
Cw_turn turn VSS {cwire*cap_scale}
Cw_turn_s1 turn_s1 VSS {cwire*cap_scale}
Cw_turn_s2 turn_s2 VSS {cwire*cap_scale}
Cw_back_s back_s VSS {cwire*cap_scale}
.ends line_element_nor_upper

* Predecode NOR2, for up to four turn gates or an inverter
.subckt line_nor2 A B Y VDD VSS
* series pull-up three times the pull-down, for a short settling tail
MP_a y_s A VDD VDD pmos_lvt l=20n nfin=6
MP_b Y B y_s VDD pmos_lvt l=20n nfin=6
MN_a Y A VSS VSS nmos_lvt l=20n nfin=2
MN_b Y B VSS VSS nmos_lvt l=20n nfin=2
Cw_y_s y_s VSS {cwire*cap_scale}
.ends line_nor2

* Predecode NAND2, for up to four turn gates or an inverter
.subckt line_nand2 A B Y VDD VSS
* series pull-down three times the pull-up, for a short settling tail
MN_a Y A y_s VSS nmos_lvt l=20n nfin=6
MN_b y_s B VSS VSS nmos_lvt l=20n nfin=6
MP_a Y A VDD VDD pmos_lvt l=20n nfin=2
MP_b Y B VDD VDD pmos_lvt l=20n nfin=2
Cw_y_s y_s VSS {cwire*cap_scale}
.ends line_nand2

* Code latch with one driven rail: a clocked inverter into QN, Q for the keeper
.subckt line_latch_single D EN ENB Q QN VDD VSS
* QN drives four predecode inputs. The pin has time to spare, so the data
* devices are wider than the clocked ones, which load the enables.
MP_D pu D VDD VDD pmos_lvt l=20n nfin=7
MP_E QN ENB pu VDD pmos_lvt l=20n nfin=6
MN_E QN EN pd VSS nmos_lvt l=20n nfin=5
MN_D pd D VSS VSS nmos_lvt l=20n nfin=6
MP_O Q QN VDD VDD pmos_lvt l=20n nfin=3
MN_O Q QN VSS VSS nmos_lvt l=20n nfin=3
* one sram fin, weak enough that the clocked inverter overwrites it quickly
MP_K QN Q VDD VDD pmos_sram l=20n nfin=1
MN_K QN Q VSS VSS nmos_sram l=20n nfin=1
Cw_pu pu VSS {cwire*cap_scale}
Cw_pd pd VSS {cwire*cap_scale}
.ends line_latch_single

* Code latch with both rails driven, from the pin and from its inverse
.subckt line_latch_dual D EN ENB Q QN VDD VSS
* pin inverter, settled long before the window opens
MP_I dn D VDD VDD pmos_lvt l=20n nfin=2
MN_I dn D VSS VSS nmos_lvt l=20n nfin=2
* each rail drives two predecode inputs
MP_D pu D VDD VDD pmos_lvt l=20n nfin=6
MP_E QN ENB pu VDD pmos_lvt l=20n nfin=5
MN_E QN EN pd VSS nmos_lvt l=20n nfin=4
MN_D pd D VSS VSS nmos_lvt l=20n nfin=5
MP_DN pun dn VDD VDD pmos_lvt l=20n nfin=6
MP_EN Q ENB pun VDD pmos_lvt l=20n nfin=5
MN_EN Q EN pdn VSS nmos_lvt l=20n nfin=4
MN_DN pdn dn VSS VSS nmos_lvt l=20n nfin=5
* cross-coupled sram keepers
MP_K QN Q VDD VDD pmos_sram l=20n nfin=1
MN_K QN Q VSS VSS nmos_sram l=20n nfin=1
MP_KN Q QN VDD VDD pmos_sram l=20n nfin=1
MN_KN Q QN VSS VSS nmos_sram l=20n nfin=1
Cw_dn dn VSS {cwire*cap_scale}
Cw_pu pu VSS {cwire*cap_scale}
Cw_pd pd VSS {cwire*cap_scale}
Cw_pun pun VSS {cwire*cap_scale}
Cw_pdn pdn VSS {cwire*cap_scale}
.ends line_latch_dual

* Code latch for a fine bit, Q drives one switch gate of up to 8 fins
.subckt line_latch_fine D EN ENB Q QN VDD VSS
* the fine path has slack, so small clocked devices keep the enables light
MP_D pu D VDD VDD pmos_lvt l=20n nfin=4
MP_E QN ENB pu VDD pmos_lvt l=20n nfin=2
MN_E QN EN pd VSS nmos_lvt l=20n nfin=2
MN_D pd D VSS VSS nmos_lvt l=20n nfin=4
MP_O Q QN VDD VDD pmos_lvt l=20n nfin=4
MN_O Q QN VSS VSS nmos_lvt l=20n nfin=4
MP_K QN Q VDD VDD pmos_sram l=20n nfin=1
MN_K QN Q VSS VSS nmos_sram l=20n nfin=1
Cw_pu pu VSS {cwire*cap_scale}
Cw_pd pd VSS {cwire*cap_scale}
.ends line_latch_fine
