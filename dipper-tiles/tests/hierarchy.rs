use std::path::PathBuf;

use dipper_tiles::cell::{Cell, InstanceError, Library, Orientation};
use dipper_tiles::device::mos::MosNets;
use dipper_tiles::device::{Mos, MosKind};
use dipper_tiles::geometry::{Point, Rect};
use dipper_tiles::tech::MET1;
use dipper_tiles::write::{gds, spice};
use gds21::{GdsElement, GdsLibrary};

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../tests/cases").join(name)
}

/// One least-size nfet with its three nets on pins.
fn leaf() -> Cell {
    let mut cell = Cell::new("leaf", &["d", "g", "s"]);
    let nfet = Mos::new(MosKind::Nfet.model(), 420, 150, 1).unwrap();
    nfet.draw(&mut cell, Point::new(0, 0), "mn", MosNets { drain: "d", gate: "g", source: "s", bulk: "s" });
    for (index, net) in ["d", "g", "s"].iter().enumerate() {
        let x = 2_000 + 1_000 * index as i64;
        cell.pin(net, MET1, Rect::new(x, 0, x + 500, 500));
    }
    cell
}

fn library() -> Library {
    let mut library = Library::new();
    library.add(leaf()).unwrap();
    library
}

/// Two leaves in series, the second mirrored about the y-axis.
fn two_level(library: &Library) -> Cell {
    let mut cell = Cell::new("two_level", &["top", "middle_gate", "bottom"]);
    cell.place(library, "leaf", "upper", Point::new(0, 10_000), Orientation::R0, &[("d", "top"), ("g", "middle_gate"), ("s", "mid")]).unwrap();
    cell.place(library, "leaf", "lower", Point::new(20_000, 0), Orientation::MY, &[("s", "bottom"), ("d", "mid"), ("g", "middle_gate")]).unwrap();
    cell
}

#[test]
fn two_level_netlist_matches_its_case() {
    let cell = two_level(&library());
    let expected = std::fs::read_to_string(case("two_level.spice")).unwrap();
    assert_eq!(spice::netlist(&cell), expected);
}

#[test]
fn gds_holds_each_cell_once_and_references_the_leaf() {
    let library = library();
    let mut block = Cell::new("block", &["a", "b"]);
    block.place(&library, "leaf", "x1", Point::new(0, 0), Orientation::R0, &[("d", "a"), ("g", "a"), ("s", "b")]).unwrap();
    let mut outer = Library::new();
    outer.add(leaf()).unwrap();
    let two = two_level(&outer);
    outer.add(two).unwrap();
    block.place(&outer, "two_level", "x2", Point::new(0, 50_000), Orientation::MX, &[("top", "a"), ("middle_gate", "a"), ("bottom", "b")]).unwrap();

    let mut bytes = Vec::new();
    gds::library(&[&block]).write(&mut bytes).unwrap();
    let read = GdsLibrary::from_bytes(bytes).unwrap();
    let names: Vec<&str> = read.structs.iter().map(|structure| structure.name.as_str()).collect();
    assert_eq!(names, ["leaf", "two_level", "block"]);

    let references = |name: &str| -> Vec<(String, i32, i32, bool, Option<f64>)> {
        let structure = read.structs.iter().find(|structure| structure.name == name).unwrap();
        structure
            .elems
            .iter()
            .filter_map(|element| match element {
                GdsElement::GdsStructRef(reference) => {
                    let (reflected, angle) = reference.strans.as_ref().map_or((false, None), |strans| (strans.reflected, strans.angle));
                    Some((reference.name.clone(), reference.xy.x, reference.xy.y, reflected, angle))
                }
                _ => None,
            })
            .collect()
    };
    assert_eq!(references("two_level"), [("leaf".to_string(), 0, 10_000, false, None), ("leaf".to_string(), 20_000, 0, true, Some(180.0))]);
    assert_eq!(references("block"), [("leaf".to_string(), 0, 0, false, None), ("two_level".to_string(), 0, 50_000, true, None)]);
}

#[test]
fn bounds_take_in_the_instances() {
    let cell = two_level(&library());
    let leaf_bounds = leaf().bounds().unwrap();
    let bounds = cell.bounds().unwrap();
    assert_eq!(bounds.y1, leaf_bounds.y1 + 10_000);
    assert_eq!(bounds.x1, 20_000 - leaf_bounds.x0);
}

#[test]
fn bad_instances_are_refused() {
    let library = library();
    let place = |cell: &str, name: &str, at: Point, connections: &[(&str, &str)]| {
        let mut block = Cell::new("block", &["a"]);
        block.place(&library, "leaf", "first", Point::new(0, 0), Orientation::R0, &[("d", "a"), ("g", "a"), ("s", "a")]).unwrap();
        block.place(&library, cell, name, at, Orientation::R0, connections)
    };
    let all = [("d", "a"), ("g", "a"), ("s", "a")];
    let origin = Point::new(0, 0);
    assert_eq!(place("nokit_leaf", "x", origin, &all), Err(InstanceError::UnknownCell("nokit_leaf".into())));
    assert_eq!(place("leaf", "first", origin, &all), Err(InstanceError::DuplicateInstance("first".into())));
    assert_eq!(
        place("leaf", "x", origin, &[("d", "a"), ("g", "a")]),
        Err(InstanceError::Unconnected { instance: "x".into(), port: "s".into() })
    );
    assert_eq!(
        place("leaf", "x", origin, &[("d", "a"), ("g", "a"), ("s", "a"), ("d", "b")]),
        Err(InstanceError::ConnectedTwice { instance: "x".into(), port: "d".into() })
    );
    assert_eq!(
        place("leaf", "x", origin, &[("d", "a"), ("g", "a"), ("s", "a"), ("bulk", "a")]),
        Err(InstanceError::UnknownPort { instance: "x".into(), port: "bulk".into() })
    );
    assert_eq!(place("leaf", "x", Point::new(3, 0), &all), Err(InstanceError::OffGrid { instance: "x".into(), value: 3 }));

    let mut twice = library.clone();
    assert_eq!(twice.add(leaf()).map(|_| ()), Err(InstanceError::DuplicateCell("leaf".into())));
    assert_eq!(
        InstanceError::Unconnected { instance: "x".into(), port: "s".into() }.to_string(),
        "port s of instance x is not connected"
    );
}

#[test]
fn pins_of_an_instance_are_moved_with_it() {
    let cell = two_level(&library());
    let lower = &cell.instances()[1];
    let (layer, rect) = lower.pins("g")[0];
    assert_eq!(layer, MET1);
    assert_eq!(rect, Rect::new(20_000 - 3_500, 0, 20_000 - 3_000, 500));
    assert!(lower.pins("bulk").is_empty());
}
