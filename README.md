# Fogline

Fogline characterises standard cells of sky130_fd_sc_hd and sky130_fd_sc_hdll from the kit's transistor netlists alone. It finds each cell's logic, arcs and sensitising states at switch level, measures NLDM timing, energy, pin capacitance and leakage in ngspice, and writes Liberty that OpenSTA and Yosys read. Of static noise, the receiver's thresholds, DC margins, DC failing heights, immunity curves along a refined load axis, the timing groups' immunity tables (judged as a consumer reads them, and left out where they miss) and propagated bumps of the rise and fall kinds are built at tt_025C_1v80 (doc/noise.md). No propagation table holds its bound yet at the centres of its grid cells and between its rows, so none is written. A glitch fails when the cell's output crosses the receiving inv_1's VIL max while it should be low, or its VIH min while it should be high. Each immunity curve is fitted to height = height_coefficient + area_coefficient / (width - width_coefficient), with the fit from the levenberg-marquardt crate on nalgebra. The beyond-rail kinds and the 20 mV playback of Fogline specification section 5.2 come next. The built curves already miss that playback wherever their error against direct runs passes 20 mV, which the bound of section 5.1 allows. In the noise check of hd a21oi_2 at every load (`fogline check-noise` at ac66332 on the committed files), 28 of 980 arc-curve heights lay more than 20 mV from the direct bisection, up to 59.0 mV (A2 with A1 high and B1 low, rise kind, at 581.3 ps and 140.7 fF: 1.4341 V on the curve, 1.3751 V in ngspice), so a glitch 20 mV under the curve fails there. signoff/pending lists everything not built yet, and every table left out with its measured error.

## Set-up and the two commands

The machine needs Rust (cargo), ngspice, OpenSTA (`sta`), Yosys, GNU make, and the process kits under `$PDK_ROOT` (default /opt/pdk): sky130A with sky130_fd_sc_hd, and sky130_fd_sc_hdll. Sign-off needs the machine's `signoff` command.

Characterise the cells built so far (cells/first_cells.toml: the combinational, three-state and storage cells of the first set and its support cells, both libraries, all three corners) and merge them.

    make all merge

Run the tests:

    make test

Every unit (library, corner, cell) is also a file target of its own, lib/LIB/CORNER/CELL.lib, built in its own folder under build/units, so units run in parallel on one machine or through a site's scheduler with make's own job control (`SHELL` running each recipe through the scheduler's launcher, such as Slurm's `srun`):

    make -j8 units WORKERS=1
    make -j200 units WORKERS=1 SHELL="srun --ntasks=1 bash"

`.ci/run` runs the tests, characterises the CI sample (cells/ci_sample.toml) afresh into build/fresh, merges lib/ into build/lib, maps a small design onto every merged library with Yosys, runs the three-state check on hd einvp_8, the constraint check on hd dfrtp_1 and the noise check on its fixed list at tt_025C_1v80, runs the path check on hd and hdll at tt_025C_1v80, compares reports/twins.md with what `make twins` writes and runs the twin check, runs `signoff run` on signoff/hd.toml and signoff/hdll.toml, and writes the error tables and histograms into build/reports. It prints signoff/pending last.

## Sign-off

The project's sign-off is the machine's `signoff` command, configured in signoff/hd.toml and signoff/hdll.toml, which include the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which names every cell, corner and part not built yet.

## Netlist checks

Every command that loads a cell checks it before anything is simulated, and `fogline netlist` writes a subcircuit only once it has passed these checks and the logic analysis. The rails are the subcircuit's ports in the roles the kit's pg_pins give them (VPWR and VGND as supplies, VPB and VNB as the wells), and a cell whose ports lack one of them fails with its file and line. A port listed twice, two devices of one name, and sa, sb or sd that is not positive fail where they are read. A line ends where ngspice ends it: at `;` or `//` anywhere, and at a `$` that starts the line or follows a blank. Every node that is not a port must touch at least two device terminals, one of them a channel (a drain, a source, or an end of a kit resistor or diode), and no gate may sit on its own device's source or drain. Each device's bulk must be the well of its polarity, and its width per finger and its length must lie together inside one bin of its model, with the bins read from the model files that the corner includes. A device multiplier must be a whole number up to 1000 and sa, sb and sd at most 100 um, limits that no drawn cell comes near. A logic error names the devices that conduct each way, or the nodes and devices of the loop, before it says what is not characterised, and a nearest-drive stand-in is printed on stderr by every command that makes it and listed in the characterisation record. tests/mutation.rs applies 400 single changes, drawn with a fixed seed, to cut-down copies of both kit netlists in tests/fixtures/, and lists by kind every change that neither fails with one clear line nor leaves the function, arcs and devices as they were.

The ngspice cache is keyed by the deck, the ngspice version, the run folder's .spiceinit and the SHA-256 of every model file that the corner's includes reach, followed to the end, so an edit to any model file misses the cache whatever its size.

## Written files

Every written CELL.lib and CELL.noise.lib is read back through the same checks before merge, a check or a query uses it: every number finite, every index strictly increasing, every table and row as long as its index, no timing group twice (in a noise file, no curve twice for one pin, state, kind and load), no capacitance, leakage or transition below zero, and each arc curve's coefficients inside their bounds (area at least zero, height at most the DC failing height, width at most the narrowest failing width). An error names the file, the line and the cell. `fogline merge` reads and checks every file of a library and corner before it writes anything.

## Mapping check

`make map` maps our own design tests/cases/designs/counter.v (a 4-bit counter and a 4-bit shift register with an active-low asynchronous reset, and some logic between them) onto every merged library under build/lib with `fogline check-map`. For one library the command is

    fogline check-map --liberty build/lib/hd/tt_025C_1v80/fogline_hd__tt_025C_1v80.lib --design tests/cases/designs/counter.v

It runs tcl/map.tcl in Yosys (synth, dfflibmap and abc with the library, then stat) and keeps the log as build/map/LIBRARY/TOP.log. The check fails when Yosys exits with an error, when any log line contains "warning:" or "error" in any case, when a cell that is not in the library is left (such as `$_DFF_PN0_` or any other internal `$` cell), when the register bits before mapping differ in number from the library's flip-flops and latches after, or when the stat sections cannot be found or read. On success it prints the mapped cells by type. The counter's registers map to dfrtp_1.

The flow leaves ABC's scorr out of its script, because the flip-flops stay outside ABC and scorr would only print a warning that the network is combinational. Warnings are never filtered. The kit's own Liberty fails the check on ABC's warning about its multi-output cells (fa, ha), although its cells map the counter completely.

## Other targets

| Target | What it does |
|---|---|
| `make lib LIB=hd CORNER=tt_025C_1v80 CELL=a21oi_2` | one cell of one library at one corner into lib/LIB/CORNER/CELL.lib |
| `make all LIST=cells/first_set.toml` | every unit of a cell list, with the characterisation record |
| `make units LIST=cells/first_set.toml` | every unit of a cell list as its own file target, each in its own build folder |
| `make merge` | build/lib/LIB/CORNER/fogline_LIB__CORNER.lib from lib/ |
| `make fresh` | the CI sample into build/fresh/lib |
| `make signoff` | merge, then both sign-off runs |
| `make report` | reports/errors.md and reports/histograms/ from the last sign-off runs |
| `make map` | the mapping check of tests/cases/designs/counter.v on every merged library |
| `make check-paths` | the path check of doc/timing.md on hd and hdll at tt_025C_1v80: our designs counter.v and adder.v mapped with Yosys, their 3 longest and 2 shortest flop-to-flop paths timed by OpenSTA with a SPEF of the mapped wires and the SDF read back, and each path run in ngspice |
| `make check-paths-all` | the same on every merged library, recorded in reports/paths.md; a release job outside CI |
| `make twins` | reports/twins.md and its plots in reports/twins/, hd against hdll from the committed files of lib/ |
| `make check-twins` | one comparison of the twin report (hd and hdll a21oi_2 A1, rise kind, 100 ps, 0.5 fF) against direct bisections in both libraries |
| `make check-noise` | the noise check of doc/noise.md on CI's fixed list at tt_025C_1v80 (hd a21oi_2 at every load, hdll a21oi_2 and mux2i_1 S in both libraries at the lightest, the propagation of a21oi_2 A1 and B1 in both and of hd mux2i_1 A0), from the copies that merge writes back |
| `make check-noise-all` | the noise check on every curve and propagation table of every cell with a noise file, at every load; a release job outside CI |
| `make check-constraint LIB=hd CORNER=tt_025C_1v80` | one setup and one hold value of lib/LIB/CORNER/dfrtp_1.lib against a direct sweep of the data offset in ngspice, and the recovery and removal values against direct bisections after a clock idle from the DC point and after a clock pulse during reset |
| `make check-tristate LIB=hd CORNER=tt_025C_1v80` | every three_state_disable table of lib/LIB/CORNER/einvp_8.lib run again in ngspice at a grid point and between points, and Z's capacitance against a small-signal second method |

`fogline noise query a21oi_2 A1 --library hd --corner tt_025C_1v80 --kind rise --width 100 --when "A2&!B1"` gives the failing height of a 100 ps glitch on A1 with A2 high and B1 low, from the arc curve of that state, else the pin curve, else the DC margin (doc/noise.md). Without `--when` it answers the least of A1's arc curves over every state at that load and names the state that gave it, and takes the pin curve only where CELL.noise.lib holds no arc curve of that pin and kind. A state in which the pin moves no output of the written function, and a width that is not above zero, are refused. A load outside the written loads is answered at the nearest of them, and a note on stderr says so. The curves were measured with the method's glitch, a trapezoid with 20 ps edges whose narrowest form is the 20 ps triangle, and the answers hold for such glitches. A glitch narrower than that triangle, with faster edges, lies outside the characterised range and is not known to be immune, whatever the answer.

`fogline noise propagate a21oi_2 A1 --library hd --corner tt_025C_1v80 --kind rise --height 0.4 --width 100 --load 5` gives the bump that a 0.4 V, 100 ps glitch on A1 leaves on Y into 5 fF, its height and its width at half height, the largest over A1's states, or says that the glitch fails where it lies above the least of A1's arc curves. An arc and kind left out of the noise file is refused, and the file's CELL.left_out or first comment says why.

`fogline netlist --library hdll --cell dfrtp_1 --out signoff/netlists/sky130_fd_sc_hdll__dfrtp_1.sp` writes the subcircuit that the benches simulate, after the CDL normaliser. The hdll sign-off simulates that file for dfrtp_1 through the `netlist` key of its `[[cell]]`, and tests/netlists.rs fails when the committed file differs from what the command writes.

`fogline logic --library hd --cell o22ai_1` prints a cell's discovered function and its arcs with their `when` states; for a storage cell such as dfrtp_1 it prints the ff group found from the netlist and the sequential timing groups with their states over the stored state IQ.

## Twin report

`make twins` writes reports/twins.md, the reliability group's comparison of each sky130_fd_sc_hdll cell with its sky130_fd_sc_hd twin, from the committed files of lib/ (doc/noise.md, Twin report). It simulates nothing, and CI fails when the committed report differs from what the command writes. The report lists first the glitches where hdll fails lower than hd by more than the noise bound, then a summary per cell, the DC margins at every corner, the failing heights of every arc state at 50 ps to 2 ns and at 0.5 and 10 fF, and the propagated bump of one reference glitch. A row of the immunity tables reads like this:

    | A1-Y | A2&!B1 | rise | 0.5 fF | 1.250 / 1.345 (+95) | 1.000 / 1.064 (+64) | ... | [plot](twins/a21oi_2_A1_Y_A2_nB1.svg) |

A rise glitch on A1 of a21oi_2, with A2 high and B1 low and 0.5 fF on Y, fails from 1.250 V in hd and 1.345 V in hdll when it is 50 ps wide, so hdll needs 95 mV more; at 100 ps the two are 1.000 and 1.064 V. A positive difference means hdll is the more immune. "none fails" stands where no glitch within the rails fails that library's cell. The plot beside it draws both libraries' curves of both kinds for that state against width.

## Layout

| Path | Contents |
|---|---|
| src/main.rs | the command line: arguments, then one call into the library |
| src/cells.rs, src/kit.rs | cell lists and nearest-drive stand-ins; kit paths, corners, the kit's Liberty header, model files |
| src/netlist/ | the nom grammar of SPICE and CDL, the CDL normaliser, validation against the model bins |
| src/logic/ | switch-level evaluation, storage recognition, arcs and sensitising states, Liberty expressions |
| src/run/ | deck rendering from decks/, the ngspice runner with its cache, the bench context of a unit |
| src/noise/ | receiver and DC margins, the immunity search along the load axis, the fit, immunity tables, the query, and propagation/ (the table and its reading, its decks, its refinement) |
| src/liberty/ | the Liberty syntax tree with its reader and printer, the checks of a written file, the characterised cell, the writer, the file budget, merge |
| src/characterise/ | the unit pipeline, grids and refinement, edge measurement, then one file a bench kind (nldm, three_state, storage, constraint, capacitance, leakage, energy) |
| src/check/ | what the own checks share, then one file a check (three_state, constraint, noise, mapping, twins), constraint/release.rs (the recovery and removal bisections of the constraint check), and paths/ (the ngspice benches of the path check, and OpenSTA's side in sta.rs) |
| src/report/ | error tables and histograms from the sign-off runs, the twin report, and the plots of both (plotters, SVG) |
| decks/ | ngspice deck templates |
| tcl/ | the Yosys mapping script and the OpenSTA script of the path check |
| cells/ | cell lists, and signoff_misses.toml: timing groups left out on the sign-off's word |
| lib/ | committed per-cell Liberty (CELL.lib) and, at the immunity corners, the arc curves (CELL.noise.lib), generated by `make all` |
| signoff/ | sign-off configurations, locked limits, pending list, and netlists/: subcircuits the sign-off simulates in place of the kit's, written by `fogline netlist` |
| tests/ | integration tests, own inputs in tests/cases (netlists, and designs for the mapping check), cut-down kit netlists in tests/fixtures, planted faults in tests/faults |
| doc/ | design review table and method notes (timing.md, noise.md) |
| reports/ | run records: characterisation (reports/characterisation.md for the whole first set; reports/noise_characterisation.md for the last noise run, `make all LIST=cells/noise_cells.toml REPORT=reports/noise_characterisation.md`, which wrote the seven combinational and support cells at tt_025C_1v80), CI time, timing errors with histograms, the twin report with its plots (reports/twins.md, reports/twins/) |

The src/ folders follow the data flow, and a stage imports only the stages above it in this table (main.rs aside), so the tree has no circle. Two rules sit on top of that order: src/liberty/syntax.rs (the Liberty language) and src/liberty/reader.rs (the checks of a written file) import nothing of ours but the language and may be used by any stage, such as the kit reading its header or the query its files, and a check never imports from src/characterise/, as it judges written files. The Liberty writer sits below the characteriser because refinement sizes each file with it, so the characterised cell's types live in src/liberty/cell.rs. tests/layout.rs fails on any other import.
