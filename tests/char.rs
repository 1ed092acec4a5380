//! Command-line errors of osa char and osa verilog

use std::process::Command;

fn osa(args: &[&str], kit: &str) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_osa"))
        .args(args)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .env("PDK", kit)
        .env("PDK_ROOT", std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()))
        .output()
        .unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stderr).into_owned())
}

#[test]
fn a_kit_that_is_not_here_is_refused() {
    let (ok, error) = osa(&["char", "--out", "target/char_nokit"], "nokit");
    assert!(!ok);
    assert!(error.contains("unknown kit nokit"), "{error}");
}

#[test]
fn a_missing_netlist_is_named() {
    let (ok, error) = osa(&["char", "--extracted", "target/no_such_folder", "--out", "target/char_missing"], "sky130A");
    assert!(!ok);
    assert!(error.contains("osa_fa_mirror_1: no extracted netlist"), "{error}");
}

#[test]
fn bad_arguments_are_refused() {
    for (args, says) in [
        (vec!["char", "-j", "0"], "-j needs a positive count"),
        (vec!["char", "-j", "many"], "-j needs a positive count"),
        (vec!["char", "osa_fa_nokit_1"], "unknown cell 'osa_fa_nokit_1'"),
        (vec!["char", "osa_fa_tg_1"], "osa_fa_tg_1 is not drawn yet"),
        (vec!["char", "--limits"], "--limits needs a value"),
        (vec!["char", "--fast", "1"], "unknown option '--fast'"),
        (vec!["char", "--limits", "target/no_such.toml"], "cannot read target/no_such.toml"),
        (vec!["verilog", "--lib", "target/no_such_folder"], "cannot read target/no_such_folder/osa__tt_025C_0v50.lib"),
    ] {
        let (ok, error) = osa(&args, "sky130A");
        assert!(!ok, "{args:?}");
        assert!(error.contains(says), "{args:?}: {error}");
    }
}
