* ugs_dffsr_a replaced by sources, Q_N just below the zero state's band
.subckt ugs_dffsr_a D CLK SET_N RESET_N Q Q_N VDD VSS
vq Q VSS {0.099*vdd}
vqn Q_N VSS {0.899*vdd}
.ends
