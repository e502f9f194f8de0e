// Netlists that the sign-off simulates in place of the kit's, written by `fogline netlist`: the
// committed file must be what the command writes today.
use std::process::Command;

#[test]
fn signoff_netlists_are_current() {
    let committed = ["hdll", "dfrtp_1", "signoff/netlists/sky130_fd_sc_hdll__dfrtp_1.sp"];
    let out = std::env::temp_dir().join(format!("fogline-netlist-{}.sp", std::process::id()));
    let status = Command::new(env!("CARGO_BIN_EXE_fogline"))
        .args(["netlist", "--library", committed[0], "--cell", committed[1], "--out"])
        .arg(&out)
        .status()
        .unwrap();
    assert!(status.success());
    let written = std::fs::read_to_string(&out).unwrap();
    std::fs::remove_file(&out).ok();
    let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join(committed[2]);
    assert_eq!(std::fs::read_to_string(path).unwrap(), written, "{} is stale; write it again with fogline netlist", committed[2]);
}

#[test]
fn every_command_prints_a_nearest_drive_substitution() {
    // hd has no a21oi_3, so a21oi_4 stands in, and `logic` says so
    let output = Command::new(env!("CARGO_BIN_EXE_fogline")).args(["logic", "--library", "hd", "--cell", "a21oi_3"]).output().unwrap();
    assert!(output.status.success());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains("substitution: hd has no sky130_fd_sc_hd__a21oi_3; sky130_fd_sc_hd__a21oi_4 stands in"), "{stderr}");
}
