// ---------------------------------------------------------------------------
// lib.rs                 Swank library root
// ---------------------------------------------------------------------------

pub mod cache;
pub mod cells;
pub mod corner;
pub mod deck;
pub mod error;
pub mod flow;
pub mod holding;
pub mod kit;
pub mod lef;
pub mod liberty;
pub mod liberty_header;
pub mod netlist;
pub mod pending;
pub mod progress;
pub mod nldm;
pub mod runner;
pub mod slew;
pub mod stop;
pub mod sweep;
pub mod table;

pub use error::{Error, Result};
