use std::collections::BTreeMap;
use std::path::PathBuf;

use dipper_tiles::cell::Cell;
use dipper_tiles::device::mos::MosNets;
use dipper_tiles::device::{MimCap, Mos, MosKind, PnpUnit, Resistor};
use dipper_tiles::geometry::{Point, Rect};
use dipper_tiles::primitive::pair::input_pair;
use dipper_tiles::primitive::mim_cap::reference_mim_cap;
use dipper_tiles::primitive::mirror::reference_mirror;
use dipper_tiles::block::opamp::{opamp_load, opamp_sink, opamp_tail};
use dipper_tiles::primitive::{guard_ring_cell, load, mim_cap, mirror, pair, pnp_array, resistor_array, Chain, LoadDevice, LoadParams, MimCapParams, MirrorParams, Output, PnpArrayParams, ResistorArrayParams};
use dipper_tiles::tech::MET1;
use dipper_tiles::write::{gds, spice};
use gds21::{GdsElement, GdsLibrary};

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../tests/cases").join(name)
}

/// Two PNP units side by side, one wired on metal and one left as a dummy.
fn pnp_pair() -> Cell {
    let mut cell = Cell::new("pnp_pair", &["e", "vss"]);
    PnpUnit::at(Point::new(0, 0)).draw(&mut cell, "qa", "vss", "vss", "e", true);
    PnpUnit::at(Point::new(PnpUnit::PITCH, 0)).draw(&mut cell, "qdummy", "vss", "vss", "vss", false);
    cell.pin("e", MET1, PnpUnit::at(Point::new(0, 0)).emitter_metal());
    cell
}

/// A two-finger nfet of the least size and a three-finger pfet.
fn mos_devices() -> Cell {
    let mut cell = Cell::new("mos_devices", &["d", "g", "s", "vdd", "vss"]);
    let nfet = Mos::new(MosKind::Nfet.model(), 420, 150, 2).unwrap();
    let pfet = Mos::new(MosKind::Pfet.model(), 1000, 500, 3).unwrap();
    nfet.draw(&mut cell, Point::new(0, 0), "mn", MosNets { drain: "d", gate: "g", source: "s", bulk: "vss" });
    pfet.draw(&mut cell, Point::new(10_000, 0), "mp", MosNets { drain: "d", gate: "g", source: "s", bulk: "vdd" });
    cell
}

/// Two MIM plates in parallel, one off the round micron.
fn mim_small() -> Cell {
    mim_cap(&MimCapParams { name: "mim_small", unit: MimCap::new(5005, 4200).unwrap(), count: 2 }).unwrap()
}

/// Two segments of one resistor around a single segment of another, 0.69 x 2 um each.
fn small_resistor_array() -> Cell {
    let params = ResistorArrayParams {
        name: "resistor_array",
        segment: Resistor::new(690, 2_000).unwrap(),
        chains: vec![Chain { name: "ra", segments: 2 }, Chain { name: "rb", segments: 1 }],
    };
    resistor_array(&params).unwrap()
}

/// An nfet mirror of 2 x 1 um fingers, two a unit: one unit on out_a, two on out_b, and the diode.
fn nmos_mirror() -> Cell {
    let params = MirrorParams {
        name: "nmos_mirror",
        unit: Mos::new(MosKind::Nfet.model(), 2_000, 1_000, 2).unwrap(),
        cascode: None,
        diode: true,
        outputs: vec![Output { name: "out_a", units: 1 }, Output { name: "out_b", units: 2 }],
    };
    mirror(&params).unwrap()
}

/// A diode, a device on its gate and one on an outside gate, two fingers of 2 x 0.5 um each.
fn small_load() -> Cell {
    let params = LoadParams {
        name: "load_small",
        unit: Mos::new(MosKind::Pfet.model(), 2_000, 500, 2).unwrap(),
        gates: ["g", "bias"],
        devices: vec![
            LoadDevice { name: "ma", drain: "g", gate: "g" },
            LoadDevice { name: "mb", drain: "out", gate: "g" },
            LoadDevice { name: "mc", drain: "copy", gate: "bias" },
        ],
    };
    load(&params).unwrap()
}

type Shapes = BTreeMap<(i16, i16, Rect), usize>;

fn shapes_of(cell: &Cell) -> (Shapes, Vec<(String, i16, i16)>) {
    let mut shapes = Shapes::new();
    for shape in cell.shapes() {
        *shapes.entry((shape.layer.layer, shape.layer.datatype, shape.rect)).or_default() += 1;
    }
    for pin in cell.pins() {
        *shapes.entry((pin.layer.pin().layer, pin.layer.pin().datatype, pin.rect)).or_default() += 1;
    }
    let labels = cell.pins().iter().map(|pin| (pin.net.clone(), pin.layer.label().layer, pin.layer.label().datatype)).collect();
    (shapes, labels)
}

fn read_back(cell: &Cell) -> (Shapes, Vec<(String, i16, i16)>) {
    let mut bytes = Vec::new();
    gds::library(&[cell]).write(&mut bytes).unwrap();
    let library = GdsLibrary::from_bytes(bytes).unwrap();
    assert_eq!(library.structs.len(), 1);
    assert_eq!(library.structs[0].name, cell.name());
    let mut shapes = Shapes::new();
    let mut labels = Vec::new();
    for element in &library.structs[0].elems {
        match element {
            GdsElement::GdsBoundary(boundary) => {
                assert_eq!(boundary.xy.len(), 5, "a rectangle is five points, closed");
                let xs: Vec<i64> = boundary.xy.iter().map(|p| p.x as i64).collect();
                let ys: Vec<i64> = boundary.xy.iter().map(|p| p.y as i64).collect();
                let rect = Rect::new(*xs.iter().min().unwrap(), *ys.iter().min().unwrap(), *xs.iter().max().unwrap(), *ys.iter().max().unwrap());
                *shapes.entry((boundary.layer, boundary.datatype, rect)).or_default() += 1;
            }
            GdsElement::GdsTextElem(text) => labels.push((text.string.clone(), text.layer, text.texttype)),
            other => panic!("unexpected element {other:?}"),
        }
    }
    (shapes, labels)
}

#[test]
fn gds_reads_back_with_the_same_shapes_layers_and_labels() {
    let pfet_pair = pair(&Mos { kind: MosKind::Pfet, ..input_pair() }).unwrap();
    let cells = [pnp_pair(), pnp_array(&PnpArrayParams::default()).unwrap(), mos_devices(), guard_ring_cell(), pair(&input_pair()).unwrap(), pfet_pair, mirror(&reference_mirror()).unwrap(), nmos_mirror(), mirror(&opamp_sink()).unwrap(), mirror(&opamp_tail()).unwrap(), mim_small(), mim_cap(&reference_mim_cap()).unwrap(), small_resistor_array(), small_load(), load(&opamp_load()).unwrap()];
    for cell in cells {
        assert_eq!(read_back(&cell), shapes_of(&cell), "{}", cell.name());
    }
}

#[test]
fn array_labels_sit_on_their_pins() {
    let cell = pnp_array(&PnpArrayParams::default()).unwrap();
    let (_, labels) = read_back(&cell);
    let names: Vec<&str> = labels.iter().map(|(name, _, _)| name.as_str()).collect();
    assert_eq!(names, ["e8", "e1", "vss"]);
    assert!(labels.iter().all(|(_, _, purpose)| *purpose == 5));
}

#[test]
fn spice_of_a_small_cell_equals_the_committed_file() {
    let expected = std::fs::read_to_string(case("pnp_pair.spice")).expect("tests/cases/pnp_pair.spice");
    assert_eq!(spice::subcircuit(&pnp_pair()), expected);
}

#[test]
fn spice_of_small_mos_devices_equals_the_committed_file() {
    let expected = std::fs::read_to_string(case("mos_devices.spice")).expect("tests/cases/mos_devices.spice");
    assert_eq!(spice::subcircuit(&mos_devices()), expected);
}

#[test]
fn spice_of_a_small_mim_cap_equals_the_committed_file() {
    let expected = std::fs::read_to_string(case("mim_small.spice")).expect("tests/cases/mim_small.spice");
    assert_eq!(spice::subcircuit(&mim_small()), expected);
}

#[test]
fn spice_of_a_small_resistor_array_equals_the_committed_file() {
    let expected = std::fs::read_to_string(case("resistor_array.spice")).expect("tests/cases/resistor_array.spice");
    assert_eq!(spice::subcircuit(&small_resistor_array()), expected);
}

#[test]
fn spice_of_a_small_nmos_mirror_equals_the_committed_file() {
    let expected = std::fs::read_to_string(case("nmos_mirror.spice")).expect("tests/cases/nmos_mirror.spice");
    assert_eq!(spice::subcircuit(&nmos_mirror()), expected);
}

#[test]
fn spice_of_a_small_load_equals_the_committed_file() {
    let expected = std::fs::read_to_string(case("load_small.spice")).expect("tests/cases/load_small.spice");
    assert_eq!(spice::subcircuit(&small_load()), expected);
}
