* NAND2 extracted at typ 1.2 V, its output swept over the first half swing after each edge of A
.include ../../../build/extracted/ugs_nand2_1.spice
xdut a b y vdd vss ugs_nand2_1
vvdd vdd 0 {vdd}
vvss vss 0 0
va a 0 {vdd}
vb b 0 {vdd}
vy y 0 0
.control
dc vy 0.6 1.2 0.005
let r = 1 / abs(i(vy))
meas dc k_fall integ r from=0.6 to=1.2
destroy all
alter va dc = 0
dc vy 0 0.6 0.005
let r = 1 / abs(i(vy))
meas dc k_rise integ r from=0 to=0.6
.endc
.end
