//! Centroids of the load's devices from the instance centres that the drawing records

use dipper_tiles::cell::Cell;
use dipper_tiles::device::mos::{Head, Row, RowDevice, Slot};
use dipper_tiles::device::{Mos, MosKind};
use dipper_tiles::geometry::{bounds, Point, Rect};
use dipper_tiles::primitive::load::centroid_order;
use dipper_tiles::block::opamp::opamp_load;
use dipper_tiles::primitive::{check_centroids, load, load_in_order, LoadDevice, LoadParams};
use dipper_tiles::tech::{DIFF, POLY};

/// The centre of the box around every gate, dummies included, as poly across a diffusion.
fn row_centre(cell: &Cell) -> (f64, f64) {
    let diffs: Vec<Rect> = cell.shapes().iter().filter(|shape| shape.layer == DIFF).map(|shape| shape.rect).collect();
    let gates: Vec<Rect> = cell
        .shapes()
        .iter()
        .filter(|shape| shape.layer == POLY)
        .flat_map(|shape| {
            let poly = shape.rect;
            diffs.iter().filter(move |diff| poly.x0 >= diff.x0 && poly.x1 <= diff.x1 && poly.y0 < diff.y0 && poly.y1 > diff.y1).map(move |diff| Rect::new(poly.x0, diff.y0, poly.x1, diff.y1))
        })
        .collect();
    let all = bounds(&gates).expect("the row has gates");
    ((all.x0 + all.x1) as f64 / 2.0, (all.y0 + all.y1) as f64 / 2.0)
}

/// Each device's distance from the row's centre, from its recorded instances weighted by their
/// finger counts.
fn offsets(cell: &Cell, names: &[&str]) -> Vec<(String, f64)> {
    let centre = row_centre(cell);
    names
        .iter()
        .map(|&name| {
            let own: Vec<(Point, f64)> = cell
                .devices()
                .iter()
                .filter(|device| device.name == name)
                .map(|device| {
                    let fingers = device.params.iter().find(|(key, _)| *key == "nf").expect("a MOS lists nf").1.parse::<f64>().unwrap();
                    (device.centre, fingers)
                })
                .collect();
            let total: f64 = own.iter().map(|(_, fingers)| fingers).sum();
            if total == 0.0 {
                return (name.to_string(), f64::INFINITY);
            }
            let x = own.iter().map(|(point, fingers)| point.x as f64 * fingers).sum::<f64>() / total - centre.0;
            let y = own.iter().map(|(point, fingers)| point.y as f64 * fingers).sum::<f64>() / total - centre.1;
            (name.to_string(), x.hypot(y))
        })
        .collect()
}

/// The test's helper: every device's centroid within one 5 nm grid step of the row's centre.
fn centred(cell: &Cell, names: &[&str]) -> Result<(String, f64), String> {
    check_centroids(&offsets(cell, names), 5.0)
}

/// Single fingers of 2 x 0.5 um drawn one by one at the given x positions, each recorded as an
/// instance of its device.
fn fingers(placed: &[(&str, i64)]) -> Cell {
    let mut cell = Cell::new("fingers", &[]);
    for &(name, x) in placed {
        let row = Row {
            kind: MosKind::Pfet,
            width: 2_000,
            length: 500,
            bulk: "vdd",
            devices: vec![RowDevice { name, drain: "d", gate: "g", source: "vdd" }],
            slots: vec![Slot { device: 0, head: Head::Above }],
            strips: vec!["vdd", "d"],
        };
        row.draw(&mut cell, Point::new(x, 0));
    }
    cell
}

#[test]
fn opamp_load_devices_sit_at_the_row_centre() {
    let cell = load(&opamp_load()).unwrap();
    let names = ["m3", "m4", "m5"];
    centred(&cell, &names).unwrap();
    for (name, offset) in offsets(&cell, &names) {
        assert!(offset < 1.0, "{name} is {offset} nm off");
    }
}

#[test]
fn other_groups_in_centroid_order_are_centred() {
    let devices = [("ma", "g", "g"), ("mb", "p", "h"), ("mc", "q", "g"), ("md", "r", "h")];
    for (count, fingers) in [(2, 2), (2, 6), (3, 4), (4, 2)] {
        let params = LoadParams {
            name: "group",
            unit: Mos::new(MosKind::Pfet.model(), 5_000, 1_000, fingers).unwrap(),
            gates: ["g", "h"],
            devices: devices[..count].iter().map(|&(name, drain, gate)| LoadDevice { name, drain, gate }).collect(),
        };
        let names: Vec<&str> = params.devices.iter().map(|device| device.name).collect();
        let cell = load(&params).unwrap();
        centred(&cell, &names).unwrap_or_else(|message| panic!("{count} devices of {fingers} fingers: {message}"));
    }
}

#[test]
fn a_grouped_order_fails_the_helper() {
    let params = opamp_load();
    let order: Vec<&str> = ["m3", "m4", "m5"].iter().flat_map(|name| std::iter::repeat_n(*name, 10)).collect();
    let cell = load_in_order(&params, &order).unwrap();
    let message = centred(&cell, &["m3", "m4", "m5"]).unwrap_err();
    assert!(message.starts_with("centroid of m3"), "{message}");

    // m4 holds the middle block, so only m3 and m5 are off, by the same distance
    let found = offsets(&cell, &["m3", "m4", "m5"]);
    assert!(found[1].1 < 1.0, "{found:?}");
    assert!(found[0].1 > 20_000.0 && (found[0].1 - found[2].1).abs() < 1.0, "{found:?}");

    // the centroid order of the same load passes
    assert!(centred(&load_in_order(&params, &centroid_order(&params)).unwrap(), &["m3", "m4", "m5"]).is_ok());
}

#[test]
fn five_nanometres_pass_and_the_next_step_fails_in_either_order() {
    let pitch = 500 + 340;
    let spread = |first: &'static str, second: &'static str, shift: i64| fingers(&[(first, 0), (second, pitch), (second, 2 * pitch), (first, 3 * pitch + shift)]);

    // moving the last finger out by 10 nm moves the row's centre 5 nm from the inner device
    let cell = spread("ma", "mb", 10);
    assert_eq!(offsets(&cell, &["ma", "mb"]), [("ma".to_string(), 0.0), ("mb".to_string(), 5.0)]);
    assert!(centred(&cell, &["ma", "mb"]).is_ok());
    let message = centred(&spread("ma", "mb", 15), &["ma", "mb"]).unwrap_err();
    assert!(message.starts_with("centroid of mb is 7.5 nm"), "{message}");
    let message = centred(&spread("mb", "ma", 15), &["ma", "mb"]).unwrap_err();
    assert!(message.starts_with("centroid of ma is 7.5 nm"), "{message}");
}

#[test]
fn a_device_without_fingers_is_no_pass() {
    let cell = fingers(&[("ma", 0), ("ma", 840)]);
    assert_eq!(offsets(&cell, &["ma", "mb"])[1].1, f64::INFINITY);
    assert!(centred(&cell, &["ma", "mb"]).is_err());
}
