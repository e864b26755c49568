// ---------------------------------------------------------------------------
// ramp.rs                Ramp models played back at unseen points
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::PathBuf;

use rayon::prelude::*;

use crate::fit::thevenin::{ramp_model, RampModel, RampSource};
use crate::kit::cells::{cell_spec, Arc, ArcKind, CellSpec};
use crate::kit::corner::{Library, Process};
use crate::kit::library::KitLibrary;
use crate::kit::netlist::CellNetlist;
use crate::kit::slew::SlewConvention;
use crate::fit::ramp_grid::refuse_read_points;
use crate::measure::bench::{level, pin_key, sweep_node, sweep_source, Edge};
use crate::measure::sweep::{cell_circuit, vt_fractions, VtTables, VT_DOUBLINGS, VT_LOADS, VT_MAX_STEP, VT_RAMP_START, VT_TIME_STEP};
use crate::playback::run::Place;
use crate::report::pending::Row;
use crate::spice::deck::{number, render, Deck};
use crate::spice::runner::{figure, Runner};
use crate::write::subckt::ramp_subckt;
use crate::{fail, Error, Result};

// ---------------------------------------------------------------------------
// Settings
// ---------------------------------------------------------------------------

/// The specification's delay bound: 5 % of the reference delay or 2 ps,
/// whichever is larger.
pub const DELAY_SHARE: f64 = 0.05;
pub const DELAY_FLOOR: f64 = 2e-12;

/// The input's 50 % crossing lies at least this far past the latest start
/// that any ramp of the deck needs, so that every ramp starts after 0.
pub const TD_MARGIN: f64 = 10e-12;

/// Window after the input's 50 % crossing: twice the latest 95 % crossing of
/// the deck's ramps at the point, and no less than SHORTEST_WINDOW.
pub const WINDOW_FACTOR: f64 = 2.0;
pub const SHORTEST_WINDOW: f64 = 1e-9;

/// the window's end fraction
const WINDOW_FRACTION: f64 = 0.95;

// ---------------------------------------------------------------------------
// Unseen points
// ---------------------------------------------------------------------------

/// Where an unseen point's slew lies: on a fitted slew, or at the geometric
/// middle of a slew interval.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum SlewAt {
    Fitted(usize),
    Middle(usize),
}

/// A load and slew that the fit never saw: the middle of one load interval,
/// at a fitted slew or in the middle of a slew interval.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct UnseenPoint {
    pub load_interval: usize,
    pub slew_at: SlewAt,
    pub load: f64,
    pub slew: f64,
}

fn check_grid(name: &str, axis: &[f64]) -> Result<()> {
    if axis.len() < 2 {
        fail!("the {name} axis needs two points to have an interval, {} given", axis.len());
    }
    if axis.iter().any(|v| !(v.is_finite() && *v > 0.0)) || axis.windows(2).any(|w| w[1] <= w[0]) {
        fail!("the {name} axis {axis:?} is not positive and strictly increasing");
    }
    Ok(())
}

/// geometric middle of interval i of an axis
pub fn middle(axis: &[f64], i: usize) -> f64 {
    (axis[i] * axis[i + 1]).sqrt()
}

/// The geometric middle of every load interval, at each fitted slew and at
/// the geometric middle of every slew interval, so that every cell of the
/// grid is played at its centre and along both of its load edges. In load
/// order, and in slew order within a load interval.
pub fn unseen_points(loads: &[f64], slews: &[f64]) -> Result<Vec<UnseenPoint>> {
    check_grid("load", loads)?;
    check_grid("slew", slews)?;
    let mut points = Vec::new();
    for l in 0..loads.len() - 1 {
        let load = middle(loads, l);
        for s in 0..slews.len() {
            points.push(UnseenPoint { load_interval: l, slew_at: SlewAt::Fitted(s), load, slew: slews[s] });
            if s + 1 < slews.len() {
                points.push(UnseenPoint { load_interval: l, slew_at: SlewAt::Middle(s), load, slew: middle(slews, s) });
            }
        }
    }
    Ok(points)
}

// ---------------------------------------------------------------------------
// Fits
// ---------------------------------------------------------------------------

/// The V-t tables of one cell at one process, that its ramps are fitted from.
pub struct RampSweeps<'a> {
    pub library: Library,
    pub process: Process,
    /// short name, as in `inv_2`
    pub cell: &'a str,
    pub vdd: f64,
    pub vt: &'a VtTables,
}

/// the combinational arcs of a cell, the only ones the V-t sweep runs
pub fn ramp_arcs(spec: &CellSpec) -> Vec<&Arc> {
    spec.arcs.iter().filter(|arc| arc.kind == ArcKind::Combinational).collect()
}

/// Ramps of every combinational arc and output edge at a temperature, from
/// the V-t tables taken straight in temperature.
pub fn cell_ramps(sweeps: &RampSweeps, temperature: f64) -> Result<Vec<RampModel>> {
    let spec = cell_spec(sweeps.cell)?;
    let name = sweeps.library.cell_name(sweeps.cell);
    let fractions = vt_fractions();
    let mut models = Vec::new();
    for arc in ramp_arcs(&spec) {
        for edge in [Edge::Rise, Edge::Fall] {
            let (loads, slews) = sweeps.vt.grid(&arc.related_pin, edge)?;
            let mut times = Vec::new();
            for &load in &loads {
                let mut row = Vec::new();
                for &slew in &slews {
                    row.push(sweeps.vt.get(&arc.related_pin, edge, slew, load)?.column_at(temperature)?);
                }
                times.push(row);
            }
            let source = RampSource { related_pin: &arc.related_pin, edge, loads: &loads, slews: &slews, fractions: &fractions, times };
            models.push(ramp_model(&name, &spec.output, sweeps.vdd, temperature, &source)?);
        }
    }
    Ok(models)
}

// ---------------------------------------------------------------------------
// Stimuli
// ---------------------------------------------------------------------------

/// One unseen point of one arc and edge as a deck drives it: the related
/// input's straight ramp, its 50 % time td and the window's end.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Stimulus {
    pub point: UnseenPoint,
    pub input_start: f64,
    pub input_end: f64,
    pub td: f64,
    pub stop: f64,
}

/// Stimuli of one arc and edge for the ramps of a deck, which share one grid.
/// `least_td` is the latest start that any ramp of the deck needs.
pub fn stimuli(ramps: &[&RampModel], slew: &SlewConvention, least_td: f64) -> Result<Vec<Stimulus>> {
    let Some(first) = ramps.first() else { fail!("no ramp to play back") };
    let (loads, slews) = (first.table.loads(), first.table.slews());
    if let Some(other) = ramps.iter().find(|r| r.table.loads() != loads || r.table.slews() != slews) {
        fail!("{} at {} C has another grid than at {} C", other.name(), other.temperature, first.temperature);
    }
    let mut found = Vec::new();
    for point in unseen_points(loads, slews)? {
        let full = slew.full_ramp_from_table(point.slew);
        let td = (VT_RAMP_START + 0.5 * full).max(least_td + TD_MARGIN);
        let mut latest: f64 = 0.0;
        for ramp in ramps {
            let at = ramp.table.at(point.load, point.slew)?;
            latest = latest.max(at.crossing(point.load, WINDOW_FRACTION).map_err(|e| e.context(ramp.name()))?);
        }
        let window = (WINDOW_FACTOR * latest).max(SHORTEST_WINDOW);
        found.push(Stimulus { point, input_start: td - 0.5 * full, input_end: td + 0.5 * full, td, stop: td + window });
    }
    Ok(found)
}

/// the loads and slews that the acceptance plays a ramp at
pub fn played_points(ramp: &RampModel) -> Result<Vec<(f64, f64)>> {
    Ok(unseen_points(ramp.table.loads(), ramp.table.slews())?.iter().map(|p| (p.load, p.slew)).collect())
}

/// the points of a ramp's arc and edge that its grid refinement read
pub fn read_points(vt: &VtTables, ramp: &RampModel) -> Vec<(f64, f64)> {
    vt.checks.iter().filter(|t| t.related_pin == ramp.related_pin && t.edge == ramp.edge).map(|t| (t.load, t.slew)).collect()
}

/// latest start that any of the ramps needs
fn least_td<'a>(ramps: impl Iterator<Item = &'a RampModel>) -> f64 {
    ramps.map(RampModel::least_td).fold(0.0, f64::max)
}

/// figure and node suffix of one point, as in `a_rise_p3`
fn tag(related_pin: &str, edge: Edge, k: usize) -> String {
    format!("{}_{}_p{k}", pin_key(related_pin), edge.name())
}

/// the arc of a ramp in its cell's specification
fn arc_of<'a>(spec: &'a CellSpec, ramp: &RampModel) -> Result<&'a Arc> {
    match ramp_arcs(spec).into_iter().find(|arc| arc.related_pin == ramp.related_pin) {
        Some(arc) => Ok(arc),
        None => fail!("{}: {} has no combinational arc from {}", ramp.name(), spec.name, ramp.related_pin),
    }
}

/// the related input's levels before and after its edge
fn input_levels(arc: &Arc, edge: Edge, vdd: f64) -> (f64, f64) {
    let rises = edge.across(arc.timing_sense) == Edge::Rise;
    (level(!rises, vdd), level(rises, vdd))
}

// ---------------------------------------------------------------------------
// Reference deck
// ---------------------------------------------------------------------------

/// One arc and edge of a cell with its stimuli.
pub struct ArcPoints<'a> {
    pub related_pin: &'a str,
    pub edge: Edge,
    pub stimuli: Vec<Stimulus>,
}

/// The transistor-level cell of one library and process at every
/// temperature played there.
pub struct ReferenceBench<'a> {
    /// as in `hd tt inv_2`
    pub label: String,
    pub vdd: f64,
    pub slew: SlewConvention,
    pub models: String,
    pub model_files: Vec<PathBuf>,
    pub netlist: &'a CellNetlist,
    pub spec: &'a CellSpec,
    pub temperatures: Vec<f64>,
    pub arcs: Vec<ArcPoints<'a>>,
}

impl ReferenceBench<'_> {
    fn deck_name(&self) -> String {
        format!("ramp_reference_{}", self.label.replace(' ', "_"))
    }

    /// control lines of one point, inside the temperature loop
    fn point_lines(&self, points: &ArcPoints, k: usize, stimulus: &Stimulus) -> Result<String> {
        let arc = match ramp_arcs(self.spec).into_iter().find(|arc| arc.related_pin == points.related_pin) {
            Some(arc) => arc,
            None => fail!("{}: no combinational arc from {}", self.label, points.related_pin),
        };
        let (from, to) = input_levels(arc, points.edge, self.vdd);
        let half = number(0.5 * self.vdd);
        let point = &stimulus.point;
        let mut text = String::new();
        writeln!(text, "  * {} to {} {}, {} F, slew {} s", points.related_pin, self.spec.output, points.edge.name(), number(point.load), number(point.slew)).unwrap();
        for pin in &self.spec.inputs {
            let wave = if *pin == points.related_pin {
                format!("0 {0} {1} {0} {2} {3}", number(from), number(stimulus.input_start), number(stimulus.input_end), number(to))
            } else {
                let side = match arc.side_inputs.iter().find(|(name, _)| name == pin) {
                    Some((_, high)) => level(*high, self.vdd),
                    None => fail!("{}: the arc from {} gives no level for input {pin}", self.label, points.related_pin),
                };
                format!("0 {0} {1} {0}", number(side), number(stimulus.input_end))
            };
            writeln!(text, "  compose wave values {wave}").unwrap();
            writeln!(text, "  alter @{}[pwl] = wave", sweep_source(pin)).unwrap();
        }
        writeln!(text, "  alter cload = {}", number(point.load)).unwrap();
        writeln!(text, "  let window = {}", number(stimulus.stop)).unwrap();
        writeln!(text, "  let longer = 0").unwrap();
        let tran = format!("tran {} $&window 0 {}", number(VT_TIME_STEP), number(VT_MAX_STEP));
        let short = match points.edge {
            Edge::Rise => format!("final < {half}"),
            Edge::Fall => format!("final > {half}"),
        };
        writeln!(text, "  {tran}").unwrap();
        writeln!(text, "  let final = v(y)[length(v(y)) - 1]").unwrap();
        writeln!(text, "  while {short} and longer < {VT_DOUBLINGS}").unwrap();
        writeln!(text, "    destroy all\n    let window = window * 2\n    let longer = longer + 1").unwrap();
        writeln!(text, "    {tran}\n    let final = v(y)[length(v(y)) - 1]\n  end").unwrap();
        writeln!(text, "  let delay = 0\n  unlet delay").unwrap();
        writeln!(
            text,
            "  meas tran delay trig v({}) val={half} cross=1 targ v(y) val={half} cross=1 > /dev/null",
            sweep_node(points.related_pin)
        )
        .unwrap();
        writeln!(text, "  echo \"ref_{}_{{$tname}} = $&delay\"", tag(points.related_pin, points.edge, k)).unwrap();
        writeln!(text, "  destroy all").unwrap();
        Ok(text)
    }

    pub fn figures(&self) -> Vec<String> {
        let mut figures = Vec::new();
        for t in 0..self.temperatures.len() {
            figures.push(format!("temp_t{t}"));
            for points in &self.arcs {
                for k in 0..points.stimuli.len() {
                    figures.push(format!("ref_{}_t{t}", tag(points.related_pin, points.edge, k)));
                }
            }
        }
        figures
    }
}

/// one deck a library, process and cell, temperatures looped inside
pub fn reference_deck(bench: &ReferenceBench) -> Result<Deck> {
    if bench.temperatures.is_empty() || bench.temperatures.windows(2).any(|t| t[1] <= t[0]) {
        fail!("{}: temperatures {:?} are not a strictly increasing list", bench.label, bench.temperatures);
    }
    let mut lines = String::new();
    for points in &bench.arcs {
        for (k, stimulus) in points.stimuli.iter().enumerate() {
            lines += &bench.point_lines(points, k, stimulus)?;
        }
    }
    let (sources, instance) = cell_circuit(bench.spec, bench.netlist, &bench.label)?;
    let text = render(
        "ramp_reference",
        &[
            ("title", format!("swank ramp reference {}", bench.label)),
            ("doublings", VT_DOUBLINGS.to_string()),
            ("models", bench.models.clone()),
            ("cell_netlist", bench.netlist.to_spice()),
            ("vdd", number(bench.vdd)),
            ("input_sources", sources.join("\n")),
            ("cell_instance", instance),
            ("first_load", number(VT_LOADS[0])),
            ("temperatures", bench.temperatures.iter().map(|t| format!("{t}")).collect::<Vec<_>>().join(" ")),
            ("points", lines.trim_end().to_string()),
        ],
    )?;
    Ok(Deck { name: bench.deck_name(), text, includes: bench.model_files.clone(), figures: bench.figures() })
}

// ---------------------------------------------------------------------------
// Model deck
// ---------------------------------------------------------------------------

/// The ramp subcircuits of one cell at one temperature.
pub struct ModelBench<'a> {
    /// as in `hd tt_025C_1v80 inv_2`
    pub label: String,
    pub vdd: f64,
    pub spec: &'a CellSpec,
    pub ramps: Vec<(&'a RampModel, Vec<Stimulus>)>,
}

impl ModelBench<'_> {
    fn deck_name(&self) -> String {
        format!("ramp_model_{}", self.label.replace(' ', "_"))
    }

    pub fn figures(&self) -> Vec<String> {
        let mut figures = Vec::new();
        for (ramp, stimuli) in &self.ramps {
            for k in 0..stimuli.len() {
                figures.push(format!("mod_{}", tag(&ramp.related_pin, ramp.edge, k)));
            }
        }
        figures
    }
}

/// one deck a library, corner and cell, every point in one transient
pub fn model_deck(bench: &ModelBench) -> Result<Deck> {
    let half = number(0.5 * bench.vdd);
    let (mut subckts, mut benches, mut measures) = (String::new(), String::new(), String::new());
    let mut stop: f64 = 0.0;
    for (ramp, stimuli) in &bench.ramps {
        if (ramp.vdd - bench.vdd).abs() > 1e-9 {
            fail!("{}: {} is fitted at {} V, the deck runs at {} V", bench.label, ramp.name(), ramp.vdd, bench.vdd);
        }
        subckts += &ramp_subckt(ramp)?;
        let arc = arc_of(bench.spec, ramp)?;
        let (from, to) = input_levels(arc, ramp.edge, bench.vdd);
        for (k, stimulus) in stimuli.iter().enumerate() {
            if !(stimulus.td > ramp.least_td()) {
                fail!("{}: td {:e} s does not exceed the {:e} s that {} needs", bench.label, stimulus.td, ramp.least_td(), ramp.name());
            }
            let t = tag(&ramp.related_pin, ramp.edge, k);
            let point = &stimulus.point;
            writeln!(benches, "* {}, {} F, slew {} s", ramp.label(), number(point.load), number(point.slew)).unwrap();
            writeln!(
                benches,
                "vin_{t} in_{t} 0 pwl(0 {0} {1} {0} {2} {3})",
                number(from),
                number(stimulus.input_start),
                number(stimulus.input_end),
                number(to)
            )
            .unwrap();
            writeln!(
                benches,
                "xmod_{t} out_{t} 0 {} td={} slew={} ceff={}",
                ramp.name(),
                number(stimulus.td),
                number(point.slew),
                number(point.load)
            )
            .unwrap();
            writeln!(benches, "cmod_{t} out_{t} 0 {}", number(point.load)).unwrap();
            writeln!(measures, "meas tran mod_{t} trig v(in_{t}) val={half} cross=1 targ v(out_{t}) val={half} cross=1").unwrap();
            stop = stop.max(stimulus.stop);
        }
    }
    if bench.ramps.is_empty() {
        fail!("{}: no ramp to play back", bench.label);
    }
    let text = render(
        "ramp_model",
        &[
            ("title", format!("swank ramp model {}", bench.label)),
            ("ramp_subckts", subckts.trim_end().to_string()),
            ("benches", benches.trim_end().to_string()),
            ("time_step", number(VT_TIME_STEP)),
            ("stop_time", number(stop)),
            ("max_step", number(VT_MAX_STEP)),
            ("measures", measures.trim_end().to_string()),
        ],
    )?;
    Ok(Deck { name: bench.deck_name(), text, includes: vec![], figures: bench.figures() })
}

// ---------------------------------------------------------------------------
// Results
// ---------------------------------------------------------------------------

/// the delay bound at a reference delay
pub fn delay_bound(reference: f64) -> f64 {
    (DELAY_SHARE * reference.abs()).max(DELAY_FLOOR)
}

/// One unseen point: the reference and model delays.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct RampPoint {
    pub load: f64,
    pub slew: f64,
    pub reference: f64,
    pub model: f64,
}

impl RampPoint {
    pub fn error(&self) -> f64 {
        self.model - self.reference
    }

    pub fn bound(&self) -> f64 {
        delay_bound(self.reference)
    }

    /// error over its bound; past 1 the point misses
    pub fn share(&self) -> f64 {
        self.error().abs() / self.bound()
    }

    pub fn passes(&self) -> bool {
        self.error().abs() <= self.bound()
    }
}

/// Playback of one ramp model.
#[derive(Clone, Debug, PartialEq)]
pub struct RampPlayback {
    pub label: String,
    pub points: Vec<RampPoint>,
}

impl RampPlayback {
    /// The point whose error is furthest past its bound, or nearest it; the
    /// first of equal ones. Each point has its own bound, so the worst is
    /// taken over the error's share of it.
    pub fn worst(&self) -> Result<&RampPoint> {
        let Some(first) = self.points.first() else { fail!("{}: no point played", self.label) };
        if let Some(p) = self.points.iter().find(|p| !(p.reference.is_finite() && p.model.is_finite())) {
            fail!("{}: a delay at {:e} F and slew {:e} s is not finite", self.label, p.load, p.slew);
        }
        Ok(self.points.iter().fold(first, |worst, p| if p.share() > worst.share() { p } else { worst }))
    }

    pub fn passes(&self) -> Result<bool> {
        Ok(self.worst()?.passes())
    }
}

/// Delays of one ramp from the two decks: `t` is its temperature's index in
/// the reference deck.
pub fn ramp_results(
    ramp: &RampModel,
    reference: &BTreeMap<String, f64>,
    t: usize,
    model: &BTreeMap<String, f64>,
    stimuli: &[Stimulus],
) -> Result<RampPlayback> {
    let label = format!("{} at {} C", ramp.name(), ramp.temperature);
    let mut points = Vec::new();
    for (k, stimulus) in stimuli.iter().enumerate() {
        let tag = tag(&ramp.related_pin, ramp.edge, k);
        let at = |e: Error| e.context(&label);
        let point = RampPoint {
            load: stimulus.point.load,
            slew: stimulus.point.slew,
            reference: figure(reference, &format!("ref_{tag}_t{t}")).map_err(at)?,
            model: figure(model, &format!("mod_{tag}")).map_err(at)?,
        };
        if !(point.reference.is_finite() && point.model.is_finite()) {
            fail!("{label}: delay {:e} s of the reference or {:e} s of the model at point {k} is not finite", point.reference, point.model);
        }
        points.push(point);
    }
    let playback = RampPlayback { label, points };
    playback.worst()?;
    Ok(playback)
}

/// the deck's temperatures against those it printed
fn check_temperatures(label: &str, temperatures: &[f64], figures: &BTreeMap<String, f64>) -> Result<()> {
    for (t, &temperature) in temperatures.iter().enumerate() {
        let printed = figure(figures, &format!("temp_t{t}")).map_err(|e| e.context(label))?;
        if (printed - temperature).abs() > 1e-9 {
            fail!("{label}: temperature {t} ran at {printed} C, not {temperature} C");
        }
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Job
// ---------------------------------------------------------------------------

/// One ramp model, played back.
#[derive(Clone, Debug, PartialEq)]
pub struct PlayedRamp {
    pub library: Library,
    pub place: String,
    /// kit corner name, or none between grid temperatures
    pub corner: Option<String>,
    pub cell: String,
    pub model: RampModel,
    pub playback: RampPlayback,
}

impl PlayedRamp {
    /// as in `A_rise`
    pub fn item(&self) -> String {
        format!("{}_{}", self.model.related_pin, self.model.edge.name())
    }

    /// Row key of a model past the bound: left out at a kit corner, and only
    /// listed between grid temperatures, where no file holds it.
    pub fn miss_key(&self) -> String {
        format!("swank:ramp:{}/{}/{}/{}", self.library.short(), self.place, self.cell, self.item())
    }
}

fn sweeps_for<'a, 'b>(sweeps: &'b [RampSweeps<'a>], library: Library, process: Process, cell: &str) -> Result<&'b RampSweeps<'a>> {
    match sweeps.iter().find(|s| s.library == library && s.process == process && s.cell == cell) {
        Some(found) => Ok(found),
        None => fail!("{} {} {cell}: no V-t tables to fit a ramp from", library.short(), process.name()),
    }
}

struct Fitted<'a> {
    place: &'a Place,
    cell: String,
    model: RampModel,
}

/// Fit the ramps of every place and play each back at its unseen points:
/// one reference deck a library, process and cell, one model deck a library,
/// place and cell, all side by side.
pub fn play_ramps(kits: &BTreeMap<Library, KitLibrary>, runner: &Runner, places: &[Place], sweeps: &[RampSweeps]) -> Result<Vec<PlayedRamp>> {
    // the fits of each place and cell side by side, kept in place order
    let jobs: Vec<(&Place, &String)> = places.iter().flat_map(|place| place.cells.iter().map(move |cell| (place, cell))).collect();
    let fits: Vec<Vec<Fitted>> = jobs
            .par_iter()
            .map(|&(place, cell)| {
                let found = sweeps_for(sweeps, place.library, place.process, cell)?;
                if (found.vdd - place.vdd).abs() > 1e-9 {
                    fail!("{} {cell}: sweep supply {} V differs from {} V", place.name(), found.vdd, place.vdd);
                }
                let here = format!("{} {} {cell}", place.library.short(), place.name());
                let models = cell_ramps(found, place.temperature).map_err(|e| e.context(&here))?;
                for model in &models {
                    refuse_read_points(&format!("{here} {}", model.name()), &played_points(model)?, &read_points(found.vt, model))?;
                }
                Ok(models.into_iter().map(|model| Fitted { place, cell: cell.clone(), model }).collect())
            })
            .collect::<Result<_>>()?;
    let fitted: Vec<Fitted> = fits.into_iter().flatten().collect();

    // groups of fitted ramps, by reference deck and by model deck
    let mut references: Vec<((Library, Process, String), Vec<usize>)> = Vec::new();
    let mut models: Vec<((Library, String, String), Vec<usize>)> = Vec::new();
    for (i, f) in fitted.iter().enumerate() {
        let key = (f.place.library, f.place.process, f.cell.clone());
        match references.iter_mut().find(|(k, _)| *k == key) {
            Some((_, members)) => members.push(i),
            None => references.push((key, vec![i])),
        }
        let key = (f.place.library, f.place.name(), f.cell.clone());
        match models.iter_mut().find(|(k, _)| *k == key) {
            Some((_, members)) => members.push(i),
            None => models.push((key, vec![i])),
        }
    }

    let specs: BTreeMap<String, CellSpec> = fitted.iter().map(|f| Ok((f.cell.clone(), cell_spec(&f.cell)?))).collect::<Result<_>>()?;
    let mut decks = Vec::new();

    // reference decks, and each ramp's temperature index in its deck
    let mut temperature_index = vec![0; fitted.len()];
    let mut reference_of = vec![0; fitted.len()];
    let mut reference_temperatures = Vec::new();
    for ((library, process, cell), members) in &references {
        let kit = &kits[library];
        let slew = kit.header(*process)?.slew()?;
        let mut temperatures: Vec<f64> = members.iter().map(|&i| fitted[i].model.temperature).collect();
        temperatures.sort_by(f64::total_cmp);
        temperatures.dedup();
        let least = least_td(members.iter().map(|&i| &fitted[i].model));
        let mut arcs: Vec<ArcPoints> = Vec::new();
        for &i in members {
            let model = &fitted[i].model;
            temperature_index[i] = temperatures.iter().position(|&t| t == model.temperature).unwrap_or(0);
            reference_of[i] = decks.len();
            if arcs.iter().any(|p| p.related_pin == model.related_pin && p.edge == model.edge) {
                continue;
            }
            let same: Vec<&RampModel> = members
                .iter()
                .map(|&j| &fitted[j].model)
                .filter(|m| m.related_pin == model.related_pin && m.edge == model.edge)
                .collect();
            arcs.push(ArcPoints { related_pin: &model.related_pin, edge: model.edge, stimuli: stimuli(&same, &slew, least)? });
        }
        let models = kit.models(*process)?;
        let bench = ReferenceBench {
            label: format!("{} {} {cell}", library.short(), process.name()),
            vdd: fitted[members[0]].place.vdd,
            slew,
            models: models.lines.clone(),
            model_files: models.files.clone(),
            netlist: kit.netlist(cell)?,
            spec: &specs[cell],
            temperatures: temperatures.clone(),
            arcs,
        };
        decks.push(reference_deck(&bench)?);
        reference_temperatures.push((decks.len() - 1, bench.label.clone(), temperatures));
    }

    // model decks, with the stimuli of each ramp
    let mut model_of = vec![0; fitted.len()];
    let mut stimuli_of: Vec<Vec<Stimulus>> = vec![Vec::new(); fitted.len()];
    for ((library, place, cell), members) in &models {
        let slew = kits[library].header(fitted[members[0]].place.process)?.slew()?;
        let least = least_td(members.iter().map(|&i| &fitted[i].model));
        let mut ramps = Vec::new();
        for &i in members {
            stimuli_of[i] = stimuli(&[&fitted[i].model], &slew, least)?;
            model_of[i] = decks.len();
            ramps.push((&fitted[i].model, stimuli_of[i].clone()));
        }
        let bench = ModelBench { label: format!("{} {place} {cell}", library.short()), vdd: fitted[members[0]].place.vdd, spec: &specs[cell], ramps };
        decks.push(model_deck(&bench)?);
    }

    runner.expect(decks.len());
    let outcomes: Vec<Result<BTreeMap<String, f64>>> = runner.run_all(&decks).into_iter().map(|o| o.map(|o| o.figures)).collect();
    let mut figures = Vec::new();
    for outcome in outcomes {
        figures.push(outcome?);
    }
    for (deck, label, temperatures) in &reference_temperatures {
        check_temperatures(label, temperatures, &figures[*deck])?;
    }
    let mut played = Vec::new();
    for (i, f) in fitted.iter().enumerate() {
        let playback = ramp_results(&f.model, &figures[reference_of[i]], temperature_index[i], &figures[model_of[i]], &stimuli_of[i])
            .map_err(|e| e.context(format!("{} {}", f.place.library.short(), f.place.name())))?;
        played.push(PlayedRamp {
            library: f.place.library,
            place: f.place.name(),
            corner: f.place.corner.clone(),
            cell: f.cell.clone(),
            model: f.model.clone(),
            playback,
        });
    }
    Ok(played)
}

// ---------------------------------------------------------------------------
// Judgement
// ---------------------------------------------------------------------------

impl PlayedRamp {
    /// the worst point in words, as in `delay error +3.10 ps (+5.42 % of 57.2 ps) at 44.7 fF and slew 31.6 ps`
    pub fn worst_words(&self) -> Result<String> {
        let worst = self.playback.worst()?;
        Ok(format!(
            "delay error {:+.2} ps ({:+.2} % of {:.1} ps) at {:.1} fF and slew {:.1} ps",
            1e12 * worst.error(),
            100.0 * worst.error() / worst.reference.abs(),
            1e12 * worst.reference,
            1e15 * worst.load,
            1e12 * worst.slew
        ))
    }
}

/// What the job does with its ramp playbacks.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct RampJudgement {
    /// misses that a row lists: left out of their corner's file
    pub left_out: Vec<String>,
    /// misses with no row, as rows to add
    pub unlisted: Vec<String>,
    /// rows whose model now passes
    pub stale: Vec<String>,
}

/// Sort the ramp playbacks against the pending rows.
pub fn judge_ramps(played: &[PlayedRamp], rows: &[Row]) -> Result<RampJudgement> {
    let mut judgement = RampJudgement::default();
    for p in played {
        let key = p.miss_key();
        let listed = rows.iter().any(|row| row.key == key);
        match (p.playback.passes()?, listed) {
            (false, true) => judgement.left_out.push(key),
            (false, false) => judgement.unlisted.push(format!(
                "{key}  {} at {}, past the bound of 5 % or 2 ps; {}",
                p.worst_words()?,
                p.place,
                if p.corner.is_some() { "left out of the subcircuit file" } else { "between grid temperatures, in no file" }
            )),
            (true, true) => judgement.stale.push(key),
            (true, false) => {}
        }
    }
    Ok(judgement)
}

impl RampJudgement {
    /// the job's error, if any
    pub fn error(&self, pending: &str) -> Option<Error> {
        let mut lines = Vec::new();
        if !self.unlisted.is_empty() {
            lines.extend(self.unlisted.iter().cloned());
            lines.push(format!("These ramp models miss the delay bound at unseen points; add the rows above to {pending}"));
        }
        if !self.stale.is_empty() {
            lines.extend(self.stale.iter().cloned());
            lines.push(format!("These rows of {pending} stand over ramp models that now pass; remove them"));
        }
        (!lines.is_empty()).then(|| Error::new(lines.join("\n")))
    }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fit::thevenin::RampTable;
    use crate::table::Table2;

    /// seven slews from 10 ps to 1.5 ns, spread geometrically
    fn slews() -> Vec<f64> {
        (0..7).map(|k| 10e-12 * 150f64.powf(k as f64 / 6.0)).collect()
    }

    #[test]
    fn unseen_points_play_every_cell_at_its_centre_and_load_edges() {
        for slews in [slews(), slews()[..4].to_vec(), slews()[..2].to_vec()] {
            let points = unseen_points(&VT_LOADS, &slews).unwrap();
            let (loads_n, slews_n) = (VT_LOADS.len() - 1, slews.len() - 1);
            assert_eq!(points.len(), loads_n * (2 * slews_n + 1), "{slews:?}");
            for l in 0..loads_n {
                for s in 0..slews_n {
                    assert!(points.iter().any(|p| (p.load_interval, p.slew_at) == (l, SlewAt::Middle(s))), "cell {l} {s} of {slews:?}");
                }
                for s in 0..=slews_n {
                    assert!(points.iter().any(|p| (p.load_interval, p.slew_at) == (l, SlewAt::Fitted(s))), "load {l} at slew {s} of {slews:?}");
                }
            }
            for p in &points {
                let l = p.load_interval;
                assert!(VT_LOADS[l] < p.load && p.load < VT_LOADS[l + 1], "{p:?}");
                match p.slew_at {
                    SlewAt::Fitted(s) => assert_eq!(p.slew, slews[s]),
                    SlewAt::Middle(s) => assert!(slews[s] < p.slew && p.slew < slews[s + 1], "{p:?}"),
                }
            }
        }
        // four load intervals and seven slews: 13 points a load interval, in slew order
        let points = unseen_points(&VT_LOADS, &slews()).unwrap();
        assert_eq!(points.len(), 52);
        let first: Vec<SlewAt> = points[..4].iter().map(|p| p.slew_at).collect();
        assert_eq!(first, [SlewAt::Fitted(0), SlewAt::Middle(0), SlewAt::Fitted(1), SlewAt::Middle(1)]);
        assert_eq!((points[12].load_interval, points[12].slew_at, points[13].load_interval), (0, SlewAt::Fitted(6), 1));
        // geometric middles: 10 fF between 5 and 20 fF, 800 fF between 400 and 1600 fF
        assert!((points[0].load - 10e-15).abs() < 1e-27 && (points[51].load - 800e-15).abs() < 1e-24);
        assert!((points[1].slew - (slews()[0] * slews()[1]).sqrt()).abs() < 1e-24);
        // the case: 10 fF at the slowest fitted slew and in the middle of the last interval
        assert!(points.iter().any(|p| p.load_interval == 0 && p.slew_at == SlewAt::Fitted(6)));
        assert!(points.iter().any(|p| p.load_interval == 0 && p.slew_at == SlewAt::Middle(5)));
    }

    #[test]
    fn unseen_points_refuse_a_garbled_axis() {
        assert!(unseen_points(&[5e-15], &slews()).is_err());
        assert!(unseen_points(&VT_LOADS, &[20e-12, 10e-12]).is_err());
        assert!(unseen_points(&[0.0, 5e-15], &slews()).is_err());
        assert!(unseen_points(&VT_LOADS, &[10e-12, f64::NAN]).is_err());
    }

    fn point(reference: f64, model: f64) -> RampPoint {
        RampPoint { load: 10e-15, slew: 20e-12, reference, model }
    }

    fn playback(points: Vec<RampPoint>) -> RampPlayback {
        RampPlayback { label: "test".to_string(), points }
    }

    #[test]
    fn bound_just_inside_and_just_past_on_both_sides() {
        // 5 % of 100 ps is 5 ps
        assert!(playback(vec![point(100e-12, 104.99e-12)]).passes().unwrap());
        assert!(!playback(vec![point(100e-12, 105.01e-12)]).passes().unwrap());
        assert!(!playback(vec![point(100e-12, 94.99e-12)]).passes().unwrap());
        // 5 % of 20 ps is 1 ps, under the 2 ps floor
        assert!(playback(vec![point(20e-12, 21.99e-12)]).passes().unwrap());
        assert!(!playback(vec![point(20e-12, 22.01e-12)]).passes().unwrap());
        assert!(!playback(vec![point(20e-12, 17.99e-12)]).passes().unwrap());
    }

    #[test]
    fn worst_of_unequal_errors_in_both_orders() {
        let small = point(100e-12, 102e-12);
        let large = point(100e-12, 96e-12);
        assert_eq!(playback(vec![small, large]).worst().unwrap(), &large);
        assert_eq!(playback(vec![large, small]).worst().unwrap(), &large);
        // 6 ps is 0.6 of a 10 ps bound, 1.8 ps 0.9 of the 2 ps floor: the smaller error is the worse
        let wide = point(200e-12, 206e-12);
        let narrow = point(20e-12, 21.8e-12);
        assert_eq!(playback(vec![wide, narrow]).worst().unwrap(), &narrow);
        assert_eq!(playback(vec![narrow, wide]).worst().unwrap(), &narrow);
        assert!(playback(vec![]).worst().is_err());
        assert!(playback(vec![point(20e-12, f64::NAN)]).worst().is_err());
    }

    /// A ramp of inv_2 whose parameters differ at every grid point.
    fn ramp(edge: Edge, temperature: f64) -> RampModel {
        let slews = slews();
        let grid = |f: &dyn Fn(usize, usize) -> f64| {
            let values = (0..VT_LOADS.len()).map(|l| (0..slews.len()).map(|s| f(l, s)).collect()).collect();
            Table2::new(VT_LOADS.to_vec(), slews.clone(), values).unwrap()
        };
        let sign = if edge == Edge::Rise { 1.0 } else { 1.3 };
        let table = RampTable {
            t0: grid(&|l, s| sign * (-20e-12 + 3e-12 * l as f64 + 1e-12 * (s * s) as f64)),
            dt: grid(&|l, s| sign * (40e-12 + 15e-12 * l as f64 + 0.8 * slews[s])),
            r_th: grid(&|l, s| sign * (900.0 - 50.0 * l as f64 + 7.0 * s as f64 + (l * s) as f64)),
            rms: grid(&|_, _| 1e-3),
        };
        RampModel {
            cell: "sky130_fd_sc_hd__inv_2".to_string(),
            pin: "Y".to_string(),
            related_pin: "A".to_string(),
            edge,
            temperature,
            vdd: 1.8,
            table,
        }
    }

    fn hd_slew() -> SlewConvention {
        SlewConvention::new(1.0, 20.0, 80.0).unwrap()
    }

    fn figures(ramp: &RampModel, stimuli: &[Stimulus], t: usize, error: f64) -> (BTreeMap<String, f64>, BTreeMap<String, f64>) {
        let (mut reference, mut model) = (BTreeMap::new(), BTreeMap::new());
        for (k, _) in stimuli.iter().enumerate() {
            let tag = tag(&ramp.related_pin, ramp.edge, k);
            reference.insert(format!("ref_{tag}_t{t}"), 100e-12 + k as f64 * 1e-12);
            model.insert(format!("mod_{tag}"), 100e-12 + k as f64 * 1e-12 + error);
        }
        (reference, model)
    }

    #[test]
    fn results_need_every_figure_at_its_temperature() {
        let model = ramp(Edge::Rise, 25.0);
        let stimuli = stimuli(&[&model], &hd_slew(), model.least_td()).unwrap();
        let (reference, modelled) = figures(&model, &stimuli, 1, 1e-12);
        let playback = ramp_results(&model, &reference, 1, &modelled, &stimuli).unwrap();
        assert_eq!(playback.points.len(), 52);
        assert!((playback.worst().unwrap().error() - 1e-12).abs() < 1e-18);
        // another temperature index, a missing figure and a garbled one
        assert!(ramp_results(&model, &reference, 0, &modelled, &stimuli).unwrap_err().message.contains("ref_a_rise_p0_t0"));
        let mut missing = modelled.clone();
        missing.remove("mod_a_rise_p4");
        assert!(ramp_results(&model, &reference, 1, &missing, &stimuli).unwrap_err().message.contains("mod_a_rise_p4"));
        let mut garbled = reference.clone();
        garbled.insert("ref_a_rise_p2_t1".to_string(), f64::INFINITY);
        assert!(ramp_results(&model, &garbled, 1, &modelled, &stimuli).unwrap_err().message.contains("not finite"));
    }

    #[test]
    fn stimuli_start_every_ramp_after_zero() {
        let (rise, fall) = (ramp(Edge::Rise, 25.0), ramp(Edge::Fall, 25.0));
        let least = rise.least_td().max(fall.least_td());
        assert!(least > 0.0);
        for model in [&rise, &fall] {
            for stimulus in stimuli(&[model], &hd_slew(), least).unwrap() {
                assert!(stimulus.td >= least + TD_MARGIN && stimulus.input_start >= VT_RAMP_START - 1e-24, "{stimulus:?}");
                // the full ramp of a 20 to 80 % time is 1 / 0.6 of it, centred on td
                assert!((stimulus.input_end - stimulus.input_start - stimulus.point.slew / 0.6).abs() < 1e-24);
                assert!(stimulus.stop >= stimulus.td + SHORTEST_WINDOW);
            }
        }
        // hdll's derate of 0.75: a table slew stands for 0.75 of it from 20 to 80 %
        let hdll = SlewConvention::new(0.75, 20.0, 80.0).unwrap();
        for stimulus in stimuli(&[&rise], &hdll, least).unwrap() {
            assert!((stimulus.input_end - stimulus.input_start - 0.75 * stimulus.point.slew / 0.6).abs() < 1e-24);
        }
        // two temperatures of one grid share the stimuli; another grid fails
        let mut other = ramp(Edge::Rise, 60.0);
        assert_eq!(stimuli(&[&rise, &other], &hd_slew(), least).unwrap().len(), 52);
        other.table.r_th.y[6] *= 1.01;
        other.table.t0.y[6] *= 1.01;
        assert!(stimuli(&[&rise, &other], &hd_slew(), least).is_err());
    }

    fn played(corner: Option<&str>, error: f64) -> PlayedRamp {
        PlayedRamp {
            library: Library::Hd,
            place: corner.unwrap_or("tt_060C_1v80").to_string(),
            corner: corner.map(str::to_string),
            cell: "inv_2".to_string(),
            model: ramp(Edge::Rise, 25.0),
            playback: playback(vec![point(100e-12, 100e-12 + error)]),
        }
    }

    fn row(key: &str) -> Row {
        Row { line: 1, key: key.to_string(), reason: "a reason of words".to_string() }
    }

    const MISS: &str = "swank:ramp:hd/tt_025C_1v80/inv_2/A_rise";

    #[test]
    fn a_miss_without_its_row_is_to_be_listed_and_with_it_left_out() {
        let j = judge_ramps(&[played(Some("tt_025C_1v80"), 5.2e-12)], &[]).unwrap();
        assert!(j.unlisted[0].starts_with(&format!("{MISS}  delay error +5.20 ps (+5.20 % of 100.0 ps) at 10.0 fF and slew 20.0 ps")), "{j:?}");
        assert!(j.unlisted[0].contains("left out of the subcircuit file"), "{j:?}");
        assert!(j.error("pending").is_some());
        let j = judge_ramps(&[played(Some("tt_025C_1v80"), -5.2e-12)], &[row(MISS)]).unwrap();
        assert_eq!(j.left_out, [MISS]);
        assert!(j.error("pending").is_none(), "{j:?}");
    }

    #[test]
    fn a_row_over_a_passing_model_is_stale() {
        let j = judge_ramps(&[played(Some("tt_025C_1v80"), 4.8e-12)], &[row(MISS)]).unwrap();
        assert_eq!(j.stale, [MISS]);
        assert!(j.error("pending").unwrap().message.contains("now pass"));
    }

    #[test]
    fn a_miss_between_grid_temperatures_needs_its_row() {
        let between = "swank:ramp:hd/tt_060C_1v80/inv_2/A_rise";
        let j = judge_ramps(&[played(None, 5.2e-12)], &[]).unwrap();
        assert!(j.unlisted[0].starts_with(between) && j.unlisted[0].contains("in no file"), "{j:?}");
        assert!(judge_ramps(&[played(None, 5.2e-12)], &[row(between)]).unwrap().error("pending").is_none());
    }

    fn inv_2() -> (CellSpec, CellNetlist) {
        let ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec();
        (cell_spec("inv_2").unwrap(), CellNetlist { name: "sky130_fd_sc_hd__inv_2".to_string(), ports, devices: vec![] })
    }

    #[test]
    fn decks_declare_every_figure_they_print() {
        let (spec, netlist) = inv_2();
        let (rise, fall) = (ramp(Edge::Rise, 25.0), ramp(Edge::Fall, 25.0));
        let least = rise.least_td().max(fall.least_td());
        let arcs = [&rise, &fall].map(|m| ArcPoints { related_pin: "A", edge: m.edge, stimuli: stimuli(&[m], &hd_slew(), least).unwrap() });
        let bench = ReferenceBench {
            label: "hd tt inv_2".to_string(),
            vdd: 1.8,
            slew: hd_slew(),
            models: "* models".to_string(),
            model_files: vec![],
            netlist: &netlist,
            spec: &spec,
            temperatures: vec![25.0, 60.0],
            arcs: arcs.into_iter().collect(),
        };
        let deck = reference_deck(&bench).unwrap();
        deck.check().unwrap();
        assert_eq!(deck.figures.len(), 2 * (1 + 104));
        assert!(deck.text.contains("echo \"ref_a_fall_p6_{$tname} = $&delay\""), "{}", deck.text);
        // the output rises as the inverter's input falls
        let first = &bench.arcs[0].stimuli[0];
        let wave = format!("compose wave values 0 1.8e0 {} 1.8e0 {} 0e0\n", number(first.input_start), number(first.input_end));
        assert!(deck.text.contains(&wave), "{}", deck.text);
        assert!(deck.text.contains("\nxcell in_a 0 0 vdd vdd y sky130_fd_sc_hd__inv_2\n"), "{}", deck.text);
        assert!(deck.text.contains("  while final < 9e-1 and longer < 3\n"), "{}", deck.text);

        let ramps = vec![(&rise, bench.arcs[0].stimuli.clone()), (&fall, bench.arcs[1].stimuli.clone())];
        let model = ModelBench { label: "hd tt_025C_1v80 inv_2".to_string(), vdd: 1.8, spec: &spec, ramps };
        let deck = model_deck(&model).unwrap();
        deck.check().unwrap();
        for figure in &deck.figures {
            assert!(deck.text.contains(&format!("meas tran {figure} ")), "{figure} is never measured");
        }
        assert_eq!(deck.figures.len(), 104);
        assert!(deck.text.lines().any(|l| l == crate::spice::deck::STRICT_MARK));
        // a td that does not exceed the ramp's least start fails
        let mut early = model.ramps[0].1.clone();
        early[0].td = rise.least_td();
        let late = ModelBench { ramps: vec![(&rise, early)], ..model };
        assert!(model_deck(&late).unwrap_err().message.contains("does not exceed"));
    }
}
