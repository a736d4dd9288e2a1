//! Current mirrors of pfet_01v8 or nfet_01v8 units: copies of one gate line, with an optional cascode row.

use std::fmt;

use super::guard_ring::{GuardRing, Tap, Well};
use crate::cell::Cell;
use crate::device::mos::{bus_height, bus_vias, Head, Instances, Row, RowDevice, RowShapes, Slot, BUS, STRIP};
use crate::device::{Mos, MosError, MosKind};
use crate::geometry::{bounds, snap, square_array, Point, Rect};
use crate::tech::{rules, Layer, LI1, LICON, MET1, MET2, NSDM, PSDM, TAP};

/// One output of the mirror and the number of unit copies that feed it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Output<'a> {
    pub name: &'a str,
    pub units: u32,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct MirrorParams<'a> {
    pub name: &'a str,
    /// One mirror unit. Its fingers are split evenly between the two halves of the row.
    pub unit: Mos,
    /// Gate length of the cascode row, whose fingers stand one above each mirror finger.
    pub cascode: Option<i64>,
    /// A diode-connected unit on the gate line, without a cascode.
    pub diode: bool,
    pub outputs: Vec<Output<'a>>,
}

#[derive(Debug, PartialEq, Eq)]
pub enum MirrorError {
    NoOutputs,
    NoUnits(String),
    Duplicate(String),
    CascodedNfet,
    OddFingers(u32),
    Cascode(MosError),
    ShortUnit { length: i64, least: i64 },
    NoRoomForBuses { buses: usize, width: i64 },
}

impl fmt::Display for MirrorError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            MirrorError::NoOutputs => write!(f, "a mirror needs at least one output"),
            MirrorError::NoUnits(name) => write!(f, "output {name} has no unit"),
            MirrorError::Duplicate(name) => write!(f, "the name {name} is given twice or is one of the mirror's own nets"),
            MirrorError::CascodedNfet => write!(f, "a mirror of {} units is drawn without a cascode row", MosKind::Nfet.model()),
            MirrorError::OddFingers(fingers) => {
                write!(f, "a unit of {fingers} fingers can't be split between the two halves; give an even count")
            }
            MirrorError::Cascode(error) => write!(f, "cascode: {error}"),
            MirrorError::ShortUnit { length, least } => {
                write!(f, "a unit gate of {length} nm leaves no room for two cascodes above its pair of fingers; use {least} nm or more")
            }
            MirrorError::NoRoomForBuses { buses, width } => {
                write!(f, "a finger of {width} nm holds no {buses} buses; make the unit's fingers wider")
            }
        }
    }
}

impl std::error::Error for MirrorError {}

/// Room between the rows for an n-tap strip 270 nm clear of both, which keeps every diffusion of
/// a tall mirror within 15 um of a tap (LU.3).
const ROW_GAP: i64 = 2 * rules::DIFFTAP_SPACING + STRAP_TAP + 50;
const STRAP_TAP: i64 = rules::LICON_SIZE + 2 * rules::TAP_LICON_ENCLOSURE;
const RING_GAP: i64 = 500;
const STUB: i64 = 1500;
const TIE: i64 = 500;

/// The devices and nets of one mirror finger. With a cascode row every finger has its own
/// cascode and so its own mid node, which makes it a device of its own; without one, the fingers
/// of an output are in parallel and share one device.
struct Finger {
    device: String,
    cascode: String,
    drain: String,
    output: String,
    diode: bool,
}

fn unit_device<'a>(finger: &'a Finger, bulk: &'a str) -> RowDevice<'a> {
    RowDevice { name: finger.device.as_str(), drain: finger.drain.as_str(), gate: "gate", source: bulk }
}

/// The supply of a mirror of this kind, which takes its sources, bulk, dummies and ring, the
/// ring's tap and well, and the implant of the taps.
fn flavour(kind: MosKind) -> (&'static str, Tap, Well, Layer) {
    match kind {
        MosKind::Pfet => ("vdd", Tap::N, Well::Filled, NSDM),
        MosKind::Nfet => ("vss", Tap::P, Well::Ring, PSDM),
    }
}

/// The ports of a mirror: the supply (`vdd`, or `vss` for an nfet), `gate`, `cascode` when there
/// is a cascode row, and the outputs.
pub fn mirror_ports<'a>(params: &MirrorParams<'a>) -> Vec<&'a str> {
    let mut ports = vec![flavour(params.unit.kind).0, "gate"];
    if params.cascode.is_some() {
        ports.push("cascode");
    }
    ports.extend(params.outputs.iter().map(|output| output.name));
    ports
}

/// The shortest unit gate whose pair of fingers holds the two cascodes above it, a diffusion
/// spacing apart.
fn shortest_cascoded_unit(cascode: i64) -> i64 {
    let least = (STRIP + rules::DIFFTAP_SPACING) / 2 + cascode;
    (least + rules::GRID - 1) / rules::GRID * rules::GRID
}

fn validate(params: &MirrorParams) -> Result<(), MirrorError> {
    if params.outputs.is_empty() {
        return Err(MirrorError::NoOutputs);
    }
    if params.unit.fingers % 2 != 0 {
        return Err(MirrorError::OddFingers(params.unit.fingers));
    }
    if let Some(length) = params.cascode {
        // No nfet cell needs a cascode, and its p-tap strip between the rows hasn't been signed off.
        if params.unit.kind == MosKind::Nfet {
            return Err(MirrorError::CascodedNfet);
        }
        Mos::new(params.unit.kind.model(), params.unit.width, length, params.unit.fingers).map_err(MirrorError::Cascode)?;
        let least = shortest_cascoded_unit(length);
        if params.unit.length < least {
            return Err(MirrorError::ShortUnit { length: params.unit.length, least });
        }
    }
    let mut names: Vec<&str> = vec![flavour(params.unit.kind).0, "gate", "cascode"];
    for output in &params.outputs {
        if output.units == 0 {
            return Err(MirrorError::NoUnits(output.name.to_string()));
        }
        let internal = format!("{}_mid", output.name);
        if names.contains(&output.name) || params.outputs.iter().any(|other| other.name.starts_with(&internal)) {
            return Err(MirrorError::Duplicate(output.name.to_string()));
        }
        names.push(output.name);
    }
    Ok(())
}

/// Buses across a row of the given finger width: their height, and each one's centre from the
/// bottom of the diffusion, first at the top.
fn buses(count: usize, width: i64) -> Result<(i64, Vec<i64>), MirrorError> {
    let band = snap(width / count as i64);
    let height = bus_height(band).ok_or(MirrorError::NoRoomForBuses { buses: count, width })?;
    Ok((height, (0..count as i64).map(|index| width - band * index - snap(band / 2)).collect()))
}

fn tie_dummy(cell: &mut Cell, shapes: &RowShapes) {
    let head = shapes.heads[0];
    let (left, right) = (shapes.strips[0], shapes.strips[1]);
    if head.y0 > shapes.diff.y1 {
        cell.draw(MET1, Rect::new(left.x0, shapes.diff.y1 - TIE, right.x1, head.y1));
    } else {
        cell.draw(MET1, Rect::new(left.x0, head.y0, right.x1, shapes.diff.y0 + TIE));
    }
}

/// A mirror of pfet_01v8 units in one n-well inside an n-tap ring on `vdd`, or of nfet_01v8 units
/// inside a p-tap ring on `vss`. That supply takes the sources, bulk and dummies.
///
/// Every unit is split into two halves, which stand mirror-wise about the centre of the row, so
/// all outputs and the diode share one centroid. Fingers stand in pairs on small diffusions with
/// their shared source on the supply in the middle and a drain at each end, and the cascode of each
/// finger sits above that drain. A dummy unit finger on its own diffusion ends each row.
///
/// The gates are joined below the row and leave downward on met2, the cascode gates above and
/// upward. The supply runs on a met2 bus over the mirror row into the ring, and each output on a met2
/// bus out to the right past the ring.
pub fn mirror(params: &MirrorParams) -> Result<Cell, MirrorError> {
    validate(params)?;
    let unit = params.unit;
    let kind = unit.kind;
    let (bulk, tap, well, tap_implant) = flavour(kind);
    let mut cell = Cell::new(params.name, &mirror_ports(params));

    // members: the outputs, then the diode, each with its unit count
    let mut members: Vec<(&str, u32)> = params.outputs.iter().map(|output| (output.name, output.units)).collect();
    if params.diode {
        members.push(("gate", 1));
    }

    // buses over the mirror row: the supply, the outputs when there's no cascode row, and room at the
    // bottom for the diode's drains to reach the gate bar
    let mut mirror_buses = vec![bulk.to_string()];
    if params.cascode.is_none() {
        mirror_buses.extend(params.outputs.iter().map(|output| output.name.to_string()));
    }
    let stub_band = params.diode as usize;
    let (mirror_bus, mirror_centres) = buses(mirror_buses.len() + stub_band, unit.width)?;
    let cascode_buses = buses(params.outputs.len(), unit.width)?;

    // the row: each unit's fingers half on each side of the centre
    let per_half = (unit.fingers / 2) as usize;
    let half: Vec<usize> =
        members.iter().enumerate().flat_map(|(index, (_, units))| std::iter::repeat(index).take(*units as usize * per_half)).collect();
    let order: Vec<usize> = half.iter().chain(half.iter().rev()).copied().collect();
    let mut seen = vec![0; members.len()];
    let full: Vec<Finger> = order
        .iter()
        .map(|&member| {
            let (output, _) = members[member];
            let diode = params.diode && member == members.len() - 1;
            let count = seen[member];
            seen[member] += 1;
            match (diode, params.cascode) {
                (true, _) => Finger { device: "m_diode".into(), cascode: String::new(), drain: "gate".into(), output: "gate".into(), diode },
                (false, Some(_)) => Finger {
                    device: format!("m_{output}_{count}"),
                    cascode: format!("c_{output}_{count}"),
                    drain: format!("{output}_mid{count}"),
                    output: output.to_string(),
                    diode,
                },
                (false, None) => Finger { device: format!("m_{output}"), cascode: String::new(), drain: output.to_string(), output: output.to_string(), diode },
            }
        })
        .collect();

    let island_span = 3 * STRIP + 2 * unit.length;
    let dummy_span = 2 * STRIP + unit.length;
    let gap = rules::DIFFTAP_SPACING;
    let island_x = |index: usize| dummy_span + gap + index as i64 * (island_span + gap);
    let right_dummy_x = island_x(full.len() / 2);

    // mirror row
    let mut mirror_instances = Instances::new(kind, unit.width, unit.length, bulk);
    let mut islands: Vec<(RowShapes, [&Finger; 2])> = Vec::new();
    for (index, pair) in full.chunks(2).enumerate() {
        let (first, second) = (&pair[0], &pair[1]);
        let shared = first.device == second.device;
        let mut devices = vec![unit_device(first, bulk)];
        if !shared {
            devices.push(unit_device(second, bulk));
        }
        let row = Row {
            kind,
            width: unit.width,
            length: unit.length,
            bulk,
            devices,
            slots: vec![Slot { device: 0, head: Head::Below }, Slot { device: (!shared) as usize, head: Head::Below }],
            strips: vec![first.drain.as_str(), bulk, second.drain.as_str()],
        };
        let shapes = row.draw_only(&mut cell, Point::new(island_x(index), 0));
        mirror_instances.add(&row, &shapes);
        islands.push((shapes, [first, second]));
    }
    let dummy_row = |name, length, head| Row {
        kind,
        width: unit.width,
        length,
        bulk,
        devices: vec![RowDevice { name, drain: bulk, gate: bulk, source: bulk }],
        slots: vec![Slot { device: 0, head }],
        strips: vec![bulk, bulk],
    };
    let mut dummies = Vec::new();
    for (name, x) in [("mdummy_left", 0), ("mdummy_right", right_dummy_x)] {
        let row = dummy_row(name, unit.length, Head::Below);
        let shapes = row.draw_only(&mut cell, Point::new(x, 0));
        mirror_instances.add(&row, &shapes);
        dummies.push(shapes);
    }
    mirror_instances.record(&mut cell);

    // cascode row, one finger above each cascoded mirror finger, its source over the mirror's drain
    let mut cascode_shapes: Vec<(RowShapes, &str, Rect)> = Vec::new();
    let mut cascode_heads = Vec::new();
    if let Some(length) = params.cascode {
        let y = unit.width + ROW_GAP;
        let mut instances = Instances::new(kind, unit.width, length, bulk);
        let cascode_span = 2 * STRIP + length;
        for (shapes, pair) in &islands {
            for (side, finger) in pair.iter().enumerate() {
                if finger.diode {
                    continue;
                }
                let device = RowDevice { name: finger.cascode.as_str(), drain: finger.output.as_str(), gate: "cascode", source: finger.drain.as_str() };
                let (x, strips) = if side == 0 {
                    (shapes.diff.x0, vec![finger.drain.as_str(), finger.output.as_str()])
                } else {
                    (shapes.diff.x1 - cascode_span, vec![finger.output.as_str(), finger.drain.as_str()])
                };
                let row = Row { kind, width: unit.width, length, bulk, devices: vec![device], slots: vec![Slot { device: 0, head: Head::Above }], strips };
                let drawn = row.draw_only(&mut cell, Point::new(x, y));
                instances.add(&row, &drawn);

                // drain of the mirror finger up to the source of its cascode
                let below = shapes.strips[side * 2];
                let above = drawn.strips[if side == 0 { 0 } else { 1 }];
                cell.draw(MET1, Rect::new(below.x0, below.y1, below.x1, above.y0));
                cascode_heads.push(drawn.heads[0]);
                let drain = drawn.strips[if side == 0 { 1 } else { 0 }];
                cascode_shapes.push((drawn, finger.output.as_str(), drain));
            }
        }
        for (name, x) in [("cdummy_left", 0), ("cdummy_right", right_dummy_x)] {
            let row = dummy_row(name, length, Head::Above);
            let shapes = row.draw_only(&mut cell, Point::new(x, y));
            instances.add(&row, &shapes);
            dummies.push(shapes);
        }
        instances.record(&mut cell);
    }

    // One implant a row, because the gaps between the diffusions are under psdm.1. With a
    // cascode row the rows' implants butt the n-implant of the tap strip between them.
    let diffs = islands.iter().map(|(shapes, _)| shapes.diff).chain(dummies.iter().map(|shapes| shapes.diff)).chain(cascode_shapes.iter().map(|(shapes, _, _)| shapes.diff));
    let implant = diffs.fold(dummies[0].diff, |all, diff| all.union(&diff)).grow(rules::IMPLANT_ENCLOSURE);
    let strap_tap = (unit.width + rules::DIFFTAP_SPACING + 25, unit.width + rules::DIFFTAP_SPACING + 25 + STRAP_TAP);
    let strap_implant = (strap_tap.0 - rules::IMPLANT_ENCLOSURE, strap_tap.1 + rules::IMPLANT_ENCLOSURE);
    if params.cascode.is_some() {
        cell.draw(kind.implant(), Rect::new(implant.x0, implant.y0, implant.x1, strap_implant.0));
        cell.draw(kind.implant(), Rect::new(implant.x0, strap_implant.1, implant.x1, implant.y1));
    } else {
        cell.draw(kind.implant(), implant);
    }
    for shapes in &dummies {
        tie_dummy(&mut cell, shapes);
    }

    // gate bars
    let heads: Vec<Rect> = islands.iter().flat_map(|(shapes, _)| shapes.heads.clone()).collect();
    let gate_bar = bounds(&heads).expect("a mirror has fingers");
    cell.draw(MET1, gate_bar);
    let cascode_bar = bounds(&cascode_heads);
    if let Some(bar) = cascode_bar {
        cell.draw(MET1, bar);
    }

    // guard ring on the supply, an n-tap over a filled n-well for a pfet or a p-tap for an nfet,
    // and the dummies tied to its sides
    let contents = islands
        .iter()
        .map(|(shapes, _)| shapes.bounds)
        .chain(dummies.iter().map(|shapes| shapes.bounds))
        .chain(cascode_shapes.iter().map(|(shapes, _, _)| shapes.bounds))
        .fold(implant, |all, part| all.union(&part));
    let ring = GuardRing::new(contents.grow(RING_GAP), GuardRing::WIDTH, tap, well, bulk).expect("the default width fits");
    ring.draw(&mut cell);
    ring.pin(&mut cell);
    if params.cascode.is_some() {
        let strap = Rect::new(ring.inner.x0, strap_tap.0, ring.inner.x1, strap_tap.1);
        cell.draw(TAP, strap);
        cell.draw(tap_implant, Rect::new(ring.inner.x0, strap_implant.0, ring.inner.x1, strap_implant.1));
        cell.draw_all(LICON, square_array(&strap, rules::LICON_SIZE, rules::LICON_PITCH, rules::TAP_LICON_ENCLOSURE));
        cell.draw(LI1, strap);
    }
    let reach = ring.width / 2;
    for shapes in &dummies {
        let middle = shapes.diff.centre().y;
        let (left, right) = (shapes.strips[0], shapes.strips[1]);
        let strap = if shapes.diff.x0 < gate_bar.x0 {
            Rect::new(ring.inner.x0 - reach, middle - TIE / 2, left.x1, middle + TIE / 2)
        } else {
            Rect::new(right.x0, middle - TIE / 2, ring.inner.x1 + reach, middle + TIE / 2)
        };
        cell.draw(MET1, strap);
    }
    let extent = ring.extent();

    // buses over the mirror row: the supply into the ring's left side, outputs out to the right
    let strip_of = |shapes: &RowShapes, index: usize| shapes.strips[index];
    for (bus, centre) in mirror_buses.iter().zip(&mirror_centres) {
        let y0 = centre - mirror_bus / 2;
        let own: Vec<Rect> = islands
            .iter()
            .flat_map(|(shapes, pair)| {
                let nets = [pair[0].drain.as_str(), bulk, pair[1].drain.as_str()];
                (0..3).filter(move |&index| nets[index] == bus.as_str()).map(move |index| strip_of(shapes, index))
            })
            .collect();
        let line = if bus == bulk {
            Rect::new(ring.outer().x0, y0, own.last().expect("every island has a supply strip").x1, y0 + mirror_bus)
        } else {
            Rect::new(own[0].x0, y0, extent.x1 + STUB, y0 + mirror_bus)
        };
        cell.draw(MET2, line);
        for strip in &own {
            bus_vias(&mut cell, Rect::new(strip.x0, line.y0, strip.x1, line.y1));
        }
        if bus == bulk {
            bus_vias(&mut cell, Rect::new(ring.outer().x0, line.y0, ring.outer().x0 + ring.width, line.y1));
        } else {
            cell.pin(bus, MET2, Rect::new(line.x1 - BUS, line.y0, line.x1, line.y1));
        }
    }

    // the diode's drains down to the gate bar on met2
    if params.diode {
        let bottom = mirror_centres.last().expect("the stub band is the last");
        for (shapes, pair) in &islands {
            for (side, finger) in pair.iter().enumerate() {
                if !finger.diode {
                    continue;
                }
                // The stub is wider than the strip and runs past the bar, so both vias keep 85 nm
                // of met2 on two adjacent sides (m2.5).
                let strip = shapes.strips[side * 2];
                let landing = Rect::new(strip.x0, bottom - mirror_bus / 2, strip.x1, bottom + mirror_bus / 2);
                let centre = strip.centre().x;
                let half = rules::VIA1_SIZE / 2 + rules::VIA1_ENCLOSURE;
                cell.draw(MET2, Rect::new(centre - half, gate_bar.y0 - rules::VIA1_ENCLOSURE, centre + half, landing.y1));
                bus_vias(&mut cell, landing);
                bus_vias(&mut cell, Rect::new(strip.x0, gate_bar.y0, strip.x1, gate_bar.y1));
            }
        }
    }

    // output buses over the cascode row
    if params.cascode.is_some() {
        let (height, centres) = cascode_buses;
        for (output, centre) in params.outputs.iter().zip(&centres) {
            let y0 = unit.width + ROW_GAP + centre - height / 2;
            let drains: Vec<Rect> =
                cascode_shapes.iter().filter(|(_, name, _)| *name == output.name).map(|(_, _, drain)| *drain).collect();
            let line = Rect::new(drains.iter().map(|strip| strip.x0).min().expect("every output has fingers"), y0, extent.x1 + STUB, y0 + height);
            cell.draw(MET2, line);
            for strip in &drains {
                bus_vias(&mut cell, Rect::new(strip.x0, line.y0, strip.x1, line.y1));
            }
            cell.pin(output.name, MET2, Rect::new(line.x1 - BUS, line.y0, line.x1, line.y1));
        }
    }

    // gate and cascode leave on met2 at the left end of their bars
    let riser = |cell: &mut Cell, bar: Rect, net: &str, upward: bool| {
        let x0 = bar.x0;
        let column = if upward { Rect::new(x0, bar.y0, x0 + BUS, extent.y1 + STUB) } else { Rect::new(x0, extent.y0 - STUB, x0 + BUS, bar.y1) };
        cell.draw(MET2, column);
        bus_vias(cell, Rect::new(column.x0, bar.y0, column.x1, bar.y1));
        let pin = if upward { Rect::new(column.x0, column.y1 - BUS, column.x1, column.y1) } else { Rect::new(column.x0, column.y0, column.x1, column.y0 + BUS) };
        cell.pin(net, MET2, pin);
    };
    riser(&mut cell, gate_bar, "gate", false);
    if let Some(bar) = cascode_bar {
        riser(&mut cell, bar, "cascode", true);
    }

    Ok(cell)
}

/// The unit of every mirror on the reference's gate line: W 60 um in four fingers, L 15 um.
pub fn mirror_unit() -> Mos {
    Mos::new(MosKind::Pfet.model(), 15_000, 15_000, 4).expect("the unit's size is legal")
}

/// dt_pmos_mirror: the five cascoded unit outputs of the reference, with no diode, because the
/// op-amp's half-size unit sets the gate line.
pub fn reference_mirror() -> MirrorParams<'static> {
    MirrorParams {
        name: "dt_pmos_mirror",
        unit: mirror_unit(),
        cascode: Some(500),
        diode: false,
        outputs: ["out_a", "out_b", "out_c", "out_d", "out_e"].iter().map(|&name| Output { name, units: 1 }).collect(),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::Device;

    fn load(outputs: &[(&'static str, u32)], cascode: Option<i64>, diode: bool) -> MirrorParams<'static> {
        MirrorParams {
            name: "mirror",
            unit: Mos::new(MosKind::Pfet.model(), 5_000, 2_000, 4).unwrap(),
            cascode,
            diode,
            outputs: outputs.iter().map(|&(name, units)| Output { name, units }).collect(),
        }
    }

    /// The mirror devices that feed an output, directly or through a cascode.
    fn feeding<'a>(cell: &'a Cell, output: &str) -> Vec<&'a Device> {
        let through: Vec<&str> = cell
            .devices()
            .iter()
            .filter(|device| device.nets[1] == "cascode" && device.nets[0] == output)
            .map(|device| device.nets[2].as_str())
            .collect();
        cell.devices()
            .iter()
            .filter(|device| device.nets[1] == "gate" && (device.nets[0] == output || through.contains(&device.nets[0].as_str())))
            .collect()
    }

    fn fingers(devices: &[&Device]) -> u32 {
        devices.iter().map(|device| device.params[2].1.parse::<u32>().unwrap()).sum()
    }

    fn centroid(devices: &[&Device]) -> (f64, f64) {
        let total = fingers(devices) as f64;
        let weighted = |pick: fn(&Device) -> i64| devices.iter().map(|device| pick(device) as f64 * device.params[2].1.parse::<f64>().unwrap()).sum::<f64>() / total;
        (weighted(|device| device.centre.x), weighted(|device| device.centre.y))
    }

    #[test]
    fn reference_mirror_has_five_outputs_of_one_unit() {
        let params = reference_mirror();
        let cell = mirror(&params).unwrap();
        assert_eq!(cell.ports(), ["vdd", "gate", "cascode", "out_a", "out_b", "out_c", "out_d", "out_e"]);
        for output in &params.outputs {
            let devices = feeding(&cell, output.name);
            assert_eq!(fingers(&devices), params.unit.fingers, "{}", output.name);
            assert!(devices.iter().all(|device| device.params[0].1 == "15" && device.params[1].1 == "15"));
        }
        let cascodes = cell.devices().iter().filter(|device| device.nets[1] == "cascode").count();
        assert_eq!(cascodes, 5 * params.unit.fingers as usize, "a cascode above each mirror finger");
        let dummies = cell.devices().iter().filter(|device| device.nets.iter().all(|net| net == "vdd")).count();
        assert_eq!(dummies, 4, "a dummy at each end of each row");
    }

    fn nfet(params: MirrorParams<'static>) -> MirrorParams<'static> {
        MirrorParams { unit: Mos { kind: MosKind::Nfet, ..params.unit }, ..params }
    }

    /// Every layout of the tests: the pfet with and without cascodes and diode, the nfet without cascodes.
    fn variants(outputs: &[(&'static str, u32)]) -> Vec<(MirrorParams<'static>, bool)> {
        let mut all: Vec<(MirrorParams, bool)> =
            [(None, true), (Some(500), false), (Some(500), true), (None, false)].iter().map(|&(cascode, diode)| (load(outputs, cascode, diode), diode)).collect();
        all.extend([true, false].map(|diode| (nfet(load(outputs, None, diode)), diode)));
        all
    }

    #[test]
    fn unit_counts_follow_the_request() {
        for (params, diode) in variants(&[("out_a", 2), ("out_b", 1), ("out_c", 3)]) {
            let (cascode, kind) = (params.cascode, params.unit.kind);
            let cell = mirror(&params).unwrap();
            for output in &params.outputs {
                assert_eq!(fingers(&feeding(&cell, output.name)), output.units * 4, "{} {kind:?} {cascode:?} {diode}", output.name);
            }
            assert_eq!(fingers(&feeding(&cell, "gate")), if diode { 4 } else { 0 });
            let outputs = cell.ports().iter().filter(|port| port.starts_with("out_")).count();
            assert_eq!(outputs, 3);
        }
    }

    #[test]
    fn every_output_and_the_diode_share_one_centroid() {
        for (params, diode) in variants(&[("out_a", 2), ("out_b", 1), ("out_c", 1)]) {
            let cell = mirror(&params).unwrap();
            let mut names: Vec<&str> = params.outputs.iter().map(|output| output.name).collect();
            if diode {
                names.push("gate");
            }
            let centres: Vec<(f64, f64)> = names.iter().map(|name| centroid(&feeding(&cell, name))).collect();
            for (name, centre) in names.iter().zip(&centres) {
                assert!((centre.0 - centres[0].0).abs() < 1.0 && (centre.1 - centres[0].1).abs() < 1.0, "{name} of {:?} at {centre:?}, not {:?}", params.unit.kind, centres[0]);
            }
        }
    }

    #[test]
    fn bad_mirrors_are_refused() {
        let refused = |params: MirrorParams| mirror(&params).unwrap_err();
        assert_eq!(refused(load(&[], None, true)), MirrorError::NoOutputs);
        assert_eq!(refused(load(&[("out_a", 1), ("out_b", 0)], None, false)), MirrorError::NoUnits("out_b".into()));
        assert_eq!(refused(load(&[("out_a", 1), ("out_a", 1)], None, false)), MirrorError::Duplicate("out_a".into()));
        assert_eq!(refused(load(&[("gate", 1)], None, false)), MirrorError::Duplicate("gate".into()));
        assert_eq!(refused(load(&[("out", 1), ("out_mid", 1)], Some(500), false)), MirrorError::Duplicate("out".into()));
        let odd = MirrorParams { unit: Mos::new(MosKind::Pfet.model(), 5_000, 2_000, 3).unwrap(), ..load(&[("out_a", 1)], None, false) };
        assert_eq!(refused(odd), MirrorError::OddFingers(3));
        assert_eq!(refused(load(&[("out_a", 1)], Some(145), false)), MirrorError::Cascode(MosError::ShortGate(145)));
        let narrow = MirrorParams { unit: Mos::new(MosKind::Pfet.model(), 1_000, 2_000, 2).unwrap(), ..load(&[("out_a", 1), ("out_b", 1)], None, true) };
        assert_eq!(refused(narrow), MirrorError::NoRoomForBuses { buses: 4, width: 1_000 });
        assert!(MirrorError::NoUnits("out_b".into()).to_string().contains("out_b"));
        let least = shortest_cascoded_unit(150);
        assert_eq!(least, 455);
        let short = MirrorParams { unit: Mos::new(MosKind::Pfet.model(), 5_000, least - 5, 2).unwrap(), ..load(&[("out_a", 1)], Some(150), false) };
        assert_eq!(refused(short), MirrorError::ShortUnit { length: least - 5, least });
        let enough = MirrorParams { unit: Mos::new(MosKind::Pfet.model(), 5_000, least, 2).unwrap(), ..load(&[("out_a", 1)], Some(150), false) };
        assert!(mirror(&enough).is_ok());
    }

    #[test]
    fn bad_nfet_mirrors_are_refused() {
        let refused = |params: MirrorParams| mirror(&params).unwrap_err();
        assert_eq!(refused(nfet(load(&[("out_a", 1)], Some(500), false))), MirrorError::CascodedNfet);
        assert_eq!(refused(nfet(load(&[("vss", 1)], None, true))), MirrorError::Duplicate("vss".into()));
        assert_eq!(refused(nfet(load(&[("gate", 1)], None, false))), MirrorError::Duplicate("gate".into()));
        assert_eq!(refused(nfet(load(&[("out_a", 1), ("out_b", 0)], None, true))), MirrorError::NoUnits("out_b".into()));
        let odd = MirrorParams { unit: Mos::new(MosKind::Nfet.model(), 2_500, 4_000, 1).unwrap(), ..load(&[("out", 1)], None, true) };
        assert_eq!(refused(odd), MirrorError::OddFingers(1));
        assert!(MirrorError::CascodedNfet.to_string().contains("sky130_fd_pr__nfet_01v8"));

        // three buses: the supply, one output and the diode's stubs
        let width = |width| MirrorParams { unit: Mos::new(MosKind::Nfet.model(), width, 4_000, 2).unwrap(), ..load(&[("out", 1)], None, true) };
        assert_eq!(refused(width(1_375)), MirrorError::NoRoomForBuses { buses: 3, width: 1_375 });
        assert!(mirror(&width(1_380)).is_ok());

        // the pfet's own supply is a legal output name of an nfet mirror
        assert_eq!(mirror(&nfet(load(&[("vdd", 1)], None, true))).unwrap().ports(), ["vss", "gate", "vdd"]);
    }

    #[test]
    fn nfet_mirror_sits_in_a_p_tap_ring_without_well() {
        use crate::tech::{Layer, DIFF, NWELL};
        let cell = mirror(&nfet(load(&[("out_a", 1), ("out_b", 2)], None, true))).unwrap();
        let on = |layer: Layer| -> Vec<Rect> { cell.shapes().iter().filter(|shape| shape.layer == layer).map(|shape| shape.rect).collect() };
        assert!(on(NWELL).is_empty());
        let diffs = bounds(&on(DIFF)).unwrap();
        assert!(on(NSDM).iter().any(|implant| implant.contains(&diffs)), "nsdm over every diffusion");
        let apart = |a: &Rect, b: &Rect| a.x1 <= b.x0 || b.x1 <= a.x0 || a.y1 <= b.y0 || b.y1 <= a.y0;
        assert!(on(PSDM).iter().all(|implant| on(DIFF).iter().all(|diff| apart(implant, diff))), "psdm only on the ring");
        let taps = bounds(&on(TAP)).unwrap();
        assert!(taps.contains(&diffs.grow(RING_GAP)));
        assert_eq!(cell.pins().iter().find(|pin| pin.net == "vss").map(|pin| pin.layer), Some(MET1));
        for device in cell.devices() {
            assert_eq!(device.model, MosKind::Nfet.model());
            assert_eq!(device.nets[2..], ["vss", "vss"], "{} has its source and bulk on vss", device.name);
        }
        let dummies = cell.devices().iter().filter(|device| device.nets.iter().all(|net| net == "vss")).count();
        assert_eq!(dummies, 2);
    }

    #[test]
    fn bus_vias_keep_the_m2_enclosure_and_the_grid() {
        assert_eq!(buses(1, 15_000).unwrap().0, BUS);
        assert_eq!(buses(3, 2_500).unwrap().0, 650);
        for count in 1..=5 {
            for width in (1_000..=6_000).step_by(rules::GRID as usize) {
                let Ok((height, centres)) = buses(count, width) else { continue };
                for centre in centres {
                    let bus = Rect::new(0, centre - height / 2, STRIP, centre + height / 2);
                    let cuts = square_array(&bus, rules::VIA1_SIZE, rules::VIA1_PITCH, rules::VIA1_ENCLOSURE_ALL);
                    let span = bounds(&cuts).expect("a bus holds a via");
                    assert!(span.y0 - bus.y0 >= rules::VIA1_ENCLOSURE && bus.y1 - span.y1 >= rules::VIA1_ENCLOSURE, "{count} buses over {width} nm: {bus:?}");
                    assert_eq!((bus.y0 % rules::GRID, bus.y1 % rules::GRID), (0, 0), "{count} buses over {width} nm: {bus:?}");
                }
            }
        }
    }
}
