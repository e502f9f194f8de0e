// Written files through merge: a damaged one is refused, naming the file and the cell, with nothing written, and a copy keeps its first comment under 50 KB
use std::path::{Path, PathBuf};

use fogline::liberty::merge::merge_folder;

const CELL: &str = "sky130_fd_sc_hd__inv_1";

fn case(file: &str) -> String {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/written/hd/tt_025C_1v80").join(file);
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

/// The first `old` after the first `marker`, replaced by `new`.
fn after(text: &str, marker: &str, old: &str, new: &str) -> String {
    let start = text.find(marker).unwrap_or_else(|| panic!("no {marker:?}"));
    let at = start + text[start..].find(old).unwrap_or_else(|| panic!("no {old:?} after {marker:?}"));
    format!("{}{new}{}", &text[..at], &text[at + old.len()..])
}

/// The first timing group after `marker` written once more behind itself.
fn timing_twice(text: &str, marker: &str) -> String {
    let start = text[..text.find(marker).unwrap()].rfind("      timing () {").unwrap();
    let end = start + text[start..].find("\n      }\n").unwrap() + "\n      }\n".len();
    format!("{}{}{}", &text[..end], &text[start..end], &text[end..])
}

/// A folder holding the two files, one of them damaged.
fn folder(name: &str, cell_lib: &str, noise_lib: &str) -> PathBuf {
    let root = std::env::temp_dir().join(format!("fogline-written-{}-{name}", std::process::id()));
    let corner = root.join("hd/tt_025C_1v80");
    std::fs::create_dir_all(&corner).unwrap();
    std::fs::write(corner.join("inv_1.lib"), cell_lib).unwrap();
    std::fs::write(corner.join("inv_1.noise.lib"), noise_lib).unwrap();
    root
}

#[test]
fn damaged_files_fail_with_file_and_cell_and_leave_nothing_behind() {
    let (cell_lib, noise_lib) = (case("inv_1.lib"), case("inv_1.noise.lib"));
    let first_row = "values (\"";
    let noise_row = "noise_immunity_high (";
    // (what, damaged file, damaged text)
    let damages: Vec<(&str, &str, String)> = vec![
        ("NaN in a cell_rise table", "inv_1.lib", after(&cell_lib, "cell_rise (", "0.01546", "NaN")),
        ("abc in a cell_rise table", "inv_1.lib", after(&cell_lib, "cell_rise (", "0.01546", "abc")),
        ("a cell_rise row one value short", "inv_1.lib", after(&cell_lib, "cell_rise (", "0.01546,", "")),
        ("an index not increasing", "inv_1.lib", after(&cell_lib, "lu_table_template", "0.01565,", "0.004,")),
        ("a timing group written twice", "inv_1.lib", timing_twice(&cell_lib, "cell_rise (")),
        ("a pin written twice", "inv_1.lib", after(&cell_lib, "pin (\"Y\")", "pin (\"Y\")", "pin (\"A\")")),
        ("a negative capacitance", "inv_1.lib", after(&cell_lib, "pin (\"A\")", "capacitance : 0.002057", "capacitance : -0.002057")),
        ("NaN in a noise table", "inv_1.lib", after(&cell_lib, noise_row, "1.596", "NaN")),
        ("abc in a noise table", "inv_1.lib", after(&cell_lib, noise_row, "1.596", "abc")),
        ("a short noise row", "inv_1.lib", after(&cell_lib, noise_row, "1.596,", "")),
        ("a negative area coefficient", "inv_1.lib", after(&cell_lib, "hyperbolic_noise_low", "area_coefficient : 0.007394", "area_coefficient : -0.007394")),
        ("NaN in a noise table", "inv_1.noise.lib", after(&noise_lib, noise_row, "1.594", "NaN")),
        ("abc in a noise table", "inv_1.noise.lib", after(&noise_lib, noise_row, "1.594", "abc")),
        ("a short noise row", "inv_1.noise.lib", after(&noise_lib, noise_row, first_row, "values (\"\", \"")),
        ("an index not increasing", "inv_1.noise.lib", after(&noise_lib, noise_row, "0.03099,", "0.02,")),
        ("a timing group written twice", "inv_1.noise.lib", timing_twice(&noise_lib, noise_row)),
        ("a negative area coefficient", "inv_1.noise.lib", after(&noise_lib, "fogline_low_area_coefficient", "0.007394", "-0.007394")),
        ("a height over the DC failing height", "inv_1.noise.lib", after(&noise_lib, "fogline_low_height_coefficient", "0.7685", "0.8")),
        ("a width coefficient past the narrowest width", "inv_1.noise.lib", after(&noise_lib, "fogline_low_width_coefficient", "0.007307", "0.03")),
        ("NaN in the first curve's rows", "inv_1.noise.lib", after(&noise_lib, first_row, "1.308", "NaN")),
    ];

    // the undamaged pair merges
    let root = folder("clean", &cell_lib, &noise_lib);
    merge_folder("hd", "tt_025C_1v80", &root, &root.join("out")).unwrap();
    assert!(root.join("out/hd/tt_025C_1v80/cells/inv_1.noise.lib").exists());
    std::fs::remove_dir_all(&root).ok();

    for (index, (what, file, text)) in damages.iter().enumerate() {
        let (lib, noise) = if *file == "inv_1.lib" { (text.as_str(), noise_lib.as_str()) } else { (cell_lib.as_str(), text.as_str()) };
        let root = folder(&index.to_string(), lib, noise);
        let out = root.join("out");
        let error = match merge_folder("hd", "tt_025C_1v80", &root, &out) {
            Ok(()) => panic!("{what} in {file} was merged"),
            Err(error) => format!("{error:#}"),
        };
        assert!(error.contains(file) && error.contains(CELL), "{what} in {file}: the error names the file and the cell: {error}");
        assert!(!out.exists(), "{what} in {file}: merge wrote {}", out.display());
        std::fs::remove_dir_all(&root).ok();
    }
}

#[test]
fn a_copy_keeps_its_first_comment_and_may_not_reach_50_kb() {
    let (cell_lib, noise_lib) = (case("inv_1.lib"), case("inv_1.noise.lib"));
    let root = folder("copy", &cell_lib, &noise_lib);
    merge_folder("hd", "tt_025C_1v80", &root, &root.join("out")).unwrap();
    let copy = std::fs::read_to_string(root.join("out/hd/tt_025C_1v80/cells/inv_1.lib")).unwrap();
    assert_eq!(copy.lines().next(), cell_lib.lines().next());
    std::fs::remove_dir_all(&root).ok();

    // a comment inside the library takes the copy past the limit
    let padded = cell_lib.replacen("  technology (cmos);", &format!("  /* {} */\n  technology (cmos);", "x".repeat(fogline::liberty::FILE_LIMIT)), 1);
    let root = folder("padded", &padded, &noise_lib);
    let error = format!("{:#}", merge_folder("hd", "tt_025C_1v80", &root, &root.join("out")).unwrap_err());
    assert!(error.contains("inv_1.lib") && error.contains("limit"), "{error}");
    assert!(!root.join("out").exists());
    std::fs::remove_dir_all(&root).ok();
}
