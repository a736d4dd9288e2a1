//! The reference's two-stage op-amp, placed from signed-off primitives.

use crate::cell::{Cell, Library};
use crate::device::{Mos, MosKind, Resistor};
use crate::primitive::load::{LoadDevice, LoadParams};
use crate::primitive::mirror::{mirror_unit, MirrorParams, Output};
use crate::primitive::resistor::{Chain, ResistorArrayParams};
use crate::route::{place_row, Part, RouteError};
use crate::geometry::Rect;
use crate::tech::MET3;

pub const OPAMP_PORTS: [&str; 5] = ["vdd", "vss", "inp", "inn", "out"];
const INPUT_REACH: i64 = 3_000;
const INPUT_PIN: i64 = 1_000;

/// Half a mirror unit: the same finger as the unit, in half as many fingers. At half a unit's
/// current it runs at the unit's current density, so the gate line sits where the unit needs it.
pub fn half_unit() -> Mos {
    let unit = mirror_unit();
    Mos::new(MosKind::Pfet.model(), unit.width, unit.length, unit.fingers / 2).expect("half the unit's fingers are legal")
}

/// dt_opamp_bias: M8, the half-size diode that sets the gate line, and the half-size copy that
/// feeds the tail's bias diode on `nbias`.
pub fn opamp_bias() -> MirrorParams<'static> {
    MirrorParams { name: "dt_opamp_bias", unit: half_unit(), cascode: None, diode: true, outputs: vec![Output { name: "nbias", units: 1 }] }
}

/// dt_opamp: the two-stage op-amp with a current-mode second stage, placed from the library's
/// signed-off cells in one row and wired through the row's channels.
///
/// M1 on the load's diode side takes `inp` and M2 on the output side `inn`. The load M3 to M5
/// gives `x`, M5 copies the load current into the 1:2 mirror M6 and M7, and M7 pulls the gate
/// line `out` down against the half-size diode M8. The tail and its bias diode are fed from the
/// gate line through a half-unit copy, and dt_opamp_floor adds about 0.1 uA into the diode, so the
/// tail keeps some current when the gate line rises. The compensation capacitor runs from `x` to
/// `xz`, and Rz from `xz` to `vdd`. Rz sits on the supply's side so that its segments are held to
/// `vdd` at DC. On the side of `x`, a high-impedance node, Newton steps of a plain op drove them far
/// enough to overflow the kit's res_xhigh_po body model, which ngspice reports as an error. The
/// capacitor sits at the end of the row rather than over the devices, because capm may not
/// straddle the edges of wells, diffusion, poly, li1 or met1 below it (capm.10).
pub fn opamp(library: &Library) -> Result<Cell, RouteError> {
    let mut cell = Cell::new("dt_opamp", &OPAMP_PORTS);
    let parts = [
        Part { cell: "dt_opamp_tail", name: "tail", connections: vec![("vss", "vss"), ("gate", "nbias"), ("tail", "tail")] },
        Part {
            cell: "dt_nmos_pair",
            name: "pair",
            connections: vec![("da", "d1"), ("db", "x"), ("ga", "inp"), ("gb", "inn"), ("tail", "tail"), ("vss", "vss")],
        },
        Part { cell: "dt_opamp_load", name: "load", connections: vec![("vdd", "vdd"), ("d1", "d1"), ("x", "x"), ("n6", "n6")] },
        Part { cell: "dt_opamp_sink", name: "sink", connections: vec![("vss", "vss"), ("gate", "n6"), ("out", "out")] },
        Part { cell: "dt_opamp_bias", name: "bias", connections: vec![("vdd", "vdd"), ("gate", "out"), ("nbias", "nbias")] },
        Part { cell: "dt_opamp_floor", name: "floor", connections: vec![("vdd", "vdd"), ("vss", "vss"), ("floor", "nbias")] },
        Part { cell: "dt_opamp_zero", name: "zero", connections: vec![("rz_a", "xz"), ("rz_b", "vdd"), ("vss", "vss")] },
        Part { cell: "dt_mim_cap", name: "cc", connections: vec![("top", "xz"), ("bottom", "x")] },
    ];
    let routed = place_row(&mut cell, library, &parts)?;

    // the inputs enter at the left edge, past every other track
    let left = cell.bounds().expect("the row has shapes").x0 - INPUT_REACH;
    for port in ["inp", "inn"] {
        let track = routed.tracks[port];
        cell.draw(MET3, Rect::new(left, track.y0, track.x1, track.y1));
        cell.pin(port, MET3, Rect::new(left, track.y0, left + INPUT_PIN, track.y1));
    }

    // the other ports, and the inner nets that the benches probe
    for port in ["vdd", "vss", "out"] {
        cell.pin(port, MET3, routed.tracks[port]);
    }
    for net in ["x", "tail", "n6", "d1"] {
        cell.label(net, MET3, routed.tracks[net]);
    }
    Ok(cell)
}

/// Segments of Rz, each 1.41 um wide and 20 um long, about 29.6 kOhm at the typical corner. The
/// size matches the divider's segment of today's design point, but Rz does not follow the design
/// point: its value comes from the loop bench.
pub const ZERO_SEGMENTS: u32 = 6;

/// dt_opamp_zero: Rz, in series with the compensation capacitor. Its zero sits near the gate
/// line's pole, which the 20 pF of mirror gates on the gate line bring down to about 50 kHz.
pub fn opamp_zero() -> ResistorArrayParams<'static> {
    ResistorArrayParams {
        name: "dt_opamp_zero",
        segment: Resistor::new(1_410, 20_000).expect("1.41 um by 20 um is a legal segment"),
        chains: vec![Chain { name: "rz", segments: ZERO_SEGMENTS }],
    }
}

/// The unit of the op-amp's nfet mirrors: W 5 um in two fingers of 2.5 um, L 4 um. Both mirrors
/// are drawn from it, so each device is a whole number of units and its ratio comes from the count.
/// A 2.5 um finger holds the three met2 buses of a mirror with a diode and one output (1.38 um
/// would do), so the fingers stay this narrow and the row stays short.
pub fn opamp_unit() -> Mos {
    Mos::new(MosKind::Nfet.model(), 2_500, 4_000, 2).expect("the unit's size is legal")
}

/// dt_opamp_sink: the diode M6 (one unit, W 5 um) and M7 (two units, W 10 um) on `out`, which
/// pulls the op-amp's gate line down.
pub fn opamp_sink() -> MirrorParams<'static> {
    MirrorParams { name: "dt_opamp_sink", unit: opamp_unit(), cascode: None, diode: true, outputs: vec![Output { name: "out", units: 2 }] }
}

/// dt_opamp_tail: the bias diode and the tail source of one unit each, the tail on `tail`.
pub fn opamp_tail() -> MirrorParams<'static> {
    MirrorParams { name: "dt_opamp_tail", unit: opamp_unit(), cascode: None, diode: true, outputs: vec![Output { name: "tail", units: 1 }] }
}

/// dt_opamp_load: the op-amp's first-stage load. M3 is the diode on `d1`, M4 drives the stage's
/// output `x` from the same gate, and M5 copies the load from `x` into the second stage's `n6`.
/// Each is W 200 um and L 2 um in ten fingers of 20 um, short enough for LU.3.
pub fn opamp_load() -> LoadParams<'static> {
    LoadParams {
        name: "dt_opamp_load",
        unit: Mos::new(MosKind::Pfet.model(), 20_000, 2_000, 10).expect("the load's size is legal"),
        gates: ["d1", "x"],
        devices: vec![
            LoadDevice { name: "m3", drain: "d1", gate: "d1" },
            LoadDevice { name: "m4", drain: "x", gate: "d1" },
            LoadDevice { name: "m5", drain: "n6", gate: "x" },
        ],
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::primitive::mim_cap::reference_mim_cap;
    use crate::primitive::pair::input_pair;
    use crate::block::startup::opamp_floor;
    use crate::primitive::{load, mim_cap, mirror, pair, resistor_array};

    fn library() -> Library {
        let mut library = Library::new();
        let cells = [
            mirror(&opamp_tail()).unwrap(),
            pair(&input_pair()).unwrap(),
            load(&opamp_load()).unwrap(),
            mirror(&opamp_sink()).unwrap(),
            mirror(&opamp_bias()).unwrap(),
            opamp_floor(),
            resistor_array(&opamp_zero()).unwrap(),
            mim_cap(&reference_mim_cap()).unwrap(),
        ];
        for cell in cells {
            library.add(cell).unwrap();
        }
        library
    }

    #[test]
    fn floor_feeds_the_bias_diode() {
        let cell = opamp(&library()).unwrap();
        assert_eq!(cell.ports(), OPAMP_PORTS);
        let parts: Vec<&str> = cell.instances().iter().map(|instance| instance.name.as_str()).collect();
        assert_eq!(parts, ["tail", "pair", "load", "sink", "bias", "floor", "zero", "cc"]);
        let floor = cell.instances().iter().find(|instance| instance.name == "floor").unwrap();
        assert_eq!(floor.cell.name(), "dt_opamp_floor");
        assert_eq!(floor.nets, ["vdd", "vss", "nbias"]);
        let tail = cell.instances().iter().find(|instance| instance.name == "tail").unwrap();
        assert_eq!(tail.nets[1], "nbias", "the tail's bias diode sits on the floor's net");
    }

    #[test]
    fn inner_nets_are_labelled_on_their_tracks() {
        let cell = opamp(&library()).unwrap();
        let labels: Vec<&str> = cell.labels().iter().map(|label| label.net.as_str()).collect();
        assert_eq!(labels, ["x", "tail", "n6", "d1"]);
        for label in cell.labels() {
            assert_eq!(label.layer, MET3, "{}", label.net);
            assert!(cell.shapes().iter().any(|shape| shape.layer == MET3 && shape.rect == label.rect), "{} has no track under it", label.net);
        }
    }

    #[test]
    fn every_net_is_wired_and_no_two_touch() {
        let cell = opamp(&library()).unwrap();
        assert_eq!(crate::route::wiring_faults(&cell, cell.shapes()), Vec::<String>::new());
    }

    #[test]
    fn zero_resistor_is_one_chain_of_narrow_segments() {
        let cell = crate::primitive::resistor_array(&opamp_zero()).unwrap();
        assert_eq!(cell.ports(), ["rz_a", "rz_b", "vss"]);
        let segments: Vec<_> = cell.devices().iter().filter(|device| device.nets[0] != "vss").collect();
        assert_eq!(segments.len(), ZERO_SEGMENTS as usize);
        assert!(segments.iter().all(|device| device.model == "sky130_fd_pr__res_xhigh_po_1p41"));
        let ends: Vec<&str> = segments.iter().flat_map(|device| device.nets[..2].iter().map(String::as_str)).filter(|net| !net.starts_with("rz_n")).collect();
        assert_eq!(ends.len(), 2);
        assert!(ends.contains(&"rz_a") && ends.contains(&"rz_b"));
    }

    #[test]
    fn bias_mirror_is_two_half_units() {
        let cell = mirror(&opamp_bias()).unwrap();
        assert_eq!(cell.ports(), ["vdd", "gate", "nbias"]);
        let fingers = |drain: &str| -> u32 {
            cell.devices().iter().filter(|device| device.nets[0] == drain && device.nets[1] == "gate").map(|device| device.params[2].1.parse::<u32>().unwrap()).sum()
        };
        assert_eq!((fingers("gate"), fingers("nbias")), (2, 2));
        assert!(cell.devices().iter().filter(|device| device.nets[1] == "gate").all(|device| device.params[0].1 == "30" && device.params[1].1 == "15"));
    }
}
