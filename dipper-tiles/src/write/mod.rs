//! Views written from a cell description.

pub mod gds;
pub mod spice;
