//! Blocks: cells that place other cells of the library.

pub mod reference;

pub use reference::{lay_out, reference_floorplan, reference_outlines, two_row_mirror_floorplan, Floorplan, FloorplanError, Placement};
