//! The common-centroid PNP array.

use std::fmt;

use super::guard_ring::{GuardRing, Tap, Well};
use crate::cell::Cell;
use crate::device::PnpUnit;
use crate::geometry::{square_array, Point, Rect};
use crate::tech::{rules, LI1, MET1, MET2, VIA1};

/// What each position of the PNP array holds.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Role {
    Single,
    Multiple,
    Dummy,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct PnpArrayParams {
    /// Positions on each side; odd, so that one unit sits at the centre.
    pub grid: u32,
    /// Units of the multiple device, placed in point-symmetric pairs around the single unit.
    pub ratio: u32,
    /// Empty space between the unit cells' outline and the array's guard ring.
    pub guard_gap: i64,
    pub guard_width: i64,
}

impl Default for PnpArrayParams {
    fn default() -> Self {
        PnpArrayParams { grid: 5, ratio: 8, guard_gap: 1000, guard_width: 500 }
    }
}

#[derive(Debug, PartialEq, Eq)]
pub enum ParamError {
    EvenGrid(u32),
    GridTooSmall(u32),
    GridTooLarge(u32),
    NoRatio,
    RatioNotPaired(u32),
    RatioDoesNotFit { ratio: u32, room: u32 },
    GuardGap(i64),
    GuardWidth(i64),
}

impl fmt::Display for ParamError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            ParamError::EvenGrid(grid) => write!(f, "grid {grid} is even; the single unit needs a centre position"),
            ParamError::GridTooSmall(grid) => write!(f, "grid {grid} leaves no room for a dummy ring; use 5 or more"),
            ParamError::GridTooLarge(grid) => write!(
                f,
                "grid {grid} is over the largest of {LARGEST_GRID}, an array of about {} um a side",
                LARGEST_GRID as i64 * PnpUnit::PITCH / 1000
            ),
            ParamError::NoRatio => write!(f, "ratio 0 is too small; Q8 needs at least 2 units"),
            ParamError::RatioNotPaired(ratio) => {
                write!(f, "ratio {ratio} can't be common-centroid; it must be an even number of units")
            }
            ParamError::RatioDoesNotFit { ratio, room } => {
                write!(f, "ratio {ratio} doesn't fit the ring around the single unit, which has {room} positions")
            }
            ParamError::GuardGap(gap) => write!(
                f,
                "guard ring gap {gap} nm is under the tap spacing of {} nm",
                rules::DIFFTAP_SPACING
            ),
            ParamError::GuardWidth(width) => write!(f, "guard ring width {width} nm holds no contact"),
        }
    }
}

impl std::error::Error for ParamError {}

/// Positions on each side of the largest array, 100 um on the 6.7 um pitch.
pub const LARGEST_GRID: u32 = 15;

/// The placement of a PNP array: each position's role, row by row from the bottom.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct PnpPlacement {
    pub grid: u32,
    pub roles: Vec<Role>,
}

impl PnpPlacement {
    pub fn new(params: &PnpArrayParams) -> Result<PnpPlacement, ParamError> {
        let grid = params.grid;
        if grid % 2 == 0 {
            return Err(ParamError::EvenGrid(grid));
        }
        if grid < 5 {
            return Err(ParamError::GridTooSmall(grid));
        }
        if grid > LARGEST_GRID {
            return Err(ParamError::GridTooLarge(grid));
        }
        let core = grid - 2;
        let room = core * core - 1;
        if params.ratio == 0 {
            return Err(ParamError::NoRatio);
        }
        if params.ratio % 2 != 0 {
            return Err(ParamError::RatioNotPaired(params.ratio));
        }
        if params.ratio > room {
            return Err(ParamError::RatioDoesNotFit { ratio: params.ratio, room });
        }
        if params.guard_gap < rules::DIFFTAP_SPACING || params.guard_gap % rules::GRID != 0 {
            return Err(ParamError::GuardGap(params.guard_gap));
        }
        if params.guard_width < rules::LICON_SIZE + 2 * rules::TAP_LICON_ENCLOSURE || params.guard_width % rules::GRID != 0 {
            return Err(ParamError::GuardWidth(params.guard_width));
        }

        // Fill the core nearest the centre first, one point-symmetric pair at a time.
        let centre = (grid / 2) as i64;
        let mut candidates: Vec<(i64, i64)> = Vec::new();
        for row in 1..=core as i64 {
            for column in 1..=core as i64 {
                let (dx, dy) = (column - centre, row - centre);
                if (dx, dy) > (0, 0) {
                    candidates.push((dx, dy));
                }
            }
        }
        candidates.sort_by_key(|&(dx, dy)| (dx * dx + dy * dy, dy, dx));

        let mut roles = vec![Role::Dummy; (grid * grid) as usize];
        let index = |dx: i64, dy: i64| ((centre + dy) * grid as i64 + centre + dx) as usize;
        roles[index(0, 0)] = Role::Single;
        for &(dx, dy) in candidates.iter().take((params.ratio / 2) as usize) {
            roles[index(dx, dy)] = Role::Multiple;
            roles[index(-dx, -dy)] = Role::Multiple;
        }
        Ok(PnpPlacement { grid, roles })
    }

    pub fn role(&self, column: u32, row: u32) -> Role {
        self.roles[(row * self.grid + column) as usize]
    }

    pub fn count(&self, role: Role) -> usize {
        self.roles.iter().filter(|&&r| r == role).count()
    }

    pub fn positions(&self) -> impl Iterator<Item = (u32, u32, Role)> + '_ {
        (0..self.grid * self.grid).map(move |i| (i % self.grid, i / self.grid, self.roles[i as usize]))
    }
}

/// Names of the array's ports.
pub const PNP_ARRAY_PORTS: [&str; 3] = ["e1", "e8", "vss"];

/// dt_pnp_array: a 1:n common-centroid PNP pair with a dummy ring and its own p-tap guard ring.
///
/// Every base and collector is on `vss`, so each unit is a diode from its emitter to ground.
/// Dummies have all three terminals on `vss` and their emitters on li1 only, so the e8 and e1
/// wiring can pass over them on met1 and met2.
pub fn pnp_array(params: &PnpArrayParams) -> Result<Cell, ParamError> {
    let placement = PnpPlacement::new(params)?;
    let mut cell = Cell::new("dt_pnp_array", &PNP_ARRAY_PORTS);
    let pitch = PnpUnit::PITCH;
    let grid = params.grid;
    let unit = |column: u32, row: u32| PnpUnit::at(Point::new(column as i64 * pitch, row as i64 * pitch));
    let mut multiple_index = 0;
    let mut dummy_index = 0;

    // units
    for (column, row, role) in placement.positions() {
        let this = unit(column, row);
        match role {
            Role::Single => this.draw(&mut cell, "q1", "vss", "vss", "e1", true),
            Role::Multiple => {
                this.draw(&mut cell, &format!("q8_{multiple_index}"), "vss", "vss", "e8", true);
                multiple_index += 1;
            }
            Role::Dummy => {
                this.draw(&mut cell, &format!("qdummy_{dummy_index}"), "vss", "vss", "vss", false);
                cell.draw_all(LI1, this.emitter_base_straps());
                dummy_index += 1;
            }
        }
        cell.draw_all(LI1, this.base_collector_straps());
    }

    // e8 on met1: a strap along each core row, joined by spines at both ends of the core.
    // The centre row stops short of the single unit's pad.
    let strap = 800;
    let core_first = 1;
    let core_last = grid - 2;
    let centre = grid / 2;
    let centre_of = |column: u32, row: u32| unit(column, row).centre();
    let horizontal = |cell: &mut Cell, from: Point, to: Point| {
        if to.x > from.x {
            cell.draw(MET1, Rect::new(from.x, from.y - strap / 2, to.x, to.y + strap / 2));
        }
    };
    for row in core_first..=core_last {
        let (left, right) = (centre_of(core_first, row), centre_of(core_last, row));
        if row == centre {
            horizontal(&mut cell, left, centre_of(centre - 1, row));
            horizontal(&mut cell, centre_of(centre + 1, row), right);
        } else {
            horizontal(&mut cell, left, right);
        }
    }
    for column in [core_first, core_last] {
        let (bottom, top) = (centre_of(column, core_first), centre_of(column, core_last));
        cell.draw(MET1, Rect::new(bottom.x - strap / 2, bottom.y, top.x + strap / 2, top.y));
    }

    // guard ring outside the unit outline by the gap
    let outline = Rect::new(0, 0, grid as i64 * pitch, grid as i64 * pitch);
    let ring = GuardRing::new(outline.grow(params.guard_gap), params.guard_width, Tap::P, Well::Ring, "vss")
        .expect("the placement checked the ring's width");
    ring.draw(&mut cell);
    let guard = ring.outer();

    // li1 bridges from every outer collector ring across the gap to the guard ring
    bridge_to_guard(&mut cell, &outline, &guard, grid);

    // ports outside the guard ring: e8 up and e1 down, both on met2 over the ring's met1, and
    // vss on the ring's left side
    let top_multiple = centre_of(centre, core_last);
    let riser_end = Point::new(top_multiple.x, outline.y1 - strap / 2);
    cell.draw(MET1, Rect::new(top_multiple.x - strap / 2, top_multiple.y, top_multiple.x + strap / 2, riser_end.y + strap / 2));
    emitter_exit(&mut cell, "e8", riser_end, &guard, Exit::Up);
    emitter_exit(&mut cell, "e1", centre_of(centre, centre), &guard, Exit::Down);

    ring.pin(&mut cell);

    Ok(cell)
}

/// li1 bridges across the gap between a square of `units` x `units` collector rings and the
/// guard ring around them, one at the middle of every unit on each side.
pub(crate) fn bridge_to_guard(cell: &mut Cell, outline: &Rect, guard: &Rect, units: u32) {
    let bridge = 500;
    for index in 0..units as i64 {
        let along = index * PnpUnit::PITCH + PnpUnit::PITCH / 2;
        let (x, y) = (outline.x0 + along, outline.y0 + along);
        cell.draw(LI1, Rect::new(x - bridge / 2, guard.y0, x + bridge / 2, outline.y0));
        cell.draw(LI1, Rect::new(x - bridge / 2, outline.y1, x + bridge / 2, guard.y1));
        cell.draw(LI1, Rect::new(guard.x0, y - bridge / 2, outline.x0, y + bridge / 2));
        cell.draw(LI1, Rect::new(outline.x1, y - bridge / 2, guard.x1, y + bridge / 2));
    }
}

/// The side of the guard ring that an emitter leaves by.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(crate) enum Exit {
    Up,
    Down,
}

/// Takes an emitter from its met1 at `from` up to met2 and out over the guard ring, and puts the
/// port's pin at the end of the met2, 1.5 um past the ring.
pub(crate) fn emitter_exit(cell: &mut Cell, net: &str, from: Point, guard: &Rect, exit: Exit) {
    let strap = 800;
    let stub = 1500;
    let pin_side = 800;
    let side = 2 * rules::VIA1_PITCH;
    cell.draw_all(VIA1, square_array(&Rect::centred(from, side, side), rules::VIA1_SIZE, rules::VIA1_PITCH, 0));
    let (x0, x1) = (from.x - strap / 2, from.x + strap / 2);
    match exit {
        Exit::Up => {
            let end = guard.y1 + stub;
            cell.draw(MET2, Rect::new(x0, from.y - strap / 2, x1, end));
            cell.pin(net, MET2, Rect::new(x0, end - pin_side, x1, end));
        }
        Exit::Down => {
            let end = guard.y0 - stub;
            cell.draw(MET2, Rect::new(x0, end, x1, from.y + strap / 2));
            cell.pin(net, MET2, Rect::new(x0, end, x1, end + pin_side));
        }
    }
}

/// Each device's centroid from a cell's device list, as (emitter net, offset from the centre in nm).
pub fn centroid_offsets(cell: &Cell, centre: Point, nets: &[&str]) -> Vec<(String, f64)> {
    nets.iter()
        .map(|&net| {
            let units: Vec<Point> = cell
                .devices()
                .iter()
                .filter(|device| device.nets.last().map(String::as_str) == Some(net))
                .map(|device| device.centre)
                .collect();
            let count = units.len().max(1) as f64;
            let x = units.iter().map(|p| p.x as f64).sum::<f64>() / count - centre.x as f64;
            let y = units.iter().map(|p| p.y as f64).sum::<f64>() / count - centre.y as f64;
            (net.to_string(), if units.is_empty() { f64::INFINITY } else { x.hypot(y) })
        })
        .collect()
}

/// The worst of the centroid offsets, failing when it lies past the limit.
pub fn check_centroids(offsets: &[(String, f64)], limit_nm: f64) -> Result<(String, f64), String> {
    let worst = offsets
        .iter()
        .cloned()
        .fold(None::<(String, f64)>, |worst, item| match worst {
            Some(w) if w.1 >= item.1 => Some(w),
            _ => Some(item),
        })
        .ok_or_else(|| "no device to check".to_string())?;
    if worst.1.is_finite() && worst.1 <= limit_nm {
        Ok(worst)
    } else {
        Err(format!("centroid of {} is {:.1} nm off the centre, past {limit_nm} nm", worst.0, worst.1))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn array() -> Cell {
        pnp_array(&PnpArrayParams::default()).unwrap()
    }

    fn array_centre() -> Point {
        let side = 5 * PnpUnit::PITCH;
        Point::new(side / 2, side / 2)
    }

    #[test]
    fn single_unit_at_centre_and_eight_around() {
        let placement = PnpPlacement::new(&PnpArrayParams::default()).unwrap();
        assert_eq!(placement.role(2, 2), Role::Single);
        assert_eq!(placement.count(Role::Single), 1);
        assert_eq!(placement.count(Role::Multiple), 8);
        assert_eq!(placement.count(Role::Dummy), 16);
        for (column, row, role) in placement.positions() {
            let outer = column == 0 || row == 0 || column == 4 || row == 4;
            assert_eq!(outer, role == Role::Dummy, "position {column},{row}");
        }
    }

    #[test]
    fn device_list_matches_placement() {
        let cell = array();
        let by_emitter = |net: &str| cell.devices().iter().filter(|d| d.nets[2] == net).count();
        assert_eq!(by_emitter("e1"), 1);
        assert_eq!(by_emitter("e8"), 8);
        assert_eq!(by_emitter("vss"), 16);
        assert!(cell.devices().iter().all(|d| d.nets[0] == "vss" && d.nets[1] == "vss"));
    }

    #[test]
    fn centroids_sit_on_the_array_centre() {
        let offsets = centroid_offsets(&array(), array_centre(), &["e1", "e8"]);
        assert_eq!(offsets, vec![("e1".to_string(), 0.0), ("e8".to_string(), 0.0)]);
        assert!(check_centroids(&offsets, 5.0).is_ok());
    }

    #[test]
    fn centroid_one_nanometre_past_limit_fails() {
        let at_limit = vec![("e8".to_string(), 5.0)];
        let past = vec![("e8".to_string(), 5.001)];
        assert!(check_centroids(&at_limit, 5.0).is_ok());
        let message = check_centroids(&past, 5.0).unwrap_err();
        assert!(message.contains("e8"), "{message}");
    }

    #[test]
    fn worst_centroid_picked_in_either_order() {
        let q1_worse = vec![("e1".to_string(), 7.0), ("e8".to_string(), 3.0)];
        let q8_worse = vec![("e1".to_string(), 3.0), ("e8".to_string(), 7.0)];
        assert!(check_centroids(&q1_worse, 5.0).unwrap_err().contains("e1"));
        assert!(check_centroids(&q8_worse, 5.0).unwrap_err().contains("e8"));
        let both_inside = vec![("e1".to_string(), 2.0), ("e8".to_string(), 4.0)];
        assert_eq!(check_centroids(&both_inside, 5.0).unwrap().0, "e8");
        let reversed = vec![("e8".to_string(), 4.0), ("e1".to_string(), 2.0)];
        assert_eq!(check_centroids(&reversed, 5.0).unwrap().0, "e8");
    }

    #[test]
    fn unit_moved_by_hand_calculation() {
        // Moving one e8 unit out by one pitch shifts that centroid by pitch / 8.
        let cell = array();
        let mut moved = Cell::new("moved", &PNP_ARRAY_PORTS);
        for (index, device) in cell.devices().iter().enumerate() {
            let mut origin = device.centre - Point::new(PnpUnit::PITCH / 2, PnpUnit::PITCH / 2);
            if device.name == "q8_0" {
                origin.x += PnpUnit::PITCH;
            }
            let unit = PnpUnit::at(origin);
            unit.draw(&mut moved, &format!("u{index}"), &device.nets[0], &device.nets[1], &device.nets[2], false);
        }
        let offsets = centroid_offsets(&moved, array_centre(), &["e8"]);
        assert!((offsets[0].1 - PnpUnit::PITCH as f64 / 8.0).abs() < 1e-9);
    }

    #[test]
    fn missing_device_is_no_pass() {
        let offsets = centroid_offsets(&array(), array_centre(), &["e2"]);
        assert!(check_centroids(&offsets, 5.0).is_err());
        assert!(check_centroids(&[], 5.0).is_err());
    }

    #[test]
    fn bad_parameters_are_refused() {
        let with = |grid, ratio| PnpArrayParams { grid, ratio, ..PnpArrayParams::default() };
        assert_eq!(PnpPlacement::new(&with(4, 8)), Err(ParamError::EvenGrid(4)));
        assert_eq!(PnpPlacement::new(&with(3, 8)), Err(ParamError::GridTooSmall(3)));
        assert_eq!(PnpPlacement::new(&with(5, 7)), Err(ParamError::RatioNotPaired(7)));
        assert_eq!(PnpPlacement::new(&with(5, 10)), Err(ParamError::RatioDoesNotFit { ratio: 10, room: 8 }));
        assert!(PnpPlacement::new(&with(7, 24)).is_ok());
        assert_eq!(PnpPlacement::new(&with(17, 8)), Err(ParamError::GridTooLarge(17)));
        assert_eq!(PnpPlacement::new(&with(4001, 8)), Err(ParamError::GridTooLarge(4001)));
        assert_eq!(PnpPlacement::new(&with(u32::MAX, 8)), Err(ParamError::GridTooLarge(u32::MAX)));
        assert_eq!(PnpPlacement::new(&with(5, 0)), Err(ParamError::NoRatio));
        assert_eq!(PnpPlacement::new(&with(5, 2)).unwrap().count(Role::Multiple), 2);
        assert_eq!(PnpPlacement::new(&with(15, 168)).unwrap().count(Role::Multiple), 168);
        assert_eq!(PnpPlacement::new(&with(15, 170)), Err(ParamError::RatioDoesNotFit { ratio: 170, room: 168 }));
        let gap = PnpArrayParams { guard_gap: 265, ..PnpArrayParams::default() };
        assert_eq!(PnpPlacement::new(&gap), Err(ParamError::GuardGap(265)));
    }

    #[test]
    fn messages_name_the_bound() {
        assert_eq!(ParamError::GridTooLarge(17).to_string(), "grid 17 is over the largest of 15, an array of about 100 um a side");
        assert_eq!(ParamError::NoRatio.to_string(), "ratio 0 is too small; Q8 needs at least 2 units");
    }

    #[test]
    fn largest_grid_draws() {
        let cell = pnp_array(&PnpArrayParams { grid: LARGEST_GRID, ..PnpArrayParams::default() }).unwrap();
        assert_eq!(cell.devices().len(), 225);
    }
}
