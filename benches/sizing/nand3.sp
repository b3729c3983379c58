sizing of ugs_nand3_1: rise and fall delay at fan-out 4 against pMOS width, nMOS stack at the row maximum
* The three nMOS in series take the template's nMOS row maximum (0.74 um); the pMOS width that
* makes rise equal fall at fan-out 4 of the gate itself is the pMOS size. Input A (next to VSS)
* switches, B and C are held high; the driver is an identical gate, so the input edge is realistic.
.lib cornerMOSlv.lib mos_tt
.temp 27
.param wp=1.12u wn=0.74u
.subckt nand3 A B C Y VDD VSS
XMN0 n1 A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XMN1 n2 B n1 VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XMN2 Y C n2 VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XMP0 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XMP1 Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XMP2 Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
.ends
VDD vdd 0 1.2
VIN in 0 PULSE(0 1.2 100p 100p 100p 900p 2n)
X0 in vdd vdd d vdd 0 nand3
X1 d vdd vdd y vdd 0 nand3
X2 y vdd vdd l1 vdd 0 nand3
X3 y vdd vdd l2 vdd 0 nand3
X4 y vdd vdd l3 vdd 0 nand3
X5 y vdd vdd l4 vdd 0 nand3
.tran 1p 2.2n
.control
foreach w 0.3 0.35 0.4 0.45 0.5 0.53 0.55 0.6 0.65 0.7 0.8 0.9 1.0 1.12
  alterparam wp = {$w}u
  reset
  run
  meas tran tf TRIG v(d) VAL=0.6 RISE=1 TARG v(y) VAL=0.6 FALL=1
  meas tran tr TRIG v(d) VAL=0.6 FALL=1 TARG v(y) VAL=0.6 RISE=1
  let fall_ps = tf * 1e12
  let rise_ps = tr * 1e12
  echo "wp_um = $w fall_ps = $&fall_ps rise_ps = $&rise_ps"
end
.endc
.end
