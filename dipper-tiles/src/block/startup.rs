//! The reference's start-up circuit and the op-amp's tail floor, both drawn around a series chain of long pfets.

use crate::primitive::guard_ring::{GuardRing, Tap, Well};
use crate::cell::Cell;
use crate::device::mos::{bus_height, bus_vias, Head, Row, RowDevice, RowShapes, Slot, BUS};
use crate::device::{Mos, MosKind};
use crate::geometry::{bounds, snap, Point, Rect};
use crate::tech::{rules, MET1, MET2, NSDM};

pub const STARTUP_PORTS: [&str; 7] = ["vdd", "vss", "vctat", "sense", "pull_gate", "pull_x", "pull_d1"];
pub const FLOOR_PORTS: [&str; 3] = ["vdd", "vss", "floor"];

/// The start-up's pull-up, six pfets from `vdd` to `en`. An even count leaves `en` at the right
/// end of the chain's top row, next to its riser.
pub const PULL_UP_DEVICES: [&str; 6] = ["mp1", "mp2", "mp3", "mp4", "mp5", "mp6"];

/// The floor's six pfets from `vdd` to `floor`.
pub const FLOOR_DEVICES: [&str; 6] = ["m1", "m2", "m3", "m4", "m5", "m6"];

const RING_GAP: i64 = 500;
/// Between the p-tap ring and the n-tap ring, as in dt_guard_ring.
const RING_SPACING: i64 = 1000;
const STUB: i64 = 1500;

/// Between the diffusions of two rows of a chain, so that the poly heads of the lower row stay
/// 210 nm from the poly end of the upper one (poly.2).
const CHAIN_ROW_GAP: i64 = 900;
/// The chain's gate spine and its riser, left of the rows and clear of the met2 joins there.
const SPINE: i64 = 400;
const SPINE_CLEARANCE: i64 = 160;
/// A met2 join or line over one strip, with 85 nm around its via (m2.5).
const JOIN: i64 = rules::VIA1_SIZE + 2 * rules::VIA1_ENCLOSURE;
/// Room between the start-up's chain and mk for the met2 riser of `en`.
const RISER_GAP: i64 = 800;

/// One finger of the long pfets in the start-up's chain and in the floor: W 0.42 um, L 15 um.
pub fn chain_finger() -> Mos {
    Mos::new(MosKind::Pfet.model(), 420, 15_000, 1).expect("the chain's finger is legal")
}

/// mk, the start-up's MOS capacitor: W 16 um in four fingers of 4 um, L 8 um.
pub fn capacitor() -> Mos {
    Mos::new(MosKind::Pfet.model(), 4_000, 8_000, 4).expect("mk's size is legal")
}

/// md, the diode of the start-up's pull mirror: one finger of 0.42 um, L 4 um.
pub fn diode() -> Mos {
    Mos::new(MosKind::Nfet.model(), 420, 4_000, 1).expect("md's size is legal")
}

/// ms, the sense device gated from the op-amp's `n6`, as wide as M6: one finger of 5 um, L 4 um.
pub fn sense_device() -> Mos {
    Mos::new(MosKind::Nfet.model(), 5_000, 4_000, 1).expect("ms's size is legal")
}

/// mv, in series with ms and gated from `vctat`: one finger of 10 um, L 1 um.
pub fn release_gate() -> Mos {
    Mos::new(MosKind::Nfet.model(), 10_000, 1_000, 1).expect("mv's size is legal")
}

/// The finger of the pulls, the same as the op-amp's nfet mirrors: 2.5 um, L 4 um.
pub fn pull_finger() -> Mos {
    Mos::new(MosKind::Nfet.model(), 2_500, 4_000, 1).expect("the pulls' finger is legal")
}

/// Long single-finger devices in series, one finger a row. The rows stand one above the other and
/// each turns back over the one below, so the chain climbs in a serpentine with its joins on
/// met2 at alternate ends. Row 0 has the chain's first net on its right.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct SeriesChain<'a> {
    pub finger: Mos,
    pub bulk: &'a str,
    pub gate: &'a str,
    /// Device names from the first net on.
    pub names: Vec<&'a str>,
    /// Nets along the chain, one more than the devices. Device k has its source on net k and its
    /// drain on net k + 1.
    pub nets: Vec<&'a str>,
}

/// What a chain drew, for the wiring around it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ChainShapes {
    /// met1 strips of the first and the last net
    pub start: Rect,
    pub end: Rect,
    /// met1 spine that joins every gate, left of the rows
    pub spine: Rect,
    /// met1 of each row's gate head, from the bottom row up
    pub heads: Vec<Rect>,
    /// the rows' diffusions together
    pub diff: Rect,
    pub bounds: Rect,
}

impl SeriesChain<'_> {
    pub fn draw(&self, cell: &mut Cell, origin: Point) -> ChainShapes {
        assert_eq!(self.finger.fingers, 1, "a chain has one finger a row");
        assert_eq!(self.nets.len(), self.names.len() + 1, "a chain of {} devices has {} nets", self.names.len(), self.names.len() + 1);
        let pitch = self.finger.width + CHAIN_ROW_GAP;

        // rows, each turned back over the one below
        let mut rows: Vec<RowShapes> = Vec::new();
        for (index, name) in self.names.iter().enumerate() {
            let (source, drain) = (self.nets[index], self.nets[index + 1]);
            let strips = if index % 2 == 0 { vec![drain, source] } else { vec![source, drain] };
            let row = Row {
                kind: self.finger.kind,
                width: self.finger.width,
                length: self.finger.length,
                bulk: self.bulk,
                devices: vec![RowDevice { name, drain, gate: self.gate, source }],
                slots: vec![Slot { device: 0, head: Head::Above }],
                strips,
            };
            rows.push(row.draw(cell, Point::new(origin.x, origin.y + index as i64 * pitch)));
        }

        // joins on met2, on the left above even rows and on the right above odd ones
        for (index, pair) in rows.windows(2).enumerate() {
            let side = if index % 2 == 0 { 0 } else { 1 };
            let (lower, upper) = (pair[0].strips[side], pair[1].strips[side]);
            let x = lower.centre().x;
            cell.draw(MET2, Rect::new(x - JOIN / 2, lower.centre().y - JOIN / 2, x + JOIN / 2, upper.centre().y + JOIN / 2));
            for strip in [lower, upper] {
                bus_vias(cell, Rect::new(strip.x0, strip.centre().y - JOIN / 2, strip.x1, strip.centre().y + JOIN / 2));
            }
        }

        // gate spine, and each head along to it
        let heads: Vec<Rect> = rows.iter().map(|shapes| shapes.heads[0]).collect();
        let x1 = origin.x - SPINE_CLEARANCE;
        let spine = Rect::new(x1 - SPINE, heads[0].y0, x1, heads.last().expect("a chain has rows").y1);
        cell.draw(MET1, spine);
        for head in &heads {
            cell.draw(MET1, Rect::new(spine.x0, head.y0, head.x0, head.y1));
        }

        let last = rows.last().expect("a chain has rows");
        let end = if (rows.len() - 1) % 2 == 0 { last.strips[0] } else { last.strips[1] };
        let diffs: Vec<Rect> = rows.iter().map(|shapes| shapes.diff).collect();
        let all: Vec<Rect> = rows.iter().map(|shapes| shapes.bounds).chain([spine]).collect();
        ChainShapes {
            start: rows[0].strips[1],
            end,
            spine,
            heads,
            diff: bounds(&diffs).expect("a chain has rows"),
            bounds: bounds(&all).expect("a chain has rows"),
        }
    }
}

/// Bus height and each bus's centre from the bottom of the diffusion, the first at the top.
fn buses(count: usize, width: i64) -> (i64, Vec<i64>) {
    let band = snap(width / count as i64);
    let height = bus_height(band).expect("the pulls' fingers hold their buses");
    (height, (0..count as i64).map(|index| width - band * index - snap(band / 2)).collect())
}

/// A met2 riser from a met1 bar past an edge, with its pin at the far end.
fn riser(cell: &mut Cell, net: &str, bar: Rect, x0: i64, width: i64, to: i64) {
    let column = Rect::new(x0, bar.y0.min(to), x0 + width, bar.y1.max(to));
    cell.draw(MET2, column);
    bus_vias(cell, Rect::new(column.x0, bar.y0, column.x1, bar.y1));
    let pin = if to > bar.y1 { Rect::new(column.x0, to - BUS, column.x1, to) } else { Rect::new(column.x0, to, column.x1, to + BUS) };
    cell.pin(net, MET2, pin);
}

/// dt_startup: the start-up circuit of the reference.
///
/// mp1 and mp2, long pfets in series from `vdd` with their gates on `vctat`, feed `en`, which the
/// supply ramp also lifts through the MOS capacitor mk. md is the diode of a mirror on `en` whose
/// copies mg, mx and mr pull `pull_gate`, `pull_x` and `pull_d1` down, and ms, gated from `sense`,
/// pulls `en` down to release them.
///
/// The nfets stand in one row in a p-tap ring on `vss`: md on a narrow diffusion of its own with
/// its top level with the row, then mr, mx, mg and ms, each pair of fingers on a shared `vss` strip.
/// Their gates on `en` are contacted above the row and those of ms below. The pfets sit above, in
/// one n-well inside an n-tap ring on `vdd`: the chain of mp1 and mp2 turned back on itself, and mk,
/// whose strips all run up into the ring. `en` climbs on met2 between the chain and mk.
///
/// The pulls leave on met2 buses to the right past the rings, `vctat` upward and `sense`
/// downward, and `vss` runs on a met2 bus over the row into the p-tap ring's left side.
pub fn startup() -> Cell {
    let mut cell = Cell::new("dt_startup", &STARTUP_PORTS);

    // nfet row: md, then mr, mx, mg and ms on one diffusion
    let finger = pull_finger();
    let diode = diode();
    let diode_row = Row {
        kind: MosKind::Nfet,
        width: diode.width,
        length: diode.length,
        bulk: "vss",
        devices: vec![RowDevice { name: "md", drain: "en", gate: "en", source: "vss" }],
        slots: vec![Slot { device: 0, head: Head::Above }],
        strips: vec!["vss", "en"],
    };
    let diode_shapes = diode_row.draw(&mut cell, Point::new(0, finger.width - diode.width));
    let fingers = |device, count, head| vec![Slot { device, head }; count];
    let slots = [fingers(0, 1, Head::Above), fingers(1, 4, Head::Above), fingers(2, 2, Head::Above)].concat();
    let row = Row {
        kind: MosKind::Nfet,
        width: finger.width,
        length: finger.length,
        bulk: "vss",
        devices: vec![
            RowDevice { name: "mr", drain: "pull_d1", gate: "en", source: "vss" },
            RowDevice { name: "mx", drain: "pull_x", gate: "en", source: "vss" },
            RowDevice { name: "mg", drain: "pull_gate", gate: "en", source: "vss" },
        ],
        slots,
        strips: vec!["pull_d1", "vss", "pull_x", "vss", "pull_x", "vss", "pull_gate", "vss"],
    };
    let shapes = row.draw(&mut cell, Point::new(diode_shapes.diff.x1 + rules::DIFFTAP_SPACING, 0));

    // release stack: ms from en down to nv, then mv from nv to vss, each on a diffusion of its
    // own with its top level with the row
    let sense = sense_device();
    let sense_row = Row {
        kind: MosKind::Nfet,
        width: sense.width,
        length: sense.length,
        bulk: "vss",
        devices: vec![RowDevice { name: "ms", drain: "en", gate: "sense", source: "nv" }],
        slots: vec![Slot { device: 0, head: Head::Below }],
        strips: vec!["en", "nv"],
    };
    let sense_shapes = sense_row.draw(&mut cell, Point::new(shapes.diff.x1 + rules::DIFFTAP_SPACING, finger.width - sense.width));
    let gate = release_gate();
    let gate_row = Row {
        kind: MosKind::Nfet,
        width: gate.width,
        length: gate.length,
        bulk: "vss",
        devices: vec![RowDevice { name: "mv", drain: "nv", gate: "vctat", source: "vss" }],
        slots: vec![Slot { device: 0, head: Head::Above }],
        strips: vec!["nv", "vss"],
    };
    let gate_shapes = gate_row.draw(&mut cell, Point::new(sense_shapes.diff.x1 + rules::DIFFTAP_SPACING, finger.width - gate.width));
    let (upper, lower) = (sense_shapes.strips[1], gate_shapes.strips[0]);
    cell.draw(MET1, Rect::new(upper.x0, upper.y0.max(lower.y0), lower.x1, upper.y1.min(lower.y1)));

    // One implant over every diffusion, because the gaps between them are under nsdm.2.
    let diffs = [diode_shapes.diff, shapes.diff, sense_shapes.diff, gate_shapes.diff];
    let implant = bounds(&diffs).expect("four diffusions").grow(rules::IMPLANT_ENCLOSURE);
    cell.draw(NSDM, implant);
    let nfets = [implant, diode_shapes.bounds, shapes.bounds, sense_shapes.bounds, gate_shapes.bounds].iter().fold(implant, |all, rect| all.union(rect));

    // en bar over the heads of md and the pulls, reaching the en strips of md and ms
    let mut heads = vec![diode_shapes.heads[0]];
    heads.extend(shapes.heads.iter().copied());
    let mut en_bar = bounds(&heads).expect("the pulls have fingers");
    let en_strips = [diode_shapes.strips[1], sense_shapes.strips[0]];
    for strip in &en_strips {
        en_bar = en_bar.union(&Rect::new(strip.x0, en_bar.y0, strip.x1, en_bar.y1));
    }
    cell.draw(MET1, en_bar);
    for strip in &en_strips {
        cell.draw(MET1, Rect::new(strip.x0, strip.y1, strip.x1, en_bar.y0));
    }
    let sense_bar = sense_shapes.heads[0];
    let release_head = gate_shapes.heads[0];

    // pfets above. mk's heads hang below its diffusion, so we measure them on a scratch cell to
    // place the rows where the n-tap ring clears the p-tap ring.
    let mk = capacitor();
    let capacitor_row = Row {
        kind: MosKind::Pfet,
        width: mk.width,
        length: mk.length,
        bulk: "vdd",
        devices: vec![RowDevice { name: "mk", drain: "vdd", gate: "en", source: "vdd" }],
        slots: vec![Slot { device: 0, head: Head::Below }; mk.fingers as usize],
        strips: vec!["vdd"; mk.fingers as usize + 1],
    };
    let hang = capacitor_row.draw_only(&mut Cell::new("scratch", &[]), Point::new(0, 0)).bounds.y0;
    let ring_top = nfets.y1 + RING_GAP + GuardRing::WIDTH;
    let y = ring_top + RING_SPACING + GuardRing::WIDTH + RING_GAP - hang;
    let chain = SeriesChain { finger: chain_finger(), bulk: "vdd", gate: "vctat", names: PULL_UP_DEVICES.to_vec(), nets: vec!["vdd", "n1", "n2", "n3", "n4", "n5", "en"] };
    let drawn = chain.draw(&mut cell, Point::new(0, y));
    let en_riser_x = drawn.diff.x1 + (RISER_GAP - SPINE) / 2;
    let capacitor_shapes = capacitor_row.draw(&mut cell, Point::new(drawn.diff.x1 + RISER_GAP, y));
    let pfets = drawn.bounds.union(&capacitor_shapes.bounds);

    // rings of the same width, one above the other
    let x0 = nfets.x0.min(pfets.x0) - RING_GAP;
    let x1 = nfets.x1.max(pfets.x1) + RING_GAP;
    let p_ring = GuardRing::new(Rect::new(x0, nfets.y0 - RING_GAP, x1, nfets.y1 + RING_GAP), GuardRing::WIDTH, Tap::P, Well::Ring, "vss").expect("the default width fits");
    let n_ring = GuardRing::new(Rect::new(x0, pfets.y0 - RING_GAP, x1, pfets.y1 + RING_GAP), GuardRing::WIDTH, Tap::N, Well::Filled, "vdd").expect("the default width fits");
    for ring in [&p_ring, &n_ring] {
        ring.draw(&mut cell);
        ring.pin(&mut cell);
    }
    let extent = p_ring.extent().union(&n_ring.extent());
    let reach_into = GuardRing::WIDTH / 2;

    // md's source into the p-tap ring's left side
    let source = diode_shapes.strips[0];
    cell.draw(MET1, Rect::new(p_ring.inner.x0 - reach_into, source.y0, source.x1, source.y1));

    // buses over the nfet row: the pulls out to the right, vss into the ring's left side
    let nets = ["pull_gate", "pull_x", "pull_d1", "vss"];
    let (height, centres) = buses(nets.len(), finger.width);
    for (net, centre) in nets.iter().zip(&centres) {
        let mut own: Vec<Rect> = shapes.strips.iter().zip(&row.strips).filter(|(_, strip)| *strip == net).map(|(metal, _)| *metal).collect();
        if *net == "vss" {
            own.push(gate_shapes.strips[1]);
        }
        let y0 = shapes.diff.y0 + centre - height / 2;
        let line = if *net == "vss" {
            Rect::new(p_ring.outer().x0, y0, own.last().expect("the row has vss strips").x1, y0 + height)
        } else {
            Rect::new(own[0].x0, y0, extent.x1 + STUB, y0 + height)
        };
        cell.draw(MET2, line);
        for strip in &own {
            bus_vias(&mut cell, Rect::new(strip.x0, line.y0, strip.x1, line.y1));
        }
        if *net == "vss" {
            bus_vias(&mut cell, Rect::new(p_ring.outer().x0, line.y0, p_ring.outer().x0 + p_ring.width, line.y1));
        } else {
            cell.pin(net, MET2, Rect::new(line.x1 - BUS, line.y0, line.x1, line.y1));
        }
    }

    // sense down and vctat up, past the rings
    riser(&mut cell, "sense", sense_bar, sense_bar.x0, BUS, extent.y0 - STUB);
    let top_head = *drawn.heads.last().expect("the chain has rows");
    let top = extent.y1 + STUB;
    riser(&mut cell, "vctat", Rect::new(drawn.spine.x0, top_head.y0, drawn.spine.x1, top_head.y1), drawn.spine.x0, SPINE, top);
    let x = release_head.centre().x - SPINE / 2;
    let column = Rect::new(x, release_head.y0, x + SPINE, top);
    cell.draw(MET2, column);
    bus_vias(&mut cell, Rect::new(column.x0, release_head.y0, column.x1, release_head.y1));
    cell.draw(MET2, Rect::new(drawn.spine.x0, top - SPINE, column.x1, top));

    // mk's strips up into the n-tap ring, and the chain's vdd end over to mk's first strip
    for strip in &capacitor_shapes.strips {
        cell.draw(MET1, Rect::new(strip.x0, strip.y1, strip.x1, n_ring.inner.y1 + reach_into));
    }
    let first = capacitor_shapes.strips[0];
    cell.draw(MET1, Rect::new(drawn.start.x0, drawn.start.y0, first.x1, drawn.start.y1));

    // en from the nfets' bar up between the chain and mk, to mk's gate bar and the chain's end
    let end = drawn.end;
    let top = end.centre().y + JOIN / 2;
    let column = Rect::new(en_riser_x, en_bar.y0, en_riser_x + SPINE, top);
    cell.draw(MET2, column);
    bus_vias(&mut cell, Rect::new(column.x0, en_bar.y0, column.x1, en_bar.y1));
    let heads = bounds(&capacitor_shapes.heads).expect("mk has fingers");
    let capacitor_bar = Rect::new(column.x0, heads.y0, heads.x1, heads.y1);
    cell.draw(MET1, capacitor_bar);
    bus_vias(&mut cell, Rect::new(column.x0, capacitor_bar.y0, column.x1, capacitor_bar.y1));
    let line = Rect::new(end.x0, top - JOIN, column.x1, top);
    cell.draw(MET2, line);
    bus_vias(&mut cell, Rect::new(end.x0, line.y0, end.x1, line.y1));

    cell
}

/// dt_opamp_floor: six pfets of W 0.42 um and L 15 um in series from `vdd` to `floor`, every gate
/// on `vss`, in an n-well inside an n-tap ring on `vdd`. In the op-amp `floor` feeds about 0.1 uA
/// into the tail's bias diode on `nbias`, so the tail keeps some current when the gate line rises.
///
/// The chain climbs from its `vdd` end at the bottom right, which runs into the ring's right side,
/// to `floor` at the top right, which leaves on met2 to the right past the ring. The gates leave
/// on a met2 riser below the ring.
pub fn opamp_floor() -> Cell {
    let mut cell = Cell::new("dt_opamp_floor", &FLOOR_PORTS);
    let chain = SeriesChain {
        finger: chain_finger(),
        bulk: "vdd",
        gate: "vss",
        names: FLOOR_DEVICES.to_vec(),
        nets: vec!["vdd", "n1", "n2", "n3", "n4", "n5", "floor"],
    };
    let drawn = chain.draw(&mut cell, Point::new(0, 0));

    // n-tap ring on vdd over a filled n-well
    let ring = GuardRing::new(drawn.bounds.grow(RING_GAP), GuardRing::WIDTH, Tap::N, Well::Filled, "vdd").expect("the default width fits");
    ring.draw(&mut cell);
    ring.pin(&mut cell);
    let extent = ring.extent();
    let start = drawn.start;
    cell.draw(MET1, Rect::new(start.x0, start.y0, ring.inner.x1 + ring.width / 2, start.y1));

    // floor out to the right, the gates down
    let centre = drawn.end.centre().y;
    let line = Rect::new(drawn.end.x0, centre - JOIN / 2, extent.x1 + STUB, centre + JOIN / 2);
    cell.draw(MET2, line);
    bus_vias(&mut cell, Rect::new(drawn.end.x0, line.y0, drawn.end.x1, line.y1));
    cell.pin("floor", MET2, Rect::new(line.x1 - BUS, line.y0, line.x1, line.y1));
    let head = drawn.heads[0];
    riser(&mut cell, "vss", Rect::new(drawn.spine.x0, head.y0, drawn.spine.x1, head.y1), drawn.spine.x0, SPINE, extent.y0 - STUB);

    cell
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::Device;
    use crate::tech::{Layer, DIFF, NWELL};

    fn by_name<'a>(cell: &'a Cell, name: &str) -> &'a Device {
        cell.devices().iter().find(|device| device.name == name).unwrap_or_else(|| panic!("no device {name}"))
    }

    fn on(cell: &Cell, layer: Layer) -> Vec<Rect> {
        cell.shapes().iter().filter(|shape| shape.layer == layer).map(|shape| shape.rect).collect()
    }

    #[test]
    fn startup_holds_the_studied_devices() {
        let cell = startup();
        assert_eq!(cell.ports(), STARTUP_PORTS);
        let pfet = MosKind::Pfet.model();
        let nfet = MosKind::Nfet.model();
        let mut expected = vec![
            ("mk", pfet, ["vdd", "en", "vdd", "vdd"], ["16", "8", "4"]),
            ("md", nfet, ["en", "en", "vss", "vss"], ["0.42", "4", "1"]),
            ("ms", nfet, ["en", "sense", "nv", "vss"], ["5", "4", "1"]),
            ("mv", nfet, ["nv", "vctat", "vss", "vss"], ["10", "1", "1"]),
            ("mg", nfet, ["pull_gate", "en", "vss", "vss"], ["5", "4", "2"]),
            ("mx", nfet, ["pull_x", "en", "vss", "vss"], ["10", "4", "4"]),
            ("mr", nfet, ["pull_d1", "en", "vss", "vss"], ["2.5", "4", "1"]),
        ];
        let nets = ["vdd", "n1", "n2", "n3", "n4", "n5", "en"];
        let pull_up: Vec<[&str; 4]> = (0..6).map(|index| [nets[index + 1], "vctat", nets[index], "vdd"]).collect();
        for (name, nets) in PULL_UP_DEVICES.iter().zip(&pull_up) {
            expected.push((name, pfet, *nets, ["0.42", "15", "1"]));
        }
        for (name, model, nets, [w, l, nf]) in &expected {
            let device = by_name(&cell, name);
            assert_eq!(device.model, *model, "{name}");
            assert_eq!(device.nets, nets, "{name}");
            assert_eq!(device.params, [("w", w.to_string()), ("l", l.to_string()), ("nf", nf.to_string())], "{name}");
        }
        assert_eq!(cell.devices().len(), expected.len(), "no device beyond the study's");
    }

    #[test]
    fn release_needs_sense_and_vctat_in_series() {
        // the only path from en to vss besides md runs through ms and then mv
        let cell = startup();
        let from_en: Vec<&Device> = cell.devices().iter().filter(|device| device.nets[0] == "en" || device.nets[2] == "en").filter(|device| device.model == MosKind::Nfet.model() && device.name != "md").collect();
        assert_eq!(from_en.len(), 1);
        assert_eq!((from_en[0].name.as_str(), from_en[0].nets[1].as_str()), ("ms", "sense"));
        let on_nv: Vec<&str> = cell.devices().iter().filter(|device| device.nets[0] == "nv" || device.nets[2] == "nv").map(|device| device.name.as_str()).collect();
        assert_eq!(on_nv, ["ms", "mv"]);
        let mv = by_name(&cell, "mv");
        assert_eq!([mv.nets[1].as_str(), mv.nets[2].as_str()], ["vctat", "vss"]);
    }

    #[test]
    fn pull_mirror_stands_side_by_side() {
        // md and its three copies share the gate length and a row, their diffusions level at the top
        let cell = startup();
        let diffs = on(&cell, DIFF);
        let mirror: Vec<&Device> = ["md", "mr", "mx", "mg", "ms"].iter().map(|name| by_name(&cell, name)).collect();
        assert!(mirror.iter().all(|device| device.params[1].1 == "4"));
        let diff_of = |device: &Device| *diffs.iter().find(|diff| diff.contains(&Rect::centred(device.centre, 10, 10))).expect("every device stands on a diffusion");
        let tops: Vec<i64> = mirror.iter().map(|device| diff_of(device).y1).collect();
        assert!(tops.iter().all(|top| *top == tops[0]), "{tops:?}");
        let mut xs: Vec<i64> = mirror.iter().map(|device| device.centre.x).collect();
        xs.dedup();
        assert_eq!(xs.len(), 5);
    }

    #[test]
    fn floor_is_a_chain_of_six_from_vdd_to_floor() {
        let cell = opamp_floor();
        assert_eq!(cell.ports(), FLOOR_PORTS);
        assert_eq!(cell.devices().len(), 6);
        let mut net = "vdd";
        for name in FLOOR_DEVICES {
            let device = by_name(&cell, name);
            assert_eq!(device.model, MosKind::Pfet.model(), "{name}");
            assert_eq!(device.params, [("w", "0.42".to_string()), ("l", "15".to_string()), ("nf", "1".to_string())], "{name}");
            assert_eq!([&device.nets[1], &device.nets[2], &device.nets[3]], ["vss", net, "vdd"], "{name}");
            net = device.nets[0].as_str();
        }
        assert_eq!(net, "floor");
    }

    #[test]
    fn chains_turn_back_at_alternate_ends() {
        for count in 1..=4 {
            let names: Vec<String> = (0..count).map(|index| format!("m{index}")).collect();
            let nets: Vec<String> = (0..=count).map(|index| format!("n{index}")).collect();
            let chain = SeriesChain {
                finger: chain_finger(),
                bulk: "b",
                gate: "g",
                names: names.iter().map(String::as_str).collect(),
                nets: nets.iter().map(String::as_str).collect(),
            };
            let mut cell = Cell::new("chain", &[]);
            let drawn = chain.draw(&mut cell, Point::new(0, 0));
            assert_eq!(drawn.heads.len(), count, "{count} rows");
            assert!(drawn.start.x0 > drawn.diff.centre().x, "{count}: the first net on the right of row 0");
            assert_eq!(drawn.end.x0 > drawn.diff.centre().x, count % 2 == 0, "{count}: the last net");
            assert!(drawn.end.y0 > drawn.diff.y1 - chain_finger().width - 1, "{count}: the last net in the top row");
            let joins = cell.shapes().iter().filter(|shape| shape.layer == MET2).count();
            assert_eq!(joins, count - 1, "{count}: one met2 join between each two rows");
            assert!(drawn.spine.x1 < drawn.diff.x0, "the spine stands left of the rows");
        }
    }

    #[test]
    #[should_panic(expected = "has 3 nets")]
    fn a_chain_with_the_wrong_net_count_is_refused() {
        let chain = SeriesChain { finger: chain_finger(), bulk: "b", gate: "g", names: vec!["m0", "m1"], nets: vec!["n0", "n1"] };
        chain.draw(&mut Cell::new("chain", &[]), Point::new(0, 0));
    }

    #[test]
    fn pfets_share_one_well_and_nfets_stay_out_of_it() {
        let cell = startup();
        let wells = on(&cell, NWELL);
        let in_well = |device: &Device| wells.iter().any(|well| well.contains(&Rect::centred(device.centre, 10, 10)));
        for device in cell.devices() {
            assert_eq!(in_well(device), device.model == MosKind::Pfet.model(), "{}", device.name);
        }
        let pfets: Vec<Rect> = cell.devices().iter().filter(|device| device.model == MosKind::Pfet.model()).map(|device| Rect::centred(device.centre, 10, 10)).collect();
        let span = bounds(&pfets).unwrap();
        assert!(wells.iter().any(|well| well.contains(&span)), "one well under every pfet");
    }

    #[test]
    fn every_port_is_pinned_once_on_the_edge() {
        for cell in [startup(), opamp_floor()] {
            let mut pinned: Vec<&str> = cell.pins().iter().map(|pin| pin.net.as_str()).collect();
            pinned.sort_unstable();
            let mut ports: Vec<&str> = cell.ports().iter().map(String::as_str).collect();
            ports.sort_unstable();
            assert_eq!(pinned, ports, "{}", cell.name());

            // within a micron of an edge, where the op-amp's router takes them
            let edge = cell.bounds().unwrap();
            for pin in cell.pins() {
                assert!([MET1, MET2].contains(&pin.layer), "{} {}", cell.name(), pin.net);
                let rect = pin.rect;
                let nearest = [rect.x0 - edge.x0, edge.x1 - rect.x1, rect.y0 - edge.y0, edge.y1 - rect.y1].into_iter().min().unwrap();
                assert!(nearest <= 1_000, "{} {} is {nearest} nm inside", cell.name(), pin.net);
            }
        }
    }

    #[test]
    fn pins_leave_on_their_sides() {
        let cell = startup();
        let edge = cell.bounds().unwrap();
        let pin = |net: &str| cell.pins().iter().find(|pin| pin.net == net).unwrap().rect;
        assert_eq!(pin("vctat").y1, edge.y1);
        assert_eq!(pin("sense").y0, edge.y0);
        for net in ["pull_gate", "pull_x", "pull_d1"] {
            assert_eq!(pin(net).x1, edge.x1, "{net}");
        }
        assert!(pin("vdd").y0 > pin("vss").y1, "the n-tap ring stands above the p-tap ring");

        let floor = opamp_floor();
        let edge = floor.bounds().unwrap();
        let pin = |net: &str| floor.pins().iter().find(|pin| pin.net == net).unwrap().rect;
        assert_eq!(pin("floor").x1, edge.x1);
        assert_eq!(pin("vss").y0, edge.y0);
    }
}
