//! A MIM capacitor of equal plates in parallel, drawn on met3 and met4 only.

use std::fmt;

use crate::cell::Cell;
use crate::device::mim_cap::MimShapes;
use crate::device::{MimCap, MimError};
use crate::geometry::{Point, Rect};
use crate::tech::{MET3, MET4};

#[derive(Debug, PartialEq, Eq)]
pub enum MimCapError {
    NoCapacitance(i64),
    UnderLeast { femtofarads: i64 },
    UnderOneUnit { femtofarads: i64, unit: MimCap },
    TooManyUnits(u64),
    NoUnits,
    Unit(MimError),
}

impl fmt::Display for MimCapError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            MimCapError::NoCapacitance(femtofarads) => write!(f, "capacitance {femtofarads} fF is not above zero"),
            MimCapError::UnderLeast { femtofarads } => write!(
                f,
                "capacitance {femtofarads} fF is under the kit's least plate, {:.2} fF for {} nm square",
                least_plate().capacitance(),
                MimCap::LEAST
            ),
            MimCapError::UnderOneUnit { femtofarads, unit } => write!(
                f,
                "capacitance {femtofarads} fF is under half a unit of {} x {} nm ({:.2} fF)",
                unit.width,
                unit.length,
                unit.capacitance()
            ),
            MimCapError::TooManyUnits(count) => write!(f, "{count} units are over the {MOST_UNITS} that one capacitor may have"),
            MimCapError::NoUnits => write!(f, "a capacitor needs at least one unit"),
            MimCapError::Unit(error) => write!(f, "unit: {error}"),
        }
    }
}

impl std::error::Error for MimCapError {}

/// Extracting 256 MIM units takes signoff minutes, so larger arrays are refused.
pub const MOST_UNITS: u64 = 256;

/// capm.2a asks 840 nm between plates. With 1.5 um each plate's own 140 nm of met3 also keeps
/// capm.2b's 1.2 um, so the array passes whether or not the bottom plates are joined.
const UNIT_GAP: i64 = 1500;
const STRAP: i64 = 2000;
/// How far each pin's tab reaches out of the bottom plate.
const TAB: i64 = 1000;

fn least_plate() -> MimCap {
    MimCap { width: MimCap::LEAST, length: MimCap::LEAST }
}

/// `count` equal units, row by row from the bottom left, in rows of `columns()` units.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct MimCapParams<'a> {
    pub name: &'a str,
    pub unit: MimCap,
    pub count: u32,
}

impl<'a> MimCapParams<'a> {
    /// The fewest square units within the kit's range, each of the side that comes nearest the
    /// capacitance in fF.
    pub fn for_capacitance(name: &'a str, femtofarads: i64) -> Result<MimCapParams<'a>, MimCapError> {
        if femtofarads <= 0 {
            return Err(MimCapError::NoCapacitance(femtofarads));
        }
        let target = femtofarads as f64;
        if target < least_plate().capacitance() {
            return Err(MimCapError::UnderLeast { femtofarads });
        }
        let largest = MimCap { width: MimCap::MOST, length: MimCap::MOST }.capacitance();
        let count = (target / largest).ceil() as u64;
        if count > MOST_UNITS {
            return Err(MimCapError::TooManyUnits(count));
        }
        let side = MimCap::square_side_for(target / count as f64).clamp(MimCap::LEAST, MimCap::MOST);
        let unit = MimCap::square(side).map_err(MimCapError::Unit)?;
        Ok(MimCapParams { name, unit, count: count as u32 })
    }

    /// As many units of the given plate as come nearest the capacitance in fF.
    pub fn with_unit(name: &'a str, unit: MimCap, femtofarads: i64) -> Result<MimCapParams<'a>, MimCapError> {
        let unit = MimCap::new(unit.width, unit.length).map_err(MimCapError::Unit)?;
        if femtofarads <= 0 {
            return Err(MimCapError::NoCapacitance(femtofarads));
        }
        let count = (femtofarads as f64 / unit.capacitance()).round() as u64;
        if count == 0 {
            return Err(MimCapError::UnderOneUnit { femtofarads, unit });
        }
        if count > MOST_UNITS {
            return Err(MimCapError::TooManyUnits(count));
        }
        Ok(MimCapParams { name, unit, count: count as u32 })
    }

    /// `count` square units that together come nearest the capacitance in fF.
    pub fn in_units(name: &'a str, femtofarads: i64, count: u32) -> Result<MimCapParams<'a>, MimCapError> {
        if femtofarads <= 0 {
            return Err(MimCapError::NoCapacitance(femtofarads));
        }
        if count == 0 {
            return Err(MimCapError::NoUnits);
        }
        if count as u64 > MOST_UNITS {
            return Err(MimCapError::TooManyUnits(count as u64));
        }
        let side = MimCap::square_side_for(femtofarads as f64 / count as f64);
        let unit = MimCap::square(side).map_err(MimCapError::Unit)?;
        Ok(MimCapParams { name, unit, count })
    }

    /// Total capacitance in fF at the typical corner.
    pub fn capacitance(&self) -> f64 {
        self.count as f64 * self.unit.capacitance()
    }

    /// Units in a row: the least count whose square holds them all.
    pub fn columns(&self) -> u32 {
        (1..=self.count.max(1)).find(|columns| columns * columns >= self.count).unwrap_or(1)
    }

    pub fn rows(&self) -> u32 {
        self.count.div_ceil(self.columns())
    }
}

/// The ports of every MIM capacitor.
pub const MIM_CAP_PORTS: [&str; 2] = ["top", "bottom"];

/// The op-amp's compensation capacitor, dt_mim_cap.
pub const REFERENCE_MIM_CAP_FF: i64 = 16_700;

pub fn reference_mim_cap() -> MimCapParams<'static> {
    MimCapParams::for_capacitance("dt_mim_cap", REFERENCE_MIM_CAP_FF).expect("16.7 pF fits the kit's plates")
}

/// Plates of the capacitor drawn as a strip as wide as dt_pmos_mirror, for the reference's floorplan.
pub const STRIP_UNITS: u32 = 13;

/// The compensation capacitor as one row of 13 plates, each 1.28 pF.
pub fn reference_mim_strip() -> MimCapParams<'static> {
    MimCapParams::in_units("dt_mim_strip", REFERENCE_MIM_CAP_FF, STRIP_UNITS).expect("13 plates of 1.28 pF fit the kit's range")
}

/// A capacitor of `count` units in parallel. The bottom plates join on one sheet of met3 and the
/// top plates on met4 straps, so nothing is drawn below met3 and the cell can sit over other
/// circuits. `bottom` is labelled on a met3 tab below the sheet and `top` on a met4 tab above it.
pub fn mim_cap(params: &MimCapParams) -> Result<Cell, MimCapError> {
    mim_cap_in_rows(params, params.columns())
}

/// The same capacitor with every unit in one row.
pub fn mim_strip(params: &MimCapParams) -> Result<Cell, MimCapError> {
    mim_cap_in_rows(params, params.count.max(1))
}

fn mim_cap_in_rows(params: &MimCapParams, columns: u32) -> Result<Cell, MimCapError> {
    let unit = MimCap::new(params.unit.width, params.unit.length).map_err(MimCapError::Unit)?;
    if params.count == 0 {
        return Err(MimCapError::NoUnits);
    }
    if params.count as u64 > MOST_UNITS {
        return Err(MimCapError::TooManyUnits(params.count as u64));
    }
    let mut cell = Cell::new(params.name, &MIM_CAP_PORTS);
    let pitch = Point::new(unit.width + UNIT_GAP, unit.length + UNIT_GAP);

    // plates, row by row
    let mut rows: Vec<Vec<MimShapes>> = Vec::new();
    for index in 0..params.count {
        let (column, row) = ((index % columns) as i64, (index / columns) as usize);
        let origin = Point::new(column * pitch.x, row as i64 * pitch.y);
        let shapes = unit.draw(&mut cell, origin, &format!("c{index}"), "top", "bottom");
        if rows.len() == row {
            rows.push(Vec::new());
        }
        rows[row].push(shapes);
    }

    // bottom plate: a met3 sheet a row, reaching halfway into the gaps so that the rows abut
    let half = UNIT_GAP / 2;
    let sheets: Vec<Rect> = rows
        .iter()
        .map(|row| {
            let (first, last) = (row[0].plate, row[row.len() - 1].plate);
            Rect::new(first.x0 - half, first.y0 - half, last.x1 + half, last.y1 + half)
        })
        .collect();
    cell.draw_all(MET3, sheets.iter().copied());

    // top plates: met4 straps to the right and upward neighbours
    let pad = rows[0][0].top;
    let strap = STRAP.min(pad.width()).min(pad.height());
    for (row, units) in rows.iter().enumerate() {
        for (column, shapes) in units.iter().enumerate() {
            let centre = shapes.plate.centre();
            if let Some(right) = units.get(column + 1) {
                cell.draw(MET4, Rect::new(shapes.top.x1, centre.y - strap / 2, right.top.x0, centre.y + strap / 2));
            }
            if let Some(above) = rows.get(row + 1).and_then(|next| next.get(column)) {
                cell.draw(MET4, Rect::new(centre.x - strap / 2, shapes.top.y1, centre.x + strap / 2, above.top.y0));
            }
        }
    }

    // pins under the middle of the bottom row and over the middle of the top row
    let bottom_unit = rows[0][rows[0].len() / 2].plate.centre();
    let sheet_bottom = sheets[0].y0;
    cell.pin("bottom", MET3, Rect::new(bottom_unit.x - STRAP / 2, sheet_bottom - TAB, bottom_unit.x + STRAP / 2, sheet_bottom));
    let top_row = &rows[rows.len() - 1];
    let top_unit = top_row[top_row.len() / 2];
    let (centre, sheet_top) = (top_unit.plate.centre(), sheets[sheets.len() - 1].y1);
    cell.draw(MET4, Rect::new(centre.x - STRAP / 2, top_unit.top.y1, centre.x + STRAP / 2, sheet_top));
    cell.pin("top", MET4, Rect::new(centre.x - STRAP / 2, sheet_top, centre.x + STRAP / 2, sheet_top + TAB));
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::{rules, Layer, CAPM, VIA3};

    fn layer(cell: &Cell, layer: Layer) -> Vec<Rect> {
        cell.shapes().iter().filter(|shape| shape.layer == layer).map(|shape| shape.rect).collect()
    }

    fn gap(a: &Rect, b: &Rect) -> i64 {
        (b.x0 - a.x1).max(a.x0 - b.x1).max(b.y0 - a.y1).max(a.y0 - b.y1)
    }

    #[test]
    fn reference_capacitor_takes_ten_units() {
        let params = reference_mim_cap();
        assert_eq!((params.count, params.columns(), params.rows()), (10, 4, 3));
        assert_eq!(params.unit, MimCap { width: 28_730, length: 28_730 });
    }

    #[test]
    fn one_plate_serves_until_the_largest_is_passed() {
        let largest = MimCap::square(MimCap::MOST).unwrap().capacitance();
        let below = MimCapParams::for_capacitance("c", largest.floor() as i64).unwrap();
        assert_eq!(below.count, 1);
        let above = MimCapParams::for_capacitance("c", largest.ceil() as i64).unwrap();
        assert_eq!(above.count, 2);
        assert_eq!((above.columns(), above.rows()), (2, 1));
    }

    #[test]
    fn capacitances_past_each_limit_are_refused() {
        assert_eq!(MimCapParams::for_capacitance("c", 0), Err(MimCapError::NoCapacitance(0)));
        assert_eq!(MimCapParams::for_capacitance("c", -5), Err(MimCapError::NoCapacitance(-5)));
        // the least plate holds 9.30 fF
        assert_eq!(MimCapParams::for_capacitance("c", 9), Err(MimCapError::UnderLeast { femtofarads: 9 }));
        assert_eq!(MimCapParams::for_capacitance("c", 10).unwrap().count, 1);
        let largest = MimCap::square(MimCap::MOST).unwrap().capacitance();
        let most = (largest * MOST_UNITS as f64).floor() as i64;
        assert_eq!(MimCapParams::for_capacitance("c", most).unwrap().count, 256);
        assert_eq!(MimCapParams::for_capacitance("c", most + 1), Err(MimCapError::TooManyUnits(257)));
    }

    #[test]
    fn a_given_unit_is_repeated_to_the_nearest_count() {
        let unit = MimCap::square(10_000).unwrap();
        // 206.58 fF a unit
        assert_eq!(MimCapParams::with_unit("c", unit, 1000).unwrap().count, 5);
        assert_eq!(MimCapParams::with_unit("c", unit, 103).unwrap_err(), MimCapError::UnderOneUnit { femtofarads: 103, unit });
        assert_eq!(MimCapParams::with_unit("c", unit, 104).unwrap().count, 1);
        assert_eq!(MimCapParams::with_unit("c", unit, 0).unwrap_err(), MimCapError::NoCapacitance(0));
        let off_grid = MimCap { width: 10_002, length: 10_000 };
        assert_eq!(
            MimCapParams::with_unit("c", off_grid, 1000).unwrap_err(),
            MimCapError::Unit(MimError::OffGrid { what: "plate width", value: 10_002 })
        );
    }

    #[test]
    fn rows_fill_from_the_bottom() {
        let unit = MimCap::square(5000).unwrap();
        for (count, columns, rows) in [(1, 1, 1), (2, 2, 1), (3, 2, 2), (4, 2, 2), (5, 3, 2), (9, 3, 3), (10, 4, 3)] {
            let params = MimCapParams { name: "c", unit, count };
            assert_eq!((params.columns(), params.rows()), (columns, rows), "{count}");
            let cell = mim_cap(&params).unwrap();
            assert_eq!(cell.devices().len(), count as usize);
            assert!(cell.devices().iter().all(|device| device.nets == ["top", "bottom"]));
        }
        let params = MimCapParams { name: "c", unit, count: 0 };
        assert_eq!(mim_cap(&params).unwrap_err(), MimCapError::NoUnits);
    }

    #[test]
    fn plates_keep_their_spacing_and_nothing_lies_below_met3() {
        let cell = mim_cap(&reference_mim_cap()).unwrap();
        let plates = layer(&cell, CAPM);
        assert_eq!(plates.len(), 10);
        for (index, a) in plates.iter().enumerate() {
            for b in &plates[index + 1..] {
                assert!(gap(a, b) >= rules::CAPM_SPACING);
                assert!(gap(a, b) - 2 * rules::MET3_CAPM_ENCLOSURE >= rules::BOTTOM_PLATE_SPACING);
            }
        }
        let allowed = [MET3, MET4, CAPM, VIA3];
        assert!(cell.shapes().iter().all(|shape| allowed.contains(&shape.layer)), "a layer other than met3, met4, capm or via3");
        let pins: Vec<(&str, Layer)> = cell.pins().iter().map(|pin| (pin.net.as_str(), pin.layer)).collect();
        assert_eq!(pins, [("bottom", MET3), ("top", MET4)]);
        assert!(cell.shapes().iter().all(|shape| [shape.rect.x0, shape.rect.x1, shape.rect.y0, shape.rect.y1].iter().all(|v| v % rules::GRID == 0)));
    }

    #[test]
    fn strip_holds_the_capacitance_in_one_row_as_wide_as_the_mirror() {
        let params = reference_mim_strip();
        assert_eq!((params.count, params.unit), (13, MimCap { width: 25_180, length: 25_180 }));
        assert!((params.capacitance() - 16_700.0).abs() < 0.001 * 16_700.0, "{} fF", params.capacitance());
        let cell = mim_strip(&params).unwrap();
        let plates = layer(&cell, CAPM);
        assert_eq!(plates.len(), 13);
        assert!(plates.iter().all(|plate| plate.y0 == plates[0].y0));
        let outline = cell.bounds().unwrap();
        assert!(outline.width() <= 348_750, "strip {} nm wide", outline.width());
        assert_eq!(outline.height(), 25_180 + 3_500);
    }

    #[test]
    fn units_given_by_count_are_refused_past_each_limit() {
        assert_eq!(MimCapParams::in_units("c", 16_700, 0), Err(MimCapError::NoUnits));
        assert_eq!(MimCapParams::in_units("c", 0, 13), Err(MimCapError::NoCapacitance(0)));
        assert_eq!(MimCapParams::in_units("c", 16_700, 257), Err(MimCapError::TooManyUnits(257)));
        assert!(MimCapParams::in_units("c", 16_700, 10).is_ok());
        // 16.7 pF in eight plates needs 2.09 pF each, past the largest plate's 1.82 pF
        assert!(matches!(MimCapParams::in_units("c", 16_700, 8), Err(MimCapError::Unit(_))));
    }

    #[test]
    fn every_top_plate_reaches_the_top_pin_on_met4() {
        for count in [1, 5, 9] {
            let params = MimCapParams { name: "c", unit: MimCap::square(4000).unwrap(), count };
            let cell = mim_cap(&params).unwrap();
            let metal = layer(&cell, MET4);
            // flood from the pin through touching or overlapping met4
            let mut reached = vec![false; metal.len()];
            let mut front = vec![cell.pins().iter().find(|pin| pin.net == "top").unwrap().rect];
            while let Some(rect) = front.pop() {
                for (index, other) in metal.iter().enumerate() {
                    if !reached[index] && gap(&rect, other) <= 0 {
                        reached[index] = true;
                        front.push(*other);
                    }
                }
            }
            assert!(reached.iter().all(|done| *done), "{count} units: a met4 shape is cut off from the top pin");
        }
    }
}
