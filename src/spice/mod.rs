// ---------------------------------------------------------------------------
// mod.rs                 Decks, ngspice runner, cache, stop and progress
// ---------------------------------------------------------------------------

pub mod cache;
pub mod deck;
pub mod progress;
pub mod runner;
pub mod stop;
