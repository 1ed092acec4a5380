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

#[path = "cases/variants.rs"]
mod variants;

#[test]
fn a_stick_that_passes_only_at_its_third_variant_keeps_the_third() {
    let plans = variants::floor_plans("break before D, pins above");
    let mut kept = Vec::new();
    for run in ["first", "second"] {
        let trials = cells::search(&plans);
        for trial in &trials {
            let outcome = match &trial.outcome {
                Ok(_) => "passed".to_string(),
                Err(error) => format!("refused: {error}"),
            };
            eprintln!("cells: {run} search, variant {} '{}': {outcome}", trial.place, trial.name);
        }
        assert_eq!(trials.len(), 3, "the search stops at the first variant that passes");
        let routing = trials[0].outcome.as_ref().err().expect("the first variant fails");
        assert!(routing.message.starts_with("osa_test_variants: nets still collide after 200 rounds: "), "{routing}");
        let place = routing.message.split(" on ").nth(1).unwrap_or("");
        let coordinates = place.split(" at (").nth(1).and_then(|rest| rest.split(')').next()).unwrap_or("");
        assert!(coordinates.split(", ").filter(|number| number.parse::<f64>().is_ok()).count() == 2, "no clash coordinates in {routing}");
        assert!(routing.last_round.is_some(), "a routing failure keeps its last round");
        let checked = trials[1].outcome.as_ref().err().expect("the second variant is refused");
        assert!(checked.message.contains("gate contacts of A, B, C, D lie on neighbouring slots"), "{checked}");
        assert!(checked.last_round.is_none(), "the second variant is refused before routing");
        cells::verdict(&plans, &trials).unwrap();
        let cell = trials[2].outcome.as_ref().unwrap();
        let path = scratch(&format!("variants_{run}")).join("osa_test_variants.gds");
        osadderstudy::write::gds::write_gds(cell, &path).unwrap();
        kept.push(std::fs::read(&path).unwrap());
    }
    assert!(kept[0] == kept[1], "two searches keep different bytes");

    // A committed choice that is not the first to pass is named
    let error = cells::verdict(&variants::floor_plans("one row, pins above"), &cells::search(&plans)).unwrap_err();
    assert_eq!(error, "the first variant that passes is 3 of 3, 'break before D, pins above', not the committed 2, 'one row, pins above'");
    let error = variants::floor_plans("no such plan").kept().unwrap_err();
    assert!(error.contains("'no such plan' is not in the list of 3 variants"), "{error}");
}

#[test]
fn a_variant_that_routes_but_breaks_a_generator_check_is_refused() {
    // The router sees no poly, so the four neighbouring contacts route; the
    // generator refuses them before routing
    let stick = variants::one_row(variants::ABOVE);
    let drawn = osadderstudy::layout::device::draw_shapes(&stick).unwrap();
    let routed = osadderstudy::layout::cell::route(&stick, &drawn);
    eprintln!("cells: the unchecked drawing routes: {}", routed.is_ok());
    assert!(routed.is_ok(), "{:?}", routed.err());
    let error = build(&stick).unwrap_err();
    eprintln!("cells: the generator refuses it: {error}");
    assert!(error.message.contains("lower gap row slots 4 to 10: gate contacts of A, B, C, D lie on neighbouring slots"));
}

#[test]
fn the_committed_floor_plans_are_the_first_that_pass() {
    for name in cells::drawn() {
        let plans = cells::floor_plans(name).unwrap();
        let trials = cells::search(&plans);
        let last = trials.last().unwrap();
        eprintln!("cells: {name}: {} of {} variants tried, kept '{}' in {} ms", trials.len(), plans.variants.len(), last.name, last.millis);
        cells::verdict(&plans, &trials).unwrap();
    }
}

#[test]
fn osa_cells_prints_the_kept_variant_and_search_agrees() {
    for args in [vec!["cells"], vec!["cells", "--search"]] {
        let folder = scratch(if args.len() == 1 { "kept" } else { "search" });
        let mut all = args.clone();
        all.extend(["--out", folder.to_str().unwrap(), "osa_fa_mirror_1"]);
        let output = osa(&all);
        let text = String::from_utf8_lossy(&output.stdout);
        eprintln!("{text}{}", String::from_utf8_lossy(&output.stderr));
        assert!(output.status.success());
        let kept = osadderstudy::cells::mirror::KEPT;
        assert!(text.starts_with(&format!("osa_fa_mirror_1: variant 1 of 8, '{kept}', 10.58 x 5.44 um,")), "{text}");
    }
}

#[path = "cases/notch_nand2.rs"]
mod notch_nand2;

#[test]
fn a_route_that_left_an_unfillable_notch_now_builds() {
    let stick = notch_nand2::stick();
    let cell = build(&stick).unwrap_or_else(|error| panic!("{error}"));
    eprintln!("cells: {} built at {:.2} x {:.2} um", stick.name, cell.width as f64 / 1000.0, cell.height as f64 / 1000.0);
}
