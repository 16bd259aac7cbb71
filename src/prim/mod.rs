pub mod diffpair;
pub mod mos;

pub use diffpair::{Centroid, DiffPair, TIE_REACH};
