//! Rows of placed cells wired through met3 channels, one above each row and one below.
//!
//! Every pin leaves its cell on met2. A pin on a cell's top or bottom edge runs straight to the
//! channel on its side, and a pin on a left or right edge runs sideways into the gap beside the
//! cell and then up. The pins sideways get one riser column each, the highest pin nearest the
//! cell, so no sideways run crosses another net's riser. Each net has one met3 track in each
//! channel that it reaches, and a net in both channels joins its two tracks with a met3 column
//! to the right of the row. Those nets take the tracks nearest the row, in the order of their
//! columns, so no track crosses a column.
//!
//! Rows stacked by `place_rows` each keep two channels of their own, holding only the nets that
//! reach them. There every net with more than one track joins them with a met4 column right of
//! the rows, which crosses the other nets' tracks without touching them.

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
/// Between a stacked row and its first track, where the row has no met4 pin to step out
const STACKED_GAP: i64 = 1_500;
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

/// Where a row stands, and which nets its channels hold.
#[derive(Clone, Copy)]
enum Stacking {
    /// The row's bottom at y = 0, with a track for every net in each channel.
    Alone,
    /// The lowest track's lower edge at this y, each channel holding only the nets that reach it.
    Above(i64),
}

/// A placed row with its risers drawn, before its tracks are.
struct WiredRow {
    channels: Channels,
    above: Vec<String>,
    below: Vec<String>,
    /// y of the first track above and below the row
    first_above: i64,
    first_below: i64,
    /// nets in both channels, nearest the row in the order of their columns
    joined: Vec<String>,
    /// the rightmost riser or the row's right edge
    right: i64,
    /// the upper edge of the highest track, or the row's top if it has none above
    top: i64,
}

impl WiredRow {
    fn track(&self, net: &str, up: bool) -> i64 {
        let order = if up { &self.above } else { &self.below };
        let index = order.iter().position(|known| known == net).expect("every net has a track") as i64;
        if up {
            self.first_above + index * PITCH
        } else {
            self.first_below - index * PITCH
        }
    }
}

/// Places the parts left to right and draws every pin's way to its channel.
fn wire_row(cell: &mut Cell, library: &Library, parts: &[Part], stacking: Stacking) -> Result<WiredRow, RouteError> {
    // sideways pins of each part, which set the gaps, and the nets that leave downwards
    let mut sizes = Vec::new();
    let mut downward: Vec<&str> = Vec::new();
    let mut met4 = false;
    for part in parts {
        let child = library.get(part.cell)?;
        let bounds = child.bounds().ok_or_else(|| RouteError::Empty(part.cell.to_string()))?;
        let count = |side: Side| {
            child.pins().iter().filter(|pin| part.connections.iter().any(|(port, _)| *port == pin.net) && side_of(&pin.rect, &bounds) == Some(side)).count() as i64
        };
        sizes.push((bounds, count(Side::Left), count(Side::Right)));
        for (port, net) in &part.connections {
            if let Some(pin) = child.pins().iter().find(|pin| pin.net == *port) {
                if side_of(&pin.rect, &bounds) == Some(Side::Bottom) {
                    downward.push(net);
                }
                met4 |= pin.layer == MET4;
            }
        }
    }
    downward.sort();
    downward.dedup();
    let gap = match stacking {
        Stacking::Above(_) if !met4 => STACKED_GAP,
        _ => CHANNEL_GAP,
    };
    let floor = match stacking {
        Stacking::Alone => 0,
        Stacking::Above(y) => y + TRACK + (downward.len().max(1) as i64 - 1) * PITCH + gap,
    };

    // placement, bottoms on the floor
    let first = cell.instances().len();
    let mut cursor = 0;
    let mut previous_right = 0;
    for (part, (bounds, left, right)) in parts.iter().zip(&sizes) {
        if cursor > 0 {
            cursor += GAP + (previous_right + left) * PITCH;
        }
        let origin = Point::new(cursor - bounds.x0, floor - bounds.y0);
        cell.place(library, part.cell, part.name, origin, Orientation::R0, &part.connections)?;
        cursor += bounds.width();
        previous_right = *right;
    }
    let instances = cell.instances()[first..].to_vec();

    // every pin of every port, and its side
    let mut stops = Vec::new();
    let mut row: Option<Rect> = None;
    for instance in &instances {
        let bounds = instance.transform_rect(&instance.cell.bounds().expect("placed cells have shapes"));
        row = Some(row.map_or(bounds, |known| known.union(&bounds)));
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
    let row = row.ok_or_else(|| RouteError::Empty(cell.name().to_string()))?;

    // nets in both channels, which need a column, and the order of the tracks
    let mut nets: Vec<String> = stops.iter().map(|stop| stop.net.clone()).collect();
    nets.sort();
    nets.dedup();
    let reaches = |net: &str, up: bool| stops.iter().any(|stop| stop.net == net && stop.up == up);
    let joined: Vec<String> = nets.iter().filter(|net| reaches(net, true) && reaches(net, false)).cloned().collect();
    let rest = nets.iter().filter(|net| !joined.contains(net)).cloned();
    let order: Vec<String> = joined.iter().cloned().chain(rest).collect();
    let (above, below) = match stacking {
        Stacking::Alone => (order.clone(), order),
        Stacking::Above(_) => (
            order.iter().filter(|net| reaches(net, true)).cloned().collect(),
            order.iter().filter(|net| reaches(net, false)).cloned().collect(),
        ),
    };
    let mut wired = WiredRow {
        channels: Channels::default(),
        first_above: row.y1 + gap + TRACK / 2,
        first_below: row.y0 - gap - TRACK / 2,
        top: if above.is_empty() { row.y1 } else { row.y1 + gap + (above.len() as i64 - 1) * PITCH + TRACK },
        above,
        below,
        joined,
        right: row.x1,
    };

    // pins on the top and bottom edges, straight to their tracks
    let mut placed = Vec::new();
    for stop in stops.iter().filter(|stop| matches!(stop.side, Side::Top | Side::Bottom)) {
        let mut centre = stop.rect.centre();
        if stop.layer == MET4 {
            let step = if stop.up { MET4_STEP } else { -MET4_STEP };
            cell.draw(MET4, Rect::new(centre.x - RISER, centre.y, centre.x + RISER, centre.y + step));
            centre = Point::new(centre.x, centre.y + step);
        }
        to_met2(cell, centre, stop.layer);
        let end = wired.track(&stop.net, stop.up);
        riser(cell, centre.x, centre.y.min(end), centre.y.max(end));
        wired.channels.add(&stop.net, stop.up, centre.x);
        placed.push(centre.x);
    }

    // pins on the side edges, out into the gap and up, highest pin nearest the cell
    for instance in &instances {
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
                riser(cell, x, centre.y, wired.track(&stop.net, true));
                wired.channels.add(&stop.net, true, x);
                placed.push(x);
            }
        }
    }
    wired.right = placed.into_iter().chain([row.x1]).max().expect("a row has an edge");
    Ok(wired)
}

/// A met3 track through the riser ends at y, out to a column at `reach` if there is one.
fn track(cell: &mut Cell, y: i64, ends: &[i64], reach: Option<i64>) -> Rect {
    let x0 = *ends.iter().min().expect("a track has a riser");
    let x1 = reach.into_iter().chain(ends.iter().copied()).max().expect("a track has a riser").max(x0 + LANDING);
    let rect = Rect::new(x0 - TRACK / 2, y - TRACK / 2, x1 + TRACK / 2, y + TRACK / 2);
    cell.draw(MET3, rect);
    for &x in ends {
        via(cell, Point::new(x, y), MET2);
    }
    rect
}

/// Places the parts left to right and wires every port to its net. Returns the met3 track of each
/// net, the upper one where there are two, for pins and labels.
pub fn place_row(cell: &mut Cell, library: &Library, parts: &[Part]) -> Result<Routed, RouteError> {
    let row = wire_row(cell, library, parts, Stacking::Alone)?;

    // tracks, and a met3 column for each net in both channels
    let first_column = row.right + GAP;
    let mut routed = Routed::default();
    for (up, ends) in [(true, &row.channels.above), (false, &row.channels.below)] {
        for (net, xs) in ends {
            let column = row.joined.iter().position(|known| known == net).map(|index| first_column + index as i64 * PITCH);
            let rect = track(cell, row.track(net, up), xs, column);
            routed.tracks.entry(net.clone()).or_insert(rect);
        }
    }
    for (index, net) in row.joined.iter().enumerate() {
        let x = first_column + index as i64 * PITCH;
        cell.draw(MET3, Rect::new(x - TRACK / 2, row.track(net, false) - TRACK / 2, x + TRACK / 2, row.track(net, true) + TRACK / 2));
    }
    Ok(routed)
}

/// Places rows of parts from the bottom up, each between two channels of its own, and joins each
/// net's tracks in different channels with a met4 column right of the rows. met4 crosses the met3
/// tracks without touching them, so the columns can stand in any order. Returns the highest met3
/// track of each net.
pub fn place_rows(cell: &mut Cell, library: &Library, rows: &[Vec<Part>]) -> Result<Routed, RouteError> {
    let mut floor = 0;
    let mut wired = Vec::new();
    for parts in rows {
        let row = wire_row(cell, library, parts, Stacking::Above(floor))?;
        floor = row.top + PITCH;
        wired.push(row);
    }

    // every track of each net, from the bottom up
    let mut tracks: BTreeMap<String, Vec<(i64, Vec<i64>)>> = BTreeMap::new();
    for row in &wired {
        for (up, ends) in [(false, &row.channels.below), (true, &row.channels.above)] {
            for (net, xs) in ends {
                tracks.entry(net.clone()).or_default().push((row.track(net, up), xs.clone()));
            }
        }
    }

    // a column for each net with more than one track
    let first_column = wired.iter().map(|row| row.right).max().unwrap_or(0) + GAP;
    let mut routed = Routed::default();
    let mut index = 0;
    for (net, list) in &tracks {
        let column = (list.len() > 1).then(|| first_column + index * PITCH);
        for (y, xs) in list {
            routed.tracks.insert(net.clone(), track(cell, *y, xs, column));
        }
        if let Some(x) = column {
            let (low, high) = (list.iter().map(|(y, _)| *y).min().expect("a net has a track"), list.iter().map(|(y, _)| *y).max().expect("a net has a track"));
            for (y, _) in list {
                via(cell, Point::new(x, *y), MET3);
            }
            cell.draw(MET4, Rect::new(x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, high + TRACK / 2));
            index += 1;
        }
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

/// What the wiring of a cell joins: every pin that the router takes, with the top cell's own pins
/// and labels, grouped by the metal and vias of the top cell. Each fault is one line: a net whose
/// pins lie in more than one group, or a group that holds pins of two nets.
#[cfg(test)]
pub(crate) fn wiring_faults(cell: &Cell, shapes: &[crate::cell::Shape]) -> Vec<String> {
    // pins first, then the drawn shapes
    let mut nodes: Vec<(Layer, Rect, Option<String>)> = Vec::new();
    for instance in cell.instances() {
        for (port, net) in instance.cell.ports().iter().zip(&instance.nets) {
            if let Some(&(layer, rect)) = instance.pins(port).first() {
                nodes.push((layer, rect, Some(net.clone())));
            }
        }
    }
    for pin in cell.pins().iter().chain(cell.labels()) {
        nodes.push((pin.layer, pin.rect, Some(pin.net.clone())));
    }
    let pins = nodes.len();
    let conductors = [MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4];
    nodes.extend(shapes.iter().filter(|shape| conductors.contains(&shape.layer)).map(|shape| (shape.layer, shape.rect, None)));

    // a via joins the metals on either side, and a metal every shape on it that it touches
    let level = |layer: Layer| conductors.iter().position(|known| *known == layer).expect("a conductor") as i64;
    let joins = |a: &(Layer, Rect, Option<String>), b: &(Layer, Rect, Option<String>)| {
        let touch = a.1.x0 <= b.1.x1 && b.1.x0 <= a.1.x1 && a.1.y0 <= b.1.y1 && b.1.y0 <= a.1.y1;
        let (la, lb) = (level(a.0), level(b.0));
        let via = |l: i64| l % 2 == 1;
        touch && (la == lb && !via(la) || (la - lb).abs() == 1 && (via(la) || via(lb)))
    };
    let mut group: Vec<usize> = (0..nodes.len()).collect();
    fn root(group: &mut [usize], mut index: usize) -> usize {
        while group[index] != index {
            group[index] = group[group[index]];
            index = group[index];
        }
        index
    }
    for a in 0..nodes.len() {
        for b in a + 1..nodes.len() {
            if (a >= pins || b >= pins) && joins(&nodes[a], &nodes[b]) {
                let (ra, rb) = (root(&mut group, a), root(&mut group, b));
                group[ra] = rb;
            }
        }
    }

    // nets of each group, and groups of each net
    let mut nets_of: BTreeMap<usize, Vec<String>> = BTreeMap::new();
    let mut groups_of: BTreeMap<String, Vec<usize>> = BTreeMap::new();
    for (index, node) in nodes.iter().enumerate().take(pins) {
        let net = node.2.clone().expect("pins have nets");
        let found = root(&mut group, index);
        nets_of.entry(found).or_default().push(net.clone());
        groups_of.entry(net).or_default().push(found);
    }
    let mut faults = Vec::new();
    for (net, mut found) in groups_of {
        found.sort();
        found.dedup();
        if found.len() > 1 {
            faults.push(format!("{net} is open, in {} pieces", found.len()));
        }
    }
    for mut nets in nets_of.into_values() {
        nets.sort();
        nets.dedup();
        if nets.len() > 1 {
            faults.push(format!("{} are shorted", nets.join(" and ")));
        }
    }
    faults
}
