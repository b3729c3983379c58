Design review
=============

This is the project's one review table. It answers each finding of the three design reviews
of the plan (D1 to D12 from the first, D13 to D15 from the second, D16 to D21 from the third)
and each finding of the project's own work (F1 on) with its failing case, its severity, the
fix or the reason for none, and the test or run that covers it. A part that is not built yet
is covered by its row in signoff/pending, which CI prints. The runs behind the slice template
and the hold benches follow the table.

Severity is graded as follows.

- **high**: a part or a figure could pass sign-off while it is wrong.
- **medium**: a check, a bench or CI could not work as planned, and the failure would show.
- **low**: work done twice, with no wrong result.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - D1
     - The ac tau from a two-pole fit of the open three-stage cascade reads 3 to 4 times the
       transient tau (inverter pair 104 against 25.9 ps), because the open cascade multiplies
       Cgd by (1 + A) where the closed pair sees it twice.
     - high
     - GBW, A0 and f_3dB stay the paper's figures from the cascade. The counted tau is read
       from the cascade's stage response as D13 sets out.
     - tests/test_metastability.py runs the three readings on an ideal Miller model, analytic
       and through ngspice, and the root of H(s) = -1 is the closest. On the kit's inverter
       pair the three-stage root reads 37.8 against 25.9 ps by transient, a listed miss (F9).
       The RS latches agree within 8 to 22% in the signoff run of c12a36a (README section 10).
       The flip-flops' part stays in rows ``ugateslice:spec:tau_agree_dffsr_*``.
   * - D2
     - The flip-flop's metastable loop is not three copies of one gate. Equal-fanout copies
       give tau 28 to 43% off.
     - high
     - The loop is opened inside the extracted cell, so each node keeps its fanout and wiring.
     - The flip-flops are built, and their study is not. Rows
       ``ugateslice:spec:tau_agree_dffsr_a``, ``ugateslice:spec:tau_agree_dffsr_b`` and
       ``review2:dffsr_rising_d_loop`` (see D14 and D21).
   * - D3
     - CI does not fit its budget. The stage targets add to 58 minutes on 8 cores, benches
       were simulated twice, and 2 cores would take about 180 minutes.
     - medium
     - Reports read signoff's report.json, so nothing is simulated twice. CI prints wall and
       CPU minutes per stage. The goal is 110 CPU-minutes in all, with the pending row
       ``ci:cpu_minutes`` while it is missed.
     - The stage table of every CI run. The run of 2026-12-22 on a fresh clone of f136320
       (six cells, 33 signoff cells, 8 cores) took 6.31 wall and 38.79 CPU minutes in all
       (install 0.04, views 0.19, characterise 15.96 with 5470 transients, test 0.68, signoff
       21.92 CPU minutes). The goal is judged again as the benches and the die land.
   * - D4
     - The faults could not be caught as planned. signoff builds nothing, an unscoped ``fails``
       re-runs every cell, and a command fault runs its command twice.
     - medium
     - Each fault has a narrow Makefile target as its build and an item-scoped ``fails``, or
       is a command fault that runs one check.
     - ``lef_off_track`` runs the track check once and ``no_temp`` runs one small deck through
       the ngspice runner. ``aoi21_inputs_swapped``, ``rslatch_cut`` and ``dffsr_cut`` each
       build one GDS (``make build/gds/CELL.gds``) and fail one item (``lvs:ugs_aoi21_1``,
       ``spec:hold_rslatch_a`` and ``spec:hold_dffsr_a``). signoff's faults check runs all five
       in every CI run. ``ring_even`` builds ring_nand2's GDS and names
       ``spec:ring_nand2_oscillates``, which is judged once the ring bench exists (row
       ``ugateslice:faults:ring_even`` until then). The fault of
       the delay line is row ``unbuilt:fault:delay_reversed``.
   * - D5
     - Two ``.temp`` lines in one deck. ngspice takes the last one silently, so a bench asked
       for -40 C can run at 27 C.
     - high
     - The ngspice runner removes the header's ``.temp``, writes exactly one of the requested
       value and checks the TEMP that the log reports.
     - tests/test_ngspice.py runs a header saying 27 C at -40 C and finds one ``.temp -40`` and
       TEMP = -40 in the log. A deck left without ``.temp`` fails at 27 and at -40 C, a
       ``.temp`` hidden in an included file fails, and a log with another TEMP fails. The
       ``no_temp`` fault (a patch that drops the runner's ``.temp`` line) is caught by
       signoff's faults check in every CI run.
   * - D6
     - A stopped ring has no period, so "a missing measure fails" turns "not oscillating" into
       a crash and ``halts`` can never be measured.
     - medium
     - A bench declares the measures that may be absent. Ring figures count rail-to-rail swings
       from the written waveform, so a flat trace gives 0 and the bench exits 0.
     - The runner's half is built. A deck names its optional measures, and an optional
       measure that ngspice reports as failed reads "absent" (None), never zero.
       tests/test_ngspice.py holds an absent optional measure, a missing undeclared one and a
       failed undeclared one (both fail). tests/test_ring_bench.py holds the swing count: a
       flat waveform gives ``oscillates = 0`` and exit 0, and the deck on an even stand-in loop
       gives ``oscillates = 0``, ``halts = 1`` and no frequency. ``signoff sim`` of that
       stand-in (2026-12-23) printed the figures and the missed row with no error. The ring
       rows stay pending until the columns land (``ugateslice:spec:ring_*``).
   * - D7
     - At 0.9 V and -40 C tau is about 229 ps, so a nominal window leaves runs unresolved, and
       an unbracketed bisection converges to the window's edge.
     - medium
     - Each run ends set, reset or unresolved. The window is the delay plus 20 tau_ac. Both
       bracket ends must differ before halving, and an undefined tau fails the bench.
     - tests/test_metastability.py: unbracketed ends, an unresolved end, an unresolved run
       before any hang, the 40-halving limit, a growth window with too few points, a run that
       never resolves and one that never hangs all fail. In the signoff run of c12a36a the slowest
       point (configuration A, 0.9 V, -40 C) gave tau_tran = 316 ps with every run resolved.
   * - D8
     - VDD and VSS would be OBS in the LEF, and cells would default to row cells.
     - medium
     - VDD and VSS are PINs on their Metal1 rails (USE POWER and USE GROUND). The track rule
       holds signal pins only. Every cell is ``row = false``.
     - tests/test_writers.py (rail pins) and tests/test_tracks.py (a rail pin passes, a signal
       pin 0.005 um off or on Metal1 fails). signoff's lef check in every CI run.
   * - D9
     - Ring benches had no bound on simulated time. A divide-by-64 needs about 100 ring
       periods, up to 410 s a run at the slow corner.
     - medium
     - The bench presets the divider to all ones, so the divided output falls at the first
       ring edge and rises 32 periods later. About 15 periods cannot show two toggles of a
       divide-by-64, so EN stays high for 34 periods of a bound on the slow corner's period
       and low for 8 more. The maximum step is 5 ps (README section 12). Chain length 16,
       pattern 24 bits.
     - The step against half of it on the extracted stand-in columns at typ_1p20V_m40C moved
       the frequency by 0.086% (NAND2) and 0.060% (NOR2), README section 12.4. On the extracted
       columns every corner passed both rows (README section 12.7, ``signoff run --only
       spec -j 2`` at 4d926fa), 78 to 132 swings, with the slow corner's period 12 and 13%
       inside the bounds of 4.5 and 5.5 ns.
   * - D10
     - Characterisation cost is set by the time step and window. A 49-point NAND2 loop takes
       14.2 s at 1 ps, and the flip-flop's constraint bisections were unbounded.
     - medium
     - Maximum step 10 ps, finer only around the edge, windows from the expected delay,
       constraint grids 3 x 3 with 12 counted halvings, and a budget counted in transients.
       The combinational part is built. One ngspice process a cell, pin and corner runs its
       49 points. Time points are forced every 10 ps or finer across each input ramp and the
       output's expected edge, and the window after a ramp is ten expected 50% times (from a DC
       drive sweep of the same netlist), checked to have settled within 1% of the rail. The
       budget is 150 transients an input pin, cell and corner.
     - The characterisation stage of every CI run prints transients and CPU seconds per cell and
       corner. On 2026-12-22 (this machine, ``make lib``) the two gates took 98 transients and
       11 to 17 CPU seconds each per corner, 1.9 to 2.3 CPU minutes for all five corners,
       against the budget of 1.5 CPU minutes per two-input gate and corner. In ``make step-check``
       (2026-12-22) the 49 points of ugs_nand2_1 pin A at typical 27 C agreed with a 0.5 ps
       reference within 1.6 ps in delay and 0.7 ps in slew, at 5.2 against 47 CPU seconds. The
       flip-flops' sequential Liberty (README section 8.1) has constraint grids of 3 x 3 with
       12 counted halvings whose ends must differ, and a budget of 1,880 transients a flip-flop
       and corner against 1,869 planned. The CI run of 4ce948b (2026-12-23) took about
       1,400 CPU seconds a flip-flop and corner and 258.89 CPU minutes of characterisation, so ``ci:cpu_minutes``
       stands in signoff/pending. tests/test_flipflop.py holds the bisection, the rule, one
       setup and one hold against a 1 ps sweep and the clock pin's energy against a deck of its
       own. A flip-flop that never captures stops at the clock probe with a message that names
       the cell, corner, clock edge, data value and the output that did not move, and no
       Liberty is written (test_flipflop.py, the never_captures case).
   * - D11
     - The die sits inside signoff without a budget (DRC about 4 to 5 minutes on one thread,
       LVS and pex of about 5,000 transistors).
     - medium
     - The die has its own line in the budget and no fault names it. Pads that Magic cannot
       extract get a 'tool:' row with the smallest own check in its place.
     - Not built. Rows ``unbuilt:structure:die`` and ``review2:die_bond_pads``.
   * - D12
     - Two planned tests repeated signoff's checks (regenerated views compared, ``specify``
       values within their tables).
     - low
     - Both dropped. signoff's ``[[rebuilt]]`` and ``liberty`` checks cover them.
     - No test regenerates and compares the committed views. The writers' tests compare small
       cases in tests/cases only.
   * - D13
     - ``agree_temps`` counted a tau that the locked rows do not define. With stage gain 10
       and Cm = 0.2 C the open stage sees 3.2 C and the closed pair 1.4 C, so a row could read
       4 of 4 while the named method agrees nowhere.
     - high
     - ``agree_temps`` counts a tau read from the cascade's ac sweep alone. Three readings are
       reported (A0 f_3dB, the unity-gain frequency, the real root of H(s) = -1 of a fitted
       stage response). The counted one is chosen on an ideal Miller model before any
       transient is compared. The admittance tau is reported as tau_y and never counted.
     - ``meta_rslatch_a`` and ``meta_rslatch_b`` print ``agree_temps`` from tau_ac, the root of
       the cascade's fitted H(s) = -1, and print tau_y beside it. reports/metastability.md has
       every column. The flip-flops' benches are not built (rows
       ``ugateslice:spec:tau_agree_dffsr_*``).
   * - D14
     - A rising D near the clock hangs g1 to g4 together, so cutting one feedback input leaves
       the g1/g2 loop closed. The bench could pass on a falling D alone.
     - high
     - For a rising D the bench cuts the feedback from g2 and g4, solves the four-node
       equation at that DC point and reports tau for both D edges. A temperature counts only
       when both agree.
     - Not built. Row ``review2:dffsr_rising_d_loop``.
   * - D15
     - The die had I/O cells but no bond pads. The sg13g2_io cells end at a ``pad`` pin, so
       DRC and LVS would pass a die that cannot be probed or bonded.
     - high
     - A bond pad with its passivation opening, from the kit's pad rule values, on every
       signal and supply I/O cell, with its area reserved. The die's own check lists each pad
       with its opening, and a planted case leaves one pad without it.
     - Not built. Row ``review2:die_bond_pads``.
   * - D16
     - A stated sequence that releases SET_N and RESET_N in one step fails the row of two
       flip-flops (ugs_row_dffsr_a_dffsr_b) at every corner. In the third review's probe,
       after both were low with D = 1, the circuit settled to Q = 0 while the Verilog model
       kept Q = Q_N = 1. The state after a simultaneous release is a race, and signoff's own
       walk, which changes one input a step, never reaches it.
     - medium
     - One input of a sequential slice changes per step, and SET_N and RESET_N (S_N and R_N)
       are never released in the same step. ``ugateslice/vectors.py`` writes every array's
       sequence to these rules (README section 4.2), and README section 5.1 states the race.
     - tests/test_vectors.py, where the writer refuses a sequence that releases SET_N and
       RESET_N together or changes two inputs of one sequential slice in a step, with a
       message naming the array and the step. signoff's logic check on every array, on its
       stated sequence. In the CI run of 23587b2 (fresh clone, empty HOME, 2026-12-23) logic
       passed 1816 of 1816 items, and signoff's note named the arrays as run on the
       configured vectors only.
   * - D17
     - The vectors rule left out the structures. A ring column with no Liberty would get
       signoff's default walk of about 300 steps of 6 ns (about 440 ring periods), and its
       divided output holds a value that no Verilog function predicts, so logic would fail at
       every corner, at about 500 s a corner. The 16-flip-flop chain would take about 500 s a
       corner, and a die bench with eleven running rings more than an hour (the third
       review's estimates).
     - medium
     - The ring columns and the die have ``bench`` and ``reason`` in their ``[[cell]]``
       entries, so their ring rows stand in for logic, and the die's bench enables one ring at
       a time. The chain, the delay line and the detector carry stated vectors from their
       generators, with ``step_ns`` above the slow corner's longest path.
     - The ``[[cell]]`` entries of ring_nand2 and ring_nor2 name their benches and give the
       reason, and signoff's logic check notes that a bench stands in for them. Until the
       benches are configured the rows ``ugateslice:logic:ring_nand2/bench`` and
       ``ugateslice:logic:ring_nor2/bench`` stand pending, and the other structures are rows
       ``ugateslice:spec:ring_*``, ``ugateslice:spec:chain_shifts``, ``ugateslice:spec:delay_*``
       and ``unbuilt:structure:*``. The stage table of the CI run that lands the rings shows the
       logic check's cost. With the arrays' stated sequences the logic check took 115 s in the
       CI run of 23587b2, against 786 s in the CI run of c49e70b before them (README section
       7.1).
   * - D18
     - The plan's stage targets contradicted the measured unit costs. At 0.31 CPU-s a
       transient, the eight combinational cells to come add about 11,000 transients and the
       flip-flops' constraints about 6,000, so characterisation comes to about 140 CPU-minutes
       against its target of 45, and CI to about 220 against the goal of 110.
     - medium
     - The stage targets are restated from the measured unit costs. The plan says that the
       110 CPU-minute goal, which a 2-core machine needs, is not met, and keeps the pending row
       ``ci:cpu_minutes`` with the measured figure until it is.
     - The stage table of every CI run, set against the plan's targets, and the pending row
       ``ci:cpu_minutes`` while the goal is missed. The CI run of c49e70b took 19.63 wall and
       114.08 CPU minutes (signoff 13.44 and 81.68) and left 3.47 GB under build/. The CI run
       of 23587b2, with the arrays' sequences, took 7.46 wall and 40.59 CPU minutes (signoff
       2.24 and 13.18) and left 0.63 GB, so neither ``ci:cpu_minutes`` nor ``ci:build_gb``
       stands. Both runs were fresh clones with an empty HOME on 8 cores, on 2026-12-23.
   * - D19
     - The plan put the ring columns' inverter and buffer before the flip-flops' Liberty, while
       the specification puts sequential cells with their Liberty arcs before more cells. The
       ring bench also presets its divider through SET_N and RESET_N, whose recovery and
       removal only the flip-flops' Liberty covers.
     - medium
     - The order of work takes the flip-flops' sequential Liberty first, then the ring columns
       of NAND2 and NOR2, then the flip-flops' study.
     - The order of work, which takes the rows ``unbuilt:liberty:ugs_dffsr_a``,
       ``unbuilt:liberty:ugs_dffsr_b``, ``unbuilt:arcs:ugs_dffsr_a`` and
       ``unbuilt:arcs:ugs_dffsr_b`` before the ring columns.
   * - D20
     - No array judged a VSS-to-VSS junction. The two-slice column had one VDD junction, while
       the chain and a ring column stack many slices. Asked for three slices, the column
       generator placed one Via1 on each half of the merged VSS rail, 0.26 um apart centre to
       centre (0.07 um between cuts, where V1.b asks 0.22 um), and strapped VSS only, so the
       third slice's VDD was left unjoined.
     - high
     - Column arrays of three slices, ugs_col3_NAME (the cell, its MX mirror and the cell),
       with a VSS strap and a VDD strap and one via on each shared rail edge. A column that
       stacks slices of different widths (a ring's gates on its divider) gets its own array
       once those slices are fixed.
     - signoff's drc and lvs on every ugs_col3_NAME, and tests/test_writers.py, which finds
       exactly one via of each layer on each rail edge of all nine columns, straps that join
       every rail of their net, and refuses the old placement of two Via1 0.26 um apart
       ("0.07 um"). On the branch that built the columns, ``signoff run`` with ``--only
       drc,lvs,pex,lef,original`` on a configuration of the nine columns passed drc 9 of 9,
       lvs 18 of 18, pex 9 of 9, lef 27 of 27 and original 9 of 9, in about 6 s. The CI run of
       23587b2 passed drc 63 of 63 and lvs 126 of 126 on every cell and array. The ring columns
       stack four-track slices on the flip-flops, and their own drc and lvs judge those
       junctions (README section 11.3).
   * - D21
     - In the six-NAND3 flip-flop Q and Q_N do not hang. The output latch keeps its old state
       while the first stage hangs, then makes one late transition, so a fit of \|Q - Q_N\|
       reads a zero crossing. The hanging pair's balance point need not lie at equal voltages,
       and a plain \|Va - Vb\| fit was many times off on one edge (measured in
       the third review).
     - high
     - The transient fit is taken on the hanging pair, free of the balance offset (the
       difference of the two deepest runs on either side, or the balance levels subtracted),
       and the bench says which.
     - Answered by the flip-flops' study, which is not built. Rows
       ``ugateslice:spec:tau_agree_dffsr_a`` and ``ugateslice:spec:tau_agree_dffsr_b``. The
       bench is to print its fit nets and residual for each D edge.
   * - F1
     - Every ``fall_power`` entry of our Liberty is slightly negative (-0.1 to -0.3 fJ at
       typical 27 C). The input edge that makes the output fall couples charge back into VDD
       through the pMOS gates, and that charge is drawn again on the opposite edge. The kit's
       Liberty splits the same cycle into two positive figures (1.70 and 2.34 fJ for
       sg13g2_nand2_1), so a tool that clips negative energy would overstate ours slightly.
     - low
     - None. The split counts each joule drawn from VDD once, in the window where it flows,
       and the rise plus fall sum is one cycle's energy. Each Liberty header states the
       convention.
     - signoff's arcs check holds rise plus fall within 1.35 of its own simulation at every
       corner. tests/test_kit_compare.py checks one cycle's energy of ugs_nand2_1 against a
       separate deck within 5%. reports/kit-comparison.md sets the sums beside the kit's.
   * - F2
     - ugs_aoi21_1's first drawing failed Gat.d and then Act.c in the kit's deck. The Y column
       between A2's nMOS (0.74 um) and B's (0.30 um) was as tall as A2's device, so it came
       0.04 um from B's gate above B's device.
     - medium
     - Past the narrower device the column keeps Gat.d from its gate, the wider device keeps
       more than Act.c, and the contact stays within the narrower device.
     - tests/test_generator.py (test_column_between_unequal_devices_keeps_gat_d_and_act_c) and
       signoff's drc on ugs_aoi21_1, ugs_oai21_1 and their columns and rows.
   * - F3
     - A gate contact on its pin's track, with the via on top, left a Metal1 piece of
       0.06 um² (M1.d is 0.09 um²) in ugs_aoi21_1 and ugs_oai21_1.
     - medium
     - Such a contact and its via share one Metal1 square of the kit's minimum area, as tall as
       M1.b from the rows' strips allows.
     - tests/test_generator.py (test_pad_on_its_track_meets_the_metal1_area) and signoff's drc
       on the same cells.
   * - F4
     - A latch whose cross-coupling is cut keeps a state as charge on its floating gate. With
       2 fF from Q to that gate it held both states for 100 us at -40, 27 and 150 C, so a
       hold bench with a short hold would pass it.
     - high
     - The hold benches wait 10 ms in each state. Runs of the deck with its hold changed lost
       a state by 2 ms at -40 C, with the bench's 1 Tohm shunt and without it (section "Hold
       benches of the RS latches" after the table).
     - tests/test_hold.py runs the bench on tests/cases/hold/cut_coupled_a.spice at -40 C and
       on the plain cut at -40 and 150 C, each below 2 states with the lost one named. The
       ``rslatch_cut`` fault (the contact of Q's feedback left out of ugs_rslatch_a) is caught
       by signoff's faults check in every CI run.
   * - F5
     - signoff's arcs check does not simulate a set-reset latch's energy ("not simulated, since
       no allowed input sequence shows them"), so a latch's ``rise_power`` could be counted on
       both outputs, or keep the load's C V^2, and still pass sign-off.
     - high
     - The event's energy is written once, on the output that rises, and the Liberty header
       says so. A second simulation checks one table entry.
     - tests/test_srlatch.py (test_latch_energy_against_second_simulation) runs one set and one
       release of ugs_rslatch_a from a deck of its own at the grid's second slew and load. The
       set must agree within 3% and the release within 10%, and either mistake moves the set
       by more than a factor of two.
   * - F6
     - Characterising AOI21, OAI21 and the latches stopped three times with no Liberty written.
       An AOI21 point at the slow corner ended with 'timestep too small' where a forced time
       point fell on the input ramp's corner, and a latch point did so after the points before
       it in the same process while it ran clean alone. An OAI21 output at the slow corner
       ended its 200 ps window 1.1% short of its rail.
     - medium
     - Forced time points start half a step after each ramp's corner, each grid point starts
       from a fresh circuit (``reset`` and its own alters), and the least window is 400 ps.
       The settle check at 1% is unchanged.
     - ``make lib`` at every corner in every CI run, where any failed point writes no Liberty.
       tests/test_characterise.py keeps the settle check's cases just inside and just outside.
   * - F7
     - With one row a cell holding every later cell, ugs_row_nand2 had 24 slices and 53
       inputs. signoff's logic check, before the arrays carried stated vectors (D16), walked
       300 random single-input steps through a wide cell, and in that walk one NAND2 never had
       both inputs high and one latch never stored both states, so the row's Verilog items
       failed at every corner.
     - medium
     - One row a cell with itself (4 slices) and one row a pair of cells at all four pairings
       (5 slices). Every pair of side edges still meets once. The latches' Verilog holds its
       state in a register, so releasing both inputs together cannot loop with no delay.
     - signoff's logic, drc and lvs on all 21 rows (801 of 801 logic items in the run before
       the commit), and tests/test_spec_list.py, which holds the rows to every pairing.
   * - F8
     - The kit comparison's bench check sets the kit's cells in our bench against the kit's
       Liberty, in the side state our bench kept. For sg13g2_o21ai_1 pin B the kit's Liberty
       has a ``when`` group only for another state, so the report reads its group without a
       ``when``. There the bench's energy sum is 1.51 times the Liberty's, where the other
       arcs' energy sums in the check lie between 0.89 and 1.12 (the report of 34be5e3).
     - low
     - None yet. The report names the side state of each side and the group it read, so the
       reader can see where they differ. A comparison in one fixed state needs the
       characteriser to keep every side state's tables.
     - reports/kit-comparison.md, regenerated on a clean tree of the commit it names.
   * - F9
     - The paper's cascade (three copies, the third as the second's load) reads the root of
       H(s) = -1 long, because the third copy's output is unloaded and its Miller capacitance
       loads node 3 more than the partner gate loads the latch's node. On the ideal model the
       error is 1.3% at Cg = 0.1 C and 10.7% at Cg = 0.4 C. On the kit's inverter pair, which
       has no wiring, tau_ac reads 37.8 ps against 25.9 ps by transient.
     - medium
     - None in the method, which is the one the specification names. The RS latches, whose
       wiring dilutes the Miller coupling, agree within 25% (A 8 to 12% long, B 17 to 22%).
       A latch with a larger Miller share could miss, and the report lists every miss.
     - Listed misses in tests/test_metastability.py (strict xfail): the inverter pair within
       25%, and the ideal model at Cg = 0.4 C within 5%.
   * - F10
     - The cascade copies only the gate that drives Q. The two gates of a latch are drawn
       differently (their feedback bars sit at two levels), so the gate that drives Q_N has
       other wiring and another Vm.
     - low
     - The cascade must be built of one gate, or the bias drifts by the gain times the two
       gates' difference in Vm at each stage. tau_y comes from the whole closed latch and so
       includes both gates.
     - tau_y lies within 2.5% of tau_tran at every point of the signoff run of c12a36a.
   * - F11
     - Each energy window ended while the supply current still flowed. On ugs_nand2_1 pin A at
       typical 27 C the current was 38 nA at the end of a 2190 ps window, and a run to
       4100 ps collected another 0.04 fJ (about 1%). A stack node that an edge leaves floating
       creeps towards its rail in subthreshold, and its current falls only as 1/t.
     - high
     - Every window after a ramp lasts at least 10 ns, and the characteriser stops unless the
       supply current at each window's end is within 10 nA of the leakage of the state after
       the edge. The charge drawn later is not counted, and each Liberty header says so.
     - tests/test_characterise.py and tests/test_srlatch.py (a tail just inside and just
       outside the tolerance, above and below the leakage), and the check at every point of
       ``make lib`` in CI.
   * - F12
     - ``make`` installed requirements.txt into whatever python3 came first on PATH and checked
       no version. On a stock Debian Python (3.13, externally managed) the first pip call
       fails.
     - medium
     - ``make`` builds the project environment build/venv from python3.11 and runs every
       target through it, with its bin first on PATH for signoff's commands. Without
       python3.11 it stops with one line, and an unfinished environment is removed.
     - tests/test_environment.py (no python3.11, a half-made environment, a failed venv step),
       and the install stage of ``.ci/run``.
   * - F13
     - A cell with one input got ``when : "1"`` on its timing and internal power groups.
     - low
     - The side state of a one-input arc writes no ``when``.
     - tests/test_characterise.py (an inverter's Liberty read back).
   * - F14
     - The test that an unsettled cell writes no Liberty used a NOR2 with a 0.01 um pull-down.
       Once the least window rose from 400 ps to 8 ns that cell settled, so the test no longer
       reached the check.
     - medium
     - The test input is now a NOR2 whose low output an always-on pMOS holds tens of
       millivolts above VSS, which no window length can settle.
     - tests/test_characterise.py (the characteriser stops with "not settled" and writes no
       Liberty).
   * - F15
     - The flip-flops' first drawing put a Via2 on the last gate's Y track, 0.24 um from the
       slice's right edge, so the Metal3 lane of Q_N ended 0.095 um from it. Each cell passed
       the kit's DRC, but two flip-flops side by side in a row failed M3.b.
     - medium
     - The last NAND3 slice of a flip-flop is mirrored, which moves its Y track inward, and the
       generator refuses a Metal3 lane closer than half of M3.b to a side of the slice.
     - signoff's drc on every row that holds a flip-flop, and tests/test_dff.py (every lane
       inside the margin).
   * - F16
     - A column's VSS strap took the first track that held no pin. A flip-flop's inner Metal2
       (the stubs of its gates' pins, which are no pins of the flip-flop) stands on tracks
       with no pin, so a strap there would short a net to VSS.
     - medium
     - The VSS strap takes the first track that no Metal2 of the slice comes within Mn.b of.
       The VDD strap on Metal4 takes the nearest track where its via stack keeps Mn.b from
       every Metal2 and Metal3 of the column, half of Mn.b from the sides and the cut space
       from other cuts.
     - tests/test_writers.py (inner wiring takes its track, a wire just at Mn.b leaves it
       free, and Metal2 5 nm inside Mn.b of the VDD pad moves the VDD strap to another track),
       and signoff's lvs of ugs_col3_dffsr_a and ugs_col3_dffsr_b.
   * - F17
     - The hold bench of the flip-flops reads a state as held while both outputs lie within
       10% of vdd of their rails. With g5's pMOS on Q_N left out (XG5_MP2 in
       tests/cases/hold/no_q_pullup_dffsr_a.spice), nothing drives Q high in the one state. At
       125 C, 150 C and the slow corner the off pMOS of g5 out-leak its nMOS stack and the
       shunt, so Q stays at 1.02 to 1.13 V and both states count as held there.
     - low
     - None in this bench. The fault still fails the row at -40 C and 27 C, and a row must
       hold at every corner, so such a cell fails sign-off. A bench that also loads each output
       with a small leak to the other rail might catch it at every corner, which was not tried.
     - tests/test_hold_dffsr.py, a listed miss (strict xfail) at 150 C. The runs are in
       section "Hold benches of the flip-flops" after the table.
   * - F18
     - The kit comparison set our NAND2's pin A (the nMOS next to VSS) against the kit's pin A
       (the nMOS next to Y), so its A arcs compared two places in the stack. The report of
       38c9d90 gave the rise delay ratio as 1.31 at 27 C.
     - medium
     - NAND2, NOR2 and NAND3 are compared by place in the series stack, and the report stops
       when the extracted netlists put a compared pair of pins at different places. The kit's
       NAND2 B is read as our A (rise delay ratio 1.27 at 27 C in the report of 34c90c8).
     - tests/test_kit_compare.py (the place reading of NAND2 and NAND3, and a kit stack in our
       order refused), and reports/kit-comparison.md regenerated on a clean tree of 34c90c8.
   * - F19
     - The first drc of the three-slice columns failed M2.b three times in ugs_col3_dffsr_a and
       ugs_col3_dffsr_b at y 7.56 um, where two flip-flops meet at their VSS edge. A Via2 on
       the Metal3 lane at y 0.21 or 3.57 um brought its Metal2 0.065 um from the slice's edge,
       so the two flip-flops' Metal2 stood 0.13 um apart. No array before the three-slice
       columns judged that junction, and every flip-flop row passed.
     - high
     - The flip-flop's lanes leave out every lane whose Metal2 would come within half of Mn.b
       of the top or bottom edge. Seven lanes remain (y 0.63 to 3.15 um), and both flip-flops
       use six. The ``dffsr_cut`` patch now removes the Via2 of Q's lane into g6 at y 1.89 um.
     - signoff's drc on ugs_col3_dffsr_a and ugs_col3_dffsr_b, and tests/test_dff.py (every
       lane's Metal2 at least half of Mn.b inside the edges). The hold rows of both
       flip-flops held both states at all five corners after the change (``signoff sim`` on
       the branch that made it).
   * - F20
     - In the kit comparison's bench check, the storing edges of sg13g2_dfrbp_1 cost 16.3 and
       18.1 fJ beyond the clock pin's rise in our bench and 64.7 and 66.4 fJ in the kit's
       typical Liberty, while the clock pin's energy with D steady agrees within 6% and
       sg13g2_sdfbbp_1's storing edges agree within 5% (the report committed in e6d48c4,
       run at 14:27 UTC on 2026-12-23).
     - low
     - None. Our bench reads the same storing edges of sg13g2_sdfbbp_1 as its Liberty does, so
       the report states the difference and does not say which figure is right. The first run
       of the flip-flop comparison stopped on ugs_dffsr_a at 125 C at the supply check of its
       clock rise, with windows of 10 ns, and the 30 ns floor of the flip-flops' energy windows
       (README section 8.1) removed that stop.
     - reports/kit-comparison.md (its flip-flop section and bench check), regenerated on a
       clean tree of the commit it names, and tests/test_kit_compare.py.
   * - F21
     - ugs_inv_1 drawn in three tracks (1.44 um) failed lvs, as did ugs_col3_inv: Magic read its
       pMOS back from the GDS as a pnpMPA. The kit's Magic GDS reader takes an NWell island that
       vanishes when shrunk by 1.14 um as the well of a vertical pnp, and the three-track slice's
       well is 1.92 um wide (`signoff run signoff/ugateslice.toml --only drc,lvs -j 1` on branch
       invbuf, 2026-12-23, 174 of 176 lvs items passed). The rows passed, because there the
       well joins its neighbours'.
     - medium
     - The inverter takes four tracks (1.92 um, a 2.40 um well), as the buffer does. The same
       run then passed 88 of 88 drc and 176 of 176 lvs items.
     - tests/test_generator.py (test_inverter_well_survives_magics_gds_reader reads the shrink
       from the kit's cifin) and signoff's lvs.
   * - F22
     - While the ring column was drawn, a Metal3 jog to a pin on track 0 would have ended
       0.095 um from the column's left side, inside half of M3.b (0.105 um), which the columns
       keep so that a neighbour keeps M3.b.
     - medium
     - A four-track slice of the ring column with a pin on track 0 is mirrored about its y
       axis, which moves that pin to track 3. The router refuses Metal3 within half of M3.b of
       a side.
     - tests/test_ring.py (a jog to track 0 refused, one to track 1 passed) and signoff's drc
       on ring_nand2 and ring_nor2.
   * - F23
     - The Liberty typed Q_N's arcs from S_N, SET_N, R_N and RESET_N after the input pin, so
       OpenSTA built no edge for them at any corner.
     - high
     - Each asynchronous arc is typed by its output's edge, as in sg13g2_sdfbbp_1.
     - tests/test_sta_edges.py
   * - F24
     - ugs_buf_1's transitions at 18.6 ps and 1 fF were up to 2.6 ps long.
     - medium
     - A probe measures how late an inner stage makes the output; forced points cover that.
     - tests/test_characterise.py

Runs behind the design
----------------------

The README gives the slice template and the hold benches with their reasons. The runs that
chose them are kept here.

Fit study of the slice template
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A fit study drew the RS latch, the widest central cell of the specification, in the template
(configuration B, 3.36 um wide) with its two-slice column and a row beside ugs_nand2_1 and
ugs_nor2_1, and ran signoff's drc, lvs, lef and original on the three. In its run of 2026-12-22
(signoff 1.6c) every check passed, so the height of 3.78 um was kept. The study tried the
following, each judged by the kit's DRC deck through signoff.

#. Tap contacts 0.07 um from the slice edge, with device rows at 0.55 and 3.23 um. pSD.i and
   pSD.j failed, and Cnt.b failed between the tap contacts of a slice and its mirror (0.14 um
   apart).
#. Tap contacts at Cnt.b / 2 = 0.09 um from the edge (tap rows 0.32 um), device rows from
   max(Act.b, Gat.c + Gat.d, pSD.c1 + pSD.j) and pSD.d1 + pSD.i. The nMOS row then starts at
   0.65 um (widest device 0.74 um) and the pMOS row ends at 3.13 um (widest 1.12 um). This
   held.
#. The latch's first drawing failed M1.d and M1.b at Metal1 notches. Metal1 bars as tall as a
   via's Metal1, and the S_N pad moved left, cleared them. This held, with the pMOS at 0.66 um
   so that the gap holds the two levels of cross-coupling.

Hold benches of the RS latches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 2 fF from Q to its floating gate (tests/cases/hold/cut_coupled_a.spice), a latch whose
cross-coupling is cut keeps charge on that gate for a while. The runs below are the hold
bench with its hold and shunt changed, through the project's runner, on that netlist. Each
figure is ``states_held``.

.. list-table::
   :header-rows: 1

   * - hold
     - shunt
     - -40 C
     - 27 C
     - 150 C
   * - 1 us
     - 1 Tohm
     - 2
     - 2
     - 1
   * - 100 us
     - 1 Tohm
     - 2
     - 2
     - 2
   * - 1 ms
     - 1 Tohm
     - 1
     - 1
     - 0
   * - 1 ms
     - none
     - 2
     - 1
     - 1
   * - 2 ms
     - none
     - 1
     - 1
     - 1
   * - 10 ms
     - none
     - 1
     - 1
     - 1
   * - 10 ms
     - 1 Tohm (the bench)
     - 1
     - 1
     - 0

``signoff sim signoff/ugateslice.toml hold_rslatch_a`` on 2026-12-22 printed
``states_held = 2`` at all five corners for ugs_rslatch_a (Q and Q_N within 0.1 mV of their
rails). The same command on a copy with the ``rslatch_cut`` patch applied printed 1 at all
five corners, with ``set_held = 0`` (Q stays low).

Before the latches were library cells, ``signoff sim`` stopped with "bench hold_rslatch_b
instantiates none of the cells ...". The decks were therefore first run in two other ways on
2026-12-22 (ngspice-45, signoff 1.6c), and every run below printed all seven figures.

- ``signoff sim`` with ``-j 2`` on scratch configurations under build/ that include the locked
  limits and list one latch as their only cell. These held the fit study's ugs_rslatch_b on
  signoff's extraction, and good_a, cut_a and short_q_qn_a of tests/cases/hold, each as the
  schematic of ugs_rslatch_a (``--schematic``).
- The project's runner, which puts the netlist in after the deck's title
  (``python3 -m ugateslice.sim.ngspice benches/hold/hold_rslatch_a.sp --include NETLIST
  --corner CORNER --measure states_held,set_held,reset_held``).

The figures are ``states_held`` at the four typical corners and the slow corner of the
specification. Where signoff and the runner both ran a netlist, they printed the same voltages
to the digits that signoff shows. Each run takes under a CPU second.

.. list-table::
   :header-rows: 1
   :widths: 30 6 14 10 10 10 10 10

   * - netlist
     - bench
     - how
     - -40 C
     - 27 C
     - 125 C
     - 150 C
     - slow 1.08 V 125 C
   * - fit study's ugs_rslatch_b, extracted by ``signoff extract``
     - b
     - signoff sim, runner
     - 2
     - 2
     - 2
     - 2
     - 2
   * - fit study's ugs_rslatch_b, schematic
     - b
     - runner
     - 2
     - 2
     - 2
     - 2
     - 2
   * - good_a (configuration A, schematic)
     - a
     - signoff sim, runner
     - 2
     - 2
     - 2
     - 2
     - 2
   * - cut_a (the gates fed by Q float)
     - a
     - signoff sim, runner
     - 1, set lost
     - 1, set lost
     - 0
     - 0
     - 1, set lost
   * - cut_coupled_a (as cut_a, 2 fF from Q to the floating gate)
     - a
     - runner
     - 1, set lost
     - 1, set lost
     - 0
     - 0
     - 1, set lost
   * - short_q_qn_a (Q shorted to Q_N)
     - a
     - signoff sim, runner
     - 0
     - 0
     - 0
     - 0
     - 0
   * - short_q_vss_a (Q shorted to VSS)
     - a
     - runner
     - 1, set lost
     - 1, set lost
     - 1, set lost
     - 1, set lost
     - 1, set lost

Hold benches of the flip-flops
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In tests/cases/hold/cut_coupled_dffsr_a.spice the gates of g5 fed by Q_N float, with 6 fF from
Q_N to them and an initial charge to vdd, so that they follow Q_N at each edge. Without the
initial charge the operating point leaves the floating gate below Q's switching threshold and
the clocked 0 is never entered. The runs below are the deck with its hold and shunt changed,
run through the project's runner (``read_deck`` and ``run`` of ugateslice.sim.ngspice) on
2026-12-23 (ngspice-45). Each figure is ``states_held``.

.. list-table::
   :header-rows: 1

   * - hold
     - shunt
     - -40 C
     - 27 C
     - 150 C
   * - 1 us
     - 1 Tohm
     - 2
     - 2
     - 2
   * - 100 us
     - 1 Tohm
     - 2
     - 2
     - 2
   * - 1 ms
     - 1 Tohm
     - 2
     - 1
     - 1
   * - 2 ms
     - 1 Tohm
     - 1
     - 1
     - 0
   * - 5 ms
     - 1 Tohm
     - 1
     - 1
     - 0
   * - 10 ms
     - 1 Tohm (the bench)
     - 1
     - 1
     - 0
   * - 1 us
     - none
     - 2
     - 2
     - 2
   * - 100 us
     - none
     - 2
     - 2
     - 2
   * - 1 ms
     - none
     - 2
     - 1
     - 1
   * - 2 ms
     - none
     - 1
     - 1
     - 1
   * - 5 ms
     - none
     - 1
     - 1
     - 1
   * - 10 ms
     - none
     - 1
     - 1
     - 1

In the CI run of b517ade (2026-12-23) ``signoff run`` printed ``states_held = 2`` at all five
corners for ugs_dffsr_a and ugs_dffsr_b. The ``dffsr_cut`` fault printed 1 at all five corners
in a ``signoff run --only drc,lvs,lef,original,pex,spec,faults`` on the work tree that was
then committed as 34c90c8, with the one state lost through the clock and through the set.

The decks were first written before the cells existed and were run through the project's
runner, on netlists written for the tests to the cells' ports and device names
(tests/cases/hold). The command was ``python3 -m ugateslice.sim.ngspice
benches/hold/hold_dffsr_a.sp --include NETLIST --corner CORNER --measure
states_held,one_held,zero_held,clocked_one_held,clocked_zero_held,set_held,reset_held``
(hold_dffsr_b.sp for good_dffsr_b), on 2026-12-23 with ngspice-45. Each run took 1.5 to 3.1 CPU
seconds.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - netlist
     - -40 C
     - 27 C
     - 125 C
     - 150 C
     - slow 1.08 V 125 C
   * - good_dffsr_a (configuration A)
     - 2
     - 2
     - 2
     - 2
     - 2
   * - good_dffsr_b (configuration B)
     - 2
     - 2
     - 2
     - 2
     - 2
   * - cut_dffsr_a (the gates of g5 fed by Q_N float)
     - 1, zero lost
     - 1, zero lost
     - 1, zero lost
     - 0
     - 1, zero lost
   * - cut_coupled_dffsr_a (as cut_dffsr_a, 6 fF from Q_N, charged to vdd)
     - 1, zero lost
     - 1, zero lost
     - 1, zero lost
     - 0
     - 1, zero lost
   * - stuck_qn_high_dffsr_a (g6's RESET_N input tied to VSS)
     - 1, one lost
     - 1, one lost
     - 1, one lost
     - 1, one lost
     - 1, one lost
   * - transparent_dffsr_a (g3's CLK input tied to VDD)
     - 1, one lost
     - 1, one lost
     - 1, one lost
     - 1, one lost
     - 1, one lost
   * - short_q_qn_dffsr_a (Q shorted to Q_N)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - no_q_pullup_dffsr_a (XG5_MP2 left out)
     - 1, one lost
     - 1, one lost
     - 2
     - 2
     - 2

Where a state was lost, both of its readings were lost. With Q_N stuck high the one state reads
Q low and Q_N high, because g5 then sees three high inputs. The last row is the weakness of
row F17.
