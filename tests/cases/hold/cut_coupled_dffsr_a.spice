* ugs_dffsr_a as cut_dffsr_a, with the floating gate coupled to Q_N and charged to vdd at the start
.subckt ugs_dffsr_a D CLK SET_N RESET_N Q Q_N VDD VSS
XG1_MN0 g1_n1 g2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XG1_MN1 g1_n2 SET_N g1_n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XG1_MN2 g1 g4 g1_n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XG1_MP0 g1 g2 VDD VDD sg13_lv_pmos w=0.53u l=0.13u ng=1 m=1
XG1_MP1 g1 SET_N VDD VDD sg13_lv_pmos w=0.53u l=0.13u ng=1 m=1
XG1_MP2 g1 g4 VDD VDD sg13_lv_pmos w=0.53u l=0.13u ng=1 m=1
XG2_MN0 g2_n1 g1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XG2_MN1 g2_n2 RESET_N g2_n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XG2_MN2 g2 CLK g2_n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XG2_MP0 g2 g1 VDD VDD sg13_lv_pmos w=0.53u l=0.13u ng=1 m=1
XG2_MP1 g2 RESET_N VDD VDD sg13_lv_pmos w=0.53u l=0.13u ng=1 m=1
XG2_MP2 g2 CLK VDD VDD sg13_lv_pmos w=0.53u l=0.13u ng=1 m=1
XG3_MN0 g3_n1 g4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XG3_MN1 g3_n2 g2 g3_n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XG3_MN2 g3 CLK g3_n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XG3_MP0 g3 g4 VDD VDD sg13_lv_pmos w=0.53u l=0.13u ng=1 m=1
XG3_MP1 g3 g2 VDD VDD sg13_lv_pmos w=0.53u l=0.13u ng=1 m=1
XG3_MP2 g3 CLK VDD VDD sg13_lv_pmos w=0.53u l=0.13u ng=1 m=1
XG4_MN0 g4_n1 g3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XG4_MN1 g4_n2 RESET_N g4_n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XG4_MN2 g4 D g4_n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XG4_MP0 g4 g3 VDD VDD sg13_lv_pmos w=0.53u l=0.13u ng=1 m=1
XG4_MP1 g4 RESET_N VDD VDD sg13_lv_pmos w=0.53u l=0.13u ng=1 m=1
XG4_MP2 g4 D VDD VDD sg13_lv_pmos w=0.53u l=0.13u ng=1 m=1
XG5_MN0 g5_n1 SET_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XG5_MN1 g5_n2 g2 g5_n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* feedback from Q_N cut: the gates of XG5_MN2 and XG5_MP2 float on their own net
XG5_MN2 Q fb g5_n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XG5_MP0 Q SET_N VDD VDD sg13_lv_pmos w=0.53u l=0.13u ng=1 m=1
XG5_MP1 Q g2 VDD VDD sg13_lv_pmos w=0.53u l=0.13u ng=1 m=1
XG5_MP2 Q fb VDD VDD sg13_lv_pmos w=0.53u l=0.13u ng=1 m=1
XG6_MN0 g6_n1 RESET_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XG6_MN1 g6_n2 g3 g6_n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XG6_MN2 Q_N Q g6_n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XG6_MP0 Q_N RESET_N VDD VDD sg13_lv_pmos w=0.53u l=0.13u ng=1 m=1
XG6_MP1 Q_N g3 VDD VDD sg13_lv_pmos w=0.53u l=0.13u ng=1 m=1
XG6_MP2 Q_N Q VDD VDD sg13_lv_pmos w=0.53u l=0.13u ng=1 m=1
* The piece of the cut wire left on the floating gate runs beside Q_N. Its 6 fF is about three
* times the gate's own, so the gate follows Q_N at every edge and keeps each state as charge.
cc Q_N fb 6f
* Start the gate at vdd. Its leakage level at the operating point lies below Q's switching
* threshold, so from there the clocked 0 would never be entered and a short hold could not pass.
.ic v(fb)={vdd}
.ends
