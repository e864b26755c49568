// ---------------------------------------------------------------------------
// nldm.rs                NLDM grid, refinement and arc tables
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::PathBuf;

use crate::kit::cells::{cell_spec, ArcKind, CellSpec};
use crate::kit::corner::Corner;
use crate::spice::deck::{render, Deck};
use crate::fit::holding::{holding_resistance, HeldState};
use crate::measure::sweep::{sweep_deck, sweep_results, IvTables, SweepSetup};
use crate::kit::{read_arc_index, Kit};
use crate::kit::lef::cell_area;
use crate::kit::header::{read_header, LibertyHeader};
use crate::kit::netlist::load_cell;
use crate::write::liberty;
use crate::spice::runner::Runner;
use crate::kit::slew::SlewConvention;
use crate::table::Table2;
use crate::{fail, Error, Result};

// ---------------------------------------------------------------------------
// Grid rule
// ---------------------------------------------------------------------------

/// Points of each axis before refinement.
pub const START_POINTS: usize = 7;

/// Greatest number of points on one axis.
pub const MAX_AXIS_POINTS: usize = 14;

/// Refinement rounds that may add points.
pub const REFINEMENT_ROUNDS: usize = 4;

/// Half the timing bound: 2.5 % of the direct value or 1 ps, whichever is larger.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Tolerance {
    pub relative: f64,
    pub absolute: f64,
}

pub const HALF_TIMING_BOUND: Tolerance = Tolerance { relative: 0.025, absolute: 1e-12 };

impl Tolerance {
    pub fn allowed(&self, direct: f64) -> f64 {
        (self.relative * direct.abs()).max(self.absolute)
    }
}

/// `count` points spread logarithmically from `first` to `last`, both included.
pub fn log_axis(first: f64, last: f64, count: usize) -> Result<Vec<f64>> {
    if !(first.is_finite() && last.is_finite() && first > 0.0 && last > first) {
        fail!("log axis needs 0 < first < last, got {first:e} and {last:e}");
    }
    if count < 2 {
        fail!("log axis needs at least two points, got {count}");
    }
    let ratio = (last / first).ln();
    let mut axis: Vec<f64> =
        (0..count).map(|k| first * (ratio * k as f64 / (count - 1) as f64).exp()).collect();
    axis[count - 1] = last;
    Ok(axis)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Axis {
    Slew,
    Load,
}

/// An interval whose midpoint misses, with its worst misfit over allowance.
#[derive(Clone, Debug, PartialEq)]
pub struct Miss {
    pub axis: Axis,
    pub midpoint: f64,
    pub ratio: f64,
}

/// Result of one refinement round.
#[derive(Clone, Debug, PartialEq)]
pub struct Refinement {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub added: usize,
    /// misses that could not be added because the axis is full
    pub left: Vec<Miss>,
    /// worst misfit over allowance of every point checked, on or off the misses
    pub worst: f64,
}

/// Midpoints that one round runs: each slew interval at every load, each load interval at every slew.
pub fn midpoints(slews: &[f64], loads: &[f64]) -> Vec<(f64, f64)> {
    let mut points = Vec::new();
    for pair in slews.windows(2) {
        let middle = 0.5 * (pair[0] + pair[1]);
        points.extend(loads.iter().map(|&load| (middle, load)));
    }
    for pair in loads.windows(2) {
        let middle = 0.5 * (pair[0] + pair[1]);
        points.extend(slews.iter().map(|&slew| (slew, middle)));
    }
    points
}

/// Centres of the grid's cells, where both axes lie between grid points.
pub fn centres(slews: &[f64], loads: &[f64]) -> Vec<(f64, f64)> {
    let mut points = Vec::new();
    for pair in slews.windows(2) {
        let slew = 0.5 * (pair[0] + pair[1]);
        points.extend(loads.windows(2).map(|l| (slew, 0.5 * (l[0] + l[1]))));
    }
    points
}

/// One refinement round over tables that share one slew and one load axis.
///
/// `direct` gives the run values at a point, in the order of `tables`. A midpoint
/// whose interpolation misses any table by more than `tolerance` is added to its axis;
/// when more miss than an axis can take, the worst are added first. Cell centres are
/// checked too and count in the worst misfit, but add no point.
pub fn refine_round(
    tables: &[&Table2],
    direct: &dyn Fn(f64, f64) -> Result<Vec<f64>>,
    tolerance: Tolerance,
    max_points: usize,
) -> Result<Refinement> {
    let Some(first) = tables.first() else { fail!("refinement needs at least one table") };
    if tables.iter().any(|t| t.x != first.x || t.y != first.y) {
        fail!("refinement tables do not share their axes");
    }
    let (slews, loads) = (&first.x, &first.y);

    let mut worst: BTreeMap<(Axis, usize), f64> = BTreeMap::new();
    let mut worst_of_all: f64 = 0.0;
    let mut check = |intervals: &[(Axis, usize)], slew: f64, load: f64| -> Result<()> {
        let values = direct(slew, load)?;
        if values.len() != tables.len() {
            fail!("direct run at ({slew:e}, {load:e}) gave {} values for {} tables", values.len(), tables.len());
        }
        for (table, &value) in tables.iter().zip(&values) {
            if !value.is_finite() {
                fail!("direct run at ({slew:e}, {load:e}) is not finite");
            }
            let ratio = (table.at(slew, load)? - value).abs() / tolerance.allowed(value);
            worst_of_all = worst_of_all.max(ratio);
            for &interval in intervals {
                let entry = worst.entry(interval).or_insert(0.0);
                *entry = entry.max(ratio);
            }
        }
        Ok(())
    };
    for (i, pair) in slews.windows(2).enumerate() {
        for &load in loads.iter() {
            check(&[(Axis::Slew, i)], 0.5 * (pair[0] + pair[1]), load)?;
        }
    }
    for (j, pair) in loads.windows(2).enumerate() {
        for &slew in slews.iter() {
            check(&[(Axis::Load, j)], slew, 0.5 * (pair[0] + pair[1]))?;
        }
    }
    // cell centres enter the worst figure only; points are added at interval midpoints
    for (slew, load) in centres(slews, loads) {
        check(&[], slew, load)?;
    }

    let mut refinement =
        Refinement { slews: slews.clone(), loads: loads.clone(), added: 0, left: Vec::new(), worst: worst_of_all };
    for axis in [Axis::Slew, Axis::Load] {
        let grid = if axis == Axis::Slew { slews } else { loads };
        let mut misses: Vec<Miss> = worst
            .iter()
            .filter(|(&(a, _), &ratio)| a == axis && ratio > 1.0)
            .map(|(&(_, i), &ratio)| Miss { axis, midpoint: 0.5 * (grid[i] + grid[i + 1]), ratio })
            .collect();
        misses.sort_by(|a, b| b.ratio.total_cmp(&a.ratio));
        let room = max_points.saturating_sub(grid.len());
        let target = if axis == Axis::Slew { &mut refinement.slews } else { &mut refinement.loads };
        for (k, miss) in misses.into_iter().enumerate() {
            if k < room {
                target.push(miss.midpoint);
                refinement.added += 1;
            } else {
                refinement.left.push(miss);
            }
        }
        target.sort_by(f64::total_cmp);
    }
    Ok(refinement)
}

// ---------------------------------------------------------------------------
// Testbench of one cell
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn name(&self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub fn opposite(&self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
}

/// One switching arc: the related input and the levels of the other inputs.
#[derive(Clone, Debug, PartialEq)]
pub struct ArcSpec {
    pub related_pin: String,
    /// side inputs and whether each is held high
    pub side_inputs: Vec<(String, bool)>,
    pub negative_unate: bool,
}

impl ArcSpec {
    pub fn output_edge(&self, input_edge: Edge) -> Edge {
        if self.negative_unate {
            input_edge.opposite()
        } else {
            input_edge
        }
    }

    pub fn timing_sense(&self) -> &'static str {
        if self.negative_unate {
            "negative_unate"
        } else {
            "positive_unate"
        }
    }
}

/// What every deck of a cell needs: its subcircuit, ports and pins.
#[derive(Clone, Debug, PartialEq)]
pub struct Bench {
    pub cell_name: String,
    pub netlist: String,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub output: String,
    pub vdd: f64,
    pub slew_lower_pct: f64,
    pub slew_upper_pct: f64,
}

pub fn node(pin: &str) -> String {
    format!("n_{}", pin.to_ascii_lowercase())
}

pub fn source(pin: &str) -> String {
    format!("v_{}", pin.to_ascii_lowercase())
}

impl Bench {
    /// Subcircuit instance nodes in port order; wells tie to their rails.
    pub fn nodes(&self) -> Result<String> {
        let mut nodes = Vec::new();
        for port in &self.ports {
            let node = match port.as_str() {
                "VPWR" | "VPB" => "vpwr".to_string(),
                "VGND" | "VNB" => "vgnd".to_string(),
                pin if self.inputs.iter().any(|p| p == pin) || self.output == pin => node(pin),
                other => fail!("{}: port {other} is neither a supply nor a pin", self.cell_name),
            };
            nodes.push(node);
        }
        Ok(nodes.join(" "))
    }

    /// One PWL source a pin, all starting low; every point sets them again.
    pub fn pwl_sources(&self) -> String {
        let lines: Vec<String> =
            self.inputs.iter().map(|pin| format!("{} {} 0 pwl(0 0 1 0)", source(pin), node(pin))).collect();
        lines.join("\n")
    }

    pub fn dc_sources(&self) -> String {
        let lines: Vec<String> = self.inputs.iter().map(|pin| format!("{} {} 0 dc 0", source(pin), node(pin))).collect();
        lines.join("\n")
    }

    fn level(&self, high: bool) -> f64 {
        if high {
            self.vdd
        } else {
            0.0
        }
    }

    /// Alter lines that hold the side inputs of an arc and ramp its related pin.
    fn ramp_lines(&self, arc: &ArcSpec, edge: Edge, start: f64, full_ramp: f64) -> Result<Vec<String>> {
        if !self.inputs.contains(&arc.related_pin) {
            fail!("{}: arc pin {} is not an input", self.cell_name, arc.related_pin);
        }
        let mut lines = Vec::new();
        for pin in &self.inputs {
            if *pin == arc.related_pin {
                let (from, to) = match edge {
                    Edge::Rise => (0.0, self.vdd),
                    Edge::Fall => (self.vdd, 0.0),
                };
                lines.push(format!(
                    "alter @{}[pwl] = [ 0 {from:e} {start:e} {from:e} {:e} {to:e} ]",
                    source(pin),
                    start + full_ramp
                ));
            } else {
                let Some((_, high)) = arc.side_inputs.iter().find(|(side, _)| side == pin) else {
                    fail!("{}: arc from {} leaves input {pin} without a level", self.cell_name, arc.related_pin)
                };
                let v = self.level(*high);
                lines.push(format!("alter @{}[pwl] = [ 0 {v:e} 1 {v:e} ]", source(pin)));
            }
        }
        Ok(lines)
    }
}

// ---------------------------------------------------------------------------
// NLDM points
// ---------------------------------------------------------------------------

/// Start of every input ramp.
pub const RAMP_START: f64 = 20e-12;

/// Time points of the longest window of one run.
pub const STEPS_PER_RUN: f64 = 1000.0;

#[derive(Clone, Debug, PartialEq)]
pub struct NldmPoint {
    pub arc: usize,
    pub input_edge: Edge,
    /// table slew, s
    pub slew: f64,
    pub load: f64,
}

/// Times of one run, kept to turn its figures into table values.
#[derive(Clone, Debug, PartialEq)]
pub struct PointPlan {
    pub point: NldmPoint,
    pub tag: String,
    pub input_half: f64,
    pub end: f64,
}

/// Settling allowance of a run: a generous time constant scaled from the largest load.
pub fn settle_time(load: f64, largest_load: f64) -> f64 {
    2e-9 * load / largest_load + 50e-12
}

/// The `points` block of the NLDM deck and the figures it prints.
pub fn nldm_points(
    bench: &Bench,
    arcs: &[ArcSpec],
    largest_loads: &[f64],
    points: &[NldmPoint],
    slew: &crate::kit::slew::SlewConvention,
) -> Result<(String, Vec<String>, Vec<PointPlan>)> {
    let half = 0.5 * bench.vdd;
    let lower = bench.vdd * bench.slew_lower_pct / 100.0;
    let upper = bench.vdd * bench.slew_upper_pct / 100.0;
    let output = node(&bench.output);
    let mut lines = Vec::new();
    let mut figures = Vec::new();
    let mut plans = Vec::new();
    for (n, point) in points.iter().enumerate() {
        let Some(arc) = arcs.get(point.arc) else { fail!("point {n} names arc {} of {}", point.arc, arcs.len()) };
        if !(point.slew > 0.0 && point.load > 0.0) {
            fail!("point {n}: slew {:e} and load {:e} must be positive", point.slew, point.load);
        }
        let full_ramp = slew.full_ramp_from_table(point.slew);
        let window = RAMP_START + full_ramp + 15.0 * settle_time(point.load, largest_loads[point.arc]);
        let step = window / STEPS_PER_RUN;
        let end = window - step;
        let tag = format!("p{n}");
        let input = node(&arc.related_pin);
        let in_edge = point.input_edge.name();
        let out_edge = arc.output_edge(point.input_edge).name();
        let (first, second) = match arc.output_edge(point.input_edge) {
            Edge::Rise => (lower, upper),
            Edge::Fall => (upper, lower),
        };

        lines.push(format!("* {tag}: {} {in_edge}, slew {:e}, load {:e}", arc.related_pin, point.slew, point.load));
        lines.extend(bench.ramp_lines(arc, point.input_edge, RAMP_START, full_ramp)?);
        lines.push(format!("alter cload = {:e}", point.load));
        lines.push(format!("tran {step:e} {window:e}"));
        lines.push(format!(
            "meas tran {tag}_delay trig v({input}) val={half:e} {in_edge}=1 targ v({output}) val={half:e} {out_edge}=1"
        ));
        lines.push(format!(
            "meas tran {tag}_transition trig v({output}) val={first:e} {out_edge}=1 targ v({output}) val={second:e} {out_edge}=1"
        ));
        lines.push(format!("meas tran {tag}_charge integ i(vpwr) from=0 to={end:e}"));
        lines.push(format!("meas tran {tag}_leak_before find i(vpwr) at={:e}", 0.5 * RAMP_START));
        lines.push(format!("meas tran {tag}_leak_after find i(vpwr) at={end:e}"));
        lines.push(format!("meas tran {tag}_final find v({output}) at={end:e}"));
        for figure in ["delay", "transition", "charge", "leak_before", "leak_after", "final"] {
            figures.push(format!("{tag}_{figure}"));
        }
        let input_half = RAMP_START + 0.5 * full_ramp;
        plans.push(PointPlan { point: point.clone(), tag, input_half, end });
    }
    Ok((lines.join("\n"), figures, plans))
}

/// Table values of one run.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PointValues {
    pub delay: f64,
    pub transition: f64,
    pub energy: f64,
}

/// Delay, table transition and internal energy of one run from its figures.
///
/// The energy is the VPWR supply energy over the window less the leakage of the
/// state before and after the output's 50 % crossing; an output rise also loses
/// the C Vdd^2 that the supply puts into the load.
pub fn point_values(
    plan: &PointPlan,
    output_edge: Edge,
    figures: &BTreeMap<String, f64>,
    vdd: f64,
    slew: &crate::kit::slew::SlewConvention,
) -> Result<PointValues> {
    let get = |name: &str| -> Result<f64> {
        let key = format!("{}_{name}", plan.tag);
        match figures.get(&key) {
            Some(v) if v.is_finite() => Ok(*v),
            Some(v) => fail!("figure {key} is {v}"),
            None => fail!("figure {key} is missing"),
        }
    };
    let delay = get("delay")?;
    let transition = get("transition")?;
    if transition <= 0.0 {
        fail!("{}: output transition {transition:e} is not positive", plan.tag);
    }
    let target = match output_edge {
        Edge::Rise => vdd,
        Edge::Fall => 0.0,
    };
    let last = get("final")?;
    if (last - target).abs() > 0.01 * vdd {
        fail!("{}: output ends at {last} V, not settled at {target} V", plan.tag);
    }

    // i(vpwr) runs into the source, so the supply current is its negative
    let supply_energy = -vdd * get("charge")?;
    let output_half = plan.input_half + delay;
    if !(output_half > 0.0 && output_half < plan.end) {
        fail!("{}: output 50 % crossing at {output_half:e} s lies outside the window", plan.tag);
    }
    let leakage = -vdd * (get("leak_before")? * output_half + get("leak_after")? * (plan.end - output_half));
    let load_energy = match output_edge {
        Edge::Rise => plan.point.load * vdd * vdd,
        Edge::Fall => 0.0,
    };
    Ok(PointValues {
        delay,
        transition: slew.table_from_measured(transition),
        energy: supply_energy - leakage - load_energy,
    })
}

// ---------------------------------------------------------------------------
// Characterisation of one cell
// ---------------------------------------------------------------------------

/// Everything the decks of one cell at one corner need.
#[derive(Clone, Debug)]
pub struct CellJob {
    pub library: String,
    pub corner: String,
    pub process: String,
    pub model_library: PathBuf,
    pub includes: Vec<PathBuf>,
    pub temperature: f64,
    pub bench: Bench,
    pub arcs: Vec<ArcSpec>,
    /// kit index of each arc: slews and loads, SI
    pub kit_index: Vec<(Vec<f64>, Vec<f64>)>,
    pub slew: SlewConvention,
}

impl CellJob {
    fn deck(&self, template: &str, stem: &str, sources: String, extra: Vec<(&str, String)>, points: String, figures: Vec<String>) -> Result<Deck> {
        let mut fields = vec![
            ("cell", self.bench.cell_name.clone()),
            ("corner", self.corner.clone()),
            ("model_library", self.model_library.display().to_string()),
            ("process", self.process.clone()),
            ("netlist", self.bench.netlist.clone()),
            ("vdd", format!("{:e}", self.bench.vdd)),
            ("sources", sources),
            ("nodes", self.bench.nodes()?),
            ("cell_name", self.bench.cell_name.clone()),
            ("temperature", format!("{}", self.temperature)),
            ("points", points),
        ];
        fields.extend(extra);
        let text = render(template, &fields)?;
        let name = format!("{stem}_{}_{}_{}", self.library, self.bench.cell_name, self.corner);
        Ok(Deck { name, text, includes: self.includes.clone(), figures })
    }

    fn largest_loads(&self) -> Vec<f64> {
        self.kit_index.iter().map(|(_, loads)| loads.last().copied().unwrap_or(0.0)).collect()
    }
}

type PointKey = (usize, Edge, u64, u64);

fn key(arc: usize, edge: Edge, slew: f64, load: f64) -> PointKey {
    (arc, edge, slew.to_bits(), load.to_bits())
}

/// Tables of one arc over its final grid, SI units.
#[derive(Clone, Debug, PartialEq)]
pub struct ArcTables {
    pub cell_rise: Table2,
    pub cell_fall: Table2,
    pub rise_transition: Table2,
    pub fall_transition: Table2,
    pub rise_energy: Table2,
    pub fall_energy: Table2,
    /// rounds that added points
    pub rounds: usize,
    /// midpoints still missing after the last round, with their misfit over allowance
    pub misses: Vec<Miss>,
    /// worst misfit of the final grid at its midpoints and cell centres, over half the timing bound
    pub worst_midpoint: f64,
}

/// One deck run of the refinement.
#[derive(Clone, Debug, PartialEq)]
pub struct RoundRun {
    pub round: usize,
    pub points: usize,
    pub ngspice_seconds: f64,
    pub from_cache: bool,
}

fn tables_of(
    arc_index: usize,
    arc: &ArcSpec,
    slews: &[f64],
    loads: &[f64],
    memo: &BTreeMap<PointKey, PointValues>,
) -> Result<[Table2; 6]> {
    let rise_input = if arc.output_edge(Edge::Rise) == Edge::Rise { Edge::Rise } else { Edge::Fall };
    let fall_input = rise_input.opposite();
    let grid = |edge: Edge, pick: &dyn Fn(&PointValues) -> f64| -> Result<Table2> {
        let mut values = Vec::new();
        for &s in slews {
            let mut row = Vec::new();
            for &c in loads {
                match memo.get(&key(arc_index, edge, s, c)) {
                    Some(v) => row.push(pick(v)),
                    None => fail!("arc {}: no run at slew {s:e}, load {c:e}", arc.related_pin),
                }
            }
            values.push(row);
        }
        Table2::new(slews.to_vec(), loads.to_vec(), values)
    };
    Ok([
        grid(rise_input, &|v| v.delay)?,
        grid(fall_input, &|v| v.delay)?,
        grid(rise_input, &|v| v.transition)?,
        grid(fall_input, &|v| v.transition)?,
        grid(rise_input, &|v| v.energy)?,
        grid(fall_input, &|v| v.energy)?,
    ])
}

/// Run the NLDM grid of every arc of a cell with refinement; one deck a round.
pub fn characterise_nldm(runner: &Runner, job: &CellJob) -> Result<(Vec<ArcTables>, Vec<RoundRun>)> {
    if job.kit_index.len() != job.arcs.len() {
        fail!("{}: {} kit indexes for {} arcs", job.bench.cell_name, job.kit_index.len(), job.arcs.len());
    }
    let mut axes = Vec::new();
    for (slews, loads) in &job.kit_index {
        let (Some(&s0), Some(&s1), Some(&c0), Some(&c1)) = (slews.first(), slews.last(), loads.first(), loads.last()) else {
            fail!("{}: empty kit index", job.bench.cell_name)
        };
        axes.push((log_axis(s0, s1, START_POINTS)?, log_axis(c0, c1, START_POINTS)?));
    }
    let largest = job.largest_loads();
    let mut memo: BTreeMap<PointKey, PointValues> = BTreeMap::new();
    let mut done: Vec<Option<ArcTables>> = vec![None; job.arcs.len()];
    let mut runs = Vec::new();

    for round in 0..=REFINEMENT_ROUNDS {
        // grid and midpoints of every open arc, each edge, not yet run
        let mut points = Vec::new();
        for (a, (slews, loads)) in axes.iter().enumerate() {
            if done[a].is_some() {
                continue;
            }
            let grid = slews.iter().flat_map(|&s| loads.iter().map(move |&c| (s, c)));
            for (s, c) in grid.chain(midpoints(slews, loads)).chain(centres(slews, loads)) {
                for edge in [Edge::Rise, Edge::Fall] {
                    let point = NldmPoint { arc: a, input_edge: edge, slew: s, load: c };
                    if !memo.contains_key(&key(a, edge, s, c)) && !points.contains(&point) {
                        points.push(point);
                    }
                }
            }
        }
        if !points.is_empty() {
            let (text, figures, plans) = nldm_points(&job.bench, &job.arcs, &largest, &points, &job.slew)?;
            let deck = job.deck("nldm", &format!("nldm_r{round}"), job.bench.pwl_sources(), vec![("output", node(&job.bench.output))], text, figures)?;
            let outcome = runner.run(&deck)?;
            for plan in &plans {
                let arc = &job.arcs[plan.point.arc];
                let values = point_values(plan, arc.output_edge(plan.point.input_edge), &outcome.figures, job.bench.vdd, &job.slew)
                    .map_err(|e| e.context(&deck.name))?;
                memo.insert(key(plan.point.arc, plan.point.input_edge, plan.point.slew, plan.point.load), values);
            }
            runs.push(RoundRun { round, points: points.len(), ngspice_seconds: outcome.ngspice_seconds, from_cache: outcome.from_cache });
        }

        for (a, arc) in job.arcs.iter().enumerate() {
            if done[a].is_some() {
                continue;
            }
            let (slews, loads) = &axes[a];
            let tables = tables_of(a, arc, slews, loads, &memo)?;
            let timing = [&tables[0], &tables[1], &tables[2], &tables[3]];
            let direct = |s: f64, c: f64| -> Result<Vec<f64>> { Ok(tables_of_point(a, arc, s, c, &memo)?.to_vec()) };
            // the last round checks the final grid and adds nothing
            let limit = if round == REFINEMENT_ROUNDS { 0 } else { MAX_AXIS_POINTS };
            let refinement = refine_round(&timing, &direct, HALF_TIMING_BOUND, limit)?;
            if refinement.added == 0 {
                let [cell_rise, cell_fall, rise_transition, fall_transition, rise_energy, fall_energy] = tables;
                done[a] = Some(ArcTables {
                    cell_rise,
                    cell_fall,
                    rise_transition,
                    fall_transition,
                    rise_energy,
                    fall_energy,
                    rounds: round,
                    misses: refinement.left,
                    worst_midpoint: refinement.worst,
                });
            } else {
                axes[a] = (refinement.slews, refinement.loads);
            }
        }
        if done.iter().all(Option::is_some) {
            break;
        }
    }
    let tables: Option<Vec<ArcTables>> = done.into_iter().collect();
    match tables {
        Some(tables) => Ok((tables, runs)),
        None => fail!("{}: refinement left an arc without tables", job.bench.cell_name),
    }
}

/// Direct values at one point in refinement order: cell_rise, cell_fall, rise and fall transition.
fn tables_of_point(
    a: usize, arc: &ArcSpec,
    s: f64,
    c: f64,
    memo: &BTreeMap<PointKey, PointValues>,
) -> Result<[f64; 4]> {
    let rise_input = if arc.output_edge(Edge::Rise) == Edge::Rise { Edge::Rise } else { Edge::Fall };
    let get = |edge: Edge| match memo.get(&key(a, edge, s, c)) {
        Some(v) => Ok(*v),
        None => Err(Error::new(format!("arc {}: no run at slew {s:e}, load {c:e}", arc.related_pin))),
    };
    let (rise, fall) = (get(rise_input)?, get(rise_input.opposite())?);
    Ok([rise.delay, fall.delay, rise.transition, fall.transition])
}

// ---------------------------------------------------------------------------
// Pin capacitance and leakage
// ---------------------------------------------------------------------------

/// Rise and fall capacitance of one input, F.
#[derive(Clone, Debug, PartialEq)]
pub struct PinCapacitance {
    pub pin: String,
    pub rise: f64,
    pub fall: f64,
}

/// Each input ramps once each way with the others non-controlling; the charge the
/// source delivers over the swing is the capacitance. The ramp has the geometric
/// middle slew of the pin's kit index and the output its smallest kit load.
pub fn characterise_pincap(runner: &Runner, job: &CellJob) -> Result<Vec<PinCapacitance>> {
    let mut lines = Vec::new();
    let mut figures = Vec::new();
    let mut loads = Vec::new();
    let mut order = Vec::new();
    for pin in &job.bench.inputs {
        let Some(a) = job.arcs.iter().position(|arc| arc.related_pin == *pin) else {
            fail!("{}: input {pin} has no arc to set its side inputs", job.bench.cell_name)
        };
        let (slews, kit_loads) = &job.kit_index[a];
        let (Some(&s0), Some(&s1), Some(&c0)) = (slews.first(), slews.last(), kit_loads.first()) else {
            fail!("{}: empty kit index for {pin}", job.bench.cell_name)
        };
        let full_ramp = job.slew.full_ramp_from_table((s0 * s1).sqrt());
        let window = RAMP_START + 2.0 * full_ramp + 1e-9;
        let end = window - window / STEPS_PER_RUN;
        loads.push(c0);
        for edge in [Edge::Rise, Edge::Fall] {
            let tag = format!("c{}", figures.len());
            lines.push(format!("* {tag}: {pin} {}", edge.name()));
            lines.extend(job.bench.ramp_lines(&job.arcs[a], edge, RAMP_START, full_ramp)?);
            lines.push(format!("tran {:e} {window:e}", window / STEPS_PER_RUN));
            lines.push(format!("meas tran {tag}_charge integ i({}) from=0 to={end:e}", source(pin)));
            figures.push(format!("{tag}_charge"));
            order.push((pin.clone(), edge));
        }
    }
    if loads.windows(2).any(|pair| pair[0] != pair[1]) {
        fail!("{}: arcs disagree on the smallest kit load, one light load serves every pin", job.bench.cell_name);
    }
    let deck = job.deck("pincap", "pincap", job.bench.pwl_sources(), vec![("output", node(&job.bench.output)), ("load", format!("{:e}", loads[0]))], lines.join("\n"), figures.clone())?;
    let outcome = runner.run(&deck)?;

    let mut result: Vec<PinCapacitance> = Vec::new();
    for ((pin, edge), figure) in order.iter().zip(&figures) {
        let charge = outcome.figures[figure];
        // i(source) runs into the source: a rising input draws negative current
        let capacitance = match edge {
            Edge::Rise => -charge / job.bench.vdd,
            Edge::Fall => charge / job.bench.vdd,
        };
        if !(capacitance.is_finite() && capacitance > 0.0) {
            fail!("{}: {pin} {} capacitance {capacitance:e} is not positive", deck.name, edge.name());
        }
        match result.iter_mut().find(|p| p.pin == *pin) {
            Some(entry) if *edge == Edge::Fall => entry.fall = capacitance,
            Some(_) => fail!("{}: {pin} rise measured twice", deck.name),
            None => result.push(PinCapacitance { pin: pin.clone(), rise: capacitance, fall: f64::NAN }),
        }
    }
    if result.iter().any(|p| !p.fall.is_finite()) {
        fail!("{}: an input lacks its fall capacitance", deck.name);
    }
    Ok(result)
}

/// Liberty `when` of one input vector, inputs in the cell's order.
pub fn when(inputs: &[String], vector: &[bool]) -> String {
    let terms: Vec<String> =
        inputs.iter().zip(vector).map(|(pin, &high)| if high { pin.clone() } else { format!("!{pin}") }).collect();
    terms.join("&")
}

/// Supply power (VPWR current times Vdd) of every input vector at DC.
pub fn characterise_leakage(runner: &Runner, job: &CellJob) -> Result<Vec<(String, f64)>> {
    let inputs = &job.bench.inputs;
    if inputs.is_empty() || inputs.len() > 8 {
        fail!("{}: {} inputs, leakage takes 1 to 8", job.bench.cell_name, inputs.len());
    }
    let mut lines = Vec::new();
    let mut figures = Vec::new();
    let mut vectors = Vec::new();
    for code in 0..(1usize << inputs.len()) {
        // first input is the most significant bit
        let vector: Vec<bool> = (0..inputs.len()).map(|k| code >> (inputs.len() - 1 - k) & 1 == 1).collect();
        let tag = format!("l{code}_power");
        lines.push(format!("* {tag}: {}", when(inputs, &vector)));
        for (pin, &high) in inputs.iter().zip(&vector) {
            lines.push(format!("alter @{}[dc] = {:e}", source(pin), if high { job.bench.vdd } else { 0.0 }));
        }
        lines.push("op".to_string());
        lines.push(format!("let {tag} = -vpwr#branch * {:e}", job.bench.vdd));
        lines.push(format!("echo \"{tag} = $&{tag}\""));
        figures.push(tag);
        vectors.push(vector);
    }
    let deck = job.deck("leakage", "leakage", job.bench.dc_sources(), vec![], lines.join("\n"), figures.clone())?;
    let outcome = runner.run(&deck)?;
    let mut states = Vec::new();
    for (figure, vector) in figures.iter().zip(&vectors) {
        let power = outcome.figures[figure];
        if !(power.is_finite() && power > 0.0) {
            fail!("{}: {figure} = {power:e} W is not a positive supply power", deck.name);
        }
        states.push((when(inputs, vector), power));
    }
    Ok(states)
}

// ---------------------------------------------------------------------------
// Liberty cell
// ---------------------------------------------------------------------------

/// How the characterisation of one arc went.
#[derive(Clone, Debug, PartialEq)]
pub struct ArcReport {
    pub related_pin: String,
    pub slews: usize,
    pub loads: usize,
    /// rounds that added points
    pub rounds: usize,
    pub misses: Vec<Miss>,
    /// worst error of the final grid at midpoints and cell centres, as a share of the full timing bound
    pub worst_share_of_bound: f64,
}

/// How the characterisation of one cell went.
#[derive(Clone, Debug, PartialEq)]
pub struct CellReport {
    pub cell: String,
    pub arcs: Vec<ArcReport>,
    pub nldm_runs: Vec<RoundRun>,
}

/// NLDM tables, pin capacitances and leakage of one cell as a Liberty cell.
/// Noise data is attached by the caller, one entry an arc or none.
pub fn characterise_cell(
    runner: &Runner,
    job: &CellJob,
    area: f64,
    function: &str,
    noise: Vec<Option<liberty::Noise>>,
) -> Result<(liberty::Cell, CellReport)> {
    if noise.len() != job.arcs.len() {
        fail!("{}: noise data for {} of {} arcs", job.bench.cell_name, noise.len(), job.arcs.len());
    }
    let (tables, runs) = characterise_nldm(runner, job)?;
    let capacitances = characterise_pincap(runner, job)?;
    let leakage = characterise_leakage(runner, job)?;

    let mut report = CellReport { cell: job.bench.cell_name.clone(), arcs: Vec::new(), nldm_runs: runs };
    let mut arcs = Vec::new();
    for ((spec, table), noise) in job.arcs.iter().zip(tables).zip(noise) {
        report.arcs.push(ArcReport {
            related_pin: spec.related_pin.clone(),
            slews: table.cell_rise.x.len(),
            loads: table.cell_rise.y.len(),
            rounds: table.rounds,
            misses: table.misses.clone(),
            // the refinement measures against half the bound
            worst_share_of_bound: table.worst_midpoint / 2.0,
        });
        arcs.push(liberty::Arc {
            related_pin: spec.related_pin.clone(),
            timing_sense: spec.timing_sense().to_string(),
            cell_rise: table.cell_rise,
            cell_fall: table.cell_fall,
            rise_transition: table.rise_transition,
            fall_transition: table.fall_transition,
            rise_energy: table.rise_energy,
            fall_energy: table.fall_energy,
            noise,
        });
    }
    let cell = liberty::Cell {
        name: job.bench.cell_name.clone(),
        area,
        leakage: leakage.into_iter().map(|(when, power)| liberty::Leakage { when, power }).collect(),
        inputs: capacitances
            .into_iter()
            .map(|c| liberty::InputPin { name: c.pin, rise_capacitance: c.rise, fall_capacitance: c.fall })
            .collect(),
        outputs: vec![liberty::OutputPin { name: job.bench.output.clone(), function: function.to_string(), arcs }],
    };
    Ok((cell, report))
}

// ---------------------------------------------------------------------------
// Kit adapters
// ---------------------------------------------------------------------------

/// The decks' view of one kit cell at one corner. The kit index comes from the
/// kit's Liberty file of this corner, or of the process's header corner where
/// the kit ships none; only the index is read.
pub fn cell_job(kit: &Kit, corner: &Corner, header: &LibertyHeader, cell_short: &str) -> Result<(CellJob, CellSpec)> {
    let spec = cell_spec(cell_short)?;
    let library = corner.library;
    let netlist = load_cell(kit, library, cell_short)?;
    let cell_name = library.cell_name(cell_short);
    let index_file = corner
        .kit_liberty_in(kit)
        .unwrap_or_else(|| kit.liberty_path(library, corner.process.header_corner()));

    let mut arcs = Vec::new();
    let mut kit_index = Vec::new();
    for arc in &spec.arcs {
        if arc.kind != ArcKind::Combinational {
            fail!("{cell_name}: {} arcs from {} are not characterised here", arc.kind.timing_type(), arc.related_pin);
        }
        let negative_unate = match arc.timing_sense.as_str() {
            "negative_unate" => true,
            "positive_unate" => false,
            other => fail!("{cell_name}: timing sense {other} from {} is not unate", arc.related_pin),
        };
        arcs.push(ArcSpec { related_pin: arc.related_pin.clone(), side_inputs: arc.side_inputs.clone(), negative_unate });
        let index = read_arc_index(&index_file, &cell_name, &spec.output, &arc.related_pin)?;
        kit_index.push((index.slews, index.loads));
    }

    let bench = Bench {
        cell_name,
        netlist: netlist.to_spice(),
        ports: netlist.ports.clone(),
        inputs: spec.inputs.clone(),
        output: spec.output.clone(),
        vdd: corner.vdd,
        slew_lower_pct: header.thresholds.slew_lower_threshold_pct_rise,
        slew_upper_pct: header.thresholds.slew_upper_threshold_pct_rise,
    };
    let job = CellJob {
        library: library.short().to_string(),
        corner: corner.name(),
        process: corner.process.name().to_string(),
        model_library: kit.model_library(),
        includes: kit.model_files(corner.process)?,
        temperature: corner.temp,
        bench,
        arcs,
        kit_index,
        slew: header.slew()?,
    };
    Ok((job, spec))
}

/// Steady-state noise data of one cell at one corner: the output I-V tables of its
/// held states at the corner's temperature and their holding resistances.
pub fn cell_noise(runner: &Runner, kit: &Kit, corner: &Corner, cell: &str) -> Result<liberty::Noise> {
    let setup = SweepSetup::from_kit(kit, corner.library, corner.process, cell)?;
    if (setup.vdd - corner.vdd).abs() > 1e-9 {
        fail!("{}: sweep supply {} V differs from the corner's {} V", setup.label(), setup.vdd, corner.vdd);
    }
    let outcome = runner.run(&sweep_deck(&setup)?)?;
    let tables = sweep_results(&setup, &outcome.figures)?.iv;
    noise_from_iv(&tables, corner.vdd, corner.temp).map_err(|e| e.context(setup.label()))
}

/// Noise data from the I-V tables of both held states at one temperature.
pub fn noise_from_iv(tables: &IvTables, vdd: f64, temperature: f64) -> Result<liberty::Noise> {
    let curve = |state: HeldState| -> Result<liberty::IvCurve> {
        let table = tables.table(state);
        let resistance = holding_resistance(table, state, vdd, temperature)?;
        liberty::IvCurve::from_table(table, temperature, resistance).map_err(|e| e.context(state.name()))
    };
    Ok(liberty::Noise { high: curve(HeldState::High)?, low: curve(HeldState::Low)? })
}

/// Liberty text of one library and corner for the given cells, with the noise data
/// that `noise` gives each cell, and how each cell went.
pub fn characterise_library(
    runner: &Runner,
    kit: &Kit,
    corner: &Corner,
    cells: &[&str],
    noise: &(dyn Fn(&str) -> Result<Option<liberty::Noise>> + Sync),
) -> Result<(String, Vec<CellReport>)> {
    let header_file = kit.liberty_path(corner.library, corner.process.header_corner());
    let kit_header = read_header(&header_file)?;
    // cells run side by side; each waits on the runner's pool for its decks
    let results: Vec<Result<(liberty::Cell, CellReport)>> = std::thread::scope(|scope| {
        let handles: Vec<_> = cells
            .iter()
            .map(|cell| {
                let kit_header = &kit_header;
                scope.spawn(move || -> Result<(liberty::Cell, CellReport)> {
                    let (job, spec) = cell_job(kit, corner, kit_header, cell)?;
                    let area = cell_area(kit, corner.library, cell)?;
                    let per_arc = vec![noise(cell)?; job.arcs.len()];
                    characterise_cell(runner, &job, area, &spec.function, per_arc)
                })
            })
            .collect();
        handles
            .into_iter()
            .map(|handle| handle.join().unwrap_or_else(|_| Err(Error::new("a cell characterisation panicked"))))
            .collect()
    });
    let mut written = Vec::new();
    let mut reports = Vec::new();
    for result in results {
        let (cell, report) = result?;
        written.push(cell);
        reports.push(report);
    }
    let library = liberty::Library { header: liberty::header_from_kit(&kit_header, corner)?, cells: written };
    Ok((liberty::write_library(&library)?, reports))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn surface(slews: &[f64], loads: &[f64], f: &dyn Fn(f64, f64) -> f64) -> Table2 {
        let values = slews.iter().map(|&s| loads.iter().map(|&c| f(s, c)).collect()).collect();
        Table2::new(slews.to_vec(), loads.to_vec(), values).unwrap()
    }

    fn round(slews: &[f64], loads: &[f64], f: &dyn Fn(f64, f64) -> f64, max_points: usize) -> Refinement {
        let table = surface(slews, loads, f);
        refine_round(&[&table], &|s, c| Ok(vec![f(s, c)]), HALF_TIMING_BOUND, max_points).unwrap()
    }

    // slews 10 ps to 1.5 ns, loads 0.5 fF to 330 fF
    fn axes() -> (Vec<f64>, Vec<f64>) {
        (log_axis(10e-12, 1.5e-9, 7).unwrap(), log_axis(0.5e-15, 330e-15, 7).unwrap())
    }

    #[test]
    fn log_axis_ends_and_ratio() {
        let axis = log_axis(1.0, 64.0, 7).unwrap();
        let expected = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0];
        for (a, e) in axis.iter().zip(expected) {
            assert!((a - e).abs() < 1e-12 * e);
        }
        assert!(log_axis(0.0, 1.0, 7).is_err());
        assert!(log_axis(2.0, 1.0, 7).is_err());
        assert!(log_axis(1.0, 2.0, 1).is_err());
    }

    #[test]
    fn midpoints_cover_both_axes() {
        let points = midpoints(&[1.0, 3.0, 5.0], &[10.0, 20.0]);
        assert_eq!(points, vec![(2.0, 10.0), (2.0, 20.0), (4.0, 10.0), (4.0, 20.0), (1.0, 15.0), (3.0, 15.0), (5.0, 15.0)]);
    }

    #[test]
    fn centres_lie_between_grid_points_in_both_axes() {
        assert_eq!(centres(&[1.0, 3.0, 5.0], &[10.0, 20.0, 40.0]), vec![(2.0, 15.0), (2.0, 30.0), (4.0, 15.0), (4.0, 30.0)]);
        assert!(centres(&[1.0], &[10.0, 20.0]).is_empty());
    }

    // a bump at the centre alone is measured in the worst misfit and adds no point
    #[test]
    fn centre_miss_counts_in_the_worst_figure() {
        let slews = [0.0, 100e-12];
        let loads = [1e-15, 3e-15];
        let base = 10e-12;
        let table = surface(&slews, &loads, &|_, _| base);
        let direct = |s: f64, c: f64| Ok(vec![if s == 50e-12 && c == 2e-15 { base + 3e-12 } else { base }]);
        let r = refine_round(&[&table], &direct, HALF_TIMING_BOUND, MAX_AXIS_POINTS).unwrap();
        assert_eq!(r.added, 0);
        assert!((r.worst - 3.0).abs() < 1e-9, "worst {}", r.worst);
        let quiet = refine_round(&[&table], &|_, _| Ok(vec![base]), HALF_TIMING_BOUND, MAX_AXIS_POINTS).unwrap();
        assert!(quiet.worst < 1e-9, "worst {}", quiet.worst);
    }

    #[test]
    fn bilinear_surface_adds_nothing() {
        let (slews, loads) = axes();
        // delay 20 ps + 0.3 * slew + 4 kohm * load + a slew-load product term
        let f = |s: f64, c: f64| 20e-12 + 0.3 * s + 4e3 * c + 2e9 * s * c;
        let r = round(&slews, &loads, &f, MAX_AXIS_POINTS);
        assert_eq!(r.added, 0);
        assert!(r.left.is_empty());
        assert_eq!((r.slews, r.loads), (slews, loads));
    }

    #[test]
    fn sharp_bend_adds_points_at_the_bend() {
        let (slews, loads) = axes();
        // flat in slew up to 200 ps, then steep; linear in load
        let f = |s: f64, c: f64| 50e-12 + 4e3 * c + 2.0 * (s - 200e-12).max(0.0);
        let r = round(&slews, &loads, &f, MAX_AXIS_POINTS);
        assert!(r.added >= 1);
        assert_eq!(r.loads, loads);
        let added: Vec<f64> = r.slews.iter().copied().filter(|s| !slews.contains(s)).collect();
        let bend = slews.iter().position(|&s| s > 200e-12).unwrap();
        let expected = 0.5 * (slews[bend - 1] + slews[bend]);
        assert_eq!(added, vec![expected]);
    }

    // slews 0 and 100 ps; the value bends by `bump` at the midpoint only
    fn bump_case(base: f64, bump: f64) -> Refinement {
        let slews = [0.0, 100e-12];
        let loads = [1e-15, 2e-15];
        let table = surface(&slews, &loads, &|_, _| base);
        let direct = |s: f64, _c: f64| Ok(vec![if s == 50e-12 { base + bump } else { base }]);
        refine_round(&[&table], &direct, HALF_TIMING_BOUND, MAX_AXIS_POINTS).unwrap()
    }

    #[test]
    fn relative_limit_just_past_and_just_inside() {
        // 2.5 % of about 100 ps is 2.5 ps, above the 1 ps floor; the allowance is taken
        // from the direct value d, so base = d (1 -+ 0.025 k) puts the miss at k times the limit
        let base = 100e-12;
        let bump = |k: f64, sign: f64| base / (1.0 - sign * 0.025 * k) - base;
        assert_eq!(bump_case(base, bump(0.99, 1.0)).added, 0);
        assert_eq!(bump_case(base, bump(1.01, 1.0)).added, 1);
        assert_eq!(bump_case(base, bump(0.99, -1.0)).added, 0);
        assert_eq!(bump_case(base, bump(1.01, -1.0)).added, 1);
    }

    #[test]
    fn absolute_limit_just_past_and_just_inside() {
        // at 10 ps, 2.5 % is 0.25 ps, so the 1 ps floor rules
        let base = 10e-12;
        assert_eq!(bump_case(base, 0.99e-12).added, 0);
        assert_eq!(bump_case(base, 1.01e-12).added, 1);
        assert_eq!(bump_case(base, -0.99e-12).added, 0);
        assert_eq!(bump_case(base, -1.01e-12).added, 1);
    }

    #[test]
    fn any_table_missing_adds_the_point() {
        let slews = [0.0, 100e-12];
        let loads = [1e-15, 2e-15];
        let good = surface(&slews, &loads, &|_, _| 10e-12);
        let bent = surface(&slews, &loads, &|_, _| 10e-12);
        let direct = |s: f64, _c: f64| Ok(vec![10e-12, if s == 50e-12 { 12e-12 } else { 10e-12 }]);
        let r = refine_round(&[&good, &bent], &direct, HALF_TIMING_BOUND, MAX_AXIS_POINTS).unwrap();
        assert_eq!(r.slews, vec![0.0, 50e-12, 100e-12]);
        let r = refine_round(&[&bent, &good], &|s, c| direct(s, c).map(|v| vec![v[1], v[0]]), HALF_TIMING_BOUND, MAX_AXIS_POINTS)
            .unwrap();
        assert_eq!(r.slews, vec![0.0, 50e-12, 100e-12]);
    }

    #[test]
    fn cap_of_fourteen_points() {
        // every interval misses: a strongly curved surface in both axes
        let slews = log_axis(10e-12, 1.5e-9, 13).unwrap();
        let loads = log_axis(0.5e-15, 330e-15, 14).unwrap();
        let f = |s: f64, c: f64| 1e-9 * ((s / 1e-12).sqrt().sin() + (c / 1e-15).sqrt().cos() + 3.0);
        let r = round(&slews, &loads, &f, MAX_AXIS_POINTS);
        assert_eq!(r.slews.len(), MAX_AXIS_POINTS);
        assert_eq!(r.loads.len(), MAX_AXIS_POINTS);
        assert_eq!(r.added, 1);
        assert!(r.left.iter().any(|m| m.axis == Axis::Load));
        assert!(r.left.iter().any(|m| m.axis == Axis::Slew));
        // the slew added is the worst of the slew misses
        let added = r.slews.iter().copied().find(|s| !slews.contains(s)).unwrap();
        let worst_left = r.left.iter().filter(|m| m.axis == Axis::Slew).map(|m| m.ratio).fold(0.0, f64::max);
        let table = surface(&slews, &loads, &f);
        let added_ratio = loads
            .iter()
            .map(|&c| (table.at(added, c).unwrap() - f(added, c)).abs() / HALF_TIMING_BOUND.allowed(f(added, c)))
            .fold(0.0, f64::max);
        assert!(added_ratio >= worst_left);
    }

    fn plan() -> PointPlan {
        let point = NldmPoint { arc: 0, input_edge: Edge::Fall, slew: 40e-12, load: 10e-15 };
        PointPlan { point, tag: "p7".to_string(), input_half: 100e-12, end: 1e-9 }
    }

    // 5 fJ internal, 10 fF load at 1.8 V, 1 nA leakage before and 2 nA after a crossing at 150 ps
    fn figures(last: f64) -> BTreeMap<String, f64> {
        let vdd = 1.8;
        let leakage = vdd * (1e-9 * 150e-12 + 2e-9 * 850e-12);
        let supplied = 5e-15 + 10e-15 * vdd * vdd + leakage;
        [
            ("p7_delay", 50e-12),
            ("p7_transition", 30e-12),
            ("p7_charge", -supplied / vdd),
            ("p7_leak_before", -1e-9),
            ("p7_leak_after", -2e-9),
            ("p7_final", last),
        ]
        .into_iter()
        .map(|(k, v)| (k.to_string(), v))
        .collect()
    }

    #[test]
    fn energy_and_transition_by_hand() {
        let slew = crate::kit::slew::SlewConvention::new(0.75, 20.0, 80.0).unwrap();
        let rise = point_values(&plan(), Edge::Rise, &figures(1.8), 1.8, &slew).unwrap();
        assert!((rise.energy - 5e-15).abs() < 1e-21, "{}", rise.energy);
        assert!((rise.transition - 40e-12).abs() < 1e-24);
        assert_eq!(rise.delay, 50e-12);
        // the same supply draw on a falling output keeps the load's share
        let fall = point_values(&plan(), Edge::Fall, &figures(0.0), 1.8, &slew).unwrap();
        assert!((fall.energy - (5e-15 + 32.4e-15)).abs() < 1e-21, "{}", fall.energy);
    }

    #[test]
    fn unsettled_or_missing_figures_fail() {
        let slew = crate::kit::slew::SlewConvention::new(1.0, 20.0, 80.0).unwrap();
        assert!(point_values(&plan(), Edge::Rise, &figures(1.7), 1.8, &slew).is_err());
        assert!(point_values(&plan(), Edge::Fall, &figures(1.8), 1.8, &slew).is_err());
        let mut missing = figures(1.8);
        missing.remove("p7_leak_after");
        assert!(point_values(&plan(), Edge::Rise, &missing, 1.8, &slew).is_err());
        let mut bad = figures(1.8);
        bad.insert("p7_transition".to_string(), -1e-12);
        assert!(point_values(&plan(), Edge::Rise, &bad, 1.8, &slew).is_err());
    }

    fn bench() -> Bench {
        Bench {
            cell_name: "sky130_fd_sc_hd__nand2_4".to_string(),
            netlist: String::new(),
            ports: ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"].iter().map(|s| s.to_string()).collect(),
            inputs: vec!["A".to_string(), "B".to_string()],
            output: "Y".to_string(),
            vdd: 1.8,
            slew_lower_pct: 20.0,
            slew_upper_pct: 80.0,
        }
    }

    #[test]
    fn nldm_points_block() {
        let arcs = [
            ArcSpec { related_pin: "A".to_string(), side_inputs: vec![("B".to_string(), true)], negative_unate: true },
            ArcSpec { related_pin: "B".to_string(), side_inputs: vec![("A".to_string(), true)], negative_unate: true },
        ];
        let slew = crate::kit::slew::SlewConvention::new(0.75, 20.0, 80.0).unwrap();
        let points = [
            NldmPoint { arc: 1, input_edge: Edge::Rise, slew: 100e-12, load: 5e-15 },
            NldmPoint { arc: 0, input_edge: Edge::Fall, slew: 10e-12, load: 50e-15 },
        ];
        let (text, figures, plans) = nldm_points(&bench(), &arcs, &[100e-15, 100e-15], &points, &slew).unwrap();
        assert_eq!(figures.len(), 12);
        assert_eq!(figures[6], "p1_delay");
        assert_eq!(bench().nodes().unwrap(), "n_a n_b vgnd vgnd vpwr vpwr n_y");
        // hdll ramp: 0.75 * 100 ps / 0.6 = 125 ps from 20 ps
        assert!(text.contains("alter @v_b[pwl] = [ 0 0e0 2e-11 0e0 1.4500000000000002e-10 1.8e0 ]"), "{text}");
        assert!(text.contains("alter @v_a[pwl] = [ 0 1.8e0 1 1.8e0 ]"));
        assert!(text.contains("trig v(n_b) val=9e-1 rise=1 targ v(n_y) val=9e-1 fall=1"));
        assert!(text.contains("trig v(n_y) val=1.44e0 fall=1 targ v(n_y) val=3.6e-1 fall=1"));
        assert!(text.contains("trig v(n_y) val=3.6e-1 rise=1 targ v(n_y) val=1.44e0 rise=1"));
        assert!((plans[0].input_half - 82.5e-12).abs() < 1e-18);
        let bad = [ArcSpec { related_pin: "A".to_string(), side_inputs: vec![], negative_unate: true }];
        assert!(nldm_points(&bench(), &bad, &[1e-13], &points[1..], &slew).is_err());
    }

    #[test]
    fn when_of_vectors() {
        let inputs = vec!["A".to_string(), "B".to_string()];
        assert_eq!(when(&inputs, &[false, true]), "!A&B");
        assert_eq!(when(&inputs, &[true, false]), "A&!B");
        assert_eq!(when(&inputs[..1], &[true]), "A");
    }

    #[test]
    fn worst_miss_is_added_first_in_either_order() {
        // three slews, two intervals; bumps of 3 and 5 ps at the midpoints, room for one point
        let slews = [0.0, 100e-12, 200e-12];
        let loads = [1e-15, 2e-15];
        let table = surface(&slews, &loads, &|_, _| 10e-12);
        for (first, second, expected) in [(3e-12, 5e-12, 150e-12), (5e-12, 3e-12, 50e-12)] {
            let direct = |s: f64, _c: f64| {
                Ok(vec![10e-12 + if s == 50e-12 { first } else if s == 150e-12 { second } else { 0.0 }])
            };
            let r = refine_round(&[&table], &direct, HALF_TIMING_BOUND, 4).unwrap();
            assert_eq!(r.added, 1);
            assert!(r.slews.contains(&expected), "{:?}", r.slews);
            assert_eq!(r.left.len(), 1);
        }
    }

    #[test]
    fn garbled_direct_run_fails() {
        let (slews, loads) = axes();
        let table = surface(&slews, &loads, &|_, _| 1e-11);
        assert!(refine_round(&[&table], &|_, _| Ok(vec![]), HALF_TIMING_BOUND, 14).is_err());
        assert!(refine_round(&[&table], &|_, _| Ok(vec![f64::NAN]), HALF_TIMING_BOUND, 14).is_err());
        assert!(refine_round(&[&table], &|_, _| crate::fail!("run failed"), HALF_TIMING_BOUND, 14).is_err());
        assert!(refine_round(&[], &|_, _| Ok(vec![]), HALF_TIMING_BOUND, 14).is_err());
    }

    // leakage is solved with a small gmin, while the timing decks keep the default that the sign-off uses
    #[test]
    fn leakage_deck_alone_lowers_gmin() {
        let leakage = crate::spice::deck::template("leakage").unwrap();
        let lines: Vec<&str> = leakage.lines().map(str::trim).collect();
        let set = lines.iter().position(|l| *l == "option gmin = 1e-15").expect("leakage deck sets gmin");
        let points = lines.iter().position(|l| *l == "{{points}}").unwrap();
        assert!(set < points, "gmin is set after the operating points");
        for other in ["nldm", "pincap"] {
            assert!(!crate::spice::deck::template(other).unwrap().contains("gmin"), "{other} changes gmin");
        }
    }
}
