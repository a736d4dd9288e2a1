//! Kit devices, each drawn on the layers that make Magic extract it.

pub mod mim_cap;
pub mod mos;
pub mod pnp;
pub mod resistor;

pub use mim_cap::{MimCap, MimError};
pub use mos::{Mos, MosError, MosKind};
pub use pnp::PnpUnit;
pub use resistor::{Resistor, ResistorError, ResistorNets};

use crate::geometry::{square_ring, Rect};
use crate::tech::rules;

/// Contacts along a tap ring of the given width inside an outline.
pub fn tap_contacts(outline: &Rect, width: i64) -> Vec<Rect> {
    square_ring(outline, width, rules::LICON_SIZE, rules::LICON_PITCH, rules::TAP_LICON_ENCLOSURE)
}
