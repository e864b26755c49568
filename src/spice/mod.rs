// ---------------------------------------------------------------------------
// mod.rs                 Deck rendering, ngspice runner and cache
// ---------------------------------------------------------------------------

pub mod cache;
pub mod deck;
pub mod runner;
