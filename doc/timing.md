# Timing method

Fogline measures every sensitising state of every arc on its own, refines a per-cell grid until linear interpolation between grid points agrees with direct runs, and then writes one timing group per output edge and group of states that agree. This note describes how, with the figures that the runs in reports/characterisation.md produced.

## States and timing groups

`logic` finds, for each input pin and output, the side-input vectors under which the output follows the pin. Each vector is a sensitising state, and each state is simulated separately. States differ a lot: on hd a21oi_2 at tt, B1 to Y rising differs by up to 312 ps (39 %) between its three states, and o22ai_1's states differ by over 100 ps (reports/characterisation.md, "Spread of sensitising states"). A single worst-state table would make minimum paths far too slow, so states are grouped per output edge. The slowest state seeds a group, and every other state joins it when its delay and slew agree within 2.5 % or 1 ps at every grid point. A group is written as a timing group holding only that edge's tables (`cell_rise` and `rise_transition`, or the fall pair), with `when` the OR of its states and, at each grid point, the delay and slew of the state that is slowest there. The remaining half of the 5 % bound is left to interpolation.

Internal energy is written per related pin and output edge, the largest over the pin's states, on every other grid point. Leakage is measured for every input vector from an operating point. Pin capacitance is the charge drawn from an ideal ramp source over the swing, the largest over the pin's sensitising states, with the output at the lightest grid load.

## Benches

decks/nldm.sp holds one state of one arc. Its `.control` block runs each grid point as two transients, one per input edge, each started from the DC state before the edge. Running both edges in one transient let the first edge leave charge on the inner nodes of a stack. With such tables, signoff's arcs check found o22ai_1's light-load slews up to 4.8 % below its own runs at grid points; run from DC, the grid points agree within about 0.1 %. The input is a straight ramp whose 0 to 100 % time is the table transition times the library's slew derate divided by the 20 to 80 % span. Delay is taken between the 50 % points and transition between 20 and 80 % divided by the derate, all from the kit's header. Each transient must end with the output within 2 % of its rail or the unit fails.

The time step follows the fastest output edge that the probe predicts at that load, or a tenth of the input ramp when that is longer, divided by 25 and kept between 0.5 and 50 ps. In a probe with this deck on hd a21oi_2 B1 at tt, a 10 ps step against 0.5 ps moved a 568 ps delay by under 0.01 %, and a 50 ps step on a 300 ps output edge moved its slew by under 0.5 %. A deck holds eight grid points, a fixed count, so the decks and the cache do not depend on the number of workers.

Every run folder's .spiceinit sets one thread and `ngbehavior=hsa`, as the kit's spinit and the sign-off's own runs do. The plan had left HSPICE compatibility out because it moved an einvp_8 delay by only 0.4 %. On hdll at ss_n40C_1v44 it matters: signoff's arcs check found every hdll cell's rising outputs 6 to 9 % slower than our tables there, and the same a21oi_2 A1 delay at 17.5 fF came out 524 ps without it and 569 ps with it (0.6 % apart at tt_025C_1v80). The .spiceinit text is part of the cache key.

## Grid

Both axes start with 6 geometric points: transitions from 5 ps to 1.5 ns, loads from 0.5 fF to the load at which the weakest output edge reaches a 1.5 ns transition. That load comes from a probe at 10 and 60 fF, whose two output transitions give a straight line per edge.

Each refinement round simulates the centre of every grid cell and the midpoints of each axis along the diagonal and the last row and column, for every state. Where bilinear interpolation misses a probe by more than 2.5 % or 1 ps, the probe's interval is a candidate, and each round adds the one transition and the one load with the largest excess. Probes of cells that no new point split are kept from the round before. Refinement stops when no probe misses, at 12 points per axis, or when the next points would take the cell's file past its budget.

## File budget

A cell's Liberty file must stay under 50 KB. The budget for timing is that limit less a reserve for the noise data that CELL.lib will carry: an immunity table of the two in-rail kinds (12 widths by 3 loads) per arc, and per input pin the four curves' coefficients and the DC margins. Before characterisation the worst case (every state its own group on each edge, every value seven characters) must fit at the initial 6 by 6 grid, which tests/size.rs checks for every first-set cell at every corner. During refinement the file is written in memory with the new row and column copied from their neighbours, and a point that would pass the budget is not added. o22ai_1, with 21 and 22 timing groups, stops at 9 by 9 in both libraries.

## Check between grid points

After the last round every timing group is compared with the direct runs of all its states at all probes. A group that misses one by more than 5 % or 2 ps is left out of the written library, listed in lib/LIB/CORNER/CELL.left_out with its measured error, and carried on signoff/pending as a `fogline:left-out` row. CI fails when the rows and the files disagree.
