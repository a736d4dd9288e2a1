//! The resistor cells against the design point, and their interleave

use std::path::{Path, PathBuf};

use dipper_tiles::cell::Cell;
use dipper_tiles::device::{Resistor, ResistorNets};
use dipper_tiles::geometry::Point;
use dipper_tiles::primitive::{chain_offsets, check_centroids, resistor_core, resistor_divider, ResistorArrayError};
use dipper_tiles::sizing::fit::Fits;
use dipper_tiles::sizing::{size, DesignInputs, DesignPoint};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).parent().unwrap().to_path_buf()
}

fn design_point() -> DesignPoint {
    let fits = Fits::read(&root().join("sizing/fit.toml")).unwrap();
    size(&fits, &DesignInputs::default()).unwrap().point
}

/// A row of segments of 1.41 x 5 um drawn one by one, each named after its resistor, at
/// positions given in pitches plus a shift in nm.
fn row(placed: &[(&str, i64, i64)]) -> (Cell, f64) {
    let segment = Resistor::new(1410, 5_000).unwrap();
    let mut cell = Cell::new("row", &[]);
    for (index, &(name, position, shift)) in placed.iter().enumerate() {
        let nets = ResistorNets { bottom: "vss", top: "vss", substrate: "vss" };
        segment.draw(&mut cell, Point::new(position * segment.pitch() + shift, 0), &format!("{name}_{index}"), nets);
    }
    (cell, segment.pitch() as f64)
}

/// The test's helper: every resistor's centroid within one segment pitch of the row's centre.
fn interleaved(cell: &Cell, names: &[&str], pitch: f64) -> Result<(String, f64), String> {
    check_centroids(&chain_offsets(cell, names), pitch)
}

#[test]
fn built_cells_hold_their_centroids() {
    let point = design_point();
    for (cell, names, width) in [(resistor_core(&point).unwrap(), ["r2", "r5"], 2850), (resistor_divider(&point).unwrap(), ["r3", "r4"], 1410)] {
        let pitch = Resistor::new(width, 20_000).unwrap().pitch() as f64;
        interleaved(&cell, &names, pitch).unwrap_or_else(|message| panic!("{}: {message}", cell.name()));
    }

    // R5's odd segment takes the centre, and the odd segments of R3 and R4 stand half a pitch
    // either side of it
    let offsets = |cell: &Cell, names: &[&str]| -> Vec<f64> { chain_offsets(cell, names).iter().map(|(_, offset)| offset.round()).collect() };
    assert_eq!(offsets(&resistor_core(&point).unwrap(), &["r2", "r5"]), [0.0, 0.0]);
    assert_eq!(offsets(&resistor_divider(&point).unwrap(), &["r3", "r4"]), [(945.0_f64 / 63.0).round(), (945.0_f64 / 41.0).round()]);
}

#[test]
fn rows_that_are_not_interleaved_fail() {
    let blocks: Vec<(&str, i64, i64)> = (0..8).map(|position| (if position < 4 { "ra" } else { "rb" }, position, 0)).collect();
    let (cell, pitch) = row(&blocks);
    let message = interleaved(&cell, &["ra", "rb"], pitch).unwrap_err();
    assert!(message.contains("ra"), "{message}");
    let offsets = chain_offsets(&cell, &["ra", "rb"]);
    assert_eq!(offsets, [("ra".to_string(), 2.0 * pitch), ("rb".to_string(), 2.0 * pitch)]);
}

#[test]
fn one_pitch_passes_and_five_nanometres_more_fails_in_either_order() {
    // a a b b puts each centroid exactly one pitch from the centre
    let (cell, pitch) = row(&[("ra", 0, 0), ("ra", 1, 0), ("rb", 2, 0), ("rb", 3, 0)]);
    assert!(interleaved(&cell, &["ra", "rb"], pitch).is_ok());

    // moving the last segment 10 nm out moves the centre 5 nm away from the first resistor
    let (cell, pitch) = row(&[("ra", 0, 0), ("ra", 1, 0), ("rb", 2, 0), ("rb", 3, 10)]);
    assert_eq!(chain_offsets(&cell, &["ra", "rb"]), [("ra".to_string(), pitch + 5.0), ("rb".to_string(), pitch)]);
    assert!(interleaved(&cell, &["ra", "rb"], pitch).unwrap_err().contains("centroid of ra"));
    let (cell, pitch) = row(&[("rb", 0, 0), ("rb", 1, 0), ("ra", 2, 0), ("ra", 3, 10)]);
    assert!(interleaved(&cell, &["ra", "rb"], pitch).unwrap_err().contains("centroid of rb"));
}

#[test]
fn a_resistor_without_segments_is_no_pass() {
    let (cell, pitch) = row(&[("ra", 0, 0), ("ra", 1, 0)]);
    assert_eq!(chain_offsets(&cell, &["ra", "rb"])[1].1, f64::INFINITY);
    assert!(interleaved(&cell, &["ra", "rb"], pitch).is_err());
    assert!(interleaved(&Cell::new("empty", &[]), &["ra"], pitch).is_err());
}

#[test]
fn segments_follow_the_design_point() {
    let point = design_point();
    for (cell, names, model) in [
        (resistor_core(&point).unwrap(), ["r2", "r5"], "sky130_fd_pr__res_xhigh_po_2p85"),
        (resistor_divider(&point).unwrap(), ["r3", "r4"], "sky130_fd_pr__res_xhigh_po_1p41"),
    ] {
        for name in names {
            let design = point.resistor(name).unwrap();
            let segments: Vec<_> = cell.devices().iter().filter(|device| device.name.rsplit_once('_').unwrap().0 == name).collect();
            assert_eq!(segments.len() as u32, design.units, "{name}");
            assert!(segments.iter().all(|device| device.model == model && device.params == [("l", "20".to_string())]), "{name}");
        }
    }
}

#[test]
fn design_point_reads_back_as_written() {
    let point = design_point();
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("resistors-{}-point.toml", std::process::id()));
    std::fs::write(&path, point.to_text("sizing/fit.toml")).unwrap();
    assert_eq!(DesignPoint::read(&path).unwrap(), point);
}

#[test]
fn bad_design_points_are_refused() {
    let point = design_point();
    let edited = |name: &str, edit: &dyn Fn(&mut dipper_tiles::sizing::ResistorDesign)| {
        let mut point = point.clone();
        point.resistor.iter_mut().filter(|resistor| resistor.name == name).for_each(edit);
        point
    };
    let error = resistor_divider(&edited("r4", &|r| r.units = 0)).unwrap_err();
    assert_eq!(error, ResistorArrayError::NoSegments("r4".into()));
    let error = resistor_core(&edited("r5", &|r| r.width_um = 2.8)).unwrap_err();
    assert!(error.to_string().starts_with("r5: width 2800 nm is not one of the kit's res_xhigh_po widths"), "{error}");
    let error = resistor_core(&edited("r2", &|r| r.length_um = 20.002)).unwrap_err();
    assert_eq!(error.to_string(), "r2: length 20002 nm is off the 5 nm grid");
    let error = resistor_divider(&edited("r3", &|r| r.width_um = 2.85)).unwrap_err();
    assert_eq!(error, ResistorArrayError::Mixed { first: "r3".into(), other: "r4".into() });
    let error = resistor_divider(&edited("r3", &|r| r.model = "sky130_fd_pr__res_high_po".into())).unwrap_err();
    assert!(error.to_string().contains("unknown device 'sky130_fd_pr__res_high_po'"), "{error}");
    let error = resistor_core(&edited("r2", &|r| r.name = "r9".into())).unwrap_err();
    assert_eq!(error, ResistorArrayError::Missing("r2".into()));
}

#[test]
fn missing_or_garbled_design_point_is_an_error() {
    let error = DesignPoint::read(&root().join("tests/cases/no_such_design_point.toml")).unwrap_err();
    assert!(error.to_string().starts_with("design point ") && error.to_string().contains("no_such_design_point"), "{error}");
    let error = DesignPoint::read(&root().join("tests/cases/design_point_garbled.toml")).unwrap_err();
    assert!(error.to_string().starts_with("design point "), "{error}");
}
