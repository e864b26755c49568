// ---------------------------------------------------------------------------
// nldm.rs                NLDM points, arc tables and refinement runs
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::PathBuf;

use crate::kit::slew::SlewConvention;
use crate::kit::cells::ArcKind;
use crate::measure::bench::{node, ArcSpec, Bench, Edge};
use crate::measure::grid::{centres, log_axis, midpoints, refine_round, Miss, HALF_TIMING_BOUND, MAX_AXIS_POINTS, REFINEMENT_ROUNDS, START_POINTS};
use crate::spice::deck::{render, Deck};
use crate::spice::runner::Runner;
use crate::table::Table2;
use crate::{fail, Error, Result};

// ---------------------------------------------------------------------------
// NLDM points
// ---------------------------------------------------------------------------

/// start of every input ramp but an enable's
pub const RAMP_START: f64 = 20e-12;

/// Stepping as the sign-off's own decks step: a print step of 1/204 of the
/// window and a largest step of ten print steps, error-controlled between.
pub const PRINT_STEPS: f64 = 204.0;
pub const MAX_STEP_PRINTS: f64 = 10.0;

// ---------------------------------------------------------------------------
// Enable history
// ---------------------------------------------------------------------------

/// An enable edge starts from an output held at the opposite rail from the
/// operating point, as on a bus parked at that level. Another driver holds
/// the bus through a conductance of the load over one fast ramp until one
/// cycle past RAMP_START, lets go within one fast ramp, and the enable ramp
/// starts as it lets go. The fast ramp is the full ramp of the arc's smallest
/// index slew, the fastest edge that the table serves, and the cycle is that
/// of its largest. The spread runs instead a bus turnaround: the bus holds
/// the level that the cell is about to drive until RAMP_START, when the other
/// driver switches it to the opposite rail within one fast ramp and holds it
/// there for the same cycle. The stack node then follows the bus to about a
/// threshold from it and creeps on below threshold, about 30 mV for each
/// doubling of the time (hd at tt and 25 C), so the turnaround is the faster
/// history and a bus that idles longer comes nearer the held output.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct BusDriver {
    /// full ramp of the smallest index slew, s
    pub fast: f64,
    /// full ramp of the largest index slew, s
    pub cycle: f64,
}

impl BusDriver {
    pub fn new(ends: &IndexEnds, slew: &SlewConvention) -> Result<BusDriver> {
        let fast = slew.full_ramp_from_table(ends.smallest_slew);
        let cycle = slew.full_ramp_from_table(ends.largest_slew);
        if !(fast > 0.0 && cycle >= fast && cycle.is_finite()) {
            fail!("the other driver on the bus needs index slews 0 < {:e} <= {:e} s", ends.smallest_slew, ends.largest_slew);
        }
        Ok(BusDriver { fast, cycle })
    }

    /// the other driver starts to let go
    pub fn hold_end(&self) -> f64 {
        RAMP_START + self.cycle
    }

    /// the bus floats and the enable ramp starts
    pub fn release_end(&self) -> f64 {
        self.hold_end() + self.fast
    }

    /// other driver's conductance, S
    pub fn conductance(&self, load: f64) -> f64 {
        load / self.fast
    }
}

/// the bus before an enable edge
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum History {
    /// held at the opposite rail from the operating point, as every table point runs
    Held,
    /// switched by another driver one cycle earlier, for the spread only
    Turnaround,
}

/// index ends of one arc, SI
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct IndexEnds {
    pub smallest_slew: f64,
    pub largest_slew: f64,
    pub largest_load: f64,
}

/// Enable delays after a held output, as the table takes it, and after a
/// turnaround at one point.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Spread {
    pub output_edge: Edge,
    pub slew: f64,
    pub load: f64,
    pub held: f64,
    pub turnaround: f64,
}

impl Spread {
    /// turnaround less held, s
    pub fn moved(&self) -> f64 {
        self.turnaround - self.held
    }

    /// share of the 5 % or 2 ps timing bound of the held delay
    pub fn share_of_bound(&self) -> f64 {
        self.moved().abs() / (2.0 * HALF_TIMING_BOUND.allowed(self.held))
    }
}

/// A disable edge is measured into this resistor to the opposite rail, to the
/// time the output has moved DISABLE_MOVE of the supply from its enabled level.
/// The enabled level must lie further than that move from the resistor's rail,
/// or the move would not be defined: hd ebufn_2's stacked hvt pull-up holds
/// 1.03 V against 10 kohm at tt and 25 C and 0.27 V at ss and -40 C, so the
/// move is taken from the level and not from the rail.
pub const DISABLE_RESISTANCE: f64 = 10e3;
pub const DISABLE_MOVE: f64 = 0.1;

/// Times a driven point's window may double until the output has settled
/// within SETTLED of the supply: the windows were sized at tt, and hd buf_8 into
/// its largest kit load at ss and -40 C ends short of its rail.
pub const WINDOW_DOUBLINGS: u32 = 3;
pub const SETTLED: f64 = 0.01;

/// relative rounding of a value that ngspice echoes to six digits
pub const ECHO_PRECISION: f64 = 5e-6;

/// transient line of one window and its print step
pub fn transient(window: f64) -> (String, f64) {
    let print = window / PRINT_STEPS;
    (format!("tran {print:e} {window:e} 0 {:e}", MAX_STEP_PRINTS * print), print)
}

#[derive(Clone, Debug, PartialEq)]
pub struct NldmPoint {
    pub arc: usize,
    pub output_edge: Edge,
    /// table slew, s
    pub slew: f64,
    pub load: f64,
    /// the bus before an enable edge; every other arc runs Held
    pub history: History,
}

/// times of one run
#[derive(Clone, Debug, PartialEq)]
pub struct PointPlan {
    pub point: NldmPoint,
    pub kind: ArcKind,
    pub tag: String,
    pub input_half: f64,
    /// the supply charge is taken from here, the enable ramp's start
    pub quiet: f64,
    pub end: f64,
}

/// generous settling time constant
pub fn settle_time(load: f64, largest_load: f64) -> f64 {
    2e-9 * load / largest_load + 50e-12
}

/// arc and edges of a point, named
pub fn point_label(arc: &ArcSpec, point: &NldmPoint) -> String {
    let sides: Vec<String> = arc.sides(point.output_edge).iter().map(|(pin, high)| format!("{pin}={}", *high as u8)).collect();
    let output = match (arc.kind, point.output_edge) {
        (ArcKind::Combinational, edge) => format!("output {}", edge.name()),
        (ArcKind::ThreeStateEnable, Edge::Rise) => "output Z to 1".to_string(),
        (ArcKind::ThreeStateEnable, Edge::Fall) => "output Z to 0".to_string(),
        (ArcKind::ThreeStateDisable, Edge::Rise) => "output 0 to Z".to_string(),
        (ArcKind::ThreeStateDisable, Edge::Fall) => "output 1 to Z".to_string(),
    };
    let history = match point.history {
        History::Held => "",
        History::Turnaround => ", after a bus turnaround",
    };
    format!(
        "{} {} arc from {} {} ({}, {output}{history}) at slew {:e} s, load {:e} F",
        arc.related_pin,
        arc.kind.timing_type(),
        arc.related_pin,
        arc.input_edge(point.output_edge).name(),
        sides.join(" "),
        point.slew,
        point.load
    )
}

/// pull conductance and level of one point
fn pull_lines(bench: &Bench, arc: &ArcSpec, point: &NldmPoint, driver: Option<&BusDriver>) -> Result<Vec<String>> {
    let (target, opposite) = match point.output_edge {
        Edge::Rise => (bench.vdd, 0.0),
        Edge::Fall => (0.0, bench.vdd),
    };
    let constant = |v: f64| format!("[ 0 {v:e} 1 {v:e} ]");
    let (conductance, level) = match (arc.kind, driver) {
        (ArcKind::Combinational, _) => ("[ 0 0 1 0 ]".to_string(), constant(0.0)),
        // the other driver on the bus, off once the enable ramp starts
        (ArcKind::ThreeStateEnable, Some(bus)) => {
            let g = bus.conductance(point.load);
            let conductance = format!("[ 0 {g:e} {:e} {g:e} {:e} 0 ]", bus.hold_end(), bus.release_end());
            let level = match point.history {
                History::Held => constant(opposite),
                History::Turnaround => format!("[ 0 {target:e} {RAMP_START:e} {target:e} {:e} {opposite:e} ]", RAMP_START + bus.fast),
            };
            (conductance, level)
        }
        (ArcKind::ThreeStateEnable, None) => fail!("an enable point needs the other driver on its bus"),
        // the resistor pulls toward the rail the output does not hold
        (ArcKind::ThreeStateDisable, _) => {
            let g = 1.0 / DISABLE_RESISTANCE;
            (format!("[ 0 {g:e} 1 {g:e} ]"), constant(target))
        }
    };
    Ok(vec![format!("alter @vpull_g[pwl] = {conductance}"), format!("alter @vpull_v[pwl] = {level}")])
}

/// points block and its figures
pub fn nldm_points(
    bench: &Bench,
    arcs: &[ArcSpec],
    index_ends: &[IndexEnds],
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
        let Some(ends) = index_ends.get(point.arc) else { fail!("point {n}: no index ends for arc {}", point.arc) };
        let largest = ends.largest_load;
        if !(point.slew > 0.0 && point.load > 0.0) {
            fail!("point {n}: slew {:e} and load {:e} must be positive", point.slew, point.load);
        }
        let full_ramp = slew.full_ramp_from_table(point.slew);
        let driver = match arc.kind {
            ArcKind::ThreeStateEnable => Some(BusDriver::new(ends, slew)?),
            _ if point.history == History::Turnaround => fail!("point {n}: only an enable point can follow a bus turnaround"),
            _ => None,
        };
        let start = match &driver {
            Some(bus) => bus.release_end(),
            None => RAMP_START,
        };
        let quiet = match &driver {
            Some(_) => start,
            None => 0.0,
        };
        let window = start + full_ramp + 15.0 * settle_time(point.load, largest);
        let (tran, print) = transient(window);
        let end = window - print;
        let tag = format!("p{n}");
        let input = node(&arc.related_pin);
        let input_edge = arc.input_edge(point.output_edge);
        let in_edge = input_edge.name();
        let out_edge = point.output_edge.name();

        lines.push(format!("* {tag}: {}", point_label(arc, point)));
        lines.extend(bench.drive_lines(&arc.related_pin, arc.sides(point.output_edge), input_edge, start, full_ramp)?);
        lines.extend(pull_lines(bench, arc, point, driver.as_ref())?);
        lines.push(format!("alter cload = {:e}", point.load));
        if arc.kind == ArcKind::ThreeStateDisable {
            lines.push(tran);
        } else {
            // the window lives in the const plot, which every later plot reads
            let target = match point.output_edge {
                Edge::Rise => bench.vdd,
                Edge::Fall => 0.0,
            };
            let longest = window * 2f64.powi(WINDOW_DOUBLINGS as i32) * 0.999;
            let step = MAX_STEP_PRINTS * print;
            lines.push("setplot const".to_string());
            lines.push(format!("let {tag}_window = {window:e}"));
            lines.push(format!("tran {print:e} $&{tag}_window 0 {step:e}"));
            // the loop asks for half the settling that the figures are held to a print step earlier
            lines.push(format!(
                "while abs(v({output})[length(v({output})) - 1] - {target:e}) > {:e} and {tag}_window < {longest:e}",
                0.5 * SETTLED * bench.vdd
            ));
            lines.push("  setplot const".to_string());
            lines.push(format!("  let {tag}_window = {tag}_window * 2"));
            lines.push(format!("  tran {print:e} $&{tag}_window 0 {step:e}"));
            lines.push("end".to_string());
            lines.push(format!("let {tag}_end = {tag}_window - {print:e}"));
            lines.push(format!("echo \"{tag}_end = $&{tag}_end\""));
        }
        if arc.kind == ArcKind::ThreeStateDisable {
            let step = match point.output_edge {
                Edge::Rise => DISABLE_MOVE * bench.vdd,
                Edge::Fall => -DISABLE_MOVE * bench.vdd,
            };
            lines.push(format!("meas tran {tag}_start find v({output}) at={:e}", 0.5 * start));
            lines.push(format!("let {tag}_level = {tag}_start + {step:e}"));
            lines.push(format!(
                "meas tran {tag}_delay trig v({input}) val={half:e} {in_edge}=1 targ v({output}) val=$&{tag}_level {out_edge}=1"
            ));
            figures.extend([format!("{tag}_start"), format!("{tag}_delay")]);
        } else {
            let (first, second) = match point.output_edge {
                Edge::Rise => (lower, upper),
                Edge::Fall => (upper, lower),
            };
            lines.push(format!(
                "meas tran {tag}_delay trig v({input}) val={half:e} {in_edge}=1 targ v({output}) val={half:e} {out_edge}=1"
            ));
            lines.push(format!(
                "meas tran {tag}_transition trig v({output}) val={first:e} {out_edge}=1 targ v({output}) val={second:e} {out_edge}=1"
            ));
            // from the start, or from the enable ramp
            let from = if quiet == 0.0 { "0".to_string() } else { format!("{quiet:e}") };
            lines.push(format!("meas tran {tag}_charge integ i(vpwr) from={from} to=$&{tag}_end"));
            lines.push(format!("meas tran {tag}_leak_before find i(vpwr) at={:e}", 0.5 * start));
            lines.push(format!("meas tran {tag}_leak_after find i(vpwr) at=$&{tag}_end"));
            lines.push(format!("meas tran {tag}_final find v({output}) at=$&{tag}_end"));
            for figure in ["end", "delay", "transition", "charge", "leak_before", "leak_after", "final"] {
                figures.push(format!("{tag}_{figure}"));
            }
            if driver.is_some() {
                lines.push(format!("meas tran {tag}_bus find v({output}) at={start:e}"));
                figures.push(format!("{tag}_bus"));
            }
        }
        let input_half = start + 0.5 * full_ramp;
        plans.push(PointPlan { point: point.clone(), kind: arc.kind, tag, input_half, quiet, end });
    }
    Ok((lines.join("\n"), figures, plans))
}

/// Table values of one run; a disable edge gives its delay and the enabled
/// level it started from, and no transition or energy.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PointValues {
    pub delay: f64,
    pub transition: Option<f64>,
    pub energy: Option<f64>,
    pub start: Option<f64>,
}

/// The energy is the VPWR supply energy over the window, from the enable
/// ramp's start for an enable edge, less the leakage of the state before and after the
/// output's 50 % crossing; an output rise also loses the C Vdd^2 that the
/// supply puts into the load.
pub fn point_values(
    plan: &PointPlan,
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
    let output_edge = plan.point.output_edge;
    let delay = get("delay")?;
    if plan.kind == ArcKind::ThreeStateDisable {
        let start = get("start")?;
        // the resistor's rail
        let rail = match output_edge {
            Edge::Rise => vdd,
            Edge::Fall => 0.0,
        };
        if (start - rail).abs() <= DISABLE_MOVE * vdd {
            fail!("{}: the enabled output starts at {start} V against the resistor, within the {DISABLE_MOVE} of the supply that it must move from the resistor's {rail} V rail", plan.tag);
        }
        return Ok(PointValues { delay, transition: None, energy: None, start: Some(start) });
    }
    let transition = get("transition")?;
    if transition <= 0.0 {
        fail!("{}: output transition {transition:e} is not positive", plan.tag);
    }
    let target = match output_edge {
        Edge::Rise => vdd,
        Edge::Fall => 0.0,
    };
    if plan.kind == ArcKind::ThreeStateEnable {
        let bus = get("bus")?;
        if (bus - (vdd - target)).abs() > SETTLED * vdd {
            fail!("{}: the bus stands at {bus} V as the enable ramp starts, further than {SETTLED} of the supply from its {} V rail", plan.tag, vdd - target);
        }
    }
    let last = get("final")?;
    if (last - target).abs() > 0.01 * vdd {
        fail!("{}: output ends at {last} V, not settled at {target} V", plan.tag);
    }

    // the window the deck settled in: the planned one, doubled at most WINDOW_DOUBLINGS
    // times; ngspice echoes it to six digits
    let end = get("end")?;
    let longest = plan.end * 2f64.powi(WINDOW_DOUBLINGS as i32 + 1);
    if !(end >= plan.end * (1.0 - ECHO_PRECISION) && end < longest) {
        fail!("{}: window end {end:e} s is not the planned {:e} s doubled at most {WINDOW_DOUBLINGS} times", plan.tag, plan.end);
    }

    // i(vpwr) runs into the source, so the supply current is its negative
    let supply_energy = -vdd * get("charge")?;
    let output_half = plan.input_half + delay;
    if !(output_half > plan.quiet && output_half < end) {
        fail!("{}: output 50 % crossing at {output_half:e} s lies outside the window from {:e} s", plan.tag, plan.quiet);
    }
    let leakage = -vdd * (get("leak_before")? * (output_half - plan.quiet) + get("leak_after")? * (end - output_half));
    let load_energy = match output_edge {
        Edge::Rise => plan.point.load * vdd * vdd,
        Edge::Fall => 0.0,
    };
    Ok(PointValues {
        delay,
        transition: Some(slew.table_from_measured(transition)),
        energy: Some(supply_energy - leakage - load_energy),
        start: None,
    })
}

/// The delay between two loads of a disable edge against the resistor's own
/// charging: R (C2 - C1) ln((Vopp - V0) / (Vopp - V0 - move)) for each load's
/// enabled level V0; a ratio of simulated to hand figure.
pub fn disable_hand_ratio(vdd: f64, output_edge: Edge, light: (f64, PointValues), heavy: (f64, PointValues)) -> Result<f64> {
    let time_to_move = |load: f64, values: &PointValues| -> Result<f64> {
        let Some(start) = values.start else { fail!("disable point at {load:e} F has no enabled level") };
        let room = match output_edge {
            Edge::Rise => vdd - start,
            Edge::Fall => start,
        };
        let step = DISABLE_MOVE * vdd;
        if room <= step {
            fail!("disable point at {load:e} F starts {room} V from the opposite rail, within the {step} V move");
        }
        Ok(DISABLE_RESISTANCE * load * (room / (room - step)).ln())
    };
    let ((c1, v1), (c2, v2)) = (light, heavy);
    if !(c2 > c1) {
        fail!("disable check needs a heavier second load, got {c1:e} and {c2:e} F");
    }
    let hand = time_to_move(c2, &v2)? - time_to_move(c1, &v1)?;
    Ok((v2.delay - v1.delay) / hand)
}

/// simulated over hand delay step, both ways
pub const DISABLE_HAND_LIMIT: f64 = 1.25;

// ---------------------------------------------------------------------------
// Characterisation of one cell
// ---------------------------------------------------------------------------

/// decks of one cell
#[derive(Clone, Debug)]
pub struct CellJob {
    pub library: String,
    pub corner: String,
    /// the process's model section as deck lines
    pub models: String,
    pub includes: Vec<PathBuf>,
    pub temperature: f64,
    pub bench: Bench,
    pub arcs: Vec<ArcSpec>,
    /// kit slews and loads, SI
    pub kit_index: Vec<(Vec<f64>, Vec<f64>)>,
    pub slew: SlewConvention,
}

impl CellJob {
    /// the fields every cell deck has, and `extra` for its own
    pub fn deck(&self, template: &str, stem: &str, sources: String, extra: Vec<(&str, String)>, figures: Vec<String>) -> Result<Deck> {
        let mut fields = vec![
            ("cell", self.bench.cell_name.clone()),
            ("corner", self.corner.clone()),
            ("models", self.models.clone()),
            ("netlist", self.bench.netlist.clone()),
            ("vdd", format!("{:e}", self.bench.vdd)),
            ("sources", sources),
            ("nodes", self.bench.nodes()?),
            ("cell_name", self.bench.cell_name.clone()),
            ("temperature", format!("{}", self.temperature)),
        ];
        fields.extend(extra);
        let text = render(template, &fields)?;
        let name = format!("{stem}_{}_{}_{}", self.library, self.bench.cell_name, self.corner);
        Ok(Deck { name, text, includes: self.includes.clone(), figures })
    }

    pub fn index_ends(&self) -> Result<Vec<IndexEnds>> {
        let mut ends = Vec::new();
        for (slews, loads) in &self.kit_index {
            let (Some(&smallest_slew), Some(&largest_slew), Some(&largest_load)) = (slews.first(), slews.last(), loads.last()) else {
                fail!("{}: empty kit index", self.bench.cell_name)
            };
            ends.push(IndexEnds { smallest_slew, largest_slew, largest_load });
        }
        Ok(ends)
    }
}

type PointKey = (usize, Edge, u64, u64);

fn key(arc: usize, edge: Edge, slew: f64, load: f64) -> PointKey {
    (arc, edge, slew.to_bits(), load.to_bits())
}

/// One arc's tables, SI, by output edge. A disable arc has delays only.
#[derive(Clone, Debug, PartialEq)]
pub struct ArcTables {
    pub cell_rise: Table2,
    pub cell_fall: Table2,
    pub rise_transition: Option<Table2>,
    pub fall_transition: Option<Table2>,
    pub rise_energy: Option<Table2>,
    pub fall_energy: Option<Table2>,
    /// rounds that added points
    pub rounds: usize,
    /// midpoints still missing
    pub misses: Vec<Miss>,
    /// worst misfit over half bound
    pub worst_midpoint: f64,
    /// disable delay steps over the hand figure, rise and fall
    pub disable_hand_ratios: Vec<f64>,
    /// an enable arc's widest spread to a bus turnaround
    pub enable_spread: Option<Spread>,
}

/// one deck of a refinement round
#[derive(Clone, Debug, PartialEq)]
pub struct RoundRun {
    pub round: usize,
    pub points: usize,
    pub ngspice_seconds: f64,
    pub from_cache: bool,
}

/// Points a deck at most; a longer round is split into decks of even size
/// that run side by side, so that no one deck bounds the wall time. A deck
/// loads its models in about 0.5 s, a point runs in 0.01 to 0.1 s.
pub const MAX_POINTS_PER_DECK: usize = 100;

/// even contiguous shares
pub fn split_points(points: Vec<NldmPoint>, most: usize) -> Result<Vec<Vec<NldmPoint>>> {
    if most == 0 {
        fail!("a deck must hold at least one point");
    }
    let decks = points.len().div_ceil(most);
    let mut shares = Vec::new();
    let mut rest = points.into_iter();
    for k in 0..decks {
        let size = (rest.len()).div_ceil(decks - k);
        shares.push(rest.by_ref().take(size).collect());
    }
    Ok(shares)
}

fn tables_of(
    arc_index: usize,
    arc: &ArcSpec,
    slews: &[f64],
    loads: &[f64],
    memo: &BTreeMap<PointKey, PointValues>,
) -> Result<(Table2, Table2, Option<[Table2; 4]>)> {
    let grid = |edge: Edge, pick: &dyn Fn(&PointValues) -> Option<f64>| -> Result<Table2> {
        let mut values = Vec::new();
        for &s in slews {
            let mut row = Vec::new();
            for &c in loads {
                match memo.get(&key(arc_index, edge, s, c)).map(pick) {
                    Some(Some(v)) => row.push(v),
                    Some(None) => fail!("arc {}: a run at slew {s:e}, load {c:e} lacks a figure", arc.related_pin),
                    None => fail!("arc {}: no run at slew {s:e}, load {c:e}", arc.related_pin),
                }
            }
            values.push(row);
        }
        Table2::new(slews.to_vec(), loads.to_vec(), values)
    };
    let delays = (grid(Edge::Rise, &|v| Some(v.delay))?, grid(Edge::Fall, &|v| Some(v.delay))?);
    if arc.kind == ArcKind::ThreeStateDisable {
        return Ok((delays.0, delays.1, None));
    }
    let rest = [
        grid(Edge::Rise, &|v| v.transition)?,
        grid(Edge::Fall, &|v| v.transition)?,
        grid(Edge::Rise, &|v| v.energy)?,
        grid(Edge::Fall, &|v| v.energy)?,
    ];
    Ok((delays.0, delays.1, Some(rest)))
}

/// Direct values in the order of the timing tables: cell_rise, cell_fall, and
/// rise and fall transition where the arc has them.
fn timing_of_point(a: usize, arc: &ArcSpec, s: f64, c: f64, memo: &BTreeMap<PointKey, PointValues>) -> Result<Vec<f64>> {
    let get = |edge: Edge| match memo.get(&key(a, edge, s, c)) {
        Some(v) => Ok(*v),
        None => Err(Error::new(format!("arc {}: no run at slew {s:e}, load {c:e}", arc.related_pin))),
    };
    let (rise, fall) = (get(Edge::Rise)?, get(Edge::Fall)?);
    let mut values = vec![rise.delay, fall.delay];
    if arc.kind != ArcKind::ThreeStateDisable {
        match (rise.transition, fall.transition) {
            (Some(r), Some(f)) => values.extend([r, f]),
            _ => fail!("arc {}: a run at slew {s:e}, load {c:e} lacks its transition", arc.related_pin),
        }
    }
    Ok(values)
}

/// disable delay steps between the two heaviest loads at the lightest slew
fn disable_checks(a: usize, slews: &[f64], loads: &[f64], vdd: f64, memo: &BTreeMap<PointKey, PointValues>) -> Result<Vec<f64>> {
    let (Some(&s), [.., c1, c2]) = (slews.first(), loads) else { fail!("disable check needs two loads") };
    let mut ratios = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let at = |c: f64| memo.get(&key(a, edge, s, c)).copied().ok_or_else(|| Error::new(format!("no disable run at load {c:e}")));
        let ratio = disable_hand_ratio(vdd, edge, (*c1, at(*c1)?), (*c2, at(*c2)?))?;
        if !(ratio <= DISABLE_HAND_LIMIT && ratio >= 1.0 / DISABLE_HAND_LIMIT) {
            fail!(
                "{} edge: the delay step between {c1:e} and {c2:e} F is {ratio:.3} times the resistor's own charging, past a factor of {DISABLE_HAND_LIMIT}",
                edge.name()
            );
        }
        ratios.push(ratio);
    }
    Ok(ratios)
}

/// turnaround points of an enable arc at the four corners of its index
fn spread_points(a: usize, slews: &[f64], loads: &[f64]) -> Result<Vec<NldmPoint>> {
    let (Some(&s0), Some(&s1), Some(&c0), Some(&c1)) = (slews.first(), slews.last(), loads.first(), loads.last()) else {
        fail!("spread points need an index")
    };
    let mut points = Vec::new();
    for slew in [s0, s1] {
        for load in [c0, c1] {
            for output_edge in [Edge::Rise, Edge::Fall] {
                points.push(NldmPoint { arc: a, output_edge, slew, load, history: History::Turnaround });
            }
        }
    }
    Ok(points)
}

/// the spread with the largest share of the bound, the first of equals
pub fn widest_spread(spreads: &[Spread]) -> Result<Spread> {
    let mut widest: Option<Spread> = None;
    for spread in spreads {
        let share = spread.share_of_bound();
        if !share.is_finite() {
            fail!("enable spread at slew {:e} s, load {:e} F is {share}", spread.slew, spread.load);
        }
        if widest.is_none_or(|w| share > w.share_of_bound()) {
            widest = Some(*spread);
        }
    }
    match widest {
        Some(spread) => Ok(spread),
        None => fail!("no enable spread measured"),
    }
}

/// spreads of one enable arc, from its held table runs and turnaround runs
fn enable_spread(a: usize, points: &[NldmPoint], memo: &BTreeMap<PointKey, PointValues>, turnaround: &BTreeMap<PointKey, PointValues>) -> Result<Spread> {
    let mut spreads = Vec::new();
    for point in points {
        let at = |map: &BTreeMap<PointKey, PointValues>, history: &str| {
            map.get(&key(a, point.output_edge, point.slew, point.load)).map(|v| v.delay).ok_or_else(|| {
                Error::new(format!("no {history} enable run at slew {:e} s, load {:e} F, output {}", point.slew, point.load, point.output_edge.name()))
            })
        };
        spreads.push(Spread {
            output_edge: point.output_edge,
            slew: point.slew,
            load: point.load,
            held: at(memo, "held")?,
            turnaround: at(turnaround, "turnaround")?,
        });
    }
    widest_spread(&spreads)
}

/// Refinement rounds in order; each round's points run in decks side by side.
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
    let ends = job.index_ends()?;
    let mut memo: BTreeMap<PointKey, PointValues> = BTreeMap::new();
    // the spread runs, in the first round's decks
    let mut turnaround: BTreeMap<PointKey, PointValues> = BTreeMap::new();
    let mut spread_plan = BTreeMap::new();
    for (a, arc) in job.arcs.iter().enumerate() {
        if arc.kind == ArcKind::ThreeStateEnable {
            spread_plan.insert(a, spread_points(a, &axes[a].0, &axes[a].1)?);
        }
    }
    let mut done: Vec<Option<ArcTables>> = vec![None; job.arcs.len()];
    let mut runs = Vec::new();

    for round in 0..=REFINEMENT_ROUNDS {
        // points not yet run
        let mut points = Vec::new();
        for (a, (slews, loads)) in axes.iter().enumerate() {
            if done[a].is_some() {
                continue;
            }
            let grid = slews.iter().flat_map(|&s| loads.iter().map(move |&c| (s, c)));
            for (s, c) in grid.chain(midpoints(slews, loads)).chain(centres(slews, loads)) {
                for edge in [Edge::Rise, Edge::Fall] {
                    let point = NldmPoint { arc: a, output_edge: edge, slew: s, load: c, history: History::Held };
                    if !memo.contains_key(&key(a, edge, s, c)) && !points.contains(&point) {
                        points.push(point);
                    }
                }
            }
        }
        if round == 0 {
            points.extend(spread_plan.values().flatten().cloned());
        }
        if !points.is_empty() {
            let shares = split_points(points, MAX_POINTS_PER_DECK)?;
            runner.expect(shares.len());
            let mut decks = Vec::new();
            let mut all_plans = Vec::new();
            for (d, share) in shares.iter().enumerate() {
                let (text, figures, plans) = nldm_points(&job.bench, &job.arcs, &ends, share, &job.slew)?;
                let stem = if shares.len() == 1 { format!("nldm_r{round}") } else { format!("nldm_r{round}d{d}") };
                let extra = vec![("output", node(&job.bench.output)), ("points", text)];
                decks.push(job.deck("nldm", &stem, job.bench.pwl_sources(), extra, figures)?);
                all_plans.push(plans);
            }
            let outcomes = runner.run_all(&decks);
            for ((deck, plans), outcome) in decks.iter().zip(&all_plans).zip(outcomes) {
                let outcome = outcome.map_err(|e| name_failed_point(e, &deck.name, plans, &job.arcs))?;
                for plan in plans {
                    let arc = &job.arcs[plan.point.arc];
                    let values = point_values(plan, &outcome.figures, job.bench.vdd, &job.slew)
                        .map_err(|e| e.context(format!("{}: {}", deck.name, point_label(arc, &plan.point))))?;
                    let point = &plan.point;
                    let map = match point.history {
                        History::Held => &mut memo,
                        History::Turnaround => &mut turnaround,
                    };
                    map.insert(key(point.arc, point.output_edge, point.slew, point.load), values);
                }
                runs.push(RoundRun { round, points: plans.len(), ngspice_seconds: outcome.ngspice_seconds, from_cache: outcome.from_cache });
            }
        }

        for (a, arc) in job.arcs.iter().enumerate() {
            if done[a].is_some() {
                continue;
            }
            let (slews, loads) = &axes[a];
            let (cell_rise, cell_fall, rest) = tables_of(a, arc, slews, loads, &memo)?;
            let mut timing = vec![&cell_rise, &cell_fall];
            if let Some(rest) = &rest {
                timing.extend([&rest[0], &rest[1]]);
            }
            let direct = |s: f64, c: f64| -> Result<Vec<f64>> { timing_of_point(a, arc, s, c, &memo) };
            // the last round checks the final grid and adds nothing
            let limit = if round == REFINEMENT_ROUNDS { 0 } else { MAX_AXIS_POINTS };
            let refinement = refine_round(&timing, &direct, HALF_TIMING_BOUND, limit)?;
            if refinement.added == 0 {
                let disable_hand_ratios = match arc.kind {
                    ArcKind::ThreeStateDisable => disable_checks(a, slews, loads, job.bench.vdd, &memo)
                        .map_err(|e| e.context(format!("{} {} disable arc from {}", job.corner, job.bench.cell_name, arc.related_pin)))?,
                    _ => Vec::new(),
                };
                let enable_spread = match spread_plan.get(&a) {
                    Some(points) => Some(
                        enable_spread(a, points, &memo, &turnaround)
                            .map_err(|e| e.context(format!("{} {} enable arc from {}", job.corner, job.bench.cell_name, arc.related_pin)))?,
                    ),
                    None => None,
                };
                let [rise_transition, fall_transition, rise_energy, fall_energy] = match rest {
                    Some(rest) => rest.map(Some),
                    None => [None, None, None, None],
                };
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
                    disable_hand_ratios,
                    enable_spread,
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

/// A measure that never resolved names its point's arc and edges.
fn name_failed_point(error: Error, deck: &str, plans: &[PointPlan], arcs: &[ArcSpec]) -> Error {
    let failed = plans.iter().find(|plan| {
        let tag = format!("{}_", plan.tag);
        error.message.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).any(|word| word.starts_with(&tag))
    });
    match failed {
        Some(plan) => error.context(format!("{deck}: {}", point_label(&arcs[plan.point.arc], &plan.point))),
        None => error.context(deck),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::cells::TimingSense;

    fn plan(output_edge: Edge) -> PointPlan {
        let point = NldmPoint { arc: 0, output_edge, slew: 40e-12, load: 10e-15, history: History::Held };
        PointPlan { point, kind: ArcKind::Combinational, tag: "p7".to_string(), input_half: 100e-12, quiet: 0.0, end: 1e-9 }
    }

    // 5 fJ internal, 10 fF load at 1.8 V, 1 nA leakage before and 2 nA after a crossing at 150 ps
    fn figures(last: f64) -> BTreeMap<String, f64> {
        let vdd = 1.8;
        let leakage = vdd * (1e-9 * 150e-12 + 2e-9 * 850e-12);
        let supplied = 5e-15 + 10e-15 * vdd * vdd + leakage;
        [
            ("p7_end", 1e-9),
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
        let rise = point_values(&plan(Edge::Rise), &figures(1.8), 1.8, &slew).unwrap();
        assert!((rise.energy.unwrap() - 5e-15).abs() < 1e-21, "{:?}", rise.energy);
        assert!((rise.transition.unwrap() - 40e-12).abs() < 1e-24);
        assert_eq!(rise.delay, 50e-12);
        // falling output keeps load share
        let fall = point_values(&plan(Edge::Fall), &figures(0.0), 1.8, &slew).unwrap();
        assert!((fall.energy.unwrap() - (5e-15 + 32.4e-15)).abs() < 1e-21, "{:?}", fall.energy);
    }

    // the same energy over a window doubled once: 2 nA after the crossing for 1 ns more
    #[test]
    fn energy_over_a_doubled_window() {
        let slew = crate::kit::slew::SlewConvention::new(1.0, 20.0, 80.0).unwrap();
        let mut doubled = figures(1.8);
        doubled.insert("p7_end".to_string(), 2e-9);
        let charge = doubled["p7_charge"] - 2e-9 * 1e-9;
        doubled.insert("p7_charge".to_string(), charge);
        let rise = point_values(&plan(Edge::Rise), &doubled, 1.8, &slew).unwrap();
        assert!((rise.energy.unwrap() - 5e-15).abs() < 1e-21, "{:?}", rise.energy);
        // at most three doublings, and never shorter than planned
        for (end, ok) in [(8e-9, true), (16e-9, false), (0.99999e-9, false), (0.999996e-9, true)] {
            let mut figures = figures(1.8);
            figures.insert("p7_end".to_string(), end);
            assert_eq!(point_values(&plan(Edge::Rise), &figures, 1.8, &slew).is_ok(), ok, "{end:e}");
        }
    }

    #[test]
    fn unsettled_or_missing_figures_fail() {
        let slew = crate::kit::slew::SlewConvention::new(1.0, 20.0, 80.0).unwrap();
        assert!(point_values(&plan(Edge::Rise), &figures(1.7), 1.8, &slew).is_err());
        assert!(point_values(&plan(Edge::Fall), &figures(1.8), 1.8, &slew).is_err());
        let mut missing = figures(1.8);
        missing.remove("p7_leak_after");
        assert!(point_values(&plan(Edge::Rise), &missing, 1.8, &slew).is_err());
        let mut missing = figures(1.8);
        missing.remove("p7_end");
        assert!(point_values(&plan(Edge::Rise), &missing, 1.8, &slew).is_err());
        let mut bad = figures(1.8);
        bad.insert("p7_transition".to_string(), -1e-12);
        assert!(point_values(&plan(Edge::Rise), &bad, 1.8, &slew).is_err());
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
        let negative = TimingSense::NegativeUnate;
        let arcs = [
            ArcSpec::combinational("A", vec![("B".to_string(), true)], negative),
            ArcSpec::combinational("B", vec![("A".to_string(), true)], negative),
        ];
        let slew = crate::kit::slew::SlewConvention::new(0.75, 20.0, 80.0).unwrap();
        let points = [
            NldmPoint { arc: 1, output_edge: Edge::Fall, slew: 100e-12, load: 5e-15, history: History::Held },
            NldmPoint { arc: 0, output_edge: Edge::Rise, slew: 10e-12, load: 50e-15, history: History::Held },
        ];
        let (text, figures, plans) = nldm_points(&bench(), &arcs, &[ends(100e-15), ends(100e-15)], &points, &slew).unwrap();
        assert_eq!(figures.len(), 14);
        assert_eq!((figures[0].as_str(), figures[8].as_str()), ("p0_end", "p1_delay"));
        // the window of p0, 20 ps + 125 ps + 15 * (2 ns * 0.05 + 50 ps) = 2.395 ns, doubled while the output is
        // more than 9 mV from 0 V, to at most 8 * 2.395 ns
        assert!(text.contains("setplot const\nlet p0_window = 2.395e-9\ntran 1.1740196078431374e-11 $&p0_window 0 1.1740196078431373e-10\n"), "{text}");
        assert!(text.contains("while abs(v(n_y)[length(v(n_y)) - 1] - 0e0) > 9.000000000000001e-3 and p0_window < 1.914084e-8\n  setplot const\n  let p0_window = p0_window * 2\n"), "{text}");
        assert!(text.contains("end\nlet p0_end = p0_window - 1.1740196078431374e-11\necho \"p0_end = $&p0_end\"\n"), "{text}");
        assert!(text.contains("meas tran p0_final find v(n_y) at=$&p0_end"), "{text}");
        assert!(text.contains("meas tran p0_charge integ i(vpwr) from=0 to=$&p0_end"), "{text}");
        assert!(!text.contains("_bus"), "{text}");
        assert_eq!(bench().nodes().unwrap(), "n_a n_b vgnd vgnd vpwr vpwr n_y");
        // hdll ramp: 0.75 * 100 ps / 0.6 = 125 ps from 20 ps
        assert!(text.contains("alter @v_b[pwl] = [ 0 0e0 2e-11 0e0 1.4500000000000002e-10 1.8e0 ]"), "{text}");
        assert!(text.contains("alter @v_a[pwl] = [ 0 1.8e0 1 1.8e0 ]"));
        assert!(text.contains("trig v(n_b) val=9e-1 rise=1 targ v(n_y) val=9e-1 fall=1"));
        assert!(text.contains("trig v(n_y) val=1.44e0 fall=1 targ v(n_y) val=3.6e-1 fall=1"));
        assert!(text.contains("trig v(n_y) val=3.6e-1 rise=1 targ v(n_y) val=1.44e0 rise=1"));
        // the pull stays off for a combinational arc
        assert_eq!(text.matches("alter @vpull_g[pwl] = [ 0 0 1 0 ]").count(), 2);
        assert!((plans[0].input_half - 82.5e-12).abs() < 1e-18);
        // window 20 ps + 125 ps + 15 * (2 ns * 5/100 + 50 ps) = 2.395 ns: print step 1/204, largest ten of them
        let window: f64 = 20e-12 + 125e-12 + 15.0 * (0.1e-9 + 50e-12);
        let (_, print) = transient(window);
        assert!(text.contains(&format!("let p0_window = {window:e}\ntran {print:e} $&p0_window 0 {:e}", 10.0 * print)), "{text}");
        assert!(transient(204e-12).0 == "tran 1e-12 2.04e-10 0 1e-11", "{}", transient(204e-12).0);
        let bad = [ArcSpec::combinational("A", vec![], negative)];
        assert!(nldm_points(&bench(), &bad, &[ends(1e-13)], &points[1..], &slew).is_err());
        assert!(nldm_points(&bench(), &arcs, &[ends(1e-13)], &points, &slew).unwrap_err().message.contains("no index ends for arc 1"));
        // only an enable point follows a bus turnaround
        let turnaround = [NldmPoint { history: History::Turnaround, ..points[1].clone() }];
        let error = nldm_points(&bench(), &arcs, &[ends(1e-13)], &turnaround, &slew).unwrap_err();
        assert!(error.message.contains("only an enable point can follow a bus turnaround"), "{error}");
    }

    fn ebufn_bench() -> Bench {
        Bench {
            cell_name: "sky130_fd_sc_hd__ebufn_2".to_string(),
            ports: ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"].iter().map(|s| s.to_string()).collect(),
            inputs: vec!["A".to_string(), "TE_B".to_string()],
            output: "Z".to_string(),
            ..bench()
        }
    }

    fn three_state(kind: ArcKind, rise_a: bool) -> ArcSpec {
        let related_edge = match kind {
            ArcKind::ThreeStateEnable => Edge::Fall,
            _ => Edge::Rise,
        };
        ArcSpec {
            related_pin: "TE_B".to_string(),
            side_inputs: vec![("A".to_string(), rise_a)],
            fall_side_inputs: Some(vec![("A".to_string(), !rise_a)]),
            timing_sense: TimingSense::NegativeUnate,
            kind,
            related_edge: Some(related_edge),
        }
    }

    // an enable point rising and a disable point leaving 1, at 60 ps into 80 fF
    fn three_state_points() -> ([ArcSpec; 2], crate::kit::slew::SlewConvention, [NldmPoint; 2]) {
        let arcs = [three_state(ArcKind::ThreeStateEnable, true), three_state(ArcKind::ThreeStateDisable, false)];
        let slew = crate::kit::slew::SlewConvention::new(1.0, 20.0, 80.0).unwrap();
        let points = [
            NldmPoint { arc: 0, output_edge: Edge::Rise, slew: 60e-12, load: 80e-15, history: History::Held },
            NldmPoint { arc: 1, output_edge: Edge::Fall, slew: 60e-12, load: 80e-15, history: History::Held },
        ];
        (arcs, slew, points)
    }

    // an index from 12 ps to 1.5 ns
    fn ends(largest_load: f64) -> IndexEnds {
        IndexEnds { smallest_slew: 12e-12, largest_slew: 1.5e-9, largest_load }
    }

    /// the times and values of a pwl source that the block alters
    fn pwl(text: &str, source: &str) -> Vec<f64> {
        let start = format!("alter @{source}[pwl] = [ ");
        let line = text.lines().find(|line| line.starts_with(&start)).unwrap_or_else(|| panic!("no {source} in {text}"));
        line[start.len()..].trim_end_matches(" ]").split(' ').map(|v| v.parse().unwrap()).collect()
    }

    fn close(values: &[f64], hand: &[f64]) -> bool {
        values.len() == hand.len() && values.iter().zip(hand).all(|(v, h)| (v - h).abs() <= 1e-9 * h.abs().max(1e-12))
    }

    #[test]
    fn enable_starts_at_the_opposite_rail_and_disable_pulls_through_a_resistor() {
        let (arcs, slew, points) = three_state_points();
        let (text, figures, plans) = nldm_points(&ebufn_bench(), &arcs, &[ends(100e-15), ends(100e-15)], &points, &slew).unwrap();
        // enable, Z to 1: A high. The fast ramp is 12 ps / 0.6 = 20 ps and the cycle 1.5 ns / 0.6 = 2.5 ns. The
        // other driver holds Z at 0 V from the operating point through 80 fF / 20 ps = 4 mS until 20 ps + 2.5 ns
        // = 2.52 ns and lets go by 2.54 ns, when TE_B falls over 60 ps / 0.6 = 100 ps.
        assert!(text.contains("* p0: TE_B three_state_enable arc from TE_B fall (A=1, output Z to 1)"), "{text}");
        assert!(text.contains("alter @v_a[pwl] = [ 0 1.8e0 1 1.8e0 ]"));
        let first: String = text.split("* p1:").next().unwrap().to_string();
        assert!(close(&pwl(&first, "v_te_b"), &[0.0, 1.8, 2540e-12, 1.8, 2640e-12, 0.0]), "{first}");
        assert!(close(&pwl(&first, "vpull_g"), &[0.0, 4e-3, 2520e-12, 4e-3, 2540e-12, 0.0]), "{first}");
        assert!(close(&pwl(&first, "vpull_v"), &[0.0, 0.0, 1.0, 0.0]), "{first}");
        assert!(text.contains("trig v(n_te_b) val=9e-1 fall=1 targ v(n_z) val=9e-1 rise=1"));
        assert!((plans[0].input_half - 2590e-12).abs() < 1e-18);
        // the supply charge is taken from the enable ramp, and the bus level as it starts
        assert!((plans[0].quiet - 2540e-12).abs() < 1e-18);
        assert!(first.contains("meas tran p0_charge integ i(vpwr) from=2.54"), "{first}");
        assert!(first.contains("meas tran p0_bus find v(n_z) at=2.54"), "{first}");
        assert_eq!(&figures[..8], ["p0_end", "p0_delay", "p0_transition", "p0_charge", "p0_leak_before", "p0_leak_after", "p0_final", "p0_bus"]);
        // disable, 1 to Z: A high, TE_B rises, 10 kohm to ground, 0.18 V below the enabled level
        assert!(text.contains("* p1: TE_B three_state_disable arc from TE_B rise (A=1, output 1 to Z)"), "{text}");
        assert!(text.contains("alter @v_te_b[pwl] = [ 0 0e0 2e-11 0e0 1.2e-10 1.8e0 ]"), "{text}");
        assert!(text.contains("alter @vpull_g[pwl] = [ 0 1e-4 1 1e-4 ]"));
        assert!(text.contains("alter @vpull_v[pwl] = [ 0 0e0 1 0e0 ]"));
        assert!(text.contains("meas tran p1_start find v(n_z) at=1e-11\nlet p1_level = p1_start + -1.8000000000000002e-1\n"), "{text}");
        assert!(text.contains("trig v(n_te_b) val=9e-1 rise=1 targ v(n_z) val=$&p1_level fall=1"));
        assert_eq!(&figures[8..], ["p1_start", "p1_delay"]);
        assert_eq!((plans[1].kind, plans[1].quiet), (ArcKind::ThreeStateDisable, 0.0));
    }

    // Z to 0 held at 1.8 V from the operating point, as the table runs it, and after a turnaround from 0 V with
    // the same release
    #[test]
    fn enable_falls_from_a_held_output_or_after_a_turnaround() {
        let (arcs, slew, _) = three_state_points();
        let point = NldmPoint { arc: 0, output_edge: Edge::Fall, slew: 60e-12, load: 20e-15, history: History::Held };
        let turnaround = NldmPoint { history: History::Turnaround, ..point.clone() };
        let (text, _, plans) = nldm_points(&ebufn_bench(), &arcs, &[ends(100e-15), ends(100e-15)], &[point, turnaround], &slew).unwrap();
        let (first, second) = text.split_once("* p1:").unwrap();
        assert!(first.contains("(A=0, output Z to 0) at slew"), "{first}");
        assert!(second.contains("(A=0, output Z to 0, after a bus turnaround) at slew"), "{second}");
        // 20 fF / 20 ps = 1 mS
        for block in [first, second] {
            assert!(close(&pwl(block, "vpull_g"), &[0.0, 1e-3, 2520e-12, 1e-3, 2540e-12, 0.0]), "{block}");
            assert!(close(&pwl(block, "v_te_b"), &[0.0, 1.8, 2540e-12, 1.8, 2640e-12, 0.0]), "{block}");
        }
        assert!(close(&pwl(first, "vpull_v"), &[0.0, 1.8, 1.0, 1.8]), "{first}");
        assert!(close(&pwl(second, "vpull_v"), &[0.0, 0.0, 20e-12, 0.0, 40e-12, 1.8]), "{second}");
        assert_eq!(plans[0].input_half, plans[1].input_half);
    }

    #[test]
    fn turnaround_needs_a_cycle_no_shorter_than_its_fast_ramp() {
        let slew = crate::kit::slew::SlewConvention::new(0.75, 20.0, 80.0).unwrap();
        // hdll: 1.5 ns * 0.75 / 0.6 = 1.875 ns and 10 ps * 0.75 / 0.6 = 12.5 ps
        let hdll = BusDriver::new(&IndexEnds { smallest_slew: 10e-12, largest_slew: 1.5e-9, largest_load: 1e-13 }, &slew).unwrap();
        assert!((hdll.cycle - 1.875e-9).abs() < 1e-21 && (hdll.fast - 12.5e-12).abs() < 1e-24, "{hdll:?}");
        assert!((hdll.release_end() - (20e-12 + 1.875e-9 + 12.5e-12)).abs() < 1e-21);
        assert!((hdll.conductance(25e-15) - 2e-3).abs() < 1e-15);
        let one = IndexEnds { smallest_slew: 10e-12, largest_slew: 10e-12, largest_load: 1e-13 };
        assert!(BusDriver::new(&one, &slew).is_ok());
        assert!(BusDriver::new(&IndexEnds { largest_slew: 9.999e-12, ..one }, &slew).is_err());
        assert!(BusDriver::new(&IndexEnds { smallest_slew: 0.0, ..one }, &slew).is_err());
        assert!(BusDriver::new(&IndexEnds { largest_slew: f64::INFINITY, ..one }, &slew).is_err());
    }

    fn enable_plan(output_edge: Edge) -> PointPlan {
        let point = NldmPoint { arc: 0, output_edge, slew: 40e-12, load: 10e-15, history: History::Held };
        PointPlan { point, kind: ArcKind::ThreeStateEnable, tag: "p7".to_string(), input_half: 400e-12, quiet: 300e-12, end: 1.3e-9 }
    }

    // an enable edge counts leakage from the enable ramp: 1 nA for 150 ps and 2 nA for 850 ps, as the
    // combinational plan counts it from 0
    #[test]
    fn enable_energy_from_the_ramp_and_the_bus_at_its_rail() {
        let slew = crate::kit::slew::SlewConvention::new(1.0, 20.0, 80.0).unwrap();
        let mut rising = figures(1.8);
        rising.insert("p7_end".to_string(), 1.3e-9);
        rising.insert("p7_bus".to_string(), 0.0179);
        let values = point_values(&enable_plan(Edge::Rise), &rising, 1.8, &slew).unwrap();
        assert!((values.energy.unwrap() - 5e-15).abs() < 1e-21, "{:?}", values.energy);
        // the bus must stand within 1 % of the supply of its opposite rail
        rising.insert("p7_bus".to_string(), 0.0181);
        let error = point_values(&enable_plan(Edge::Rise), &rising, 1.8, &slew).unwrap_err();
        assert!(error.message.contains("the bus stands at 0.0181 V"), "{error}");
        rising.insert("p7_bus".to_string(), -0.0181);
        assert!(point_values(&enable_plan(Edge::Rise), &rising, 1.8, &slew).is_err());
        let mut falling = figures(0.0);
        falling.insert("p7_end".to_string(), 1.3e-9);
        for (bus, ok) in [(1.7821, true), (1.7819, false), (1.8179, true), (1.8181, false)] {
            falling.insert("p7_bus".to_string(), bus);
            assert_eq!(point_values(&enable_plan(Edge::Fall), &falling, 1.8, &slew).is_ok(), ok, "{bus}");
        }
        falling.remove("p7_bus");
        assert!(point_values(&enable_plan(Edge::Fall), &falling, 1.8, &slew).is_err());
        // the output's 50 % crossing must come after the enable ramp starts
        let mut early = enable_plan(Edge::Fall);
        falling.insert("p7_bus".to_string(), 1.8);
        early.input_half = 250e-12;
        assert!(point_values(&early, &falling, 1.8, &slew).unwrap_err().message.contains("outside the window from 3e-10 s"));
        early.input_half = 250.001e-12;
        assert!(point_values(&early, &falling, 1.8, &slew).is_ok());
    }

    fn spread(held: f64, turnaround: f64) -> Spread {
        Spread { output_edge: Edge::Rise, slew: 1.5e-9, load: 3e-15, held, turnaround }
    }

    // 6.4 ps on 22.0 ps is 3.2 times the 2 ps floor; 11 ps on 700 ps is 11 / 35 of 5 %; the floor ends at 40 ps
    #[test]
    fn spread_share_of_the_bound_by_hand() {
        assert!((spread(22.0e-12, 15.6e-12).share_of_bound() - 3.2).abs() < 1e-9);
        assert!((spread(22.0e-12, 15.6e-12).moved() + 6.4e-12).abs() < 1e-21);
        assert!((spread(700e-12, 689e-12).share_of_bound() - 11.0 / 35.0).abs() < 1e-9);
        assert!((spread(700e-12, 689e-12).moved() + 11e-12).abs() < 1e-21);
        assert!((spread(40e-12, 42e-12).share_of_bound() - 1.0).abs() < 1e-9);
        assert!((spread(41e-12, 43e-12).share_of_bound() - 2.0 / 2.05).abs() < 1e-9);
    }

    // the eight turnaround points of an index from 10 ps to 1.5 ns and 3 to 130 fF, paired with their held runs
    #[test]
    fn enable_spread_pairs_each_turnaround_point_with_its_held_run() {
        let points = spread_points(2, &[10e-12, 0.3e-9, 1.5e-9], &[3e-15, 20e-15, 130e-15]).unwrap();
        assert_eq!(points.len(), 8);
        assert!(points.iter().all(|p| p.arc == 2 && p.history == History::Turnaround && [10e-12, 1.5e-9].contains(&p.slew)));
        assert!(points.iter().all(|p| [3e-15, 130e-15].contains(&p.load)));
        assert!(spread_points(2, &[], &[3e-15]).is_err());
        let values = |delay: f64| PointValues { delay, transition: Some(1e-12), energy: Some(0.0), start: None };
        // every turnaround run 1 ps faster, but 6 ps on the slow rise into 3 fF
        let (mut memo, mut turnaround) = (BTreeMap::new(), BTreeMap::new());
        for point in &points {
            let base = if point.output_edge == Edge::Rise { 300e-12 } else { 250e-12 };
            let faster = if point.output_edge == Edge::Rise && point.slew == 1.5e-9 && point.load == 3e-15 { 6e-12 } else { 1e-12 };
            memo.insert(key(2, point.output_edge, point.slew, point.load), values(base));
            turnaround.insert(key(2, point.output_edge, point.slew, point.load), values(base - faster));
        }
        let widest = enable_spread(2, &points, &memo, &turnaround).unwrap();
        assert_eq!((widest.output_edge, widest.slew, widest.load), (Edge::Rise, 1.5e-9, 3e-15));
        assert!((widest.moved() + 6e-12).abs() < 1e-18 && widest.held == 300e-12);
        // the same spread on the fall edge, where the delay is less, takes a larger share of the bound
        turnaround.insert(key(2, Edge::Fall, 10e-12, 130e-15), values(244e-12));
        assert_eq!(enable_spread(2, &points, &memo, &turnaround).unwrap().output_edge, Edge::Fall);
        turnaround.remove(&key(2, Edge::Fall, 10e-12, 3e-15));
        assert!(enable_spread(2, &points, &memo, &turnaround).unwrap_err().message.contains("no turnaround enable run"));
        turnaround.insert(key(2, Edge::Fall, 10e-12, 3e-15), values(249e-12));
        memo.remove(&key(2, Edge::Rise, 10e-12, 3e-15));
        assert!(enable_spread(2, &points, &memo, &turnaround).unwrap_err().message.contains("no held enable run"));
    }

    #[test]
    fn widest_spread_in_either_order() {
        let (narrow, wide) = (spread(700e-12, 711e-12), spread(15.6e-12, 14e-12));
        for order in [[narrow, wide], [wide, narrow]] {
            assert_eq!(widest_spread(&order).unwrap(), wide);
        }
        assert!(widest_spread(&[]).is_err());
        assert!(widest_spread(&[narrow, spread(f64::NAN, 1e-12)]).is_err());
    }

    #[test]
    fn disable_values_need_room_for_the_move() {
        let slew = crate::kit::slew::SlewConvention::new(1.0, 20.0, 80.0).unwrap();
        let mut plan = plan(Edge::Fall);
        plan.kind = ArcKind::ThreeStateDisable;
        let figures = |start: f64, delay: f64| -> BTreeMap<String, f64> {
            [("p7_start".to_string(), start), ("p7_delay".to_string(), delay)].into_iter().collect()
        };
        // 1 to Z against 10 kohm to 0 V: the enabled level must lie more than 0.18 V above it
        let values = point_values(&plan, &figures(0.181, 40e-12), 1.8, &slew).unwrap();
        assert_eq!((values.delay, values.start, values.transition, values.energy), (40e-12, Some(0.181), None, None));
        let error = point_values(&plan, &figures(0.18, 40e-12), 1.8, &slew).unwrap_err();
        assert!(error.message.contains("0.18 V"), "{error}");
        // 0 to Z against 10 kohm to 1.8 V: below 1.62 V
        plan.point.output_edge = Edge::Rise;
        point_values(&plan, &figures(1.619, 40e-12), 1.8, &slew).unwrap();
        assert!(point_values(&plan, &figures(1.62, 40e-12), 1.8, &slew).is_err());
        // a slow edge lets the output go before its input's 50 % crossing
        assert_eq!(point_values(&plan, &figures(0.1, -1e-12), 1.8, &slew).unwrap().delay, -1e-12);
        let mut missing = figures(0.1, 40e-12);
        missing.remove("p7_start");
        assert!(point_values(&plan, &missing, 1.8, &slew).is_err());
    }

    fn disable_values(start: f64, delay: f64) -> PointValues {
        PointValues { delay, transition: None, energy: None, start: Some(start) }
    }

    #[test]
    fn disable_delay_step_by_hand() {
        // 0 to Z from 0.2 V, into 10 kohm to 1.8 V: each 100 fF adds 1 ns * ln(1.6 / 1.42) = 119.3 ps
        let step = 1e-9 * (1.6f64 / 1.42).ln();
        assert!((step - 119.35e-12).abs() < 0.01e-12, "{step:e}");
        let light = (20e-15, disable_values(0.2, 50e-12));
        let heavy = (120e-15, disable_values(0.2, 50e-12 + step));
        let ratio = disable_hand_ratio(1.8, Edge::Rise, light, heavy).unwrap();
        assert!((ratio - 1.0).abs() < 1e-9, "{ratio}");
        // the 1 to Z edge from 1.6 V has the same room
        let light = (20e-15, disable_values(1.6, 50e-12));
        let heavy = (120e-15, disable_values(1.6, 50e-12 + 2.0 * step));
        assert!((disable_hand_ratio(1.8, Edge::Fall, light, heavy).unwrap() - 2.0).abs() < 1e-9);
        // the wrong rail has no room for the move
        assert!(disable_hand_ratio(1.8, Edge::Rise, (20e-15, disable_values(1.7, 1e-12)), heavy).is_err());
        assert!(disable_hand_ratio(1.8, Edge::Rise, heavy, light).is_err());
        assert!(disable_hand_ratio(1.8, Edge::Rise, (20e-15, PointValues { start: None, ..heavy.1 }), heavy).is_err());
    }

    #[test]
    fn disable_check_limit_both_ways() {
        let step = 1e-9 * (1.6f64 / 1.42).ln();
        let memo_with = |factor: f64| {
            let mut memo = BTreeMap::new();
            for (edge, start) in [(Edge::Rise, 0.2), (Edge::Fall, 1.6)] {
                memo.insert(key(0, edge, 10e-12, 20e-15), disable_values(start, 50e-12));
                memo.insert(key(0, edge, 10e-12, 120e-15), disable_values(start, 50e-12 + factor * step));
            }
            memo
        };
        let (slews, loads) = ([10e-12, 40e-12], [5e-15, 20e-15, 120e-15]);
        for factor in [1.249, 1.0 / 1.249] {
            disable_checks(0, &slews, &loads, 1.8, &memo_with(factor)).unwrap();
        }
        for factor in [1.251, 1.0 / 1.251] {
            let error = disable_checks(0, &slews, &loads, 1.8, &memo_with(factor)).unwrap_err();
            assert!(error.message.contains("resistor's own charging"), "{error}");
        }
        assert!(disable_checks(0, &slews, &loads[..1], 1.8, &memo_with(1.0)).is_err());
    }

    #[test]
    fn rounds_split_into_even_decks() {
        let points = |n: usize| -> Vec<NldmPoint> {
            (0..n)
                .map(|k| NldmPoint { arc: 0, output_edge: Edge::Rise, slew: 1e-12 * (k + 1) as f64, load: 1e-15, history: History::Held })
                .collect()
        };
        let sizes = |n: usize, most: usize| -> Vec<usize> { split_points(points(n), most).unwrap().iter().map(Vec::len).collect() };
        assert_eq!(sizes(100, MAX_POINTS_PER_DECK), [100]);
        assert_eq!(sizes(101, MAX_POINTS_PER_DECK), [51, 50]);
        assert_eq!(sizes(676, 200), [169, 169, 169, 169]);
        assert_eq!(sizes(0, 200), Vec::<usize>::new());
        let shares = split_points(points(5), 2).unwrap();
        assert_eq!(shares.concat(), points(5));
        assert!(split_points(points(3), 0).is_err());
    }

    #[test]
    fn a_failed_measure_names_its_arc() {
        let (arcs, slew, points) = three_state_points();
        let (_, _, plans) = nldm_points(&ebufn_bench(), &arcs, &[ends(100e-15), ends(100e-15)], &points, &slew).unwrap();
        let error = Error::new("ngspice error (failed!): Error: measure  p1_delay  (targ) failed!");
        let named = name_failed_point(error, "nldm_r0_hd", &plans, &arcs);
        assert!(named.message.contains("nldm_r0_hd: TE_B three_state_disable arc from TE_B rise (A=1, output 1 to Z)"), "{named}");
        // p1 is not p10
        let other = name_failed_point(Error::new("measure p10_delay failed!"), "deck", &plans, &arcs);
        assert!(!other.message.contains("three_state"), "{other}");
    }

}
