// ---------------------------------------------------------------------------
// mod.rs                 Playback of fitted models against the transistors
// ---------------------------------------------------------------------------

pub mod case;

/// Aggressor driver of every holding playback: the library's own buf_8, the
/// strongest driver of the sample, so that its edge is the steepest.
pub const AGGRESSOR_CELL: &str = "buf_8";

/// Aggressor input edge: a straight ramp over the full swing, starting at
/// EDGE_START.
pub const EDGE_START: f64 = 100e-12;
pub const EDGE_RAMP: f64 = 100e-12;

/// the specification's glitch bound
pub const GLITCH_BOUND: f64 = 15e-3;

/// the design's share of that bound for the holding model
pub const HOLDING_SHARE: f64 = 1e-3;

pub mod kit_delay;
pub mod lumped;
pub mod run;
pub mod report;
pub mod ramp;
