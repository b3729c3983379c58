* ugs_dffsr_a replaced by sources that hold both outputs high
.subckt ugs_dffsr_a D CLK SET_N RESET_N Q Q_N VDD VSS
vq Q VSS {vdd}
vqn Q_N VSS {vdd}
.ends
