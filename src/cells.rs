use anyhow::{Context, Result, bail};
use serde::Deserialize;
use std::path::Path;

use crate::kit::{Library, corner};

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellList {
    pub libraries: Vec<String>,
    pub corners: Vec<String>,
    pub cells: Vec<String>,
    /// Corners whose units measure immunity curves too
    #[serde(default)]
    pub immunity_corners: Vec<String>,
    /// The pins whose arcs get propagation tables at the immunity corners; every pin where
    /// the list gives none
    #[serde(default)]
    pub propagation_pins: Option<Vec<String>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Unit {
    pub library: Library,
    pub corner: String,
    pub cell: String,
    pub immunity: bool,
    pub propagation_pins: Option<Vec<String>>,
}

impl CellList {
    pub fn read(path: &Path) -> Result<CellList> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        let list: CellList = toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
        list.check().with_context(|| format!("in {}", path.display()))?;
        Ok(list)
    }

    fn check(&self) -> Result<()> {
        if self.cells.is_empty() || self.libraries.is_empty() || self.corners.is_empty() {
            bail!("a cell list needs libraries, corners and cells");
        }
        for library in &self.libraries {
            Library::parse(library)?;
        }
        for name in &self.corners {
            corner(name)?;
        }
        for name in &self.immunity_corners {
            if !self.corners.contains(name) {
                bail!("immunity corner {name} is not among the list's corners");
            }
        }
        for (kind, names) in [("library", &self.libraries), ("corner", &self.corners), ("cell", &self.cells)] {
            if let Some(twice) = names.iter().enumerate().find(|(at, name)| names[..*at].contains(name)).map(|(_, name)| name) {
                bail!("{kind} {twice} is listed twice");
            }
        }
        for cell in &self.cells {
            if drive_of(cell).is_none() {
                bail!("cell {cell} has no drive suffix such as _1");
            }
        }
        Ok(())
    }

    pub fn units(&self) -> Vec<Unit> {
        let mut units = Vec::new();
        for library in &self.libraries {
            for corner in &self.corners {
                for cell in &self.cells {
                    units.push(Unit {
                        library: Library::parse(library).expect("checked on reading"),
                        corner: corner.clone(),
                        cell: cell.clone(),
                        immunity: self.immunity_corners.contains(corner),
                        propagation_pins: self.propagation_pins.clone(),
                    });
                }
            }
        }
        units
    }

    /// Each unit's CELL.lib under `out`, the file target make builds it as.
    pub fn targets(&self, out: &Path) -> Vec<std::path::PathBuf> {
        self.units().iter().map(|unit| out.join(unit.library.name()).join(&unit.corner).join(format!("{}.lib", unit.cell))).collect()
    }
}

/// A timing group that the sign-off's arcs check found off its table, by its row key on
/// signoff/pending, with the sign-off's figures.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct SignoffMiss {
    pub key: String,
    pub reason: String,
}

/// Groups left out of the written libraries on the sign-off's word, until they pass.
#[derive(Debug, Clone, Default, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct SignoffMisses {
    #[serde(default)]
    pub group: Vec<SignoffMiss>,
}

impl SignoffMisses {
    /// A missing file lists nothing; a garbled one, or a row that is not a left-out key, fails.
    pub fn read(path: &Path) -> Result<SignoffMisses> {
        let text = match std::fs::read_to_string(path) {
            Ok(text) => text,
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => return Ok(SignoffMisses::default()),
            Err(error) => return Err(error).with_context(|| format!("reading {}", path.display())),
        };
        let misses: SignoffMisses = toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
        for miss in &misses.group {
            if !miss.key.starts_with("fogline:left-out:") || miss.key.contains(char::is_whitespace) {
                bail!("{}: {:?} is not a fogline:left-out key", path.display(), miss.key);
            }
            if miss.reason.trim().is_empty() {
                bail!("{}: {} gives no reason", path.display(), miss.key);
            }
        }
        Ok(misses)
    }
}

/// Base name and drive strength of a cell such as a21oi_2.
pub fn drive_of(cell: &str) -> Option<(&str, u32)> {
    let (base, drive) = cell.rsplit_once('_')?;
    let drive = drive.parse().ok()?;
    Some((base, drive))
}

#[derive(Debug, Clone, PartialEq)]
pub struct Resolved {
    pub kit_name: String,
    pub substitution: Option<String>,
}

/// The kit's name for a cell, or the nearest drive of the same base cell when the library lacks
/// that drive. Ties go to the stronger drive.
pub fn resolve(library: Library, cell: &str, available: &[&str]) -> Result<Resolved> {
    let wanted = library.kit_name(cell);
    if available.contains(&wanted.as_str()) {
        return Ok(Resolved { kit_name: wanted, substitution: None });
    }
    let Some((base, drive)) = drive_of(cell) else {
        bail!("cell {cell} has no drive suffix");
    };
    let stem = format!("{}{}_", library.prefix(), base);
    let mut best: Option<(u32, u32, &str)> = None;
    for name in available {
        let Some(rest) = name.strip_prefix(&stem) else { continue };
        let Ok(other) = rest.parse::<u32>() else { continue };
        let distance = other.abs_diff(drive);
        let better = match best {
            None => true,
            Some((best_distance, best_drive, _)) => {
                distance < best_distance || (distance == best_distance && other > best_drive)
            }
        };
        if better {
            best = Some((distance, other, name));
        }
    }
    match best {
        Some((_, _, name)) => Ok(Resolved {
            kit_name: name.to_string(),
            substitution: Some(format!(
                "{} has no {wanted}; {name} stands in as the nearest drive",
                library.name()
            )),
        }),
        None => bail!("{} has no {wanted} and no other drive of {base}", library.name()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn signoff_misses_are_read_or_refused() {
        let dir = std::env::temp_dir().join(format!("fogline-misses-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        assert_eq!(SignoffMisses::read(&dir.join("none.toml")).unwrap(), SignoffMisses::default());
        let good = "[[group]]\nkey = \"fogline:left-out:hd/tt_025C_1v80/nokit_1/A-Y/rise/B\"\nreason = \"off by 6 %\"\n";
        std::fs::write(dir.join("good.toml"), good).unwrap();
        assert_eq!(SignoffMisses::read(&dir.join("good.toml")).unwrap().group.len(), 1);
        for bad in [
            "[[group]]\nkey = \"hd/tt/nokit_1\"\nreason = \"x\"\n",
            "[[group]]\nkey = \"fogline:left-out:hd/tt_025C_1v80/nokit_1/A-Y/rise/B\"\nreason = \" \"\n",
            "[[group]]\nkey = \"fogline:left-out:a b\"\nreason = \"x\"\n",
            "[[group]]\nkey = \"fogline:left-out:x\"\n",
            "[[group]\n",
        ] {
            std::fs::write(dir.join("bad.toml"), bad).unwrap();
            assert!(SignoffMisses::read(&dir.join("bad.toml")).is_err(), "{bad}");
        }
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn nearest_drive_stands_in() {
        let names = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__inv_8"];
        let exact = resolve(Library::Hd, "inv_4", &names).unwrap();
        assert_eq!(exact.kit_name, "sky130_fd_sc_hd__inv_4");
        assert!(exact.substitution.is_none());
        let near = resolve(Library::Hd, "inv_2", &names).unwrap();
        assert_eq!(near.kit_name, "sky130_fd_sc_hd__inv_1");
        assert!(near.substitution.unwrap().contains("nearest drive"));
        let tie = resolve(Library::Hd, "inv_6", &names).unwrap();
        assert_eq!(tie.kit_name, "sky130_fd_sc_hd__inv_8");
        let names_reversed = ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__inv_4"];
        assert_eq!(resolve(Library::Hd, "inv_6", &names_reversed).unwrap().kit_name, "sky130_fd_sc_hd__inv_8");
        assert!(resolve(Library::Hd, "nand2_1", &names).is_err());
    }

    #[test]
    fn cell_list_with_an_unknown_kit_fails() {
        let dir = std::env::temp_dir().join(format!("fogline-cells-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("list.toml");
        std::fs::write(&path, "libraries = [\"nokit\"]\ncorners = [\"tt_025C_1v80\"]\ncells = [\"inv_1\"]\n").unwrap();
        let error = format!("{:#}", CellList::read(&path).unwrap_err());
        assert!(error.contains("nokit"), "{error}");
        std::fs::write(&path, "libraries = [\"hd\"]\ncorners = [\"tt_025C_1v80\"]\ncells = [\"inv\"]\n").unwrap();
        assert!(CellList::read(&path).is_err());
        std::fs::write(&path, "libraries = [\"hd\"]\ncorners = [\"tt_025C_1v80\"]\ncells = [\"inv_1\"]\nextra = 1\n").unwrap();
        assert!(CellList::read(&path).is_err());
        // an immunity corner must be one of the list's corners
        std::fs::write(&path, "libraries = [\"hd\"]\ncorners = [\"tt_025C_1v80\"]\nimmunity_corners = [\"ff_100C_1v95\"]\ncells = [\"inv_1\"]\n").unwrap();
        assert!(CellList::read(&path).is_err());
        std::fs::write(&path, "libraries = [\"hd\"]\ncorners = [\"tt_025C_1v80\", \"ff_100C_1v95\"]\nimmunity_corners = [\"tt_025C_1v80\"]\ncells = [\"inv_1\"]\n").unwrap();
        let units = CellList::read(&path).unwrap().units();
        assert_eq!(units.iter().map(|u| u.immunity).collect::<Vec<_>>(), vec![true, false]);
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn every_unit_has_its_file_target() {
        let list: CellList = toml::from_str("libraries = [\"hd\", \"hdll\"]\ncorners = [\"tt_025C_1v80\"]\ncells = [\"inv_1\", \"a21oi_2\"]").unwrap();
        let targets: Vec<String> = list.targets(Path::new("lib")).iter().map(|p| p.display().to_string()).collect();
        assert_eq!(
            targets,
            ["lib/hd/tt_025C_1v80/inv_1.lib", "lib/hd/tt_025C_1v80/a21oi_2.lib", "lib/hdll/tt_025C_1v80/inv_1.lib", "lib/hdll/tt_025C_1v80/a21oi_2.lib"]
        );
    }

    #[test]
    fn first_set_lists_nine_cells_in_both_libraries() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let list = CellList::read(&root.join("cells/first_set.toml")).unwrap();
        assert_eq!(list.cells.len(), 9);
        assert_eq!(list.libraries, ["hd", "hdll"]);
    }
}
