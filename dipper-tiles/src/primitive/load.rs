//! A common-centroid group of equal pfet_01v8 devices on `vdd` with two gate nets.

use std::fmt;

use super::guard_ring::{GuardRing, Tap, Well};
use crate::cell::Cell;
use crate::device::mos::{bus_height, bus_vias, Head, Instances, Row, RowDevice, RowShapes, Slot, BUS, STRIP};
use crate::device::{tap_contacts, Mos, MosKind};
use crate::geometry::{bounds, snap, Point, Rect};
use crate::tech::{rules, MET1, MET2, PSDM};

/// One device of the group: its instance name, its own drain net and one of the two gate nets.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct LoadDevice<'a> {
    pub name: &'a str,
    pub drain: &'a str,
    pub gate: &'a str,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct LoadParams<'a> {
    pub name: &'a str,
    /// The size of every device. Half its fingers stand on each side of the row's centre.
    pub unit: Mos,
    /// The gate net contacted above the row, then the one contacted below.
    pub gates: [&'a str; 2],
    pub devices: Vec<LoadDevice<'a>>,
}

#[derive(Debug, PartialEq, Eq)]
pub enum LoadError {
    NoDevices,
    NotPfet,
    OddFingers(u32),
    Duplicate(String),
    GateOnSource,
    DrainOnSource(String),
    UnknownGate { device: String, gate: String },
    UnusedGate(String),
    NoRoomForBuses { buses: usize, width: i64 },
    TooWide { width: i64, reach: i64 },
    UnknownInOrder(String),
    FingersInOrder { device: String, placed: usize, fingers: u32 },
}

impl fmt::Display for LoadError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            LoadError::NoDevices => write!(f, "a load needs at least one device"),
            LoadError::NotPfet => write!(f, "a load is drawn from {} devices", MosKind::Pfet.model()),
            LoadError::OddFingers(fingers) => {
                write!(f, "a device of {fingers} fingers can't be split between the two halves of the row; give an even count")
            }
            LoadError::Duplicate(name) => write!(f, "the name {name} is given twice or is one of the load's own names"),
            LoadError::GateOnSource => write!(f, "a gate net can't be vdd, which is the source of every device"),
            LoadError::DrainOnSource(device) => write!(f, "the drain of {device} is on vdd, which is the source of every device"),
            LoadError::UnknownGate { device, gate } => write!(f, "{device} has gate {gate}, which is neither of the load's two gate nets"),
            LoadError::UnusedGate(gate) => write!(f, "no device has gate {gate}; a load needs a device on each gate net"),
            LoadError::NoRoomForBuses { buses, width } => {
                write!(f, "a finger of {width} nm holds no {buses} buses; make the fingers wider")
            }
            LoadError::TooWide { width, reach } => write!(
                f,
                "a finger of {width} nm puts the middle of the row {reach} nm from the contacts of the n-tap ring, over the {LATCHUP_REACH} nm that Magic checks for LU.3; make the fingers narrower"
            ),
            LoadError::UnknownInOrder(name) => write!(f, "the order names {name}, which is no device of the load"),
            LoadError::FingersInOrder { device, placed, fingers } => {
                write!(f, "the order places {placed} fingers of {device}, which has {fingers}")
            }
        }
    }
}

impl std::error::Error for LoadError {}

const DUMMIES: [&str; 2] = ["mdummy_left", "mdummy_right"];

/// LU.3 asks for every p-diffusion within 15 um of an n-tap, but Magic's deck grows the tap's
/// contacts by 14.915 um in all (eleven steps of 1.27 um and one of 0.945 um). We measure from the
/// middle of the diffusion to the contacts of the ring above and below it, which is what counts
/// in a long row.
const LATCHUP_REACH: i64 = 14_915;
const RING_GAP: i64 = 500;
const STUB: i64 = 1500;
const TIE: i64 = 500;

/// The ports of a load: `vdd`, the two gate nets, and the drains that are no gate net.
pub fn load_ports<'a>(params: &LoadParams<'a>) -> Vec<&'a str> {
    let mut ports = vec!["vdd", params.gates[0], params.gates[1]];
    for device in &params.devices {
        if !ports.contains(&device.drain) {
            ports.push(device.drain);
        }
    }
    ports
}

fn validate(params: &LoadParams) -> Result<(), LoadError> {
    if params.devices.is_empty() {
        return Err(LoadError::NoDevices);
    }
    if params.unit.kind != MosKind::Pfet {
        return Err(LoadError::NotPfet);
    }
    if params.unit.fingers % 2 != 0 {
        return Err(LoadError::OddFingers(params.unit.fingers));
    }
    let [above, below] = params.gates;
    if above == below {
        return Err(LoadError::Duplicate(below.to_string()));
    }
    if above == "vdd" || below == "vdd" {
        return Err(LoadError::GateOnSource);
    }

    let mut names: Vec<&str> = DUMMIES.to_vec();
    let mut drains: Vec<&str> = Vec::new();
    for device in &params.devices {
        if names.contains(&device.name) {
            return Err(LoadError::Duplicate(device.name.to_string()));
        }
        names.push(device.name);
        if device.drain == "vdd" {
            return Err(LoadError::DrainOnSource(device.name.to_string()));
        }
        if drains.contains(&device.drain) {
            return Err(LoadError::Duplicate(device.drain.to_string()));
        }
        drains.push(device.drain);
        if !params.gates.contains(&device.gate) {
            return Err(LoadError::UnknownGate { device: device.name.to_string(), gate: device.gate.to_string() });
        }
    }
    for gate in params.gates {
        if !params.devices.iter().any(|device| device.gate == gate) {
            return Err(LoadError::UnusedGate(gate.to_string()));
        }
    }
    Ok(())
}

/// The met2 buses across the row, from the top: a drain on the upper gate net (its stubs climb
/// to the upper gate bar), the other drains, `vdd`, and a drain on the lower gate net.
fn bus_nets<'a>(params: &LoadParams<'a>) -> Vec<&'a str> {
    let [above, below] = params.gates;
    let mut nets: Vec<&str> = params.devices.iter().filter(|device| device.drain == above).map(|device| device.drain).collect();
    nets.extend(params.devices.iter().filter(|device| device.drain != above && device.drain != below).map(|device| device.drain));
    nets.push("vdd");
    nets.extend(params.devices.iter().filter(|device| device.drain == below).map(|device| device.drain));
    nets
}

/// Bus height and each bus's centre from the bottom of the diffusion, the first at the top.
fn buses(count: usize, width: i64) -> Result<(i64, Vec<i64>), LoadError> {
    let band = snap(width / count as i64);
    let height = bus_height(band).ok_or(LoadError::NoRoomForBuses { buses: count, width })?;
    Ok((height, (0..count as i64).map(|index| width - band * index - snap(band / 2)).collect()))
}

/// A mirror-symmetric order of fingers: each half takes the devices in turn, and the second half
/// is the first reversed, so every device has its centroid at the row's centre.
pub fn centroid_order<'a>(params: &LoadParams<'a>) -> Vec<&'a str> {
    let half: Vec<&str> = (0..params.unit.fingers / 2).flat_map(|_| params.devices.iter().map(|device| device.name)).collect();
    half.iter().chain(half.iter().rev()).copied().collect()
}

fn row_device<'a>(device: LoadDevice<'a>) -> RowDevice<'a> {
    RowDevice { name: device.name, drain: device.drain, gate: device.gate, source: "vdd" }
}

/// The load in its centroid order.
pub fn load(params: &LoadParams) -> Result<Cell, LoadError> {
    load_in_order(params, &centroid_order(params))
}

/// A group of equal pfet_01v8 devices with their sources on `vdd`, in one n-well inside an
/// n-tap ring on `vdd`, with fingers in the given order from the left.
///
/// Fingers stand in pairs on small diffusions, a shared `vdd` strip in the middle and a drain at
/// each end, so every finger sees the same surroundings. A dummy finger with every terminal on
/// `vdd` ends the row on each side. Gates on the first gate net are contacted above the row and
/// those on the second below, each side joined by a met1 bar.
///
/// Each drain has a met2 bus across the row that leaves to the right past the ring, and `vdd` a
/// bus into the ring's left side. A drain on a gate net (a diode, or a device that drives the
/// other gate) reaches that gate's bar through a met2 stub over each of its drain strips, and is
/// brought out on its drain bus. A gate net that is no drain leaves on met2 past the ring, upward
/// or downward.
pub fn load_in_order(params: &LoadParams, order: &[&str]) -> Result<Cell, LoadError> {
    validate(params)?;
    for name in order {
        if !params.devices.iter().any(|device| device.name == *name) {
            return Err(LoadError::UnknownInOrder(name.to_string()));
        }
    }
    for device in &params.devices {
        let placed = order.iter().filter(|name| **name == device.name).count();
        if placed != params.unit.fingers as usize {
            return Err(LoadError::FingersInOrder { device: device.name.to_string(), placed, fingers: params.unit.fingers });
        }
    }
    let nets = bus_nets(params);
    let (bus, centres) = buses(nets.len(), params.unit.width)?;

    let unit = params.unit;
    let [above, below] = params.gates;
    let mut cell = Cell::new(params.name, &load_ports(params));
    let device_of = |name: &str| params.devices.iter().find(|device| device.name == name).copied().expect("the order is checked");
    let head = |device: LoadDevice| if device.gate == above { Head::Above } else { Head::Below };

    // islands of two fingers, then a dummy at each end
    let island_span = 3 * STRIP + 2 * unit.length;
    let dummy_span = 2 * STRIP + unit.length;
    let gap = rules::DIFFTAP_SPACING;
    let island_x = |index: usize| dummy_span + gap + index as i64 * (island_span + gap);
    let mut instances = Instances::new(MosKind::Pfet, unit.width, unit.length, "vdd");
    let mut islands: Vec<(RowShapes, Row)> = Vec::new();
    for (index, pair) in order.chunks(2).enumerate() {
        let (first, second) = (device_of(pair[0]), device_of(pair[1]));
        let shared = first.name == second.name;
        let mut devices = vec![row_device(first)];
        if !shared {
            devices.push(row_device(second));
        }
        let row = Row {
            kind: MosKind::Pfet,
            width: unit.width,
            length: unit.length,
            bulk: "vdd",
            devices,
            slots: vec![Slot { device: 0, head: head(first) }, Slot { device: (!shared) as usize, head: head(second) }],
            strips: vec![first.drain, "vdd", second.drain],
        };
        let shapes = row.draw_only(&mut cell, Point::new(island_x(index), 0));
        instances.add(&row, &shapes);
        islands.push((shapes, row));
    }
    let mut dummies = Vec::new();
    for (name, x) in DUMMIES.into_iter().zip([0, island_x(islands.len())]) {
        let row = Row {
            kind: MosKind::Pfet,
            width: unit.width,
            length: unit.length,
            bulk: "vdd",
            devices: vec![RowDevice { name, drain: "vdd", gate: "vdd", source: "vdd" }],
            slots: vec![Slot { device: 0, head: Head::Above }],
            strips: vec!["vdd", "vdd"],
        };
        let shapes = row.draw_only(&mut cell, Point::new(x, 0));
        instances.add(&row, &shapes);
        cell.draw(MET1, Rect::new(shapes.strips[0].x0, shapes.diff.y1 - TIE, shapes.strips[1].x1, shapes.heads[0].y1));
        dummies.push(shapes);
    }
    instances.record(&mut cell);

    // One implant over the row, because the gaps between the diffusions are under psdm.1.
    let implant = islands.iter().fold(dummies[0].diff.union(&dummies[1].diff), |all, (shapes, _)| all.union(&shapes.diff)).grow(rules::IMPLANT_ENCLOSURE);
    cell.draw(PSDM, implant);

    // metal of each strip by net
    let strips_on = |net: &str| -> Vec<Rect> {
        islands
            .iter()
            .flat_map(|(shapes, row)| shapes.strips.iter().zip(&row.strips).filter(|(_, strip)| **strip == net).map(|(metal, _)| *metal).collect::<Vec<_>>())
            .collect()
    };

    // Gate bars reach past each drain strip that climbs to them by a stub's half width, so
    // the via at a bar's end keeps 85 nm of met1 on one side (via.5a).
    let half = rules::VIA1_SIZE / 2 + rules::VIA1_ENCLOSURE;
    let heads_on = |side: Head| -> Vec<Rect> {
        islands
            .iter()
            .flat_map(|(shapes, row)| shapes.heads.iter().zip(&row.slots).filter(|(_, slot)| slot.head == side).map(|(metal, _)| *metal).collect::<Vec<_>>())
            .collect()
    };
    let mut bars = Vec::new();
    for (gate, side) in [(above, Head::Above), (below, Head::Below)] {
        let mut bar = bounds(&heads_on(side)).expect("every gate net has a device");
        for strip in strips_on(gate) {
            let x = strip.centre().x;
            bar = bar.union(&Rect::new(x - half, bar.y0, x + half, bar.y1));
        }
        cell.draw(MET1, bar);
        bars.push(bar);
    }

    // n-tap ring on vdd over a filled n-well, and the dummies tied to its sides
    let contents = islands.iter().map(|(shapes, _)| shapes.bounds).chain(dummies.iter().map(|shapes| shapes.bounds)).fold(implant, |all, part| all.union(&part));
    let ring = GuardRing::new(contents.grow(RING_GAP), GuardRing::WIDTH, Tap::N, Well::Filled, "vdd").expect("the default width fits");

    // LU.3, from the middle of the row to the ring's contacts
    let middle = dummies[0].diff.centre().y;
    let contacts = tap_contacts(&ring.outer(), ring.width);
    let top = contacts.iter().filter(|contact| contact.y0 >= ring.inner.y1).map(|contact| contact.y0).min().expect("the ring has contacts");
    let bottom = contacts.iter().filter(|contact| contact.y1 <= ring.inner.y0).map(|contact| contact.y1).max().expect("the ring has contacts");
    let reach = (top - middle).max(middle - bottom);
    if reach > LATCHUP_REACH {
        return Err(LoadError::TooWide { width: unit.width, reach });
    }
    ring.draw(&mut cell);
    ring.pin(&mut cell);
    let half_ring = ring.width / 2;
    cell.draw(MET1, Rect::new(ring.inner.x0 - half_ring, middle - TIE / 2, dummies[0].strips[0].x1, middle + TIE / 2));
    cell.draw(MET1, Rect::new(dummies[1].strips[1].x0, middle - TIE / 2, ring.inner.x1 + half_ring, middle + TIE / 2));
    let extent = ring.extent();

    // buses: vdd into the ring's left side, drains out to the right
    for (net, centre) in nets.iter().zip(&centres) {
        let own = strips_on(net);
        let y0 = centre - bus / 2;
        let line = if *net == "vdd" {
            Rect::new(ring.outer().x0, y0, own.last().expect("every island has a vdd strip").x1, y0 + bus)
        } else {
            Rect::new(own[0].x0, y0, extent.x1 + STUB, y0 + bus)
        };
        cell.draw(MET2, line);
        for strip in &own {
            bus_vias(&mut cell, Rect::new(strip.x0, line.y0, strip.x1, line.y1));
        }
        if *net == "vdd" {
            bus_vias(&mut cell, Rect::new(ring.outer().x0, line.y0, ring.outer().x0 + ring.width, line.y1));
        } else {
            cell.pin(net, MET2, Rect::new(line.x1 - BUS, line.y0, line.x1, line.y1));
        }
    }

    // Stubs are wider than the strip and run past the bar, so both vias keep 85 nm of met2 on
    // two adjacent sides (m2.5).
    for (gate, bar, upward) in [(above, bars[0], true), (below, bars[1], false)] {
        let Some(index) = nets.iter().position(|net| *net == gate) else {
            continue;
        };
        let landing = (centres[index] - bus / 2, centres[index] + bus / 2);
        for strip in strips_on(gate) {
            let x = strip.centre().x;
            let stub = if upward {
                Rect::new(x - half, landing.0, x + half, bar.y1 + rules::VIA1_ENCLOSURE)
            } else {
                Rect::new(x - half, bar.y0 - rules::VIA1_ENCLOSURE, x + half, landing.1)
            };
            cell.draw(MET2, stub);
            bus_vias(&mut cell, Rect::new(strip.x0, bar.y0, strip.x1, bar.y1));
        }
    }

    // a gate net that is no drain leaves on met2 at the left end of its bar
    for (gate, bar, upward) in [(above, bars[0], true), (below, bars[1], false)] {
        if nets.contains(&gate) {
            continue;
        }
        let column = if upward { Rect::new(bar.x0, bar.y0, bar.x0 + BUS, extent.y1 + STUB) } else { Rect::new(bar.x0, extent.y0 - STUB, bar.x0 + BUS, bar.y1) };
        cell.draw(MET2, column);
        bus_vias(&mut cell, Rect::new(column.x0, bar.y0, column.x1, bar.y1));
        let pin = if upward { Rect::new(column.x0, column.y1 - BUS, column.x1, column.y1) } else { Rect::new(column.x0, column.y0, column.x1, column.y0 + BUS) };
        cell.pin(gate, MET2, pin);
    }

    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::Device;
    use crate::block::opamp::opamp_load;

    fn group(devices: &[(&'static str, &'static str, &'static str)]) -> LoadParams<'static> {
        LoadParams {
            name: "group",
            unit: Mos::new(MosKind::Pfet.model(), 5_000, 1_000, 4).unwrap(),
            gates: ["g", "h"],
            devices: devices.iter().map(|&(name, drain, gate)| LoadDevice { name, drain, gate }).collect(),
        }
    }

    fn by_name<'a>(cell: &'a Cell, name: &str) -> &'a Device {
        cell.devices().iter().find(|device| device.name == name).unwrap_or_else(|| panic!("no device {name}"))
    }

    #[test]
    fn opamp_load_has_three_devices_of_the_requested_size() {
        let cell = load(&opamp_load()).unwrap();
        assert_eq!(cell.ports(), ["vdd", "d1", "x", "n6"]);
        for (name, nets) in [("m3", ["d1", "d1", "vdd", "vdd"]), ("m4", ["x", "d1", "vdd", "vdd"]), ("m5", ["n6", "x", "vdd", "vdd"])] {
            let device = by_name(&cell, name);
            assert_eq!(device.model, MosKind::Pfet.model());
            assert_eq!(device.nets, nets, "{name}");
            assert_eq!(device.params, [("w", "200".to_string()), ("l", "2".to_string()), ("nf", "10".to_string())], "{name}");
        }
        for name in DUMMIES {
            let device = by_name(&cell, name);
            assert!(device.nets.iter().all(|net| net == "vdd"), "{name}");
            assert_eq!(device.params, [("w", "20".to_string()), ("l", "2".to_string()), ("nf", "1".to_string())], "{name}");
        }
        assert_eq!(cell.devices().len(), 5);
    }

    #[test]
    fn centroid_order_is_mirror_symmetric() {
        let order = centroid_order(&opamp_load());
        assert_eq!(order.len(), 30);
        assert_eq!(&order[..6], ["m3", "m4", "m5", "m3", "m4", "m5"]);
        assert!(order.iter().eq(order.iter().rev()));
    }

    #[test]
    fn every_port_is_pinned_once() {
        // both gate nets are drains, so they leave on their drain buses
        let cell = load(&opamp_load()).unwrap();
        let mut pinned: Vec<&str> = cell.pins().iter().map(|pin| pin.net.as_str()).collect();
        pinned.sort_unstable();
        assert_eq!(pinned, ["d1", "n6", "vdd", "x"]);

        // h is no drain, so it leaves on a riser below the ring
        let cell = load(&group(&[("ma", "g", "g"), ("mb", "out", "g"), ("mc", "out2", "h")])).unwrap();
        let mut pinned: Vec<&str> = cell.pins().iter().map(|pin| pin.net.as_str()).collect();
        pinned.sort_unstable();
        assert_eq!(pinned, ["g", "h", "out", "out2", "vdd"]);
        let h = cell.pins().iter().find(|pin| pin.net == "h").unwrap().rect;
        assert!(h.y1 < cell.pins().iter().find(|pin| pin.net == "vdd").unwrap().rect.y0);
    }

    #[test]
    fn bad_loads_are_refused() {
        let refused = |params: LoadParams| load(&params).unwrap_err();
        assert_eq!(refused(group(&[])), LoadError::NoDevices);
        let nfet = LoadParams { unit: Mos::new(MosKind::Nfet.model(), 5_000, 1_000, 4).unwrap(), ..group(&[("ma", "g", "g"), ("mb", "y", "h")]) };
        assert_eq!(refused(nfet), LoadError::NotPfet);
        let odd = LoadParams { unit: Mos::new(MosKind::Pfet.model(), 5_000, 1_000, 3).unwrap(), ..group(&[("ma", "g", "g"), ("mb", "y", "h")]) };
        assert_eq!(refused(odd), LoadError::OddFingers(3));
        assert_eq!(refused(LoadParams { gates: ["g", "g"], ..group(&[("ma", "g", "g")]) }), LoadError::Duplicate("g".into()));
        assert_eq!(refused(LoadParams { gates: ["g", "vdd"], ..group(&[("ma", "g", "g"), ("mb", "y", "vdd")]) }), LoadError::GateOnSource);
        assert_eq!(refused(group(&[("ma", "g", "g"), ("ma", "y", "h")])), LoadError::Duplicate("ma".into()));
        assert_eq!(refused(group(&[("mdummy_left", "g", "g"), ("mb", "y", "h")])), LoadError::Duplicate("mdummy_left".into()));
        assert_eq!(refused(group(&[("ma", "y", "g"), ("mb", "y", "h")])), LoadError::Duplicate("y".into()));
        assert_eq!(refused(group(&[("ma", "vdd", "g"), ("mb", "y", "h")])), LoadError::DrainOnSource("ma".into()));
        assert_eq!(refused(group(&[("ma", "y", "g"), ("mb", "z", "k")])), LoadError::UnknownGate { device: "mb".into(), gate: "k".into() });
        assert_eq!(refused(group(&[("ma", "g", "g"), ("mb", "y", "g")])), LoadError::UnusedGate("h".into()));
        let narrow = LoadParams { unit: Mos::new(MosKind::Pfet.model(), 1_835, 1_000, 2).unwrap(), ..group(&[("ma", "g", "g"), ("mb", "y", "g"), ("mc", "z", "h")]) };
        assert_eq!(refused(narrow), LoadError::NoRoomForBuses { buses: 4, width: 1_835 });
        let enough = LoadParams { unit: Mos::new(MosKind::Pfet.model(), 1_840, 1_000, 2).unwrap(), ..group(&[("ma", "g", "g"), ("mb", "y", "g"), ("mc", "z", "h")]) };
        assert!(load(&enough).is_ok());

        // the middle of a 27.36 um finger lies 14.915 um from the ring's contacts, of a 27.37 um one 14.92 um
        let wide = |width| LoadParams { unit: Mos::new(MosKind::Pfet.model(), width, 1_000, 2).unwrap(), ..group(&[("ma", "g", "g"), ("mb", "y", "h")]) };
        assert!(load(&wide(27_360)).is_ok());
        assert_eq!(refused(wide(27_370)), LoadError::TooWide { width: 27_370, reach: 14_920 });
    }

    #[test]
    fn bad_orders_are_refused() {
        let params = group(&[("ma", "g", "g"), ("mb", "y", "h")]);
        assert_eq!(load_in_order(&params, &["ma", "mb", "mb", "ma", "mc", "ma", "mb", "mb"]).unwrap_err(), LoadError::UnknownInOrder("mc".into()));
        assert_eq!(
            load_in_order(&params, &["ma", "mb", "mb", "ma", "ma", "mb"]).unwrap_err(),
            LoadError::FingersInOrder { device: "ma".into(), placed: 3, fingers: 4 }
        );
        assert!(load_in_order(&params, &["ma", "ma", "ma", "ma", "mb", "mb", "mb", "mb"]).is_ok());
    }

    #[test]
    fn messages_name_what_is_wrong() {
        assert_eq!(LoadError::OddFingers(3).to_string(), "a device of 3 fingers can't be split between the two halves of the row; give an even count");
        assert!(LoadError::NotPfet.to_string().contains("sky130_fd_pr__pfet_01v8"));
        assert!(LoadError::UnknownGate { device: "mb".into(), gate: "k".into() }.to_string().starts_with("mb has gate k"));
        assert!(LoadError::DrainOnSource("ma".into()).to_string().starts_with("the drain of ma is on vdd"));
        assert!(LoadError::TooWide { width: 27_370, reach: 14_920 }.to_string().contains("14920 nm from the contacts of the n-tap ring, over the 14915 nm that Magic checks for LU.3"));
        assert!(LoadError::FingersInOrder { device: "ma".into(), placed: 3, fingers: 4 }.to_string().contains("3 fingers of ma"));
    }
}
