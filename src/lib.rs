// ---------------------------------------------------------------------------
// lib.rs                 Swank library root
// ---------------------------------------------------------------------------

pub mod error;
pub mod table;

pub mod kit;
pub mod spice;
pub mod measure;
pub mod fit;
pub mod write;
pub mod report;
pub mod playback;

pub mod flow;
pub mod stage;

pub use error::{Error, Result};
