//! osa tables on the hand-made report of tests/cases/tables

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const EARLIER: &str = "tables of an earlier run\n";

fn case() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/tables")
}

fn scratch(name: &str) -> PathBuf {
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("tables").join(name);
    let _ = std::fs::remove_dir_all(&path);
    std::fs::create_dir_all(&path).unwrap();
    path
}

fn command(args: &[&str]) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_osa"));
    command
        .arg("tables")
        .args(args)
        .current_dir(case())
        .env("PDK", "sky130A")
        .env("PDK_ROOT", std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()));
    command
}

fn run(command: &mut Command) -> (bool, String) {
    let Output { status, stdout, stderr } = command.output().unwrap();
    eprintln!("{}{}", String::from_utf8_lossy(&stdout), String::from_utf8_lossy(&stderr));
    (status.success(), String::from_utf8_lossy(&stderr).into_owned())
}

/// The tables of the test case, with a fixed description of the run
fn make(out: &Path) -> String {
    let (ok, error) = run(&mut command(&["--report", "report/report.json", "--out", out.to_str().unwrap(), "--run", "the test run"]));
    assert!(ok, "{error}");
    std::fs::read_to_string(out).unwrap()
}

/// The entry of a cell's row under a column, in the table of a corner
fn entry(text: &str, corner: &str, cell: &str, column: &str) -> String {
    let section = text.split("\n## ").find(|section| section.starts_with(corner)).unwrap_or_else(|| panic!("no table of {corner}"));
    let split = |line: &str| line.trim().trim_matches('|').split('|').map(|word| word.trim().to_string()).collect::<Vec<_>>();
    let lines: Vec<Vec<String>> = section.lines().filter(|line| line.starts_with('|')).map(split).collect();
    let index = lines[0].iter().position(|heading| heading == column).unwrap_or_else(|| panic!("no column {column}"));
    let row = lines.iter().find(|row| row[0] == cell).unwrap_or_else(|| panic!("no row {cell} at {corner}"));
    row[index].clone()
}

/// The note that a "missing (N)" entry points to
fn reason(text: &str, entry: &str) -> String {
    let number = entry.strip_prefix("missing (").and_then(|rest| rest.strip_suffix(')')).unwrap_or_else(|| panic!("'{entry}' is not missing"));
    let notes = text.split("## Notes\n").nth(1).expect("no notes");
    let lead = format!("{number}. ");
    notes.lines().find_map(|line| line.strip_prefix(&lead)).unwrap_or_else(|| panic!("no note {number}")).to_string()
}

#[test]
fn values_land_in_their_column_and_corner() {
    eprintln!("checking every measured figure of the mirror and kit adders");
    let text = make(&scratch("columns").join("results.md"));
    for (corner, cell, column, expected) in [
        ("tt_025C_0v50", "osa_fa_mirror_1", "CIN to COUT (ns)", "111 [a]"),
        ("tt_025C_0v50", "osa_fa_mirror_1", "CIN to S (ns)", "122 [a]"),
        ("tt_025C_0v50", "osa_fa_mirror_1", "energy per add (fJ)", "1.33 [a]"),
        ("tt_025C_0v50", "osa_fa_mirror_1", "leakage (pW)", "0.00144 [a]"),
        ("tt_025C_0v50", "osa_fa_mirror_1", "area (um2)", "61.2 [a]"),
        ("tt_025C_0v50", "osa_fa_mirror_1", "transistors", "7 [b]"),
        ("tt_025C_0v50", "osa_fa_mirror_1", "least supply at the clock (mV)", "455 [a]"),
        ("tt_025C_0v50", "osa_fa_mirror_1", "least supply (mV)", "166 [a]"),
        ("ss_n40C_0v50", "osa_fa_mirror_1", "CIN to COUT (ns)", "21100 [a]"),
        ("ss_n40C_0v50", "osa_fa_mirror_1", "CIN to S (ns)", "22200 [a]"),
        ("ss_n40C_0v50", "osa_fa_mirror_1", "energy per add (fJ)", "2.33 [a]"),
        ("ss_n40C_0v50", "osa_fa_mirror_1", "leakage (pW)", "-0.0245 [a]"),
        ("ss_n40C_0v50", "osa_fa_mirror_1", "area (um2)", "61.2 [a]"),
        ("ss_n40C_0v50", "osa_fa_mirror_1", "transistors", "7 [b]"),
        ("ss_n40C_0v50", "osa_fa_mirror_1", "least supply at the clock (mV)", "555 [a]"),
        ("ss_n40C_0v50", "osa_fa_mirror_1", "least supply (mV)", "266 [a]"),
        ("tt_025C_0v50", "sky130_fd_sc_hd__fa_1", "CIN to COUT (ns)", "3110 [a]"),
        ("tt_025C_0v50", "sky130_fd_sc_hd__fa_1", "CIN to S (ns)", "3220 [a]"),
        ("tt_025C_0v50", "sky130_fd_sc_hd__fa_1", "leakage (pW)", "0.0344 [a]"),
        ("tt_025C_0v50", "sky130_fd_sc_hd__fa_1", "area (um2)", "20.0 [c]"),
        ("tt_025C_0v50", "sky130_fd_sc_hd__fa_1", "transistors", "28 [d]"),
        ("tt_025C_0v50", "sky130_fd_sc_hd__fa_1", "least supply at the clock (mV)", "655 [a]"),
        ("tt_025C_0v50", "sky130_fd_sc_hd__fa_1", "least supply (mV)", "366 [a]"),
        ("ss_n40C_0v50", "sky130_fd_sc_hd__fa_1", "CIN to COUT (ns)", "9110000 [a]"),
        ("ss_n40C_0v50", "sky130_fd_sc_hd__fa_1", "CIN to S (ns)", "9220000 [a]"),
        ("ss_n40C_0v50", "sky130_fd_sc_hd__fa_1", "energy per add (fJ)", "4.33 [a]"),
        ("ss_n40C_0v50", "sky130_fd_sc_hd__fa_1", "area (um2)", "20.0 [c]"),
        ("ss_n40C_0v50", "sky130_fd_sc_hd__fa_1", "transistors", "28 [d]"),
        ("ss_n40C_0v50", "sky130_fd_sc_hd__fa_1", "least supply at the clock (mV)", "755 [a]"),
        ("ss_n40C_0v50", "sky130_fd_sc_hd__fa_1", "least supply (mV)", "466 [a]"),
    ] {
        assert_eq!(entry(&text, corner, cell, column), expected, "{cell} at {corner}, {column}");
    }

    eprintln!("checking the order of tables, rows and runs");
    let tt = text.find("## tt_025C_0v50 (tt, 25 C, 0.5 V)").expect("no tt table");
    let ss = text.find("## ss_n40C_0v50 (ss, -40 C, 0.5 V)").expect("no ss table");
    assert!(tt < ss);
    let rows: Vec<&str> = text[tt..ss].lines().filter(|line| line.starts_with("| ") && !line.starts_with("| cell")).collect();
    let cells: Vec<&str> = rows.iter().map(|row| row.split('|').nth(1).unwrap().trim()).collect();
    assert_eq!(cells, ["osa_fa_mirror_1", "osa_fa_tg_1", "sky130_fd_sc_hd__fa_1"]);
    assert!(text.contains("| a | signoff 1.6c, the test run, on netlists extracted from the layouts (report report/report.json and its spec/values.csv) |"), "{text}");
    assert!(text.contains("| b | the schematic cdl/CELL.cdl,"), "{text}");
    assert!(text.contains("| c | the SIZE of the cell's MACRO in the kit's LEF, $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef |"), "{text}");
    assert!(text.contains("| d | the cell's subcircuit in the kit's CDL, $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl,"), "{text}");
    assert!(text.starts_with("# Full-adder comparison\n\n") && text.contains("generated by `osa tables`"), "{text}");

    eprintln!("checking the note on the least-supply columns ahead of the tables");
    let note = text.find("least-supply columns are those of a 4-bit ripple chain of the adder with A = 1111, B = 0000 and CIN toggling").expect("no least-supply note");
    assert!(note < tt, "{text}");
}

#[test]
fn missing_figures_give_their_reasons() {
    let text = make(&scratch("missing").join("results.md"));
    for (corner, cell, column, expected) in [
        ("tt_025C_0v50", "osa_fa_tg_1", "CIN to COUT (ns)", "test reason of the TG adder's carry delay"),
        ("ss_n40C_0v50", "osa_fa_tg_1", "CIN to COUT (ns)", "test reason of the TG adder's carry delay"),
        ("tt_025C_0v50", "osa_fa_tg_1", "CIN to S (ns)", "2 of 2 runs gave no value: the test item text of cin_s_tg"),
        ("tt_025C_0v50", "osa_fa_tg_1", "energy per add (fJ)", "the specification has no row energy_tg for osa_fa_tg_1"),
        ("tt_025C_0v50", "osa_fa_tg_1", "area (um2)", "test reason of the undrawn TG adder"),
        ("tt_025C_0v50", "osa_fa_tg_1", "transistors", "test reason of the undrawn TG adder"),
        ("tt_025C_0v50", "osa_fa_tg_1", "least supply at the clock (mV)", "test reason of the clocked supply sweep"),
        ("tt_025C_0v50", "osa_fa_tg_1", "least supply (mV)", "the specification has no row vmin_tg for osa_fa_tg_1"),
        (
            "ss_n40C_0v50",
            "sky130_fd_sc_hd__fa_1",
            "leakage (pW)",
            "stretch row leak_kit, not measured: 1 of 2 runs gave no value: at ss_n40C_0v50, the test note of leak_kit",
        ),
        ("tt_025C_0v50", "sky130_fd_sc_hd__fa_1", "energy per add (fJ)", "the report gives no value of energy_kit at tt_025C_0v50, and no reason"),
    ] {
        eprintln!("checking the reason of {cell} at {corner}, {column}");
        let found = entry(&text, corner, cell, column);
        assert_eq!(reason(&text, &found), expected, "{cell} at {corner}, {column}");
    }

    eprintln!("checking that a reason is listed once and that no entry is blank or 0");
    assert_eq!(text.matches("test reason of the undrawn TG adder").count(), 1, "{text}");
    let entries: Vec<&str> = text.lines().filter(|line| line.starts_with("| ") && !line.starts_with("| cell")).flat_map(|line| line.split('|')).map(str::trim).collect();
    assert!(!entries.iter().any(|entry| entry.split_whitespace().next() == Some("0")), "{text}");
    assert!(!text.contains("| |") && !text.contains("|  |"), "{text}");
}

#[test]
fn two_runs_give_the_same_bytes() {
    let folder = scratch("twice");
    let first = make(&folder.join("first.md"));
    let second = make(&folder.join("second.md"));
    eprintln!("comparing two runs of {} bytes", first.len());
    assert_eq!(first, second);
}

#[test]
fn the_run_is_named_from_git() {
    let out = scratch("git").join("results.md");
    let (ok, error) = run(&mut command(&["--report", "report/report.json", "--out", out.to_str().unwrap()]));
    assert!(ok, "{error}");
    let text = std::fs::read_to_string(&out).unwrap();
    eprintln!("checking the run's commit in {}", out.display());
    assert!(text.contains("| a | signoff 1.6c, `signoff run signoff/osa.toml` at commit "), "{text}");
}

/// Run a faulty case over an existing output, and check that it fails with
/// its message and leaves the output alone
fn refused(name: &str, report: &Path, named: bool, change: impl FnOnce(&mut Command), says: &str) {
    eprintln!("checking that {name} is refused");
    let out = scratch(&format!("out_{}", name.replace(' ', "_"))).join("results.md");
    std::fs::write(&out, EARLIER).unwrap();
    let mut args = vec!["--report", report.to_str().unwrap(), "--out", out.to_str().unwrap()];
    if named {
        args.extend(["--run", "the test run"]);
    }
    let mut command = command(&args);
    change(&mut command);
    let (ok, error) = run(&mut command);
    assert!(!ok, "{name} was accepted");
    assert!(error.contains(says), "{name}: {error}");
    assert_eq!(std::fs::read_to_string(&out).unwrap(), EARLIER, "{name} changed the output");
    assert!(!out.with_file_name("results.md.tmp").exists(), "{name} left a temporary file");
}

/// A copy of the test case's report with one change to a file
fn faulty(name: &str, file: &str, from: &str, to: &str) -> PathBuf {
    let folder = scratch(name);
    std::fs::create_dir_all(folder.join("spec")).unwrap();
    for copied in ["report.json", "spec/values.csv"] {
        let text = std::fs::read_to_string(case().join("report").join(copied)).unwrap();
        let text = if copied == file {
            assert!(text.contains(from), "{copied} has no '{from}'");
            text.replacen(from, to, 1)
        } else {
            text
        };
        std::fs::write(folder.join(copied), text).unwrap();
    }
    folder.join("report.json")
}

#[test]
fn faulty_reports_are_refused() {
    let report = case().join("report/report.json");

    let absent = scratch("absent").join("report.json");
    refused("a missing report", &absent, true, |_| {}, &format!("cannot read {}", absent.display()));

    let no_values = scratch("no_values");
    std::fs::copy(&report, no_values.join("report.json")).unwrap();
    let says = format!("cannot read {}", no_values.join("spec/values.csv").display());
    refused("a missing values.csv", &no_values.join("report.json"), true, |_| {}, &says);

    for (name, file, from, to, says) in [
        ("a report that is not JSON", "report.json", "\"version\"", "version", "report.json: not JSON"),
        ("a report without checks.spec", "report.json", "\"spec\": {", "\"other\": {", "report.json: no checks.spec section"),
        ("a garbled area", "report.json", "61.2345", "\"61.2345\"", "a_garbled_area/report.json: figure osa_fa_mirror_1.area_um2 is not a number"),
        ("a garbled value", "spec/values.csv", "111.4", "1x1.4", "values.csv: line 10: value '1x1.4' is not a number"),
        ("an unknown corner", "spec/values.csv", "ss_n40C_0v50", "nocorner", "values.csv: line 3: unknown corner 'nocorner'"),
        ("an unknown row", "spec/values.csv", "vmin_kit,", "vmin_nokit,", "values.csv: line 8: unknown row 'vmin_nokit'"),
        ("a short line", "spec/values.csv", ",mV,layout", ",mV", "values.csv: line 2 has 4 columns, not 5"),
    ] {
        refused(name, &faulty(&name.replace(' ', "_"), file, from, to), true, |_| {}, says);
    }

    refused("a run with no git", &report, false, |command| { command.env("PATH", ""); }, "cannot run git rev-parse --short HEAD");
    refused("a kit that is not here", &report, true, |command| { command.env("PDK", "nokit"); }, "unknown kit nokit");
    refused("an unset PDK_ROOT", &report, true, |command| { command.env_remove("PDK_ROOT"); }, "PDK_ROOT is not set");
}
