* ugs_nand2_1, extracted by Magic
.subckt ugs_nand2_1 A B Y VDD VSS
X0 n1 A VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 Y B n1 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X2 Y A VDD VDD sg13_lv_pmos ad=0.133p pd=1.08u as=0.238p ps=2.08u w=0.7u l=0.13u pre_layout=0
X3 VDD B Y VDD sg13_lv_pmos ad=0.238p pd=2.08u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
Cw0 A B 6.568e-17
Cw1 A VDD 1.2022e-16
Cw2 A VSS 1.8443e-16
Cw3 A Y 7.98e-17
Cw4 B VDD 1.2004e-16
Cw5 B VSS 1.4555e-16
Cw6 B Y 1.705e-16
Cw7 VDD VSS 1.3201e-16
Cw8 VDD Y 1.8404e-16
Cw9 VSS Y 1.9955e-16
Cw10 VSS n1 9.4e-18
Cw11 Y n1 1.569e-17
.ends ugs_nand2_1
