//! nfet_01v8 and pfet_01v8, drawn finger by finger on one diffusion.

use std::fmt;

use crate::cell::{Cell, Device};
use crate::geometry::{bounds, snap, square_array, Point, Rect};
use crate::tech::{rules, Layer, DIFF, LI1, LICON, MCON, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM, VIA1};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MosKind {
    Nfet,
    Pfet,
}

impl MosKind {
    pub const ALL: [MosKind; 2] = [MosKind::Nfet, MosKind::Pfet];

    pub fn model(self) -> &'static str {
        match self {
            MosKind::Nfet => "sky130_fd_pr__nfet_01v8",
            MosKind::Pfet => "sky130_fd_pr__pfet_01v8",
        }
    }

    pub fn from_model(name: &str) -> Result<MosKind, MosError> {
        MosKind::ALL
            .into_iter()
            .find(|kind| kind.model() == name)
            .ok_or_else(|| MosError::UnknownDevice(name.to_string()))
    }

    pub fn implant(self) -> Layer {
        match self {
            MosKind::Nfet => NSDM,
            MosKind::Pfet => PSDM,
        }
    }
}

#[derive(Debug, PartialEq, Eq)]
pub enum MosError {
    UnknownDevice(String),
    ShortGate(i64),
    NarrowFinger(i64),
    LongGate(i64),
    WideFinger(i64),
    NoFingers,
    TooManyFingers(u32),
    OffGrid { what: &'static str, value: i64 },
}

impl fmt::Display for MosError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            MosError::UnknownDevice(name) => write!(
                f,
                "unknown device '{name}'; dipper draws {} and {}",
                MosKind::Nfet.model(),
                MosKind::Pfet.model()
            ),
            MosError::ShortGate(length) => {
                write!(f, "gate length {length} nm is under the kit's {} nm", rules::GATE_LENGTH_MIN)
            }
            MosError::NarrowFinger(width) => {
                write!(f, "finger width {width} nm is under the kit's {} nm", rules::GATE_WIDTH_MIN)
            }
            MosError::LongGate(length) => {
                write!(f, "gate length {length} nm is over the {LONGEST_GATE} nm that the kit's models cover")
            }
            MosError::WideFinger(width) => {
                write!(f, "finger width {width} nm is over the {WIDEST_FINGER} nm that the kit's models cover")
            }
            MosError::NoFingers => write!(f, "a device needs at least one finger"),
            MosError::TooManyFingers(fingers) => write!(f, "{fingers} fingers are over the {MOST_FINGERS} that one device may have"),
            MosError::OffGrid { what, value } => write!(f, "{what} {value} nm is off the {} nm grid", rules::GRID),
        }
    }
}

impl std::error::Error for MosError {}

/// The largest wmax and lmax of the kit's nfet_01v8 and pfet_01v8 model bins are both 1e-4 m.
pub const WIDEST_FINGER: i64 = 100_000;
pub const LONGEST_GATE: i64 = 100_000;
/// At the largest size the pair puts two devices of 64 fingers on one diffusion, about 12.8 mm by 0.1 mm.
pub const MOST_FINGERS: u32 = 64;

/// A multi-finger MOS device: the width is that of one finger.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Mos {
    pub kind: MosKind,
    pub width: i64,
    pub length: i64,
    pub fingers: u32,
}

/// Nets of a device in the model's terminal order.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MosNets<'a> {
    pub drain: &'a str,
    pub gate: &'a str,
    pub source: &'a str,
    pub bulk: &'a str,
}

/// Where a standalone device can be wired: the gate bar and source bar on met1, the drain bus on met2.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MosPorts {
    pub gate: Rect,
    pub source: Rect,
    pub drain: Rect,
    pub bounds: Rect,
}

/// Width of every source and drain strip, end strips included. It holds a contact 55 nm clear
/// of each gate and keeps poly heads of 150 nm gates 210 nm apart.
pub const STRIP: i64 = 340;
const HEAD_CLEARANCE: i64 = 300;
const STRIP_METAL: i64 = 260;
const BAR: i64 = 400;

/// Height of the primitives' met2 buses, risers and pins where there is room.
pub const BUS: i64 = 800;
/// met2 between buses that run side by side over a diffusion
pub const BUS_SPACING: i64 = 140;

/// The height of a met2 bus in a band of this height over a diffusion, or none if no via row fits.
///
/// The vias go 55 nm inside the bus, so a bus a little short of room for two rows would still get
/// two, with under 85 nm of met2 above and below them (m2.5). We cap the height below the next
/// row, and keep it a whole number of double grid steps so that both edges stay on the grid.
pub fn bus_height(band: i64) -> Option<i64> {
    let room = BUS.min(snap(band) - BUS_SPACING);
    let least = rules::VIA1_SIZE + 2 * rules::VIA1_ENCLOSURE;
    if room < least {
        return None;
    }
    let rows = (room - least) / rules::VIA1_PITCH + 1;
    let below_next_row = rows * rules::VIA1_PITCH + rules::VIA1_SIZE + 2 * rules::VIA1_ENCLOSURE_ALL - rules::GRID;
    Some(room.min(below_next_row) / (2 * rules::GRID) * (2 * rules::GRID))
}

/// Via1 cuts filling an area where met1 and met2 cross, 55 nm inside it.
pub fn bus_vias(cell: &mut Cell, area: Rect) {
    cell.draw_all(VIA1, square_array(&area, rules::VIA1_SIZE, rules::VIA1_PITCH, rules::VIA1_ENCLOSURE_ALL));
}

impl Mos {
    pub fn new(model: &str, width: i64, length: i64, fingers: u32) -> Result<Mos, MosError> {
        let kind = MosKind::from_model(model)?;
        for (what, value) in [("finger width", width), ("gate length", length)] {
            if value % rules::GRID != 0 {
                return Err(MosError::OffGrid { what, value });
            }
        }
        if length < rules::GATE_LENGTH_MIN {
            return Err(MosError::ShortGate(length));
        }
        if width < rules::GATE_WIDTH_MIN {
            return Err(MosError::NarrowFinger(width));
        }
        if length > LONGEST_GATE {
            return Err(MosError::LongGate(length));
        }
        if width > WIDEST_FINGER {
            return Err(MosError::WideFinger(width));
        }
        if fingers == 0 {
            return Err(MosError::NoFingers);
        }
        if fingers > MOST_FINGERS {
            return Err(MosError::TooManyFingers(fingers));
        }
        Ok(Mos { kind, width, length, fingers })
    }

    pub fn pitch(&self) -> i64 {
        self.length + STRIP
    }

    /// Instance parameters in the kit's units. The kit's w is the total over all fingers, so
    /// four fingers of 15 um are w=60 nf=4, and netgen adds the widths of the extracted fingers.
    pub fn params(&self) -> Vec<(&'static str, String)> {
        vec![
            ("w", microns(self.width * self.fingers as i64)),
            ("l", microns(self.length)),
            ("nf", self.fingers.to_string()),
        ]
    }

    /// Draws the device with its diffusion's lower-left corner at the origin, source strips at
    /// both ends for an even finger count, every gate contacted above the diffusion.
    pub fn draw(&self, cell: &mut Cell, origin: Point, name: &str, nets: MosNets) -> MosPorts {
        let strips: Vec<&str> = (0..=self.fingers).map(|index| if index % 2 == 0 { nets.source } else { nets.drain }).collect();
        let row = Row {
            kind: self.kind,
            width: self.width,
            length: self.length,
            bulk: nets.bulk,
            devices: vec![RowDevice { name, drain: nets.drain, gate: nets.gate, source: nets.source }],
            slots: vec![Slot { device: 0, head: Head::Above }; self.fingers as usize],
            strips,
        };
        let drawn = row.draw(cell, origin);

        // gate bar over the heads, source bar below the diffusion
        let gate = bounds(&drawn.heads).expect("a device has a gate");
        cell.draw(MET1, gate);
        let source_strips: Vec<Rect> = drawn.strips.iter().step_by(2).copied().collect();
        let bottom = drawn.diff.y0 - HEAD_CLEARANCE;
        let source = Rect::new(source_strips[0].x0, bottom - BAR, source_strips.last().unwrap().x1, bottom);
        cell.draw(MET1, source);
        for strip in &source_strips {
            cell.draw(MET1, Rect::new(strip.x0, source.y1, strip.x1, strip.y0));
        }

        // drain bus on met2 across the middle of the diffusion
        let drain_strips: Vec<Rect> = drawn.strips.iter().skip(1).step_by(2).copied().collect();
        let middle = drawn.diff.centre().y;
        let half = (rules::VIA1_SIZE + 2 * rules::VIA1_ENCLOSURE) / 2;
        let drain = Rect::new(drain_strips[0].x0, middle - half, drain_strips.last().unwrap().x1, middle + half);
        cell.draw(MET2, drain);
        for strip in &drain_strips {
            let crossing = Rect::new(strip.x0, drain.y0, strip.x1, drain.y1);
            cell.draw_all(VIA1, square_array(&crossing, rules::VIA1_SIZE, rules::VIA1_PITCH, rules::VIA1_ENCLOSURE_ALL));
        }

        MosPorts { gate, source, drain, bounds: drawn.bounds.union(&source) }
    }
}

/// A length in nm as the kit's microns, with no trailing zeros.
pub fn microns(nm: i64) -> String {
    let text = format!("{}.{:03}", nm / 1000, (nm % 1000).abs());
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// The side of the diffusion where a finger's gate is contacted.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Head {
    Above,
    Below,
}

/// One gate position of a row: the device it belongs to and where its poly is contacted.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Slot {
    pub device: usize,
    pub head: Head,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct RowDevice<'a> {
    pub name: &'a str,
    pub drain: &'a str,
    pub gate: &'a str,
    pub source: &'a str,
}

/// Fingers of one or more devices on one diffusion, with a strip between each two gates and at
/// both ends. Each finger must lie between a strip on its device's drain and one on its source.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Row<'a> {
    pub kind: MosKind,
    pub width: i64,
    pub length: i64,
    pub bulk: &'a str,
    pub devices: Vec<RowDevice<'a>>,
    pub slots: Vec<Slot>,
    pub strips: Vec<&'a str>,
}

/// What a row drew, for the wiring around it: the met1 of each strip and of each gate's head.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct RowShapes {
    pub diff: Rect,
    pub gates: Vec<Rect>,
    pub strips: Vec<Rect>,
    pub heads: Vec<Rect>,
    pub bounds: Rect,
}

impl Row<'_> {
    pub fn pitch(&self) -> i64 {
        self.length + STRIP
    }

    /// Width of the diffusion.
    pub fn span(&self) -> i64 {
        self.slots.len() as i64 * self.pitch() + STRIP
    }

    /// Draws the row with its diffusion's lower-left corner at the origin and records one
    /// instance for each device.
    pub fn draw(&self, cell: &mut Cell, origin: Point) -> RowShapes {
        let shapes = self.draw_only(cell, origin);
        let mut instances = Instances::new(self.kind, self.width, self.length, self.bulk);
        instances.add(self, &shapes);
        instances.record(cell);
        shapes
    }

    /// Draws the row and records nothing, for devices whose fingers span several rows.
    pub fn draw_only(&self, cell: &mut Cell, origin: Point) -> RowShapes {
        assert_eq!(self.strips.len(), self.slots.len() + 1, "a row of {} gates needs {} strips", self.slots.len(), self.slots.len() + 1);
        for (index, slot) in self.slots.iter().enumerate() {
            let device = &self.devices[slot.device];
            let mut sides = [self.strips[index], self.strips[index + 1]];
            let mut terminals = [device.drain, device.source];
            sides.sort_unstable();
            terminals.sort_unstable();
            assert_eq!(sides, terminals, "finger {index} of {} lies between {sides:?}", device.name);
        }

        let pitch = self.pitch();
        let diff = Rect::new(origin.x, origin.y, origin.x + self.span(), origin.y + self.width);
        let mut drawn = Vec::new();
        drawn.push(diff.grow(rules::IMPLANT_ENCLOSURE));

        // diffusion, implant, well
        cell.draw(DIFF, diff);
        cell.draw(self.kind.implant(), diff.grow(rules::IMPLANT_ENCLOSURE));
        if self.kind == MosKind::Pfet {
            let mut well = diff.grow(rules::NWELL_ENCLOSURE);
            let short = (rules::NWELL_WIDTH - well.height()).max(0);
            well = Rect::new(well.x0, well.y0 - short / 2, well.x1, well.y1 + short - short / 2);
            cell.draw(NWELL, well);
            drawn.push(well);
        }

        // source and drain strips
        let mut strips = Vec::new();
        for index in 0..self.strips.len() as i64 {
            let centre = origin.x + index * pitch + STRIP / 2;
            let column = Rect::new(
                centre - rules::LICON_SIZE / 2,
                diff.y0 + rules::LI_LICON_ENCLOSURE,
                centre + rules::LICON_SIZE / 2,
                diff.y1 - rules::LI_LICON_ENCLOSURE,
            );
            let li = Rect::new(column.x0, diff.y0, column.x1, diff.y1);
            let metal = Rect::new(centre - STRIP_METAL / 2, diff.y0, centre + STRIP_METAL / 2, diff.y1);
            cell.draw_all(LICON, square_array(&column, rules::LICON_SIZE, rules::LICON_PITCH, 0));
            cell.draw(LI1, li);
            let stack = Rect::new(li.x0, li.y0 + rules::MET1_MCON_ENCLOSURE, li.x1, li.y1 - rules::MET1_MCON_ENCLOSURE);
            cell.draw_all(MCON, square_array(&stack, rules::MCON_SIZE, rules::MCON_PITCH, 0));
            cell.draw(MET1, metal);
            strips.push(metal);
        }

        // gates, each with its own contacted head, widened evenly on the grid under a short gate
        let narrowest = rules::LICON_SIZE + 2 * rules::POLY_LICON_ENCLOSURE;
        let overhang = ((narrowest - self.length).max(0) + 2 * rules::GRID - 1) / (2 * rules::GRID) * rules::GRID;
        let mut gates = Vec::new();
        let mut heads = Vec::new();
        let mut npc: [Option<Rect>; 2] = [None, None];
        for (index, slot) in self.slots.iter().enumerate() {
            let x0 = origin.x + STRIP + index as i64 * pitch;
            let gate = Rect::new(x0, diff.y0, x0 + self.length, diff.y1);
            let (contacts_y0, side) = match slot.head {
                Head::Above => (diff.y1 + HEAD_CLEARANCE, 0),
                Head::Below => (diff.y0 - HEAD_CLEARANCE - rules::LICON_SIZE, 1),
            };
            let contacts_y1 = contacts_y0 + rules::LICON_SIZE;
            let head = Rect::new(
                gate.x0 - overhang,
                contacts_y0 - rules::POLY_LICON_ENCLOSURE_ONE_WAY,
                gate.x1 + overhang,
                contacts_y1 + rules::POLY_LICON_ENCLOSURE_ONE_WAY,
            );
            let finger = match slot.head {
                Head::Above => Rect::new(gate.x0, diff.y0 - rules::POLY_ENDCAP, gate.x1, head.y1),
                Head::Below => Rect::new(gate.x0, head.y0, gate.x1, diff.y1 + rules::POLY_ENDCAP),
            };
            cell.draw(POLY, finger);
            cell.draw(POLY, head);

            let row = Rect::new(head.x0 + rules::POLY_LICON_ENCLOSURE, contacts_y0, head.x1 - rules::POLY_LICON_ENCLOSURE, contacts_y1);
            let contacts = square_array(&row, rules::LICON_SIZE, rules::LICON_PITCH, 0);
            let span = bounds(&contacts).expect("a poly head holds a contact");
            let li = Rect::new(span.x0, span.y0 - rules::LI_LICON_ENCLOSURE, span.x1, span.y1 + rules::LI_LICON_ENCLOSURE);
            let mcons = square_array(&li, rules::MCON_SIZE, rules::MCON_PITCH, 0);
            let metal = bounds(&mcons).expect("a head pad holds a contact").grow(rules::MET1_MCON_ENCLOSURE);
            cell.draw_all(LICON, contacts);
            cell.draw(LI1, li);
            cell.draw_all(MCON, mcons);
            cell.draw(MET1, metal);
            let cut = span.grow(rules::NPC_LICON_ENCLOSURE);
            npc[side] = Some(npc[side].map_or(cut, |all| all.union(&cut)));

            drawn.extend([finger, head, metal]);
            gates.push(gate);
            heads.push(metal);
        }

        // One npc strip a side, because cuts of neighbouring heads would sit closer than npc.2.
        for cut in npc.into_iter().flatten() {
            cell.draw(NPC, cut);
            drawn.push(cut);
        }

        RowShapes { diff, gates, strips, heads, bounds: bounds(&drawn).expect("a row draws shapes") }
    }
}

/// Fingers gathered device by device over one or more rows of one size, each device recorded as
/// one instance at the mean of its gates.
pub struct Instances<'a> {
    kind: MosKind,
    width: i64,
    length: i64,
    bulk: &'a str,
    devices: Vec<(RowDevice<'a>, Vec<Rect>)>,
}

impl<'a> Instances<'a> {
    pub fn new(kind: MosKind, width: i64, length: i64, bulk: &'a str) -> Instances<'a> {
        Instances { kind, width, length, bulk, devices: Vec::new() }
    }

    pub fn add(&mut self, row: &Row<'a>, shapes: &RowShapes) {
        assert!(
            (row.kind, row.width, row.length, row.bulk) == (self.kind, self.width, self.length, self.bulk),
            "a row of another size or bulk can't join these instances"
        );
        for (slot, gate) in row.slots.iter().zip(&shapes.gates) {
            let device = row.devices[slot.device];
            match self.devices.iter_mut().find(|(known, _)| known.name == device.name) {
                Some((known, gates)) => {
                    assert_eq!(*known, device, "{} is listed twice with other nets", device.name);
                    gates.push(*gate);
                }
                None => self.devices.push((device, vec![*gate])),
            }
        }
    }

    pub fn record(self, cell: &mut Cell) {
        for (device, gates) in self.devices {
            let count = gates.len() as i64;
            let centre = Point::new(
                gates.iter().map(|gate| gate.x0 + gate.x1).sum::<i64>() / (2 * count),
                gates.iter().map(|gate| gate.y0 + gate.y1).sum::<i64>() / (2 * count),
            );
            let mos = Mos { kind: self.kind, width: self.width, length: self.length, fingers: gates.len() as u32 };
            cell.record(Device {
                name: device.name.to_string(),
                model: self.kind.model(),
                nets: [device.drain, device.gate, device.source, self.bulk].iter().map(|net| net.to_string()).collect(),
                params: mos.params(),
                centre,
            });
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::rules::GRID;

    const NETS: MosNets = MosNets { drain: "d", gate: "g", source: "s", bulk: "b" };

    fn nfet(width: i64, length: i64, fingers: u32) -> Mos {
        Mos::new("sky130_fd_pr__nfet_01v8", width, length, fingers).unwrap()
    }

    #[test]
    fn bus_vias_keep_their_met2_enclosure_in_every_band() {
        // Rows of vias inset by 55 nm fill the bus, and the met2 left above and below them must be
        // at least 85 nm (m2.5). Bands of 800 to 855 nm once gave 660 to 715 nm buses with 70 nm.
        for band in (460..=2_000).step_by(rules::GRID as usize) {
            let Some(height) = bus_height(band) else { continue };
            let rows = (height - 2 * rules::VIA1_ENCLOSURE_ALL - rules::VIA1_SIZE) / rules::VIA1_PITCH + 1;
            let margin = (height - (rows - 1) * rules::VIA1_PITCH - rules::VIA1_SIZE) / 2;
            assert!(margin >= rules::VIA1_ENCLOSURE, "band {band}: bus {height}, {rows} rows, margin {margin}");
            assert_eq!(height % (2 * rules::GRID), 0, "band {band}");
        }
        assert_eq!(bus_height(5_000), Some(BUS));
        assert_eq!(bus_height(455), None);
        assert_eq!(bus_height(460), Some(320));
    }

    #[test]
    fn bad_parameters_are_refused() {
        let model = "sky130_fd_pr__nfet_01v8";
        assert_eq!(Mos::new(model, 1000, 145, 1), Err(MosError::ShortGate(145)));
        assert_eq!(Mos::new(model, 415, 150, 1), Err(MosError::NarrowFinger(415)));
        assert_eq!(Mos::new(model, 1000, 150, 0), Err(MosError::NoFingers));
        assert_eq!(Mos::new("nokit", 1000, 150, 1), Err(MosError::UnknownDevice("nokit".to_string())));
        assert_eq!(Mos::new(model, 1000, 152, 1), Err(MosError::OffGrid { what: "gate length", value: 152 }));
        assert_eq!(Mos::new(model, 1003, 150, 1), Err(MosError::OffGrid { what: "finger width", value: 1003 }));
        assert!(Mos::new(model, 420, 150, 1).is_ok());
        assert!(Mos::new("sky130_fd_pr__pfet_01v8", 420, 150, 1).is_ok());
    }

    #[test]
    fn sizes_past_the_models_are_refused() {
        let model = "sky130_fd_pr__nfet_01v8";
        assert_eq!(Mos::new(model, 100_005, 150, 1), Err(MosError::WideFinger(100_005)));
        assert_eq!(Mos::new(model, 1000, 100_005, 1), Err(MosError::LongGate(100_005)));
        assert_eq!(Mos::new(model, 1000, 150, 65), Err(MosError::TooManyFingers(65)));
        assert_eq!(Mos::new(model, 1_000_000_000, 150, 1), Err(MosError::WideFinger(1_000_000_000)));
        assert_eq!(Mos::new(model, 1000, 150, u32::MAX), Err(MosError::TooManyFingers(u32::MAX)));
        assert!(Mos::new(model, 100_000, 100_000, 64).is_ok());
        assert!(Mos::new("sky130_fd_pr__pfet_01v8", 100_000, 100_000, 64).is_ok());
    }

    #[test]
    fn messages_name_the_value_and_the_limit() {
        assert_eq!(MosError::ShortGate(145).to_string(), "gate length 145 nm is under the kit's 150 nm");
        assert!(MosError::UnknownDevice("nokit".into()).to_string().starts_with("unknown device 'nokit'"));
        assert_eq!(MosError::OffGrid { what: "gate length", value: 152 }.to_string(), "gate length 152 nm is off the 5 nm grid");
        assert_eq!(MosError::WideFinger(1_000_000_000).to_string(), "finger width 1000000000 nm is over the 100000 nm that the kit's models cover");
        assert_eq!(MosError::LongGate(100_005).to_string(), "gate length 100005 nm is over the 100000 nm that the kit's models cover");
        assert_eq!(MosError::TooManyFingers(65).to_string(), "65 fingers are over the 64 that one device may have");
    }

    #[test]
    fn microns_print_like_the_kit() {
        assert_eq!(microns(60000), "60");
        assert_eq!(microns(150), "0.15");
        assert_eq!(microns(1410), "1.41");
        assert_eq!(microns(2345), "2.345");
        assert_eq!(microns(420), "0.42");
    }

    #[test]
    fn width_is_the_total_over_fingers() {
        let params = nfet(15000, 2000, 4).params();
        assert_eq!(params, [("w", "60".to_string()), ("l", "2".to_string()), ("nf", "4".to_string())]);
    }

    #[test]
    fn even_finger_count_puts_the_source_at_both_ends() {
        for fingers in [1, 2, 3, 4] {
            let mut cell = Cell::new("device", &["d", "g", "s", "b"]);
            let ports = nfet(1000, 150, fingers).draw(&mut cell, Point::new(0, 0), "m1", NETS);
            let device = &cell.devices()[0];
            assert_eq!(device.nets, ["d", "g", "s", "b"]);
            assert_eq!(device.params[2].1, fingers.to_string());
            let gates = cell.shapes().iter().filter(|shape| shape.layer == POLY).count();
            assert_eq!(gates as u32, 2 * fingers, "a finger and its head for each gate");
            // the source bar reaches both end strips only when the count is even
            let span = fingers as i64 * (150 + STRIP) + STRIP;
            assert_eq!(ports.source.x0, STRIP / 2 - STRIP_METAL / 2);
            let reaches_right_end = ports.source.x1 == span - STRIP / 2 + STRIP_METAL / 2;
            assert_eq!(reaches_right_end, fingers % 2 == 0, "{fingers} fingers");
        }
    }

    #[test]
    fn drawn_gates_have_the_requested_size() {
        let mut cell = Cell::new("device", &["d", "g", "s", "b"]);
        let mos = Mos::new("sky130_fd_pr__pfet_01v8", 1500, 500, 3).unwrap();
        mos.draw(&mut cell, Point::new(0, 0), "m1", NETS);
        let diff = cell.shapes().iter().find(|shape| shape.layer == DIFF).unwrap().rect;
        let fingers: Vec<Rect> = cell.shapes().iter().filter(|shape| shape.layer == POLY && shape.rect.y0 < diff.y0).map(|shape| shape.rect).collect();
        assert_eq!(fingers.len(), 3);
        for finger in &fingers {
            assert_eq!(finger.width(), 500);
            assert!(finger.y0 <= diff.y0 - rules::POLY_ENDCAP && finger.y1 > diff.y1);
        }
        assert_eq!(diff.height(), 1500);
        assert!(cell.shapes().iter().any(|shape| shape.layer == NWELL && shape.rect.contains(&diff.grow(rules::NWELL_ENCLOSURE))));
        assert!(cell.shapes().iter().all(|shape| shape.rect.x0 % GRID == 0 && shape.rect.y1 % GRID == 0));
    }

    #[test]
    fn heads_of_short_gates_are_wide_enough_and_on_the_grid() {
        for length in [150, 155, 265, 270, 455] {
            let mut cell = Cell::new("device", &["d", "g", "s", "b"]);
            nfet(1000, length, 2).draw(&mut cell, Point::new(0, 0), "m1", NETS);
            let heads: Vec<Rect> = cell.shapes().iter().filter(|shape| shape.layer == POLY && shape.rect.height() == 330).map(|shape| shape.rect).collect();
            assert_eq!(heads.len(), 2, "{length}");
            for head in heads {
                assert!(head.width() >= 270 && head.width() >= length, "{length}: {head:?}");
                assert_eq!((head.x0 % GRID, head.x1 % GRID), (0, 0), "{length}: {head:?}");
            }
            assert!(cell.shapes().iter().all(|shape| [shape.rect.x0, shape.rect.x1, shape.rect.y0, shape.rect.y1].iter().all(|v| v % GRID == 0)));
        }
    }

    #[test]
    #[should_panic(expected = "lies between")]
    fn a_finger_between_the_wrong_strips_is_refused() {
        let row = Row {
            kind: MosKind::Nfet,
            width: 1000,
            length: 150,
            bulk: "b",
            devices: vec![RowDevice { name: "m1", drain: "d", gate: "g", source: "s" }],
            slots: vec![Slot { device: 0, head: Head::Above }; 2],
            strips: vec!["s", "d", "d"],
        };
        row.draw(&mut Cell::new("row", &[]), Point::new(0, 0));
    }
}
