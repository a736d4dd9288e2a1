//! Segmented res_xhigh_po resistors, interleaved in one row about a common centroid.

use std::fmt;

use super::guard_ring::{GuardRing, Tap, Well};
use crate::cell::Cell;
use crate::device::resistor::{ResistorShapes, GENERIC_MODEL};
use crate::device::{Resistor, ResistorError, ResistorNets};
use crate::geometry::{bounds, square_array, Point, Rect};
use crate::sizing::DesignPoint;
use crate::tech::{rules, MET1, MET2, PSDM, URPM, VIA1};

/// One resistor of the array and the number of segments in series that make it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Chain<'a> {
    pub name: &'a str,
    pub segments: u32,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ResistorArrayParams<'a> {
    pub name: &'a str,
    pub segment: Resistor,
    pub chains: Vec<Chain<'a>>,
}

#[derive(Debug, PartialEq, Eq)]
pub enum ResistorArrayError {
    NoChains,
    NoSegments(String),
    BadName(String),
    Duplicate(String),
    Missing(String),
    Model { resistor: String, model: String },
    NotNanometres { resistor: String, what: &'static str, microns: String },
    Segment { resistor: String, error: ResistorError },
    Mixed { first: String, other: String },
    TooMany { segments: u64, most: u64 },
}

impl fmt::Display for ResistorArrayError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            ResistorArrayError::NoChains => write!(f, "a resistor array needs at least one resistor"),
            ResistorArrayError::NoSegments(name) => write!(f, "resistor {name} has no segment"),
            ResistorArrayError::BadName(name) => {
                write!(f, "resistor name '{name}' must be lower-case letters, digits and underscores, and not vss or dummy")
            }
            ResistorArrayError::Duplicate(name) => write!(f, "resistor {name} is given twice"),
            ResistorArrayError::Missing(name) => write!(f, "the design point has no resistor {name}"),
            ResistorArrayError::Model { resistor, model } => {
                write!(f, "{resistor}: unknown device '{model}'; dipper draws {GENERIC_MODEL}")
            }
            ResistorArrayError::NotNanometres { resistor, what, microns } => {
                write!(f, "{resistor}: {what} {microns} um is not a whole number of nanometres, so it is off the 5 nm grid")
            }
            ResistorArrayError::Segment { resistor, error } => write!(f, "{resistor}: {error}"),
            ResistorArrayError::Mixed { first, other } => {
                write!(f, "{first} and {other} have segments of different sizes, and an array takes one size")
            }
            ResistorArrayError::TooMany { segments, most } => write!(f, "{segments} segments are more than the {most} that one row takes"),
        }
    }
}

impl std::error::Error for ResistorArrayError {}

/// The ring's implant reaches 125 nm inside it, and psdm.1 asks 380 nm from there to the row's.
const RING_GAP: i64 = 600;
/// Height of a met1 strap and the room between two of them.
const TRACK: i64 = 400;
const TRACK_SPACING: i64 = 300;
/// A met2 riser holds a via with 85 nm to spare on both sides (via.4a and m2.5).
const RISER: i64 = rules::VIA1_SIZE + 2 * rules::VIA1_ENCLOSURE;
const STUB: i64 = 1500;
const PIN: i64 = 800;
const TIE: i64 = 500;
/// A bound on a row, so that a garbled count is refused rather than drawn.
pub const MOST_SEGMENTS: u64 = 10_000;

/// The names of a resistor's two ends.
fn end_a(chain: &str) -> String {
    format!("{chain}_a")
}

fn end_b(chain: &str) -> String {
    format!("{chain}_b")
}

/// The ports of an array: both ends of each resistor in order, then `vss`.
pub fn array_ports(params: &ResistorArrayParams) -> Vec<String> {
    let mut ports: Vec<String> = params.chains.iter().flat_map(|chain| [end_a(chain.name), end_b(chain.name)]).collect();
    ports.push("vss".to_string());
    ports
}

fn validate(params: &ResistorArrayParams) -> Result<(), ResistorArrayError> {
    if params.chains.is_empty() {
        return Err(ResistorArrayError::NoChains);
    }
    for (index, chain) in params.chains.iter().enumerate() {
        let name = chain.name;
        let allowed = |c: char| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_';
        if name.is_empty() || name == "vss" || name == "dummy" || !name.chars().all(allowed) {
            return Err(ResistorArrayError::BadName(name.to_string()));
        }
        if params.chains[..index].iter().any(|other| other.name == name) {
            return Err(ResistorArrayError::Duplicate(name.to_string()));
        }
        if chain.segments == 0 {
            return Err(ResistorArrayError::NoSegments(name.to_string()));
        }
    }
    let segments: u64 = params.chains.iter().map(|chain| chain.segments as u64).sum();
    if segments > MOST_SEGMENTS {
        return Err(ResistorArrayError::TooMany { segments, most: MOST_SEGMENTS });
    }
    Ok(())
}

/// The order of the segments along the row, as indices into `counts`.
///
/// Segments go in mirrored pairs, so each resistor's pairs share the row's centre. The left half
/// takes the pairs in turn, each from the resistor furthest behind its even share. The odd
/// segments left over fill the middle, the resistor with the fewest segments nearest the centre,
/// since it is the one whose centroid moves most.
pub fn interleave(counts: &[u32]) -> Vec<usize> {
    let pairs: Vec<i64> = counts.iter().map(|&count| (count / 2) as i64).collect();
    let half: i64 = pairs.iter().sum();
    let mut placed = vec![0_i64; counts.len()];
    let mut left = Vec::new();
    for step in 1..=half {
        let behind = |index: usize| pairs[index] * step - placed[index] * half;
        let pick = (0..counts.len())
            .filter(|&index| placed[index] < pairs[index])
            .max_by_key(|&index| (behind(index), std::cmp::Reverse(index)))
            .expect("a pair is left while the half isn't full");
        placed[pick] += 1;
        left.push(pick);
    }

    let mut singles: Vec<usize> = (0..counts.len()).filter(|&index| counts[index] % 2 == 1).collect();
    singles.sort_by_key(|&index| (counts[index], index));
    let mut middle: Vec<Option<usize>> = vec![None; singles.len()];
    let centre = (singles.len() as f64 - 1.0) / 2.0;
    let mut slots: Vec<usize> = (0..singles.len()).collect();
    slots.sort_by(|a, b| (*a as f64 - centre).abs().total_cmp(&(*b as f64 - centre).abs()).then(a.cmp(b)));
    for (slot, single) in slots.into_iter().zip(singles) {
        middle[slot] = Some(single);
    }

    let mut order = left.clone();
    order.extend(middle.into_iter().flatten());
    order.extend(left.iter().rev());
    order
}

/// Which end of a segment a strap or a port leaves from.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Side {
    Bottom,
    Top,
}

/// A met1 strap between the heads of two segments of one resistor, by row position.
struct Strap {
    side: Side,
    from: usize,
    to: usize,
}

/// A row of segments with a dummy at each end, wired in series resistor by resistor, inside a
/// p-tap guard ring on `vss`.
///
/// Each resistor joins its segments in order along the row, alternately at the top and bottom
/// heads, so its first segment's bottom head is `NAME_a`. The straps are met1 tracks beyond the
/// heads, reached from each head by a met2 riser, and a strap takes the first track that is free
/// over its span. Both ends of each resistor leave on met2, straight up or down past the ring.
/// Nothing but the heads' own pads lies over the segments.
pub fn resistor_array(params: &ResistorArrayParams) -> Result<Cell, ResistorArrayError> {
    validate(params)?;
    let ports = array_ports(params);
    let port_names: Vec<&str> = ports.iter().map(String::as_str).collect();
    let mut cell = Cell::new(params.name, &port_names);
    let segment = params.segment;
    let pitch = segment.pitch();

    // segments, with the dummies at positions 0 and count + 1
    let counts: Vec<u32> = params.chains.iter().map(|chain| chain.segments).collect();
    let order = interleave(&counts);
    let mut drawn: Vec<ResistorShapes> = Vec::new();
    let mut straps = Vec::new();
    let mut ends: Vec<(String, usize, Side)> = Vec::new();
    let mut taken = vec![0_u32; params.chains.len()];
    let origin = |position: usize| Point::new(position as i64 * pitch, 0);
    let mut previous: Vec<usize> = vec![0; params.chains.len()];
    drawn.push(segment.draw(&mut cell, origin(0), "dummy_left", ResistorNets { bottom: "vss", top: "vss", substrate: "vss" }));
    for (index, &chain) in order.iter().enumerate() {
        let position = index + 1;
        let name = params.chains[chain].name;
        let step = taken[chain];
        let count = counts[chain];

        // the straps alternate, the first at the top heads
        let inward = if step % 2 == 1 { Side::Top } else { Side::Bottom };
        let before = if step == 0 { end_a(name) } else { format!("{name}_n{step}") };
        let after = if step + 1 == count { end_b(name) } else { format!("{name}_n{}", step + 1) };
        let (bottom, top) = match inward {
            Side::Bottom => (before, after),
            Side::Top => (after, before),
        };
        drawn.push(segment.draw(&mut cell, origin(position), &format!("{name}_{step}"), ResistorNets { bottom: &bottom, top: &top, substrate: "vss" }));

        let outward = match inward {
            Side::Bottom => Side::Top,
            Side::Top => Side::Bottom,
        };
        if step == 0 {
            ends.push((end_a(name), position, inward));
        } else {
            straps.push(Strap { side: inward, from: previous[chain], to: position });
        }
        if step + 1 == count {
            ends.push((end_b(name), position, outward));
        }
        previous[chain] = position;
        taken[chain] += 1;
    }
    let right = order.len() + 1;
    drawn.push(segment.draw(&mut cell, origin(right), "dummy_right", ResistorNets { bottom: "vss", top: "vss", substrate: "vss" }));

    // One p-implant and one URPM over the whole row, since the gaps between segments are under
    // psdm.1 and urpm.2.
    let row = drawn.iter().skip(1).fold(drawn[0].bounds, |all, shapes| all.union(&shapes.bounds));
    cell.draw(PSDM, row);
    cell.draw(URPM, row);

    // met1 straps on tracks beyond the heads, each track filled left to right
    let head_pad = |position: usize, side: Side| match side {
        Side::Bottom => drawn[position].bottom,
        Side::Top => drawn[position].top,
    };
    let riser_x = |position: usize| drawn[position].body.centre().x;
    let pad_via = |position: usize, side: Side| {
        let pad = head_pad(position, side);
        let y = match side {
            Side::Top => pad.y1 - rules::VIA1_ENCLOSURE - rules::VIA1_SIZE,
            Side::Bottom => pad.y0 + rules::VIA1_ENCLOSURE,
        };
        let x = riser_x(position) - rules::VIA1_SIZE / 2;
        Rect::new(x, y, x + rules::VIA1_SIZE, y + rules::VIA1_SIZE)
    };
    let track_of = |side: Side, track: i64| -> (i64, i64) {
        let offset = TRACK_SPACING + track * (TRACK + TRACK_SPACING);
        match side {
            Side::Top => {
                let base = drawn[0].top.y1 + offset;
                (base, base + TRACK)
            }
            Side::Bottom => {
                let base = drawn[0].bottom.y0 - offset;
                (base - TRACK, base)
            }
        }
    };
    let mut wiring = Vec::new();
    for side in [Side::Bottom, Side::Top] {
        let mut last_on_track: Vec<usize> = Vec::new();
        let mut mine: Vec<&Strap> = straps.iter().filter(|strap| strap.side == side).collect();
        mine.sort_by_key(|strap| strap.from);
        for strap in mine {
            let track = match last_on_track.iter().position(|&end| end < strap.from) {
                Some(track) => track,
                None => {
                    last_on_track.push(0);
                    last_on_track.len() - 1
                }
            };
            last_on_track[track] = strap.to;
            let (y0, y1) = track_of(side, track as i64);
            let line = Rect::new(riser_x(strap.from) - RISER / 2, y0, riser_x(strap.to) + RISER / 2, y1);
            cell.draw(MET1, line);
            wiring.push(line);
            for position in [strap.from, strap.to] {
                let via = pad_via(position, side);
                let landing = Rect::new(via.x0, y0, via.x1, y1);
                let at_track = square_array(&landing, rules::VIA1_SIZE, rules::VIA1_PITCH, 0);
                let riser = match side {
                    Side::Top => Rect::new(via.x0 - rules::VIA1_ENCLOSURE, via.y0 - rules::VIA1_ENCLOSURE, via.x1 + rules::VIA1_ENCLOSURE, y1),
                    Side::Bottom => Rect::new(via.x0 - rules::VIA1_ENCLOSURE, y0, via.x1 + rules::VIA1_ENCLOSURE, via.y1 + rules::VIA1_ENCLOSURE),
                };
                cell.draw(VIA1, via);
                cell.draw_all(VIA1, at_track);
                cell.draw(MET2, riser);
                wiring.push(riser);
            }
        }
    }

    // guard ring, with the dummies' heads tied to its sides on met1
    let contents = bounds(&wiring).map_or(row, |all| all.union(&row));
    let ring = GuardRing::new(contents.grow(RING_GAP), GuardRing::WIDTH, Tap::P, Well::Ring, "vss").expect("the default width fits");
    ring.draw(&mut cell);
    ring.pin(&mut cell);
    let reach = ring.width / 2;
    for side in [Side::Bottom, Side::Top] {
        let (left, right) = (head_pad(0, side), head_pad(right, side));
        let middle = left.centre().y;
        cell.draw(MET1, Rect::new(ring.inner.x0 - reach, middle - TIE / 2, left.x1, middle + TIE / 2));
        cell.draw(MET1, Rect::new(right.x0, middle - TIE / 2, ring.inner.x1 + reach, middle + TIE / 2));
    }

    // the ends of each resistor on met2 past the ring
    let extent = ring.extent();
    for (net, position, side) in &ends {
        let via = pad_via(*position, *side);
        let (x0, x1) = (via.x0 - rules::VIA1_ENCLOSURE, via.x1 + rules::VIA1_ENCLOSURE);
        let (riser, pin) = match side {
            Side::Top => {
                let y1 = extent.y1 + STUB;
                (Rect::new(x0, via.y0 - rules::VIA1_ENCLOSURE, x1, y1), Rect::new(x0, y1 - PIN, x1, y1))
            }
            Side::Bottom => {
                let y0 = extent.y0 - STUB;
                (Rect::new(x0, y0, x1, via.y1 + rules::VIA1_ENCLOSURE), Rect::new(x0, y0, x1, y0 + PIN))
            }
        };
        cell.draw(VIA1, via);
        cell.draw(MET2, riser);
        cell.pin(net, MET2, pin);
    }

    Ok(cell)
}

/// Each resistor's centroid as (name, distance in nm from the centre of the box around its
/// segments and the others'), from the device centres that the cell records. A segment belongs
/// to the resistor whose name comes before the last underscore of its device name.
pub fn chain_offsets(cell: &Cell, names: &[&str]) -> Vec<(String, f64)> {
    let owner = |device: &str| device.rsplit_once('_').map(|(chain, _)| chain.to_string());
    let segments: Vec<(String, Point)> = cell
        .devices()
        .iter()
        .filter_map(|device| owner(&device.name).filter(|chain| names.contains(&chain.as_str())).map(|chain| (chain, device.centre)))
        .collect();
    let centres: Vec<Rect> = segments.iter().map(|(_, centre)| Rect::new(centre.x, centre.y, centre.x, centre.y)).collect();
    let Some(all) = bounds(&centres) else {
        return names.iter().map(|name| (name.to_string(), f64::INFINITY)).collect();
    };
    let middle = ((all.x0 + all.x1) as f64 / 2.0, (all.y0 + all.y1) as f64 / 2.0);
    names
        .iter()
        .map(|&name| {
            let own: Vec<Point> = segments.iter().filter(|(chain, _)| chain == name).map(|(_, centre)| *centre).collect();
            if own.is_empty() {
                return (name.to_string(), f64::INFINITY);
            }
            let count = own.len() as f64;
            let x = own.iter().map(|p| p.x as f64).sum::<f64>() / count - middle.0;
            let y = own.iter().map(|p| p.y as f64).sum::<f64>() / count - middle.1;
            (name.to_string(), x.hypot(y))
        })
        .collect()
}

/// A length in microns from the design point as whole nanometres.
fn nanometres(resistor: &str, what: &'static str, microns: f64) -> Result<i64, ResistorArrayError> {
    let nm = microns * 1000.0;
    if !nm.is_finite() || (nm - nm.round()).abs() > 1e-6 || nm.abs() > 1e12 {
        return Err(ResistorArrayError::NotNanometres { resistor: resistor.to_string(), what, microns: microns.to_string() });
    }
    Ok(nm.round() as i64)
}

/// An array of the named resistors of a design point, which must share one segment size.
pub fn from_design_point<'a>(point: &DesignPoint, cell: &'a str, names: &[&'a str]) -> Result<ResistorArrayParams<'a>, ResistorArrayError> {
    let mut segment: Option<(Resistor, &str)> = None;
    let mut chains = Vec::new();
    for &name in names {
        let design = point.resistor(name).ok_or_else(|| ResistorArrayError::Missing(name.to_string()))?;
        if design.model != GENERIC_MODEL {
            return Err(ResistorArrayError::Model { resistor: name.to_string(), model: design.model.clone() });
        }
        let width = nanometres(name, "width", design.width_um)?;
        let length = nanometres(name, "length", design.length_um)?;
        let this = Resistor::new(width, length).map_err(|error| ResistorArrayError::Segment { resistor: name.to_string(), error })?;
        match segment {
            Some((first, first_name)) if first != this => {
                return Err(ResistorArrayError::Mixed { first: first_name.to_string(), other: name.to_string() })
            }
            None => segment = Some((this, name)),
            _ => {}
        }
        chains.push(Chain { name, segments: design.units });
    }
    let (segment, _) = segment.ok_or(ResistorArrayError::NoChains)?;
    Ok(ResistorArrayParams { name: cell, segment, chains })
}

/// dt_resistor_core: R2 and R5 of the core, on the core's segment.
pub fn resistor_core(point: &DesignPoint) -> Result<Cell, ResistorArrayError> {
    resistor_array(&from_design_point(point, "dt_resistor_core", &["r2", "r5"])?)
}

/// dt_resistor_divider: R3 and R4 of the output divider, on the divider's segment.
pub fn resistor_divider(point: &DesignPoint) -> Result<Cell, ResistorArrayError> {
    resistor_array(&from_design_point(point, "dt_resistor_divider", &["r3", "r4"])?)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::primitive::pnp_array::check_centroids;

    fn params(chains: &[(&'static str, u32)]) -> ResistorArrayParams<'static> {
        ResistorArrayParams {
            name: "array",
            segment: Resistor::new(1410, 5_000).unwrap(),
            chains: chains.iter().map(|&(name, segments)| Chain { name, segments }).collect(),
        }
    }

    /// The series path of a resistor: the segments met from its `_a` end, each with the net it
    /// leaves on, and the net it reaches last.
    fn walk(cell: &Cell, name: &str) -> (usize, String) {
        let mut net = end_a(name);
        let mut used = Vec::new();
        loop {
            let next = cell.devices().iter().enumerate().find(|(index, device)| !used.contains(index) && device.nets[..2].contains(&net) && !device.name.starts_with("dummy"));
            let Some((index, device)) = next else { break };
            used.push(index);
            net = if device.nets[0] == net { device.nets[1].clone() } else { device.nets[0].clone() };
        }
        (used.len(), net)
    }

    #[test]
    fn interleave_keeps_every_count_and_mirrors_the_pairs() {
        for counts in [vec![63, 41], vec![4, 37], vec![1], vec![2, 2], vec![3, 5, 7], vec![1, 1], vec![10, 1, 6]] {
            let order = interleave(&counts);
            assert_eq!(order.len() as u32, counts.iter().sum::<u32>(), "{counts:?}");
            for (index, count) in counts.iter().enumerate() {
                assert_eq!(order.iter().filter(|&&chain| chain == index).count() as u32, *count, "{counts:?}");
            }
            let singles = counts.iter().filter(|count| *count % 2 == 1).count();
            let paired = (order.len() - singles) / 2;
            for position in 0..paired {
                assert_eq!(order[position], order[order.len() - 1 - position], "{counts:?} at {position}");
            }
        }
    }

    #[test]
    fn interleave_spreads_a_small_resistor() {
        let order = interleave(&[4, 37]);
        let small: Vec<usize> = order.iter().enumerate().filter(|(_, &chain)| chain == 0).map(|(position, _)| position).collect();
        assert_eq!(small, [4, 14, 26, 36], "spread over the row and mirrored");
        assert_eq!(order[20], 1, "the odd segment of r5 takes the centre");
    }

    #[test]
    fn every_resistor_is_one_series_path_of_its_segments() {
        for chains in [vec![("r3", 63), ("r4", 41)], vec![("r2", 4), ("r5", 37)], vec![("ra", 1)], vec![("ra", 2), ("rb", 3), ("rc", 1)]] {
            let cell = resistor_array(&params(&chains)).unwrap();
            for (name, segments) in &chains {
                assert_eq!(walk(&cell, name), (*segments as usize, end_b(name)), "{name} of {chains:?}");
            }
            let dummies: Vec<_> = cell.devices().iter().filter(|device| device.name.starts_with("dummy")).collect();
            assert_eq!(dummies.len(), 2);
            assert!(dummies.iter().all(|device| device.nets.iter().all(|net| net == "vss")));
            assert!(cell.devices().iter().all(|device| device.nets[2] == "vss" && device.model == "sky130_fd_pr__res_xhigh_po_1p41"));
        }
    }

    #[test]
    fn each_centroid_lies_within_a_pitch_of_the_centre() {
        for chains in [vec![("r3", 63), ("r4", 41)], vec![("r2", 4), ("r5", 37)], vec![("ra", 3), ("rb", 5), ("rc", 7)], vec![("ra", 1), ("rb", 1)]] {
            let cell = resistor_array(&params(&chains)).unwrap();
            let names: Vec<&str> = chains.iter().map(|(name, _)| *name).collect();
            let offsets = chain_offsets(&cell, &names);
            let pitch = Resistor::new(1410, 5_000).unwrap().pitch() as f64;
            assert!(check_centroids(&offsets, pitch).is_ok(), "{chains:?}: {offsets:?}");
        }
    }

    #[test]
    fn ports_are_pinned_once_each_on_met2() {
        let cell = resistor_array(&params(&[("r3", 63), ("r4", 41)])).unwrap();
        assert_eq!(cell.ports(), ["r3_a", "r3_b", "r4_a", "r4_b", "vss"]);
        let mut pinned: Vec<&str> = cell.pins().iter().map(|pin| pin.net.as_str()).collect();
        pinned.sort_unstable();
        assert_eq!(pinned, ["r3_a", "r3_b", "r4_a", "r4_b", "vss"]);
        assert!(cell.pins().iter().filter(|pin| pin.net != "vss").all(|pin| pin.layer == MET2));
    }

    #[test]
    fn bad_arrays_are_refused() {
        let refused = |chains: &[(&'static str, u32)]| resistor_array(&params(chains)).unwrap_err();
        assert_eq!(refused(&[]), ResistorArrayError::NoChains);
        assert_eq!(refused(&[("r3", 63), ("r4", 0)]), ResistorArrayError::NoSegments("r4".into()));
        assert_eq!(refused(&[("r3", 1), ("r3", 2)]), ResistorArrayError::Duplicate("r3".into()));
        for name in ["vss", "dummy", "", "r 3", "r-3", "R3"] {
            assert_eq!(refused(&[(name, 1)]), ResistorArrayError::BadName(name.into()), "{name}");
        }
        assert!(resistor_array(&params(&[("r3", 1)])).is_ok());
        assert_eq!(refused(&[("r3", 5_000), ("r4", 5_001)]), ResistorArrayError::TooMany { segments: 10_001, most: 10_000 });
        assert_eq!(refused(&[("r3", u32::MAX), ("r4", u32::MAX)]), ResistorArrayError::TooMany { segments: 2 * u32::MAX as u64, most: 10_000 });
        assert!(resistor_array(&params(&[("r3", 5_000), ("r4", 5_000)])).is_ok());
        assert_eq!(ResistorArrayError::NoSegments("r4".into()).to_string(), "resistor r4 has no segment");
    }

    #[test]
    fn design_point_lengths_become_whole_nanometres() {
        assert_eq!(nanometres("r2", "length", 20.0), Ok(20_000));
        assert_eq!(nanometres("r2", "width", 1.41), Ok(1_410));
        assert_eq!(nanometres("r2", "width", 0.35), Ok(350));
        let error = nanometres("r2", "length", 20.0025).unwrap_err();
        assert_eq!(error.to_string(), "r2: length 20.0025 um is not a whole number of nanometres, so it is off the 5 nm grid");
        assert!(nanometres("r2", "length", f64::NAN).is_err());
    }
}
