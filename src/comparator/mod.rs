// The comparator block

mod design;

pub mod datasheet;
pub mod op_bench;
pub mod report;
pub mod sizer;
pub mod theory;

pub use design::*;
