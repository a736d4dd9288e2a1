//! A row of placed cells wired through two met3 channels, one above the row and one below.
//!
//! Every pin leaves its cell on met2. A pin on a cell's top or bottom edge runs straight to the
//! channel on its side, and a pin on a left or right edge runs sideways into the gap beside the
//! cell and then up. The pins sideways get one riser column each, the highest pin nearest the
//! cell, so no sideways run crosses another net's riser. Each net has one met3 track in each
//! channel that it reaches, and a net in both channels joins its two tracks with a met3 column
//! to the right of the row. Those nets take the tracks nearest the row, in the order of their
//! columns, so no track crosses a column.

use std::collections::BTreeMap;
use std::fmt;

use crate::cell::{Cell, InstanceError, Library, Orientation};
use crate::geometry::{Point, Rect};
use crate::tech::{rules, Layer, MET1, MET2, MET3, MET4, VIA1, VIA2, VIA3};

const RISER: i64 = 400;
const TRACK: i64 = 400;
const PITCH: i64 = 1_000;
const GAP: i64 = 3_000;
const CHANNEL_GAP: i64 = 4_000;
const EDGE: i64 = 1_000;
/// met3 landings of 500 nm square meet m3.6's least area of 0.24 um2
const LANDING: i64 = 500;
/// A met4 pin, such as a MIM's top plate, steps this far out on met4 before it drops to met2, to
/// keep the drop's met3 clear of the plate's met3 (capm.11 asks 1.34 um).
const MET4_STEP: i64 = 2_500;

/// A cell of the library to place in the row, with its connections as (port, net).
pub struct Part<'a> {
    pub cell: &'a str,
    pub name: &'a str,
    pub connections: Vec<(&'a str, &'a str)>,
}

#[derive(Debug, PartialEq, Eq)]
pub enum RouteError {
    Instance(InstanceError),
    Empty(String),
    NoPin { instance: String, port: String },
    PinInside { instance: String, port: String },
    PinLayer { instance: String, port: String, layer: &'static str },
}

impl fmt::Display for RouteError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            RouteError::Instance(error) => write!(f, "{error}"),
            RouteError::Empty(cell) => write!(f, "cell {cell} has no shape to place"),
            RouteError::NoPin { instance, port } => write!(f, "port {port} of instance {instance} has no pin to wire to"),
            RouteError::PinInside { instance, port } => write!(f, "the pin of port {port} of instance {instance} is not on the cell's edge"),
            RouteError::PinLayer { instance, port, layer } => write!(f, "the pin of port {port} of instance {instance} is on {layer}, which the router doesn't take"),
        }
    }
}

impl std::error::Error for RouteError {}

impl From<InstanceError> for RouteError {
    fn from(error: InstanceError) -> Self {
        RouteError::Instance(error)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Side {
    Top,
    Bottom,
    Left,
    Right,
}

/// One pin to wire: where it is, on which layer, its net, and the channel it goes to.
struct Stop {
    net: String,
    layer: Layer,
    rect: Rect,
    side: Side,
    up: bool,
}

/// The met3 tracks and riser ends of the row, filled in as the pins are wired.
#[derive(Default)]
struct Channels {
    /// x of every riser end on each net's track, above and below
    above: BTreeMap<String, Vec<i64>>,
    below: BTreeMap<String, Vec<i64>>,
}

fn square(centre: Point, size: i64) -> Rect {
    Rect::centred(centre, size, size)
}

/// A via between two metals at a point, with a landing on each.
fn via(cell: &mut Cell, at: Point, lower: Layer) {
    let (cut, size, below, above, upper) = if lower == MET1 {
        (VIA1, rules::VIA1_SIZE, rules::VIA1_ENCLOSURE, rules::VIA1_ENCLOSURE, MET2)
    } else if lower == MET2 {
        (VIA2, rules::VIA2_SIZE, rules::MET2_VIA2_ENCLOSURE, rules::MET3_VIA2_ENCLOSURE, MET3)
    } else {
        (VIA3, rules::VIA3_SIZE, rules::MET3_VIA3_ENCLOSURE, rules::MET4_VIA3_ENCLOSURE, MET4)
    };
    let least = |layer: Layer| if layer == MET3 { LANDING } else { RISER };
    cell.draw(cut, square(at, size));
    cell.draw(lower, square(at, (size + 2 * below).max(least(lower))));
    cell.draw(upper, square(at, (size + 2 * above).max(least(upper))));
}

/// Takes a pin on any metal from met1 to met4 down or up to met2 at a point.
fn to_met2(cell: &mut Cell, at: Point, layer: Layer) {
    if layer == MET1 {
        via(cell, at, MET1);
    } else if layer == MET3 {
        via(cell, at, MET2);
    } else if layer == MET4 {
        via(cell, at, MET3);
        via(cell, at, MET2);
    }
}

fn riser(cell: &mut Cell, x: i64, from: i64, to: i64) {
    cell.draw(MET2, Rect::new(x - RISER / 2, from, x + RISER / 2, to));
}

/// Places the parts left to right and wires every port to its net. Returns the met3 track of each
/// net, the upper one where there are two, for pins and labels.
pub fn place_row(cell: &mut Cell, library: &Library, parts: &[Part]) -> Result<Routed, RouteError> {
    // sideways pins of each part, which set the gaps
    let mut sizes = Vec::new();
    for part in parts {
        let child = library.get(part.cell)?;
        let bounds = child.bounds().ok_or_else(|| RouteError::Empty(part.cell.to_string()))?;
        let count = |side: Side| {
            child.pins().iter().filter(|pin| part.connections.iter().any(|(port, _)| *port == pin.net) && side_of(&pin.rect, &bounds) == Some(side)).count() as i64
        };
        sizes.push((bounds, count(Side::Left), count(Side::Right)));
    }

    // placement, bottoms at y = 0
    let mut cursor = 0;
    let mut previous_right = 0;
    for (part, (bounds, left, right)) in parts.iter().zip(&sizes) {
        if cursor > 0 {
            cursor += GAP + (previous_right + left) * PITCH;
        }
        let origin = Point::new(cursor - bounds.x0, -bounds.y0);
        cell.place(library, part.cell, part.name, origin, Orientation::R0, &part.connections)?;
        cursor += bounds.width();
        previous_right = *right;
    }

    // every pin of every port, and its side
    let mut stops = Vec::new();
    for instance in cell.instances().to_vec() {
        let bounds = instance.transform_rect(&instance.cell.bounds().expect("placed cells have shapes"));
        for (port, net) in instance.cell.ports().iter().zip(&instance.nets) {
            let pins = instance.pins(port);
            let (layer, rect) = *pins.first().ok_or_else(|| RouteError::NoPin { instance: instance.name.clone(), port: port.clone() })?;
            if ![MET1, MET2, MET3, MET4].contains(&layer) {
                return Err(RouteError::PinLayer { instance: instance.name.clone(), port: port.clone(), layer: layer.name });
            }
            let side = side_of(&rect, &bounds).ok_or_else(|| RouteError::PinInside { instance: instance.name.clone(), port: port.clone() })?;
            stops.push(Stop { net: net.clone(), layer, rect, side, up: side != Side::Bottom });
        }
    }
    let row = cell.bounds().expect("the row has shapes");
    let above = row.y1 + CHANNEL_GAP;
    let below = row.y0 - CHANNEL_GAP;

    // nets in both channels, which need a column, and the order of the tracks
    let mut nets: Vec<String> = stops.iter().map(|stop| stop.net.clone()).collect();
    nets.sort();
    nets.dedup();
    let reaches = |net: &str, up: bool| stops.iter().any(|stop| stop.net == net && stop.up == up);
    let joined: Vec<String> = nets.iter().filter(|net| reaches(net, true) && reaches(net, false)).cloned().collect();
    let rest = nets.iter().filter(|net| !joined.contains(net)).cloned();
    let order: Vec<String> = joined.iter().cloned().chain(rest).collect();
    let track = |net: &str, up: bool| {
        let index = order.iter().position(|known| known == net).expect("every net has a track") as i64;
        if up {
            above + index * PITCH + TRACK / 2
        } else {
            below - index * PITCH - TRACK / 2
        }
    };

    // pins on the top and bottom edges, straight to their tracks
    let mut channels = Channels::default();
    let mut placed = Vec::new();
    for stop in stops.iter().filter(|stop| matches!(stop.side, Side::Top | Side::Bottom)) {
        let mut centre = stop.rect.centre();
        if stop.layer == MET4 {
            let step = if stop.up { MET4_STEP } else { -MET4_STEP };
            cell.draw(MET4, Rect::new(centre.x - RISER, centre.y, centre.x + RISER, centre.y + step));
            centre = Point::new(centre.x, centre.y + step);
        }
        to_met2(cell, centre, stop.layer);
        let end = track(&stop.net, stop.up);
        riser(cell, centre.x, centre.y.min(end), centre.y.max(end));
        channels.add(&stop.net, stop.up, centre.x);
        placed.push(centre.x);
    }

    // pins on the side edges, out into the gap and up, highest pin nearest the cell
    for instance in cell.instances().to_vec() {
        let bounds = instance.transform_rect(&instance.cell.bounds().expect("placed cells have shapes"));
        for side in [Side::Left, Side::Right] {
            let mut beside: Vec<&Stop> = stops.iter().filter(|stop| stop.side == side && bounds.contains(&stop.rect)).collect();
            beside.sort_by_key(|stop| -stop.rect.centre().y);
            for (rank, stop) in beside.iter().enumerate() {
                let centre = stop.rect.centre();
                let x = match side {
                    Side::Left => bounds.x0 - GAP / 2 - rank as i64 * PITCH,
                    _ => bounds.x1 + GAP / 2 + rank as i64 * PITCH,
                };
                to_met2(cell, centre, stop.layer);
                cell.draw(MET2, Rect::new(centre.x.min(x) - RISER / 2, centre.y - RISER / 2, centre.x.max(x) + RISER / 2, centre.y + RISER / 2));
                riser(cell, x, centre.y, track(&stop.net, true));
                channels.add(&stop.net, true, x);
                placed.push(x);
            }
        }
    }

    // tracks, and a column for each net in both channels
    let first_column = placed.iter().copied().chain([row.x1]).max().expect("a row has an edge") + GAP;
    let mut routed = Routed::default();
    for (up, ends) in [(true, &channels.above), (false, &channels.below)] {
        for (net, xs) in ends {
            let y = track(net, up);
            let column = joined.iter().position(|known| known == net).map(|index| first_column + index as i64 * PITCH);
            let x0 = *xs.iter().min().expect("a track has a riser");
            let x1 = column.into_iter().chain(xs.iter().copied()).max().expect("a track has a riser").max(x0 + LANDING);
            let rect = Rect::new(x0 - TRACK / 2, y - TRACK / 2, x1 + TRACK / 2, y + TRACK / 2);
            cell.draw(MET3, rect);
            for &x in xs {
                via(cell, Point::new(x, y), MET2);
            }
            routed.tracks.entry(net.clone()).or_insert(rect);
        }
    }
    for (index, net) in joined.iter().enumerate() {
        let x = first_column + index as i64 * PITCH;
        cell.draw(MET3, Rect::new(x - TRACK / 2, track(net, false) - TRACK / 2, x + TRACK / 2, track(net, true) + TRACK / 2));
    }
    Ok(routed)
}

/// The met3 track of each net, the upper one where there are two.
#[derive(Default)]
pub struct Routed {
    pub tracks: BTreeMap<String, Rect>,
}

impl Channels {
    fn add(&mut self, net: &str, up: bool, x: i64) {
        let side = if up { &mut self.above } else { &mut self.below };
        side.entry(net.to_string()).or_default().push(x);
    }
}

/// The edge of a cell that a pin lies nearest, if it lies within a micron of it. The bounds take
/// in implants and wells, which stand a little past the metal.
fn side_of(pin: &Rect, bounds: &Rect) -> Option<Side> {
    let distances = [
        (pin.y0 - bounds.y0, Side::Bottom),
        (bounds.y1 - pin.y1, Side::Top),
        (bounds.x1 - pin.x1, Side::Right),
        (pin.x0 - bounds.x0, Side::Left),
    ];
    let (distance, side) = distances.into_iter().min_by_key(|(distance, _)| *distance).expect("four edges");
    (distance <= EDGE).then_some(side)
}
