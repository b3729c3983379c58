* NAND2 schematic at one input state, the runner's smallest deck
.include ../../cells/ugs_nand2_1.spice
xdut a b y vdd vss ugs_nand2_1
vvdd vdd 0 {vdd}
vvss vss 0 0
va a 0 {vdd}
vb b 0 0
.control
op
echo "y_v = $&v(y)"
echo "vdd_a = $&i(vvdd)"
.endc
.end
