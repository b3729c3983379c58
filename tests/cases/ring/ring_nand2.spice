* Stand-in for the column ring_nand2 until the branch ring lands: the same ports and loop,
* 20 ugs_nand2_1 (B tied to VDD), ugs_nand2_1 as the enable and six ugs_dffsr_a as the
* divide-by-64. ugs_nand2_1 with both inputs joined stands in for the tap inverter and, twice,
* for the output buffer. The cells come from the netlists that the test includes.
.subckt ring_nand2 EN SET_N RESET_N RING OUT VDD VSS

* enable
xen s20 EN RING VDD VSS ugs_nand2_1

* stages
xs1 RING VDD s1 VDD VSS ugs_nand2_1
xs2 s1 VDD s2 VDD VSS ugs_nand2_1
xs3 s2 VDD s3 VDD VSS ugs_nand2_1
xs4 s3 VDD s4 VDD VSS ugs_nand2_1
xs5 s4 VDD s5 VDD VSS ugs_nand2_1
xs6 s5 VDD s6 VDD VSS ugs_nand2_1
xs7 s6 VDD s7 VDD VSS ugs_nand2_1
xs8 s7 VDD s8 VDD VSS ugs_nand2_1
xs9 s8 VDD s9 VDD VSS ugs_nand2_1
xs10 s9 VDD s10 VDD VSS ugs_nand2_1
xs11 s10 VDD s11 VDD VSS ugs_nand2_1
xs12 s11 VDD s12 VDD VSS ugs_nand2_1
xs13 s12 VDD s13 VDD VSS ugs_nand2_1
xs14 s13 VDD s14 VDD VSS ugs_nand2_1
xs15 s14 VDD s15 VDD VSS ugs_nand2_1
xs16 s15 VDD s16 VDD VSS ugs_nand2_1
xs17 s16 VDD s17 VDD VSS ugs_nand2_1
xs18 s17 VDD s18 VDD VSS ugs_nand2_1
xs19 s18 VDD s19 VDD VSS ugs_nand2_1
xs20 s19 VDD s20 VDD VSS ugs_nand2_1

* tap and divider
xtap RING RING tap VDD VSS ugs_nand2_1
xff0 qn0 tap SET_N RESET_N q0 qn0 VDD VSS ugs_dffsr_a
xff1 qn1 qn0 SET_N RESET_N q1 qn1 VDD VSS ugs_dffsr_a
xff2 qn2 qn1 SET_N RESET_N q2 qn2 VDD VSS ugs_dffsr_a
xff3 qn3 qn2 SET_N RESET_N q3 qn3 VDD VSS ugs_dffsr_a
xff4 qn4 qn3 SET_N RESET_N q4 qn4 VDD VSS ugs_dffsr_a
xff5 qn5 qn4 SET_N RESET_N q5 qn5 VDD VSS ugs_dffsr_a

* output buffer
xbuf1 q5 q5 out_n VDD VSS ugs_nand2_1
xbuf2 out_n out_n OUT VDD VSS ugs_nand2_1
.ends
