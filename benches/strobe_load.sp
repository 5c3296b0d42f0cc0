* Strobe wire and read samplers
.subckt strobe_load IN VDDL VSS
C_near IN VSS {10f*cap_scale}
R_wire IN far {100*res_scale}
C_far far VSS {10f*cap_scale}
X_sample0 VSS VDDL far VSS q0 DFFHQNx1_ASAP7_75t_R
X_sample1 VSS VDDL far VSS q1 DFFHQNx1_ASAP7_75t_R
X_sample2 VSS VDDL far VSS q2 DFFHQNx1_ASAP7_75t_R
X_sample3 VSS VDDL far VSS q3 DFFHQNx1_ASAP7_75t_R
X_sample4 VSS VDDL far VSS q4 DFFHQNx1_ASAP7_75t_R
X_sample5 VSS VDDL far VSS q5 DFFHQNx1_ASAP7_75t_R
X_sample6 VSS VDDL far VSS q6 DFFHQNx1_ASAP7_75t_R
X_sample7 VSS VDDL far VSS q7 DFFHQNx1_ASAP7_75t_R
.ends strobe_load
