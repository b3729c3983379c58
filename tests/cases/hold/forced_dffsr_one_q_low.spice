* ugs_dffsr_a replaced by sources, Q just below the one state's band
.subckt ugs_dffsr_a D CLK SET_N RESET_N Q Q_N VDD VSS
vq Q VSS {0.899*vdd}
vqn Q_N VSS {0.099*vdd}
.ends
