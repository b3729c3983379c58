.subckt ugs_rslatch_a S_N R_N Q Q_N VDD VSS
* Q_N forced just above the set state's band
vq Q VSS {0.901*vdd}
vqn Q_N VSS {0.101*vdd}
.ends
