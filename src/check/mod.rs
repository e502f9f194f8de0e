//! Fogline's own checks of written files: what they share, then one file a check

pub mod constraint;
pub mod mapping;
pub mod paths;
pub mod noise;
pub mod three_state;
pub mod twins;

use anyhow::{Result, bail};
use std::path::Path;

use crate::kit::{self, Corner, Header, Library};
use crate::netlist;
use crate::run::{Prepared, Runner, prepare, workers_or_cores};

/// One cell made ready for a check: the kit's side of it, its netlist as the benches simulate
/// it, and a runner on the corner's models.
pub struct Unit {
    pub library: Library,
    pub prepared: Prepared,
    pub netlist: String,
    pub runner: Runner,
}

impl Unit {
    pub fn new(library: &str, corner: &str, cell: &str, build: &Path, workers: Option<usize>) -> Result<Unit> {
        let library = Library::parse(library)?;
        let prepared = prepare(library, corner, cell)?;
        let runner = Runner::new(build, workers_or_cores(workers), &kit::model_files(&prepared.models)?)?;
        let netlist = netlist::to_spice(&prepared.loaded.subckt);
        Ok(Unit { library, prepared, netlist, runner })
    }

    /// A written file of this cell: FOLDER/LIBRARY/CORNER/NAME.
    pub fn file(&self, folder: &Path, stem: &str) -> std::path::PathBuf {
        folder.join(self.library.name()).join(&self.prepared.corner.name).join(stem)
    }

    pub fn setup(&self) -> Setup<'_> {
        Setup {
            cell: &self.prepared.loaded.subckt.name,
            ports: &self.prepared.loaded.subckt.ports,
            netlist: &self.netlist,
            models: &self.prepared.models,
            corner: &self.prepared.corner,
            header: &self.prepared.header,
        }
    }

    /// The opening of the check's summary line, such as "noise check of hd tt_025C_1v80 a21oi_2".
    pub fn heading(&self, check: &str, cell: &str) -> String {
        format!("{check} check of {} {} {cell}", self.library.name(), self.prepared.corner.name)
    }
}

/// What the decks need of the cell and the corner.
pub struct Setup<'a> {
    pub cell: &'a str,
    pub ports: &'a [String],
    pub netlist: &'a str,
    pub models: &'a [String],
    pub corner: &'a Corner,
    pub header: &'a Header,
}

/// The opening of a check's own deck: title, models, the cell, temperature, rails and the
/// cell's instance.
pub fn check_head(check: &str, title: &str, cell: &str, ports: &[String], netlist: &str, models: &[String], corner: &Corner) -> String {
    let vdd = corner.vdd;
    format!(
        "* fogline {check} check {title}\n{}\n{netlist}\n.temp {}\n.option seed=1\nVvpwr VPWR 0 {vdd}\nVvpb VPB 0 {vdd}\nVvgnd VGND 0 0\nVvnb VNB 0 0\nXcell {} {cell}\n",
        models.join("\n"),
        corner.temp,
        ports.join(" "),
    )
}

/// One judged figure.
#[derive(Debug, Clone)]
pub struct Verdict {
    pub what: String,
    pub written: f64,
    pub direct: f64,
    pub passed: bool,
}

/// Prints every verdict as `show` writes it and the summary after `heading` (and `tail`), then
/// fails where a figure misses its bound, or where nothing was judged if `none` says so.
pub fn conclude(verdicts: &[Verdict], show: impl Fn(&Verdict) -> String, heading: &str, tail: &str, figures: &str, none: Option<&str>) -> Result<()> {
    let mut failed = 0;
    for verdict in verdicts {
        println!("{} {}: {}", if verdict.passed { "pass" } else { "FAIL" }, verdict.what, show(verdict));
        failed += usize::from(!verdict.passed);
    }
    println!("{heading}: {} passed, {failed} failed{tail}", verdicts.len() - failed);
    if let Some(none) = none
        && verdicts.is_empty()
    {
        bail!("{none}");
    }
    if failed > 0 {
        bail!("{failed} of {} {figures} miss their bound", verdicts.len());
    }
    Ok(())
}
