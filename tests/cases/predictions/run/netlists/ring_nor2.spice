* ring_nor2 stand-in for the predictions tests: one transistor and no wiring on each loop net
.subckt ring_nor2 EN SET_N RESET_N RING OUT VDD VSS
X0 RING EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Cw0 RING VSS 0
Cw1 s1 VSS 0
Cw2 s2 VSS 0
Cw3 s3 VSS 0
Cw4 s4 VSS 0
Cw5 s5 VSS 0
Cw6 s6 VSS 0
Cw7 s7 VSS 0
Cw8 s8 VSS 0
Cw9 s9 VSS 0
Cw10 s10 VSS 0
Cw11 s11 VSS 0
Cw12 s12 VSS 0
Cw13 s13 VSS 0
Cw14 s14 VSS 0
Cw15 s15 VSS 0
Cw16 s16 VSS 0
Cw17 s17 VSS 0
Cw18 s18 VSS 0
Cw19 s19 VSS 0
Cw20 s20 VSS 0
.ends ring_nor2
