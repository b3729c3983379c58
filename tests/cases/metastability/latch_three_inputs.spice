* ugs_rslatch_a with a third input on the gate that drives Q
.subckt ugs_rslatch_a S_N R_N Q Q_N VDD VSS
X0 n1 S_N Q VSS sg13_lv_nmos w=0.74u l=0.13u
X1 n3 Q_N n1 VSS sg13_lv_nmos w=0.74u l=0.13u
X8 VSS R_N n3 VSS sg13_lv_nmos w=0.74u l=0.13u
X2 n2 Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 Q_N R_N n2 VSS sg13_lv_nmos w=0.74u l=0.13u
X4 Q S_N VDD VDD sg13_lv_pmos w=0.66u l=0.13u
X5 VDD Q_N Q VDD sg13_lv_pmos w=0.66u l=0.13u
X6 Q_N Q VDD VDD sg13_lv_pmos w=0.66u l=0.13u
X7 VDD R_N Q_N VDD sg13_lv_pmos w=0.66u l=0.13u
Cw0 Q Q_N 4e-16
.ends ugs_rslatch_a
