//! One straight sky130_fd_pr__res_xhigh_po segment with both heads contacted up to met1.

use std::fmt;

use super::mos::microns;
use crate::cell::{Cell, Device};
use crate::geometry::{bounds, snap, square_array, Point, Rect};
use crate::tech::{rules, LI1, LICON, MCON, MET1, NPC, POLY, POLY_RESISTOR, PSDM, URPM};

/// The kit's fixed widths in nm, each with its own model.
pub const WIDTHS: [(i64, &str); 5] = [
    (350, "sky130_fd_pr__res_xhigh_po_0p35"),
    (690, "sky130_fd_pr__res_xhigh_po_0p69"),
    (1410, "sky130_fd_pr__res_xhigh_po_1p41"),
    (2850, "sky130_fd_pr__res_xhigh_po_2p85"),
    (5730, "sky130_fd_pr__res_xhigh_po_5p73"),
];

/// The generic model that the sizing simulates; each fixed-width model calls it with its own w.
pub const GENERIC_MODEL: &str = "sky130_fd_pr__res_xhigh_po";

/// Shortest body that the kit's generator offers (its lmin).
pub const LENGTH_MIN: i64 = 500;

/// Longest body that we draw, ten times the cells' 20 um segments. A row of the most segments
/// then stays within about ten square millimetres.
pub const LENGTH_MAX: i64 = 200_000;

/// Poly of a head past the body's marker. Magic counts the marker's last 80 nm as head too, and
/// asks 2.16 um of head past the body it extracts.
pub const HEAD: i64 = 2080;
/// The resistor's contacts are slots of one size, 0.19 x 2.0 um (licon.1b and licon.1c).
const SLOT_WIDTH: i64 = 190;
const SLOT_LENGTH: i64 = 2000;
/// licon.2c asks 0.51 um between the long sides; Magic's own slots stand 0.52 um apart.
const SLOT_SPACING: i64 = 520;
/// licon.8a, poly round a slot
const SLOT_ENCLOSURE: i64 = 80;
/// rpm.3, rpm.4 and rpm.5: URPM, p-implant and NPC round the resistor's poly
const URPM_ENCLOSURE: i64 = 200;
const PSDM_ENCLOSURE: i64 = 110;
const NPC_ENCLOSURE: i64 = 95;
/// urpm.1a
pub const URPM_WIDTH_MIN: i64 = 1270;
/// poly.9, a poly resistor to any other poly
pub const SPACING: i64 = 480;

#[derive(Debug, PartialEq, Eq)]
pub enum ResistorError {
    Width(i64),
    Short(i64),
    Long(i64),
    OffGrid { what: &'static str, value: i64 },
}

impl fmt::Display for ResistorError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            ResistorError::Width(width) => {
                let widths: Vec<String> = WIDTHS.iter().map(|(width, _)| microns(*width)).collect();
                write!(f, "width {width} nm is not one of the kit's res_xhigh_po widths ({} um)", widths.join(", "))
            }
            ResistorError::Short(length) => write!(f, "length {length} nm is under the kit's {LENGTH_MIN} nm"),
            ResistorError::Long(length) => write!(f, "length {length} nm is over the {LENGTH_MAX} nm that one segment may have"),
            ResistorError::OffGrid { what, value } => write!(f, "{what} {value} nm is off the {} nm grid", rules::GRID),
        }
    }
}

impl std::error::Error for ResistorError {}

/// A segment: one of the kit's widths and the length of its body, both in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Resistor {
    pub width: i64,
    pub length: i64,
}

/// Nets of a segment in the model's terminal order: the bottom head, the top head, the substrate.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct ResistorNets<'a> {
    pub bottom: &'a str,
    pub top: &'a str,
    pub substrate: &'a str,
}

/// The met1 pad over each head, and everything the segment drew.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct ResistorShapes {
    pub body: Rect,
    pub bottom: Rect,
    pub top: Rect,
    pub bounds: Rect,
}

impl Resistor {
    pub fn new(width: i64, length: i64) -> Result<Resistor, ResistorError> {
        for (what, value) in [("width", width), ("length", length)] {
            if value % rules::GRID != 0 {
                return Err(ResistorError::OffGrid { what, value });
            }
        }
        if !WIDTHS.iter().any(|(kit, _)| *kit == width) {
            return Err(ResistorError::Width(width));
        }
        if length < LENGTH_MIN {
            return Err(ResistorError::Short(length));
        }
        if length > LENGTH_MAX {
            return Err(ResistorError::Long(length));
        }
        Ok(Resistor { width, length })
    }

    pub fn model(&self) -> &'static str {
        WIDTHS.iter().find(|(width, _)| *width == self.width).map(|(_, model)| *model).expect("the width was checked")
    }

    /// Magic extracts each kit width as its own model, with l alone, so that is the form we list.
    /// Its l is the length of the poly.rs marker (66/13), the body that the model card's l means,
    /// and the third terminal is the substrate under the segment.
    pub fn params(&self) -> Vec<(&'static str, String)> {
        vec![("l", microns(self.length))]
    }

    /// Pitch of a row of segments side by side.
    pub fn pitch(&self) -> i64 {
        self.width + SPACING
    }

    /// Poly from the end of one head to the end of the other.
    pub fn span(&self) -> i64 {
        self.length + 2 * HEAD
    }

    /// Contact slots across a head, as many as fit at Magic's spacing.
    fn slots(&self, centre_x: i64, y0: i64) -> Vec<Rect> {
        let room = self.width - 2 * SLOT_ENCLOSURE;
        let count = (room - SLOT_WIDTH) / (SLOT_WIDTH + SLOT_SPACING) + 1;
        let span = count * SLOT_WIDTH + (count - 1) * SLOT_SPACING;
        let x0 = centre_x - snap(span / 2);
        (0..count)
            .map(|index| {
                let x = x0 + index * (SLOT_WIDTH + SLOT_SPACING);
                Rect::new(x, y0, x + SLOT_WIDTH, y0 + SLOT_LENGTH)
            })
            .collect()
    }

    /// Draws the segment upright with its body's lower-left corner at the origin, and records it.
    pub fn draw(&self, cell: &mut Cell, origin: Point, name: &str, nets: ResistorNets) -> ResistorShapes {
        let body = Rect::new(origin.x, origin.y, origin.x + self.width, origin.y + self.length);
        let poly = Rect::new(body.x0, body.y0 - HEAD, body.x1, body.y1 + HEAD);
        cell.draw(POLY, poly);
        cell.draw(POLY_RESISTOR, body);
        cell.draw(NPC, poly.grow(NPC_ENCLOSURE));
        cell.draw(PSDM, poly.grow(PSDM_ENCLOSURE));
        let urpm = poly.grow(URPM_ENCLOSURE);
        let widen = ((URPM_WIDTH_MIN - urpm.width()).max(0) + 2 * rules::GRID - 1) / (2 * rules::GRID) * rules::GRID;
        let urpm = Rect::new(urpm.x0 - widen, urpm.y0, urpm.x1 + widen, urpm.y1);
        cell.draw(URPM, urpm);

        // heads: slots, li1 over them, mcon and a met1 pad
        let centre_x = body.centre().x;
        let mut pads = Vec::new();
        for slot_y0 in [poly.y0 + SLOT_ENCLOSURE, body.y1] {
            let slots = self.slots(centre_x, slot_y0);
            let li = bounds(&slots).expect("a head holds a slot").grow(rules::LI_LICON_ENCLOSURE);
            let mcons = square_array(&li, rules::MCON_SIZE, rules::MCON_PITCH, 0);
            let pad = bounds(&mcons).expect("a head pad holds a contact").grow(rules::MET1_MCON_ENCLOSURE);
            cell.draw_all(LICON, slots);
            cell.draw(LI1, li);
            cell.draw_all(MCON, mcons);
            cell.draw(MET1, pad);
            pads.push(pad);
        }

        cell.record(Device {
            name: name.to_string(),
            model: self.model(),
            nets: [nets.bottom, nets.top, nets.substrate].iter().map(|net| net.to_string()).collect(),
            params: self.params(),
            centre: body.centre(),
        });
        ResistorShapes { body, bottom: pads[0], top: pads[1], bounds: urpm.union(&poly.grow(PSDM_ENCLOSURE)) }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::Layer;

    const NETS: ResistorNets = ResistorNets { bottom: "a", top: "b", substrate: "vss" };

    fn drawn(width: i64, length: i64) -> (Cell, ResistorShapes) {
        let mut cell = Cell::new("segment", &["a", "b", "vss"]);
        let shapes = Resistor::new(width, length).unwrap().draw(&mut cell, Point::new(0, 0), "r0", NETS);
        (cell, shapes)
    }

    fn on(cell: &Cell, layer: Layer) -> Vec<Rect> {
        cell.shapes().iter().filter(|shape| shape.layer == layer).map(|shape| shape.rect).collect()
    }

    #[test]
    fn bad_parameters_are_refused() {
        assert_eq!(Resistor::new(1400, 20_000), Err(ResistorError::Width(1400)));
        assert_eq!(Resistor::new(0, 20_000), Err(ResistorError::Width(0)));
        assert_eq!(Resistor::new(1410, 20_002), Err(ResistorError::OffGrid { what: "length", value: 20_002 }));
        assert_eq!(Resistor::new(1411, 20_000), Err(ResistorError::OffGrid { what: "width", value: 1411 }));
        assert_eq!(Resistor::new(1410, 495), Err(ResistorError::Short(495)));
        assert_eq!(Resistor::new(1410, 200_005), Err(ResistorError::Long(200_005)));
        assert!(Resistor::new(1410, 200_000).is_ok());
        assert!(Resistor::new(1410, 500).is_ok());
        for (width, _) in WIDTHS {
            assert!(Resistor::new(width, 20_000).is_ok(), "{width}");
        }
    }

    #[test]
    fn messages_name_the_value_and_the_kit() {
        assert_eq!(
            ResistorError::Width(1400).to_string(),
            "width 1400 nm is not one of the kit's res_xhigh_po widths (0.35, 0.69, 1.41, 2.85, 5.73 um)"
        );
        assert_eq!(ResistorError::OffGrid { what: "length", value: 20_002 }.to_string(), "length 20002 nm is off the 5 nm grid");
    }

    #[test]
    fn each_width_has_its_model_and_the_body_length() {
        let resistor = Resistor::new(2850, 20_000).unwrap();
        assert_eq!(resistor.model(), "sky130_fd_pr__res_xhigh_po_2p85");
        assert_eq!(resistor.params(), [("l", "20".to_string())]);
        assert_eq!(Resistor::new(350, 1_005).unwrap().params(), [("l", "1.005".to_string())]);
        assert!(WIDTHS.iter().all(|(_, model)| model.starts_with(GENERIC_MODEL)));
    }

    #[test]
    fn marker_is_the_body_and_the_heads_are_long_enough() {
        let (cell, shapes) = drawn(1410, 20_000);
        assert_eq!(on(&cell, POLY_RESISTOR), [Rect::new(0, 0, 1410, 20_000)]);
        assert_eq!(on(&cell, POLY), [Rect::new(0, -HEAD, 1410, 20_000 + HEAD)]);
        assert_eq!(HEAD + 80, 2160, "Magic's head past the body it extracts");
        assert_eq!(shapes.body.centre(), Point::new(705, 10_000));
        assert_eq!(cell.devices()[0].nets, ["a", "b", "vss"]);
        assert_eq!(cell.devices()[0].centre, Point::new(705, 10_000));
        assert!(shapes.bottom.y1 < 0 && shapes.top.y0 > 20_000, "the pads stay off the body");
    }

    #[test]
    fn slots_fit_each_width_and_stay_on_the_grid() {
        for ((width, _), count) in WIDTHS.iter().zip([1, 1, 2, 4, 8]) {
            let (cell, _) = drawn(*width, 10_000);
            let slots = on(&cell, LICON);
            assert_eq!(slots.len(), 2 * count, "{width}");
            for slot in &slots {
                assert_eq!((slot.width(), slot.height()), (SLOT_WIDTH, SLOT_LENGTH));
                assert!(slot.x0 >= SLOT_ENCLOSURE && slot.x1 <= width - SLOT_ENCLOSURE, "{width}: {slot:?}");
            }
            assert!(cell.shapes().iter().all(|shape| [shape.rect.x0, shape.rect.x1, shape.rect.y0, shape.rect.y1].iter().all(|v| v % rules::GRID == 0)));
            let urpm = on(&cell, URPM)[0];
            assert!(urpm.width() >= URPM_WIDTH_MIN, "{width}: {urpm:?}");
        }
    }
}
