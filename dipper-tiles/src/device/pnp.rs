//! The kit's vertical PNP unit.

use super::tap_contacts;
use crate::cell::{Cell, Device};
use crate::geometry::{bounds, square_array, Point, Rect};
use crate::tech::{rules, DIFF, LI1, LICON, MCON, MET1, NSDM, NWELL, PNP_MARKER, PSDM, TAP};

/// One sky130_fd_pr__pnp_05v5_W3p40L3p40 unit on a square pitch, placed by its lower-left corner.
///
/// The emitter sits in an n-well marked as a PNP, ringed by an n-tap base contact, and the unit's
/// p-tap collector ring runs along the outline, so units abut into a shared collector grid.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct PnpUnit {
    pub origin: Point,
}

impl PnpUnit {
    pub const MODEL: &'static str = "sky130_fd_pr__pnp_05v5_W3p40L3p40";
    pub const PITCH: i64 = 6700;
    pub const EMITTER_SIDE: i64 = 3400;

    const COLLECTOR_WIDTH: i64 = 500;
    const NWELL_INSET: i64 = 750;
    const BASE_OUTER_INSET: i64 = 940;
    const BASE_WIDTH: i64 = 410;
    // The base ring's n-implant and the emitter's p-implant abut halfway between the two
    const IMPLANT_SPLIT_INSET: i64 = 1500;
    const EMITTER_CONTACT_MARGIN: i64 = 300;
    const STRAP_WIDTH: i64 = 500;

    pub fn at(origin: Point) -> PnpUnit {
        PnpUnit { origin }
    }

    fn inset(&self, by: i64) -> Rect {
        Rect::new(by, by, Self::PITCH - by, Self::PITCH - by).translate(self.origin)
    }

    pub fn outline(&self) -> Rect {
        self.inset(0)
    }

    pub fn centre(&self) -> Point {
        self.outline().centre()
    }

    pub fn emitter(&self) -> Rect {
        self.inset((Self::PITCH - Self::EMITTER_SIDE) / 2)
    }

    fn emitter_contacts(&self) -> Vec<Rect> {
        square_array(&self.emitter(), rules::LICON_SIZE, rules::LICON_PITCH, Self::EMITTER_CONTACT_MARGIN)
    }

    /// The li1 pad over the emitter's contacts.
    pub fn emitter_li(&self) -> Rect {
        bounds(&self.emitter_contacts()).expect("the emitter holds contacts").grow(rules::LI_LICON_ENCLOSURE)
    }

    fn emitter_mcons(&self) -> Vec<Rect> {
        square_array(&self.emitter_li(), rules::MCON_SIZE, rules::MCON_PITCH, 0)
    }

    /// The met1 pad over the emitter, drawn only where the emitter is wired on metal.
    pub fn emitter_metal(&self) -> Rect {
        bounds(&self.emitter_mcons()).expect("the emitter pad holds contacts").grow(rules::MET1_MCON_ENCLOSURE)
    }

    pub fn base_ring(&self) -> (Rect, i64) {
        (self.inset(Self::BASE_OUTER_INSET), Self::BASE_WIDTH)
    }

    pub fn collector_ring(&self) -> (Rect, i64) {
        (self.outline(), Self::COLLECTOR_WIDTH)
    }

    pub fn nwell(&self) -> Rect {
        self.inset(Self::NWELL_INSET)
    }

    /// li1 straps that join the base ring to the collector ring, left and right of the emitter.
    pub fn base_collector_straps(&self) -> [Rect; 2] {
        let y = self.centre().y;
        let half = Self::STRAP_WIDTH / 2;
        let (left, right) = (self.origin.x, self.origin.x + Self::PITCH);
        [
            Rect::new(left + Self::COLLECTOR_WIDTH, y - half, left + Self::BASE_OUTER_INSET, y + half),
            Rect::new(right - Self::BASE_OUTER_INSET, y - half, right - Self::COLLECTOR_WIDTH, y + half),
        ]
    }

    /// li1 straps that join the emitter pad to the base ring, above and below the emitter.
    pub fn emitter_base_straps(&self) -> [Rect; 2] {
        let x = self.centre().x;
        let half = Self::STRAP_WIDTH / 2;
        let pad = self.emitter_li();
        let base_inner = self.inset(Self::BASE_OUTER_INSET + Self::BASE_WIDTH);
        [
            Rect::new(x - half, base_inner.y0, x + half, pad.y0),
            Rect::new(x - half, pad.y1, x + half, base_inner.y1),
        ]
    }

    /// Draws the unit into the cell and records it as a device.
    /// With `emitter_metal` false the emitter stays on li1, so metal may pass over it.
    pub fn draw(&self, cell: &mut Cell, name: &str, collector: &str, base: &str, emitter: &str, emitter_metal: bool) {
        let split = self.inset(Self::IMPLANT_SPLIT_INSET);

        // emitter
        cell.draw(DIFF, self.emitter());
        cell.draw(PSDM, split);
        cell.draw_all(LICON, self.emitter_contacts());
        cell.draw(LI1, self.emitter_li());
        if emitter_metal {
            cell.draw_all(MCON, self.emitter_mcons());
            cell.draw(MET1, self.emitter_metal());
        }

        // base: n-well marked as a PNP, n-tap ring
        cell.draw(NWELL, self.nwell());
        cell.draw(PNP_MARKER, self.nwell().grow(100));
        let (base_outline, base_width) = self.base_ring();
        cell.draw_all(TAP, base_outline.ring(base_width));
        cell.draw_all(NSDM, base_outline.grow(rules::IMPLANT_ENCLOSURE).ring(split.x0 - base_outline.x0 + rules::IMPLANT_ENCLOSURE));
        cell.draw_all(LI1, base_outline.ring(base_width));
        cell.draw_all(LICON, tap_contacts(&base_outline, base_width));

        // collector: p-tap ring on the outline, its implant past the tap on both sides; in an array
        // the implants of neighbouring units overlap
        let (collector_outline, collector_width) = self.collector_ring();
        cell.draw_all(TAP, collector_outline.ring(collector_width));
        let implant = collector_outline.grow(rules::IMPLANT_ENCLOSURE);
        cell.draw_all(PSDM, implant.ring(collector_width + 2 * rules::IMPLANT_ENCLOSURE));
        cell.draw_all(LI1, collector_outline.ring(collector_width));
        cell.draw_all(LICON, tap_contacts(&collector_outline, collector_width));

        cell.record(Device {
            name: name.to_string(),
            model: Self::MODEL,
            nets: vec![collector.to_string(), base.to_string(), emitter.to_string()],
            params: Vec::new(),
            centre: self.centre(),
        });
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn emitter_area_is_in_magic_window() {
        let unit = PnpUnit::at(Point::new(0, 0));
        let area_um2 = unit.emitter().area() as f64 * 1e-6;
        assert!((area_um2 - 11.56).abs() < 1e-9, "emitter area {area_um2} um2");
        assert!(area_um2 > 11.55 && area_um2 < 11.57);
    }

    #[test]
    fn collector_implant_runs_past_the_tap_on_both_sides() {
        let mut cell = Cell::new("unit", &["c", "b", "e"]);
        let unit = PnpUnit::at(Point::new(0, 0));
        unit.draw(&mut cell, "q1", "c", "b", "e", true);
        let psdm: Vec<Rect> = cell.shapes().iter().filter(|shape| shape.layer == PSDM).map(|shape| shape.rect).collect();
        let implant = unit.outline().grow(rules::IMPLANT_ENCLOSURE);
        for side in implant.ring(PnpUnit::COLLECTOR_WIDTH + 2 * rules::IMPLANT_ENCLOSURE) {
            assert!(psdm.contains(&side), "collector implant side {side:?} missing");
        }
    }

    #[test]
    fn unit_records_one_device_in_model_order() {
        let mut cell = Cell::new("unit", &["c", "b", "e"]);
        PnpUnit::at(Point::new(0, 0)).draw(&mut cell, "q1", "c", "b", "e", true);
        assert_eq!(cell.devices().len(), 1);
        assert_eq!(cell.devices()[0].nets, ["c", "b", "e"]);
        assert_eq!(cell.devices()[0].centre, Point::new(3350, 3350));
    }
}
