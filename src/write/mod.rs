// ---------------------------------------------------------------------------
// mod.rs                 Liberty writer, noise groups and Yosys proof
// ---------------------------------------------------------------------------

pub mod cell;
pub mod liberty;
pub mod mapping;
pub mod noise;
pub mod subckt;
