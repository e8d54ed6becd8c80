// The brown-out monitor block

mod design;

pub mod report;
pub mod schematic;
pub mod sizer;
pub mod start_up;

pub use design::*;
