* Half-line with a fold-back coarse chain and a switched-load fine stage
.subckt half_line IN OUT GATE C0 C1 C2 C3 F0 F1 F2 F3 F4 F5 VDD VSS

* input stage
X_input IN GATE fwd0 VDD VSS std_stage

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
X_e9 fwd9 fwd10 back10 back9 select_low1_n select_high2_n VDD VSS line_element_nor
X_e10 fwd10 fwd11 back11 back10 select_low2 select_high2 VDD VSS line_element_nand
X_e11 fwd11 fwd12 back12 back11 select_low3_n select_high2_n VDD VSS line_element_nor
X_e12 fwd12 fwd13 back13 back12 select_low0 select_high3 VDD VSS line_element_nand
X_e13 fwd13 fwd14 back14 back13 select_low1_n select_high3_n VDD VSS line_element_nor
X_e14 fwd14 fwd15 back15 back14 select_low2 select_high3 VDD VSS line_element_nand
* last element turns back into a grounded input, the idle level of a NOR
X_e15 fwd15 fwd16 VSS back15 select_low3_n select_high3_n VDD VSS line_element_nor

* code inverters
MP_c1 c1_n C1 VDD VDD pmos_lvt l=20n nfin=3
MN_c1 c1_n C1 VSS VSS nmos_lvt l=20n nfin=3
MP_c2 c2_n C2 VDD VDD pmos_lvt l=20n nfin=3
MN_c2 c2_n C2 VSS VSS nmos_lvt l=20n nfin=3
MP_c3 c3_n C3 VDD VDD pmos_lvt l=20n nfin=3
MN_c3 c3_n C3 VSS VSS nmos_lvt l=20n nfin=3

* low predecode, active high for NAND elements and active low for NOR elements
X_low0 C1 C0 select_low0 VDD VSS line_nor2
X_low2 c1_n C0 select_low2 VDD VSS line_nor2
X_low1 c1_n C0 select_low1_n VDD VSS line_nand2
X_low3 C1 C0 select_low3_n VDD VSS line_nand2

* high predecode, both senses
X_high0 C3 C2 select_high0 VDD VSS line_nor2
X_high1 C3 c2_n select_high1 VDD VSS line_nor2
X_high2 c3_n C2 select_high2 VDD VSS line_nor2
X_high3 c3_n c2_n select_high3 VDD VSS line_nor2
X_high0_n c3_n c2_n select_high0_n VDD VSS line_nand2
X_high1_n c3_n C2 select_high1_n VDD VSS line_nand2
X_high2_n C3 c2_n select_high2_n VDD VSS line_nand2
X_high3_n C3 C2 select_high3_n VDD VSS line_nand2

* fine stage
* Each load is a metal capacitor in parallel with an n MOS capacitor, whose
* shared bottom plate an n switch grounds when its bit is 1. The metal part
* follows cap_scale and the MOS part does not, and this mix keeps the fine full
* scale near 1.4 coarse steps at every corner, where either alone misses one end.
* Values are trimmed for the wire on each plate, so the weights stay binary.
* metal part, about two thirds of each weight
C_f0 back0 plate0 {0.0634f*cap_scale}
C_f1 back0 plate1 {0.149f*cap_scale}
C_f2 back0 plate2 {0.221f*cap_scale}
C_f3 back0 plate3 {0.415f*cap_scale}
C_f4 back0 plate4 {0.797f*cap_scale}
C_f5 back0 plate5 {1.42f*cap_scale}
* MOS part, about one third of each weight
MN_f0c plate0 back0 plate0 VSS nmos_lvt l=20n nfin=1
MN_f1c plate1 back0 plate1 VSS nmos_lvt l=20n nfin=1
MN_f2c plate2 back0 plate2 VSS nmos_lvt l=20n nfin=2
MN_f3c plate3 back0 plate3 VSS nmos_lvt l=20n nfin=3
MN_f4c plate4 back0 plate4 VSS nmos_lvt l=20n nfin=5
MN_f5c plate5 back0 plate5 VSS nmos_lvt l=20n nfin=10
* switches sized to keep the plate time constant near 1 ps
MN_f0 plate0 F0 VSS VSS nmos_lvt l=20n nfin=1
MN_f1 plate1 F1 VSS VSS nmos_lvt l=20n nfin=1
MN_f2 plate2 F2 VSS VSS nmos_lvt l=20n nfin=1
MN_f3 plate3 F3 VSS VSS nmos_lvt l=20n nfin=2
MN_f4 plate4 F4 VSS VSS nmos_lvt l=20n nfin=4
MN_f5 plate5 F5 VSS VSS nmos_lvt l=20n nfin=8

* output stage
* NOR with the inverted GATE, so that OUT stays low while a gated line is recoded
MP_g gate_n GATE VDD VDD pmos_lvt l=20n nfin=1
MN_g gate_n GATE VSS VSS nmos_lvt l=20n nfin=1
* gate_n is static in use, so its p device is wide and back0 sees a near-inverter
MP_out1 out_stack gate_n VDD VDD pmos_lvt l=20n nfin=12
MP_out2 OUT back0 out_stack VDD pmos_lvt l=20n nfin=5
MN_out1 OUT back0 VSS VSS nmos_lvt l=20n nfin=3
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
Cw_c1_n c1_n VSS {cwire*cap_scale}
Cw_c2_n c2_n VSS {cwire*cap_scale}
Cw_c3_n c3_n VSS {cwire*cap_scale}
Cw_select_low0 select_low0 VSS {cwire*cap_scale}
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

* Coarse element, NAND type: forward inverter, NAND3 turn, NAND2 return
.subckt line_element_nand FWD_IN FWD_OUT BACK_IN BACK_OUT SEL_A SEL_B VDD VSS
* forward stage, p one fin up to match the n pull-down
MP_fwd FWD_OUT FWD_IN VDD VDD pmos_lvt l=20n nfin=4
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
* return gate, the stack carries the rising-input edge and sets the coarse
* step, and the three-fin pull-ups keep the falling delay within about 10%
MN_back1 BACK_OUT BACK_IN back_s VSS nmos_lvt l=20n nfin=4
MN_back2 back_s turn VSS VSS nmos_lvt l=20n nfin=4
MP_back1 BACK_OUT BACK_IN VDD VDD pmos_lvt l=20n nfin=3
MP_back2 BACK_OUT turn VDD VDD pmos_lvt l=20n nfin=3
Cw_turn turn VSS {cwire*cap_scale}
Cw_turn_s1 turn_s1 VSS {cwire*cap_scale}
Cw_turn_s2 turn_s2 VSS {cwire*cap_scale}
Cw_back_s back_s VSS {cwire*cap_scale}
.ends line_element_nand

* Coarse element 0, a NAND element whose return gate drives back0
.subckt line_element_first FWD_IN FWD_OUT BACK_IN BACK_OUT SEL_A SEL_B VDD VSS
* forward stage, p one fin up to match the n pull-down
MP_fwd FWD_OUT FWD_IN VDD VDD pmos_lvt l=20n nfin=4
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
* trimmed pull-ups balance the two edges over the fine range.
MN_back1 BACK_OUT BACK_IN back_s VSS nmos_lvt l=20n nfin=5
MN_back2 back_s turn VSS VSS nmos_lvt l=20n nfin=5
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
.subckt line_element_nor FWD_IN FWD_OUT BACK_IN BACK_OUT SEL_A SEL_B VDD VSS
* forward stage, as in the NAND element
MP_fwd FWD_OUT FWD_IN VDD VDD pmos_lvt l=20n nfin=4
MN_fwd FWD_OUT FWD_IN VSS VSS nmos_lvt l=20n nfin=3
* turn gate, selects at the top of the stack so that the inner nodes sit
* charged, and sized as the NAND turn gate for equal rising and falling edges
MP_turn1 turn FWD_IN turn_s1 VDD pmos_lvt l=20n nfin=4
MP_turn2 turn_s1 SEL_A turn_s2 VDD pmos_lvt l=20n nfin=5
MP_turn3 turn_s2 SEL_B VDD VDD pmos_lvt l=20n nfin=5
MN_turn1 turn FWD_IN VSS VSS nmos_lvt l=20n nfin=2
MN_turn2 turn SEL_A VSS VSS nmos_lvt l=20n nfin=1
MN_turn3 turn SEL_B VSS VSS nmos_lvt l=20n nfin=1
* return gate, p stack one fin wider than the NAND n stack to even out odd and
* even steps, and the turn pull-down one fin up for the slower turn edge
MP_back1 BACK_OUT BACK_IN back_s VDD pmos_lvt l=20n nfin=5
MP_back2 back_s turn VDD VDD pmos_lvt l=20n nfin=5
MN_back1 BACK_OUT BACK_IN VSS VSS nmos_lvt l=20n nfin=3
MN_back2 BACK_OUT turn VSS VSS nmos_lvt l=20n nfin=4
Cw_turn turn VSS {cwire*cap_scale}
Cw_turn_s1 turn_s1 VSS {cwire*cap_scale}
Cw_turn_s2 turn_s2 VSS {cwire*cap_scale}
Cw_back_s back_s VSS {cwire*cap_scale}
.ends line_element_nor

* Predecode NOR2, each output drives two to four turn gates
.subckt line_nor2 A B Y VDD VSS
* series pull-up one fin wider
MP_a y_s A VDD VDD pmos_lvt l=20n nfin=3
MP_b Y B y_s VDD pmos_lvt l=20n nfin=3
MN_a Y A VSS VSS nmos_lvt l=20n nfin=2
MN_b Y B VSS VSS nmos_lvt l=20n nfin=2
Cw_y_s y_s VSS {cwire*cap_scale}
.ends line_nor2

* Predecode NAND2, each output drives two to four turn gates
.subckt line_nand2 A B Y VDD VSS
* series pull-down one fin wider
MN_a Y A y_s VSS nmos_lvt l=20n nfin=3
MN_b y_s B VSS VSS nmos_lvt l=20n nfin=3
MP_a Y A VDD VDD pmos_lvt l=20n nfin=2
MP_b Y B VDD VDD pmos_lvt l=20n nfin=2
Cw_y_s y_s VSS {cwire*cap_scale}
.ends line_nand2
