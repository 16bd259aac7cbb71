pub mod contact;
pub mod diffpair;
pub mod guardring;
pub mod mimcap;
pub mod mirror;
pub mod mos;
pub mod polyres;
pub mod pseudores;
pub mod rcsection;
pub mod route;

pub use diffpair::{Centroid, DiffPair};
pub use guardring::{GuardRing, RingTap};
pub use mimcap::{MimArray, Unit};
pub use mos::TIE_REACH;
pub use polyres::PolyRes;
pub use pseudores::{PseudoRes, WellTie};
pub use rcsection::RcSection;
pub use route::{RoutePlace, ShieldedRoute, Stack};
