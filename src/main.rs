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
    /// Print a cell's discovered function and arcs
    Logic {
        #[arg(long)]
        library: String,
        #[arg(long)]
        cell: String,
    },
}

fn main() {
    let cli = Cli::parse();
    let outcome = match cli.command {
        Command::Lib { library, corner, cell, out, build, workers } => {
            let unit = cells::Unit { library: match Library::parse(&library) {
                Ok(l) => l,
                Err(e) => fail(e),
            }, corner, cell };
            let command = format!("fogline lib --library {library} --corner {} --cell {}", unit.corner, unit.cell);
            characterise(&unit, &out, &build, workers, &command).map(|_| ())
        }
        Command::All { list, out, build, workers, report } => all(&list, &out, &build, workers, report.as_deref()),
        Command::Merge { library, corner, from, out } => merge(&library, &corner, &from, &out),
        Command::Logic { library, cell } => print_logic(&library, &cell),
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
    Ok(Loaded { subckt, substitutions })
}

struct Summary {
    row: String,
    spreads: Vec<String>,
}

fn characterise(unit: &cells::Unit, out: &Path, build: &Path, workers: Option<usize>, command: &str) -> Result<Summary> {
    let kit = Kit::from_env();
    let corner = kit::corner(&unit.corner)?;
    let header = Header::read(&kit.liberty(unit.library, &unit.corner))?;
    if !header.ramp_waveform {
        bail!("the kit's driver waveform at {} is not a straight ramp, which every bench assumes", unit.corner);
    }
    let models = kit.model_lines(&corner.section)?;
    let loaded = load_cell(&kit, unit.library, &unit.cell)?;
    for note in &loaded.substitutions {
        eprintln!("substitution: {note}");
    }
    let logic = logic::analyse(&loaded.subckt)?;
    let runner = Runner::new(build, workers_or_cores(workers), &kit::model_files(&models))?;
    let cpu_before = run::children_cpu_seconds()?;
    let units = Units::of(&header);
    let area = kit::lef_area(&kit.lef(unit.library), &loaded.subckt.name)?;
    let library_name = format!("fogline_{}__{}", unit.library.name(), unit.corner);
    let comment_bytes = 300;
    let file_bytes = |grid: &fogline::timing::Grid, groups: &[fogline::timing::TimingGroup]| {
        liberty::timing_bytes(&library_name, &header, &loaded.subckt.name, area, &logic, grid, groups) + comment_bytes
    };
    // the initial grid must fit however the states group; refinement then keeps to the budget
    liberty::axis_budget(&loaded.subckt.name, &logic, &header, GRID_POINTS, GRID_POINTS)?;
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
        byte_budget: liberty::FILE_LIMIT - liberty::noise_reserve(&logic),
    };
    let timing = characteriser
        .characterise()
        .with_context(|| format!("characterising {} {} {}", unit.library.name(), unit.corner, unit.cell))?;
    let cpu = run::children_cpu_seconds()? - cpu_before;

    let mut library = liberty::library_group(&library_name, &header)?;
    for group in liberty::cell_groups(&loaded.subckt.name, area, &logic, &timing, &units) {
        library.push_group(group);
    }
    let path = out.join(unit.library.name()).join(&unit.corner).join(format!("{}.lib", unit.cell));
    let mut comment = format!("Generated by {command}; every table is from fogline's own ngspice runs");
    for note in &loaded.substitutions {
        comment.push_str(&format!("; substitution: {note}"));
    }
    use std::sync::atomic::Ordering::Relaxed;
    let tally = &runner.tally;
    eprintln!(
        "{} {} {}: {} groups, grid {}x{} of at most {}, {} transients in {} ngspice runs ({} more from cache), ngspice CPU {:.1} s",
        unit.library.name(),
        unit.corner,
        unit.cell,
        timing.groups.len(),
        timing.grid.transitions.len(),
        timing.grid.loads.len(),
        characteriser.axis_limit,
        tally.transients.load(Relaxed),
        tally.runs.load(Relaxed),
        tally.cached_transients.load(Relaxed),
        cpu
    );
    for line in &timing.refinement {
        eprintln!("  {line}");
    }
    for line in &timing.spreads {
        eprintln!("  {line}");
    }
    eprintln!("  worst midpoint interpolation error {:.2} of the arcs bound (5 % or 2 ps)", timing.worst_share);
    let size = liberty::write_file(&path, &comment, &library)?;
    eprintln!("  wrote {} ({size} bytes)", path.display());

    // groups left out stand on signoff/pending by these rows until they pass
    let rows: Vec<String> = timing
        .left_out
        .iter()
        .map(|left| {
            let edge = match left.group.edge {
                fogline::timing::Edge::Rise => "rise",
                fogline::timing::Edge::Fall => "fall",
            };
            let key = format!(
                "fogline:left-out:{}/{}/{}/{}-{}/{edge}/{}",
                unit.library.name(),
                unit.corner,
                unit.cell,
                left.group.related,
                left.group.output,
                logic::when_of_all(&left.group.states).replace(' ', "")
            );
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
            "| {} | {} | {} | {} | {}x{} | {} | {} | {} | {} | {:.1} | {:.2} | {} |",
            unit.library.name(),
            unit.corner,
            unit.cell,
            timing.groups.len(),
            timing.grid.transitions.len(),
            timing.grid.loads.len(),
            size,
            tally.transients.load(Relaxed),
            tally.runs.load(Relaxed),
            tally.cached_transients.load(Relaxed),
            cpu,
            timing.worst_share,
            timing.left_out.len()
        ),
        spreads: timing.spreads.clone(),
    })
}

fn all(list_path: &Path, out: &Path, build: &Path, workers: Option<usize>, report: Option<&Path>) -> Result<()> {
    let list = CellList::read(list_path)?;
    let mut failures = Vec::new();
    let mut rows = Vec::new();
    let mut spreads = Vec::new();
    for unit in list.units() {
        let command = format!("fogline lib --library {} --corner {} --cell {}", unit.library.name(), unit.corner, unit.cell);
        match characterise(&unit, out, build, workers, &command) {
            Ok(summary) => {
                rows.push(summary.row);
                for line in summary.spreads {
                    spreads.push(format!("| {} | {} | {} | {} |", unit.library.name(), unit.corner, unit.cell, line.replacen(": ", " | ", 1)));
                }
            }
            Err(error) => {
                eprintln!("fogline: {} {} {} failed: {error:#}", unit.library.name(), unit.corner, unit.cell);
                failures.push(format!("{} {} {}", unit.library.name(), unit.corner, unit.cell));
            }
        }
    }
    if let Some(path) = report {
        let commit = std::process::Command::new("git")
            .args(["describe", "--always", "--dirty"])
            .output()
            .ok()
            .map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string())
            .filter(|c| !c.is_empty())
            .unwrap_or_else(|| "unknown".to_string());
        let mut text = format!(
            "# Characterisation record\n\nGenerated by `fogline all --list {} --report {}` at commit {commit}. CPU time is that of the ngspice processes; \"from cache\" counts transients whose deck was run before.\n\n",
            list_path.display(),
            path.display()
        );
        text.push_str("| Library | Corner | Cell | Timing groups | Grid | Bytes | Transients run | ngspice runs | From cache | ngspice CPU s | Worst midpoint, share of bound | Groups left out |\n");
        text.push_str("|---|---|---|---|---|---|---|---|---|---|---|---|\n");
        for row in &rows {
            text.push_str(row);
            text.push('\n');
        }
        text.push_str("\n## Spread of sensitising states\n\nThe largest difference of delay between two states of one arc and output edge, at any grid point.\n\n| Library | Corner | Cell | Arc and edge | Spread |\n|---|---|---|---|---|\n");
        for line in &spreads {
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
    Ok(())
}

fn print_logic(library: &str, cell: &str) -> Result<()> {
    let kit = Kit::from_env();
    let loaded = load_cell(&kit, Library::parse(library)?, cell)?;
    let logic = logic::analyse(&loaded.subckt)?;
    for (output, function) in &logic.functions {
        println!("{output} = {function}");
    }
    for arc in &logic.arcs {
        println!(
            "{} -> {} {}: {}",
            arc.related,
            arc.output,
            arc.sense.liberty(),
            logic::when_of_all(&arc.states)
        );
    }
    Ok(())
}
