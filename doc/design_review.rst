Design review
=============

This table tracks every finding of the design review of the Fogline architecture, the three
faults found while planning, and the cases of the second review of the plan. For each it gives
the failing case, the severity, the fix now in the design (or why there is none), and the test or
run that covers it. A finding whose part is not built yet says so and names the row of
signoff/pending that carries it.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - CI passed 60 minutes on two cores once every planted fault was counted (69 to 84 minutes).
     - high
     - Own checks run before sign-off on a fixed list so that each fault's copy finds its direct
       runs in build/cache; writer faults are rebuilt from cache by ``make lib`` and
       ``fogline merge``.
     - A measured ``taskset -c 0,1 bash .ci/run`` on a clean clone, recorded in
       reports/ci_time.md with its commit. Only one fault exists so far; the record is renewed
       with each fault and sample change.
   * - R2
     - o22ai_1, mux2i_1 and xnor2_1 passed 50 KB with merged groups of 864 values.
     - high
     - Four significant digits, no space between values, each timing group's grid in a
       ``lu_table_template`` of its own (shared where two groups have the same grid) instead of
       in every table, internal energy per related pin on the initial 6 by 6 grid, and a byte
       budget per cell: a refinement point is refused where it would take the file past 50 KB
       less the reserve for CELL.lib's noise data (an immunity table per arc and the pin curves
       and margins; propagation tables go to CELL.noise.lib). The state split of case S2 below
       made this budget binding: o22ai_1 has up to 24 timing groups, and B5 below shares the
       budget among them.
     - tests/size.rs computes every first-set cell's worst case at every corner from its counts
       through the real writer (every state its own group on each edge, each with a grid and
       template of its own, seven characters a value) and fails when the initial grid does not
       fit; the writer refuses a file of 50 KB or more
       (``liberty::budget::tests::file_limit_just_past_its_value``).
   * - R3
     - The plan costed a glitch transient at 70 ms; measured 100 to 290 ms.
     - medium
     - Budgets use measured costs. ``fogline lib`` prints the transients, ngspice runs and
       ngspice CPU time of every unit.
     - reports/characterisation.md, from ``make all`` of cells/first_cells.toml. Noise
       transients come with the noise part.
   * - R4
     - Propagation tables far off between widths near the failing height.
     - high
     - Heights 0.2 to 0.95 of the DC failing height, width refinement at half the bound.
     - Not built yet: ``fogline:unbuilt:noise-propagation``.
   * - R5
     - Immunity widths without a failing point.
     - high
     - Narrowest failing width first, then the width grid; playback only where the curve lies
       20 mV inside the range.
     - Not built yet: ``fogline:unbuilt:noise-immunity``.
   * - R6
     - dfrtp_1's CLK and D get no sensitising states.
     - high
     - The stored state IQ is a side variable of a storage cell's states.
     - Built: ``logic::analyse`` finds dfrtp_1's ff group from the netlist in both libraries,
       and from it the sequential timing groups with their states over IQ (rising_edge, clear,
       setup and hold, recovery and removal, min_pulse_width). tests/function.rs compares the
       ff group with the kit's on every input vector and stored state, and the groups with the
       kit's by pin, related pin, timing type and table edge;
       ``logic::tests::sequential_arcs_follow_the_ff_group`` covers a preset, an inverted
       output and a falling clock. The clock and clear benches store IQ with a clock edge inside
       each transient, the constraint and pulse benches bisect in decks/constraint.sp and
       decks/pulse.sp, and leakage is written per input vector and stored state.
       ``fogline check-constraint`` compares one setup and one hold value with a direct sweep
       of the data offset in CI.
   * - R7
     - einvp_8's enable pin judged on a floating output.
     - high
     - A keeper of two inv_1 holds the bus.
     - Not built yet: the keeper belongs to the noise benches (``fogline:unbuilt:noise-immunity``).
       einvp_8's logic and timing are built (B6).
   * - R8
     - The pin curve can lie above an arc curve.
     - medium
     - The pin curve is fitted to and lowered against the fitted arc curves on one dense grid.
     - Not built yet: ``fogline:unbuilt:noise-immunity``.
   * - R9
     - The curve's asymptote was free and ran 28 % high past the grid.
     - medium
     - The height coefficient is bounded by the DC failing height.
     - Not built yet: ``fogline:unbuilt:noise-immunity`` and ``fogline:unbuilt:noise-query``.
   * - P1
     - Every hdll dfrtp drive has four nfet_01v8 of 0.36 um.
     - medium
     - The CDL normaliser maps an nfet_01v8 narrower than 0.42 um to
       sky130_fd_pr__special_nfet_01v8 and logs the substitution. On this machine's models a
       0.36 um sky130_fd_pr__nfet_01v8 does simulate at tt, ss and ff, so the mapping is kept to
       draw the device as the hd netlist does, not because the plain model fails.
     - ``netlist::tests::hdll_dfrtp_1_substitutions`` and ``narrow_nfet_limit`` (0.36 and
       0.419 um map, 0.42 and 0.421 um do not). signoff/hdll.toml gives the sign-off the same
       subcircuit for dfrtp_1 through the ``netlist`` key of its ``[[cell]]``, written by
       ``fogline netlist``; tests/netlists.rs fails when the committed file is stale.
   * - P2
     - Yosys and ABC fail to map a design with only the first-set cells.
     - medium
     - inv_1, buf_1 and nand2_1 are characterised with the first set; they are in both
       libraries at all three corners now.
     - ``make map`` (``fogline check-map``, in CI) maps tests/cases/designs/counter.v onto every
       merged library and fails on a warning, an error or a cell not of the library.
   * - P3
     - Triangular glitches converge slowly to the DC failing height.
     - medium
     - The glitch is a trapezoid with 20 ps edges.
     - Not built yet: ``fogline:unbuilt:noise-checks``.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 50

   * - ID
     - Case
     - Severity
     - Fix and cover
   * - B1
     - The plan ran ngspice without the kit's ``ngbehavior=hsa``. At hdll ss_n40C_1v44 the
       sign-off's runs, which set it, gave rising outputs 6 to 9 % slower than our tables at grid
       points, 92 arcs items failed and the kit median rose to 28.5 %. A probe of hdll a21oi_2 A1
       at 17.5 fF gave 524 ps without it and 569 ps with it.
     - high
     - Every run folder's .spiceinit sets ``ngbehavior=hsa``, and the text is part of the cache
       key. Covered by signoff's arcs and reference checks at all three corners.
   * - B2
     - Both input edges in one transient let the first edge charge a stack's inner nodes; o22ai_1's
       light-load slews came out up to 4.8 % below the sign-off's runs from DC.
     - high
     - Each input edge is its own transient from the DC state. Covered by signoff's arcs check at
       grid points.
   * - B3
     - hdll xnor2_1 at ff_100C_1v95, A high and B falling on a 5 ps ramp at 0.55 fF: B's edge
       couples Y down through the gate of the pull-up on B to 1.54 V, below the 80 % point of
       1.56 V, for about a picosecond. Y recovers to 1.90 V and falls for real about 35 ps later.
       The slew, measured from the first 80 % crossing, read 75.5 ps instead of 28.7 ps at 5 ps,
       and the clean 28.7 ps from 6.16 ps on (a separate deck around the kit netlist with the ff
       models, ``ngbehavior=hsa``, a 0.5 ps step and the library's ramp; a step of 0.1 to 1 ps
       does not move the split). The cliff moves with load (at 0.5 fF even 6.2 ps read 73.8 ps;
       from 0.92 fF on, 5 ps is clean), the table interpolated across it (51.5 ps at 6.16 ps
       against 28.7 ps), refinement spent its rounds there, and that group and four others were
       left out. hd xnor2_1 has the same dip, but it crosses 80 % only below 3.5 ps.
     - high
     - Every delay and transition is taken at the last crossing of each output threshold in the
       edge's direction, the crossing order is checked, and transients that crossed a threshold
       more than once are counted and named per unit in the characterisation record. Covered by
       tests/measure.rs (ngspice on drawn waveforms: a dip across the upper threshold of a
       falling edge, a bump across the lower threshold of a rising edge, a dip across the delay
       threshold, and dips that stop just short, each timed on the real edge) and
       ``characterise::measure::tests::edge_times_in_order_or_refused``. In the ``make all`` of
       reports/characterisation.md hdll xnor2_1 at ff_100C_1v95 keeps all 8 groups, with
       28.2 ps at 5 ps and 0.5 fF for B to Y falling with A high.

   * - B4
     - hdll at ss_n40C_1v44: the median error against the kit's tables is 26.6 %, over the 25 % of
       Fogline specification section 3.1, while every arcs item agrees with ngspice (hd at ss:
       24.6 %). Our netlists carry no parasitics, and our tables there are faster than the kit's.
     - high
     - The corner was left out of the hdll sign-off while it missed. With a grid per timing group
       (B5) and edges timed at their last transit (B3), the ``make all`` of
       reports/characterisation.md gave 23.8 % (signoff's reference check on that corner's
       merged library alone, from a configuration kept under build/), and every one of its 284
       arcs items passed, so the corner is in lib/ and the hdll sign-off again. The margin is
       small and the cause of the bias (plain netlists, our tables faster than the kit's) is
       unchanged; hd at ss measures 24.4 % in the same runs.
   * - B5
     - One refinement grid for all of a cell's timing groups. o22ai_1 (21 to 24 groups) stopped
       at 9 by 9 on its file budget while some groups still missed between points: at hd
       ff_100C_1v95 ten groups up to 1.29 of the bound, which left A2 and B2 to Y falling with
       no timing group at all, and at hd tt_025C_1v80 one group at 1.02.
     - high
     - Each timing group has its own grid and template, refined on its own states' probes, and
       the cell's budget is shared among the groups: the proposals of all groups are taken worst
       first, and while any group's written table misses a direct run by more than the arcs
       bound, only such groups get points. A first build that took proposals by refinement
       excess alone spent the budget of hd ff o22ai_1 in two rounds and still left 10 groups
       out. Covered by ``characterise::grid::tests::misses_take_the_budget_first`` (misses before a larger
       excess in either order, the budget just past the file, a full axis) and by the left-out
       rows of the ``make all`` in reports/characterisation.md.
   * - B6
     - The disable bench's pull resistor. With 1 kohm the first einvp_8 run held Z's low level at
       0.63 V at hd tt_025C_1v80, and with 10 kohm the high level sat 0.95 V of 1.44 V at hd
       ss_n40C_1v44 (operating points: 33.7 % of VDD below the rail at ss, 10.7 % at tt).
       einvp_8's pull-up, two hvt PMOS in series, is weak near its rail.
     - medium
     - 20 kohm (11.5 % at ss, 5.4 % at tt), stated in doc/timing.md and in each three-state
       file's first comment. The bench refuses a driven level more than 20 % of VDD from its rail
       and an output that has not moved twice its 10 % by the end. Covered by the three-state
       check in CI, which re-runs every disable table of hd einvp_8 at tt from a deck of its own.
   * - B7
     - hd einvp_8, TE to Z three_state_enable with A high (Z falling). At a slow TE the output
       falls before TE reaches its threshold, so the delay runs from -102.9 ps at 0.5 fF through
       zero at 13.2 fF to +807.3 ps at 574.7 fF (tt_025C_1v80, 1.5 ns) and from -300.1 ps
       through zero at 70.9 fF to +787.9 ps at 842.2 fF (ff_100C_1v95), crossing zero where the
       2 ps floor of the bound binds. A 12-point axis could not follow it: refinement spent the
       load axis around the zero crossing and left 34.3 to 87.35 fF (tt) and 190.6 to 842.2 fF
       (ff) unsplit, missing by 1.04 and 1.72 of the bound.
     - medium
     - Fixed at c4524a5: a group that still misses the arcs bound when refinement up to 12
       points ends goes on alone up to 20 points an axis within the file budget, and every other
       group stays as it was (both einvp_8 files came out byte for byte but for the new group).
       `fogline lib` gave 17 by 17 at tt and 20 by 20 at ff, both within the bound. The ff group
       is back in lib/ and passed the sign-off's arcs check. The tt group is left out on the
       sign-off's word, for the start state of B9 (45.49 against 41.65 ps at a grid point, see
       B9). Covered by
       ``characterise::grid::tests::a_group_that_misses_at_the_axis_limit_goes_on_to_the_extended_limit``
       (a drawn delay of this shape misses at 12, fails at a limit of 14 and passes at 15, and the
       file budget stops it) and ``a_group_that_passes_at_the_axis_limit_is_untouched``.
   * - B8
     - hd einvp_8 at ss_n40C_1v44, TE to Z three_state_enable with A low (Z rising), 5 ps and
       1.6 fF, a grid point: the sign-off's arcs check measured 150.6 ps against our 158.1 ps
       (+5.0 %). The start charge of the node between the pull-up's two PMOS decides it. The
       sign-off's own deck for this point, run again on its own with a 0.2 ps step, gave
       149.8 ps (149.9 ps as it stands), so the gap is not its integration: its Z floats from
       the start and is pulled to 0 V for 1.5 ns before TE rises, which leaves that node at
       0.95 V.
     - medium
     - Not fixed: our start, the DC state with the output held at the other rail (the driver
       disabled long before), stays. decks/probes/einvp_8_start.sh at e8b33ea
       (reports/einvp_8_start.md) gives 158.09 ps from it (node at 0.67 V), 125.13 ps with the
       node set to VDD (it drains to 1.20 V and lifts Z to 0.11 V before TE moves; 102 ps was
       entered here before), 170.15 ps from 0 V, and 145.82, 149.50, 153.05 and 155.40 ps after
       Z is held at 0 V for 0.1, 1, 10 and 100 ns. Every history approaches the DC start from
       the fast side, so it is the slowest start any history reaches. The group is left out on
       the sign-off's word through cells/signoff_misses.toml
       (``characterise::grid::tests::signoff_misses_leave_their_group_out``: a listed group moves, another
       unit's row is ignored, a stale row fails) and stands on signoff/pending.
   * - B9
     - hdll einvp_8 at tt_025C_1v80, TE to Z three_state_enable with A high (Z falling), 989.7 ps
       and 0.5 fF, a grid point: the sign-off's arcs check measured 12 ps delay and 99.74 ps slew
       against our 16.63 ps and 93.34 ps. Entered first as an integration gap, which was wrong:
       the sign-off's own deck for this point, run again on its own, gave 12.2 ps with a 0.2 ps
       step and 12.1 to 12.2 ps with reltol 1e-4 or 1e-5 or trapezoidal integration. It raises A
       2.6 ns before TE rises and pulls Z up for 1.5 ns, which leaves the node between Z's two
       NMOS at 1.15 V; our DC start with Z held at 1.8 V leaves it at 1.38 V. hd einvp_8 at
       tt_025C_1v80 shows the same once B7 is fixed: 45.49 against 41.65 ps at 1.468 ns and
       21.34 fF.
     - medium
     - Not fixed, as for B8. The probe at e8b33ea gives 16.63 ps from our start and 7.01, 10.65,
       12.71 and 14.40 ps after Z is held for 0.1, 1, 10 and 100 ns (hd tt: 45.49, 39.28, 41.55,
       42.94 and 44.00 ps). Both groups are left out through cells/signoff_misses.toml with these
       figures and stand on signoff/pending. A library for hold checks on three-state buses
       would need the fast start, which one NLDM table cannot carry (doc/timing.md).
   * - B10
     - Storage at switch level. Evaluating every node from the same old levels let a clock and
       its complement differ for one step, a skew the cell does not have, and dfrtp_1's master
       latch fell into a two-step cycle that left every node X. Evaluating nodes in input order
       had the same race in another form (hd dfrtp_1's slave clock node sorts before the
       master's).
     - high
     - Nodes are settled in the order of their channel-connected components, each after the
       components that drive its gates, with a loop's components together, as the architecture
       orders them; a node with no path to a rail keeps its charge, and a node that still
       changes in the second half of the pass bound becomes X. The clock is the input whose edge
       stores a data input and which then holds it while the data moves at either clock level;
       a clear or preset forces the output whatever the clock, data and state. Covered by
       ``logic::tests::edge_triggered_storage_is_found`` (two latches, rising and falling),
       ``a_transparent_latch_is_refused``, ``an_oscillating_ring_settles_to_x`` and
       ``components_come_after_their_drivers``, and by tests/function.rs on dfrtp_1.
   * - B11
     - A storage cell's leakage from a transient. With the state stored by a clock edge and the
       supply current averaged from 8 to 10 ns, hd dfrtp_1 at tt drew 1.6 nA with RESET_B
       asserted and still 0.43 nA from 25 to 30 ns, against 11 pA at the operating point: a node
       that only leaks settles over microseconds.
     - high
     - Leakage comes from an operating point per vector and stored state, with a ``.nodeset``
       guess for every inner node from the switch-level state, and the unit fails unless Q
       shows the stored state.
     - The leakage of all 12 states of hd and hdll dfrtp_1 at every corner, judged by the
       sign-off's arcs check within a factor of 1.35.
   * - B12
     - RESET_B's pulse width taken at one clock and data level. The first bench held CLK low;
       the sign-off found the cell still failing at 120.6 ps against a written 114.9 ps (hd
       dfrtp_1 at tt, 5 ps) with CLK and D high.
     - medium
     - An asynchronous input's pulse is bisected at every clock and data level, as its clear
       arc's states, and the table keeps the largest at each point.
     - ``characterise::constraint::tests::cases_of_one_edge_keep_the_largest`` (unequal cases in both
       orders); the sign-off's arcs check at every corner.
   * - B13
     - Recovery bisected from the DC point only. A clock pulse during reset slows the capture:
       hd dfrtp_1 at ss was 105 ps optimistic.
     - high
     - Both histories bisected, the later kept; ``fogline check-constraint`` bisects both.
   * - B14
     - A non-unate pin's internal power came from its first arc only: hd xnor2_1 A, output rise,
       1.16 fJ written against 11.53 fJ.
     - high
     - The largest over the pin's arcs; tests/second_method.rs runs both states.
   * - B15
     - Propagation tables judged only at edge midpoints and two heights. Three passed there and
       missed at cell centres and between rows by up to 156 times the bound.
     - high
     - Judged there before writing; the three are left out.
   * - B16
     - A pin curve lowered on sampled widths: hdll mux2i_1 S (fall kind) lay 7.3 mV above an arc
       curve at its narrowest failing width.
     - low
     - The exact largest excess; the check samples densely there.

Cases of the second review of the plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 50

   * - ID
     - Case
     - Status
     - What was done
   * - S1
     - Propagation tables stop below the heights at which narrow glitches pass with large bumps.
     - built; the check just under the curve misses
     - The height index runs to the top of the tested range (VDD), each width and load has an
       endpoint run 2 mV under the arc's least curve and four heights 4 to 32 mV under it, and
       entries above the endpoint hold its bump. ``fogline check-noise --propagation`` and the
       refinement's probes compare the table with direct runs at unseen widths and loads, at 0.5
       of the DC failing height and 10 mV under the curve. In the noise run of
       reports/noise_characterisation.md, 61 of the 64 arcs and kinds still missed the bound at
       12 points an axis and are left out and listed; on hd inv_1, the one cell whose every miss
       was printed, all lay 10 mV under the curve (doc/noise.md, Propagation).
   * - S2
     - One worst-state table for states whose delays differ far more than 5 %.
     - fixed
     - The case held. On hd a21oi_2 at tt, B1 to Y rising differs by up to 312 ps (39 %) between
       its three states, and o22ai_1's A1 to Y falling by up to 102 ps (34 %) (the spreads are
       printed by ``fogline lib`` and kept in reports/characterisation.md). Timing groups are now written per
       output edge and per group of states whose delays and slews agree within 2.5 % or 1 ps at
       every grid point; each carries the OR of its states as ``when`` and the slowest of them
       pointwise. ``characterise::grid::tests::states_group_only_within_the_merge_bound`` checks the grouping
       on unequal states in both orders, and signoff's arcs check judges each group against the
       slowest state its ``when`` allows. The file budget was recomputed (R2).
   * - S3
     - Three noise loads cannot give bumps or immunity between them.
     - fixed for immunity
     - Each pin and kind's load axis is refined from three loads of the timing grid up to 8
       (C4), the query interpolates between the curves of neighbouring loads and never takes the
       nearest heavier one (C10), and ``fogline check-noise`` compares the query's answer at the
       geometric midpoint of each load interval with direct bisections. Propagation between
       loads is not built (``fogline:unbuilt:noise-propagation``).
   * - S4
     - Most shipped noise data is never checked against ngspice.
     - not built yet
     - The rule (a release job running noise accuracy and playback for every cell, library and
       corner, and CI requiring a passing record that matches the committed noise files) stands
       in the reason of ``fogline:unbuilt:noise-checks``.

Findings of the review of the changed plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 50

   * - ID
     - Case
     - Severity
     - Fix and coverage
   * - C1
     - Flipped outputs in the propagation table: on a21oi_2 A1 (rise kind, tt) a bump of 1.84 V
       at 93 ps next to 0.57 V at 43 ps interpolates to about 1.1 V just below the curve, where
       a passing glitch moves Y by at most 0.92 V.
     - high
     - Built: each width and load stores the curve's height and the bump of an endpoint run just
       under it, lowered until it passes; grid heights above the endpoint hold its bump and are
       never read across the curve, and above the arc's least curve ``fogline noise propagate``
       answers that the glitch fails
       (``noise::propagation::tests::above_the_curve_the_glitch_fails_and_is_never_read_across``,
       ``assembly_takes_the_largest_in_either_order_and_holds_the_endpoint_above_it``).
   * - C2
     - Every search step reloading the circuit: ``alterparam`` needs ``reset``, 21 ms a step on
       inv_1 at tt (5.27 s against 3.16 s for 100 steps).
     - medium
     - Built: decks/immunity.sp changes the glitch with ``alter`` on the source and the load with
       ``alter`` on the capacitor, and runs the whole search of one pin, state and kind in one
       session. The record lists the transients of every search per unit.
   * - C3
     - The CI noise rows undercounted: the CI sample alone would take about 24 minutes on two
       cores at three loads with propagation.
     - high
     - Partly built: the CI sample (a21oi_2 in both libraries at tt) searches every arc curve at
       the lightest load, and reports/ci_time.md holds the two-core time of each landing. The
       fixed list of arcs from the measured cost comes with the load axis and propagation.
   * - C4
     - Load refinement looser than playback: a 30 mV miss at a load midpoint passes half of
       5 % at a 1.44 V failing height, while a glitch 20 mV above the curve would pass.
     - medium
     - Built: each pin and kind's load axis starts at three loads of the timing grid, searches
       each interval's geometric midpoint directly and splits where the query's interpolation
       misses it by more than the smaller of half the bound of section 5.1 and 20 mV less the
       larger fit residual of the interval's ends, up to 8 loads
       (``noise::immunity::load_tests::a_midpoint_miss_just_past_its_limit``: both terms just past
       their limits, two states in either order, a residual over 20 mV, a missing end). The
       axes that stop at 8 loads with a midpoint still over its limit are listed per unit in
       reports/characterisation.md (C9).
   * - C5
     - Noise faults that never reach the checked files: ``fogline merge`` rewrote only the merged
       library, so a fault planted in the writer left the files the check reads unchanged.
     - high
     - Built: ``fogline merge`` writes every CELL.lib and CELL.noise.lib again into
       build/lib/LIB/CORNER/cells/, the arc curves read and written anew and the pin curves fitted
       again from them, and ``fogline check-noise`` reads those copies. The three noise faults
       (tests/faults/noise_millivolts.patch, mux2i_swap.patch, dropped_state.patch) are
       [[fault]] entries of signoff/hd.toml whose build is ``make merge`` and whose command is
       ``make check-noise``; each was caught in a patched copy before it was entered.
   * - C6
     - Beyond-rail kinds have no DC failing height, so their propagation heights were undefined.
     - low
     - Not built yet (``fogline:unbuilt:noise-beyond-rails``): they run at 0.1, 0.25, 0.5 and 1 of
       VDD/2.
   * - C7
     - dfrtp_1's DC failing height, read at its first stage, can lie well below the level at which
       the latch flips, and as the fit's upper bound would hold the CLK curve under its points.
     - medium
     - Not built yet: a storage cell's bound is the failing height of the longest glitch of the
       width grid, bisected on the stored state (``fogline:unbuilt:noise-immunity``). dfrtp_1
       gets no margin or curve until then.
   * - C8
     - Immunity tables in every timing group do not fit o22ai_1. Counted whole ahead of the
       NLDM tables, as planned, tables of 8 loads and up to 12 widths in each of its 22 groups
       left hd o22ai_1 at tt_025C_1v80 unable to fit 50 KB even at 6 by 6 points, and the size
       test found 52,487 bytes at 6 points with three loads.
     - high
     - Fixed: the budget counts no immunity tables, refinement shares out the rest, and the
       whole tables, judged as read, go in only where the file with them still fits. A cell
       whose tables do not fit carries none and says so in its first comment, which merge
       follows (design review D3); every load's arc curves stay in CELL.noise.lib. tests/size.rs
       counts every first-set cell at every corner without tables, and
       ``liberty::writer::tests::immunity_tables_take_the_least_of_their_states_and_pair_by_edge``
       covers a template left out.
   * - C9
     - The fit's residual grows with the load (hd inv_1 A, rise kind: 3.6 mV at 0.5 fF, 11.2 mV
       at 142 fF) and passes 20 mV at the heavier loads of several arcs, where the limit of C4
       falls below zero and no split can meet it.
     - medium
     - Not fixed: those axes stop at 8 loads and are listed with their worst midpoint in the
       record; the 20 mV playback of section 5.2, which the limit protects, is not built yet
       (``fogline:unbuilt:noise-checks``).
   * - C10
     - Linear interpolation of heights at a fixed width between two loads misses near the
       narrowest failing width, which moves with the load: taking each load's curve out in turn
       and interpolating between its neighbours on the hd curves at tt missed the direct heights
       by up to 7.0 times the bound of section 5.1 (mux2i_1 S), and a load at which the width
       could not fail, taken as the top of the range, did no better.
     - high
     - Fixed in the query, the load refinement and the check: the curve at a load between two
       others has each of its three coefficients and its narrowest failing width linear in load
       (``noise::query::tests::loads_interpolate_off_the_grid_and_in_the_last_interval``); in the same
       trial that missed by at most 1.45 times the bound. The timing groups' tables keep
       Liberty's form, heights over width and load, so they are judged as a consumer reads them
       and left out where they miss; on the committed curves none holds at 12 by 12.
       Propagation reads its four columns around a width and load at the same share of each
       column's curve height, the curve itself interpolated between loads as the query does
       (``noise::propagation::tests::interpolation_off_the_grid_in_every_axis_and_in_the_last_interval``).

Findings of the review of the third turn's plan
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 50

   * - ID
     - Case
     - Severity
     - Fix and coverage
   * - D1
     - Every propagation table crosses the curve: on a21oi_2 A1 at 0.5 fF the curve crosses a
       shared height axis at a different height at every width and load.
     - high
     - Built: propagation tables are read only through ``fogline noise propagate``, which
       answers that a glitch above the arc's least curve fails and reads each column up to its
       own endpoint. The propagation part of ``fogline check-noise`` probes under the curve
       only, at 0.5 of the DC failing height and 10 mV under it, at the geometric midpoints of
       the width and load intervals.
   * - D2
     - Propagation alone fills the CI time that is left.
     - high
     - Not met for propagation. The fresh sample builds propagation for a21oi_2 A1 and B1 only
       (``propagation_pins`` in cells/ci_sample.toml) and the check runs on the same list, but
       the two-core run of that landing took 55 min 28 s (reports/ci_time.md, 7e4d13a), about
       15 minutes of it the fresh sample's propagation against the 5 allotted. Timed paths,
       reserved first, took 1 min 40 s of the two-core run at baf9f19 against their 6 minutes,
       and that run took 49 min 25 s in all, with the twin report and check a few seconds of it.
   * - D3
     - o22ai_1 has no room for whole immunity tables.
     - high
     - Built: the table check reads every table bilinearly against the query and leaves out
       what misses at 12 by 12, and the writer keeps the tables only where the file with them
       stays under 50 KB (``noise::table::tests``, ``liberty::writer::tests``, tests/size.rs). On
       the curves of this release no table holds, so no cell carries any.
   * - D4
     - Beyond-rail kinds with no failing width have no propagation axes, and the in-rail tables
       start above the narrowest failing width.
     - medium
     - Built for the in-rail kinds: propagation has its own axes, 8 geometric widths from 20 ps
       to 2 ns merged with the measured immunity widths, and the curve loads or the timing
       grid's first, middle and last load. Columns at or below a load's narrowest failing width
       run their endpoint at VDD (``noise::propagation::tests::axes_merge_and_probes_lie_between``
       and the record's propagation lines). The beyond-rail kinds wait for their own issue.
   * - D5
     - The SDF round trip cannot hold 0.1 ps with ``write_sdf``'s three digits in the library's
       1 ns unit: each delay rounds to 1 ps, up to 7.5 ps on a 15-stage path.
     - medium
     - Built: tcl/paths.tcl writes ``write_sdf -digits 6`` and a second OpenSTA session times the
       longest path again with the SDF read back, within 0.1 ps
       (``check::paths::sta::tests::sdf_arrivals_at_their_limit``, and
       ``sdf_that_disagrees_fails`` with one delay of the SDF made 1 ps slower). On our own
       libraries at tt_025C_1v80 the round trip misses by 38 to 86 ps, for another cause: OpenSTA writes a
       rise-only or fall-only timing group as one IOPATH value for both edges, and our per-state
       groups carry no ``sdf_cond`` (doc/timing.md, Timed paths). It stands on signoff/pending
       under fogline:unbuilt:timed-paths, and ``check::paths::tests`` covers the listed miss and
       the stale row.
   * - D6
     - A bump taken as the largest excursion either way tabulates the outward feedthrough
       spike.
     - high
     - Built: the bump is the largest excursion towards the other rail from the level just
       before the glitch (``meas ... min`` for an output resting high, ``max`` for one resting
       low). tests/second_method.rs compares the plateau of a 5 ns glitch, read in the product's
       deck, with a DC sweep on hd inv_1 and a21oi_2 within 1 mV, and one bump and its width with
       a sampled transient of a deck of its own within 5 % or 15 mV and 5 % or 2 ps.
   * - D7
     - The twin report's check. A bound on the difference of the two libraries' heights would
       let each height be off by the whole bound in opposite directions.
     - medium
     - Built: ``fogline check-twins`` bounds each of the two heights by 5 % or 15 mV of its
       direct bisection, and judges the difference's sign only where the direct difference
       exceeds both bounds together (``check::twins::tests``: just past each bound, the sign in
       either order, a swapped sign). DC margins are compared at every corner, since the ss and
       ff files carry them. The report itself is written again in CI and compared with the
       committed one.

Timing groups left out
----------------------

Every timing group is checked against direct runs at the centre of every grid cell and at axis
midpoints. A group whose table misses one of them by more than 5 % or 2 ps is left out of the
written library, listed with its measured error in lib/LIB/CORNER/CELL.left_out and carried as a
``fogline:left-out`` row of signoff/pending until it passes.
