//! GDS through gds21, one structure a cell.

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};

use crate::cell::Cell;
use crate::geometry::Rect;
use crate::tech::Layer;

fn boundary(layer: Layer, rect: &Rect) -> GdsElement {
    let corners = [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)];
    GdsBoundary {
        layer: layer.layer,
        datatype: layer.datatype,
        xy: corners.iter().map(|&(x, y)| GdsPoint::new(x as i32, y as i32)).collect(),
        ..Default::default()
    }
    .into()
}

/// The cell's structure: every shape, then each pin as a pin shape with its label at the centre.
pub fn structure(cell: &Cell) -> GdsStruct {
    let mut structure = GdsStruct::new(cell.name());
    for shape in cell.shapes() {
        structure.elems.push(boundary(shape.layer, &shape.rect));
    }
    for pin in cell.pins() {
        structure.elems.push(boundary(pin.layer.pin(), &pin.rect));
        let centre = pin.rect.centre();
        structure.elems.push(
            GdsTextElem {
                string: pin.net.clone(),
                layer: pin.layer.label().layer,
                texttype: pin.layer.label().datatype,
                xy: GdsPoint::new(centre.x as i32, centre.y as i32),
                ..Default::default()
            }
            .into(),
        );
    }
    structure
}

/// A library in nanometre database units.
pub fn library(cells: &[&Cell]) -> GdsLibrary {
    let mut library = GdsLibrary::new("dipper_tiles");
    library.structs = cells.iter().map(|cell| structure(cell)).collect();
    library
}
