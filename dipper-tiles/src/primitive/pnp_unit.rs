//! A single PNP unit in its own guard ring, the reference's Q3.

use super::guard_ring::{GuardRing, Tap, Well};
use super::pnp_array::{bridge_to_guard, emitter_exit, Exit, PnpArrayParams};
use crate::cell::Cell;
use crate::device::PnpUnit;
use crate::geometry::{Point, Rect};
use crate::tech::LI1;

/// Names of the unit's ports.
pub const PNP_UNIT_PORTS: [&str; 2] = ["e", "vss"];

/// dt_pnp_unit: one sky130_fd_pr__pnp_05v5_W3p40L3p40 with its collector ring, inside a p-tap
/// guard ring at the same gap and width as the array's. Base and collector are on `vss`.
pub fn pnp_unit() -> Cell {
    let params = PnpArrayParams::default();
    let mut cell = Cell::new("dt_pnp_unit", &PNP_UNIT_PORTS);
    let unit = PnpUnit::at(Point::new(0, 0));
    unit.draw(&mut cell, "q3", "vss", "vss", "e", true);
    cell.draw_all(LI1, unit.base_collector_straps());

    // guard ring
    let outline = unit.outline();
    let ring = GuardRing::new(outline.grow(params.guard_gap), params.guard_width, Tap::P, Well::Ring, "vss")
        .expect("the array's ring width holds a contact");
    ring.draw(&mut cell);
    let guard: Rect = ring.outer();
    bridge_to_guard(&mut cell, &outline, &guard, 1);

    // ports: the emitter down on met2, vss on the ring's left side
    emitter_exit(&mut cell, "e", unit.centre(), &guard, Exit::Down);
    ring.pin(&mut cell);
    cell
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::primitive::pnp_array::{centroid_offsets, check_centroids};
    use crate::tech::{rules, MET1, MET2, TAP};

    #[test]
    fn one_unit_with_emitter_on_its_port() {
        let cell = pnp_unit();
        assert_eq!(cell.name(), "dt_pnp_unit");
        assert_eq!(cell.devices().len(), 1);
        let device = &cell.devices()[0];
        assert_eq!(device.model, PnpUnit::MODEL);
        assert_eq!(device.nets, ["vss", "vss", "e"]);
    }

    #[test]
    fn emitter_sits_at_the_unit_centre() {
        let cell = pnp_unit();
        let centre = Point::new(PnpUnit::PITCH / 2, PnpUnit::PITCH / 2);
        let offsets = centroid_offsets(&cell, centre, &["e"]);
        assert_eq!(offsets, vec![("e".to_string(), 0.0)]);
        assert!(check_centroids(&offsets, 5.0).is_ok());
    }

    #[test]
    fn pins_lie_outside_the_unit() {
        let cell = pnp_unit();
        let pins: Vec<(&str, _)> = cell.pins().iter().map(|pin| (pin.net.as_str(), pin.layer)).collect();
        assert_eq!(pins, [("e", MET2), ("vss", MET1)]);
        let guard = Rect::new(0, 0, PnpUnit::PITCH, PnpUnit::PITCH).grow(1000 + 500);
        let emitter = cell.pins()[0].rect;
        assert!(emitter.y1 < guard.y0, "emitter pin {emitter:?} is not below the ring {guard:?}");
        assert_eq!(cell.pins()[1].rect.x0, guard.x0);
    }

    #[test]
    fn guard_ring_is_closed_at_the_array_gap() {
        // the unit's collector ring and the guard ring, four sides each
        let cell = pnp_unit();
        let taps: Vec<Rect> = cell.shapes().iter().filter(|shape| shape.layer == TAP).map(|shape| shape.rect).collect();
        let guard = Rect::new(0, 0, PnpUnit::PITCH, PnpUnit::PITCH).grow(1000 + 500);
        for side in guard.ring(500) {
            assert!(taps.contains(&side), "guard ring side {side:?} missing");
        }
        let outline = cell.bounds().unwrap();
        assert_eq!((outline.x0, outline.x1), (guard.x0 - rules::IMPLANT_ENCLOSURE, guard.x1 + rules::IMPLANT_ENCLOSURE));
        assert_eq!(outline.y0, guard.y0 - 1500);
    }
}
