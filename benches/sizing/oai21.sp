sizing of ugs_oai21_1: rise and fall delay at fan-out 4 against the width of B's pMOS, the stacks at the row maxima
* The pMOS stack (A1 next to VDD, A2 next to Y) takes the pMOS row maximum (1.12 um) and the
* nMOS stack (A1 and A2 in parallel, then B) the nMOS row maximum (0.74 um). B's pMOS alone
* pulls Y up, so its width is swept. Each input switches in its own chain of identical gates
* (driver, gate, four loads on the same pin); B is run in each side state that lets it switch.
.lib cornerMOSlv.lib mos_tt
.temp 27
.param wp=1.12u wn=0.74u wb=1.12u
.subckt oai21 A1 A2 B Y VDD VSS
XMN0 n1 A1 VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XMN1 n1 A2 VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XMN2 Y B n1 VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XMP0 p1 A1 VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XMP1 Y A2 p1 VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XMP2 Y B VDD VDD sg13_lv_pmos w={wb} l=0.13u ng=1 m=1
.ends
VDD vdd 0 1.2
VIN in 0 PULSE(0 1.2 100p 100p 100p 900p 2n)

* A1 switches, A2 low, B high
XA10 in 0 vdd da1 vdd 0 oai21
XA11 da1 0 vdd ya1 vdd 0 oai21
XA12 ya1 0 vdd la1_1 vdd 0 oai21
XA13 ya1 0 vdd la1_2 vdd 0 oai21
XA14 ya1 0 vdd la1_3 vdd 0 oai21
XA15 ya1 0 vdd la1_4 vdd 0 oai21

* A2 switches, A1 low, B high
XA20 0 in vdd da2 vdd 0 oai21
XA21 0 da2 vdd ya2 vdd 0 oai21
XA22 0 ya2 vdd la2_1 vdd 0 oai21
XA23 0 ya2 vdd la2_2 vdd 0 oai21
XA24 0 ya2 vdd la2_3 vdd 0 oai21
XA25 0 ya2 vdd la2_4 vdd 0 oai21

* B switches, A1 high, A2 low
XB10 vdd 0 in db10 vdd 0 oai21
XB11 vdd 0 db10 yb10 vdd 0 oai21
XB12 vdd 0 yb10 lb10_1 vdd 0 oai21
XB13 vdd 0 yb10 lb10_2 vdd 0 oai21
XB14 vdd 0 yb10 lb10_3 vdd 0 oai21
XB15 vdd 0 yb10 lb10_4 vdd 0 oai21

* B switches, A1 low, A2 high
XB20 0 vdd in db01 vdd 0 oai21
XB21 0 vdd db01 yb01 vdd 0 oai21
XB22 0 vdd yb01 lb01_1 vdd 0 oai21
XB23 0 vdd yb01 lb01_2 vdd 0 oai21
XB24 0 vdd yb01 lb01_3 vdd 0 oai21
XB25 0 vdd yb01 lb01_4 vdd 0 oai21

* B switches, A1 and A2 high
XB30 vdd vdd in db11 vdd 0 oai21
XB31 vdd vdd db11 yb11 vdd 0 oai21
XB32 vdd vdd yb11 lb11_1 vdd 0 oai21
XB33 vdd vdd yb11 lb11_2 vdd 0 oai21
XB34 vdd vdd yb11 lb11_3 vdd 0 oai21
XB35 vdd vdd yb11 lb11_4 vdd 0 oai21

.tran 1p 2.2n
.control
foreach w 0.35 0.38 0.4 0.42 0.45 0.5 0.6 0.7 0.8 0.9 1.0 1.12
  alterparam wb = {$w}u
  reset
  run
  foreach s a1 a2 b10 b01 b11
    meas tran tf TRIG v(d$s) VAL=0.6 RISE=1 TARG v(y$s) VAL=0.6 FALL=1
    meas tran tr TRIG v(d$s) VAL=0.6 FALL=1 TARG v(y$s) VAL=0.6 RISE=1
    let fall_ps = tf * 1e12
    let rise_ps = tr * 1e12
    echo "wb_um = $w input = $s fall_ps = $&fall_ps rise_ps = $&rise_ps"
  end
end
.endc
.end
