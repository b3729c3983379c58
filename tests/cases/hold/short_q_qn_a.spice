.subckt ugs_rslatch_a S_N R_N Q Q_N VDD VSS
XMN0 n1 Q_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMN1 Q S_N n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMN2 Q_N R_N n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMN3 n2 Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP0 Q S_N VDD VDD sg13_lv_pmos w=0.66u l=0.13u ng=1
XMP1 Q Q_N VDD VDD sg13_lv_pmos w=0.66u l=0.13u ng=1
XMP2 Q_N Q VDD VDD sg13_lv_pmos w=0.66u l=0.13u ng=1
XMP3 Q_N R_N VDD VDD sg13_lv_pmos w=0.66u l=0.13u ng=1
* Q shorted to Q_N; a 0 V source is the ideal short
vshort Q Q_N 0
.ends
