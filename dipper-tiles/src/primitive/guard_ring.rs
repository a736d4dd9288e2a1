//! Closed tap rings, strapped on li1 and met1: p-tap in the substrate or n-tap in an n-well.

use std::fmt;

use crate::cell::Cell;
use crate::device::tap_contacts;
use crate::geometry::{square_ring, Point, Rect};
use crate::tech::{rules, LI1, LICON, MCON, MET1, NSDM, NWELL, PSDM, TAP};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Tap {
    P,
    N,
}

/// How far an n-tap ring's well reaches: under the ring only, or over everything it encloses.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Well {
    Ring,
    Filled,
}

#[derive(Debug, PartialEq, Eq)]
pub enum RingError {
    Narrow { width: i64, least: i64 },
    OffGrid(i64),
}

impl fmt::Display for RingError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            RingError::Narrow { width, least } => write!(f, "guard ring width {width} nm is under {least} nm"),
            RingError::OffGrid(width) => write!(f, "guard ring width {width} nm is off the {} nm grid", rules::GRID),
        }
    }
}

impl std::error::Error for RingError {}

/// A ring whose tap lies just outside `inner`.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct GuardRing<'a> {
    pub inner: Rect,
    pub width: i64,
    pub tap: Tap,
    pub well: Well,
    pub net: &'a str,
}

impl<'a> GuardRing<'a> {
    pub const WIDTH: i64 = 500;

    pub fn new(inner: Rect, width: i64, tap: Tap, well: Well, net: &'a str) -> Result<GuardRing<'a>, RingError> {
        if width % rules::GRID != 0 {
            return Err(RingError::OffGrid(width));
        }
        let contact = rules::LICON_SIZE + 2 * rules::TAP_LICON_ENCLOSURE;
        let least = match (tap, well) {
            (Tap::N, Well::Ring) => contact.max(rules::NWELL_WIDTH - 2 * rules::NWELL_ENCLOSURE),
            _ => contact,
        };
        if width < least {
            return Err(RingError::Narrow { width, least });
        }
        Ok(GuardRing { inner, width, tap, well, net })
    }

    /// The tap's outer edge.
    pub fn outer(&self) -> Rect {
        self.inner.grow(self.width)
    }

    /// Everything the ring draws, implant and well included.
    pub fn extent(&self) -> Rect {
        match self.tap {
            Tap::P => self.outer().grow(rules::IMPLANT_ENCLOSURE),
            Tap::N => self.outer().grow(rules::NWELL_ENCLOSURE),
        }
    }

    pub fn draw(&self, cell: &mut Cell) {
        let outer = self.outer();
        let sides = outer.ring(self.width);

        // tap, implant, well
        let implant = match self.tap {
            Tap::P => PSDM,
            Tap::N => NSDM,
        };
        cell.draw_all(TAP, sides);
        cell.draw_all(implant, outer.grow(rules::IMPLANT_ENCLOSURE).ring(self.width + 2 * rules::IMPLANT_ENCLOSURE));
        if self.tap == Tap::N {
            let well = outer.grow(rules::NWELL_ENCLOSURE);
            match self.well {
                Well::Ring => cell.draw_all(NWELL, well.ring(self.width + 2 * rules::NWELL_ENCLOSURE)),
                Well::Filled => cell.draw(NWELL, well),
            }
        }

        // li1 and met1 straps
        cell.draw_all(LICON, tap_contacts(&outer, self.width));
        cell.draw_all(LI1, sides);
        cell.draw_all(MCON, square_ring(&outer, self.width, rules::MCON_SIZE, rules::MCON_PITCH, rules::MET1_MCON_ENCLOSURE));
        cell.draw_all(MET1, sides);
    }

    /// Labels the ring's net on a square of its met1, halfway up the left side.
    pub fn pin(&self, cell: &mut Cell) -> Rect {
        let outer = self.outer();
        let centre = Point::new(outer.x0 + self.width / 2, outer.centre().y);
        let pad = Rect::centred(centre, self.width, self.width);
        cell.pin(self.net, MET1, pad);
        pad
    }
}

/// The ports of dt_guard_ring.
pub const GUARD_RING_PORTS: [&str; 2] = ["vdd", "vss"];

/// Side of the empty core of dt_guard_ring.
pub const GUARD_RING_CORE: i64 = 10_000;

/// dt_guard_ring: a p-tap ring on `vss` around an empty 10 x 10 um core, inside an n-tap ring on
/// `vdd` in its own ring of n-well.
pub fn guard_ring_cell() -> Cell {
    let mut cell = Cell::new("dt_guard_ring", &GUARD_RING_PORTS);
    let core = Rect::new(0, 0, GUARD_RING_CORE, GUARD_RING_CORE);
    let inner = GuardRing::new(core, GuardRing::WIDTH, Tap::P, Well::Ring, "vss").expect("the default width fits");
    let between = 1000;
    let outer = GuardRing::new(inner.outer().grow(between), GuardRing::WIDTH, Tap::N, Well::Ring, "vdd").expect("the default width fits");
    for ring in [&inner, &outer] {
        ring.draw(&mut cell);
        ring.pin(&mut cell);
    }
    cell
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::Layer;

    fn area(cell: &Cell, layer: Layer) -> i64 {
        cell.shapes().iter().filter(|shape| shape.layer == layer).map(|shape| shape.rect.area()).sum()
    }

    #[test]
    fn narrow_or_off_grid_rings_are_refused() {
        let core = Rect::new(0, 0, 1000, 1000);
        assert_eq!(GuardRing::new(core, 405, Tap::P, Well::Ring, "vss"), Err(RingError::Narrow { width: 405, least: 410 }));
        assert!(GuardRing::new(core, 410, Tap::P, Well::Ring, "vss").is_ok());
        assert_eq!(GuardRing::new(core, 475, Tap::N, Well::Ring, "vdd"), Err(RingError::Narrow { width: 475, least: 480 }));
        assert!(GuardRing::new(core, 480, Tap::N, Well::Ring, "vdd").is_ok());
        assert!(GuardRing::new(core, 410, Tap::N, Well::Filled, "vdd").is_ok());
        assert_eq!(GuardRing::new(core, 502, Tap::P, Well::Ring, "vss"), Err(RingError::OffGrid(502)));
    }

    #[test]
    fn cell_has_two_closed_rings_and_their_labels() {
        let cell = guard_ring_cell();
        let nets: Vec<&str> = cell.pins().iter().map(|pin| pin.net.as_str()).collect();
        assert_eq!(nets, ["vss", "vdd"]);
        assert!(cell.devices().is_empty());

        // Four full-length sides a ring, so the summed area counts each corner twice.
        let sides = |inner: i64| 4 * (inner + 2 * 500) * 500;
        assert_eq!(area(&cell, TAP), sides(10_000) + sides(10_000 + 2 * 500 + 2 * 1000));
        assert_eq!(cell.bounds(), Some(Rect::new(0, 0, 10_000, 10_000).grow(500 + 1000 + 500 + rules::NWELL_ENCLOSURE)));
    }

    #[test]
    fn n_ring_well_covers_only_the_ring_unless_filled() {
        let inner = Rect::new(0, 0, 4000, 4000);
        for (well, expected) in [(Well::Ring, 4 * 5360 * 860), (Well::Filled, 5360 * 5360)] {
            let mut cell = Cell::new("ring", &["vdd"]);
            GuardRing::new(inner, 500, Tap::N, well, "vdd").unwrap().draw(&mut cell);
            let well_area: i64 = area(&cell, NWELL);
            assert_eq!(well_area, expected, "{well:?}");
        }
    }
}
