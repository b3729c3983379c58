.subckt ugs_rslatch_a S_N R_N Q Q_N VDD VSS
* Q forced just above the reset state's band
vq Q VSS {0.101*vdd}
vqn Q_N VSS {0.901*vdd}
.ends
