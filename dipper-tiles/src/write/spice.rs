//! SPICE subcircuits from a cell's device list and instances.

use crate::cell::Cell;

/// The cell's subcircuit after those of every cell below it, so the file stands alone.
pub fn netlist(cell: &Cell) -> String {
    let mut text = format!("* {}, written by dipper from its cell description\n", cell.name());
    for member in cell.hierarchy() {
        text += &body(member);
    }
    text
}

/// One cell's subcircuit on its own, with a title line.
pub fn subcircuit(cell: &Cell) -> String {
    format!("* {}, written by dipper from its cell description\n{}", cell.name(), body(cell))
}

fn body(cell: &Cell) -> String {
    let mut text = format!(".subckt {} {}\n", cell.name(), cell.ports().join(" "));
    for device in cell.devices() {
        text += &format!("x{} {} {}", device.name, device.nets.join(" "), device.model);
        for (key, value) in &device.params {
            text += &format!(" {key}={value}");
        }
        text += "\n";
    }
    for instance in cell.instances() {
        text += &format!("x{} {} {}\n", instance.name, instance.nets.join(" "), instance.cell.name());
    }
    text += &format!(".ends {}\n", cell.name());
    text
}
