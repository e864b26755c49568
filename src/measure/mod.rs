// ---------------------------------------------------------------------------
// mod.rs                 Sweeps, NLDM grid, pin capacitance, leakage
// ---------------------------------------------------------------------------

pub mod bench;
pub mod cell;
pub mod grid;
pub mod nldm;
pub mod pins;
pub mod sweep;
