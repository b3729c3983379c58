* hold of the D flip-flop ugs_dffsr_a: clock in 1 and 0, set, reset, each followed by a hold
* The models, .temp, {vdd} and the cell come from signoff or from the project's runner.

* A cut feedback leaves a gate with no DC path, which can make the operating point singular, so
* every node gets 1 Tohm to ground. A working flip-flop drives every node through an on device,
* so the shunt's 1.2 pA moves nothing there. On a floating gate it is of the order of the gate's
* own leakage and shifts where that gate settles. The hold time allows for both.
.option rshunt=1e12

* ---- TIMING ----
* The hold of 10 ms is about 6e7 clock-to-Q delays (177 ps at 27 C). It is that long because a
* flip-flop whose Q_N feedback into g5 is cut keeps both states as charge on the floating gate for
* a while: with 6 fF from Q_N to that gate, charged to vdd at the start, it held both states at
* -40 C for 1 ms, with the shunt and without it, and lost one by 2 ms either way. An output is
* held when it lies within share x vdd of its rail.
.param t_edge=50p t_pulse=1n t_hold=10m share=0.1
.param t_turn={t_pulse + t_edge + 1n}
.param t_one=3n
.param t_one_read={t_one + t_pulse + t_edge + t_hold}
.param t_zero={t_one_read + 2n}
.param t_zero_read={t_zero + t_pulse + t_edge + t_hold}
.param t_set={t_zero_read + 2n}
.param t_set_read={t_set + t_pulse + t_edge + t_hold}
.param t_reset={t_set_read + 2n}
.param t_reset_read={t_reset + t_pulse + t_edge + t_hold}

* ---- FLIP-FLOP AND LOADS ----
* 3 fF on each output, a little over one ugs_nand2_1 input (lib/ugateslice_typ_1p20V_27C.lib)
xdut d clk set_n reset_n q q_n vdd vss ugs_dffsr_a
vvdd vdd 0 {vdd}
vvss vss 0 0
cq q 0 3f
cqn q_n 0 3f

* ---- INPUTS ----
* RESET_N is low at the operating point, so the flip-flop starts cleared.
vreset reset_n 0 pwl(0 0 1n 0 {1n + t_edge} {vdd} {t_reset} {vdd} {t_reset + t_edge} 0
+ {t_reset + t_pulse} 0 {t_reset + t_pulse + t_edge} {vdd})
vset set_n 0 pwl(0 {vdd} {t_set} {vdd} {t_set + t_edge} 0 {t_set + t_pulse} 0 {t_set + t_pulse + t_edge} {vdd})
vclk clk 0 pwl(0 0 {t_one} 0 {t_one + t_edge} {vdd} {t_one + t_pulse} {vdd} {t_one + t_pulse + t_edge} 0
+ {t_zero} 0 {t_zero + t_edge} {vdd} {t_zero + t_pulse} {vdd} {t_zero + t_pulse + t_edge} 0)

* D rises 1 ns before the first clock edge and turns over 1 ns into each hold, so it opposes the
* held state and already has the next state's value at each pulse. A first stage that still
* reaches the outputs while CLK is low therefore loses a reading.
vd d 0 pwl(0 0 {t_one - 1n} 0 {t_one - 1n + t_edge} {vdd}
+ {t_one + t_turn} {vdd} {t_one + t_turn + t_edge} 0
+ {t_zero + t_turn} 0 {t_zero + t_turn + t_edge} {vdd}
+ {t_set + t_turn} {vdd} {t_set + t_turn + t_edge} 0
+ {t_reset + t_turn} 0 {t_reset + t_turn + t_edge} {vdd})

* ---- RUN ----
* Steps of up to t_hold / 1000 in the idle holds; the sources' corners force fine steps at each edge.
.tran 10p {t_reset_read + 1n} 0 {t_hold / 1000}

* ---- MEASURE ----
.meas tran clocked_one_q_v find v(q) at={t_one_read}
.meas tran clocked_one_qn_v find v(q_n) at={t_one_read}
.meas tran clocked_zero_q_v find v(q) at={t_zero_read}
.meas tran clocked_zero_qn_v find v(q_n) at={t_zero_read}
.meas tran set_q_v find v(q) at={t_set_read}
.meas tran set_qn_v find v(q_n) at={t_set_read}
.meas tran reset_q_v find v(q) at={t_reset_read}
.meas tran reset_qn_v find v(q_n) at={t_reset_read}

* held states
.meas tran clocked_one_held param='clocked_one_q_v >= (1 - share)*vdd && clocked_one_qn_v <= share*vdd ? 1 : 0'
.meas tran clocked_zero_held param='clocked_zero_q_v <= share*vdd && clocked_zero_qn_v >= (1 - share)*vdd ? 1 : 0'
.meas tran set_held param='set_q_v >= (1 - share)*vdd && set_qn_v <= share*vdd ? 1 : 0'
.meas tran reset_held param='reset_q_v <= share*vdd && reset_qn_v >= (1 - share)*vdd ? 1 : 0'
.meas tran one_held param='clocked_one_held && set_held ? 1 : 0'
.meas tran zero_held param='clocked_zero_held && reset_held ? 1 : 0'
.meas tran states_held param='one_held + zero_held'
.end
