pub mod diffpair;
pub mod guardring;
pub mod mirror;
pub mod mos;
pub mod pseudores;

pub use diffpair::{Centroid, DiffPair};
pub use guardring::{GuardRing, RingTap};
pub use mos::TIE_REACH;
pub use pseudores::{PseudoRes, WellTie};
