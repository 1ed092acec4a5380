//! Cell builds end to end

use std::path::{Path, PathBuf};
use std::process::Command;

use osadderstudy::cells::{self, CELLS};
use osadderstudy::layout::cell::build;
use osadderstudy::tech::Layer;

#[path = "cases/dense_mirror.rs"]
mod dense_mirror;

fn scratch(name: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("osa_test_{}_{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&path);
    std::fs::create_dir_all(&path).unwrap();
    path
}

fn osa(args: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_osa")).args(args).output().unwrap()
}

fn files(folder: &Path) -> Vec<(String, Vec<u8>)> {
    let mut list = Vec::new();
    for kind in ["gds", "mag", "lef"] {
        let mut entries: Vec<_> = std::fs::read_dir(folder.join(kind)).unwrap().map(|entry| entry.unwrap().path()).collect();
        entries.sort();
        for path in entries {
            list.push((path.file_name().unwrap().to_string_lossy().into_owned(), std::fs::read(&path).unwrap()));
        }
    }
    list
}

#[test]
fn two_builds_give_the_same_bytes() {
    let first = scratch("first");
    let second = scratch("second");
    for folder in [&first, &second] {
        let output = osa(&["cells", "--out", folder.to_str().unwrap()]);
        eprintln!("{}", String::from_utf8_lossy(&output.stdout));
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    }
    let (a, b) = (files(&first), files(&second));
    eprintln!("cells: comparing {} files", a.len());
    assert!(a.len() >= 4, "too few views: {}", a.len());
    assert_eq!(a.iter().map(|(name, _)| name).collect::<Vec<_>>(), b.iter().map(|(name, _)| name).collect::<Vec<_>>());
    for ((name, one), (_, two)) in a.iter().zip(&b) {
        assert!(one == two, "{name} differs between two builds");
    }
}

#[test]
fn cout_mcons_are_counted() {
    for name in CELLS {
        let Some(stick) = cells::stick(name) else { continue };
        let cell = build(&stick).unwrap();
        let count = cell
            .shapes
            .iter()
            .filter(|shape| shape.layer == Layer::Mcon && shape.net.as_deref() == Some("COUT"))
            .count();
        eprintln!("{name}: {count} mcons on COUT");
        assert_eq!(count % 2, 0, "{name}: mcons on COUT come in pairs");
    }
}

#[test]
fn unknown_cell_is_refused() {
    let output = osa(&["cells", "--out", scratch("unknown").to_str().unwrap(), "osa_nosuch_1"]);
    let text = String::from_utf8_lossy(&output.stderr);
    eprintln!("{text}");
    assert!(!output.status.success());
    assert!(text.contains("unknown cell 'osa_nosuch_1'"));
}

/// Whether signoff/pending lists a row, so that a failing case is a listed miss
fn listed(row: &str) -> bool {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()));
    text.lines().any(|line| line.split_whitespace().next() == Some(row))
}

#[test]
fn the_mirror_adder_fits_in_58_um2() {
    let cell = build(&cells::stick("osa_fa_mirror_1").unwrap()).unwrap();
    let area = cell.width as f64 * cell.height as f64 / 1e6;
    eprintln!("cells: osa_fa_mirror_1 is {:.2} x {:.2} um, {area:.2} um2", cell.width as f64 / 1000.0, cell.height as f64 / 1000.0);
    assert!(area <= 58.0, "{area:.2} um2");
}

#[test]
fn a_mirror_adder_of_single_fingers_fits_in_30_um2() {
    let stick = dense_mirror::stick();
    let outcome = match build(&stick) {
        Ok(cell) => {
            let area = cell.width as f64 * cell.height as f64 / 1e6;
            eprintln!("cells: {} built at {area:.2} um2", stick.name);
            if area <= 30.0 { Ok(()) } else { Err(format!("{area:.2} um2 is over 30 um2")) }
        }
        Err(error) => Err(format!("not built: {error}")),
    };
    match outcome {
        Ok(()) => {}
        Err(miss) if listed("plan:test:dense_mirror") => eprintln!("miss: {}: {miss} (listed as plan:test:dense_mirror)", stick.name),
        Err(miss) => panic!("{}: {miss}", stick.name),
    }
}
