//! The interdigitated differential pair.

use std::fmt;

use super::guard_ring::{GuardRing, Tap, Well};
use crate::cell::Cell;
use crate::device::mos::{bus_height, Head, Row, RowDevice, RowShapes, Slot, BUS, BUS_SPACING};
use crate::device::{Mos, MosKind};
use crate::geometry::{bounds, snap, square_array, Point, Rect};
use crate::tech::{rules, MET1, MET2, VIA1};

#[derive(Debug, PartialEq, Eq)]
pub enum PairError {
    OddFingers(u32),
    NoRoomForBuses { width: i64, least: i64 },
}

impl fmt::Display for PairError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            PairError::OddFingers(fingers) => {
                write!(f, "{fingers} fingers a device can't be ABBA; the pair needs an even count")
            }
            PairError::NoRoomForBuses { width, least } => {
                write!(f, "finger width {width} nm leaves no room for the three drain and tail buses; use {least} nm or more")
            }
        }
    }
}

impl std::error::Error for PairError {}

const RING_GAP: i64 = 500;
const STUB: i64 = 1500;
const TIE: i64 = 500;

/// Least finger width that holds three buses, each tall enough for a via row.
pub fn least_pair_width() -> i64 {
    3 * (rules::VIA1_SIZE + 2 * rules::VIA1_ENCLOSURE + BUS_SPACING)
}

/// The name, bulk net and ring of a pair of this kind.
fn flavour(kind: MosKind) -> (&'static str, &'static str, Tap, Well) {
    match kind {
        MosKind::Nfet => ("dt_nmos_pair", "vss", Tap::P, Well::Ring),
        MosKind::Pfet => ("dt_pmos_pair", "vdd", Tap::N, Well::Filled),
    }
}

/// The ports of a pair, with its bulk net last.
pub fn pair_ports(kind: MosKind) -> [&'static str; 6] {
    ["da", "db", "ga", "gb", "tail", flavour(kind).1]
}

/// dt_nmos_pair (or dt_pmos_pair for a pfet): devices A and B, `fingers` each, in ABBA order on
/// one diffusion with their sources on `tail`. A dummy finger on its own diffusion stands at each
/// end with every terminal on the bulk net, and a guard ring on the bulk net surrounds it all.
///
/// A's gates are contacted above the diffusion and B's below. The drains and the tail leave on
/// met2 buses to the right, `ga` upward and `gb` downward, all past the ring.
pub fn pair(device: &Mos) -> Result<Cell, PairError> {
    if device.fingers % 2 != 0 {
        return Err(PairError::OddFingers(device.fingers));
    }
    let bus = bus_height(device.width / 3).ok_or(PairError::NoRoomForBuses { width: device.width, least: least_pair_width() })?;
    let (name, bulk, tap, well) = flavour(device.kind);
    let mut cell = Cell::new(name, &pair_ports(device.kind));

    // ABBA fingers with a strip on the tail between A and B
    let devices = vec![
        RowDevice { name: "ma", drain: "da", gate: "ga", source: "tail" },
        RowDevice { name: "mb", drain: "db", gate: "gb", source: "tail" },
    ];
    let a = Slot { device: 0, head: Head::Above };
    let b = Slot { device: 1, head: Head::Below };
    let slots: Vec<Slot> = (0..device.fingers / 2).flat_map(|_| [a, b, b, a]).collect();
    let strips: Vec<&str> = (0..=slots.len())
        .map(|index| match (index.checked_sub(1).map(|left| slots[left]), slots.get(index).copied()) {
            (Some(left), Some(right)) if left.device != right.device => "tail",
            (Some(only), _) | (None, Some(only)) => devices[only.device].drain,
            (None, None) => unreachable!("a pair has fingers"),
        })
        .collect();
    let main = Row { kind: device.kind, width: device.width, length: device.length, bulk, devices, slots, strips };
    let drawn = main.draw(&mut cell, Point::new(0, 0));

    // dummies on their own diffusion, tied on met1
    let dummy = |name| Row {
        kind: device.kind,
        width: device.width,
        length: device.length,
        bulk,
        devices: vec![RowDevice { name, drain: bulk, gate: bulk, source: bulk }],
        slots: vec![Slot { device: 0, head: Head::Above }],
        strips: vec![bulk, bulk],
    };
    let left = dummy("mdummy_left");
    let right = dummy("mdummy_right");
    let left_x = -(rules::DIFFTAP_SPACING + left.span());
    let dummies: Vec<RowShapes> = [(left, left_x), (right, main.span() + rules::DIFFTAP_SPACING)]
        .iter()
        .map(|(row, x)| row.draw(&mut cell, Point::new(*x, 0)))
        .collect();
    // One implant over all three diffusions, because the gaps between them are under nsdm.1.
    let diffs = dummies.iter().fold(drawn.diff, |all, shapes| all.union(&shapes.diff));
    cell.draw(device.kind.implant(), diffs.grow(rules::IMPLANT_ENCLOSURE));
    for shapes in &dummies {
        let head = shapes.heads[0];
        cell.draw(MET1, Rect::new(shapes.strips[0].x0, shapes.diff.y1 - TIE, shapes.strips[1].x1, head.y1));
    }

    // gate bars over the heads of each side
    let heads_of = |device: usize| -> Vec<Rect> {
        drawn.heads.iter().zip(&main.slots).filter(|(_, slot)| slot.device == device).map(|(head, _)| *head).collect()
    };
    let ga = bounds(&heads_of(0)).expect("A has fingers");
    let gb = bounds(&heads_of(1)).expect("B has fingers");
    cell.draw(MET1, ga);
    cell.draw(MET1, gb);

    // guard ring on the bulk net
    let contents = dummies.iter().fold(drawn.bounds, |all, shapes| all.union(&shapes.bounds));
    let ring = GuardRing::new(contents.grow(RING_GAP), GuardRing::WIDTH, tap, well, bulk).expect("the default width fits");
    ring.draw(&mut cell);
    ring.pin(&mut cell);
    let middle = drawn.diff.centre().y;
    let (outer_left, outer_right) = (dummies[0].strips[0], dummies[1].strips[1]);
    let reach = ring.width / 2;
    cell.draw(MET1, Rect::new(ring.inner.x0 - reach, middle - TIE / 2, outer_left.x1, middle + TIE / 2));
    cell.draw(MET1, Rect::new(outer_right.x0, middle - TIE / 2, ring.inner.x1 + reach, middle + TIE / 2));

    // drain and tail buses on met2, out to the right past the ring
    let extent = ring.extent();
    let band = snap(device.width / 3);
    for (net, centre) in [("da", drawn.diff.y0 + snap(5 * band / 2)), ("tail", middle), ("db", drawn.diff.y0 + snap(band / 2))] {
        let own: Vec<&Rect> = drawn.strips.iter().zip(&main.strips).filter(|(_, strip)| **strip == net).map(|(metal, _)| metal).collect();
        let y0 = centre - bus / 2;
        let line = Rect::new(own[0].x0, y0, extent.x1 + STUB, y0 + bus);
        cell.draw(MET2, line);
        for strip in own {
            let crossing = Rect::new(strip.x0, line.y0, strip.x1, line.y1);
            cell.draw_all(VIA1, square_array(&crossing, rules::VIA1_SIZE, rules::VIA1_PITCH, rules::VIA1_ENCLOSURE_ALL));
        }
        cell.pin(net, MET2, Rect::new(line.x1 - BUS, line.y0, line.x1, line.y1));
    }

    // gates on met2 risers, ga up and gb down past the ring
    for (net, bar, upward) in [("ga", ga, true), ("gb", gb, false)] {
        let x = bar.centre().x;
        let riser = if upward {
            Rect::new(x - BUS / 2, bar.y0, x + BUS / 2, extent.y1 + STUB)
        } else {
            Rect::new(x - BUS / 2, extent.y0 - STUB, x + BUS / 2, bar.y1)
        };
        cell.draw(MET2, riser);
        let crossing = Rect::new(riser.x0, bar.y0, riser.x1, bar.y1);
        cell.draw_all(VIA1, square_array(&crossing, rules::VIA1_SIZE, rules::VIA1_PITCH, rules::VIA1_ENCLOSURE_ALL));
        let pin = if upward { Rect::new(riser.x0, riser.y1 - BUS, riser.x1, riser.y1) } else { Rect::new(riser.x0, riser.y0, riser.x1, riser.y0 + BUS) };
        cell.pin(net, MET2, pin);
    }

    Ok(cell)
}

/// The op-amp's input pair: four fingers of 15 um by 2 um, so W/L 30 and 120 um2 a device.
pub fn input_pair() -> Mos {
    Mos::new(MosKind::Nfet.model(), 15_000, 2_000, 4).expect("the input pair's size is legal")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::{DIFF, POLY};

    /// Poly shapes that cross a diffusion from edge to edge.
    fn gates(cell: &Cell) -> Vec<Rect> {
        let diffs: Vec<Rect> = cell.shapes().iter().filter(|shape| shape.layer == DIFF).map(|shape| shape.rect).collect();
        let crosses = |poly: &Rect, diff: &Rect| poly.x0 >= diff.x0 && poly.x1 <= diff.x1 && poly.y0 < diff.y0 && poly.y1 > diff.y1;
        cell.shapes()
            .iter()
            .filter(|shape| shape.layer == POLY && diffs.iter().any(|diff| crosses(&shape.rect, diff)))
            .map(|shape| shape.rect)
            .collect()
    }

    #[test]
    fn input_pair_has_the_review_size() {
        let mos = input_pair();
        let ratio = (mos.width * mos.fingers as i64) as f64 / mos.length as f64;
        let area_um2 = (mos.width * mos.length * mos.fingers as i64) as f64 * 1e-6;
        assert_eq!(ratio, 30.0);
        assert!((110.0..=140.0).contains(&area_um2), "{area_um2} um2");
    }

    #[test]
    fn netlist_has_the_requested_sizes() {
        for kind in MosKind::ALL {
            let mos = Mos::new(kind.model(), 15_000, 2_000, 4).unwrap();
            let cell = pair(&mos).unwrap();
            let bulk = pair_ports(kind)[5];
            let by_name = |name: &str| cell.devices().iter().find(|device| device.name == name).unwrap();
            for (name, nets) in [("ma", ["da", "ga", "tail", bulk]), ("mb", ["db", "gb", "tail", bulk])] {
                let device = by_name(name);
                assert_eq!(device.model, kind.model());
                assert_eq!(device.nets, nets);
                assert_eq!(device.params, mos.params());
            }
            for name in ["mdummy_left", "mdummy_right"] {
                let device = by_name(name);
                assert!(device.nets.iter().all(|net| net == bulk), "{name} has a net off {bulk}");
                assert_eq!(device.params[2].1, "1");
            }
            assert_eq!(cell.devices().len(), 4);
        }
    }

    #[test]
    fn both_devices_share_one_centre() {
        for fingers in [2, 4, 6] {
            let cell = pair(&Mos::new(MosKind::Nfet.model(), 2_000, 500, fingers).unwrap()).unwrap();
            let centres: Vec<Point> = cell.devices().iter().take(2).map(|device| device.centre).collect();
            assert_eq!(centres[0], centres[1], "{fingers} fingers");
        }
    }

    #[test]
    fn gates_run_abba_with_a_dummy_at_each_end() {
        let cell = pair(&input_pair()).unwrap();
        let mut fingers = gates(&cell);
        fingers.sort_by_key(|gate| gate.x0);
        assert_eq!(fingers.len(), 10);
        let pitch = input_pair().pitch();
        let steps: Vec<i64> = fingers.windows(2).map(|pair| pair[1].x0 - pair[0].x0).collect();
        assert!(steps[1..8].iter().all(|step| *step == pitch), "{steps:?}");
        assert!(steps[0] > pitch && steps[8] > pitch, "the dummies sit on their own diffusion");
    }

    #[test]
    fn odd_or_narrow_pairs_are_refused() {
        assert_eq!(pair(&Mos::new(MosKind::Nfet.model(), 15_000, 2_000, 3).unwrap()).unwrap_err(), PairError::OddFingers(3));
        let least = least_pair_width();
        assert_eq!(least, 1380);
        assert!(pair(&Mos::new(MosKind::Nfet.model(), least, 150, 2).unwrap()).is_ok());
        let narrow = Mos::new(MosKind::Nfet.model(), least - 5, 150, 2).unwrap();
        assert_eq!(pair(&narrow).unwrap_err(), PairError::NoRoomForBuses { width: least - 5, least });
    }

    #[test]
    fn ports_are_pinned_once_each() {
        for kind in MosKind::ALL {
            let cell = pair(&Mos::new(kind.model(), 15_000, 2_000, 4).unwrap()).unwrap();
            let mut pinned: Vec<&str> = cell.pins().iter().map(|pin| pin.net.as_str()).collect();
            pinned.sort_unstable();
            let mut ports = pair_ports(kind).to_vec();
            ports.sort_unstable();
            assert_eq!(pinned, ports);
        }
    }
}
