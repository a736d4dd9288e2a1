//! GDS through gds21, one structure a cell.

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem};

use crate::cell::{Cell, Pin};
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

/// A net's name on its metal's label purpose, at the centre of its rectangle.
fn text(pin: &Pin) -> GdsElement {
    let centre = pin.rect.centre();
    GdsTextElem {
        string: pin.net.clone(),
        layer: pin.layer.label().layer,
        texttype: pin.layer.label().datatype,
        xy: GdsPoint::new(centre.x as i32, centre.y as i32),
        ..Default::default()
    }
    .into()
}

/// The cell's structure: every shape, each pin as a pin shape with its label at the centre, and a
/// reference to each instance's structure.
pub fn structure(cell: &Cell) -> GdsStruct {
    let mut structure = GdsStruct::new(cell.name());
    for instance in cell.instances() {
        let (reflected, angle) = instance.orientation.reflected_and_angle();
        let strans = (reflected || angle != 0.0).then(|| GdsStrans { reflected, angle: (angle != 0.0).then_some(angle), ..Default::default() });
        structure.elems.push(
            GdsStructRef {
                name: instance.cell.name().to_string(),
                xy: GdsPoint::new(instance.origin.x as i32, instance.origin.y as i32),
                strans,
                ..Default::default()
            }
            .into(),
        );
    }
    for shape in cell.shapes() {
        structure.elems.push(boundary(shape.layer, &shape.rect));
    }
    for label in cell.labels() {
        structure.elems.push(text(label));
    }
    for pin in cell.pins() {
        structure.elems.push(boundary(pin.layer.pin(), &pin.rect));
        structure.elems.push(text(pin));
    }
    structure
}

/// A library in nanometre database units, holding the given cells and every cell below them.
pub fn library(cells: &[&Cell]) -> GdsLibrary {
    let mut library = GdsLibrary::new("dipper_tiles");
    for cell in cells {
        for member in cell.hierarchy() {
            if !library.structs.iter().any(|known| known.name == member.name()) {
                library.structs.push(structure(member));
            }
        }
    }
    library
}
