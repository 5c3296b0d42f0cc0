* Detector window: the integrate, swap and decide phases, on REF falling
.subckt detector_window REF FB WINDOW REF_B_B FB_A_B OPEN FIRST SECOND ARM ARM_B DECIDE VDD VSS

* Clock entry
* One inverter on REF clocks the flops on REF falling. FB carries the same inverter and a copy of
* the flops on the same inputs, because their clock load kicks back into the pin. 5+5 fins for
* 44 fins of clock gate.
MP_clock clock REF VDD VDD pmos_rvt l=20n nfin=5
MN_clock clock REF VSS VSS nmos_rvt l=20n nfin=5
MP_fb_clock fb_clock FB VDD VDD pmos_rvt l=20n nfin=5
MN_fb_clock fb_clock FB VSS VSS nmos_rvt l=20n nfin=5
Cw_clock clock VSS {cwire*cap_scale}
Cw_fb_clock fb_clock VSS {cwire*cap_scale}
* REF in phase, for the flop that arms the swap on REF rising
* 3+3 fins for the strong flop's 9 fins of clock gate
MP_clock_rise clock_rise clock VDD VDD pmos_rvt l=20n nfin=3
MN_clock_rise clock_rise clock VSS VSS nmos_rvt l=20n nfin=3
MP_fb_clock_rise fb_clock_rise fb_clock VDD VDD pmos_rvt l=20n nfin=3
MN_fb_clock_rise fb_clock_rise fb_clock VSS VSS nmos_rvt l=20n nfin=3
Cw_clock_rise clock_rise VSS {cwire*cap_scale}
Cw_fb_clock_rise fb_clock_rise VSS {cwire*cap_scale}

* Cycle marks
* Each mark is high for one cycle, from one REF fall to the next: mark1 from 3.5T, mark2
* from 4.5T, mark3 from 5.5T and mark4 from 6.5T.
X_mark1 clock WINDOW mark1 VDD VSS window_flop_small
X_mark2 clock mark1 mark2 VDD VSS window_flop_small
X_mark3 clock mark2 mark3 VDD VSS window_flop_small
X_mark4 clock mark3 mark4 VDD VSS window_flop
Cw_mark1 mark1 VSS {cwire*cap_scale}
Cw_mark2 mark2 VSS {cwire*cap_scale}
Cw_mark3 mark3 VSS {cwire*cap_scale}
Cw_mark4 mark4 VSS {cwire*cap_scale}

* Swap arming
* ARM is mark2 taken on REF rising, high from 5T to 6T, so that REF's own fall at 5.5T can
* cross the PFD's input gates. A strong flop, because ARM must settle well inside REF's high
* phase at ss with doubled wire.
X_arm clock_rise mark2 ARM VDD VSS window_flop_strong
MP_arm_b ARM_B ARM VDD VDD pmos_rvt l=20n nfin=3
MN_arm_b ARM_B ARM VSS VSS nmos_rvt l=20n nfin=3

* Open and late phases
* Each spans several marks, and an OR of the marks would glitch where one mark hands over to
* the next, so each is a flop of its own on the OR of the marks a cycle earlier. OPEN is high
* from 4.5T to 7.5T, FIRST low from 5.5T to 7.5T.
MP_any3_1 any3_p1 mark1 VDD VDD pmos_rvt l=20n nfin=1
MP_any3_2 any3_p2 mark2 any3_p1 VDD pmos_rvt l=20n nfin=1
MP_any3_3 any3_n mark3 any3_p2 VDD pmos_rvt l=20n nfin=1
MN_any3_1 any3_n mark1 VSS VSS nmos_rvt l=20n nfin=1
MN_any3_2 any3_n mark2 VSS VSS nmos_rvt l=20n nfin=1
MN_any3_3 any3_n mark3 VSS VSS nmos_rvt l=20n nfin=1
MP_any3 any3 any3_n VDD VDD pmos_rvt l=20n nfin=1
MN_any3 any3 any3_n VSS VSS nmos_rvt l=20n nfin=1
Cw_any3_p1 any3_p1 VSS {cwire*cap_scale}
Cw_any3_p2 any3_p2 VSS {cwire*cap_scale}
Cw_any3_n any3_n VSS {cwire*cap_scale}
Cw_any3 any3 VSS {cwire*cap_scale}
MP_any2_1 any2_p1 mark2 VDD VDD pmos_rvt l=20n nfin=1
MP_any2_2 any2_n mark3 any2_p1 VDD pmos_rvt l=20n nfin=1
MN_any2_1 any2_n mark2 VSS VSS nmos_rvt l=20n nfin=1
MN_any2_2 any2_n mark3 VSS VSS nmos_rvt l=20n nfin=1
Cw_any2_p1 any2_p1 VSS {cwire*cap_scale}
Cw_any2_n any2_n VSS {cwire*cap_scale}
X_open clock any3 OPEN VDD VSS window_flop_strong
X_first clock any2_n FIRST VDD VSS window_flop_strong

* Second-cycle switches
* On while both crossed gates conduct and FIRST is low, so the two switch groups never join SU
* and SD, and off again when the inputs straighten, before the decision. Both crossed drives
* see this load. 4-fin series and 3-fin parallel devices for 16 fins of gate.
MP_second_1 second_p1 REF_B_B VDD VDD pmos_rvt l=20n nfin=4
MP_second_2 second_p2 FB_A_B second_p1 VDD pmos_rvt l=20n nfin=4
MP_second_3 SECOND FIRST second_p2 VDD pmos_rvt l=20n nfin=4
MN_second_1 SECOND REF_B_B VSS VSS nmos_rvt l=20n nfin=3
MN_second_2 SECOND FB_A_B VSS VSS nmos_rvt l=20n nfin=3
MN_second_3 SECOND FIRST VSS VSS nmos_rvt l=20n nfin=3
Cw_second_p1 second_p1 VSS {cwire*cap_scale}
Cw_second_p2 second_p2 VSS {cwire*cap_scale}

* Decision clock, from 6.5T
* 2+2 and 4+4 fins for the SAFF's 8 tail fins and 4 precharge fins
MP_decide_b decide_b mark4 VDD VDD pmos_rvt l=20n nfin=2
MN_decide_b decide_b mark4 VSS VSS nmos_rvt l=20n nfin=2
MP_decide DECIDE decide_b VDD VDD pmos_rvt l=20n nfin=4
MN_decide DECIDE decide_b VSS VSS nmos_rvt l=20n nfin=4
Cw_decide_b decide_b VSS {cwire*cap_scale}

* FB's copy of the flops
X_fb_mark1 fb_clock WINDOW fb_mark1 VDD VSS window_flop_small
X_fb_mark2 fb_clock mark1 fb_mark2 VDD VSS window_flop_small
X_fb_mark3 fb_clock mark2 fb_mark3 VDD VSS window_flop_small
X_fb_arm fb_clock_rise mark2 fb_arm VDD VSS window_flop_strong
X_fb_mark4 fb_clock mark3 fb_mark4 VDD VSS window_flop
X_fb_open fb_clock any3 fb_open VDD VSS window_flop_strong
X_fb_first fb_clock any2_n fb_first VDD VSS window_flop_strong
Cw_fb_mark1 fb_mark1 VSS {cwire*cap_scale}
Cw_fb_mark2 fb_mark2 VSS {cwire*cap_scale}
Cw_fb_mark3 fb_mark3 VSS {cwire*cap_scale}
Cw_fb_arm fb_arm VSS {cwire*cap_scale}
Cw_fb_mark4 fb_mark4 VSS {cwire*cap_scale}
Cw_fb_open fb_open VSS {cwire*cap_scale}
Cw_fb_first fb_first VSS {cwire*cap_scale}
.ends detector_window

* TSPC D flop on CK rising, 2 fins
.subckt window_flop CK D Q VDD VSS

* input stage, transparent while CK is low
MP_a1 a1 D VDD VDD pmos_rvt l=20n nfin=2
MP_a2 x CK a1 VDD pmos_rvt l=20n nfin=2
MN_a x D VSS VSS nmos_rvt l=20n nfin=2
Cw_a1 a1 VSS {cwire*cap_scale}
Cw_x x VSS {cwire*cap_scale}

* precharged stage, evaluates while CK is high
MP_b y CK VDD VDD pmos_rvt l=20n nfin=2
MN_b1 y x b1 VSS nmos_rvt l=20n nfin=2
MN_b2 b1 CK VSS VSS nmos_rvt l=20n nfin=2
Cw_y y VSS {cwire*cap_scale}
Cw_b1 b1 VSS {cwire*cap_scale}

* output stage, holds q_b while CK is low
MP_c q_b y VDD VDD pmos_rvt l=20n nfin=2
MN_c1 q_b CK c1 VSS nmos_rvt l=20n nfin=2
MN_c2 c1 y VSS VSS nmos_rvt l=20n nfin=2
Cw_q_b q_b VSS {cwire*cap_scale}
Cw_c1 c1 VSS {cwire*cap_scale}

* static output
MP_q Q q_b VDD VDD pmos_rvt l=20n nfin=2
MN_q Q q_b VSS VSS nmos_rvt l=20n nfin=2
.ends window_flop

* The same flop in single fins, where only a flop listens
.subckt window_flop_small CK D Q VDD VSS
MP_a1 a1 D VDD VDD pmos_rvt l=20n nfin=1
MP_a2 x CK a1 VDD pmos_rvt l=20n nfin=1
MN_a x D VSS VSS nmos_rvt l=20n nfin=1
Cw_a1 a1 VSS {cwire*cap_scale}
Cw_x x VSS {cwire*cap_scale}
MP_b y CK VDD VDD pmos_rvt l=20n nfin=1
MN_b1 y x b1 VSS nmos_rvt l=20n nfin=1
MN_b2 b1 CK VSS VSS nmos_rvt l=20n nfin=1
Cw_y y VSS {cwire*cap_scale}
Cw_b1 b1 VSS {cwire*cap_scale}
MP_c q_b y VDD VDD pmos_rvt l=20n nfin=1
MN_c1 q_b CK c1 VSS nmos_rvt l=20n nfin=1
MN_c2 c1 y VSS VSS nmos_rvt l=20n nfin=1
Cw_q_b q_b VSS {cwire*cap_scale}
Cw_c1 c1 VSS {cwire*cap_scale}
MP_q Q q_b VDD VDD pmos_rvt l=20n nfin=1
MN_q Q q_b VSS VSS nmos_rvt l=20n nfin=1
.ends window_flop_small

* The same flop driving a heavy load: 3-fin output stage and a 5+5-fin output
.subckt window_flop_strong CK D Q VDD VSS
MP_a1 a1 D VDD VDD pmos_rvt l=20n nfin=2
MP_a2 x CK a1 VDD pmos_rvt l=20n nfin=2
MN_a x D VSS VSS nmos_rvt l=20n nfin=2
Cw_a1 a1 VSS {cwire*cap_scale}
Cw_x x VSS {cwire*cap_scale}
MP_b y CK VDD VDD pmos_rvt l=20n nfin=2
MN_b1 y x b1 VSS nmos_rvt l=20n nfin=2
MN_b2 b1 CK VSS VSS nmos_rvt l=20n nfin=2
Cw_y y VSS {cwire*cap_scale}
Cw_b1 b1 VSS {cwire*cap_scale}
MP_c q_b y VDD VDD pmos_rvt l=20n nfin=3
MN_c1 q_b CK c1 VSS nmos_rvt l=20n nfin=3
MN_c2 c1 y VSS VSS nmos_rvt l=20n nfin=3
Cw_q_b q_b VSS {cwire*cap_scale}
Cw_c1 c1 VSS {cwire*cap_scale}
MP_q Q q_b VDD VDD pmos_rvt l=20n nfin=5
MN_q Q q_b VSS VSS nmos_rvt l=20n nfin=5
.ends window_flop_strong
