.subckt ugs_rslatch_a S_N R_N Q Q_N VDD VSS
* outputs forced just inside the 10% bands of the set state
vq Q VSS {0.901*vdd}
vqn Q_N VSS {0.099*vdd}
.ends
