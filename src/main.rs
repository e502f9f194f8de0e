use clap::{Parser, Subcommand};
use std::path::PathBuf;

use fogline::cells::{self, CellList, SignoffMisses};
use fogline::kit::Library;
use fogline::{characterise, check, liberty, logic, noise, report};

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
        #[arg(long, value_parser = at_least_one)]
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
        #[arg(long, value_parser = at_least_one)]
        workers: Option<usize>,
        /// Markdown record of every unit: groups, grid, size, transients and CPU time
        #[arg(long)]
        report: Option<PathBuf>,
        /// Timing groups left out on the sign-off's word
        #[arg(long, default_value = "cells/signoff_misses.toml")]
        misses: PathBuf,
    },
    /// Print the file target of every unit of a cell list, OUT/LIB/CORNER/CELL.lib, for make
    Units {
        #[arg(long)]
        list: PathBuf,
        #[arg(long, default_value = "lib")]
        out: PathBuf,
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
    /// hd against hdll from the committed per-cell files: DC margins, immunity at reference
    /// glitches and propagation, with a plot of each arc state
    Twins {
        #[arg(long, default_value = "cells/twin_cells.toml")]
        list: PathBuf,
        #[arg(long, default_value = "lib")]
        lib: PathBuf,
        #[arg(long, default_value = "reports/twins.md")]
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
        #[arg(long, value_parser = at_least_one)]
        workers: Option<usize>,
    },
    /// Compare one setup and one hold value of a written storage cell with a direct sweep of the
    /// data offset in ngspice, and each recovery and removal value with direct bisections after
    /// a clock idle from the DC point and after a clock pulse during the clear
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
        #[arg(long, value_parser = at_least_one)]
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
        /// judge the propagation tables of these pins too, or of every pin with `all`
        #[arg(long, value_delimiter = ',')]
        propagation: Vec<String>,
        /// merged libraries, whose cells/ folders hold the per-cell files written back by merge
        #[arg(long, default_value = "build/lib")]
        from: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        #[arg(long, value_parser = at_least_one)]
        workers: Option<usize>,
    },
    /// The twin report's failing heights of one arc state, kind, width and load in both
    /// libraries against direct bisections
    CheckTwins {
        #[arg(long)]
        corner: String,
        #[arg(long)]
        cell: String,
        #[arg(long)]
        pin: String,
        /// the state as the noise file writes it, such as A2&!B1
        #[arg(long)]
        when: String,
        #[arg(long)]
        kind: String,
        /// glitch width in ps
        #[arg(long)]
        width: f64,
        /// output load in fF
        #[arg(long)]
        load: f64,
        /// per-cell files, LIB/CORNER/CELL.lib and CELL.noise.lib, as the report reads them
        #[arg(long, default_value = "lib")]
        from: PathBuf,
        #[arg(long, default_value = "build/twins")]
        build: PathBuf,
        #[arg(long, value_parser = at_least_one)]
        workers: Option<usize>,
    },
    /// Map a design onto a merged library, time its longest and shortest flop-to-flop paths in
    /// OpenSTA with a SPEF of its wires and the SDF read back, and run each path in ngspice
    CheckPaths {
        #[arg(long)]
        liberty: PathBuf,
        #[arg(long)]
        design: PathBuf,
        /// the top module, the design file's name when not given
        #[arg(long)]
        top: Option<String>,
        #[arg(long, default_value = "clk")]
        clock: String,
        #[arg(long, default_value_t = 3)]
        longest: usize,
        #[arg(long, default_value_t = 2)]
        shortest: usize,
        /// a Markdown file to append one row a path to
        #[arg(long)]
        record: Option<PathBuf>,
        /// the open items, where an SDF round trip that misses must be listed
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        #[arg(long, value_parser = at_least_one)]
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
    /// The output bump of a glitch that passes: its height and width from the arc's
    /// propagation table, or that the glitch fails above the arc's least curve
    Propagate {
        cell: String,
        pin: String,
        #[arg(long)]
        library: String,
        #[arg(long)]
        corner: String,
        /// rise (the pin rests low) or fall (it rests high)
        #[arg(long)]
        kind: String,
        /// glitch height from the rail the pin rests on, in V
        #[arg(long)]
        height: f64,
        /// glitch width at half height, in ps
        #[arg(long)]
        width: f64,
        /// output load in fF
        #[arg(long, default_value_t = 0.5)]
        load: f64,
        #[arg(long, default_value = "lib")]
        from: PathBuf,
    },
}

fn main() {
    let cli = Cli::parse();
    let outcome = match cli.command {
        Command::Lib { library, corner, cell, out, build, workers, misses, list } => {
            let (immunity, propagation_pins) = match CellList::read(&list) {
                Ok(list) => (list.immunity_corners.contains(&corner), list.propagation_pins),
                Err(e) => fail(e),
            };
            let unit = cells::Unit { library: match Library::parse(&library) {
                Ok(l) => l,
                Err(e) => fail(e),
            }, corner, cell, immunity, propagation_pins };
            let command = format!("fogline lib --library {library} --corner {} --cell {}", unit.corner, unit.cell);
            SignoffMisses::read(&misses)
                .and_then(|misses| characterise::unit::characterise(&unit, &out, &build, workers, &command, &misses))
                .map(|_| ())
        }
        Command::All { list, out, build, workers, report, misses } => {
            SignoffMisses::read(&misses).and_then(|misses| characterise::unit::all(&list, &out, &build, workers, report.as_deref(), &misses))
        }
        Command::Units { list, out } => CellList::read(&list).map(|list| {
            for target in list.targets(&out) {
                println!("{}", target.display());
            }
        }),
        Command::Merge { library, corner, from, out } => liberty::merge::merge_folder(&library, &corner, &from, &out),
        Command::Logic { library, cell } => logic::print(&library, &cell),
        Command::Noise { command: NoiseCommand::Propagate { cell, pin, library, corner, kind, height, width, load, from } } => {
            noise::propagation::print(&cell, &pin, &library, &corner, &kind, height, width * 1e-12, load * 1e-15, &from)
        }
        Command::Noise { command: NoiseCommand::Query { cell, pin, library, corner, kind, width, load, when, from } } => {
            noise::query::print(&cell, &pin, &library, &corner, &kind, width * 1e-12, load * 1e-15, when.as_deref(), &from)
        }
        Command::Netlist { library, cell, out } => logic::write_netlist(&library, &cell, &out),
        Command::CheckMap { liberty, design, top } => check::mapping::check_map(&liberty, &design, top.as_deref()),
        Command::CheckTristate { library, corner, cell, from, build, workers } => check::three_state::run(&library, &corner, &cell, &from, &build, workers),
        Command::CheckNoise { library, corner, cell, pins, loads, propagation, from, build, workers } => {
            let propagation: Option<Vec<String>> = match propagation.as_slice() {
                [] => None,
                [all] if all == "all" => Some(Vec::new()),
                pins => Some(pins.to_vec()),
            };
            check::noise::run(&library, &corner, &cell, &pins, loads, propagation.as_deref(), &from, &build, workers)
        }
        Command::CheckConstraint { library, corner, cell, from, build, workers } => check::constraint::run(&library, &corner, &cell, &from, &build, workers),
        Command::Report { signoff, out } => report::run(&signoff, &out),
        Command::Twins { list, lib, out } => report::twins::run(&list, &lib, &out),
        Command::CheckPaths { liberty, design, top, clock, longest, shortest, record, pending, build, workers } => {
            check::paths::run(&liberty, &design, top.as_deref(), &clock, longest, shortest, &build, workers, record.as_deref(), &pending)
        }
        Command::CheckTwins { corner, cell, pin, when, kind, width, load, from, build, workers } => {
            check::twins::run(&corner, &cell, &pin, &when, &kind, width * 1e-12, load * 1e-15, &from, &build, workers)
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

/// A worker count, refused at zero.
fn at_least_one(text: &str) -> Result<usize, String> {
    match text.parse::<usize>() {
        Ok(0) => Err("at least one worker runs ngspice".to_string()),
        Ok(count) => Ok(count),
        Err(e) => Err(e.to_string()),
    }
}
