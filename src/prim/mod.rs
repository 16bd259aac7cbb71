pub mod diffpair;
pub mod guardring;
pub mod mirror;
pub mod mos;
pub mod route;
pub mod polyres;

pub use diffpair::{Centroid, DiffPair};
pub use guardring::{GuardRing, RingTap};
pub use mos::TIE_REACH;
pub use route::{RoutePlace, ShieldedRoute, Stack};
pub use polyres::PolyRes;
