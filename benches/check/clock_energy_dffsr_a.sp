* clock pin energy of the D flip-flop ugs_dffsr_a: CLK rises and falls with D and Q low
* The models, .temp, {vdd} and the cell come from signoff or from the project's runner.

* ---- TIMING ----
* The clock's slew is the grid's second (20% to 80%), so its straight ramp lasts slew / 0.6 from
* rail to rail. RESET_N is released in a ramp of 400 ps / 0.6, and CLK rises 1 ns after that ramp.
* The windows of the rise and the fall each run from the ramp's start to 10 ns after its end, and
* the fall starts where the rise's window ends. Both holds afterwards last 100 us, and the
* supply current at the end of each is its state's leakage.
.param slew=96.6p reset_slew=400p settle=1n window_after=10n t_hold=100u
.param ramp={slew / 0.6} reset_ramp={reset_slew / 0.6}
.param window={ramp + window_after}
.param t_release=20p
.param t_rise={t_release + reset_ramp + settle}
.param t_fall={t_rise + window}
.param t_low_read={t_fall + window + t_hold}
.param t_high_read={t_low_read + ramp + t_hold}

* ---- FLIP-FLOP AND LOADS ----
* the grid's least load on each output
xdut d clk set_n reset_n q q_n vdd vss ugs_dffsr_a
vvdd vdd 0 {vdd}
vvss vss 0 0
cq q 0 1f
cqn q_n 0 1f

* ---- INPUTS ----
* RESET_N is low at the operating point, so Q starts at 0 and D holds it there.
vreset reset_n 0 pwl(0 0 {t_release} 0 {t_release + reset_ramp} {vdd})
vset set_n 0 {vdd}
vd d 0 0
vclk clk 0 pwl(0 0 {t_rise} 0 {t_rise + ramp} {vdd} {t_fall} {vdd} {t_fall + ramp} 0
+ {t_low_read} 0 {t_low_read + ramp} {vdd})

* ---- RUN ----
* The holds take steps of up to t_hold / 1000. Across both windows a pulse source puts a
* breakpoint every 10 ps, because steps that grow freely there lose energy: at typ_1p20V_27C
* this deck gave 0.0133 pJ without it, and 0.0154 pJ with every step at most 2 ps. A pulse
* whose width is 0 sets no breakpoints in ngspice 45.
vfine fine 0 pulse(0 1 {t_rise} 10p 10p 10p 40p {floor(2 * window / 40p) + 1})
rfine fine 0 1k
.option method=gear
.tran 1p {t_high_read + 1n} 0 {t_hold / 1000}

* ---- MEASURE ----
* i(vvdd) is negative while the supply delivers current.
.meas tran rise_charge integ i(vvdd) from={t_rise} to={t_fall}
.meas tran fall_charge integ i(vvdd) from={t_fall} to={t_fall + window}
.meas tran rise_q_v find v(q) at={t_fall}
.meas tran rise_qn_v find v(q_n) at={t_fall}
.meas tran fall_q_v find v(q) at={t_fall + window}
.meas tran fall_qn_v find v(q_n) at={t_fall + window}
.meas tran leak_low_a find i(vvdd) at={t_low_read}
.meas tran leak_high_a find i(vvdd) at={t_high_read}

* energies in pJ, less the leakage of the state after each edge
.meas tran rise_pj param='-vdd * (rise_charge - leak_high_a * window) * 1e12'
.meas tran fall_pj param='-vdd * (fall_charge - leak_low_a * window) * 1e12'
.meas tran clock_pj param='rise_pj + fall_pj'
.end
