* NAND2 schematic, one falling output edge and a measure that never crosses
.include ../../../cells/ugs_nand2_1.spice
xdut a b y vdd vss ugs_nand2_1
vvdd vdd 0 {vdd}
vvss vss 0 0
va a 0 pwl(0 0 100p 0 130p {vdd})
vb b 0 {vdd}
cl y 0 5f
.control
tran 1p 600p 0 10p
meas tran d_fall trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran second_fall trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=2
.endc
.end
