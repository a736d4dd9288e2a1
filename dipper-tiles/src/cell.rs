//! The typed description of a cell: ports, devices, shapes and pins.

use crate::geometry::{Point, Rect};
use crate::tech::Layer;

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

#[derive(Clone, Debug, Default)]
pub struct Cell {
    name: String,
    ports: Vec<String>,
    shapes: Vec<Shape>,
    pins: Vec<Pin>,
    devices: Vec<Device>,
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

    /// The bounding box of every shape.
    pub fn bounds(&self) -> Option<Rect> {
        let mut shapes = self.shapes.iter().map(|shape| shape.rect);
        let first = shapes.next()?;
        Some(shapes.fold(first, |acc, rect| acc.union(&rect)))
    }
}
