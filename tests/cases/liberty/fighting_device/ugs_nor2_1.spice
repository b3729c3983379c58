* ugs_nor2_1, extracted by Magic
.subckt ugs_nor2_1 A B Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 VSS B Y VSS sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X2 p1 A VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X3 Y B p1 VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X4 Y VSS VDD VDD sg13_lv_pmos w=0.3u l=0.5u
Cw0 A B 6.633e-17
Cw1 A VDD 1.2007e-16
Cw2 A VSS 1.8619e-16
Cw3 A Y 7.874e-17
Cw4 B VDD 7.865e-17
Cw5 B VSS 1.8588e-16
Cw6 B Y 1.7229e-16
Cw7 VDD VSS 1.1513e-16
Cw8 VDD Y 1.2795e-16
Cw9 VDD p1 1.507e-17
Cw10 VSS Y 2.0022e-16
Cw11 Y p1 2.195e-17
.ends ugs_nor2_1
