use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::OnceLock;

use dipper_tiles::sizing::DesignPoint;

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("dipper-cli-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

fn dipper(arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_dipper")).args(arguments).output().unwrap()
}

/// dipper run from an empty folder of its own, so that no build/ of the checkout is in reach.
fn dipper_in(folder: &Path, arguments: &[&str]) -> Output {
    std::fs::create_dir_all(folder).unwrap();
    Command::new(env!("CARGO_BIN_EXE_dipper")).args(arguments).current_dir(folder).output().unwrap()
}

/// A design point sized from the committed fit, made once for every test.
fn design_point() -> &'static str {
    static POINT: OnceLock<PathBuf> = OnceLock::new();
    POINT
        .get_or_init(|| {
            let out = scratch("design-point");
            let fit = root().join("sizing/fit.toml");
            let output = dipper(&["size", "--fit", fit.to_str().unwrap(), "--out", out.to_str().unwrap()]);
            assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
            out.join("sizing/design_point.toml")
        })
        .to_str()
        .unwrap()
}

/// `dipper build` into a folder, with the sized design point unless the arguments give one.
fn build(out: &Path, arguments: &[&str]) -> Output {
    let mut all = vec!["build", "--out", out.to_str().unwrap()];
    if !arguments.contains(&"--design-point") {
        all.extend(["--design-point", design_point()]);
    }
    all.extend_from_slice(arguments);
    dipper(&all)
}

fn refused(arguments: &[&str], out: &Path, says: &str) {
    let output = build(out, arguments);
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{arguments:?} passed");
    assert!(message.contains(says), "{arguments:?} said: {message}");
    assert!(!out.exists(), "{arguments:?} wrote {}", out.display());
}

#[test]
fn build_writes_gds_and_spice_and_prints_its_time() {
    let out = scratch("good");
    let output = build(&out, &[]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(out.join("gds/dt_pnp_array.gds").is_file());
    assert!(out.join("spice/dt_pnp_array.spice").is_file());
    for cell in ["dt_guard_ring", "dt_nmos_pair", "dt_pmos_mirror", "dt_opamp_bias", "dt_opamp_sink", "dt_opamp_tail", "dt_opamp_load", "dt_mim_cap", "dt_resistor_core", "dt_resistor_divider", "dt_startup", "dt_opamp_floor", "dt_opamp"] {
        assert!(out.join(format!("gds/{cell}.gds")).is_file(), "{cell}");
        assert!(out.join(format!("spice/{cell}.spice")).is_file(), "{cell}");
    }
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
    refused(&["--ratio", "0"], &scratch("ratio-zero"), "ratio 0 is too small; Q8 needs at least 2 units");
    refused(&["--ratio", "10"], &scratch("ratio"), "doesn't fit the ring");
    refused(&["--ratio", "1"], &scratch("odd"), "ratio 1 can't be common-centroid");
    refused(&["--grid", "five"], &scratch("garbled"), "takes a whole number");
    refused(&["--grid"], &scratch("missing"), "needs a value");
    refused(&["--size", "3"], &scratch("unknown"), "unknown option");
}

#[test]
fn bad_pair_parameters_write_nothing() {
    refused(&["--pair-length", "0.145"], &scratch("short"), "gate length 145 nm is under the kit's 150 nm");
    refused(&["--pair-width", "0.415"], &scratch("narrow"), "finger width 415 nm is under the kit's 420 nm");
    refused(&["--pair-fingers", "0"], &scratch("none"), "at least one finger");
    refused(&["--pair-device", "nokit"], &scratch("device"), "unknown device 'nokit'");
    refused(&["--pair-length", "0.152"], &scratch("grid"), "gate length 152 nm is off the 5 nm grid");
    refused(&["--pair-width", "15.0025"], &scratch("fraction"), "off the 5 nm grid");
    refused(&["--pair-fingers", "3"], &scratch("odd"), "needs an even count");
    refused(&["--pair-width", "1.375"], &scratch("buses"), "no room for the three drain and tail buses");
    refused(&["--pair-width", "wide"], &scratch("garbled-width"), "takes a length in microns");
    refused(&["--pair-length", "."], &scratch("dot"), "takes a length in microns");
    refused(&["--pair-length", "-2"], &scratch("negative"), "takes a length in microns");
}

#[test]
fn bad_mim_parameters_write_nothing() {
    refused(&["--mim-capacitance", "0"], &scratch("mim-zero"), "capacitance 0 fF is not above zero");
    refused(&["--mim-capacitance", "0.009"], &scratch("mim-least"), "capacitance 9 fF is under the kit's least plate, 9.30 fF");
    refused(&["--mim-capacitance", "466"], &scratch("mim-most"), "257 units are over the 256");
    refused(&["--mim-capacitance", "15.0005"], &scratch("mim-fine"), "15.0005 pF is not a whole number of fF");
    refused(&["--mim-capacitance", "big"], &scratch("mim-garbled"), "takes a capacitance in pF");
    refused(&["--mim-capacitance", "-15"], &scratch("mim-negative"), "takes a capacitance in pF");
    refused(&["--mim-unit", "0"], &scratch("mim-unit-zero"), "plate width is zero");
    refused(&["--mim-unit", "1.995"], &scratch("mim-unit-least"), "plate width 1995 nm is under the kit's 2000 nm");
    refused(&["--mim-unit", "30.005"], &scratch("mim-unit-most"), "plate width 30005 nm is over the kit's 30000 nm");
    refused(&["--mim-unit", "28.702"], &scratch("mim-unit-grid"), "plate width 28702 nm is off the 5 nm grid");
    refused(&["--mim-unit", "28.7001"], &scratch("mim-unit-fine"), "off the 5 nm grid");
    refused(&["--mim-unit", "10", "--mim-capacitance", "0.1"], &scratch("mim-unit-half"), "under half a unit");
    refused(&["--kit", "nokit", "--mim-capacitance", "2"], &scratch("mim-kit"), "kit 'nokit' is not on this machine");
}

#[test]
fn built_mim_cap_has_the_requested_size() {
    let out = scratch("mim-default");
    let output = build(&out, &[]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = std::fs::read_to_string(out.join("spice/dt_mim_cap.spice")).unwrap();
    assert_eq!(text.matches("xc").count(), 10, "{text}");
    assert!(text.contains("xc9 top bottom sky130_fd_pr__cap_mim_m3_1 w=28.73 l=28.73\n"), "{text}");
    std::fs::remove_dir_all(&out).unwrap();

    // 2 pF of 10 um units (206.58 fF each) is ten of them
    let out = scratch("mim-unit");
    let output = build(&out, &["--mim-capacitance", "2", "--mim-unit", "10"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = std::fs::read_to_string(out.join("spice/dt_mim_cap.spice")).unwrap();
    assert_eq!(text.matches("sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n").count(), 10, "{text}");
    assert!(String::from_utf8_lossy(&output.stdout).contains("dt_mim_cap: 10 units of 10000 x 10000 nm"));
    std::fs::remove_dir_all(&out).unwrap();
}

/// The w, l and nf of each instance of a built SPICE file, by instance name.
fn sizes(spice: &Path) -> Vec<(String, String, String, String)> {
    let text = std::fs::read_to_string(spice).unwrap();
    text.lines()
        .filter(|line| line.starts_with('x'))
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            let value = |key: &str| words.iter().find_map(|word| word.strip_prefix(key)).unwrap_or("").to_string();
            (words[0].to_string(), value("w="), value("l="), value("nf="))
        })
        .collect()
}

#[test]
fn built_pair_has_the_requested_sizes() {
    let owned = |items: [&str; 4]| -> (String, String, String, String) { (items[0].into(), items[1].into(), items[2].into(), items[3].into()) };
    let out = scratch("pair-default");
    assert!(build(&out, &[]).status.success());
    let expected = vec![
        owned(["xma", "60", "2", "4"]),
        owned(["xmb", "60", "2", "4"]),
        owned(["xmdummy_left", "15", "2", "1"]),
        owned(["xmdummy_right", "15", "2", "1"]),
    ];
    assert_eq!(sizes(&out.join("spice/dt_nmos_pair.spice")), expected);
    std::fs::remove_dir_all(&out).unwrap();

    let out = scratch("pair-sized");
    let output = build(&out, &["--pair-width", "2.5", "--pair-length", "0.5", "--pair-fingers", "6"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let devices = sizes(&out.join("spice/dt_nmos_pair.spice"));
    assert_eq!(devices[0], owned(["xma", "15", "0.5", "6"]));
    assert_eq!(devices[1], owned(["xmb", "15", "0.5", "6"]));
    std::fs::remove_dir_all(&out).unwrap();

    let out = scratch("pair-pfet");
    let output = build(&out, &["--pair-device", "sky130_fd_pr__pfet_01v8"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = std::fs::read_to_string(out.join("spice/dt_pmos_pair.spice")).unwrap();
    assert!(text.contains("xma da ga tail vdd sky130_fd_pr__pfet_01v8 w=60 l=2 nf=4"), "{text}");
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn built_opamp_mirrors_have_the_requested_sizes() {
    let out = scratch("opamp-mirrors");
    assert!(build(&out, &[]).status.success());
    let owned = |items: [&str; 4]| -> (String, String, String, String) { (items[0].into(), items[1].into(), items[2].into(), items[3].into()) };
    let dummies = [owned(["xmdummy_left", "2.5", "4", "1"]), owned(["xmdummy_right", "2.5", "4", "1"])];

    // M7 and M6 of the sink, 1:2
    let mut expected = vec![owned(["xm_out", "10", "4", "4"]), owned(["xm_diode", "5", "4", "2"])];
    expected.extend(dummies.clone());
    assert_eq!(sizes(&out.join("spice/dt_opamp_sink.spice")), expected);

    let mut expected = vec![owned(["xm_tail", "5", "4", "2"]), owned(["xm_diode", "5", "4", "2"])];
    expected.extend(dummies);
    assert_eq!(sizes(&out.join("spice/dt_opamp_tail.spice")), expected);
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn built_load_has_the_requested_sizes() {
    let owned = |items: [&str; 4]| -> (String, String, String, String) { (items[0].into(), items[1].into(), items[2].into(), items[3].into()) };
    let out = scratch("load");
    let output = build(&out, &[]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let expected = vec![
        owned(["xm3", "200", "2", "10"]),
        owned(["xm4", "200", "2", "10"]),
        owned(["xm5", "200", "2", "10"]),
        owned(["xmdummy_left", "20", "2", "1"]),
        owned(["xmdummy_right", "20", "2", "1"]),
    ];
    let spice = out.join("spice/dt_opamp_load.spice");
    assert_eq!(sizes(&spice), expected);
    let text = std::fs::read_to_string(&spice).unwrap();
    for line in [".subckt dt_opamp_load vdd d1 x n6", "xm3 d1 d1 vdd vdd ", "xm4 x d1 vdd vdd ", "xm5 n6 x vdd vdd "] {
        assert!(text.contains(line), "{line} missing from {text}");
    }
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn built_startup_and_floor_have_the_requested_sizes() {
    let owned = |items: [&str; 4]| -> (String, String, String, String) { (items[0].into(), items[1].into(), items[2].into(), items[3].into()) };
    let out = scratch("startup");
    let output = build(&out, &[]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));

    let spice = out.join("spice/dt_startup.spice");
    let mut built = sizes(&spice);
    built.sort();
    let mut expected = vec![
        owned(["xmk", "16", "8", "4"]),
        owned(["xmd", "0.42", "4", "1"]),
        owned(["xms", "5", "4", "1"]),
        owned(["xmv", "10", "1", "1"]),
        owned(["xmg", "5", "4", "2"]),
        owned(["xmx", "10", "4", "4"]),
        owned(["xmr", "2.5", "4", "1"]),
    ];
    expected.extend((1..=6).map(|index| owned([&format!("xmp{index}"), "0.42", "15", "1"])));
    expected.sort();
    assert_eq!(built, expected);
    let text = std::fs::read_to_string(&spice).unwrap();
    for line in [
        ".subckt dt_startup vdd vss vctat sense pull_gate pull_x pull_d1",
        "xmp1 n1 vctat vdd vdd ",
        "xmp6 en vctat n5 vdd ",
        "xmk vdd en vdd vdd ",
        "xmd en en vss vss ",
        "xms en sense nv vss ",
        "xmv nv vctat vss vss ",
        "xmg pull_gate en vss vss ",
        "xmx pull_x en vss vss ",
        "xmr pull_d1 en vss vss ",
    ] {
        assert!(text.contains(line), "{line} missing from {text}");
    }

    let spice = out.join("spice/dt_opamp_floor.spice");
    let expected: Vec<_> = (1..=6).map(|index| owned([&format!("xm{index}"), "0.42", "15", "1"])).collect();
    assert_eq!(sizes(&spice), expected);
    let text = std::fs::read_to_string(&spice).unwrap();
    for line in [".subckt dt_opamp_floor vdd vss floor", "xm1 n1 vss vdd vdd ", "xm6 floor vss n5 vdd "] {
        assert!(text.contains(line), "{line} missing from {text}");
    }
    let opamp = std::fs::read_to_string(out.join("spice/dt_opamp.spice")).unwrap();
    assert!(opamp.contains("xfloor vdd vss nbias dt_opamp_floor\n"), "{opamp}");
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn no_command_is_an_error() {
    let output = dipper(&[]);
    assert_eq!(output.status.code(), Some(1));
    assert!(String::from_utf8_lossy(&output.stderr).contains("usage: dipper build"));
}

#[test]
fn unknown_command_is_named() {
    let output = dipper(&["frobnicate"]);
    assert_eq!(output.status.code(), Some(1));
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(message.starts_with("dipper: unknown command 'frobnicate'\nusage: dipper build"), "{message}");
}

#[test]
fn help_prints_the_usage_and_writes_nothing() {
    let folder = scratch("help");
    let cases: [&[&str]; 8] = [
        &["--help"],
        &["-h"],
        &["build", "--help"],
        &["build", "-h"],
        &["fit", "-h"],
        &["size", "--help"],
        &["build", "--out", "built", "--grid", "7", "--help"],
        &["size", "--out", "sized", "-h"],
    ];
    for arguments in cases {
        let output = dipper_in(&folder, arguments);
        assert_eq!(output.status.code(), Some(0), "{arguments:?}: {}", String::from_utf8_lossy(&output.stderr));
        assert!(String::from_utf8_lossy(&output.stdout).starts_with("usage: dipper build"), "{arguments:?}");
        assert!(output.stderr.is_empty(), "{arguments:?}");
    }
    assert_eq!(std::fs::read_dir(&folder).unwrap().count(), 0, "help wrote into {}", folder.display());
    std::fs::remove_dir_all(&folder).unwrap();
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

/// Each segment of a built resistor cell as (resistor, model, l), from its SPICE file.
fn segments(spice: &Path) -> Vec<(String, String, String)> {
    let text = std::fs::read_to_string(spice).unwrap();
    text.lines()
        .filter(|line| line.starts_with('x') && !line.starts_with("xdummy"))
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            let resistor = words[0][1..].rsplit_once('_').unwrap().0.to_string();
            (resistor, words[4].to_string(), words[5].strip_prefix("l=").unwrap_or("").to_string())
        })
        .collect()
}

#[test]
fn built_resistors_follow_the_design_point() {
    let out = scratch("resistors");
    let output = build(&out, &[]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let point = DesignPoint::read(Path::new(design_point())).unwrap();
    for (cell, names) in [("dt_resistor_core", ["r2", "r5"]), ("dt_resistor_divider", ["r3", "r4"])] {
        let built = segments(&out.join(format!("spice/{cell}.spice")));
        let mut total = 0;
        for name in names {
            let design = point.resistor(name).unwrap();
            let model = format!("sky130_fd_pr__res_xhigh_po_{}", format!("{:.2}", design.width_um).replace('.', "p"));
            let own: Vec<_> = built.iter().filter(|(resistor, _, _)| resistor == name).collect();
            assert_eq!(own.len() as u32, design.units, "{cell} {name}");
            assert!(own.iter().all(|(_, m, l)| *m == model && l.parse::<f64>().unwrap() == design.length_um), "{cell} {name}: {own:?}");
            total += own.len();
        }
        assert_eq!(total, built.len(), "{cell} holds a segment of no resistor");
    }
    assert_eq!([4, 63, 41, 37].map(|units| units as u32), ["r2", "r3", "r4", "r5"].map(|name| point.resistor(name).unwrap().units));
    std::fs::remove_dir_all(&out).unwrap();
}

/// A copy of the sized design point with one key of one resistor changed.
fn edited_point(name: &str, resistor: &str, key: &str, value: &str) -> PathBuf {
    let text = std::fs::read_to_string(design_point()).unwrap();
    let mut current = String::new();
    let mut changed = false;
    let lines: Vec<String> = text
        .lines()
        .map(|line| {
            if let Some(found) = line.strip_prefix("name = ") {
                current = found.trim_matches('"').to_string();
            }
            if current == resistor && line.starts_with(&format!("{key} = ")) {
                changed = true;
                return format!("{key} = {value}");
            }
            line.to_string()
        })
        .collect();
    assert!(changed, "no {key} under {resistor}");
    let path = std::env::temp_dir().join(format!("dipper-cli-{}-{name}.toml", std::process::id()));
    std::fs::write(&path, lines.join("\n")).unwrap();
    path
}

#[test]
fn bad_design_points_write_nothing() {
    let cases = [
        ("zero", "r4", "units", "0", "dt_resistor_divider: resistor r4 has no segment"),
        ("width", "r3", "width_um", "1.4", "dt_resistor_divider: r3: width 1400 nm is not one of the kit's res_xhigh_po widths"),
        ("grid", "r5", "length_um", "20.002", "dt_resistor_core: r5: length 20002 nm is off the 5 nm grid"),
        ("fraction", "r2", "length_um", "20.0025", "r2: length 20.0025 um is not a whole number of nanometres"),
        ("model", "r2", "model", "\"sky130_fd_pr__res_high_po\"", "r2: unknown device 'sky130_fd_pr__res_high_po'"),
        ("mixed", "r4", "width_um", "0.69", "r3 and r4 have segments of different sizes"),
        ("word", "r3", "units", "many", "design point "),
        ("huge", "r3", "units", "20000", "dt_resistor_divider: 20041 segments are more than the 10000 that one row takes"),
        ("long", "r5", "length_um", "1000000", "dt_resistor_core: r5: length 1000000000 nm is over the 200000 nm that one segment may have"),
        ("longer", "r3", "length_um", "200.005", "dt_resistor_divider: r3: length 200005 nm is over the 200000 nm that one segment may have"),
    ];
    for (name, resistor, key, value, says) in cases {
        let point = edited_point(name, resistor, key, value);
        refused(&["--design-point", point.to_str().unwrap()], &scratch(&format!("point-{name}")), says);
    }
    refused(&["--design-point", "tests/cases/no_such_design_point.toml"], &scratch("point-missing"), "design point tests/cases/no_such_design_point.toml");
    let garbled = root().join("tests/cases/design_point_garbled.toml");
    refused(&["--design-point", garbled.to_str().unwrap()], &scratch("point-garbled"), "design_point_garbled.toml");
}

#[test]
fn sizes_past_the_bounds_write_nothing() {
    // the probes of issue 17
    refused(&["--pair-width", "1000000"], &scratch("probe-width"), "finger width 1000000000 nm is over the 100000 nm that the kit's models cover");
    refused(&["--pair-length", "1000000"], &scratch("probe-length"), "gate length 1000000000 nm is over the 100000 nm that the kit's models cover");
    refused(&["--pair-fingers", "1000000"], &scratch("probe-fingers"), "1000000 fingers are over the 64 that one device may have");
    refused(&["--grid", "4001"], &scratch("probe-grid"), "grid 4001 is over the largest of 15");
    refused(&["--pair-width", "2000"], &scratch("probe-wide"), "finger width 2000000 nm is over the 100000 nm");

    // just past each bound
    refused(&["--pair-width", "100.005"], &scratch("past-width"), "finger width 100005 nm is over the 100000 nm");
    refused(&["--pair-length", "100.005"], &scratch("past-length"), "gate length 100005 nm is over the 100000 nm");
    refused(&["--pair-fingers", "66"], &scratch("past-fingers"), "66 fingers are over the 64");
    refused(&["--pair-fingers", "65"], &scratch("past-fingers-odd"), "65 fingers are over the 64");
    refused(&["--grid", "16"], &scratch("past-grid-even"), "grid 16 is even");
    refused(&["--grid", "17"], &scratch("past-grid"), "grid 17 is over the largest of 15");
    refused(&["--mim-capacitance", "1000000"], &scratch("mim-huge"), "549517 units are over the 256");
}

#[test]
fn sizes_at_the_bounds_build() {
    let out = scratch("bound-width");
    let output = build(&out, &["--pair-width", "100"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(sizes(&out.join("spice/dt_nmos_pair.spice"))[0].1, "400");
    std::fs::remove_dir_all(&out).unwrap();

    let out = scratch("bound-length");
    let output = build(&out, &["--pair-length", "100"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(sizes(&out.join("spice/dt_nmos_pair.spice"))[0].2, "100");
    std::fs::remove_dir_all(&out).unwrap();

    let out = scratch("bound-fingers");
    let output = build(&out, &["--pair-fingers", "64"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(sizes(&out.join("spice/dt_nmos_pair.spice"))[0].3, "64");
    std::fs::remove_dir_all(&out).unwrap();

    // 15 by 15 holds a core of 13 by 13, so 168 units around the single one
    let out = scratch("bound-grid");
    let output = build(&out, &["--grid", "15", "--ratio", "168"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = std::fs::read_to_string(out.join("spice/dt_pnp_array.spice")).unwrap();
    assert_eq!(text.lines().filter(|line| line.starts_with('x')).count(), 225, "{text}");
    assert_eq!(text.lines().filter(|line| line.starts_with("xq8_")).count(), 168, "{text}");
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn design_point_beside_the_output_is_read() {
    // dipper runs in an empty folder, so the default build/sizing/design_point.toml is not there
    let folder = scratch("beside");
    let fit = root().join("sizing/fit.toml");
    let sized = dipper_in(&folder, &["size", "--fit", fit.to_str().unwrap(), "--out", "o"]);
    assert!(sized.status.success(), "{}", String::from_utf8_lossy(&sized.stderr));
    let output = dipper_in(&folder, &["build", "--out", "o"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(folder.join("o/spice/dt_resistor_core.spice").is_file());
    assert!(!folder.join("build").exists());
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn missing_design_point_names_where_it_looked() {
    let folder = scratch("no-point");
    let output = dipper_in(&folder, &["build", "--out", "o"]);
    assert_eq!(output.status.code(), Some(1));
    let message = String::from_utf8_lossy(&output.stderr);
    assert_eq!(
        message,
        "dipper: no design point at o/sizing/design_point.toml or build/sizing/design_point.toml; run `dipper size --out o` or give --design-point FILE\n"
    );

    // without --out both places are the same one
    let output = dipper_in(&folder, &["build"]);
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(message.contains("no design point at build/sizing/design_point.toml; run `dipper size --out build`"), "{message}");
    assert_eq!(std::fs::read_dir(&folder).unwrap().count(), 0, "wrote into {}", folder.display());
    std::fs::remove_dir_all(&folder).unwrap();
}

/// Every file and folder under a folder, with each file's bytes, following symbolic links.
fn snapshot(folder: &Path) -> BTreeMap<PathBuf, Option<Vec<u8>>> {
    let mut found = BTreeMap::new();
    let mut pending = vec![folder.to_path_buf()];
    while let Some(next) = pending.pop() {
        for entry in std::fs::read_dir(&next).unwrap() {
            let path = entry.unwrap().path();
            let name = path.strip_prefix(folder).unwrap().to_path_buf();
            if path.is_dir() {
                found.insert(name, None);
                pending.push(path);
            } else {
                found.insert(name, Some(std::fs::read(&path).unwrap()));
            }
        }
    }
    found
}

/// Builds into a folder that holds an earlier build, expecting a failure that leaves it as it was.
fn failed_build_leaves(out: &Path, arguments: &[&str], says: &str) {
    let before = snapshot(out);
    let output = build(out, arguments);
    let message = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{arguments:?} passed");
    assert!(message.contains(says), "{arguments:?} said: {message}");
    assert!(before == snapshot(out), "{arguments:?} changed {}", out.display());
    let parent = out.parent().unwrap();
    let left: Vec<String> = std::fs::read_dir(parent)
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
        .filter(|name| name.contains(".staging-"))
        .collect();
    assert!(left.is_empty(), "{arguments:?} left {left:?}");
}

#[test]
fn failed_build_leaves_the_output_unchanged() {
    // Each rebuild would change dt_pnp_array and add dt_pmos_pair, so a partial one would show.
    let other = ["--grid", "7", "--pair-device", "sky130_fd_pr__pfet_01v8"];
    let parent = scratch("unchanged");
    let out = parent.join("out");
    std::fs::create_dir_all(&parent).unwrap();
    assert!(build(&out, &[]).status.success());

    // dt_resistor_core fails after the cells before it were drawn
    let point = edited_point("unchanged-grid", "r5", "length_um", "20.002");
    let mut arguments = other.to_vec();
    arguments.extend(["--design-point", point.to_str().unwrap()]);
    failed_build_leaves(&out, &arguments, "dt_resistor_core: r5: length 20002 nm is off the 5 nm grid");

    // a folder where the last file would go
    let in_the_way = out.join("spice/dt_opamp.spice");
    std::fs::remove_file(&in_the_way).unwrap();
    std::fs::create_dir(&in_the_way).unwrap();
    failed_build_leaves(&out, &other, "spice/dt_opamp.spice: it is not a regular file");
    std::fs::remove_dir(&in_the_way).unwrap();

    // a file where the gds folder would be
    let gds = out.join("gds");
    std::fs::rename(&gds, parent.join("gds-aside")).unwrap();
    std::fs::write(&gds, "not a folder").unwrap();
    failed_build_leaves(&out, &other, "is not a folder");
    std::fs::remove_file(&gds).unwrap();
    std::fs::rename(parent.join("gds-aside"), &gds).unwrap();
    std::fs::remove_dir_all(&parent).unwrap();
}

#[test]
fn failed_move_puts_back_what_was_moved() {
    // spice/ links to a folder on another file system, so that a rename into it fails after
    // gds/dt_pnp_array.gds was moved into place, and that move must be undone
    let elsewhere = Path::new("/dev/shm").join(format!("dipper-cli-{}-spice", std::process::id()));
    let parent = scratch("rollback");
    let out = parent.join("out");
    std::fs::create_dir_all(&parent).unwrap();
    use std::os::unix::fs::MetadataExt;
    let devices = (std::fs::metadata(&parent).unwrap().dev(), std::fs::metadata("/dev/shm").map(|found| found.dev()));
    assert!(devices.1.is_ok_and(|device| device != devices.0), "this test needs /dev/shm on another file system than {}", parent.display());

    assert!(build(&out, &[]).status.success());
    let _ = std::fs::remove_dir_all(&elsewhere);
    std::fs::create_dir(&elsewhere).unwrap();
    for entry in std::fs::read_dir(out.join("spice")).unwrap() {
        let path = entry.unwrap().path();
        std::fs::copy(&path, elsewhere.join(path.file_name().unwrap())).unwrap();
    }
    std::fs::remove_dir_all(out.join("spice")).unwrap();
    std::os::unix::fs::symlink(&elsewhere, out.join("spice")).unwrap();

    failed_build_leaves(&out, &["--grid", "7"], "can't move");
    std::fs::remove_dir_all(&elsewhere).unwrap();
    std::fs::remove_dir_all(&parent).unwrap();
}
