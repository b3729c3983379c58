# Review table

The project's answer to each finding of the design review of the plan (architecture section
15): the test or run that answers it here, or the part that will and its row in
signoff/pending. The second review's cases stand in the document "Design review: second
review's cases" and in the rows `review2:*` of signoff/pending.

| id | finding | answered by | status |
|---|---|---|---|
| D1 | ac tau from a two-pole fit of the open cascade is 3-4x too long | the metastability study: an ideal-model test with a Miller capacitor and the inverter pair against its transient | not built; rows `unbuilt:study:metastability`, `ugateslice:spec:tau_agree_*`, `review2:tau_agree_method` |
| D2 | the flip-flop's loop is not three copies of one gate | the study's flip-flop bench, loop opened inside the extracted cell | not built; rows `unbuilt:cell:ugs_dffsr_a`, `unbuilt:cell:ugs_dffsr_b`, `review2:dffsr_rising_d_loop` (a rising D leaves four nodes hanging, not the G3-G4 pair alone) |
| D3 | CI does not fit its budget | `.ci/run` prints wall and CPU minutes per stage; nothing is simulated twice | stage table printed from this issue on; `.ci/run` on a fresh clone, 2026-12-22, 8 cores: 0.76 wall and 2.43 CPU minutes in all (install 0.08, test 0.76, signoff 1.59 CPU), within the 110 CPU-minute goal; the goal is judged again at each stage that lands (characterisation, benches, die) |
| D4 | faults could not be caught as planned | each fault a narrow build and an item-scoped `fails`, or a command fault that runs one check | `lef_off_track` built: a command fault running the track check once; caught by signoff's faults check in `.ci/run`. The other five: rows `unbuilt:fault:*` |
| D5 | two `.temp` lines, ngspice takes the last silently | the ngspice runner and its tests (header's `.temp` replaced, no `.temp` fails, wrong TEMP in the log fails) | not built (characterisation issue); row `unbuilt:fault:no_temp` |
| D6 | a stopped ring is a crash, `halts` unmeasurable | declared optional measures; ring figures counted from the waveform; a flat-waveform test | not built; rows `ugateslice:spec:ring_*`, `unbuilt:structure:ring_*` |
| D7 | tau_tran at the slow end: unresolved runs, unbracketed bisection | three outcomes per run, window from tau_ac, bracket checked; tests for unresolved, unbracketed, empty window | not built; row `unbuilt:study:metastability` |
| D8 | LEF rails would be OBS; cells would default to row cells | LEF writer: VDD and VSS PINs on their Metal1 rails, USE POWER and USE GROUND (tests/test_writers.py); track check tests: a rail PIN passes, a signal port 0.005 um off or on Metal1 fails (tests/test_tracks.py); `row = false` for every cell in signoff/ugateslice.toml | answered; signoff's lef check passes all items in `.ci/run` |
| D9 | ring benches without a bound on simulated time | preset divider, stated N and divide ratio, stated maximum step; one ring run per corner in the closing note | not built; rows `unbuilt:structure:ring_*` |
| D10 | characterisation cost is set by time step and window | 10 ps maximum step with a window at the edge; transient count per cell and corner | not built; row `unbuilt:study:liberty` |
| D11 | the die sits inside signoff unbudgeted | the die's own budget line and its DRC/LVS times in the stage table | not built; rows `unbuilt:structure:die`, `review2:die_bond_pads` |
| D12 | two planned tests repeated signoff's checks | no test regenerates the committed views and compares them: that is signoff's `[[rebuilt]]` (one entry per committed kind of view); no test checks specify values against Liberty | answered; the writers' tests compare small cases in tests/cases only |
