.subckt ugs_rslatch_a S_N R_N Q Q_N VDD VSS
XMN0 n1 Q_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMN1 Q S_N n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMN2 Q_N R_N n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
* cross-coupling from Q cut: the gates of XMN3 and XMP2 float on their own net
XMN3 n2 fb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP0 Q S_N VDD VDD sg13_lv_pmos w=0.66u l=0.13u ng=1
XMP1 Q Q_N VDD VDD sg13_lv_pmos w=0.66u l=0.13u ng=1
XMP2 Q_N fb VDD VDD sg13_lv_pmos w=0.66u l=0.13u ng=1
XMP3 Q_N R_N VDD VDD sg13_lv_pmos w=0.66u l=0.13u ng=1
* the piece of the cut wire left on the floating gate runs beside Q
cc Q fb 2f
.ends
