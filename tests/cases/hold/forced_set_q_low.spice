.subckt ugs_rslatch_a S_N R_N Q Q_N VDD VSS
* Q forced just below the set state's band
vq Q VSS {0.899*vdd}
vqn Q_N VSS {0.099*vdd}
.ends
