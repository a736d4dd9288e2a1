//! The typed description of a cell: ports, devices, shapes, pins and instances of other cells.

use std::collections::BTreeMap;
use std::fmt;
use std::rc::Rc;

use crate::geometry::{Point, Rect};
use crate::tech::{rules, Layer};

/// A kit device as the netlist lists it: instance name, kit model, nets in the model's terminal
/// order, and instance parameters. The centre is where the drawing placed it, for centroid checks.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Device {
    pub name: String,
    pub model: &'static str,
    pub nets: Vec<String>,
    pub params: Vec<(&'static str, String)>,
    pub centre: Point,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A port's pin: a metal rectangle in the top cell, labelled with the net's name.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// How an instance is turned before it is moved to its origin. MX mirrors about the x-axis and
/// MY about the y-axis, as GDS reflects about x before it rotates.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Orientation {
    R0,
    R180,
    MX,
    MY,
}

impl Orientation {
    pub fn apply(self, point: Point) -> Point {
        match self {
            Orientation::R0 => point,
            Orientation::R180 => Point::new(-point.x, -point.y),
            Orientation::MX => Point::new(point.x, -point.y),
            Orientation::MY => Point::new(-point.x, point.y),
        }
    }

    /// GDS's reflection about the x-axis and its counter-clockwise angle in degrees.
    pub fn reflected_and_angle(self) -> (bool, f64) {
        match self {
            Orientation::R0 => (false, 0.0),
            Orientation::R180 => (false, 180.0),
            Orientation::MX => (true, 0.0),
            Orientation::MY => (true, 180.0),
        }
    }
}

/// A placed copy of another cell, with the parent's net on each of its ports in their order.
#[derive(Clone, Debug)]
pub struct Instance {
    pub name: String,
    pub cell: Rc<Cell>,
    pub origin: Point,
    pub orientation: Orientation,
    pub nets: Vec<String>,
}

impl Instance {
    pub fn transform(&self, point: Point) -> Point {
        self.orientation.apply(point) + self.origin
    }

    pub fn transform_rect(&self, rect: &Rect) -> Rect {
        let (a, b) = (self.transform(Point::new(rect.x0, rect.y0)), self.transform(Point::new(rect.x1, rect.y1)));
        Rect::new(a.x, a.y, b.x, b.y)
    }

    /// The placed cell's pins on one of its ports, in the parent's coordinates, so the parent can
    /// wire to them or label them as its own.
    pub fn pins(&self, port: &str) -> Vec<(Layer, Rect)> {
        self.cell.pins.iter().filter(|pin| pin.net == port).map(|pin| (pin.layer, self.transform_rect(&pin.rect))).collect()
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum InstanceError {
    UnknownCell(String),
    DuplicateCell(String),
    DuplicateInstance(String),
    UnknownPort { instance: String, port: String },
    Unconnected { instance: String, port: String },
    ConnectedTwice { instance: String, port: String },
    OffGrid { instance: String, value: i64 },
}

impl fmt::Display for InstanceError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            InstanceError::UnknownCell(name) => write!(f, "no cell {name} in the library"),
            InstanceError::DuplicateCell(name) => write!(f, "the library already holds a cell {name}"),
            InstanceError::DuplicateInstance(name) => write!(f, "instance {name} is placed twice"),
            InstanceError::UnknownPort { instance, port } => write!(f, "instance {instance} has no port {port}"),
            InstanceError::Unconnected { instance, port } => write!(f, "port {port} of instance {instance} is not connected"),
            InstanceError::ConnectedTwice { instance, port } => write!(f, "port {port} of instance {instance} is connected twice"),
            InstanceError::OffGrid { instance, value } => write!(f, "instance {instance} is placed at {value} nm, off the {} nm grid", rules::GRID),
        }
    }
}

impl std::error::Error for InstanceError {}

/// The cells that a block can place, each under a name of its own.
#[derive(Clone, Debug, Default)]
pub struct Library {
    cells: Vec<Rc<Cell>>,
}

impl Library {
    pub fn new() -> Library {
        Library::default()
    }

    pub fn add(&mut self, cell: Cell) -> Result<Rc<Cell>, InstanceError> {
        if self.cells.iter().any(|known| known.name == cell.name) {
            return Err(InstanceError::DuplicateCell(cell.name));
        }
        let cell = Rc::new(cell);
        self.cells.push(cell.clone());
        Ok(cell)
    }

    pub fn get(&self, name: &str) -> Result<Rc<Cell>, InstanceError> {
        self.cells.iter().find(|cell| cell.name == name).cloned().ok_or_else(|| InstanceError::UnknownCell(name.to_string()))
    }

    pub fn cells(&self) -> &[Rc<Cell>] {
        &self.cells
    }
}

#[derive(Clone, Debug, Default)]
pub struct Cell {
    name: String,
    ports: Vec<String>,
    shapes: Vec<Shape>,
    pins: Vec<Pin>,
    devices: Vec<Device>,
    instances: Vec<Instance>,
    labels: Vec<Pin>,
}

impl Cell {
    pub fn new(name: &str, ports: &[&str]) -> Cell {
        Cell {
            name: name.to_string(),
            ports: ports.iter().map(|port| port.to_string()).collect(),
            ..Cell::default()
        }
    }

    pub fn name(&self) -> &str {
        &self.name
    }

    pub fn ports(&self) -> &[String] {
        &self.ports
    }

    pub fn shapes(&self) -> &[Shape] {
        &self.shapes
    }

    pub fn pins(&self) -> &[Pin] {
        &self.pins
    }

    pub fn devices(&self) -> &[Device] {
        &self.devices
    }

    pub fn instances(&self) -> &[Instance] {
        &self.instances
    }

    /// Labels of inner nets, which a bench can probe but which are not ports.
    pub fn labels(&self) -> &[Pin] {
        &self.labels
    }

    /// Draws the metal and labels an inner net on it. A port takes `pin` instead.
    pub fn label(&mut self, net: &str, layer: Layer, rect: Rect) {
        assert!(!self.ports.iter().any(|port| port == net), "{net} is a port of {}, so it takes a pin", self.name);
        self.draw(layer, rect);
        self.labels.push(Pin { net: net.to_string(), layer, rect });
    }

    /// Places a cell of the library at an origin. Every port of the placed cell takes exactly one
    /// net of this cell, given as (port, net).
    ///
    /// The netlist stays hierarchical. signoff's LVS extracts the layout flat and netgen flattens
    /// the schematic's subcircuits to match it, which a scratch run on two dt_nmos_pair instances
    /// in one block passed on 2026-12-25.
    pub fn place(
        &mut self,
        library: &Library,
        cell: &str,
        name: &str,
        origin: Point,
        orientation: Orientation,
        connections: &[(&str, &str)],
    ) -> Result<(), InstanceError> {
        let child = library.get(cell)?;
        if self.instances.iter().any(|instance| instance.name == name) {
            return Err(InstanceError::DuplicateInstance(name.to_string()));
        }
        for value in [origin.x, origin.y] {
            if value % rules::GRID != 0 {
                return Err(InstanceError::OffGrid { instance: name.to_string(), value });
            }
        }

        let mut nets: BTreeMap<&str, &str> = BTreeMap::new();
        for &(port, net) in connections {
            if !child.ports.iter().any(|known| known == port) {
                return Err(InstanceError::UnknownPort { instance: name.to_string(), port: port.to_string() });
            }
            if nets.insert(port, net).is_some() {
                return Err(InstanceError::ConnectedTwice { instance: name.to_string(), port: port.to_string() });
            }
        }
        let nets = child
            .ports
            .iter()
            .map(|port| {
                nets.get(port.as_str())
                    .map(|net| net.to_string())
                    .ok_or_else(|| InstanceError::Unconnected { instance: name.to_string(), port: port.clone() })
            })
            .collect::<Result<Vec<_>, _>>()?;

        self.instances.push(Instance { name: name.to_string(), cell: child, origin, orientation, nets });
        Ok(())
    }

    /// This cell and every cell below it, each once, the lowest first.
    pub fn hierarchy(&self) -> Vec<&Cell> {
        let mut cells: Vec<&Cell> = Vec::new();
        for instance in &self.instances {
            for cell in instance.cell.hierarchy() {
                if !cells.iter().any(|known| known.name == cell.name) {
                    cells.push(cell);
                }
            }
        }
        cells.push(self);
        cells
    }

    pub fn draw(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn draw_all(&mut self, layer: Layer, rects: impl IntoIterator<Item = Rect>) {
        for rect in rects {
            self.draw(layer, rect);
        }
    }

    /// Draws the pin's metal and marks it as a port. The net must be one of the cell's ports.
    pub fn pin(&mut self, net: &str, layer: Layer, rect: Rect) {
        assert!(self.ports.iter().any(|port| port == net), "{net} is not a port of {}", self.name);
        self.draw(layer, rect);
        self.pins.push(Pin { net: net.to_string(), layer, rect });
    }

    /// Only the device drawing calls record a device, so the netlist lists exactly what was drawn.
    pub(crate) fn record(&mut self, device: Device) {
        self.devices.push(device);
    }

    /// The bounding box of every shape, those of the instances included.
    pub fn bounds(&self) -> Option<Rect> {
        let placed = self.instances.iter().filter_map(|instance| instance.cell.bounds().map(|rect| instance.transform_rect(&rect)));
        let mut shapes = self.shapes.iter().map(|shape| shape.rect).chain(placed);
        let first = shapes.next()?;
        Some(shapes.fold(first, |acc, rect| acc.union(&rect)))
    }
}
