* deck whose include sets a second temperature
.include hidden_temp.inc
.include ../../../cells/ugs_nand2_1.spice
xdut a b y vdd vss ugs_nand2_1
vvdd vdd 0 {vdd}
vvss vss 0 0
va a 0 {vdd}
vb b 0 0
.control
op
echo "y_v = $&v(y)"
.endc
.end
