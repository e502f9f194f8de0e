# Static noise method

A glitch fails when the cell's output crosses the receiving side's VIL max while it should be low, or its VIH min while it should be high (Fogline specification, section 4.3). The receiving side is inv_1 of the same library and corner. This note covers the part built so far: the receiver's thresholds, each input pin's DC margin, each arc's DC failing height, the immunity curves along a load axis at tt_025C_1v80, the timing groups' noise_immunity tables, propagation of the rise and fall kinds, the query and the noise check. The beyond-rail kinds, the 20 mV playback of section 5.2 and the other corners come later, and signoff/pending lists them. The built curves already miss that playback wherever their error against direct runs passes 20 mV, which the bound of section 5.1 allows. In the noise check of hd a21oi_2 at every load (`fogline check-noise` at ac66332 on the committed files), 28 of 980 arc-curve heights lay more than 20 mV from the direct bisection, up to 59.0 mV (A2 with A1 high and B1 low, rise kind, at 581.3 ps and 140.7 fF: 1.4341 V on the curve, 1.3751 V in ngspice), so a glitch 20 mV under the curve fails there.

## Receiver thresholds

inv_1 is swept in DC from ground to VDD in 1 mV steps with 0.5 fF on Y. Its unity-gain points, where the magnitude of dY/dA crosses 1, are VIL max (the lower) and VIH min (the upper). Every unit runs this sweep itself, so a cell and its receiver always come from the same models and corner.

## DC margins

decks/transfer.sp sweeps one input pin in every sensitising state of its combinational arcs, with the side inputs held at their levels, and measures the unity-gain points of each output's transfer curve in ngspice (`deriv` of the output, then `meas dc ... when` on its magnitude). The pin's margin keeps the least over its states: the lowest VIL and the highest VIH. It is written as a library-level `input_voltage` group named after the cell and pin (sky130_fd_sc_hd__a21oi_2_A1) with `vimin` 0 and `vimax` VDD, and the pin refers to it with its `input_voltage` attribute. OpenSTA and Yosys read both without a word.

The three-state enable pin has no state of its own in which the output is driven both ways, and a storage cell's pins do not move Q in DC, so neither gets a margin yet.

## DC failing heights

The same sweep gives each arc state's DC failing height, the input level at which the output crosses the receiver's threshold. It is measured from the rail the input rests on: from ground for the rise kind and from VDD for the fall kind. A negative-unate output fails the rise kind where it falls through VIH min and the fall kind where, with the input coming down from VDD, it last rises through VIL max. A positive-unate output is the mirror image. These heights are the asymptotes of the immunity curves to come, and reports/characterisation.md lists them per unit with the margins.

## Second method

tests/second_method.rs ramps inv_1's input over 2 us in a transient, reads Y every 5 mV of the input, and finds the unity-gain points from finite differences and the failing height where Y falls through VIH min. At hd tt_025C_1v80 the DC sweep gave VIL max 0.6959 V, VIH min 0.8758 V and a rise failing height of 0.7929 V, and the slow ramp 0.6958 V, 0.8760 V and 0.7930 V (`cargo test --release --test second_method margins -- --nocapture`). The test fails beyond 10 mV, well inside the 180 mV between the two thresholds, so a swapped pair or a factor of two cannot pass.

## Immunity curves

decks/immunity.sp holds one pin in one state and one kind, and its `.control` block does the whole search in one ngspice session, changing the glitch source and the load with `alter` between transients. The glitch is a trapezoid with 20 ps edges from the rail the pin rests on, its width taken at half height, so the narrowest glitch (20 ps) is a triangle. A glitch fails when the output crosses the receiver's threshold (VIH min for an output that rests high, VIL max for one that rests low) between the glitch's start and 1 ns after its end.

| Step | How |
|---|---|
| Narrowest failing width | full height (VDD) at 20 ps; if that passes, full height at 20 ns, and if that passes too the kind is immune within its range; otherwise 12 halvings of the width's logarithm between them |
| Far end | the width doubles from the narrowest until the failing height is within 15 mV of the DC failing height, at most 12 times; a curve that never gets there fails the unit |
| Width grid | 8 widths, geometric from 1.05 times the narrowest to the far end |
| Height | bisected until the bracket is 1 mV wide, from 50 mV under the DC failing height up to the failing height of the narrower neighbour (full height for the first) |
| Time step | at most 5 ps, or 1 % of the glitch's width where that is more |

The time step follows the glitch: a 20 ns glitch on 140 fF would otherwise take over 4000 steps of 5 ps. On hd inv_1 at tt, 1 % of the width moved no fitted height coefficient by more than 0.2 mV and the narrowest failing width at 142 fF from 809.0 to 810.4 ps, within the 0.2 % of the width bisection, in half the time; the noise check's own deck keeps 5 ps.

Each bisection must have seen a pass and a failure and end within 1 mV, or the unit fails. The curve height = height_coefficient + area_coefficient / (width - width_coefficient) is fitted to the 8 points with the levenberg-marquardt crate on nalgebra. The coefficients are bounded through squares: the height coefficient at most the DC failing height, the width coefficient below the narrowest failing width, the area coefficient non-negative. A width at or below the width coefficient is immune.

A pin's curve (`hyperbolic_noise_low` for the rise kind, `hyperbolic_noise_high` for the fall kind, in CELL.lib) is fitted to the pointwise least of the pin's arc curves at the lightest load on 200 geometric widths from 1.05 times the least narrowest failing width to the widest measured one. It is then lowered by its largest excess over each arc curve from that arc curve's own narrowest failing width on, and by 2 mV more, so it lies under every arc curve as written. The excess is found exactly, not on samples: the difference of two such hyperbolas has at most one turning point where both are finite, so its largest value lies at the narrowest failing width, at that point or at the widest glitches. Sampling missed it where an arc curve is steep next to its narrowest failing width. On hdll mux2i_1 S, fall kind, the pin curve fitted and lowered on the 200 widths lay 7.3 mV above the arc curve with A0 high and A1 low at that curve's narrowest failing width of 51.86 ps, and 2 mV under it from 54.5 ps on. The 2 mV covers the four significant digits to which both curves' coefficients are written: without it, the noise check found pin curves up to 0.2 mV above one of their arc curves (hd o22ai_1 A2 and B2, xnor2_1 A, hdll o22ai_1 B2 and mux2i_1 S, at tt). `noise::fit::tests` compare the exact excess with 200,000 samples where it lies at the turning point, at the start and far out, and lower a pin curve under a steep and a shallow arc curve given in both orders.

CELL.noise.lib holds every arc curve in a timing group of its own under the output pin, one per related pin, `when` state and load. The measured points are a `noise_immunity_low` or `_high` table over their widths at their load, and the coefficients, the DC failing height, the narrowest failing width and the fit's largest residual are defined attributes. A kind that never fails has no table, only the widest width it was tried at. OpenSTA and Yosys are given CELL.lib only.

In the characterisation of reports/characterisation.md (from an empty cache at 026ac22, 103 min 13 s with eight workers on a machine shared with other runs, for the whole first set), the immunity searches of the seven cells in both libraries, midpoints included, ran 353 decks and 200,495 transients; a unit's noise runs took from 23 s of CPU (hd inv_1) to 987 s (hdll o22ai_1), and its immunity transients from 3,003 (hd inv_1) to 39,490 (hdll o22ai_1). Every arc failed somewhere in range at every load, so no kind was immune. Of the 124 arc states and kinds, 23 have a curve whose largest fit residual passes 20 mV at some load, the largest 30.7 mV (hdll o22ai_1 A2 with B1 high and A1 and B2 low, rise kind, at 52.4 fF); the noise check below compares the curves at widths and loads they were not fitted to.

Immunity is measured at the corners listed as `immunity_corners` in the cell list (tt_025C_1v80), for cells whose pins all have a static state of their own; einvp_8 and dfrtp_1 wait for their held-bus and stored-state benches.

## Load axis

Every pin and kind has one load axis, shared by all its states so that their tables share one index. It starts at three loads of the timing grid, the first (0.5 fF), the geometric middle and the last (the load at which the weakest output edge reaches 1.5 ns), and each interval's geometric midpoint is searched as well, as a load of its own in the same deck. At every measured width of each state's midpoint curve, the direct height is compared with the query's curve at that load, whose three coefficients and narrowest failing width are each linear in load between the interval's ends (below). The limit there is the smaller of half the bound of section 5.1 (2.5 % or 7.5 mV) and 20 mV less the larger fit residual of the two ends, so that the 20 mV playback of section 5.2 stays decisive at loads between the curves (design review C4). An interval that misses keeps its midpoint as a load, worst first, and its two halves' midpoints are searched in the next round, up to 8 loads. A state whose curve does not exist at a midpoint, or a midpoint that was not searched for every state, fails the unit.

The record lists each pin and kind's loads and its worst midpoint, as a share of its limit. The fit's residual grows with the load (on hd inv_1 A at tt, rise kind, from 3.6 mV at 0.5 fF to 11.2 mV at 142 fF), and on several arcs it passes 20 mV at the heavier loads, where the limit is below zero and no split can meet it; those axes, and others still over their limit, stop at 8 loads. They stand in the record and, with the playback they put at risk, on signoff/pending (design review C9). In the characterisation of reports/characterisation.md, 45 of the 64 axes reached 8 loads and 43 ended with a midpoint over its limit, 16 of them where the limit had fallen below zero; in volts those worst midpoints missed by at most 20.6 mV (hdll xnor2_1 B, fall kind), 0.42 of the bound of section 5.1.

Between loads the curve is interpolated, not the height at a fixed width. The narrowest failing width moves with the load (on hd inv_1 A, rise kind, from 20 ps at 0.5 fF to 484 ps at 142 fF), and near it the height climbs steeply to the top of the range, so a straight line between two loads' heights at one width misses badly there. Taking each load's curve of the first hd run at tt out in turn and interpolating between its neighbours, heights at fixed widths missed the direct ones by up to 7.0 times the bound of section 5.1 (mux2i_1 S), whether a load at which the width could not fail was taken as the top of the range or its fit extended below its narrowest failing width. With each coefficient and the narrowest failing width linear in load, the same trial missed by at most 1.45 times the bound, at a 21 ps glitch on inv_1 just past the interpolated narrowest failing width (design review C10). The query, the refinement above and the noise check all interpolate so.

## Immunity tables in the timing groups

Each combinational timing group carries the table of the kind it pairs with: the kind whose input level is the one its related pin holds before the edge. A rising input causes a positive-unate group's rising edge and a negative-unate group's falling edge and sits low before it, so those groups carry `noise_immunity_low` (rise kind); the others carry `noise_immunity_high` (fall kind). The table is the least failing height over the group's states (from its `when`, or every state of the pin where it has none) at each width and load, each state read between loads as the query reads it. Its template, one per cell, pin and kind (`sky130_fd_sc_hd__a21oi_2_immunity_A1_low`), is shared by that pin's tables of that kind. An entry at or below a load's narrowest failing width, or where the curve lies above VDD, holds VDD, the top of the tested range. OpenSTA 3.1.0 and Yosys read the tables and templates without a word.

A table is judged as a consumer reads it, by bilinear interpolation. Every table of a template is read at the midpoint of each width interval at each load, at the midpoint of each load interval at each width and at each cell centre, and compared there with the query's answer for the group's states (a width at which no glitch within the rails fails counts as VDD). The limit is half the bound of section 5.1. The index starts at the curves' loads and 8 geometric widths from 1.05 times the least narrowest failing width to the widest measured point, and while a table misses, a point goes in where it misses most. A width interval that holds a load's narrowest failing width (linear in load, as in the query) gains a width 0.1 % above it, because the table steps down from VDD there. Any other width interval gains its midpoint, and so does a load interval. At a cell centre, the axis along which that cell's edge readings miss more is split. Each axis stops at 12 points. A template whose tables still miss, or that cannot gain a point where they miss, is left out of CELL.lib with all its tables. It is listed in CELL.left_out with its worst reading, under a key such as `fogline:left-out:hd/tt_025C_1v80/mux2i_1/S/noise_immunity_low`, and must stand on signoff/pending like a timing group left out. `noise::table::tests` cover a reading just past and just under the limit, the worst reading with the tables in either order, a step that moves with the load refined alike in either order, a step far below VDD that cannot be brought in, and missing curves, and `liberty::writer::tests` a template left out with its tables.

On the committed curves at tt_025C_1v80 no template of the fourteen cells holds at 12 by 12 (`fogline merge` prints each one left out). The worst readings lie at 1.9 to 15 times the limit, and 53 of the 64 lie within twice the largest narrowest failing width of the template's states at their load. Nearly every template stops with its 12 widths used. The narrowest failing width moves with the load (on hd inv_1 A, rise kind, from 20 ps at 0.5 fF to 484 ps at 142 fF), so the table's step down from VDD runs diagonally across the width and load grid, and a bilinear reading misses along it in every load interval it crosses (design review C10). With no limit on the axes, a21oi_2's templates in both libraries hold only at 23 to 41 widths and 16 to 28 loads, and the hd file would be 76.6 KB. Until the tables hold, the arc curves of every load in CELL.noise.lib and the pin curves carry the immunity data, and the query answers from them.

The budget of the timing refinement counts the DC margins and the pin curves, but no immunity tables, because the sign-off and every STA run depend on NLDM accuracy first. After refinement the writer adds the tables of every template that holds, made from the curves as the noise file reads them back at four significant digits, and keeps them only where the file with them stays under 50 KB. Otherwise the cell carries no immunity tables, and its first comment says so once. The budget keeps room for that note. `fogline merge` makes the pin curves and tables again from CELL.noise.lib through the same writer code. It follows the note, leaves out the same templates, and fails where a copy would reach 50 KB. The committed o22ai_1 files were written with compact tables under the earlier rule, and their first comment still says so until the next characterisation, so merge builds their tables whole and then leaves every template out. tests/size.rs counts every first-set cell at every corner without tables, with room for the note.

## Query

`fogline noise query CELL PIN --library LIB --corner CORNER --kind rise|fall --width PS [--load FF] [--when STATE]` answers a consumer's question from the written files (Fogline specification, section 4.8). With a `when` that names an arc curve in CELL.noise.lib it uses that state's curves, else the pin curve of CELL.lib, else the pin's DC margin (VIL from ground for the rise kind, VDD less VIH for the fall kind), and it says which it used. With no `when` it reads every state's curves at the asked load and answers the least, naming the state that gave it. A state where no glitch within the rails fails counts as VDD. The pin curve has no load axis in Liberty and is fitted at the lightest load, so it is used only where the noise file holds no arc curve of that pin and kind. On hd inv_1 at 27 fF, a 204 ps rise glitch is answered at 1.33 V from the arc curves, against 1.32 V from ngspice and 0.80 V from the pin curve. Between the curves of two loads it takes the curve whose three coefficients and narrowest failing width are each linear in load (design review C10), and at a width at or below that narrowest failing width a glitch with 20 ps edges cannot fail. Below the lightest load it takes the lightest and above the heaviest the heaviest, so it never answers from the nearest heavier load. A height at or above VDD, or a width at or below the curve's width coefficient, is answered as no failing height within the rails.

These answers hold for the method's glitch, a trapezoid with 20 ps edges, whose narrowest form is the 20 ps triangle. On many arc states the narrowest failing width is that 20 ps floor itself, mostly of the rise kind at 0.5 fF, because the triangle already fails there. A glitch narrower than the triangle, with faster edges, was never characterised. It lies outside the range of the curves, and an answer of no failing height within the rails does not make it immune. `query::tests` checks the precedence, the least of two states whose order changes along the width at an unseen load with the curves given in both orders, and the interpolation off the grid in both load and width, in the last load interval, on curves that all differ.

## Propagation

A glitch that passes still moves the output, and the next stage sees that bump (Fogline specification, section 4.6). decks/propagation.sp holds one pin in one state and kind as decks/immunity.sp does, and runs a list of columns in one ngspice session, each column a glitch width and an output load set with `alter`. The bump is the output's largest excursion from its level just before the glitch towards the other rail (down for an output resting high, up for one resting low), and its width is the time between the two crossings of half that excursion around its peak. The outward spike that each 20 ps edge couples through the gate-to-drain capacitance is not written (design review D6). The time step is that of the immunity search, and the output must come back past half its bump within 2 ns of the glitch's end or the unit fails.

Each column first runs its endpoint, 2 mV under the arc's least curve there, and lowers it by 4, 8, 16 mV and so on, at most 6 times, until the glitch passes. The curve is the least over the arc's states of the fitted curves as CELL.noise.lib gives them back, interpolated between loads as the query does. The column then runs four heights just under the curve, 4, 8, 16 and 32 mV below it, and every grid height under the endpoint. Where no glitch within the rails fails (at or below the narrowest failing width at that load, or a kind with no curve) the endpoint is VDD itself.

| Axis | Start | Refinement |
|---|---|---|
| Height | 0.2, 0.5, 0.75, 0.9 and 0.95 of the arc's least DC failing height, and VDD | none; near the curve, the four heights under it |
| Width | 8 geometric widths from 20 ps to 2 ns; a measured immunity width of the state that fails narrowest at the lightest load replaces any of them within a factor 1.25 of it | the geometric midpoint of an interval whose probe misses, worst first, up to 12 |
| Load | the loads of the arc's immunity curves, or the first, geometric middle and last load of the timing grid for a kind with none | the same, up to 12 |

The table of an arc and kind is the largest bump over its states at every entry, with that bump's width. Its endpoint is the lowest any state ran, and a grid or near height at or over the endpoint holds the endpoint's bump, so no entry holds a flipped output (design review C1). `fogline noise propagate CELL PIN --library LIB --corner CORNER --kind rise|fall --height V --width PS [--load FF]` reads it. Above the arc's least curve it answers that the glitch fails. Under it, each of the four columns around the asked width and load is read at the same share of its own curve height as the glitch has of the curve here, so that a glitch just under the curve here is read just under the curve there too. A column is linear in height between its heights under the endpoint (from no bump at zero height) and holds the endpoint's bump above it. The four are mixed linearly in width and load, and outside the axes the nearest column answers. `noise::propagation::tests` check the reading off the grid in all three axes and in the last height interval, above the curve, between the near heights, and the largest over unequal states in both orders.

Each round of refinement runs the new columns of every arc of the unit together, then probes the geometric midpoint of every width interval at each load and of every load interval at each width, in every state, at 0.5 of the DC failing height and 10 mV under the curve where there is one (lowered like an endpoint where it fails). A probe misses where the table's bump is off the largest direct one by more than half the bound of section 5.1 (5 % or 15 mV), or its width by more than half of 5 % or 2 ps where the direct bump is at least 15 mV high; a width under 15 mV is set by the simulator's noise floor and is judged through its height alone.

Those probes lie on the grid in one axis and at two heights, so a table can pass them and still miss wherever else it is read. Once an arc's probes stop splitting and its worst one holds the whole bound, the table is judged more widely before it is written: at the same midpoints and at the centre of every grid cell, 10 mV under the curve, at 0.5, 0.75, 0.825 and 0.9 of the DC failing height, and in the middle of the gap between the highest grid row (0.95 of the DC failing height) and the deepest row under the curve (32 mV below it, or the top of the range where nothing fails), where that gap is over 64 mV. The gap is the widest stretch a column is read across, up to 1 V at narrow widths where the curve lies far above the DC failing height. A miss at a midpoint splits its interval as before, and a miss at a cell's centre splits both of its intervals, up to 12 points an axis. An arc whose first probes miss is left out without this round, so none of its decks changes. An arc and kind whose worst probe still misses the whole bound at 12 points an axis is left out of CELL.noise.lib and listed in CELL.left_out and on signoff/pending with that probe. One whose every bump stays under 0.00001 of nominal VDD (18 uV at tt) is left out as section 4.7 asks, and the record and the noise file's first comment say so with its largest bump.

CELL.noise.lib holds each arc's tables in a timing group of its own with only `related_pin`, as `propagated_noise_height_low` and `propagated_noise_width_low` (rise kind) or `_high` (fall kind) over input_noise_height, input_noise_width and total_output_net_capacitance. The arc's DC failing height, the near heights' distances below the curve and their bumps and widths, and each column's curve height, endpoint height, endpoint bump and endpoint width are defined attributes, lists in width-major order. The file must stay under 256 KB.

The noise run of reports/noise_characterisation.md (`fogline all --list cells/noise_cells.toml` with seven workers, 43 min 13 s, the hd units' timing and immunity answered from the cache of an earlier run of the same decks) ran 238,134 propagation transients in 9,454 s of ngspice CPU for the fourteen units, from 3,933 transients (hdll buf_1) to 46,500 (hd o22ai_1) and from 56 s of CPU (hd inv_1) to 1,976 s (hdll o22ai_1). No arc and kind came near the filter: every one's largest bump was at least 0.695 V, where a glitch just under the curve pushes the output towards the receiver's threshold. Of the 64 arcs and kinds, 57 reached 12 widths by 12 loads, and only three held the whole bound at the edge probes: hd mux2i_1 A0 and A1, rise kind (0.41 and 0.50 of the bound), and hdll o22ai_1 A1, rise kind (0.60). Judged at the cell centres and between the rows (`fogline all` on hd mux2i_1 and hdll o22ai_1 at tt_025C_1v80 at 28f30f8), all three miss at 12 by 12 as well. The worst are bump widths on wide glitches between loads: hd mux2i_1 A0 reads 641.3 ps where ngspice gives 72.7 ps at 0.825 of the DC failing height, 2 ns and 6.887 fF (156 times the bound), A1 alike, and hdll o22ai_1 A1 reads 611.6 ps against 91.0 ps at 1803 ps and 5.92 fF (114 times). Heights miss too, such as hd mux2i_1 A0 at 0.9 of the DC failing height, 43.7 ps and 1.718 fF, 0.1336 V read against 0.1059 V. So no propagation table is written now, and all 64 arcs and kinds stand on signoff/pending with their worst probe. Two things make them miss.

Just under the curve the bump climbs steeply with the glitch's height, as the output nears the receiver's threshold. On hd a21oi_2 A1 (A2 high, B1 low) at 0.5 fF and 116 ps, a prototype of the deck run early in this work gave bumps of 0.741, 0.814 and 0.859 V for glitches of 0.945, 0.955 and 0.960 V, 7 to 9 mV of bump for every millivolt of glitch, where the receiver's threshold lies at a bump of 0.924 V. The curve that sets "10 mV under" is a fit that is itself allowed 5 % or 15 mV (section 5.1) and is interpolated between loads, so a few millivolts of its error between a column and the probe move the bump by more than the bound. On hd inv_1, rise kind, the worst probe read 0.831 V where ngspice gave 0.911 V, 10 mV under the curve at 99.6 ps and 24.4 fF. In a development build that printed every probe over its limit, all 92 such probes of hd inv_1 lay just under the curve and none at 0.5 of the DC failing height. The four heights under the curve were added for this reason, and in a development trial on hd inv_1 that also bisected every column's own failing height and read the columns against it, more probes missed than without it (732 printed against 131), because the probe's own distance from the true failing height is still unknown to the reader. A bound on bumps just under the curve would have to allow for the curve's own error, which the specification does not give.

The bump's width is ill-defined where a wide glitch's plateau and its trailing-edge spike come close in height. The plateau follows the DC transfer curve and does not depend on the load, while the spike shrinks as the load grows, so between two loads the half-height crossings jump from around the spike alone (25 ps) to around the whole plateau (over 1 ns). On hd a21oi_2 A1, fall kind, a 2 ns glitch into 0.85 fF gave 0.1425 V and 25.2 ps in ngspice against 0.1428 V and 1,284 ps read from the table, 1259 times half the width's bound while the heights agree within 0.3 mV. The worst probes of hd buf_1, xnor2_1 and mux2i_1 S miss most in width too (xnor2_1 A, fall kind, at 661.5 ps and 2.3 fF: 332.8 ps read against 89.1 ps), with their heights off by 8 to 22 % (mux2i_1 S and xnor2_1) and by 35 % and a factor of two on buf_1's small bumps of 28 and 17 mV; their cause was not traced further.

Each propagation line of the record gives the arc's axes, rounds, transients, largest bump and worst probe.

Two figures are checked by second methods in tests/second_method.rs. The output's level half way along a 5 ns rise glitch of 0.65 V, read inside the product's own deck, equals the level that a DC sweep of the pin with the same side inputs gives at 0.65 V within 1 mV, on hd inv_1 (A) and hd a21oi_2 (A1 with A2 high and B1 low). At tt_025C_1v80 the plateaus were 1.784830 V and 1.780370 V against 1.784820 V and 1.780390 V from the sweeps (`cargo test --release --test second_method propagat -- --nocapture`). That checks the holding, the kind and the sense. A wide glitch's bump is not that plateau's drop, because the trailing edge adds its feedthrough. One bump of the product's deck (hd inv_1, a 0.6 V rise glitch for 100 ps into 2 fF) is compared with a deck written by the test, the glitch as a plain PWL source and Y printed every 0.5 ps, whose inward excursion and half-height width the test finds itself. In the same test run the deck gave 90.37 mV and 23.28 ps and the samples 90.21 mV and 23.21 ps, against limits of 15 mV and 2 ps.

## Noise check

`fogline check-noise` reads the copies that `fogline merge` writes back into build/lib/LIB/CORNER/cells/. Merge writes every CELL.noise.lib there again through the writer and fits the pin curves of CELL.lib again from its arc curves, so a fault in the writer reaches what the check reads. For every arc curve the check bisects the failing height directly at the geometric midpoints of the curve's measured widths, with a deck of its own (12 halvings over the rails, 5 ps steps at most), and compares the curve there within 5 % or 15 mV, whichever is larger (Fogline specification, section 5.1). Between each state's neighbouring loads it bisects at the geometric midpoint of the two loads, at the heavier curve's unseen widths, and compares the query's answer there within the same bound. For every pin curve it enumerates the states in which the pin moves the output from the output's function string in CELL.lib, independently of `logic`, and for each state requires an arc curve, the pin curve on or under it at 40 geometric widths from that curve's narrowest failing width to its widest point and at 400 more up to twice the narrowest failing width, where it is steepest, and one direct glitch, at the width where the two come closest and the pin curve's height less the bound, that passes (section 6.2). CI runs it on a fixed list at tt_025C_1v80 (`make check-noise`): hd a21oi_2 at every load, and hdll a21oi_2 and mux2i_1 S in both libraries at the lightest load (`--loads 1`), which the three planted faults reach. Every curve of every cell at every load is the release job `make check-noise-all`, outside CI, as a check at every load costs about as much as the cell's characterisation.

With `--propagation PINS` (or `all`) the check also reads the propagation tables of those pins from the copy and judges them where the characteriser judges a table before writing it: the geometric midpoint of every width interval at each load, of every load interval at each width and the centre of every grid cell, 10 mV under the curve where there is one, at 0.5, 0.75, 0.825 and 0.9 of the DC failing height and in the middle of the gap above the highest grid row, in every state that the written function gives. It uses the characteriser's deck, so where the characteriser's last round judged the same columns a warm cache answers. On the tables committed before that judgement (9d7e05e) it failed 853 of 2,847 figures of hd mux2i_1 and 382 of 1,426 of hdll o22ai_1, every one of them a propagation figure. The answer of `fogline noise propagate` must lie within 5 % or 15 mV of the largest direct bump, and its width within 5 % or 2 ps where that bump is at least 15 mV high (design review S1). An arc and kind with no table written is printed as not judged, with where its reason stands (CELL.left_out, or the noise file's first comment for the filter). CI asks for a21oi_2 A1 and B1 in both libraries, the arcs its fresh sample builds, and for hd mux2i_1 A0. All of them are left out, so CI judges no propagation table until one is written again.

Run on all fourteen cells of both libraries at tt_025C_1v80 at every load (`fogline check-noise` on each cell, at b6c940e, from the files of that commit), every figure passed: 5,752 figures in hd and 5,808 in hdll. The worst errors, as a share of the bound, were in hd 0.86 (a21oi_2), 0.90 (o22ai_1), 0.87 (mux2i_1), 0.91 (xnor2_1), 0.31 (inv_1), 0.30 (buf_1) and 0.84 (nand2_1), and in hdll 0.81, 0.87, 0.82, 0.87, 0.39, 0.21 and 0.80 in the same order. An earlier check of hd a21oi_2 alone, 1,042 figures on the files of a first build of the load axis, took 14 min 49 s of CPU (5 min 10 s on four workers).

The three noise faults of section 7 are patches under tests/faults/ and [[fault]] entries of signoff/hd.toml, whose build is `make merge` and whose command is `make check-noise`. Before the load axis (at 0fb3e5a, one load), in a patched copy, heights in millivolts failed 70 of 80 figures of hd a21oi_2, and dropping each pin's lowest state from its pin curve left hd a21oi_2 B1's pin curve 8.8 mV (low) and 191 mV (high) above the arc curve with A1 and A2 low. Swapping mux2i_1 S's kinds failed 30 of 35 figures: there the two kinds differ by far more than the bound, for example 1.369 V written against 1.089 V bisected at 91.7 ps with A0 high and A1 low, against a bound of 54 mV. With the load axis, the sign-off's faults check caught all five planted faults, the three noise faults among them, in the two-core CI run at b6c940e of reports/ci_time.md.

## Twin report

`fogline twins` (`make twins`) writes reports/twins.md from the committed files of lib/. For every cell of cells/twin_cells.toml it puts the hd file beside the hdll file at the same corner. A file holding a nearer drive than the listed cell is named as a stand-in, and a cell or pin that one library lacks is said in its row. DC margins come from the `input_voltage` groups at every corner. Failing heights come from the arc curves of CELL.noise.lib at 50, 100, 200, 500 and 2000 ps and at 0.5 and 10 fF, each read as the query reads it (the curve's coefficients linear between written loads, design review C10), for every state and kind. A difference is hdll less hd, so a positive one means hdll is the more immune. hdll counts as weaker at a glitch where its height lies under hd's by more than 5 % or 15 mV of hd's height. Where propagation is written, the report gives the bump of a glitch of 0.9 of each library's own DC failing height, 100 ps wide, into 5 fF. Every arc state has a plot of both libraries' curves of both kinds at 0.5 fF in reports/twins/, drawn with the plotters crate, as are the error histograms of `fogline report`.

A missing or garbled noise file at a corner with noise data fails with its path, and so does a pin that neither file gives margins for. CI writes the report again into build/ and fails where it differs from the committed one anywhere but in the commit it names, so the committed report follows lib/.

`fogline check-twins` (`make check-twins`, run in CI) judges one comparison against ngspice. It bisects the failing height of one arc state, kind, width and load directly in both libraries, with the noise check's deck, and requires each of the report's two heights within 5 % or 15 mV of its direct run, because the two errors add and a bound on their difference would be twice as loose. The report's difference must also have the direct difference's sign wherever that difference is larger than the two bounds together. On hd and hdll a21oi_2 A1 with A2 high and B1 low, a 100 ps rise glitch into 0.5 fF, `make check-twins` at ce3a4c3 gave 1.0005 and 1.0643 V from the report against 1.0002 and 1.0644 V from the bisections. The direct difference of 64.2 mV lies within the two bounds together (103.2 mV), so its sign was not judged there. No reference glitch of the report at ce3a4c3 is that far apart in the two libraries: the largest difference, +138 mV on o22ai_1 B1 with A1 high and A2 and B2 low (rise kind, 0.5 fF, 1.495 against 1.632 V), lies within its bounds of 156 mV. The sign rule is therefore covered by its unit tests alone.

