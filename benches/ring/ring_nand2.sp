* ring oscillator column ring_nand2: preset divider, enable high, then enable low
* The models, .temp, {vdd} and the column come from signoff or from the project's runner.

* ---- TIMING ----
* t_period bounds the ring period at slow_1p08V_125C, the slowest corner: the Liberty's sum of
* stage delays there (2.89 ns with ugs_nand2_1 as the tap, from `python3 -m ugateslice.study.predictions
* --liberty --tap ugs_nand2_1:A,ugs_nand2_1:B`) times 1.5 for the wiring, rounded up to 0.5 ns.
* EN stays high for 34 such periods, because the divided output falls at the first ring edge and
* rises 32 periods later. After EN falls the run lasts 8 periods, and the first 2 are for settling.
* A maximum step of 5 ps moved the frequency by under 0.1% against 2.5 ps (README section 12).
.param t_period=4.5n t_edge=50p t_step=5p
.param t_release=1n t_start=2n
.param t_stop={t_start + 34*t_period}
.param t_settle={t_stop + 2*t_period}
.param t_end={t_stop + 8*t_period}

* ---- COLUMN ----
* 3 fF on OUT, a little over one ugs_nand2_1 input (lib/ugateslice_typ_1p20V_27C.lib)
xdut en set_n reset_n ring out vdd vss ring_nand2
vvdd vdd 0 {vdd}
vvss vss 0 0
cout out 0 3f

* ---- INPUTS ----
* A start at RING and OUT high spares the operating point a failed gmin stepping, whose warning
* the project's runner reads as a failure; EN low and SET_N low force both there anyway.
.nodeset v(ring)={vdd} v(out)={vdd}
* SET_N low at the operating point presets every flip-flop; it is released while EN is low.
vset set_n 0 pwl(0 0 {t_release} 0 {t_release + t_edge} {vdd})
vreset reset_n 0 {vdd}
ven en 0 pwl(0 0 {t_start} 0 {t_start + t_edge} {vdd} {t_stop} {vdd} {t_stop + t_edge} 0)

* ---- RUN ----
.tran {t_step} {t_end} 0 {t_step}

* ---- MEASURE ----
* the halt window, for the swing count of ugateslice.study.ring
.meas tran halt_from_s param='t_settle'
.meas tran halt_to_s param='t_end'

.control
set wr_singlescale
set wr_vecnames
run
wrdata ring.wave v(ring) v(out) v(en)
.endc
.end
