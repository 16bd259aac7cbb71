pub mod block;
pub mod cell;
pub mod check;
pub mod geometry;
pub mod prim;
pub mod tech;
pub mod write;

pub use cell::Cell;
pub use prim::{Centroid, DiffPair};
pub use tech::device::{Mos, Nfet01v8, Nfet01v8Lvt, Nfet03v3Nvt, Pfet01v8, Pfet01v8Hvt, Pfet01v8Lvt};
