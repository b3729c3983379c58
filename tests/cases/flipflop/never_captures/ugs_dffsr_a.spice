* ugs_dffsr_a as extracted by Magic (signoff extract), with D cut from g4: a deliberate test case.
* The gates of X30 and X34, g4's D devices, are tied to VSS in place of D, so g4 stays high and the
* first stage never passes D = 1 on; the flip-flop stores 0 at every clock edge whatever D is.
.subckt ugs_dffsr_a D CLK SET_N RESET_N Q Q_N VDD VSS
X0 g5_n1 SET_N VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 g6_n2 Q Q_N VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X2 g5_n2 g2 g5_n1 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X3 Q SET_N VDD VDD sg13_lv_pmos ad=0.1007p pd=0.91u as=0.1802p ps=1.74u w=0.53u l=0.13u pre_layout=0
X4 g6_n1 g3 g6_n2 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X5 VDD Q Q_N VDD sg13_lv_pmos ad=0.1007p pd=0.91u as=0.1802p ps=1.74u w=0.53u l=0.13u pre_layout=0
X6 Q Q_N g5_n2 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X7 VSS RESET_N g6_n1 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X8 VDD g2 Q VDD sg13_lv_pmos ad=0.1007p pd=0.91u as=0.1007p ps=0.91u w=0.53u l=0.13u pre_layout=0
X9 Q_N g3 VDD VDD sg13_lv_pmos ad=0.1007p pd=0.91u as=0.1007p ps=0.91u w=0.53u l=0.13u pre_layout=0
X10 Q Q_N VDD VDD sg13_lv_pmos ad=0.1802p pd=1.74u as=0.1007p ps=0.91u w=0.53u l=0.13u pre_layout=0
X11 g2_n1 g1 VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X12 VDD RESET_N Q_N VDD sg13_lv_pmos ad=0.1802p pd=1.74u as=0.1007p ps=0.91u w=0.53u l=0.13u pre_layout=0
X13 g1_n1 g2 VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X14 g2_n2 RESET_N g2_n1 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X15 g1_n2 SET_N g1_n1 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X16 g2 g1 VDD VDD sg13_lv_pmos ad=0.1007p pd=0.91u as=0.1802p ps=1.74u w=0.53u l=0.13u pre_layout=0
X17 g1 g2 VDD VDD sg13_lv_pmos ad=0.1007p pd=0.91u as=0.1802p ps=1.74u w=0.53u l=0.13u pre_layout=0
X18 g2 CLK g2_n2 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X19 VDD RESET_N g2 VDD sg13_lv_pmos ad=0.1007p pd=0.91u as=0.1007p ps=0.91u w=0.53u l=0.13u pre_layout=0
X20 g4_n1 g3 VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X21 g3_n1 g4 VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X22 g1 g4 g1_n2 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X23 VDD SET_N g1 VDD sg13_lv_pmos ad=0.1007p pd=0.91u as=0.1007p ps=0.91u w=0.53u l=0.13u pre_layout=0
X24 g2 CLK VDD VDD sg13_lv_pmos ad=0.1802p pd=1.74u as=0.1007p ps=0.91u w=0.53u l=0.13u pre_layout=0
X25 g4_n2 RESET_N g4_n1 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X26 g3_n2 g2 g3_n1 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X27 g4 g3 VDD VDD sg13_lv_pmos ad=0.1007p pd=0.91u as=0.1802p ps=1.74u w=0.53u l=0.13u pre_layout=0
X28 g1 g4 VDD VDD sg13_lv_pmos ad=0.1802p pd=1.74u as=0.1007p ps=0.91u w=0.53u l=0.13u pre_layout=0
X29 g3 g4 VDD VDD sg13_lv_pmos ad=0.1007p pd=0.91u as=0.1802p ps=1.74u w=0.53u l=0.13u pre_layout=0
X30 g4 VSS g4_n2 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X31 g3 CLK g3_n2 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X32 VDD RESET_N g4 VDD sg13_lv_pmos ad=0.1007p pd=0.91u as=0.1007p ps=0.91u w=0.53u l=0.13u pre_layout=0
X33 VDD g2 g3 VDD sg13_lv_pmos ad=0.1007p pd=0.91u as=0.1007p ps=0.91u w=0.53u l=0.13u pre_layout=0
X34 g4 VSS VDD VDD sg13_lv_pmos ad=0.1802p pd=1.74u as=0.1007p ps=0.91u w=0.53u l=0.13u pre_layout=0
X35 g3 CLK VDD VDD sg13_lv_pmos ad=0.1802p pd=1.74u as=0.1007p ps=0.91u w=0.53u l=0.13u pre_layout=0
Cw0 CLK RESET_N 2.5793e-16
Cw1 CLK SET_N 1.441e-17
Cw2 CLK VDD 2.3287e-16
Cw3 CLK VSS 2.0859e-16
Cw4 CLK g1 3.3204e-16
Cw5 CLK g2 1.08789e-15
Cw6 CLK g2_n2 2.74e-18
Cw7 CLK g3 2.4762e-16
Cw8 CLK g3_n2 2.74e-18
Cw9 CLK g4 2.176e-17
Cw10 D RESET_N 2.5701e-16
Cw11 D VDD 9.638e-17
Cw12 D VSS 8.289e-17
Cw13 D g3 2.81e-18
Cw14 D g4 2.3891e-16
Cw15 D g4_n2 2.74e-18
Cw16 Q Q_N 9.6131e-16
Cw17 Q RESET_N 4.329e-17
Cw18 Q SET_N 2.009e-17
Cw19 Q VDD 4.2397e-16
Cw20 Q VSS 1.9689e-16
Cw21 Q g1 2.122e-17
Cw22 Q g2 5.983e-17
Cw23 Q g3 2.5904e-16
Cw24 Q g5_n1 5.59e-18
Cw25 Q g5_n2 8.65e-18
Cw26 Q g6_n2 2.89e-18
Cw27 Q_N RESET_N 2.8416e-16
Cw28 Q_N SET_N 3.4e-18
Cw29 Q_N VDD 4.1376e-16
Cw30 Q_N VSS 1.9951e-16
Cw31 Q_N g1 2.89e-18
Cw32 Q_N g2 2.5266e-16
Cw33 Q_N g3 5.804e-17
Cw34 Q_N g4 3.92e-18
Cw35 Q_N g5_n2 2.98e-18
Cw36 Q_N g6_n1 5.62e-18
Cw37 Q_N g6_n2 8.73e-18
Cw38 RESET_N SET_N 8.33e-18
Cw39 RESET_N VDD 2.7812e-16
Cw40 RESET_N VSS 4.4345e-16
Cw41 RESET_N g1 2.6532e-16
Cw42 RESET_N g1_n1 2.94e-18
Cw43 RESET_N g1_n2 2.73e-18
Cw44 RESET_N g2 1.9656e-16
Cw45 RESET_N g2_n1 5.65e-18
Cw46 RESET_N g2_n2 5.65e-18
Cw47 RESET_N g3 3.28829e-15
Cw48 RESET_N g3_n1 2.9e-18
Cw49 RESET_N g3_n2 2.72e-18
Cw50 RESET_N g4 1.54265e-15
Cw51 RESET_N g4_n1 4.06e-18
Cw52 RESET_N g4_n2 5.69e-18
Cw53 RESET_N g5_n1 2.36e-18
Cw54 RESET_N g5_n2 2.29e-18
Cw55 RESET_N g6_n1 6.22e-18
Cw56 RESET_N g6_n2 1.99e-18
Cw57 SET_N VDD 2.1997e-16
Cw58 SET_N VSS 1.9758e-16
Cw59 SET_N g1 4.4201e-16
Cw60 SET_N g1_n1 1.95e-18
Cw61 SET_N g1_n2 1.95e-18
Cw62 SET_N g2 9.9066e-16
Cw63 SET_N g3 4.57e-18
Cw64 SET_N g4 2.7684e-16
Cw65 SET_N g5_n1 2.74e-18
Cw66 VDD VSS 5.2544e-16
Cw67 VDD g1 5.6068e-16
Cw68 VDD g2 6.4476e-16
Cw69 VDD g3 5.3216e-16
Cw70 VDD g4 5.6802e-16
Cw71 VSS g1 3.2896e-16
Cw72 VSS g1_n1 1.263e-17
Cw73 VSS g1_n2 9.6e-18
Cw74 VSS g2 3.9504e-16
Cw75 VSS g2_n1 1.263e-17
Cw76 VSS g2_n2 9.6e-18
Cw77 VSS g3 9.4395e-16
Cw78 VSS g3_n1 1.263e-17
Cw79 VSS g3_n2 9.6e-18
Cw80 VSS g4 3.6875e-16
Cw81 VSS g4_n1 1.263e-17
Cw82 VSS g4_n2 9.6e-18
Cw83 VSS g5_n1 1.26e-17
Cw84 VSS g5_n2 9.54e-18
Cw85 VSS g6_n1 1.26e-17
Cw86 VSS g6_n2 9.54e-18
Cw87 g1 g1_n1 5.59e-18
Cw88 g1 g1_n2 8.65e-18
Cw89 g1 g2 1.9891e-16
Cw90 g1 g2_n1 2.74e-18
Cw91 g1 g3 7.233e-17
Cw92 g1 g4 2.4055e-16
Cw93 g1_n1 g2 2.83e-18
Cw94 g1_n1 g3 1.64e-18
Cw95 g1_n2 g3 1.68e-18
Cw96 g1_n2 g4 3.35e-18
Cw97 g2 g2_n1 5.59e-18
Cw98 g2 g2_n2 8.65e-18
Cw99 g2 g3 8.767e-17
Cw100 g2 g3_n1 1.95e-18
Cw101 g2 g3_n2 1.95e-18
Cw102 g2 g4 1.46343e-15
Cw103 g2 g5_n1 2.45e-18
Cw104 g2 g5_n2 2.06e-18
Cw105 g2_n1 g3 3.21e-18
Cw106 g2_n2 g3 1.87e-18
Cw107 g3 g3_n1 9.17e-18
Cw108 g3 g3_n2 1.252e-17
Cw109 g3 g4 6.78e-17
Cw110 g3 g4_n1 7.27e-18
Cw111 g3 g4_n2 2.76e-18
Cw112 g3 g5_n1 2.19e-18
Cw113 g3 g5_n2 2.48e-18
Cw114 g3 g6_n1 4.79e-18
Cw115 g3 g6_n2 5.66e-18
Cw116 g3_n1 g4 3.45e-18
Cw117 g4 g4_n1 5.62e-18
Cw118 g4 g4_n2 8.73e-18
.ends ugs_dffsr_a
