//! dipper-tiles: typed SKY130 layout primitives and the blocks built from them.

pub mod block;
pub mod cell;
pub mod device;
pub mod geometry;
pub mod ngspice;
pub mod primitive;
pub mod route;
pub mod sizing;
pub mod tech;
pub mod write;
