// The source tree's stages import only the stages below them, so the tree has no circle.
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

/// Stages from the lowest, in the order of the data flow. liberty::syntax is the Liberty
/// language itself and liberty::reader the checks of a written file; neither imports anything of
/// ours but the language, so every stage may read, check and print with them.
const STAGES: [&str; 10] = ["kit", "cells", "netlist", "logic", "run", "noise", "liberty", "characterise", "check", "report"];

fn sources(folder: &Path, into: &mut Vec<PathBuf>) {
    for entry in std::fs::read_dir(folder).unwrap() {
        let path = entry.unwrap().path();
        if path.is_dir() {
            sources(&path, into);
        } else if path.extension().is_some_and(|e| e == "rs") {
            into.push(path);
        }
    }
}

/// The stage of a source file: its folder under src/, or its own name.
fn stage_of(path: &Path) -> String {
    let relative = path.strip_prefix(Path::new(env!("CARGO_MANIFEST_DIR")).join("src")).unwrap();
    let first = relative.components().next().unwrap().as_os_str().to_string_lossy().to_string();
    first.trim_end_matches(".rs").to_string()
}

/// Every `crate::stage` a text names, with the module after it.
fn imports(text: &str) -> BTreeSet<(String, String)> {
    let mut found = BTreeSet::new();
    for (at, _) in text.match_indices("crate::") {
        let rest = &text[at + "crate::".len()..];
        let stage: String = rest.chars().take_while(|c| c.is_ascii_alphanumeric() || *c == '_').collect();
        let after = &rest[stage.len()..];
        let module: String = after.strip_prefix("::").unwrap_or("").chars().take_while(|c| c.is_ascii_alphanumeric() || *c == '_').collect();
        found.insert((stage, module));
    }
    found
}

/// What a file of `stage` may not import, given what it names.
fn wrong_imports(stage: &str, named: &BTreeSet<(String, String)>) -> Vec<String> {
    let rank = |name: &str| STAGES.iter().position(|s| *s == name);
    let own = rank(stage).unwrap_or_else(|| panic!("{stage} is no stage"));
    let mut wrong = Vec::new();
    for (target, module) in named {
        if target == stage {
            continue;
        }
        let Some(theirs) = rank(target) else {
            wrong.push(format!("{target} is no stage"));
            continue;
        };
        let syntax = target == "liberty" && (module == "syntax" || module == "reader");
        if theirs > own && !syntax {
            wrong.push(format!("{stage} imports {target}::{module}, a higher stage"));
        }
        // a check judges written files, never the characteriser's memory
        if stage == "check" && target == "characterise" {
            wrong.push(format!("check imports characterise::{module}"));
        }
    }
    wrong
}

#[test]
fn stages_import_only_lower_stages() {
    let mut files = Vec::new();
    sources(&Path::new(env!("CARGO_MANIFEST_DIR")).join("src"), &mut files);
    files.sort();
    assert!(files.len() > 40, "the tree has only {} source files", files.len());
    let mut wrong = Vec::new();
    for file in &files {
        let stage = stage_of(file);
        if stage == "main" || stage == "lib" {
            continue;
        }
        let text = std::fs::read_to_string(file).unwrap();
        for problem in wrong_imports(&stage, &imports(&text)) {
            wrong.push(format!("{}: {problem}", file.display()));
        }
    }
    assert!(wrong.is_empty(), "imports against the stage order:\n{}", wrong.join("\n"));

    // the Liberty language imports nothing of ours, and the reader only the language
    let source = |path: &str| std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(path)).unwrap();
    let syntax = imports(&source("src/liberty/syntax.rs"));
    assert!(syntax.is_empty(), "liberty/syntax.rs imports {syntax:?}");
    let reader = source("src/liberty/reader.rs");
    assert!(imports(&reader).is_empty() && reader.contains("use super::syntax::"), "liberty/reader.rs imports more than the language");
}

#[test]
fn an_upward_import_is_found() {
    let named = |pairs: &[(&str, &str)]| pairs.iter().map(|(a, b)| (a.to_string(), b.to_string())).collect::<BTreeSet<_>>();
    assert!(wrong_imports("noise", &named(&[("liberty", "syntax"), ("run", "deck"), ("logic", "State")])).is_empty());
    assert_eq!(wrong_imports("noise", &named(&[("liberty", "writer")])).len(), 1);
    assert_eq!(wrong_imports("netlist", &named(&[("logic", "analyse")])).len(), 1);
    assert_eq!(wrong_imports("check", &named(&[("characterise", "grid")])).len(), 1);
    assert_eq!(wrong_imports("run", &named(&[("timing", "Grid")])).len(), 1);
    assert_eq!(imports("use crate::run::{Bench, deck};\nlet x = crate::noise::bound(1.0);"), named(&[("noise", "bound"), ("run", "")]));
}
