sizing of ugs_nor2_1: rise and fall delay at fan-out 4 against nMOS width, pMOS stack at the row maximum
* The pMOS pair takes the template's pMOS row maximum (1.12 um); the nMOS width that makes
* rise equal fall at fan-out 4 of the gate itself is the nMOS size. Input A (next to VDD)
* switches, B is held low; the driver is an identical gate.
.lib cornerMOSlv.lib mos_tt
.temp 27
.param wp=1.12u wn=0.74u
.subckt nor2 A B Y VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XMN1 Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XMP0 p1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XMP1 Y B p1 VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
.ends
VDD vdd 0 1.2
VIN in 0 PULSE(0 1.2 100p 100p 100p 900p 2n)
X0 in 0 d vdd 0 nor2
X1 d 0 y vdd 0 nor2
X2 y 0 l1 vdd 0 nor2
X3 y 0 l2 vdd 0 nor2
X4 y 0 l3 vdd 0 nor2
X5 y 0 l4 vdd 0 nor2
.tran 1p 2.2n
.control
foreach w 0.3 0.32 0.35 0.4 0.5 0.6 0.74
  alterparam wn = {$w}u
  reset
  run
  meas tran tf TRIG v(d) VAL=0.6 RISE=1 TARG v(y) VAL=0.6 FALL=1
  meas tran tr TRIG v(d) VAL=0.6 FALL=1 TARG v(y) VAL=0.6 RISE=1
  let fall_ps = tf * 1e12
  let rise_ps = tr * 1e12
  echo "wn_um = $w fall_ps = $&fall_ps rise_ps = $&rise_ps"
end
.endc
.end
