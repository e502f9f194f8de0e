# Timing method

Fogline measures every sensitising state of every arc on its own and writes one timing group per output edge and group of states that agree. Each timing group has a grid of its own, refined until linear interpolation between its grid points agrees with direct runs, so a smooth group keeps a small table and the file budget goes to the groups that need points. This note describes how, with the figures that the runs in reports/characterisation.md produced.

## States and timing groups

`logic` finds, for each input pin and output, the side-input vectors under which the output follows the pin. Each vector is a sensitising state, and each state is simulated separately. States differ a lot: on hd a21oi_2 at tt, B1 to Y rising differs by up to 312 ps (39 %) between its three states, and o22ai_1's states differ by over 100 ps (reports/characterisation.md, "Spread of sensitising states"). A single worst-state table would make minimum paths far too slow, so states are grouped per output edge. The slowest state seeds a group, and every other state joins it when its delay and slew agree within 2.5 % or 1 ps at every grid point and every refinement probe of the group. A group is written as a timing group holding only that edge's tables (`cell_rise` and `rise_transition`, or the fall pair), with `when` the OR of its states and, at each grid point, the delay and slew of the state that is slowest there. The remaining half of the 5 % bound is left to interpolation.

Grouping starts with all states of an arc and edge in one group on the initial grid. After every refinement round the states of each group are compared again at the new points, and a state that no longer agrees leaves with its own group, which keeps the grid it had.

Internal energy is written per related pin and output edge, the largest over the pin's states in every arc of the pin, on the initial 6 by 6 grid, which every state has on both edges. A non-unate pin has two arcs, one for each sense, and its larger state can lie in either: on hd xnor2_1 at tt_025C_1v80 Y rises with A falling while B is low and with A rising while B is high, and at 15.65 ps and 1.344 fF the first draws 11.53 fJ and the second 1.09 fJ in a deck of tests/second_method.rs, against 11.40 fJ written. Leakage is measured for every input vector from an operating point (for a storage cell, see the section on storage cells). Pin capacitance is the charge drawn from an ideal ramp source over the swing, the largest over the pin's sensitising states, with the output at the lightest grid load.

## Benches

decks/nldm.sp holds one state of one arc. Its `.control` block runs one transient per output edge and grid point, 16 transients a deck, each started from the DC state before the input edge. Running both input edges in one transient let the first edge leave charge on the inner nodes of a stack. With such tables, signoff's arcs check found o22ai_1's light-load slews up to 4.8 % below its own runs at grid points; run from DC, the grid points agree within about 0.1 %. A point is simulated only for the output edges whose groups hold it. The input is a straight ramp whose 0 to 100 % time is the table transition times the library's slew derate divided by the 20 to 80 % span. Each transient must end with the output within 2 % of its rail or the unit fails.

Delay and transition are measured on the output's last transit. Each output threshold (the delay threshold and both slew thresholds) is taken at its last crossing in the edge's direction (`fall=LAST` or `rise=LAST`), the input's delay threshold at its one crossing, and the unit fails when the last crossings are not in the order of the edge. Delay is the time between the 50 % points and transition the 20 to 80 % time divided by the derate, all from the kit's header. The first crossings are measured as well, and a transient whose output crossed a threshold more than once is counted and named per unit in the characterisation record.

The reason is a coupling dip ahead of the real edge. On hdll xnor2_1 at ff_100C_1v95 with A high and B falling on a 5 ps ramp at 0.55 fF, B's edge couples Y down through the gate of the pull-up on B to 1.54 V, below the 80 % point of 1.56 V, for about a picosecond. Y recovers to 1.90 V and falls for real about 35 ps later. Timed from the first 80 % crossing, the slew read 75.5 ps instead of 28.7 ps at 5 ps, and the clean 28.7 ps from 6.16 ps on (a separate deck around the kit netlist with the ff models, a 0.5 ps step and the library's ramp). Timed at the last crossing, the table written by the `make all` of reports/characterisation.md holds 28.2 ps at 5 ps and 0.5 fF, and that record counts two such transients for the unit, both on B to Y falling with A high. tests/measure.rs runs the measurement in ngspice on drawn waveforms with a dip across the upper threshold of a falling edge, a bump across the lower threshold of a rising edge, a dip across the delay threshold, and dips that stop just short of the threshold.

The time step follows the fastest output edge that the probe predicts at that load, or a tenth of the input ramp when that is longer, divided by 25 and kept between 0.5 and 50 ps. In a probe with this deck on hd a21oi_2 B1 at tt, a 10 ps step against 0.5 ps moved a 568 ps delay by under 0.01 %, and a 50 ps step on a 300 ps output edge moved its slew by under 0.5 %. A deck holds a fixed number of transients, so the decks and the cache do not depend on the number of workers.

Every run folder's .spiceinit sets one thread and `ngbehavior=hsa`, as the kit's spinit and the sign-off's own runs do. The plan had left HSPICE compatibility out because it moved an einvp_8 delay by only 0.4 %. On hdll at ss_n40C_1v44 it matters: signoff's arcs check found every hdll cell's rising outputs 6 to 9 % slower than our tables there, and the same a21oi_2 A1 delay at 17.5 fF came out 524 ps without it and 569 ps with it (0.6 % apart at tt_025C_1v80). The .spiceinit text is part of the cache key.

## Three-state outputs

`logic` finds a three-state output where no path conducts to either rail, and writes `three_state` from those input vectors (`!TE` for einvp_8). The output's function is free where it floats, so einvp_8's Z is written `!A`, as the kit writes it. A data arc on such an output (A to Z) leaves the enable pins out of its `when`, because the enable is implied. Each edge of the enable pin is an arc of its own per output edge: three_state_enable for Z rising (A low) and falling (A high), and three_state_disable for Z leaving its high level (`cell_fall`) and its low level (`cell_rise`), as Liberty names disable tables. These groups take the same grids and refinement as every other group.

An enable transient starts with Z held at the rail it leaves by a switch (1 ohm on, 1 Tohm off) that opens at 10 ps, before TE moves, so the driver pulls Z across the whole swing. The inner node of the disabled stack (between the pull-up's two PMOS for Z rising, between Z's two NMOS for Z falling) then starts at its DC value. The sign-off's arcs check starts an enabled output at the other rail too, but it lets Z float first and then pulls it to that rail for about 1.5 ns, which leaves the inner node elsewhere, and three groups are left out on its word for that.

decks/probes/einvp_8_start.sh runs our bench at those three grid points from other starts, keeping everything else of the bench's own deck, and reports/einvp_8_start.md holds its run at e8b33ea. Every history it builds (Z held at the rail for 0.1 to 100 ns after a floating start, after the driver itself pulled Z there, or after A moved) leaves the inner node on the fast side of its DC value, and the node creeps back by about 0.07 to 0.1 V a decade of hold time. Our DC start is therefore the slowest start that any history reaches.

| Point | Bench (DC start) | Held 0.1 ns | 1 ns | 10 ns | 100 ns | Sign-off |
|---|---|---|---|---|---|---|
| hd ss_n40C_1v44, Z rising, 5 ps, 1.599 fF | 158.09 ps | 145.82 ps | 149.50 ps | 153.05 ps | 155.40 ps | 150.6 ps |
| hdll tt_025C_1v80, Z falling, 989.7 ps, 0.5 fF | 16.63 ps | 7.01 ps | 10.65 ps | 12.71 ps | 14.40 ps | 12 ps |
| hd tt_025C_1v80, Z falling, 1.468 ns, 21.34 fF | 45.49 ps | 39.28 ps | 41.55 ps | 42.94 ps | 44.00 ps | 41.65 ps |

The held columns start from a floating Z. With the inner node set by `.ic`, the hd ss point gives 125.13 ps from VDD (the node drains to 1.20 V and lifts Z to 0.11 V before TE moves) and 170.15 ps from 0 V. The sign-off's figures sit near our 1 ns history, as its deck suggests. We keep the DC start, because a setup check wants the slowest enable, and leave the three groups out with these figures. A library for hold checks on three-state buses would need the fast start instead, and one NLDM table cannot carry both.

A disable has no output edge of its own, so the bench gives it one. Z keeps its load and gets a 20 kohm resistor to the other rail, and the delay runs from TE's 50 % point until Z has moved 10 % of VDD from the level it had before the edge, at its last crossing. The transient is lengthened by the resistor times the load and 50 fF for Z's own capacitance. The bench refuses a driven level more than 20 % of VDD from its rail and an output that has not moved twice its threshold by the end. The written transition of a disable group is a scalar zero, as the kit writes it, because OpenSTA warns on a timing group without one. The Liberty file's first comment states the resistor and the 10 %.

The resistor is a compromise between the driven level and the delay it adds. einvp_8's pull-up is two hvt PMOS in series, and it is weak near its rail. Operating points of hd einvp_8 with TE high and the resistor to ground left its high level 33.7 % of VDD below VDD with 10 kohm at ss_n40C_1v44 and 10.7 % at tt_025C_1v80, and 11.5 % and 5.4 % with 20 kohm. A first bench with 1 kohm held the low level at 0.63 V at tt. With 20 kohm every corner stays within twice the 10 %, and the delay includes about a tenth of the resistor's time constant with the load and Z's own capacitance (about 13 fF), some 30 ps at 1 fF and 0.9 ns at 400 fF.

Z's capacitance is measured with TE low, as charge over swing from a ramp on Z, the largest over A low and high. The three-state check (below) compares it with a small-signal measurement.

## Storage cells

`logic` writes a storage cell's ff group from the netlist (dfrtp_1: clocked_on CLK, next_state D, clear `!RESET_B`) and its delay arcs: CLK to Q rising_edge for both Q edges, whose one state is RESET_B high, and RESET_B to Q clear for Q falling, over the four levels of CLK and D. These go through decks/nldm.sp, grids and refinement like every other arc. The stored state is set inside each transient, never by `.ic`. A clock edge with a 20 ps ramp first stores the state that the timed edge changes, with D at the level that stores it. D then moves to its level for the timed edge 1 ns later, the clock goes back (for a clear, to the state's clock level) once Q has settled, and the timed edge follows 1 ns after that. Every measure line takes `td=` at the timed edge, and energy is integrated from it. A storage arc's transient also waits twice the largest delay of the probe for Q, because a clock-to-Q delay is several output slews: with the combinational settling time, hd dfrtp_1 at ss_n40C_1v44 ended its first transient 0.3 ns after the clock edge with Q still low.

Leakage is written for every input vector and stored state that the vector allows (12 for dfrtp_1, with Q in the `when` standing for the stored state). Each comes from an operating point. A latch has two DC solutions, so every inner node gets a `.nodeset` guess from the switch-level state after a clock edge has stored the level and the inputs have moved to the vector, and the unit fails unless Q shows that state. A transient does not serve here: on hd dfrtp_1 at tt with RESET_B asserted, a node that only leaks still drew 1.6 nA averaged from 8 to 10 ns and 0.43 nA from 25 to 30 ns, against 11 pA at the operating point.

Input capacitance is measured with RESET_B asserted, so that no edge of the pin changes the stored state, over both levels of the other inputs. RESET_B itself starts asserted and is released and asserted again with the clock still. CLK's `internal_power` holds the energy of a clock rise and fall with Q not moving: a clock edge stores D's level and the timed pair follows with D unchanged, the largest over both stored levels, on the energy grid's transitions.

## Constraints

decks/constraint.sp bisects setup, hold, recovery and removal, and decks/pulse.sp the pulse widths, each inside one ngspice session per check and edge. The `.control` block loops over the grid points, and at each point runs the widest offset first, which must pass and gives the reference delay, then the narrowest, which must fail, then 16 halvings. The cell passes when Q reaches its delay threshold no later than 1.1 times the reference delay after the timing edge's threshold crossing and ends within 10 % of its rail. Removal passes instead when Q never crosses its delay threshold, because the clock edge must not store. The written value is the narrowest passing offset. A pulse that passes at one full ramp, the narrowest pulse that reaches the rail, is written as that ramp, as the kit writes its slow points.

| Check | Timed edges | Stored before | Passes when |
|---|---|---|---|
| setup_rising | D, then CLK | the other level | Q takes D's new level |
| hold_rising | CLK, then D | D's new level | Q takes D's level before its edge |
| recovery_rising | RESET_B released, then CLK | 0, held by RESET_B, clock idle or pulsed | Q takes D (1) |
| removal_rising | CLK, then RESET_B released | 0, held by RESET_B, clock idle or pulsed | Q stays low |
| min_pulse_width, CLK high and low | both clock edges | 0, with D at 1 | Q rises |
| min_pulse_width, RESET_B low | both RESET_B edges | 1 | Q falls |

Recovery and removal are bisected from two histories, and each point keeps the later value, the later release for recovery and the longer time for removal. In the first the clock stays idle from the DC point, where the asserted RESET_B holds Q. In the second the clock pulses once while RESET_B is still low (up at 20 ps and down 1 ns later, 20 ps ramps), which ends at least the bracket below, and so at least 1 ns, before the release at the widest offset. Clocks commonly run during reset, and the pulse changes the cell's state where Q does not show it. In hd dfrtp_1 the node pair between the master latch's clock NMOS and its reset NMOS (a_639_47 and a_805_47) floats while CLK and RESET_B are both low. The pulse charges it from the master node (a probe transient at tt_025C_1v80 left it at 1.01 V 1.8 ns after a pulse from 0.3 to 1.3 ns, against 0 V with the clock idle), and a release close to the clock edge shares that charge back onto the master node as CLK rises, which slows the capture. Recovery at 5 ps for both transitions was -95.0 ps at tt_025C_1v80 and -229.3 ps at ss_n40C_1v44 from the DC point alone (the files of 9d7e05e), and is -73.0 ps and -123.6 ps with the pulse (`fogline all` on dfrtp_1 in both libraries at every corner, at 9f0f2b3). Removal goes the other way, so its table keeps the values from the DC point.

signoff checks that the cell works at each written constraint and is disturbed 30 % short of it, but does not find the values itself. `fogline check-constraint` therefore compares one setup and one hold value, at the middle grid point, with a direct sweep of the data offset: 25 transients from 60 ps below to 60 ps above the written value, each timing Q from the clock, and the offset where the push-out crosses 10 % found by linear interpolation, within 10 % or 5 ps. A sweep that never crosses, or crosses more than once, fails. It also bisects recovery and removal at the middle point from both histories with a deck of its own (the clock pulse from 0.3 to 1.3 ns, the widest release 0.7 ns after it, 14 halvings, 1 ps steps) and requires the written value within 5 % or 2 ps of the later of the two. On hd dfrtp_1 at tt_025C_1v80 it gave 47.19 ps against the written setup of 47.23 ps (D rising, both transitions 86.6 ps), -32.90 ps against the written hold of -33.15 ps, -95.33 ps after the pulse (-106.18 ps from the DC point) against the written recovery of -95.53 ps, and 212.68 ps from the DC point (163.76 ps after the pulse) against the written removal of 212.60 ps. CI runs it there before sign-off.

Offsets run between the two edges' input thresholds. The bracket at each point is the sum of both full ramps and a margin of four times the cell's fastest clock-to-Q delay (at least 1 ns) either way, so 16 halvings resolve well under a picosecond. The grid is 3 by 3 over the related pin's transition and the constrained pin's, at 5 ps, 86.6 ps and 1.5 ns. These are the delay tables' range in geometric steps, like the kit's three points from 10 ps to 1.5 ns, because a constraint moves smoothly with both ramps and signoff judges it at grid points. Q carries the lightest grid load.

## Grid

Every group starts on the same 6 by 6 geometric grid: transitions from 5 ps to 1.5 ns, loads from 0.5 fF to the load at which the weakest output edge reaches a 1.5 ns transition. That load comes from a probe at 10 and 60 fF, whose two output transitions give a straight line per edge.

Each refinement round simulates, for every state of every group, the centre of every cell of the group's grid and the midpoints of each axis along the diagonal and the last row and column. A probe is a candidate when the state's own table misses it by more than 2.5 % or 1 ps, or when the group's written table (the slowest state at each point) misses it by more than the arcs bound of 5 % or 2 ps. Each group proposes the transition and the load of its worst candidate, and a miss of the written table ranks before any excess over the half bound. While any group's written table misses, a round adds points only to such groups. The proposals are then taken worst first, each only while the cell's file stays within its budget and the axis below 12 points. Refinement stops when no group proposes a point, or when the budget or the axis limit refuses every proposal.

A group whose written table still misses the arcs bound at that point goes on alone, with the same rounds and ranking, up to 20 points an axis and within the file budget. Every other group is final by then, so its table does not move. hd einvp_8's enable with Z falling needs this. At a 1.5 ns TE edge Z starts to fall before TE reaches its threshold, and the written tables of `fogline lib --library hd --cell einvp_8` at c4524a5 give a delay from -102.9 ps at 0.5 fF through zero at 13.2 fF to +807.3 ps at 574.7 fF at tt_025C_1v80, and from -300.1 ps through zero at 70.9 fF to +787.9 ps at 842.2 fF at ff_100C_1v95, with the slope falling from about 11 to under 1 ps/fF. Near the zero crossing the bound is the 2 ps floor, and refinement spends its load points there. At 12 points the group still missed along the load axis at the 1.5 ns edge, by 1.04 of the bound at tt (60.8 fF, 169.12 against 178.36 ps) and 1.72 at ff (516.4 fF, 499.05 against 546.06 ps). Going on, it met the bound at 13 by 13 at tt and 15 by 15 at ff, and then refined towards half the bound as every group does, settling at 17 by 17 (0.47 of the bound) and stopping at 20 by 20 (0.51). That took 1,579 and 1,804 transients for the two units. Every other group of both files came out byte for byte as before. `signoff run --only arcs` on a configuration holding hd einvp_8 at those two corners passed the ff group, which is back in lib/, and found the tt group off at a grid point (45.49 against 41.65 ps at 1.468 ns and 21.34 fF), which is the start state above, and between points (4.45 against 0.15 ps at 670.7 ps and 1.66 fF), which our probe did not run. The tt group stays out on the sign-off's word. Points beyond 12 still go at interval midpoints. The architecture allows them where the chord misses most, but nothing between a grid point and its probe is measured to say where that is, and midpoints were enough here.

The order matters for o22ai_1, whose 22 to 24 groups fill the budget. At hd ff_100C_1v95 a development build of this method that took proposals by refinement excess alone (`fogline lib` on that unit) spent the budget in its first two rounds on groups that already met the arcs bound, stopped at 7 by 7 and 8 by 8, and left 10 of its 24 groups out, among them every group of A2 and of B2 to Y falling. Taking misses first, the `make all` of reports/characterisation.md kept all 24 groups at 0.99 of the bound, with grids from 6 by 6 to 12 by 12 and a 43,968-byte file.

## File budget

A cell's Liberty file must stay under 50 KB, which src/liberty/budget.rs counts as 51,200 bytes (50 × 1,024). The o22ai_1 files of hd and hdll at tt_025C_1v80 and ff_100C_1v95 hold 50,880 to 51,085 bytes, under that count but over 50,000. The budget for timing is that limit less the noise data that CELL.lib always carries: per input pin the four curves' coefficients and the DC margins, and room for the note that a cell carries no immunity tables (doc/noise.md). Every distinct grid is written as a `lu_table_template` of its own, named after the cell and numbered (sky130_fd_sc_hd__o22ai_1_delay_3), and energy uses one `power_lut_template` on the initial grid. Before characterisation the worst case (every state its own group on each edge, each with a grid and template of its own, every value seven characters) must fit at the initial 6 by 6 grid, which tests/size.rs checks for every first-set cell at every corner. During refinement the file is written in memory with each proposed row or column copied from its neighbour, and a proposal that would take it past the budget is refused.

## Check between grid points

After the last round every timing group is compared with the direct runs of all its states at all probes of its grid. A group that misses one by more than 5 % or 2 ps is left out of the written library, listed in lib/LIB/CORNER/CELL.left_out with its measured error, and carried on signoff/pending as a `fogline:left-out` row. CI fails when the rows and the files disagree. The record names, per unit, the arcs and output edges left with no timing group at all.

A group that passes this check but that the sign-off's arcs check finds off its table is left out the same way, on the sign-off's word. cells/signoff_misses.toml lists it by its `fogline:left-out` key with the sign-off's figures, `fogline lib` moves it to CELL.left_out with that reason, and a listed key that names no group of its unit fails the unit, so a stale entry cannot stand. The characterisation record is written before this step and counts such a group as written.

## Three-state check

signoff does not simulate disable delays, so `fogline check-tristate` does, on the written CELL.lib read through Fogline's Liberty reader. For every three_state_disable table it runs a deck of its own at the middle grid point and at the centre of the grid cell beside it, with the same resistor and 10 % rule, and compares within 5 % or 2 ps. Z's written capacitance is compared with the average of small-signal capacitances at 11 DC biases from ground to VDD, taken from a 1 MHz AC source on Z with TE low, the largest over A, within a factor of 1.1. CI runs it on hd einvp_8 at tt_025C_1v80 before sign-off, and it fails on any miss, a missing table or template, or an unreadable file. Run with `fogline check-tristate` on every library and corner of the characterisation in reports/characterisation.md, all 24 disable delays passed, the farthest 1.1 % (311.6 against 315.1 ps, hdll tt_025C_1v80 between grid points), and the six capacitances agreed within 1.6 % (hd tt_025C_1v80: 12.40 fF written, 12.21 fF small-signal).

## Timed paths

`fogline check-paths` (`make check-paths` in CI, on hd and hdll at tt_025C_1v80) judges the written library the way a user meets it: Yosys maps one of our designs (tests/cases/designs/counter.v, and adder.v, an 8-bit adder between registers whose longest path has 18 cells) onto the merged library, and OpenSTA times it. tcl/paths.tcl reads the library, the mapped netlist and a SPEF of its wires, puts a 10 ns clock with a 50 ps transition on `clk`, 50 ps on the other inputs and 2 fF on the outputs, and reports the 3 longest and 2 shortest flop-to-flop paths pin by pin with slews and loads at six digits. OpenSTA must print no warning or error, and must find every driver annotated by the SPEF.

The SPEF lumps one capacitance per net at its driver, from the kit's own wire-load model ("Small", the same in the hd and hdll tt files): the wire length for the net's fanout (cell input pins and output ports) times the kit's capacitance per length, 0.33 fF for one pin and 1.2 fF for six. A 0 ohm resistor joins the driver to every other pin, since OpenSTA otherwise leaves the loads unannotated. We took the kit's model rather than a rule of our own because it is the figure a user of these libraries gets from OpenSTA when there is no SPEF.

Each path then becomes one ngspice deck. The launching dfrtp_1 stores the other state at a first clock edge, its D moves, and the timed edge follows with the clock ramped as the library's 50 ps transition. Every cell on the path comes from the kit netlist (hdll through the CDL normaliser, as `fogline netlist` writes it). Its side pins are held at the levels of the timing group that OpenSTA used: of the groups of that arc and output edge, the one whose table gives the delay STA reported at its slew and load, and of that group's states the first that moves the output the way the path does. A side pin that the design drives from the path itself is held all the same, as STA assumes, and its load on the path is a copy of the cell among the off-path loads. Every other cell pin that a path net drives is instantiated too, its other inputs low and its output loaded with its own net's wire, and the capturing flop sits on the last net with its clock held low. Each path net carries the same lumped capacitance as the SPEF. The arrival is the last 50 % crossing at the capturing D from the timed clock edge's 50 % point, and it must lie within 10 % of OpenSTA's data arrival (Fogline specification, section 3.3). A stage more than 10 % off ngspice on a passing path is printed with the input slew OpenSTA used and the one ngspice saw.

| Library | Design | Longest path, OpenSTA | ngspice | Error | Shortest path, OpenSTA | ngspice | Error |
|---|---|---|---|---|---|---|---|
| hd | counter (7 cells) | 622.57 ps | 605.63 ps | +2.80 % | 246.69 ps | 243.71 ps | +1.22 % |
| hd | adder (18 cells) | 1590.67 ps | 1597.09 ps | -0.40 % | 303.46 ps | 305.12 ps | -0.54 % |
| hdll | counter (7 cells) | 669.87 ps | 653.97 ps | +2.43 % | 264.10 ps | 259.63 ps | +1.72 % |
| hdll | adder (18 cells) | 1685.87 ps | 1706.23 ps | -1.19 % | 323.73 ps | 326.36 ps | -0.81 % |

These are the tt_025C_1v80 rows of reports/paths.md, which has every path of both designs on all six merged libraries from `make check-paths-all` at c10f490: all 60 pass, from -1.19 % (hdll tt adder, its longest path) to +4.44 % (hdll ff_100C_1v95 counter). Two fixes to the bench came out of the first runs. It left out the 2 fF that STA puts on each output port, so the counter, whose flop outputs are ports, came out 6 to 8 % pessimistic. And it held every other input of an off-path load low, which leaves out the Miller charge that the library's pin capacitance includes: an a21oi_2 A1 on the net of the adder's nand2 _085_ then loaded it so much less than STA's 6.5 fF that the stage ran 16 % fast. Off-path loads now hold a state in which their pin moves the output.

The record lists 36 stages more than 10 % off ngspice on paths that pass. 24 of them see an input slew in OpenSTA at least 30 % above ngspice's, because OpenSTA carries the worst slew over all arcs into a net: the counter's inverter _67_ after a nand2 sees 55 ps in OpenSTA against 24 ps in ngspice, the slew of the nand2's other input. The other 12 are nand2 stages with slews within 12 % of each other, the adder's _109_ 13 to 15 % slower in ngspice and the counter's _64_ on hdll 10 to 11 % faster. Their cause is not traced; both drive nets whose off-path loads hold the first state that sensitises them, which need not be the state of the library's pin capacitance.

The SDF is written with `write_sdf -digits 6` (three digits in the library's 1 ns unit would round each delay to 1 ps, up to 7.5 ps on a 15-stage path) and read back with `read_sdf` into a fresh session, which times the longest path again, pin by pin; the two arrivals must agree within 0.1 ps. They do not on our libraries yet. OpenSTA writes a timing group that holds only `cell_rise` or only `cell_fall` as one IOPATH value, which applies to both edges when read, and our groups per state carry a `when` but no `sdf_cond`, so their IOPATHs carry no COND and the last one read wins. The longest path comes back later by 86.26 ps (counter) and 62.09 ps (adder) on hd at tt, and by 62.76 ps and 38.44 ps on hdll; over every corner of the run behind reports/paths.md the misses run from -67.09 ps (hdll ss adder) to +201.39 ps (hd ss counter), and the listed-miss lines of that run give each. The kit's own hd library, with one group per arc holding both edges, reads back exactly (0.833474 ns on the counter in both sessions). The writer will have to put both edges of a state in one group with its `sdf_cond`; until then the row fogline:unbuilt:timed-paths of signoff/pending says so, and the check prints the round trip as a listed miss where that row stands and fails where it does not (or where the row stands and the round trip holds).

