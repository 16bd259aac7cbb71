pub mod diffpair;
pub mod guardring;
pub mod mimcap;
pub mod mirror;
pub mod mos;

pub use diffpair::{Centroid, DiffPair};
pub use guardring::{GuardRing, RingTap};
pub use mimcap::{MimArray, Unit};
pub use mos::TIE_REACH;
