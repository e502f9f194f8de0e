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
