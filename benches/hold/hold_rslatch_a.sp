* hold of the RS latch ugs_rslatch_a: set, hold, reset, hold
* The models, .temp, {vdd} and the cell come from signoff or from the project's runner.

* A cut cross-coupling leaves a gate with no DC path, which can make the operating point
* singular, so every node gets 1 Tohm to ground. A working latch drives every node through an
* on device, so the shunt's 1.2 pA moves nothing there. On a floating gate it is of the order
* of the gate's own leakage and shifts where that gate settles. The hold time allows for both.
.option rshunt=1e12

* ---- TIMING ----
* The hold of 10 ms is 2e8 set delays (50 ps at 27 C). It is that long because a latch whose
* cross-coupling is cut keeps a state as charge on its floating gate for a while: with 2 fF
* from Q to that gate it held both states at -40 C for 100 us, and for 1 ms without the shunt,
* and lost one by 2 ms either way. An output is held when it lies within share x vdd of its rail.
.param t_edge=50p t_pulse=1n t_hold=10m share=0.1
.param t_set=2n
.param t_set_read={t_set + t_pulse + t_edge + t_hold}
.param t_reset={t_set_read + 1n}
.param t_reset_read={t_reset + t_pulse + t_edge + t_hold}

* ---- LATCH AND LOADS ----
* 3 fF on each output, a little over one ugs_nand2_1 input (lib/ugateslice_typ_1p20V_27C.lib)
xdut s_n r_n q q_n vdd vss ugs_rslatch_a
vvdd vdd 0 {vdd}
vvss vss 0 0
cq q 0 3f
cqn q_n 0 3f

* ---- INPUTS ----
* R_N is low at the operating point, so the latch starts reset and the set pulse must flip it.
vs s_n 0 pwl(0 {vdd} {t_set} {vdd} {t_set + t_edge} 0 {t_set + t_pulse} 0 {t_set + t_pulse + t_edge} {vdd})
vr r_n 0 pwl(0 0 1n 0 {1n + t_edge} {vdd} {t_reset} {vdd} {t_reset + t_edge} 0
+ {t_reset + t_pulse} 0 {t_reset + t_pulse + t_edge} {vdd})

* ---- RUN ----
* Steps of up to t_hold / 1000 in the idle hold; the sources' corners force fine steps at each edge.
.tran 10p {t_reset_read + 1n} 0 {t_hold / 1000}

* ---- MEASURE ----
.meas tran set_q_v find v(q) at={t_set_read}
.meas tran set_qn_v find v(q_n) at={t_set_read}
.meas tran reset_q_v find v(q) at={t_reset_read}
.meas tran reset_qn_v find v(q_n) at={t_reset_read}
.meas tran set_held param='set_q_v >= (1 - share)*vdd && set_qn_v <= share*vdd ? 1 : 0'
.meas tran reset_held param='reset_q_v <= share*vdd && reset_qn_v >= (1 - share)*vdd ? 1 : 0'
.meas tran states_held param='set_held + reset_held'
.end
