* Code retimer for half-lines A and S (QA) and B (QB)
.subckt code_retimer D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 UPDATE GATE MID FB
+ QA0 QA1 QA2 QA3 QA4 QA5 QA6 QA7 QA8 QA9 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 VDD VSS

* clock inputs
XMID MID VDD midb VDD VSS std_stage
XFB FB VDD fbb VDD VSS std_stage
* one fin, to keep midb light
MP_CK midclk midb VDD VDD pmos_lvt l=20n nfin=1
MN_CK midclk midb VSS VSS nmos_lvt l=20n nfin=1

* UPDATE synchroniser
XSYNC1 UPDATE midclk midb sync1 sync1_n VDD VSS retimer_tspc
XSYNC2 sync1 midclk midb sync2 sync2_n VDD VSS retimer_tspc
XHELD sync2 midclk midb held held_n VDD VSS retimer_tspc

* load = sync2 xor held
MP_L1 pl sync2 VDD VDD pmos_lvt l=20n nfin=1
MP_L2 pl held VDD VDD pmos_lvt l=20n nfin=1
MP_L3 load sync2_n pl VDD pmos_lvt l=20n nfin=1
MP_L4 load held_n pl VDD pmos_lvt l=20n nfin=1
MN_L1 load sync2 nl1 VSS nmos_lvt l=20n nfin=1
MN_L2 nl1 held VSS VSS nmos_lvt l=20n nfin=1
MN_L3 load sync2_n nl2 VSS nmos_lvt l=20n nfin=1
MN_L4 nl2 held_n VSS VSS nmos_lvt l=20n nfin=1

* GATE inverter, static in use
MP_GN gate_n GATE VDD VDD pmos_lvt l=20n nfin=1
MN_GN gate_n GATE VSS VSS nmos_lvt l=20n nfin=1

* armed while MID is low and a load is due
* load moves only while MID is high, a few stages after midb falls, so this
* gate needs no clock-gate latch.
MP_R1 armed_n midb VDD VDD pmos_lvt l=20n nfin=1
MP_R2 armed_n load VDD VDD pmos_lvt l=20n nfin=1
MN_R1 armed_n midb nr VSS nmos_lvt l=20n nfin=2
MN_R2 nr load VSS VSS nmos_lvt l=20n nfin=2
MP_R3 armed armed_n VDD VDD pmos_lvt l=20n nfin=2
MN_R3 armed armed_n VSS VSS nmos_lvt l=20n nfin=1

* A enable, en_a = (armed and FB low) or not GATE
* At lock FB falls a quarter period after MID, when lines A and S have closed
* their code latches, and QA settles before MID rises and opens them again.
* The pull-down stack drives 40 fins of latch clock and the inverter, and the
* armed device is the wider one because armed settles long before FB falls.
MN_A1 en_a_n fbb na VSS nmos_lvt l=20n nfin=8
MN_A2 na armed VSS VSS nmos_lvt l=20n nfin=14
MN_A3 en_a_n gate_n VSS VSS nmos_lvt l=20n nfin=1
* opening is not timed, so the pull-up stays small
MP_A1 pa fbb VDD VDD pmos_lvt l=20n nfin=2
MP_A2 pa armed VDD VDD pmos_lvt l=20n nfin=2
MP_A3 en_a_n gate_n pa VDD pmos_lvt l=20n nfin=3
MP_AN en_a en_a_n VDD VDD pmos_lvt l=20n nfin=6
MN_AN en_a en_a_n VSS VSS nmos_lvt l=20n nfin=2

* B enable, en_b = FB low or not GATE
* QB follows QA while FB is low and line B has closed its code latches.
MN_B1 en_b_n fbb VSS VSS nmos_lvt l=20n nfin=2
MN_B2 en_b_n gate_n VSS VSS nmos_lvt l=20n nfin=1
MP_B1 pb fbb VDD VDD pmos_lvt l=20n nfin=2
MP_B2 en_b_n gate_n pb VDD pmos_lvt l=20n nfin=2
MP_BN en_b en_b_n VDD VDD pmos_lvt l=20n nfin=4
MN_BN en_b en_b_n VSS VSS nmos_lvt l=20n nfin=2

* code input inverters, not timed
MP_D0 d_n0 D0 VDD VDD pmos_rvt l=20n nfin=1
MN_D0 d_n0 D0 VSS VSS nmos_rvt l=20n nfin=1
MP_D1 d_n1 D1 VDD VDD pmos_rvt l=20n nfin=1
MN_D1 d_n1 D1 VSS VSS nmos_rvt l=20n nfin=1
MP_D2 d_n2 D2 VDD VDD pmos_rvt l=20n nfin=1
MN_D2 d_n2 D2 VSS VSS nmos_rvt l=20n nfin=1
MP_D3 d_n3 D3 VDD VDD pmos_rvt l=20n nfin=1
MN_D3 d_n3 D3 VSS VSS nmos_rvt l=20n nfin=1
MP_D4 d_n4 D4 VDD VDD pmos_rvt l=20n nfin=1
MN_D4 d_n4 D4 VSS VSS nmos_rvt l=20n nfin=1
MP_D5 d_n5 D5 VDD VDD pmos_rvt l=20n nfin=1
MN_D5 d_n5 D5 VSS VSS nmos_rvt l=20n nfin=1
MP_D6 d_n6 D6 VDD VDD pmos_rvt l=20n nfin=1
MN_D6 d_n6 D6 VSS VSS nmos_rvt l=20n nfin=1
MP_D7 d_n7 D7 VDD VDD pmos_rvt l=20n nfin=1
MN_D7 d_n7 D7 VSS VSS nmos_rvt l=20n nfin=1
MP_D8 d_n8 D8 VDD VDD pmos_rvt l=20n nfin=1
MN_D8 d_n8 D8 VSS VSS nmos_rvt l=20n nfin=1
MP_D9 d_n9 D9 VDD VDD pmos_rvt l=20n nfin=1
MN_D9 d_n9 D9 VSS VSS nmos_rvt l=20n nfin=1

* A latches
XA0 d_n0 en_a en_a_n QA0 qa_n0 VDD VSS retimer_latch
XA1 d_n1 en_a en_a_n QA1 qa_n1 VDD VSS retimer_latch
XA2 d_n2 en_a en_a_n QA2 qa_n2 VDD VSS retimer_latch
XA3 d_n3 en_a en_a_n QA3 qa_n3 VDD VSS retimer_latch
XA4 d_n4 en_a en_a_n QA4 qa_n4 VDD VSS retimer_latch
XA5 d_n5 en_a en_a_n QA5 qa_n5 VDD VSS retimer_latch
XA6 d_n6 en_a en_a_n QA6 qa_n6 VDD VSS retimer_latch
XA7 d_n7 en_a en_a_n QA7 qa_n7 VDD VSS retimer_latch
XA8 d_n8 en_a en_a_n QA8 qa_n8 VDD VSS retimer_latch
XA9 d_n9 en_a en_a_n QA9 qa_n9 VDD VSS retimer_latch

* B latches, fed from the A latch inverters
XB0 qa_n0 en_b en_b_n QB0 qb_n0 VDD VSS retimer_latch
XB1 qa_n1 en_b en_b_n QB1 qb_n1 VDD VSS retimer_latch
XB2 qa_n2 en_b en_b_n QB2 qb_n2 VDD VSS retimer_latch
XB3 qa_n3 en_b en_b_n QB3 qb_n3 VDD VSS retimer_latch
XB4 qa_n4 en_b en_b_n QB4 qb_n4 VDD VSS retimer_latch
XB5 qa_n5 en_b en_b_n QB5 qb_n5 VDD VSS retimer_latch
XB6 qa_n6 en_b en_b_n QB6 qb_n6 VDD VSS retimer_latch
XB7 qa_n7 en_b en_b_n QB7 qb_n7 VDD VSS retimer_latch
XB8 qa_n8 en_b en_b_n QB8 qb_n8 VDD VSS retimer_latch
XB9 qa_n9 en_b en_b_n QB9 qb_n9 VDD VSS retimer_latch

Cw_midb midb VSS {cwire*cap_scale}
Cw_fbb fbb VSS {cwire*cap_scale}
Cw_midclk midclk VSS {cwire*cap_scale}
Cw_sync1 sync1 VSS {cwire*cap_scale}
Cw_sync1_n sync1_n VSS {cwire*cap_scale}
Cw_sync2 sync2 VSS {cwire*cap_scale}
Cw_sync2_n sync2_n VSS {cwire*cap_scale}
Cw_held held VSS {cwire*cap_scale}
Cw_held_n held_n VSS {cwire*cap_scale}
Cw_pl pl VSS {cwire*cap_scale}
Cw_nl1 nl1 VSS {cwire*cap_scale}
Cw_nl2 nl2 VSS {cwire*cap_scale}
Cw_load load VSS {cwire*cap_scale}
Cw_armed_n armed_n VSS {cwire*cap_scale}
Cw_nr nr VSS {cwire*cap_scale}
Cw_armed armed VSS {cwire*cap_scale}
Cw_gate_n gate_n VSS {cwire*cap_scale}
Cw_pb pb VSS {cwire*cap_scale}
Cw_pa pa VSS {cwire*cap_scale}
Cw_na na VSS {cwire*cap_scale}
Cw_en_a en_a VSS {cwire*cap_scale}
Cw_en_a_n en_a_n VSS {cwire*cap_scale}
Cw_en_b en_b VSS {cwire*cap_scale}
Cw_en_b_n en_b_n VSS {cwire*cap_scale}
Cw_d_n0 d_n0 VSS {cwire*cap_scale}
Cw_qa_n0 qa_n0 VSS {cwire*cap_scale}
Cw_qb_n0 qb_n0 VSS {cwire*cap_scale}
Cw_d_n1 d_n1 VSS {cwire*cap_scale}
Cw_qa_n1 qa_n1 VSS {cwire*cap_scale}
Cw_qb_n1 qb_n1 VSS {cwire*cap_scale}
Cw_d_n2 d_n2 VSS {cwire*cap_scale}
Cw_qa_n2 qa_n2 VSS {cwire*cap_scale}
Cw_qb_n2 qb_n2 VSS {cwire*cap_scale}
Cw_d_n3 d_n3 VSS {cwire*cap_scale}
Cw_qa_n3 qa_n3 VSS {cwire*cap_scale}
Cw_qb_n3 qb_n3 VSS {cwire*cap_scale}
Cw_d_n4 d_n4 VSS {cwire*cap_scale}
Cw_qa_n4 qa_n4 VSS {cwire*cap_scale}
Cw_qb_n4 qb_n4 VSS {cwire*cap_scale}
Cw_d_n5 d_n5 VSS {cwire*cap_scale}
Cw_qa_n5 qa_n5 VSS {cwire*cap_scale}
Cw_qb_n5 qb_n5 VSS {cwire*cap_scale}
Cw_d_n6 d_n6 VSS {cwire*cap_scale}
Cw_qa_n6 qa_n6 VSS {cwire*cap_scale}
Cw_qb_n6 qb_n6 VSS {cwire*cap_scale}
Cw_d_n7 d_n7 VSS {cwire*cap_scale}
Cw_qa_n7 qa_n7 VSS {cwire*cap_scale}
Cw_qb_n7 qb_n7 VSS {cwire*cap_scale}
Cw_d_n8 d_n8 VSS {cwire*cap_scale}
Cw_qa_n8 qa_n8 VSS {cwire*cap_scale}
Cw_qb_n8 qb_n8 VSS {cwire*cap_scale}
Cw_d_n9 d_n9 VSS {cwire*cap_scale}
Cw_qa_n9 qa_n9 VSS {cwire*cap_scale}
Cw_qb_n9 qb_n9 VSS {cwire*cap_scale}
.ends code_retimer

* Positive-edge TSPC flop with a static hold while CK is low
.subckt retimer_tspc D CK CKB Q QN VDD VSS
MP1 p1 D VDD VDD pmos_lvt l=20n nfin=1
MP2 x CK p1 VDD pmos_lvt l=20n nfin=1
MN1 x D VSS VSS nmos_lvt l=20n nfin=1
MP3 y CK VDD VDD pmos_lvt l=20n nfin=1
* y must fall before the output pull-down opens, or QN dips after every edge
MN2 y x n2 VSS nmos_lvt l=20n nfin=2
MN3 n2 CK VSS VSS nmos_lvt l=20n nfin=2
MP4 QN y VDD VDD pmos_lvt l=20n nfin=2
MN4 QN CK n4 VSS nmos_lvt l=20n nfin=1
MN5 n4 y VSS VSS nmos_lvt l=20n nfin=1
MP_Q Q QN VDD VDD pmos_lvt l=20n nfin=1
MN_Q Q QN VSS VSS nmos_lvt l=20n nfin=1
* QN floats while CK is low, and the clocks stop low whenever GATE drains the
* lines. This keeper holds QN then, and is off whenever the output stage drives.
* Without it ngspice finds no operating point for the synchroniser.
MP_K1 k1 Q VDD VDD pmos_rvt l=20n nfin=1
MP_K2 QN CK k1 VDD pmos_rvt l=20n nfin=1
MN_K2 QN CKB k2 VSS nmos_rvt l=20n nfin=1
MN_K1 k2 Q VSS VSS nmos_rvt l=20n nfin=1
Cw_p1 p1 VSS {cwire*cap_scale}
Cw_x x VSS {cwire*cap_scale}
Cw_y y VSS {cwire*cap_scale}
Cw_n2 n2 VSS {cwire*cap_scale}
Cw_n4 n4 VSS {cwire*cap_scale}
Cw_k1 k1 VSS {cwire*cap_scale}
Cw_k2 k2 VSS {cwire*cap_scale}
.ends retimer_tspc

* Inverting static latch, transparent while EN is high, Q is the storage node
.subckt retimer_latch D EN ENB Q QN VDD VSS
* clocked inverter for the code latches of two half-lines on Q, with data
* devices wider than the clocked ones, which load the enables
MP_D pu D VDD VDD pmos_lvt l=20n nfin=9
MP_E Q ENB pu VDD pmos_lvt l=20n nfin=4
MN_E Q EN pd VSS nmos_lvt l=20n nfin=3
MN_D pd D VSS VSS nmos_lvt l=20n nfin=7
* QN feeds the keeper and, in the A latches, the B latch of the same bit
MP_O QN Q VDD VDD pmos_lvt l=20n nfin=2
MN_O QN Q VSS VSS nmos_lvt l=20n nfin=2
* one sram fin, so the clocked inverter always overwrites it
MP_K Q QN VDD VDD pmos_sram l=20n nfin=1
MN_K Q QN VSS VSS nmos_sram l=20n nfin=1
Cw_pu pu VSS {cwire*cap_scale}
Cw_pd pd VSS {cwire*cap_scale}
.ends retimer_latch
