sizing of ugs_inv_1: rise and fall delay at fan-out 4 against nMOS width, pMOS at the row maximum
* The pMOS, the slower device, takes the template's pMOS row maximum (1.12 um) as a series
* stack does; the nMOS width that makes rise equal fall at fan-out 4 of the gate itself is the
* nMOS size. The driver is an identical gate, so the input edge is realistic.
.lib cornerMOSlv.lib mos_tt
.temp 27
.param wp=1.12u wn=0.74u
.subckt inv A Y VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XMP0 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
.ends
VDD vdd 0 1.2
VIN in 0 PULSE(0 1.2 100p 100p 100p 900p 2n)
X0 in d vdd 0 inv
X1 d y vdd 0 inv
X2 y l1 vdd 0 inv
X3 y l2 vdd 0 inv
X4 y l3 vdd 0 inv
X5 y l4 vdd 0 inv
.tran 1p 2.2n
.control
foreach w 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.62 0.64 0.65 0.66 0.68 0.7 0.74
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
