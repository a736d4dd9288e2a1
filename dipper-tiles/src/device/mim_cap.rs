//! sky130_fd_pr__cap_mim_m3_1: a capm plate on a met3 bottom plate, its top plate cut to met4.

use std::fmt;

use super::mos::microns;
use crate::cell::{Cell, Device};
use crate::geometry::{bounds, square_array, Point, Rect};
use crate::tech::{rules, CAPM, MET3, MET4, VIA3};

/// camimc and cpmimc of the kit's typical r+c corner, in fF/um² and fF/um.
pub const AREA_CAPACITANCE: f64 = 2.00;
pub const PERIMETER_CAPACITANCE: f64 = 0.19;
/// m3_dw of the kit's r+c model parameters, which its MIM card adds to both w and l.
pub const EDGE_BIAS: i64 = -25;

#[derive(Debug, PartialEq, Eq)]
pub enum MimError {
    Zero(&'static str),
    OffGrid { what: &'static str, value: i64 },
    Small { what: &'static str, value: i64 },
    Large { what: &'static str, value: i64 },
}

impl fmt::Display for MimError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            MimError::Zero(what) => write!(f, "{what} is zero; a MIM plate needs a size"),
            MimError::OffGrid { what, value } => write!(f, "{what} {value} nm is off the {} nm grid", rules::GRID),
            MimError::Small { what, value } => write!(f, "{what} {value} nm is under the kit's {} nm", MimCap::LEAST),
            MimError::Large { what, value } => {
                write!(f, "{what} {value} nm is over the kit's {} nm; use an array of smaller units", MimCap::MOST)
            }
        }
    }
}

impl std::error::Error for MimError {}

/// One MIM plate: `width` along x and `length` along y, both of the capm layer.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MimCap {
    pub width: i64,
    pub length: i64,
}

/// What a plate drew, for the wiring around it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MimShapes {
    pub plate: Rect,
    pub top: Rect,
    pub bottom: Rect,
}

impl MimCap {
    pub const MODEL: &'static str = "sky130_fd_pr__cap_mim_m3_1";
    /// The range of w and l that the kit's Magic PCell of cap_mim_m3_1 offers. capm.1 alone would
    /// allow 1 um, but the card is fitted to the PCell's plates.
    pub const LEAST: i64 = 2000;
    pub const MOST: i64 = 30_000;

    pub fn new(width: i64, length: i64) -> Result<MimCap, MimError> {
        for (what, value) in [("plate width", width), ("plate length", length)] {
            if value == 0 {
                return Err(MimError::Zero(what));
            }
            if value % rules::GRID != 0 {
                return Err(MimError::OffGrid { what, value });
            }
            if value < Self::LEAST {
                return Err(MimError::Small { what, value });
            }
            if value > Self::MOST {
                return Err(MimError::Large { what, value });
            }
        }
        Ok(MimCap { width, length })
    }

    pub fn square(side: i64) -> Result<MimCap, MimError> {
        MimCap::new(side, side)
    }

    /// Capacitance in fF at the typical corner, as the kit's card computes it.
    pub fn capacitance(&self) -> f64 {
        let width = (self.width + EDGE_BIAS) as f64 / 1000.0;
        let length = (self.length + EDGE_BIAS) as f64 / 1000.0;
        AREA_CAPACITANCE * width * length + PERIMETER_CAPACITANCE * 2.0 * (width + length)
    }

    /// The side on the grid of the square plate whose capacitance comes nearest the given one
    /// in fF. The side is not checked against the kit's range.
    pub fn square_side_for(femtofarads: f64) -> i64 {
        let (area, perimeter) = (AREA_CAPACITANCE, PERIMETER_CAPACITANCE);
        let effective = (-4.0 * perimeter + (16.0 * perimeter * perimeter + 4.0 * area * femtofarads.max(0.0)).sqrt()) / (2.0 * area);
        let nanometres = (effective * 1000.0) as i64 - EDGE_BIAS;
        let below = nanometres.div_euclid(rules::GRID) * rules::GRID;
        let error = |side: i64| (MimCap { width: side, length: side }.capacitance() - femtofarads).abs();
        [below, below + rules::GRID].into_iter().min_by(|a, b| error(*a).total_cmp(&error(*b))).unwrap()
    }

    /// Instance parameters in the kit's microns.
    pub fn params(&self) -> Vec<(&'static str, String)> {
        vec![("w", microns(self.width)), ("l", microns(self.length))]
    }

    /// Draws the plate with its lower-left corner at the origin and records the device, top
    /// plate first as the card and Magic's extraction list it. Via3 fills the plate, so the top
    /// plate's own resistance stays small.
    pub fn draw(&self, cell: &mut Cell, origin: Point, name: &str, top: &str, bottom: &str) -> MimShapes {
        let plate = Rect::new(origin.x, origin.y, origin.x + self.width, origin.y + self.length);
        let bottom_metal = plate.grow(rules::MET3_CAPM_ENCLOSURE);
        cell.draw(MET3, bottom_metal);
        cell.draw(CAPM, plate);

        let cuts = square_array(&plate.grow(-rules::CAPM_VIA3_ENCLOSURE), rules::VIA3_SIZE, rules::VIA3_PITCH, 0);
        let top_metal = bounds(&cuts).expect("the least plate holds cuts").grow(rules::MET4_VIA3_ENCLOSURE);
        cell.draw_all(VIA3, cuts);
        cell.draw(MET4, top_metal);

        cell.record(Device {
            name: name.to_string(),
            model: Self::MODEL,
            nets: vec![top.to_string(), bottom.to_string()],
            params: self.params(),
            centre: plate.centre(),
        });
        MimShapes { plate, top: top_metal, bottom: bottom_metal }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::Layer;

    fn layer(cell: &Cell, layer: Layer) -> Vec<Rect> {
        cell.shapes().iter().filter(|shape| shape.layer == layer).map(|shape| shape.rect).collect()
    }

    #[test]
    fn sizes_past_each_limit_are_refused() {
        assert_eq!(MimCap::new(1995, 5000), Err(MimError::Small { what: "plate width", value: 1995 }));
        assert_eq!(MimCap::new(5000, 1995), Err(MimError::Small { what: "plate length", value: 1995 }));
        assert!(MimCap::new(2000, 2000).is_ok());
        assert!(MimCap::new(30_000, 30_000).is_ok());
        assert_eq!(MimCap::new(30_005, 5000), Err(MimError::Large { what: "plate width", value: 30_005 }));
        assert_eq!(MimCap::new(5000, 30_005), Err(MimError::Large { what: "plate length", value: 30_005 }));
        assert_eq!(MimCap::new(5002, 5000), Err(MimError::OffGrid { what: "plate width", value: 5002 }));
        assert_eq!(MimCap::new(0, 5000), Err(MimError::Zero("plate width")));
        assert_eq!(MimCap::new(5000, 0), Err(MimError::Zero("plate length")));
        assert_eq!(MimCap::new(-5000, 5000), Err(MimError::Small { what: "plate width", value: -5000 }));
    }

    #[test]
    fn messages_name_the_value_and_the_limit() {
        assert_eq!(MimError::Small { what: "plate width", value: 1995 }.to_string(), "plate width 1995 nm is under the kit's 2000 nm");
        assert_eq!(MimError::OffGrid { what: "plate length", value: 5002 }.to_string(), "plate length 5002 nm is off the 5 nm grid");
        assert!(MimError::Large { what: "plate width", value: 30_005 }.to_string().starts_with("plate width 30005 nm is over the kit's 30000 nm"));
    }

    #[test]
    fn capacitance_follows_the_card() {
        // 10 um square: wc = lc = 9.975 um, 2.00 * 9.975² + 0.19 * 2 * 19.95 = 199.00125 + 7.581 fF
        let plate = MimCap::square(10_000).unwrap();
        assert!((plate.capacitance() - 206.58225).abs() < 1e-9, "{}", plate.capacitance());
        // a longer plate adds only its area and edges, whichever side is longer
        let wide = MimCap::new(20_000, 10_000).unwrap().capacitance();
        let tall = MimCap::new(10_000, 20_000).unwrap().capacitance();
        assert_eq!(wide, tall);
    }

    #[test]
    fn square_side_comes_nearest_on_the_grid() {
        for side in [2000, 2005, 12_345, 28_705, 30_000] {
            let capacitance = MimCap::square(side).unwrap().capacitance();
            assert_eq!(MimCap::square_side_for(capacitance), side);
            // a little under or over still lands on the nearer grid point
            assert_eq!(MimCap::square_side_for(capacitance - 0.001), side);
            assert_eq!(MimCap::square_side_for(capacitance + 0.001), side);
        }
        let between = (MimCap::square(28_700).unwrap().capacitance() + MimCap::square(28_705).unwrap().capacitance()) / 2.0;
        assert_eq!(MimCap::square_side_for(between - 0.01), 28_700);
        assert_eq!(MimCap::square_side_for(between + 0.01), 28_705);
    }

    #[test]
    fn plate_is_enclosed_and_cut_to_met4() {
        let mut cell = Cell::new("plate", &["top", "bottom"]);
        let shapes = MimCap::new(5000, 3000).unwrap().draw(&mut cell, Point::new(0, 0), "c1", "top", "bottom");
        assert_eq!(shapes.plate, Rect::new(0, 0, 5000, 3000));
        assert_eq!(shapes.bottom, shapes.plate.grow(rules::MET3_CAPM_ENCLOSURE));
        let cuts = layer(&cell, VIA3);
        assert_eq!(cuts.len(), 12 * 7);
        for cut in &cuts {
            assert!(shapes.plate.grow(-rules::CAPM_VIA3_ENCLOSURE).contains(cut), "{cut:?}");
            assert!(shapes.top.grow(-rules::MET4_VIA3_ENCLOSURE).contains(cut), "{cut:?}");
        }
        let device = &cell.devices()[0];
        assert_eq!(device.nets, ["top", "bottom"]);
        assert_eq!(device.params, [("w", "5".to_string()), ("l", "3".to_string())]);
        assert!(cell.shapes().iter().all(|shape| [shape.rect.x0, shape.rect.x1, shape.rect.y0, shape.rect.y1].iter().all(|v| v % rules::GRID == 0)));
    }
}
