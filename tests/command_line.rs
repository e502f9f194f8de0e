// Odd command lines give a clear error, or an answer that says what it did.
use std::process::{Command, Output};

fn fogline(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_fogline")).args(args).current_dir(env!("CARGO_MANIFEST_DIR")).output().unwrap()
}

fn query(extra: &[&str]) -> Output {
    let mut args = vec!["noise", "query", "a21oi_2", "A1", "--library", "hd", "--corner", "tt_025C_1v80", "--kind", "rise"];
    args.extend_from_slice(extra);
    fogline(&args)
}

fn said(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

#[test]
fn a_query_refuses_what_the_cell_does_not_have() {
    let good = query(&["--width", "100", "--when", "A2&!B1"]);
    assert!(good.status.success(), "{}", said(&good));
    assert!(said(&good).contains("arc curve when A2&!B1"), "{}", said(&good));
    // a state in which A1 moves nothing, a pin named twice, and widths that are no glitch
    for extra in [
        ["--width=100", "--when", "A2&B1"],
        ["--width=100", "--when", "A2&!B1&A2"],
        ["--width=100", "--when", "A2&!C9"],
        // the right state in another order would match no arc curve and fall back unsaid
        ["--width=100", "--when", "!B1&A2"],
        ["--width=0", "--when", "A2&!B1"],
        ["--width=-5", "--when", "A2&!B1"],
        ["--width=NaN", "--when", "A2&!B1"],
    ] {
        let output = query(&extra);
        assert!(!output.status.success(), "{extra:?} was answered: {}", said(&output));
        assert!(said(&output).starts_with("fogline: "), "{extra:?}: {}", said(&output));
    }
    let output = query(&["--width", "100", "--load", "NaN"]);
    assert!(!output.status.success(), "{}", said(&output));
}

#[test]
fn a_load_past_the_written_ones_is_answered_at_the_nearest_and_said() {
    let inside = query(&["--width", "100", "--when", "A2&!B1", "--load", "50"]);
    assert!(inside.status.success() && !said(&inside).contains("note:"), "{}", said(&inside));
    for load in ["900", "0.1"] {
        let output = query(&["--width", "100", "--when", "A2&!B1", "--load", load]);
        assert!(output.status.success(), "{}", said(&output));
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(stderr.contains("outside the written loads") && stderr.contains("answered at"), "{load} fF: {stderr}");
    }
}

#[test]
fn propagate_answers_a_bump_or_a_failure_and_refuses_what_is_not_written() {
    // hd mux2i_1 A0 in a case file: its rise kind is written, its fall kind left out
    let ask = |extra: &[&str]| {
        let mut args = vec!["noise", "propagate", "mux2i_1", "A0", "--library", "hd", "--corner", "tt_025C_1v80", "--from", "tests/cases/propagation"];
        args.extend_from_slice(extra);
        fogline(&args)
    };
    let passes = ask(&["--kind", "rise", "--height", "0.4", "--width", "100", "--load", "5"]);
    assert!(passes.status.success() && said(&passes).contains("passes with a bump of"), "{}", said(&passes));
    let fails = ask(&["--kind", "rise", "--height", "1.7", "--width", "100", "--load", "5"]);
    assert!(fails.status.success() && said(&fails).contains("fails, above the arc's least curve"), "{}", said(&fails));
    for extra in [
        vec!["--kind", "fall", "--height", "0.4", "--width", "100"],
        vec!["--kind", "rise", "--height", "2.5", "--width", "100"],
        vec!["--kind", "rise", "--height", "0.4", "--width", "0"],
        vec!["--kind", "sideways", "--height", "0.4", "--width", "100"],
    ] {
        let output = ask(&extra);
        assert!(!output.status.success(), "{extra:?} was answered: {}", said(&output));
        assert!(said(&output).starts_with("fogline: "), "{extra:?}: {}", said(&output));
    }
    let missing = fogline(&["noise", "propagate", "mux2i_1", "A0", "--library", "hd", "--corner", "tt_025C_1v80", "--kind", "rise", "--height", "0.4", "--width", "100", "--from", "tests/cases/nokit"]);
    assert!(!missing.status.success(), "{}", said(&missing));
}

#[test]
fn no_workers_and_a_unit_twice_are_refused() {
    let output = fogline(&["all", "--list", "cells/ci_sample.toml", "--workers", "0", "--out", "build/never"]);
    assert!(!output.status.success() && said(&output).contains("at least one worker"), "{}", said(&output));
    let folder = std::env::temp_dir().join(format!("fogline-lists-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    for (name, text) in [
        ("cell", "libraries = [\"hd\"]\ncorners = [\"tt_025C_1v80\"]\ncells = [\"inv_1\", \"buf_1\", \"inv_1\"]\n"),
        ("corner", "libraries = [\"hd\"]\ncorners = [\"tt_025C_1v80\", \"tt_025C_1v80\"]\ncells = [\"inv_1\"]\n"),
    ] {
        let list = folder.join(format!("{name}.toml"));
        std::fs::write(&list, text).unwrap();
        let output = fogline(&["units", "--list", list.to_str().unwrap()]);
        assert!(!output.status.success() && said(&output).contains("listed twice"), "{name}: {}", said(&output));
    }
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn the_netlist_command_writes_only_what_analyses() {
    // a kit root whose hd netlist is the cut-down copy, with the kit's own models
    let root = std::env::temp_dir().join(format!("fogline-kit-{}", std::process::id()));
    let spice = root.join("sky130A/libs.ref/sky130_fd_sc_hd/spice");
    std::fs::create_dir_all(&spice).unwrap();
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    std::os::unix::fs::symlink(std::path::Path::new(&pdk).join("sky130A/libs.tech"), root.join("sky130A/libs.tech")).unwrap();
    let cut = std::fs::read_to_string(std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/hd_cut.spice")).unwrap();
    let write = |text: &str, out: &std::path::Path| {
        std::fs::write(spice.join("sky130_fd_sc_hd.spice"), text).unwrap();
        Command::new(env!("CARGO_BIN_EXE_fogline"))
            .args(["netlist", "--library", "hd", "--cell", "xnor2_1", "--out", out.to_str().unwrap()])
            .env("PDK_ROOT", &root)
            .output()
            .unwrap()
    };
    let good = write(&cut, &root.join("good.sp"));
    assert!(good.status.success() && root.join("good.sp").exists(), "{}", said(&good));
    // X9's drain and gate swapped: every node still has its terminals, but the logic finds a loop
    let swapped = cut.replace("X9 a_285_47# a_47_47# Y", "X9 a_47_47# a_285_47# Y");
    assert_ne!(swapped, cut);
    let bad = write(&swapped, &root.join("bad.sp"));
    assert!(!bad.status.success() && said(&bad).contains("loop"), "{}", said(&bad));
    assert!(!root.join("bad.sp").exists());
    std::fs::remove_dir_all(&root).ok();
}
