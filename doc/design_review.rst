Design review: second review's cases
====================================

Three cases from a second reading of the plan and the specification. Each held for the plan
as written; none could be simulated yet, because the part it concerns is not built. Each is
a row of signoff/pending until its part lands, and the rule it sets is written into that row.
The first review's findings are answered in the project's review table.

1. Die without bond pads (architecture section 11, R4)
------------------------------------------------------

The plan places the kit's I/O cells and a seal ring but no bond pad. In this kit the I/O
cell ends at a ``pad`` pin; the bond metal with its passivation opening is a separate shape
outside it. Neither DRC nor LVS asks for it and no row covers the die, so the die could pass
sign-off and come back without a contact. Rule for the die generator: draw a bond pad from
the kit's pad rule values on every signal and supply I/O cell's ``pad`` pin, reserve its
area in the floorplan, and check that each listed pad has a passivation opening.
Row: ``review2:die_bond_pads``.

2. A rising D leaves four NAND3 nodes hanging (section 9; tau_agree_dffsr_a, tau_agree_dffsr_b)
------------------------------------------------------------------------------------------------

In the six-NAND3 flip-flop, with D and CLK both high, g2 = NOT g1, g4 = NOT g3, and g1 and g3
are both NAND(g2, g4): the four nodes form one coupled loop, not the G3-G4 pair that the first
review's finding D2 named. Cutting one feedback input leaves the g1-g2 loop closed, and no
"holding value" exists for the other inputs. Rule for the flip-flop's study bench: for a
rising D cut the feedback from both g2 and g4, solve the four-node equation at that state's DC
point, report tau for both D edges, and count a temperature only when both agree.
Row: ``review2:dffsr_rising_d_loop``.

3. agree_temps counts a tau that the locked rows do not define (section 9; all tau_agree rows)
-----------------------------------------------------------------------------------------------

The locked rows define the ac tau by three cascaded stages at Vm and the gain-bandwidth of an
ac sweep. The plan counts agreement with a tau from the closed loop's admittances instead.
These differ by design (the open stage sees C + (1 + A) Cm, the closed pair C + 2 Cm), so a
row could read 4 of 4 while the method it names agrees nowhere. Rule for the study: count
``agree_temps`` with the gain-bandwidth tau that the row defines, list any miss in
signoff/pending, and report the admittance tau and its agreement as separate figures.
Row: ``review2:tau_agree_method``.
