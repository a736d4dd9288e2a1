use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("dipper-cli-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

fn dipper(arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_dipper")).args(arguments).output().unwrap()
}

fn refused(arguments: &[&str], out: &Path, says: &str) {
    let mut all = vec!["build", "--out", out.to_str().unwrap()];
    all.extend_from_slice(arguments);
    let output = dipper(&all);
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{arguments:?} passed");
    assert!(message.contains(says), "{arguments:?} said: {message}");
    assert!(!out.exists(), "{arguments:?} wrote {}", out.display());
}

#[test]
fn build_writes_gds_and_spice_and_prints_its_time() {
    let out = scratch("good");
    let output = dipper(&["build", "--out", out.to_str().unwrap()]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(out.join("gds/dt_pnp_array.gds").is_file());
    assert!(out.join("spice/dt_pnp_array.spice").is_file());
    assert!(String::from_utf8_lossy(&output.stdout).contains(" s\n"));
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn unknown_kit_writes_nothing() {
    refused(&["--kit", "nokit"], &scratch("kit"), "kit 'nokit' is not on this machine");
}

#[test]
fn undrawable_parameters_write_nothing() {
    refused(&["--grid", "4"], &scratch("even"), "grid 4 is even");
    refused(&["--ratio", "10"], &scratch("ratio"), "doesn't fit the ring");
    refused(&["--ratio", "1"], &scratch("odd"), "ratio 1 can't be common-centroid");
    refused(&["--grid", "five"], &scratch("garbled"), "takes a whole number");
    refused(&["--grid"], &scratch("missing"), "needs a value");
    refused(&["--size", "3"], &scratch("unknown"), "unknown option");
}

#[test]
fn no_command_is_an_error() {
    assert!(!dipper(&[]).status.success());
}
