//! Blocks: cells that place other cells of the library.

pub mod opamp;
pub mod reference;
pub mod startup;

pub use reference::{lay_out, reference, reference_rows, REFERENCE_PORTS, PROBED_NETS, reference_floorplan, reference_outlines, two_row_mirror_floorplan, Floorplan, FloorplanError, Placement};
pub use startup::{opamp_floor, startup, SeriesChain, FLOOR_PORTS, STARTUP_PORTS};
