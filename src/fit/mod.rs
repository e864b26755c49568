// ---------------------------------------------------------------------------
// mod.rs                 Driver model fits from the sweep tables
// ---------------------------------------------------------------------------

pub mod holding;
pub mod model;
pub mod ramp_grid;
pub mod thevenin;
