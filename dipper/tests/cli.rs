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

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).parent().unwrap().to_path_buf()
}

#[test]
fn size_writes_the_design_point_and_prints_both_variants() {
    let out = scratch("size");
    let fit = root().join("sizing/fit.toml");
    let output = dipper(&["size", "--fit", fit.to_str().unwrap(), "--out", out.to_str().unwrap()]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let report = String::from_utf8_lossy(&output.stdout);
    assert!(report.contains("2 (R2 to ground)") && report.contains("1 loaded"), "{report}");
    let point = std::fs::read_to_string(out.join("sizing/design_point.toml")).unwrap();
    assert!(point.starts_with("# made by `dipper size`"));
    for name in ["r2", "r3", "r4", "r5"] {
        assert!(point.contains(&format!("name = \"{name}\"")), "{name} missing from the design point");
    }
    assert!(out.join("sizing/report.txt").is_file());
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn size_without_a_fit_writes_nothing() {
    let out = scratch("size-missing");
    let output = dipper(&["size", "--fit", "tests/cases/no_such_fit.toml", "--out", out.to_str().unwrap()]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("fit file tests/cases/no_such_fit.toml"));
    assert!(!out.exists());
}

#[test]
fn size_with_a_garbled_fit_writes_nothing() {
    let out = scratch("size-garbled");
    let fit = root().join("tests/cases/fit_garbled.toml");
    let output = dipper(&["size", "--fit", fit.to_str().unwrap(), "--out", out.to_str().unwrap()]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("fit file"));
    assert!(!out.exists());
}

#[test]
fn fit_for_nokit_is_refused() {
    let output = dipper(&["fit", "--kit", "nokit", "--out", scratch("fit-nokit").to_str().unwrap()]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("kit 'nokit' is not on this machine"));
}
