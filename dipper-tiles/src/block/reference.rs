//! The reference block dt_reference, and the trial floorplan of cell outlines that its rows follow.

use std::collections::BTreeMap;
use std::fmt;

use crate::cell::{Cell, Library, Orientation};
use crate::device::Mos;
use crate::geometry::{Point, Rect};
use crate::primitive::mim_cap::{mim_cap, mim_strip, reference_mim_cap, reference_mim_strip, MimCapParams};
use crate::primitive::mirror::reference_mirror;
use crate::block::opamp::{opamp_bias, opamp_load, opamp_sink, opamp_tail, opamp_zero};
use crate::primitive::pair::input_pair;
use crate::block::startup::{opamp_floor, startup};
use crate::primitive::{load, mirror, pair, pnp_array, pnp_unit, resistor_array, resistor_core, resistor_divider, PnpArrayParams};
use crate::route::{place_rows, Part, RouteError};
use crate::sizing::DesignPoint;
use crate::tech::MET3;

/// A routing channel between two bands, as wide as each of dt_opamp's.
pub const CHANNEL: i64 = 12_000;
/// Between neighbouring columns of a band and between cells stacked in a column.
pub const GAP: i64 = 3_000;
/// Right of the widest band, for the risers of pins on the cells' right edges (the mirror's five
/// outputs and two more).
pub const RISERS: i64 = 7_000;

/// The strip capacitor's cell, which the trial floorplan places instead of dt_mim_cap.
pub const STRIP_CELL: &str = "dt_mim_strip";
/// The mirror in two rows, not drawn yet.
pub const TWO_ROW_MIRROR_CELL: &str = "dt_pmos_mirror_two_rows";
/// The two-row mirror's outline as estimated from the one-row mirror, 175 x 75 um.
pub const TWO_ROW_MIRROR_ESTIMATE: Rect = Rect { x0: 0, y0: 0, x1: 175_000, y1: 75_000 };

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Item {
    Cell { instance: &'static str, cell: &'static str, turn: Orientation },
    /// Empty height in a column, for a channel that only part of a band needs.
    Space(i64),
}

/// A column is stacked from the bottom up, and a band holds its columns from the left.
pub type Column = Vec<Item>;
pub type Band = Vec<Column>;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Placement {
    pub instance: String,
    pub cell: String,
    pub origin: Point,
    pub turn: Orientation,
    /// The cell's outline where it is placed.
    pub outline: Rect,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Floorplan {
    pub placements: Vec<Placement>,
    pub channels: Vec<Rect>,
    pub outline: Rect,
}

#[derive(Debug, PartialEq, Eq)]
pub enum FloorplanError {
    NoOutline(String),
    Turn { instance: String, turn: Orientation },
    Empty,
}

impl fmt::Display for FloorplanError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            FloorplanError::NoOutline(cell) => write!(f, "no outline for cell {cell}"),
            FloorplanError::Turn { instance, turn } => write!(f, "instance {instance} is turned {turn:?}; the library turns instances by 180 degrees only"),
            FloorplanError::Empty => write!(f, "the floorplan places no cell"),
        }
    }
}

impl std::error::Error for FloorplanError {}

fn um2(area: i64) -> f64 {
    area as f64 * 1e-6
}

impl Floorplan {
    pub fn area_um2(&self) -> f64 {
        um2(self.outline.area())
    }

    pub fn cells_area_um2(&self) -> f64 {
        um2(self.placements.iter().map(|placement| placement.outline.area()).sum())
    }

    pub fn channels_area_um2(&self) -> f64 {
        um2(self.channels.iter().map(Rect::area).sum())
    }

    pub fn find(&self, instance: &str) -> Option<&Placement> {
        self.placements.iter().find(|placement| placement.instance == instance)
    }

    /// One line a rectangle in um, the block's outline first, for the floorplan's figure.
    pub fn listing(&self) -> String {
        let micron = |value: i64| format!("{:.3}", value as f64 / 1000.0);
        let line = |kind: &str, name: &str, cell: &str, turn: &str, rect: &Rect| {
            format!("{kind},{name},{cell},{turn},{},{},{},{}\n", micron(rect.x0), micron(rect.y0), micron(rect.x1), micron(rect.y1))
        };
        let mut text = String::from("kind,name,cell,turn,x0,y0,x1,y1\n");
        text.push_str(&line("block", "dt_reference", "", "", &self.outline));
        for placement in &self.placements {
            text.push_str(&line("instance", &placement.instance, &placement.cell, &format!("{:?}", placement.turn), &placement.outline));
        }
        for (index, channel) in self.channels.iter().enumerate() {
            text.push_str(&line("channel", &format!("channel_{index}"), "", "", channel));
        }
        text
    }
}

/// The outline of a cell after its turn, with the lower-left corner where the cell's own is.
fn turned(outline: &Rect, turn: Orientation) -> Rect {
    let (a, b) = (turn.apply(Point::new(outline.x0, outline.y0)), turn.apply(Point::new(outline.x1, outline.y1)));
    Rect::new(a.x, a.y, b.x, b.y)
}

/// Places the bands from the bottom up, with a channel between each two, and adds the risers'
/// room right of the widest band.
pub fn lay_out(bands: &[Band], outlines: &BTreeMap<String, Rect>) -> Result<Floorplan, FloorplanError> {
    let mut placements = Vec::new();
    let mut band_tops = Vec::new();
    let mut right = 0;
    let mut y = 0;

    for band in bands {
        let mut x = 0;
        let mut top = y;
        for column in band {
            let mut stack = y;
            let mut width = 0;
            for item in column {
                match *item {
                    Item::Space(height) => stack += height,
                    Item::Cell { instance, cell, turn } => {
                        if !matches!(turn, Orientation::R0 | Orientation::R180) {
                            return Err(FloorplanError::Turn { instance: instance.to_string(), turn });
                        }
                        let own = outlines.get(cell).ok_or_else(|| FloorplanError::NoOutline(cell.to_string()))?;
                        let shape = turned(own, turn);
                        let origin = Point::new(x - shape.x0, stack - shape.y0);
                        let outline = shape.translate(origin);
                        placements.push(Placement { instance: instance.to_string(), cell: cell.to_string(), origin, turn, outline });
                        width = width.max(outline.width());
                        top = top.max(outline.y1);
                        stack = outline.y1 + GAP;
                    }
                }
            }
            right = right.max(x + width);
            x += width + GAP;
        }
        band_tops.push(top);
        y = top + CHANNEL;
    }
    if placements.is_empty() {
        return Err(FloorplanError::Empty);
    }

    let width = right + RISERS;
    let height = *band_tops.last().expect("a placement lies in a band");
    let channels = band_tops[..band_tops.len() - 1].iter().map(|&top| Rect::new(0, top, width, top + CHANNEL)).collect();
    Ok(Floorplan { placements, channels, outline: Rect::new(0, 0, width, height) })
}

fn cell(instance: &'static str, cell: &'static str) -> Item {
    Item::Cell { instance, cell, turn: Orientation::R0 }
}

/// The chosen floorplan: the capacitor as a strip of the mirror's width on top, the mirror below
/// it, the PNPs and the op-amp's and start-up's cells in one band, and both resistor arrays side
/// by side at the bottom.
pub fn strip_bands() -> Vec<Band> {
    vec![
        vec![vec![cell("divider", "dt_resistor_divider")], vec![cell("core", "dt_resistor_core")]],
        vec![
            vec![cell("floor", "dt_opamp_floor"), cell("startup", "dt_startup")],
            vec![cell("sink", "dt_opamp_sink"), cell("bias", "dt_opamp_bias")],
            vec![cell("tail", "dt_opamp_tail"), cell("load", "dt_opamp_load")],
            vec![cell("zero", "dt_opamp_zero")],
            vec![cell("q3", "dt_pnp_unit"), cell("pair", "dt_nmos_pair")],
            vec![cell("pnp", "dt_pnp_array")],
        ],
        vec![vec![cell("mirror", "dt_pmos_mirror")]],
        vec![vec![cell("cc", STRIP_CELL)]],
    ]
}

/// The alternative: the mirror in two rows beside the square capacitor, with a channel under the
/// mirror, and the other cells in two bands below.
pub fn two_row_mirror_bands() -> Vec<Band> {
    vec![
        vec![
            vec![cell("core", "dt_resistor_core")],
            vec![cell("load", "dt_opamp_load")],
            vec![cell("floor", "dt_opamp_floor"), cell("startup", "dt_startup")],
        ],
        vec![
            vec![cell("divider", "dt_resistor_divider")],
            vec![cell("sink", "dt_opamp_sink"), cell("bias", "dt_opamp_bias")],
            vec![cell("tail", "dt_opamp_tail"), cell("pair", "dt_nmos_pair")],
        ],
        vec![
            vec![cell("cc", "dt_mim_cap")],
            vec![Item::Space(CHANNEL), cell("mirror", TWO_ROW_MIRROR_CELL)],
            vec![cell("zero", "dt_opamp_zero"), cell("q3", "dt_pnp_unit"), cell("pnp", "dt_pnp_array")],
        ],
    ]
}

pub fn reference_floorplan(outlines: &BTreeMap<String, Rect>) -> Result<Floorplan, FloorplanError> {
    lay_out(&strip_bands(), outlines)
}

pub fn two_row_mirror_floorplan(outlines: &BTreeMap<String, Rect>) -> Result<Floorplan, FloorplanError> {
    lay_out(&two_row_mirror_bands(), outlines)
}

/// The sizes of the cells that `dipper build` lets a user change.
pub struct CellChoices<'a> {
    pub array: PnpArrayParams,
    pub pair: Mos,
    pub capacitor: MimCapParams<'a>,
}

impl Default for CellChoices<'_> {
    fn default() -> Self {
        CellChoices { array: PnpArrayParams::default(), pair: input_pair(), capacitor: reference_mim_cap() }
    }
}

/// Every cell that the blocks place, with the strip capacitor and the square capacitor beside it.
pub fn reference_cells(point: &DesignPoint, choices: &CellChoices) -> Result<Vec<Cell>, String> {
    Ok(vec![
        pnp_array(&choices.array).map_err(|e| format!("dt_pnp_array: {e}"))?,
        pnp_unit(),
        pair(&choices.pair).map_err(|e| format!("pair: {e}"))?,
        mirror(&reference_mirror()).map_err(|e| format!("dt_pmos_mirror: {e}"))?,
        mirror(&opamp_bias()).map_err(|e| format!("dt_opamp_bias: {e}"))?,
        mirror(&opamp_sink()).map_err(|e| format!("dt_opamp_sink: {e}"))?,
        mirror(&opamp_tail()).map_err(|e| format!("dt_opamp_tail: {e}"))?,
        load(&opamp_load()).map_err(|e| format!("dt_opamp_load: {e}"))?,
        resistor_array(&opamp_zero()).map_err(|e| format!("dt_opamp_zero: {e}"))?,
        mim_cap(&choices.capacitor).map_err(|e| format!("dt_mim_cap: {e}"))?,
        mim_strip(&reference_mim_strip()).map_err(|e| format!("{STRIP_CELL}: {e}"))?,
        resistor_core(point).map_err(|e| format!("dt_resistor_core: {e}"))?,
        resistor_divider(point).map_err(|e| format!("dt_resistor_divider: {e}"))?,
        startup(),
        opamp_floor(),
    ])
}

/// The outline of every cell of `reference_cells`, with the estimate of the two-row mirror.
pub fn reference_outlines(point: &DesignPoint) -> Result<BTreeMap<String, Rect>, String> {
    let cells = reference_cells(point, &CellChoices::default())?;
    let mut outlines = BTreeMap::new();
    for cell in &cells {
        let outline = cell.bounds().ok_or_else(|| format!("{} has no shape", cell.name()))?;
        outlines.insert(cell.name().to_string(), outline);
    }
    outlines.insert(TWO_ROW_MIRROR_CELL.to_string(), TWO_ROW_MIRROR_ESTIMATE);
    Ok(outlines)
}

pub const REFERENCE_PORTS: [&str; 4] = ["vdd", "vss", "vref", "ibias"];
/// Inner nets that the benches probe, labelled on their highest track.
pub const PROBED_NETS: [&str; 9] = ["va", "vb", "gl", "x", "d1", "n6", "vctat", "vptat", "tail"];

/// The wired block's rows from the bottom up. They follow the floorplan's bands, except that the
/// device band's cells, stacked in pairs there, stand in two rows, because a cell stacked on
/// another would leave its lower neighbour no way up to the channel.
pub fn reference_rows() -> Vec<Vec<Part<'static>>> {
    vec![
        vec![
            Part { cell: "dt_resistor_divider", name: "divider", connections: vec![("r3_a", "vctat"), ("r3_b", "vref"), ("r4_a", "vref"), ("r4_b", "vptat"), ("vss", "vss")] },
            Part { cell: "dt_resistor_core", name: "core", connections: vec![("r2_a", "vb"), ("r2_b", "vc"), ("r5_a", "vptat"), ("r5_b", "vss"), ("vss", "vss")] },
        ],
        vec![
            Part { cell: "dt_opamp_floor", name: "floor", connections: vec![("vdd", "vdd"), ("vss", "vss"), ("floor", "nbias")] },
            Part {
                cell: "dt_startup",
                name: "startup",
                connections: vec![("vdd", "vdd"), ("vss", "vss"), ("vctat", "vctat"), ("sense", "n6"), ("pull_gate", "gl"), ("pull_x", "x"), ("pull_d1", "d1")],
            },
            Part { cell: "dt_opamp_zero", name: "zero", connections: vec![("rz_a", "xz"), ("rz_b", "vdd"), ("vss", "vss")] },
            Part { cell: "dt_pnp_unit", name: "q3", connections: vec![("e", "vctat"), ("vss", "vss")] },
            Part { cell: "dt_pnp_array", name: "pnp", connections: vec![("e1", "va"), ("e8", "vc"), ("vss", "vss")] },
        ],
        vec![
            Part { cell: "dt_opamp_tail", name: "tail", connections: vec![("vss", "vss"), ("gate", "nbias"), ("tail", "tail")] },
            Part {
                cell: "dt_nmos_pair",
                name: "pair",
                connections: vec![("da", "d1"), ("db", "x"), ("ga", "vb"), ("gb", "va"), ("tail", "tail"), ("vss", "vss")],
            },
            Part { cell: "dt_opamp_load", name: "load", connections: vec![("vdd", "vdd"), ("d1", "d1"), ("x", "x"), ("n6", "n6")] },
            Part { cell: "dt_opamp_sink", name: "sink", connections: vec![("vss", "vss"), ("gate", "n6"), ("out", "gl")] },
            Part { cell: "dt_opamp_bias", name: "bias", connections: vec![("vdd", "vdd"), ("gate", "gl"), ("nbias", "nbias")] },
        ],
        vec![Part {
            cell: "dt_pmos_mirror",
            name: "mirror",
            connections: vec![
                ("vdd", "vdd"),
                ("gate", "gl"),
                ("cascode", "vss"),
                ("out_a", "va"),
                ("out_b", "vb"),
                ("out_c", "vptat"),
                ("out_d", "vctat"),
                ("out_e", "ibias"),
            ],
        }],
        vec![Part { cell: STRIP_CELL, name: "cc", connections: vec![("top", "xz"), ("bottom", "x")] }],
    ]
}

/// dt_reference: the whole reference, its cells placed in rows and wired by `place_rows`.
pub fn reference(library: &Library) -> Result<Cell, RouteError> {
    let mut cell = Cell::new("dt_reference", &REFERENCE_PORTS);
    let routed = place_rows(&mut cell, library, &reference_rows())?;
    for port in REFERENCE_PORTS {
        cell.pin(port, MET3, routed.tracks[port]);
    }
    for net in PROBED_NETS {
        cell.label(net, MET3, routed.tracks[net]);
    }
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use std::path::Path;

    use super::*;
    use crate::sizing::fit::Fits;
    use crate::route::wiring_faults;
    use crate::tech::MET4;
    use crate::sizing::{size, DesignInputs};

    fn point() -> DesignPoint {
        let fit = Path::new(env!("CARGO_MANIFEST_DIR")).join("../sizing/fit.toml");
        size(&Fits::read(&fit).unwrap(), &DesignInputs::default()).unwrap().point
    }

    fn outlines() -> BTreeMap<String, Rect> {
        reference_outlines(&point()).unwrap()
    }

    fn block() -> Cell {
        let mut library = Library::new();
        for cell in reference_cells(&point(), &CellChoices::default()).unwrap() {
            library.add(cell).unwrap();
        }
        reference(&library).unwrap()
    }

    fn overlap(a: &Rect, b: &Rect) -> bool {
        a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
    }

    fn plans() -> [(&'static str, Floorplan); 2] {
        let outlines = outlines();
        [("strip", reference_floorplan(&outlines).unwrap()), ("two rows", two_row_mirror_floorplan(&outlines).unwrap())]
    }

    #[test]
    fn no_two_outlines_overlap_and_all_lie_in_the_block() {
        for (name, plan) in plans() {
            for (index, a) in plan.placements.iter().enumerate() {
                assert!(plan.outline.contains(&a.outline), "{name}: {} leaves the block", a.instance);
                for b in &plan.placements[index + 1..] {
                    assert!(!overlap(&a.outline, &b.outline), "{name}: {} overlaps {}", a.instance, b.instance);
                }
                for channel in &plan.channels {
                    assert!(!overlap(&a.outline, channel), "{name}: {} lies in a channel", a.instance);
                }
            }
        }
    }

    #[test]
    fn nothing_lies_under_the_capacitor() {
        for (name, plan) in plans() {
            let capacitor = plan.find("cc").unwrap().outline;
            for other in plan.placements.iter().filter(|placement| placement.instance != "cc") {
                assert!(!overlap(&capacitor, &other.outline), "{name}: {} lies under the capacitor", other.instance);
            }
            assert!(plan.channels.iter().all(|channel| !overlap(&capacitor, channel)), "{name}: a channel runs under the capacitor");
        }
    }

    #[test]
    fn every_cell_is_placed_once() {
        for (name, plan) in plans() {
            let mut instances: Vec<&str> = plan.placements.iter().map(|placement| placement.instance.as_str()).collect();
            instances.sort();
            let expected = ["bias", "cc", "core", "divider", "floor", "load", "mirror", "pair", "pnp", "q3", "sink", "startup", "tail", "zero"];
            assert_eq!(instances, expected, "{name}");
        }
    }

    #[test]
    fn areas_are_those_of_the_reference_document() {
        let [(_, strip), (_, two_rows)] = plans();
        assert_eq!(strip.outline, Rect::new(0, 0, 358_270, 176_045));
        assert_eq!(format!("{:.0}", strip.area_um2()), "63072");
        assert_eq!(format!("{:.0}", strip.channels_area_um2()), "12898");
        assert_eq!(two_rows.outline, Rect::new(0, 0, 346_350, 190_555));
        assert_eq!(format!("{:.0}", two_rows.area_um2()), "65999");
    }

    #[test]
    fn turned_cell_keeps_its_place() {
        let outlines = BTreeMap::from([("a".to_string(), Rect::new(-1_000, -2_000, 4_000, 3_000))]);
        let band = |turn| vec![vec![vec![Item::Cell { instance: "a", cell: "a", turn }]]];
        let upright = lay_out(&band(Orientation::R0), &outlines).unwrap();
        let turned = lay_out(&band(Orientation::R180), &outlines).unwrap();
        assert_eq!(upright.placements[0].outline, Rect::new(0, 0, 5_000, 5_000));
        assert_eq!(turned.placements[0].outline, Rect::new(0, 0, 5_000, 5_000));
        assert_eq!(upright.placements[0].origin, Point::new(1_000, 2_000));
        assert_eq!(turned.placements[0].origin, Point::new(4_000, 3_000));
    }

    #[test]
    fn quarter_turns_and_missing_outlines_are_refused() {
        let outlines = BTreeMap::from([("a".to_string(), Rect::new(0, 0, 1_000, 1_000))]);
        let mirrored = vec![vec![vec![Item::Cell { instance: "a", cell: "a", turn: Orientation::MX }]]];
        assert_eq!(lay_out(&mirrored, &outlines), Err(FloorplanError::Turn { instance: "a".to_string(), turn: Orientation::MX }));
        let unknown = vec![vec![vec![cell("b", "b")]]];
        assert_eq!(lay_out(&unknown, &outlines), Err(FloorplanError::NoOutline("b".to_string())));
        assert_eq!(lay_out(&[], &outlines), Err(FloorplanError::Empty));
    }

    #[test]
    fn block_has_the_benches_netlist() {
        let cell = block();
        let nets = |instance: &str| cell.instances().iter().find(|placed| placed.name == instance).unwrap().nets.join(" ");
        let expected = [
            ("tail", "vss nbias tail"),
            ("pair", "d1 x vb va tail vss"),
            ("load", "vdd d1 x n6"),
            ("sink", "vss n6 gl"),
            ("bias", "vdd gl nbias"),
            ("floor", "vdd vss nbias"),
            ("zero", "xz vdd vss"),
            ("cc", "xz x"),
            ("mirror", "vdd gl vss va vb vptat vctat ibias"),
            ("pnp", "va vc vss"),
            ("core", "vb vc vptat vss vss"),
            ("divider", "vctat vref vref vptat vss"),
            ("q3", "vctat vss"),
            ("startup", "vdd vss vctat n6 gl x d1"),
        ];
        assert_eq!(cell.instances().len(), expected.len());
        for (instance, wanted) in expected {
            assert_eq!(nets(instance), wanted, "{instance}");
        }
    }

    #[test]
    fn ports_are_pinned_and_probed_nets_labelled_on_metal() {
        let cell = block();
        assert_eq!(cell.ports(), REFERENCE_PORTS);
        let pinned: Vec<&str> = cell.pins().iter().map(|pin| pin.net.as_str()).collect();
        assert_eq!(pinned, REFERENCE_PORTS);
        let labelled: Vec<&str> = cell.labels().iter().map(|label| label.net.as_str()).collect();
        assert_eq!(labelled, PROBED_NETS);
        for pin in cell.pins().iter().chain(cell.labels()) {
            assert_eq!(pin.layer, MET3, "{}", pin.net);
            assert!(cell.shapes().iter().any(|shape| shape.layer == MET3 && shape.rect == pin.rect), "{} has no track under it", pin.net);
        }
    }

    #[test]
    fn every_net_is_wired_and_no_two_touch() {
        let cell = block();
        assert_eq!(wiring_faults(&cell, cell.shapes()), Vec::<String>::new());
    }

    #[test]
    fn missing_column_leaves_its_net_open() {
        let cell = block();
        let highest = cell.shapes().iter().filter(|shape| shape.layer == MET4).max_by_key(|shape| shape.rect.height()).unwrap().rect;
        let shapes: Vec<_> = cell.shapes().iter().filter(|shape| !(shape.layer == MET4 && shape.rect == highest)).cloned().collect();
        let faults = wiring_faults(&cell, &shapes);
        assert!(!faults.is_empty() && faults.iter().all(|fault| fault.ends_with("pieces")), "{faults:?}");
    }

    #[test]
    fn bridge_between_two_tracks_is_a_short() {
        let cell = block();
        let (va, vb) = (cell.labels()[0].rect, cell.labels()[1].rect);
        let mut shapes = cell.shapes().to_vec();
        shapes.push(crate::cell::Shape { layer: MET3, rect: va.union(&vb) });
        let faults = wiring_faults(&cell, &shapes);
        assert!(faults.iter().any(|fault| fault.contains("are shorted") && fault.contains("va") && fault.contains("vb")), "{faults:?}");
    }

    #[test]
    fn met4_columns_keep_clear_of_the_capacitor() {
        let cell = block();
        let capacitor = cell.instances().iter().find(|placed| placed.name == "cc").unwrap();
        let plate = capacitor.transform_rect(&capacitor.cell.bounds().unwrap());
        let columns: Vec<Rect> = cell.shapes().iter().filter(|shape| shape.layer == MET4 && shape.rect.height() > 10_000).map(|shape| shape.rect).collect();
        assert!(!columns.is_empty());
        for column in columns {
            assert!(column.x0 >= plate.x1 + 2_000, "a column at x = {} nm comes within 2 um of the capacitor", column.x0);
        }
    }
}
