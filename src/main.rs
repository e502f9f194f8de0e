use anyhow::{Context, Result, bail};
use clap::{Parser, Subcommand};
use std::path::{Path, PathBuf};

use fogline::cells::{self, CellList};
use fogline::kit::{self, Header, Kit, Library};
use fogline::liberty::{self, Units};
use fogline::logic;
use fogline::netlist;
use fogline::run::{self, Runner};
use fogline::timing::{Characteriser, GRID_POINTS};

#[derive(Parser)]
#[command(name = "fogline", about = "Standard-cell characterisation from the kit's transistor netlists")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Characterise one cell of one library at one corner
    Lib {
        #[arg(long)]
        library: String,
        #[arg(long)]
        corner: String,
        #[arg(long)]
        cell: String,
        #[arg(long, default_value = "lib")]
        out: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        #[arg(long)]
        workers: Option<usize>,
        /// Timing groups left out on the sign-off's word
        #[arg(long, default_value = "cells/signoff_misses.toml")]
        misses: PathBuf,
        /// The cell list whose immunity corners say whether immunity curves are measured
        #[arg(long, default_value = "cells/first_cells.toml")]
        list: PathBuf,
    },
    /// Characterise every unit of a cell list
    All {
        #[arg(long)]
        list: PathBuf,
        #[arg(long, default_value = "lib")]
        out: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        #[arg(long)]
        workers: Option<usize>,
        /// Markdown record of every unit: groups, grid, size, transients and CPU time
        #[arg(long)]
        report: Option<PathBuf>,
        /// Timing groups left out on the sign-off's word
        #[arg(long, default_value = "cells/signoff_misses.toml")]
        misses: PathBuf,
    },
    /// Merge the per-cell files of one library and corner into one library
    Merge {
        #[arg(long)]
        library: String,
        #[arg(long)]
        corner: String,
        #[arg(long, default_value = "lib")]
        from: PathBuf,
        #[arg(long, default_value = "build/lib")]
        out: PathBuf,
    },
    /// Error tables and histograms from the sign-off runs of both libraries
    Report {
        #[arg(long, default_value = "build/signoff")]
        signoff: PathBuf,
        #[arg(long, default_value = "reports")]
        out: PathBuf,
    },
    /// Run every three_state_disable table of a written cell again in ngspice, at one grid point
    /// and one point between, and compare the disabled capacitance with a second method
    CheckTristate {
        #[arg(long)]
        library: String,
        #[arg(long)]
        corner: String,
        #[arg(long)]
        cell: String,
        #[arg(long, default_value = "lib")]
        from: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        #[arg(long)]
        workers: Option<usize>,
    },
    /// Compare one setup and one hold value of a written storage cell with a direct sweep of the
    /// data offset in ngspice
    CheckConstraint {
        #[arg(long)]
        library: String,
        #[arg(long)]
        corner: String,
        #[arg(long)]
        cell: String,
        #[arg(long, default_value = "lib")]
        from: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        #[arg(long)]
        workers: Option<usize>,
    },
    /// Compare a written cell's arc curves with direct bisections at unseen widths, and its pin
    /// curves with every state of the function
    CheckNoise {
        #[arg(long)]
        library: String,
        #[arg(long)]
        corner: String,
        #[arg(long)]
        cell: String,
        /// the pins to judge, all when none is given
        #[arg(long, value_delimiter = ',')]
        pins: Vec<String>,
        /// judge only each state's lightest loads, this many, and the intervals between them;
        /// every load when not given
        #[arg(long)]
        loads: Option<usize>,
        /// merged libraries, whose cells/ folders hold the per-cell files written back by merge
        #[arg(long, default_value = "build/lib")]
        from: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        #[arg(long)]
        workers: Option<usize>,
    },
    /// Map a design onto a library with Yosys and fail on any warning or cell not of the library
    CheckMap {
        #[arg(long)]
        liberty: PathBuf,
        #[arg(long)]
        design: PathBuf,
        #[arg(long)]
        top: Option<String>,
    },
    /// Print a cell's discovered function and arcs
    Logic {
        #[arg(long)]
        library: String,
        #[arg(long)]
        cell: String,
    },
    /// Static noise questions answered from the written files
    Noise {
        #[command(subcommand)]
        command: NoiseCommand,
    },
    /// Write the subcircuit that the benches simulate, after normalisation, for the sign-off
    Netlist {
        #[arg(long)]
        library: String,
        #[arg(long)]
        cell: String,
        #[arg(long)]
        out: PathBuf,
    },
}

#[derive(Subcommand)]
enum NoiseCommand {
    /// The failing glitch height of a pin at a width and load: from the arc curve of the given
    /// state where there is one, else the pin curve, else the DC margin
    Query {
        cell: String,
        pin: String,
        #[arg(long)]
        library: String,
        #[arg(long)]
        corner: String,
        /// rise (the pin rests low) or fall (it rests high)
        #[arg(long)]
        kind: String,
        /// glitch width at half height, in ps
        #[arg(long)]
        width: f64,
        /// output load in fF
        #[arg(long, default_value_t = 0.5)]
        load: f64,
        /// the side inputs' state, as a `when` of CELL.noise.lib (such as "A2&!B1")
        #[arg(long)]
        when: Option<String>,
        #[arg(long, default_value = "lib")]
        from: PathBuf,
    },
}

fn main() {
    let cli = Cli::parse();
    let outcome = match cli.command {
        Command::Lib { library, corner, cell, out, build, workers, misses, list } => {
            let immunity = match CellList::read(&list) {
                Ok(list) => list.immunity_corners.contains(&corner),
                Err(e) => fail(e),
            };
            let unit = cells::Unit { library: match Library::parse(&library) {
                Ok(l) => l,
                Err(e) => fail(e),
            }, corner, cell, immunity };
            let command = format!("fogline lib --library {library} --corner {} --cell {}", unit.corner, unit.cell);
            cells::SignoffMisses::read(&misses)
                .and_then(|misses| characterise(&unit, &out, &build, workers, &command, &misses))
                .map(|_| ())
        }
        Command::All { list, out, build, workers, report, misses } => {
            cells::SignoffMisses::read(&misses).and_then(|misses| all(&list, &out, &build, workers, report.as_deref(), &misses))
        }
        Command::Merge { library, corner, from, out } => merge(&library, &corner, &from, &out),
        Command::Logic { library, cell } => print_logic(&library, &cell),
        Command::Noise { command: NoiseCommand::Query { cell, pin, library, corner, kind, width, load, when, from } } => {
            noise_query(&cell, &pin, &library, &corner, &kind, width * 1e-12, load * 1e-15, when.as_deref(), &from)
        }
        Command::Netlist { library, cell, out } => write_netlist(&library, &cell, &out),
        Command::CheckMap { liberty, design, top } => fogline::mapping::check_map(&liberty, &design, top.as_deref()),
        Command::CheckTristate { library, corner, cell, from, build, workers } => {
            check_tristate(&library, &corner, &cell, &from, &build, workers)
        }
        Command::CheckNoise { library, corner, cell, pins, loads, from, build, workers } => {
            check_noise(&library, &corner, &cell, &pins, loads, &from, &build, workers)
        }
        Command::CheckConstraint { library, corner, cell, from, build, workers } => {
            check_constraint(&library, &corner, &cell, &from, &build, workers)
        }
        Command::Report { signoff, out } => {
            let heading = format!(
                "Generated by `fogline report --signoff {} --out {}` at commit {} from the `signoff run` results of signoff/hd.toml and signoff/hdll.toml found there.",
                signoff.display(),
                out.display(),
                commit()
            );
            fogline::report::write(&signoff, &["hd", "hdll"], &out, &heading)
        }
    };
    if let Err(error) = outcome {
        fail(error);
    }
}

fn fail(error: anyhow::Error) -> ! {
    eprintln!("fogline: {error:#}");
    std::process::exit(1);
}

fn workers_or_cores(workers: Option<usize>) -> usize {
    workers.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1))
}

pub struct Loaded {
    subckt: netlist::Subckt,
    substitutions: Vec<String>,
}

fn load_cell(kit: &Kit, library: Library, cell: &str) -> Result<Loaded> {
    let path = kit.netlist(library);
    let all = netlist::parse_file(&path)?;
    let names: Vec<&str> = all.iter().map(|s| s.name.as_str()).collect();
    let resolved = cells::resolve(library, cell, &names)?;
    let mut substitutions = Vec::new();
    if let Some(note) = resolved.substitution {
        substitutions.push(note);
    }
    let mut subckt = netlist::find(&all, &resolved.kit_name)?.clone();
    if library == Library::Hdll {
        for change in netlist::normalise_cdl(&mut subckt) {
            substitutions.push(format!(
                "{} device {}: {} becomes {} ({})",
                change.cell, change.device, change.from, change.to, change.reason
            ));
        }
    }
    netlist::validate(&subckt, size_ranges(kit)?)?;
    Ok(Loaded { subckt, substitutions })
}

/// The model bins' size ranges, read once a run: the kit's typical section includes the same
/// device models as every other.
fn size_ranges(kit: &Kit) -> Result<&'static netlist::SizeRanges> {
    static RANGES: std::sync::OnceLock<netlist::SizeRanges> = std::sync::OnceLock::new();
    if let Some(ranges) = RANGES.get() {
        return Ok(ranges);
    }
    let ranges = netlist::size_ranges(&kit.model_lines("tt")?)?;
    Ok(RANGES.get_or_init(|| ranges))
}

struct Summary {
    row: String,
    spreads: Vec<String>,
    margins: Vec<String>,
    substitutions: Vec<String>,
}

/// What every bench of one cell at one corner needs from the kit.
struct Prepared {
    kit: Kit,
    corner: kit::Corner,
    header: Header,
    models: Vec<String>,
    loaded: Loaded,
    logic: logic::CellLogic,
}

fn prepare(library: Library, corner: &str, cell: &str) -> Result<Prepared> {
    let kit = Kit::from_env();
    let corner = kit::corner(corner)?;
    let header = Header::read(&kit.liberty(library, &corner.name))?;
    if !header.ramp_waveform {
        bail!("the kit's driver waveform at {} is not a straight ramp, which every bench assumes", corner.name);
    }
    let models = kit.model_lines(&corner.section)?;
    let loaded = load_cell(&kit, library, cell)?;
    for note in &loaded.substitutions {
        eprintln!("substitution: {note}");
    }
    let logic = logic::analyse(&loaded.subckt)?;
    Ok(Prepared { kit, corner, header, models, loaded, logic })
}

fn characterise(
    unit: &cells::Unit,
    out: &Path,
    build: &Path,
    workers: Option<usize>,
    command: &str,
    misses: &cells::SignoffMisses,
) -> Result<Summary> {
    let Prepared { kit, corner, header, models, loaded, logic } = prepare(unit.library, &unit.corner, &unit.cell)?;
    let runner = Runner::new(build, workers_or_cores(workers), &kit::model_files(&models))?;
    let cpu_before = run::children_cpu_seconds()?;
    let units = Units::of(&header);
    let area = kit::lef_area(&kit.lef(unit.library), &loaded.subckt.name)?;
    let library_name = format!("fogline_{}__{}", unit.library.name(), unit.corner);
    let mut comment = format!("Generated by {command}; every table is from fogline's own ngspice runs");
    for note in &loaded.substitutions {
        comment.push_str(&format!("; substitution: {note}"));
    }
    if !logic.three_state.is_empty() {
        comment.push_str(&format!(
            "; three_state_disable delays run from the related pin's delay threshold until the output has moved {:.0} % of VDD from its driven level, pulled by {:.0} kohm to the other rail, a resistor that moves the output once the driver is off and leaves the driven level within twice that share of its rail at every corner",
            fogline::timing::DISABLE_SHARE * 100.0,
            fogline::timing::DISABLE_PULL_OHMS / 1e3
        ));
    }
    // the comment's own bytes with its /* */ and line end
    let comment_bytes = comment.len() + 6;
    // the noise data the file will carry, known before the timing refinement shares out the rest
    let noise = std::cell::RefCell::new(liberty::NoiseParts::default());
    let file_bytes = |grid: &fogline::timing::Grid, groups: &[fogline::timing::TimingGroup]| {
        let parts = noise.borrow();
        // with immunity tables, room in the comment to say they are compact
        let note = if parts.curves.is_empty() { 0 } else { liberty::COMPACT_TABLES_NOTE.len() };
        liberty::timing_bytes(&library_name, &header, &loaded.subckt.name, area, &logic, grid, groups, &parts) + comment_bytes + note
    };
    let characteriser = Characteriser {
        cell: &loaded.subckt,
        netlist: netlist::to_spice(&loaded.subckt),
        models,
        corner: &corner,
        header: &header,
        logic: &logic,
        runner: &runner,
        axis_limit: fogline::timing::AXIS_LIMIT,
        file_bytes: &file_bytes,
        byte_budget: liberty::FILE_LIMIT,
    };

    // Noise first: DC margins against inv_1 of the same library and corner as the receiver,
    // and immunity at the list's immunity corners for cells whose pins all have a static state
    let noise_cpu_before = run::children_cpu_seconds()?;
    let inverter = load_cell(&kit, unit.library, "inv_1")?;
    let receiver = fogline::noise::receiver(&inverter.subckt, &characteriser.models, &corner, &runner)
        .with_context(|| format!("receiver thresholds of {} {}", unit.library.name(), unit.corner))?;
    let transfers = characteriser
        .transfers(receiver)
        .with_context(|| format!("transfer curves of {} {} {}", unit.library.name(), unit.corner, unit.cell))?;
    let immunity = if unit.immunity && logic.ff.is_none() && logic.three_state.is_empty() {
        let max_load = characteriser.probe_max_load()?.max_load;
        characteriser
            .immunity(receiver, &transfers, max_load)
            .with_context(|| format!("immunity curves of {} {} {}", unit.library.name(), unit.corner, unit.cell))?
    } else {
        fogline::immunity::Immunity::default()
    };
    let curves = immunity.curves.clone();
    // Refinement shares out the budget less the margins, the pin curves and the immunity tables
    // in their compact form; the whole tables replace them afterwards where the file still fits
    // (doc/noise.md).
    *noise.borrow_mut() = liberty::NoiseParts {
        margins: fogline::noise::least_margins(&transfers),
        pin_curves: fogline::immunity::pin_curves(&curves)?,
        curves: curves.clone(),
    };
    let noise_cpu = run::children_cpu_seconds()? - noise_cpu_before;
    let noise_transients = immunity.transients;

    // the initial grid must fit however the states group; refinement then keeps to the budget
    liberty::axis_budget(&loaded.subckt.name, &logic, &header, GRID_POINTS, GRID_POINTS, &noise.borrow())?;
    let mut timing = characteriser
        .characterise()
        .with_context(|| format!("characterising {} {} {}", unit.library.name(), unit.corner, unit.cell))?;
    let unit_name = format!("{}/{}/{}", unit.library.name(), unit.corner, unit.cell);
    fogline::timing::leave_out_signoff_misses(&unit_name, &logic, &mut timing, &misses.group)?;
    {
        let parts = noise.borrow();
        timing.margins = parts.margins.clone();
        timing.pin_curves = parts.pin_curves.clone();
        timing.curves = curves.clone();
    }
    let mut margins = vec![format!(
        "receiver {} | VIL max {:.4} V, VIH min {:.4} V",
        inverter.subckt.name, receiver.vil_max, receiver.vih_min
    )];
    for margin in &timing.margins {
        margins.push(format!(
            "{} | VIL {:.4} V when {}, VIH {:.4} V when {}",
            margin.pin,
            margin.vil,
            show_state(&margin.vil_state),
            margin.vih,
            show_state(&margin.vih_state)
        ));
    }
    for transfer in &transfers {
        margins.push(format!(
            "{}-{} when {} | DC failing height {:.4} V rise, {:.4} V fall",
            transfer.pin,
            transfer.output,
            show_state(&transfer.state),
            transfer.rise_height,
            transfer.fall_height
        ));
    }
    for line in &immunity.record {
        margins.push(format!("load axis | {line}"));
    }
    // every curve on stderr; in the record one line for each state and kind over its loads
    let mut curve_lines = Vec::new();
    for curve in &curves {
        let what = format!("{}-{} when {} {} at {:.2} fF", curve.pin, curve.output, show_state(&curve.state), curve.kind.name(), curve.load * 1e15);
        match &curve.fit {
            Some(fit) => curve_lines.push(format!(
                "{what}: narrowest failing width {:.1} ps; height {:.4} V + {:.5} V ns / (width - {:.4} ns), largest residual {:.1} mV",
                curve.narrowest * 1e12,
                fit.height,
                fit.area,
                fit.width,
                fit.residual * 1e3
            )),
            None => curve_lines.push(format!("{what}: immune, full height passes up to {:.0} ns", fogline::immunity::WIDEST * 1e9)),
        }
    }
    let mut cases: Vec<(&str, &str, &logic::State, fogline::immunity::Kind)> = Vec::new();
    for curve in &curves {
        let case = (curve.pin.as_str(), curve.output.as_str(), &curve.state, curve.kind);
        if !cases.contains(&case) {
            cases.push(case);
        }
    }
    for (pin, output, state, kind) in cases {
        let members: Vec<&fogline::immunity::Curve> =
            curves.iter().filter(|c| c.pin == pin && c.output == output && &c.state == state && c.kind == kind).collect();
        let immune = members.iter().filter(|c| c.fit.is_none()).count();
        let (residual, at) = members
            .iter()
            .filter_map(|c| c.fit.map(|f| (f.residual, c.load)))
            .fold((0.0, 0.0), |worst, this| if this.0 > worst.0 { this } else { worst });
        let narrowest: Vec<f64> = members.iter().map(|c| c.narrowest * 1e12).collect();
        let transients: usize = members.iter().map(|c| c.transients).sum();
        let seconds: f64 = members.iter().map(|c| c.seconds).sum();
        margins.push(format!(
            "{pin}-{output} when {} {} | {} loads, {immune} immune; narrowest failing width {:.1} to {:.1} ps; largest residual {:.1} mV at {:.2} fF; {transients} transients and {seconds:.1} s of ngspice at the loads kept, {:.0} and {:.2} s a load",
            show_state(state),
            kind.name(),
            members.len(),
            narrowest.iter().copied().fold(f64::INFINITY, f64::min),
            narrowest.iter().copied().fold(0.0, f64::max),
            residual * 1e3,
            at * 1e15,
            transients as f64 / members.len() as f64,
            seconds / members.len() as f64
        ));
    }
    for ((pin, kind), fit) in &timing.pin_curves {
        margins.push(format!(
            "{pin} pin curve {} | height {:.4} V + {:.5} V ns / (width - {:.4} ns), lowered {:.1} mV under the least arc curve",
            kind.suffix(),
            fit.height,
            fit.area,
            fit.width,
            fit.residual * 1e3
        ));
    }
    let cpu = run::children_cpu_seconds()? - cpu_before;

    let whole = |timing: &fogline::timing::CellTiming| -> Result<liberty::syntax::Group> {
        let mut library = liberty::library_group(&library_name, &header)?;
        for group in liberty::cell_groups(&loaded.subckt.name, area, &logic, timing, &units)? {
            library.push_group(group);
        }
        Ok(library)
    };
    let mut library = whole(&timing)?;
    let with_tables = liberty::file_bytes(&comment, &library);
    if !timing.curves.is_empty() && with_tables >= liberty::FILE_LIMIT {
        timing.compact_tables = true;
        comment.push_str(liberty::COMPACT_TABLES_NOTE);
        library = whole(&timing)?;
        margins.push(format!(
            "immunity tables | compact: with every load and width the file would be {with_tables} bytes, at or over the limit of {}; every load's arc curves are in CELL.noise.lib",
            liberty::FILE_LIMIT
        ));
    }
    let path = out.join(unit.library.name()).join(&unit.corner).join(format!("{}.lib", unit.cell));
    use std::sync::atomic::Ordering::Relaxed;
    let tally = &runner.tally;
    let (least, largest) = timing.grid_range();
    eprintln!(
        "{} {} {}: {} groups, grids from {least} to {largest} of at most {}, {} transients in {} ngspice runs ({} more from cache), ngspice CPU {:.1} s",
        unit.library.name(),
        unit.corner,
        unit.cell,
        timing.groups.len(),
        characteriser.axis_limit,
        tally.transients.load(Relaxed),
        tally.runs.load(Relaxed),
        tally.cached_transients.load(Relaxed),
        cpu
    );
    if timing.repeated > 0 {
        eprintln!(
            "  {} transients crossed an output threshold more than once, timed at the last crossing: {}",
            timing.repeated,
            timing.repeated_at.join(", ")
        );
    }
    for line in &timing.refinement {
        eprintln!("  {line}");
    }
    for line in &timing.spreads {
        eprintln!("  {line}");
    }
    eprintln!("  worst error between grid points {:.2} of the arcs bound (5 % or 2 ps)", timing.worst_share);
    for line in &margins {
        eprintln!("  {}", line.replace(" | ", ": "));
    }
    for line in &curve_lines {
        eprintln!("  {line}");
    }
    let size = liberty::write_file(&path, &comment, &library)?;
    eprintln!("  wrote {} ({size} bytes)", path.display());
    let noise_path = path.with_extension("noise.lib");
    if curves.is_empty() {
        if noise_path.exists() {
            std::fs::remove_file(&noise_path)?;
        }
    } else {
        let noise = liberty::noise_file(&format!("{library_name}_noise"), &header, &loaded.subckt.name, &curves)?;
        let text = format!(
            "/* Generated by {command}: immunity arc curves per state, from fogline's own ngspice runs; not for STA tools */\n{}",
            liberty::syntax::write(&noise)
        );
        std::fs::write(&noise_path, &text).with_context(|| format!("writing {}", noise_path.display()))?;
        eprintln!("  wrote {} ({} bytes)", noise_path.display(), text.len());
    }
    if !timing.missing.is_empty() {
        eprintln!("  arcs with no timing group written: {}", timing.missing.join(", "));
    }

    // groups left out stand on signoff/pending by these rows until they pass
    let rows: Vec<String> = timing
        .left_out
        .iter()
        .map(|left| {
            let key = fogline::timing::left_out_key(&unit_name, &left.group);
            format!("{key} {}", left.what)
        })
        .collect();
    let misses = path.with_extension("left_out");
    if rows.is_empty() {
        if misses.exists() {
            std::fs::remove_file(&misses)?;
        }
    } else {
        let text = format!("# Generated by {command}: timing groups left out of the library\n{}\n", rows.join("\n"));
        std::fs::write(&misses, text)?;
        eprintln!("  {} timing groups left out, listed in {}", rows.len(), misses.display());
        for row in &rows {
            eprintln!("    {row}");
        }
    }

    Ok(Summary {
        row: format!(
            "| {} | {} | {} | {} | {least} | {largest} | {} | {} | {} | {} | {} | {:.1} | {:.2} | {} | {} | {} | {:.1} |",
            unit.library.name(),
            unit.corner,
            unit.cell,
            timing.groups.len(),
            size,
            tally.transients.load(Relaxed),
            timing.repeated,
            tally.runs.load(Relaxed),
            tally.cached_transients.load(Relaxed),
            cpu,
            timing.worst_share,
            timing.left_out.len(),
            if timing.missing.is_empty() { "none".to_string() } else { timing.missing.join(", ") },
            noise_transients,
            noise_cpu
        ),
        spreads: timing.spreads.clone(),
        margins,
        substitutions: loaded.substitutions.clone(),
    })
}

/// A state for the record, or "no side input" for a single-input cell.
fn show_state(state: &logic::State) -> String {
    if state.is_empty() { "no side input".to_string() } else { logic::when_of(state) }
}

fn commit() -> String {
    std::process::Command::new("git")
        .args(["describe", "--always", "--dirty"])
        .output()
        .ok()
        .map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string())
        .filter(|c| !c.is_empty())
        .unwrap_or_else(|| "unknown".to_string())
}

fn all(
    list_path: &Path,
    out: &Path,
    build: &Path,
    workers: Option<usize>,
    report: Option<&Path>,
    misses: &cells::SignoffMisses,
) -> Result<()> {
    let list = CellList::read(list_path)?;
    // the commit the run starts from, as later edits to the tree do not change this binary
    let commit = commit();
    let mut failures = Vec::new();
    let mut rows = Vec::new();
    let mut spreads = Vec::new();
    let mut margins = Vec::new();
    let mut substitutions = Vec::new();
    for unit in list.units() {
        let command = format!("fogline lib --library {} --corner {} --cell {}", unit.library.name(), unit.corner, unit.cell);
        match characterise(&unit, out, build, workers, &command, misses) {
            Ok(summary) => {
                rows.push(summary.row);
                for line in summary.spreads {
                    spreads.push(format!("| {} | {} | {} | {} |", unit.library.name(), unit.corner, unit.cell, line.replacen(": ", " | ", 1)));
                }
                for line in summary.margins {
                    margins.push(format!("| {} | {} | {} | {line} |", unit.library.name(), unit.corner, unit.cell));
                }
                for note in summary.substitutions {
                    substitutions.push(format!("| {} | {} | {} | {note} |", unit.library.name(), unit.corner, unit.cell));
                }
            }
            Err(error) => {
                eprintln!("fogline: {} {} {} failed: {error:#}", unit.library.name(), unit.corner, unit.cell);
                failures.push(format!("{} {} {}", unit.library.name(), unit.corner, unit.cell));
            }
        }
    }
    if let Some(path) = report {
        let mut text = format!(
            "# Characterisation record\n\nGenerated by `fogline all --list {} --report {}` at commit {commit}. CPU time is that of the ngspice processes; \"from cache\" counts transients whose deck was run before. Grids are those of the written timing groups, by point count. A repeated crossing is a transient whose output crossed one of its thresholds more than once; it is timed at the last crossing. The worst error between grid points is that of the written and left-out groups against direct runs. Immunity transients count those of every immunity search, cached or not, and noise CPU is that of the receiver, transfer and immunity runs of the unit, which is also in ngspice CPU.\n\n",
            list_path.display(),
            path.display()
        );
        text.push_str("| Library | Corner | Cell | Timing groups | Least grid | Largest grid | Bytes | Transients run | Repeated crossings | ngspice starts | From cache | ngspice CPU s | Worst between points, share of bound | Groups left out | Arcs with no group | Immunity transients | Noise CPU s |\n");
        text.push_str("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n");
        for row in &rows {
            text.push_str(row);
            text.push('\n');
        }
        text.push_str("\n## Spread of sensitising states\n\nThe largest difference of delay between two states of one arc and output edge, at any grid point.\n\n| Library | Corner | Cell | Arc and edge | Spread |\n|---|---|---|---|---|\n");
        for line in &spreads {
            text.push_str(line);
            text.push('\n');
        }
        text.push_str("\n## Substitutions\n\nA cell of the list missing from the kit is stood in for by the nearest drive, and a device that the kit's CDL draws otherwise than its SPICE is redrawn; each is printed on stderr by every command that makes it.\n\n| Library | Corner | Cell | Substitution |\n|---|---|---|---|\n");
        if substitutions.is_empty() {
            text.push_str("| none | | | |\n");
        }
        for line in &substitutions {
            text.push_str(line);
            text.push('\n');
        }
        text.push_str("\n## DC margins and failing heights\n\nThe receiver is inv_1 of the same library and corner, its thresholds the unity-gain points of its transfer curve. A pin's VIL is the lowest and its VIH the highest unity-gain input over its states. A DC failing height is measured from the rail the input rests on (ground for the rise kind, VDD for the fall kind) to the input level at which the output crosses the receiver's threshold. At the immunity corners, the load axis lines give each round's searches and transients (the midpoints' included) and each pin and kind's loads with its worst midpoint as a share of its limit (design review C4), and one line for each arc state and kind sums its curves at the loads kept; a deck's transients and time are shared out evenly over its loads. The noise transients of the first table count every search.\n\n| Library | Corner | Cell | Pin or arc | Figures |\n|---|---|---|---|---|\n");
        for line in &margins {
            text.push_str(line);
            text.push('\n');
        }
        if !failures.is_empty() {
            text.push_str(&format!("\nFailed units: {}\n", failures.join(", ")));
        }
        std::fs::write(path, text)?;
    }
    if !failures.is_empty() {
        bail!("{} units failed: {}", failures.len(), failures.join(", "));
    }
    Ok(())
}

fn merge(library: &str, corner: &str, from: &Path, out: &Path) -> Result<()> {
    let library = Library::parse(library)?;
    kit::corner(corner)?;
    let folder = from.join(library.name()).join(corner);
    let mut files: Vec<PathBuf> = std::fs::read_dir(&folder)
        .with_context(|| format!("reading {}", folder.display()))?
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.extension().is_some_and(|e| e == "lib"))
        // the noise files are not given to STA tools
        .filter(|p| !p.to_string_lossy().ends_with(".noise.lib"))
        .collect();
    files.sort();
    let name = format!("fogline_{}__{corner}", library.name());
    let merged = liberty::merge(&name, &files)?;
    let path = out.join(library.name()).join(corner).join(format!("{name}.lib"));
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent)?;
    }
    let text = format!(
        "/* Generated by fogline merge --library {} --corner {corner} from {} per-cell files */\n{}",
        library.name(),
        files.len(),
        liberty::syntax::write(&merged)
    );
    std::fs::write(&path, text)?;
    eprintln!("{}: {} cells", path.display(), files.len());
    write_back(library, corner, &files, &out.join(library.name()).join(corner).join("cells"))
}

/// Every per-cell file written again into `folder`, its noise parts through the writer: the arc
/// curves of CELL.noise.lib read and written anew, and the pin curves of CELL.lib fitted again
/// from them. The noise checks read these copies, so a fault in the writer reaches them.
fn write_back(library: Library, corner: &str, files: &[PathBuf], folder: &Path) -> Result<()> {
    let kit = Kit::from_env();
    let header = Header::read(&kit.liberty(library, corner))?;
    let units = Units::of(&header);
    std::fs::create_dir_all(folder)?;
    for file in files {
        let text = liberty::syntax::read_file(file)?;
        let compact = text.lines().next().is_some_and(|line| line.contains(liberty::COMPACT_TABLES_NOTE));
        let mut cell_lib = liberty::syntax::parse(&text, &file.display().to_string())?;
        let noise_path = file.with_extension("noise.lib");
        let stem = file.file_stem().and_then(|s| s.to_str()).ok_or_else(|| anyhow::anyhow!("{} has no name", file.display()))?;
        let kit_name = library.kit_name(stem);
        if noise_path.exists() {
            let noise = liberty::syntax::parse(&liberty::syntax::read_file(&noise_path)?, &noise_path.display().to_string())?;
            let curves: Vec<fogline::immunity::Curve> =
                fogline::immunity::read_noise_file(&noise, &kit_name)?.iter().map(|c| c.to_curve()).collect::<Result<_>>()?;
            let name = noise.name().unwrap_or_default().to_string();
            let rewritten = liberty::noise_file(&name, &header, &kit_name, &curves)?;
            std::fs::write(folder.join(format!("{stem}.noise.lib")), liberty::syntax::write(&rewritten))?;
            let pin_curves = fogline::immunity::pin_curves(&curves)?;
            // the immunity templates and tables are made anew from the curves read back
            let prefix = format!("{kit_name}_immunity_");
            // a cell written without them (its file would not fit) stays without them
            let had_tables = cell_lib.items.iter().any(|item| matches!(item, liberty::syntax::Item::Group(g) if g.kind == "lu_table_template" && g.name().is_some_and(|n| n.starts_with(&prefix))));
            cell_lib.items.retain(|item| !matches!(item, liberty::syntax::Item::Group(g) if g.kind == "lu_table_template" && g.name().is_some_and(|n| n.starts_with(&prefix))));
            let cell = cell_lib.group_mut("cell", &kit_name).ok_or_else(|| anyhow::anyhow!("{} holds no cell {kit_name}", file.display()))?;
            for pin in cell.groups_mut("pin") {
                let pin_name = pin.name().unwrap_or_default().to_string();
                pin.items.retain(|item| !matches!(item, liberty::syntax::Item::Group(g) if g.kind.starts_with("hyperbolic_noise_")));
                for ((curve_pin, kind), fit) in &pin_curves {
                    if *curve_pin == pin_name {
                        pin.push_group(liberty::pin_curve_group(*kind, fit, &units));
                    }
                }
                for timing in pin.groups_mut("timing") {
                    timing.items.retain(|item| !matches!(item, liberty::syntax::Item::Group(g) if g.kind.starts_with("noise_immunity_")));
                }
            }
            let mut templates = Vec::new();
            if had_tables {
                liberty::immunity_tables(&mut templates, cell, &kit_name, &curves, &units, compact)?;
            }
            // templates ahead of the cell that uses them
            let at = cell_lib
                .items
                .iter()
                .position(|item| matches!(item, liberty::syntax::Item::Group(g) if g.kind == "cell"))
                .ok_or_else(|| anyhow::anyhow!("{} holds no cell group", file.display()))?;
            for (offset, template) in templates.into_iter().enumerate() {
                cell_lib.items.insert(at + offset, liberty::syntax::Item::Group(template));
            }
        }
        std::fs::write(folder.join(format!("{stem}.lib")), liberty::syntax::write(&cell_lib))?;
    }
    Ok(())
}

fn check_tristate(library: &str, corner: &str, cell: &str, from: &Path, build: &Path, workers: Option<usize>) -> Result<()> {
    let library = Library::parse(library)?;
    let Prepared { kit: _, corner, header, models, loaded, logic } = prepare(library, corner, cell)?;
    let path = from.join(library.name()).join(&corner.name).join(format!("{cell}.lib"));
    let text = liberty::syntax::read_file(&path)?;
    let written = liberty::syntax::parse(&text, &path.display().to_string())?;
    let runner = Runner::new(build, workers_or_cores(workers), &kit::model_files(&models))?;
    let netlist = netlist::to_spice(&loaded.subckt);
    let setup = fogline::tristate::Setup {
        cell: &loaded.subckt.name,
        ports: &loaded.subckt.ports,
        netlist: &netlist,
        models: &models,
        corner: &corner,
        header: &header,
    };
    // the vectors that float an output, from the netlist's own truth table
    let floating = |pin: &fogline::tristate::FloatingPin| -> Result<Vec<Vec<(String, bool)>>> {
        let table = logic.truth.get(&pin.name).ok_or_else(|| anyhow::anyhow!("{} is not an output of the netlist", pin.name))?;
        Ok((0..table.len())
            .filter(|&bits| table[bits] == logic::Level::Z)
            .map(|bits| logic::vector(&logic.inputs, bits))
            .collect())
    };
    let verdicts = fogline::tristate::check(&setup, &runner, &written, &floating)?;
    let mut failed = 0;
    for verdict in &verdicts {
        let scale = if verdict.what.contains("capacitance") { 1e15 } else { 1e12 };
        let unit = if scale == 1e15 { "fF" } else { "ps" };
        println!(
            "{} {}: written {:.3} {unit}, direct {:.3} {unit}",
            if verdict.passed { "pass" } else { "FAIL" },
            verdict.what,
            verdict.written * scale,
            verdict.direct * scale
        );
        failed += usize::from(!verdict.passed);
    }
    println!("three-state check of {} {} {cell}: {} passed, {failed} failed", library.name(), corner.name, verdicts.len() - failed);
    if failed > 0 {
        bail!("{failed} of {} three-state figures miss their bound", verdicts.len());
    }
    Ok(())
}

#[allow(clippy::too_many_arguments)]
fn check_noise(library: &str, corner: &str, cell: &str, pins: &[String], loads: Option<usize>, from: &Path, build: &Path, workers: Option<usize>) -> Result<()> {
    let library = Library::parse(library)?;
    let Prepared { kit, corner, header: _, models, loaded, logic: _ } = prepare(library, corner, cell)?;
    let folder = from.join(library.name()).join(&corner.name).join("cells");
    let path = folder.join(format!("{cell}.lib"));
    let cell_lib = liberty::syntax::parse(&liberty::syntax::read_file(&path)?, &path.display().to_string())?;
    let noise_path = folder.join(format!("{cell}.noise.lib"));
    let noise = liberty::syntax::parse(&liberty::syntax::read_file(&noise_path)?, &noise_path.display().to_string())?;
    let curves = fogline::noise_check::lightest(fogline::immunity::read_noise_file(&noise, &loaded.subckt.name)?, loads)?;
    let runner = Runner::new(build, workers_or_cores(workers), &kit::model_files(&models))?;
    let inverter = load_cell(&kit, library, "inv_1")?;
    let receiver = fogline::noise::receiver(&inverter.subckt, &models, &corner, &runner)?;
    let netlist = netlist::to_spice(&loaded.subckt);
    let setup = fogline::noise_check::Setup {
        cell: &loaded.subckt.name,
        ports: &loaded.subckt.ports,
        netlist: &netlist,
        models: &models,
        corner: &corner,
        receiver,
    };
    let (verdicts, worst) = fogline::noise_check::check(&setup, &runner, &cell_lib, &curves, pins)?;
    let mut failed = 0;
    for verdict in &verdicts {
        println!("{} {}: written {:.4}, direct {:.4}", if verdict.passed { "pass" } else { "FAIL" }, verdict.what, verdict.written, verdict.direct);
        failed += usize::from(!verdict.passed);
    }
    println!(
        "noise check of {} {} {cell}: {} passed, {failed} failed, worst curve error {:.2} of the bound of 5 % or 15 mV",
        library.name(),
        corner.name,
        verdicts.len() - failed,
        worst
    );
    if verdicts.is_empty() {
        bail!("no noise figure was checked");
    }
    if failed > 0 {
        bail!("{failed} of {} noise figures miss their bound", verdicts.len());
    }
    Ok(())
}

fn check_constraint(library: &str, corner: &str, cell: &str, from: &Path, build: &Path, workers: Option<usize>) -> Result<()> {
    let library = Library::parse(library)?;
    let Prepared { kit: _, corner, header, models, loaded, logic: _ } = prepare(library, corner, cell)?;
    let path = from.join(library.name()).join(&corner.name).join(format!("{cell}.lib"));
    let text = liberty::syntax::read_file(&path)?;
    let written = liberty::syntax::parse(&text, &path.display().to_string())?;
    let runner = Runner::new(build, workers_or_cores(workers), &kit::model_files(&models))?;
    let netlist = netlist::to_spice(&loaded.subckt);
    let setup = fogline::constraint_check::Setup {
        cell: &loaded.subckt.name,
        ports: &loaded.subckt.ports,
        netlist: &netlist,
        models: &models,
        corner: &corner,
        header: &header,
    };
    let verdicts = fogline::constraint_check::check(&setup, &runner, &written)?;
    let mut failed = 0;
    for verdict in &verdicts {
        println!(
            "{} {}: written {:.3} ps, sweep {:.3} ps",
            if verdict.passed { "pass" } else { "FAIL" },
            verdict.what,
            verdict.written * 1e12,
            verdict.direct * 1e12
        );
        failed += usize::from(!verdict.passed);
    }
    println!("constraint check of {} {} {cell}: {} passed, {failed} failed", library.name(), corner.name, verdicts.len() - failed);
    if verdicts.is_empty() {
        bail!("no constraint was checked");
    }
    if failed > 0 {
        bail!("{failed} of {} constraint values miss their bound", verdicts.len());
    }
    Ok(())
}

#[allow(clippy::too_many_arguments)]
fn noise_query(cell: &str, pin: &str, library: &str, corner: &str, kind: &str, width: f64, load: f64, when: Option<&str>, from: &Path) -> Result<()> {
    let library = Library::parse(library)?;
    let kind = match kind {
        "rise" => fogline::immunity::Kind::Rise,
        "fall" => fogline::immunity::Kind::Fall,
        other => bail!("kind {other} is neither rise nor fall"),
    };
    let folder = from.join(library.name()).join(corner);
    let path = folder.join(format!("{cell}.lib"));
    let cell_lib = liberty::syntax::parse(&liberty::syntax::read_file(&path)?, &path.display().to_string())?;
    let kit_name = library.kit_name(cell);
    let noise_path = folder.join(format!("{cell}.noise.lib"));
    let curves = if noise_path.exists() {
        let noise = liberty::syntax::parse(&liberty::syntax::read_file(&noise_path)?, &noise_path.display().to_string())?;
        fogline::immunity::read_noise_file(&noise, &kit_name)?
    } else {
        Vec::new()
    };
    let answer = fogline::query::answer(&cell_lib, &kit_name, &curves, pin, kind, when, load, width)?;
    let source = match &answer.source {
        fogline::query::Source::Arc { when } => format!("arc curve when {when}"),
        fogline::query::Source::Pin => "pin curve".to_string(),
        fogline::query::Source::Margin => "DC margin".to_string(),
    };
    match answer.height {
        Some(height) => println!(
            "{kit_name} {pin}, {} kind, {:.1} ps at {:.2} fF: fails from {height:.4} V ({source})",
            kind.name(),
            width * 1e12,
            load * 1e15
        ),
        None => println!(
            "{kit_name} {pin}, {} kind, {:.1} ps at {:.2} fF: no height within the rails fails ({source})",
            kind.name(),
            width * 1e12,
            load * 1e15
        ),
    }
    Ok(())
}

fn write_netlist(library: &str, cell: &str, out: &Path) -> Result<()> {
    let kit = Kit::from_env();
    let loaded = load_cell(&kit, Library::parse(library)?, cell)?;
    for note in &loaded.substitutions {
        eprintln!("substitution: {note}");
    }
    let mut text = format!("* Generated by fogline netlist --library {library} --cell {cell}: the subcircuit that fogline's benches simulate\n");
    for note in &loaded.substitutions {
        text.push_str(&format!("* {note}\n"));
    }
    text.push_str(&netlist::to_spice(&loaded.subckt));
    if let Some(parent) = out.parent() {
        std::fs::create_dir_all(parent)?;
    }
    std::fs::write(out, text).with_context(|| format!("writing {}", out.display()))?;
    Ok(())
}

fn print_logic(library: &str, cell: &str) -> Result<()> {
    let kit = Kit::from_env();
    let loaded = load_cell(&kit, Library::parse(library)?, cell)?;
    for note in &loaded.substitutions {
        eprintln!("substitution: {note}");
    }
    let logic = logic::analyse(&loaded.subckt)?;
    if let Some(ff) = &logic.ff {
        println!(
            "ff (IQ, IQN): clocked_on {}, next_state {}, clear {}, preset {}",
            ff.clocked_on,
            ff.next_state,
            ff.clear.as_deref().unwrap_or("none"),
            ff.preset.as_deref().unwrap_or("none")
        );
    }
    for arc in &logic.sequential {
        let cases: Vec<String> = arc
            .cases
            .iter()
            .map(|(rises, state)| format!("{} when {}", if *rises { "rise" } else { "fall" }, logic::when_of(state)))
            .collect();
        println!("{} {} from {}: {}", arc.pin, arc.timing_type(), arc.related, cases.join(", "));
    }
    for (output, function) in &logic.functions {
        println!("{output} = {function}");
        if let Some(condition) = logic.three_state.get(output) {
            println!("{output} three_state {condition}");
        }
    }
    for arc in &logic.arcs {
        let kind = match arc.kind {
            logic::ArcKind::Combinational => String::new(),
            logic::ArcKind::Enable { rises } => format!(" {} {}", arc.kind.liberty(), if rises { "rise" } else { "fall" }),
            logic::ArcKind::Disable { from_high } => {
                format!(" {} {}", arc.kind.liberty(), if from_high { "from high" } else { "from low" })
            }
            other => format!(" {}", other.liberty()),
        };
        println!(
            "{} -> {} {}{kind}: {}",
            arc.related,
            arc.output,
            arc.sense.liberty(),
            logic::when_of_all(&arc.states)
        );
    }
    Ok(())
}
