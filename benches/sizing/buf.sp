sizing of ugs_buf_1: rise and fall delay at fan-out 4 against the first stage's nMOS width, the pMOS at the row maximum
* The second stage is ugs_inv_1 (nMOS 0.65 um, pMOS 1.12 um), the strongest rise a single
* pMOS of the template gives, so that it can drive the first stage of an output buffer chain.
* The first stage's pMOS also takes the pMOS row maximum (1.12 um); the first stage's nMOS width
* that makes rise equal fall at fan-out 4 of the buffer itself is its size. The driver is an
* identical buffer, so the input edge is realistic.
.lib cornerMOSlv.lib mos_tt
.temp 27
.param wp1=1.12u wn1=0.74u wp2=1.12u wn2=0.65u
.subckt buf A Y VDD VSS
XMN0 X A VSS VSS sg13_lv_nmos w={wn1} l=0.13u ng=1 m=1
XMP0 X A VDD VDD sg13_lv_pmos w={wp1} l=0.13u ng=1 m=1
XMN1 Y X VSS VSS sg13_lv_nmos w={wn2} l=0.13u ng=1 m=1
XMP1 Y X VDD VDD sg13_lv_pmos w={wp2} l=0.13u ng=1 m=1
.ends
VDD vdd 0 1.2
VIN in 0 PULSE(0 1.2 100p 100p 100p 900p 2n)
X0 in d vdd 0 buf
X1 d y vdd 0 buf
X2 y l1 vdd 0 buf
X3 y l2 vdd 0 buf
X4 y l3 vdd 0 buf
X5 y l4 vdd 0 buf
.tran 1p 2.2n
.control
foreach w 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.62 0.64 0.65 0.66 0.68 0.7 0.74
  alterparam wn1 = {$w}u
  reset
  run
  meas tran tf TRIG v(d) VAL=0.6 FALL=1 TARG v(y) VAL=0.6 FALL=1
  meas tran tr TRIG v(d) VAL=0.6 RISE=1 TARG v(y) VAL=0.6 RISE=1
  let fall_ps = tf * 1e12
  let rise_ps = tr * 1e12
  echo "wn1_um = $w fall_ps = $&fall_ps rise_ps = $&rise_ps"
end
.endc
.end
