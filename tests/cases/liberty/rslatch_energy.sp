* RS latch A extracted at typ 1.2 V: energy of one set from VDD, and of S_N released alone
.include ../../../build/extracted/ugs_rslatch_a.spice
xdut s_n r_n q q_n vdd vss ugs_rslatch_a
vvdd vdd 0 {vdd}
vvss vss 0 0
* R_N low for 1 ns resets the latch; S_N falls at 2 ns and rises at 5 ns, in 161 ps ramps
* (a 20-80% slew of 96.6 ps, the grid's second slew); Q carries 23.4 fF, the grid's second load
vr_n r_n 0 pulse(0 {vdd} 1n 161p 161p 10n 20n)
vs_n s_n 0 pulse({vdd} 0 2n 161p 161p 3n 20n)
cq q 0 23.4f
cqn q_n 0 1f
.option method=gear
.control
tran 1p 8n 0 5p
meas tran q_set integ i(vvdd) from=2n to=5n
meas tran q_release integ i(vvdd) from=5n to=8n
meas tran q_end find v(q) at=8n
.endc
.end
