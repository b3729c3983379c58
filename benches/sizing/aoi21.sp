sizing of ugs_aoi21_1: rise and fall delay at fan-out 4 against the width of B's nMOS, the stacks at the row maxima
* The nMOS stack (A1 next to VSS, A2 next to Y) takes the nMOS row maximum (0.74 um) and the
* pMOS stack (A1 and A2 in parallel, then B) the pMOS row maximum (1.12 um). B's nMOS alone
* pulls Y down, so its width is swept. Each input switches in its own chain of identical gates
* (driver, gate, four loads on the same pin); B is run in each side state that lets it switch.
.lib cornerMOSlv.lib mos_tt
.temp 27
.param wp=1.12u wn=0.74u wb=0.74u
.subckt aoi21 A1 A2 B Y VDD VSS
XMN0 n1 A1 VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XMN1 Y A2 n1 VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XMN2 Y B VSS VSS sg13_lv_nmos w={wb} l=0.13u ng=1 m=1
XMP0 p1 A1 VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XMP1 p1 A2 VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XMP2 Y B p1 VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
.ends
VDD vdd 0 1.2
VIN in 0 PULSE(0 1.2 100p 100p 100p 900p 2n)

* A1 switches, A2 high, B low
XA10 in vdd 0 da1 vdd 0 aoi21
XA11 da1 vdd 0 ya1 vdd 0 aoi21
XA12 ya1 vdd 0 la1_1 vdd 0 aoi21
XA13 ya1 vdd 0 la1_2 vdd 0 aoi21
XA14 ya1 vdd 0 la1_3 vdd 0 aoi21
XA15 ya1 vdd 0 la1_4 vdd 0 aoi21

* A2 switches, A1 high, B low
XA20 vdd in 0 da2 vdd 0 aoi21
XA21 vdd da2 0 ya2 vdd 0 aoi21
XA22 vdd ya2 0 la2_1 vdd 0 aoi21
XA23 vdd ya2 0 la2_2 vdd 0 aoi21
XA24 vdd ya2 0 la2_3 vdd 0 aoi21
XA25 vdd ya2 0 la2_4 vdd 0 aoi21

* B switches, A1 high, A2 low
XB10 vdd 0 in db10 vdd 0 aoi21
XB11 vdd 0 db10 yb10 vdd 0 aoi21
XB12 vdd 0 yb10 lb10_1 vdd 0 aoi21
XB13 vdd 0 yb10 lb10_2 vdd 0 aoi21
XB14 vdd 0 yb10 lb10_3 vdd 0 aoi21
XB15 vdd 0 yb10 lb10_4 vdd 0 aoi21

* B switches, A1 low, A2 high
XB20 0 vdd in db01 vdd 0 aoi21
XB21 0 vdd db01 yb01 vdd 0 aoi21
XB22 0 vdd yb01 lb01_1 vdd 0 aoi21
XB23 0 vdd yb01 lb01_2 vdd 0 aoi21
XB24 0 vdd yb01 lb01_3 vdd 0 aoi21
XB25 0 vdd yb01 lb01_4 vdd 0 aoi21

* B switches, A1 and A2 low
XB30 0 0 in db00 vdd 0 aoi21
XB31 0 0 db00 yb00 vdd 0 aoi21
XB32 0 0 yb00 lb00_1 vdd 0 aoi21
XB33 0 0 yb00 lb00_2 vdd 0 aoi21
XB34 0 0 yb00 lb00_3 vdd 0 aoi21
XB35 0 0 yb00 lb00_4 vdd 0 aoi21

.tran 1p 2.2n
.control
foreach w 0.3 0.35 0.4 0.45 0.5 0.6 0.74
  alterparam wb = {$w}u
  reset
  run
  foreach s a1 a2 b10 b01 b00
    meas tran tf TRIG v(d$s) VAL=0.6 RISE=1 TARG v(y$s) VAL=0.6 FALL=1
    meas tran tr TRIG v(d$s) VAL=0.6 FALL=1 TARG v(y$s) VAL=0.6 RISE=1
    let fall_ps = tf * 1e12
    let rise_ps = tr * 1e12
    echo "wb_um = $w input = $s fall_ps = $&fall_ps rise_ps = $&rise_ps"
  end
end
.endc
.end
