//! SPICE subcircuits from a cell's device list.

use crate::cell::Cell;

pub fn subcircuit(cell: &Cell) -> String {
    let mut text = format!("* {}, written by dipper from its cell description\n", cell.name());
    text += &format!(".subckt {} {}\n", cell.name(), cell.ports().join(" "));
    for device in cell.devices() {
        text += &format!("x{} {} {}", device.name, device.nets.join(" "), device.model);
        for (key, value) in &device.params {
            text += &format!(" {key}={value}");
        }
        text += "\n";
    }
    text += &format!(".ends {}\n", cell.name());
    text
}
