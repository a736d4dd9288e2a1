//! Primitives drawn from kit devices, each a cell of its own.

pub mod guard_ring;
pub mod load;
pub mod mim_cap;
pub mod mirror;
pub mod pair;
pub mod pnp_array;
pub mod pnp_unit;
pub mod resistor;

pub use guard_ring::{guard_ring_cell, GuardRing, RingError, Tap, Well};
pub use load::{load, load_in_order, LoadDevice, LoadError, LoadParams};
pub use mim_cap::{mim_cap, MimCapError, MimCapParams};
pub use mirror::{mirror, MirrorError, MirrorParams, Output};
pub use pair::{pair, PairError};
pub use pnp_array::{centroid_offsets, check_centroids, pnp_array, ParamError, PnpArrayParams, PnpPlacement, Role, PNP_ARRAY_PORTS};
pub use pnp_unit::{pnp_unit, PNP_UNIT_PORTS};
pub use resistor::{chain_offsets, resistor_array, resistor_core, resistor_divider, Chain, ResistorArrayError, ResistorArrayParams};
