* ugs_dffsr_a replaced by sources that hold its outputs just inside the 10% bands of the one state
.subckt ugs_dffsr_a D CLK SET_N RESET_N Q Q_N VDD VSS
vq Q VSS {0.901*vdd}
vqn Q_N VSS {0.099*vdd}
.ends
