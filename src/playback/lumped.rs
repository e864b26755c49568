// ---------------------------------------------------------------------------
// lumped.rs              Holding playback on lumped coupling and load
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::PathBuf;

use crate::fit::model::{Hold, HoldingModel};
use crate::kit::netlist::CellNetlist;
use crate::measure::bench::{instance_nodes, pin_key, Edge};
use crate::playback::{EDGE_RAMP, EDGE_START, GLITCH_BOUND, HOLDING_SHARE};
use crate::spice::deck::{number, render, Deck};
use crate::spice::runner::figure;
use crate::write::subckt::{linear_subckt, table_subckt};
use crate::{fail, Result};

// ---------------------------------------------------------------------------
// Settings
// ---------------------------------------------------------------------------

/// Victim load beside the coupling. The coupling ladder ends at 1.5 times
/// the load, so that charge sharing alone, the largest glitch any holder lets
/// through, stays at 0.6 Vdd.
pub const VICTIM_LOAD: f64 = 20e-15;
pub const COUPLINGS: [f64; 6] = [1.25e-15, 2.5e-15, 5e-15, 10e-15, 20e-15, 30e-15];

/// aggressor's own load
pub const AGGRESSOR_LOAD: f64 = 10e-15;

/// Time step and largest step: 2 ps moved the inv_2 table error by under
/// 0.01 mV against 1 ps, where 5 ps moved a peak by 3 mV.
pub const TIME_STEP: f64 = 2e-12;

/// The window runs past the edge by this many time constants of the held
/// victim at the largest coupling, and no less than SHORTEST_SETTLE.
pub const SETTLE_TIME_CONSTANTS: f64 = 4.0;
pub const SHORTEST_SETTLE: f64 = 1e-9;

/// A held victim must have come back by this share of its glitch at the
/// window's end, which shows that its peak lies inside the window.
pub const RECOVERY: f64 = 0.5;


// ---------------------------------------------------------------------------
// Bench
// ---------------------------------------------------------------------------

/// One holding model with what its playback needs.
pub struct Bench<'a> {
    /// as in `hd tt_025C_1v80`
    pub place: String,
    pub vdd: f64,
    pub models: String,
    pub model_files: Vec<PathBuf>,
    pub aggressor: &'a CellNetlist,
    pub victim: &'a CellNetlist,
    pub model: &'a HoldingModel,
}

impl Bench<'_> {
    pub fn label(&self) -> String {
        format!("{} {} {} at {} C", self.place, self.model.cell, self.model.label(), self.model.temperature)
    }

    fn deck_name(&self) -> String {
        let place = self.place.replace(' ', "_");
        format!("holding_{place}_{}_{}_{}", self.model.cell, self.model.key, self.model.temperature)
    }

    /// input levels of the victim, from the model's vector
    fn levels(&self) -> Result<Vec<(String, bool)>> {
        let mut levels = Vec::new();
        for pair in self.model.vector.split_whitespace() {
            match pair.split_once('=') {
                Some((pin, "0")) => levels.push((pin.to_string(), false)),
                Some((pin, "1")) => levels.push((pin.to_string(), true)),
                _ => fail!("{}: vector {:?} is not a list of PIN=0 or PIN=1", self.label(), self.model.vector),
            }
        }
        Ok(levels)
    }

    /// window past the edge
    fn settle(&self) -> f64 {
        match self.model.hold {
            Hold::Held { resistance, .. } => {
                let largest = COUPLINGS[COUPLINGS.len() - 1] + VICTIM_LOAD;
                (SETTLE_TIME_CONSTANTS * resistance * largest).max(SHORTEST_SETTLE)
            }
            Hold::Disabled { .. } => SHORTEST_SETTLE,
        }
    }

    pub fn stop_time(&self) -> f64 {
        EDGE_START + EDGE_RAMP + self.settle()
    }

    /// The ladder's couplings of one edge, with their indexes. A disabled
    /// victim floats with no holder, so its ladder stops where charge sharing
    /// alone would take it off its I-V table (hd ebufn_2 disabled with A=0
    /// floats at 0.08 V at ss and 125 C, and 30 fF took its model's pin to
    /// -0.733 V, past the table's -0.72 V). A held victim is clamped by its
    /// holder and runs the whole ladder; should it leave its table, the run
    /// fails.
    pub fn couplings(&self, edge: Edge) -> Vec<(usize, f64)> {
        let all = COUPLINGS.iter().copied().enumerate();
        match self.model.hold {
            Hold::Held { .. } => all.collect(),
            Hold::Disabled { floating, .. } => {
                let (first, last) = (self.model.current[0].0, self.model.current[self.model.current.len() - 1].0);
                let room = match edge {
                    Edge::Rise => last - floating,
                    Edge::Fall => floating - first,
                };
                all.filter(|(_, c)| self.vdd * c / (c + VICTIM_LOAD) <= room).collect()
            }
        }
    }
}

fn edges() -> [Edge; 2] {
    [Edge::Rise, Edge::Fall]
}

/// node and figure suffix of one bench
fn tag(edge: Edge, k: usize) -> String {
    format!("{}_c{k}", edge.name())
}

/// linear model name
fn linear_name(model: &HoldingModel) -> String {
    format!("{}__linear", model.name())
}

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

fn instance(netlist: &CellNetlist, name: &str, pin_node: impl Fn(&str) -> Option<String>) -> Result<String> {
    let nodes = instance_nodes(&netlist.name, &netlist.ports, "vdd", "0", pin_node)?;
    Ok(format!("{name} {} {}", nodes.join(" "), netlist.name))
}

fn benches(bench: &Bench, levels: &[(String, bool)]) -> Result<String> {
    let model = bench.model;
    let aggressor_output = match bench.aggressor.ports.iter().find(|p| ["X", "Y"].contains(&p.as_str())) {
        Some(pin) => pin.clone(),
        None => fail!("aggressor {}: no output X or Y among its ports", bench.aggressor.name),
    };
    let held = matches!(model.hold, Hold::Held { .. });
    let mut text = String::new();
    for edge in edges() {
        for (k, coupling) in &bench.couplings(edge) {
            let (k, coupling) = (*k, coupling);
            let t = tag(edge, k);
            let input = format!("edge_{}", edge.name());
            writeln!(text, "* {} aggressor, {} F coupling", edge.name(), number(*coupling)).unwrap();
            let aggressor = instance(bench.aggressor, &format!("xagg_{t}"), |pin| {
                if pin == aggressor_output {
                    Some(format!("agg_{t}"))
                } else if pin == "A" {
                    Some(input.clone())
                } else {
                    None
                }
            })?;
            writeln!(text, "{aggressor}").unwrap();
            writeln!(text, "cagg_{t} agg_{t} 0 {}", number(AGGRESSOR_LOAD)).unwrap();
            writeln!(text, "ecopy_{t} copy_{t} 0 agg_{t} 0 1").unwrap();
            let victim = instance(bench.victim, &format!("xref_{t}"), |pin| {
                if pin == model.pin {
                    Some(format!("ref_{t}"))
                } else {
                    levels.iter().any(|(p, _)| p == pin).then(|| format!("hold_{}", pin_key(pin)))
                }
            })?;
            writeln!(text, "{victim}").unwrap();
            writeln!(text, "ccref_{t} agg_{t} ref_{t} {}", number(*coupling)).unwrap();
            writeln!(text, "clref_{t} ref_{t} 0 {}", number(VICTIM_LOAD)).unwrap();
            writeln!(text, "xtab_{t} tab_{t} 0 {}", model.name()).unwrap();
            writeln!(text, "cctab_{t} copy_{t} tab_{t} {}", number(*coupling)).unwrap();
            writeln!(text, "cltab_{t} tab_{t} 0 {}", number(VICTIM_LOAD)).unwrap();
            if held {
                writeln!(text, "xlin_{t} lin_{t} 0 {}", linear_name(model)).unwrap();
                writeln!(text, "cclin_{t} copy_{t} lin_{t} {}", number(*coupling)).unwrap();
                writeln!(text, "cllin_{t} lin_{t} 0 {}", number(VICTIM_LOAD)).unwrap();
            }
        }
    }
    Ok(text)
}

/// figures of one bench, by victim
fn bench_figures(edge: Edge, k: usize, held: bool) -> Vec<String> {
    let t = tag(edge, k);
    let mut names = vec![
        format!("ref_quiet_{t}"),
        format!("ref_peak_{t}"),
        format!("ref_end_{t}"),
        format!("tab_peak_{t}"),
        format!("tab_end_{t}"),
        format!("tab_low_{t}"),
        format!("tab_high_{t}"),
    ];
    if held {
        names.push(format!("lin_peak_{t}"));
    }
    names
}

fn measures(bench: &Bench) -> String {
    let held = matches!(bench.model.hold, Hold::Held { .. });
    // a measure exactly at the stop time falls outside the run's interval
    let stop = number(bench.stop_time() - TIME_STEP);
    let from = number(EDGE_START);
    let mut text = String::new();
    for edge in edges() {
        let extreme = match edge {
            Edge::Rise => "max",
            Edge::Fall => "min",
        };
        for (k, _) in bench.couplings(edge) {
            let t = tag(edge, k);
            writeln!(text, "meas tran ref_quiet_{t} find v(ref_{t}) at={from}").unwrap();
            writeln!(text, "meas tran ref_peak_{t} {extreme} v(ref_{t}) from={from} to={stop}").unwrap();
            writeln!(text, "meas tran ref_end_{t} find v(ref_{t}) at={stop}").unwrap();
            writeln!(text, "meas tran tab_peak_{t} {extreme} v(tab_{t}) from={from} to={stop}").unwrap();
            writeln!(text, "meas tran tab_end_{t} find v(tab_{t}) at={stop}").unwrap();
            writeln!(text, "meas tran tab_low_{t} min v(tab_{t}) from=0 to={stop}").unwrap();
            writeln!(text, "meas tran tab_high_{t} max v(tab_{t}) from=0 to={stop}").unwrap();
            if held {
                writeln!(text, "meas tran lin_peak_{t} {extreme} v(lin_{t}) from={from} to={stop}").unwrap();
            }
        }
    }
    text
}

/// deck of one holding model
pub fn playback_deck(bench: &Bench) -> Result<Deck> {
    let label = bench.label();
    let in_bench = |e: crate::Error| e.context(&label);
    let levels = bench.levels()?;
    let held = matches!(bench.model.hold, Hold::Held { .. });
    let mut subckts = table_subckt(bench.model).map_err(in_bench)?;
    if held {
        subckts += &linear_subckt(bench.model, &linear_name(bench.model)).map_err(in_bench)?;
    }
    let mut netlists = bench.aggressor.to_spice();
    if bench.victim.name != bench.aggressor.name {
        netlists += &bench.victim.to_spice();
    }
    let inputs: Vec<String> = levels
        .iter()
        .map(|(pin, high)| format!("vhold_{0} hold_{0} 0 {1}", pin_key(pin), number(if *high { bench.vdd } else { 0.0 })))
        .collect();
    // A disabled output floats on leakage of 1e-15 A or less, which the
    // solver's default gmin and abstol swamp, and which moves it by under a
    // nanovolt within the window; both victims start at the table's floating
    // level instead.
    let start = match bench.model.hold {
        Hold::Held { .. } => "* held victims start from the operating point".to_string(),
        Hold::Disabled { floating, .. } => {
            let mut lines = Vec::new();
            for edge in edges() {
                for (k, _) in bench.couplings(edge) {
                    let t = tag(edge, k);
                    lines.push(format!(".ic v(ref_{t})={0} v(tab_{t})={0}", number(floating)));
                }
            }
            lines.join("\n")
        }
    };
    let text = render(
        "holding_playback",
        &[
            ("title", format!("swank holding playback {label}")),
            ("victim_start", start),
            ("models", bench.models.clone()),
            ("cell_netlists", netlists),
            ("model_subckts", subckts),
            ("vdd", number(bench.vdd)),
            ("victim_inputs", inputs.join("\n")),
            ("edge_start", number(EDGE_START)),
            ("edge_end", number(EDGE_START + EDGE_RAMP)),
            ("benches", benches(bench, &levels).map_err(in_bench)?),
            ("temperature", format!("{}", bench.model.temperature)),
            ("time_step", number(TIME_STEP)),
            ("stop_time", number(bench.stop_time())),
            ("measures", measures(bench)),
        ],
    )?;
    let mut figures = Vec::new();
    for edge in edges() {
        for (k, _) in bench.couplings(edge) {
            figures.extend(bench_figures(edge, k, held));
        }
    }
    Ok(Deck { name: bench.deck_name(), text, includes: bench.model_files.clone(), figures })
}

// ---------------------------------------------------------------------------
// Results
// ---------------------------------------------------------------------------

/// One bench: peak voltages of the three victims.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub edge: Edge,
    pub coupling: f64,
    /// reference before the edge
    pub quiet: f64,
    pub reference: f64,
    pub table: f64,
    pub linear: Option<f64>,
}

impl Point {
    /// reference glitch height
    pub fn glitch(&self) -> f64 {
        self.reference - self.quiet
    }

    pub fn table_error(&self) -> f64 {
        self.table - self.reference
    }

    pub fn linear_error(&self) -> Option<f64> {
        self.linear.map(|v| v - self.reference)
    }
}

/// Playback of one holding model.
#[derive(Clone, Debug, PartialEq)]
pub struct Playback {
    pub label: String,
    pub points: Vec<Point>,
}

/// index of the largest magnitude; the first of equal ones
pub fn largest_magnitude(values: &[f64]) -> Result<usize> {
    if values.is_empty() {
        fail!("no value to take the largest of");
    }
    if let Some(v) = values.iter().find(|v| !v.is_finite()) {
        fail!("value {v} is not finite");
    }
    let mut best = 0;
    for (k, v) in values.iter().enumerate() {
        if v.abs() > values[best].abs() {
            best = k;
        }
    }
    Ok(best)
}

impl Playback {
    /// point of the worst table error
    pub fn worst(&self) -> Result<&Point> {
        let errors: Vec<f64> = self.points.iter().map(Point::table_error).collect();
        Ok(&self.points[largest_magnitude(&errors).map_err(|e| e.context(&self.label))?])
    }

    /// worst linear error, for held states
    pub fn worst_linear(&self) -> Result<Option<f64>> {
        let errors: Option<Vec<f64>> = self.points.iter().map(Point::linear_error).collect();
        match errors {
            Some(errors) => Ok(Some(errors[largest_magnitude(&errors).map_err(|e| e.context(&self.label))?])),
            None => Ok(None),
        }
    }

    /// within the specification's bound
    pub fn passes(&self) -> Result<bool> {
        Ok(self.worst()?.table_error().abs() <= GLITCH_BOUND)
    }

    /// within the design's share for the holding model
    pub fn meets_share(&self) -> Result<bool> {
        Ok(self.worst()?.table_error().abs() <= HOLDING_SHARE)
    }

    /// least and largest reference glitch magnitudes
    pub fn glitch_range(&self) -> (f64, f64) {
        let magnitudes = self.points.iter().map(|p| p.glitch().abs());
        magnitudes.fold((f64::INFINITY, 0.0), |(low, high), g| (low.min(g), high.max(g)))
    }
}

/// results of `playback_deck`
pub fn playback_results(bench: &Bench, figures: &BTreeMap<String, f64>) -> Result<Playback> {
    let label = bench.label();
    let model = bench.model;
    let held = matches!(model.hold, Hold::Held { .. });
    // On its current table, which ngspice would extrapolate past its ends.
    // Past the span of its measured capacitance the charge is flat, which
    // the glitch error itself judges; the report gives that span.
    let (first, last) = (model.current[0].0, model.current[model.current.len() - 1].0);
    let mut points = Vec::new();
    for edge in edges() {
        for (k, coupling) in bench.couplings(edge) {
            let t = tag(edge, k);
            let at = |e: crate::Error| e.context(format!("{label}, {} aggressor, coupling {coupling:e} F", edge.name()));
            let get = |name: &str| figure(figures, &format!("{name}_{t}")).map_err(at);
            let point = Point {
                edge,
                coupling,
                quiet: get("ref_quiet")?,
                reference: get("ref_peak")?,
                table: get("tab_peak")?,
                linear: if held { Some(get("lin_peak")?) } else { None },
            };
            // the model victim stays on its table
            let (low, high) = (get("tab_low")?, get("tab_high")?);
            if low < first || high > last {
                return Err(at(crate::Error::new(format!(
                    "the holding subcircuit's pin went from {low:.3} to {high:.3} V, off its current table of {first} to {last} V"
                ))));
            }
            // the glitch sense follows the edge
            let glitch = point.glitch();
            let expected = match edge {
                Edge::Rise => glitch > 0.0,
                Edge::Fall => glitch < 0.0,
            };
            if !expected {
                return Err(at(crate::Error::new(format!("the reference glitch {glitch:e} V has the wrong sense"))));
            }
            // a held victim comes back inside the window
            if let Hold::Held { rail, .. } = model.hold {
                for (name, end, peak) in [("reference", get("ref_end")?, point.reference), ("model", get("tab_end")?, point.table)] {
                    if (end - rail).abs() > RECOVERY * (peak - rail).abs() {
                        return Err(at(crate::Error::new(format!(
                            "the {name} victim is still {:.1} mV from its rail at the window's end, past {:.0} % of its \
                             {:.1} mV glitch, so its peak may lie past the window",
                            1e3 * (end - rail).abs(),
                            100.0 * RECOVERY,
                            1e3 * (peak - rail).abs()
                        ))));
                    }
                }
            }
            points.push(point);
        }
    }
    Ok(Playback { label, points })
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn point(reference: f64, table: f64) -> Point {
        Point { edge: Edge::Rise, coupling: 1e-15, quiet: 0.0, reference, table, linear: Some(reference) }
    }

    fn playback(points: Vec<Point>) -> Playback {
        Playback { label: "test".to_string(), points }
    }

    #[test]
    fn bound_just_inside_and_just_past() {
        assert!(playback(vec![point(0.5, 0.5 + 14.99e-3)]).passes().unwrap());
        assert!(!playback(vec![point(0.5, 0.5 + 15.01e-3)]).passes().unwrap());
        assert!(!playback(vec![point(0.5, 0.5 - 15.01e-3)]).passes().unwrap());
    }

    #[test]
    fn share_just_inside_and_just_past() {
        assert!(playback(vec![point(0.5, 0.5 + 0.99e-3)]).meets_share().unwrap());
        assert!(!playback(vec![point(0.5, 0.5 - 1.01e-3)]).meets_share().unwrap());
    }

    #[test]
    fn worst_of_unequal_errors_in_both_orders() {
        let small = point(0.2, 0.201);
        let large = point(0.4, 0.397);
        assert_eq!(playback(vec![small.clone(), large.clone()]).worst().unwrap(), &large);
        assert_eq!(playback(vec![large.clone(), small]).worst().unwrap(), &large);
    }

    #[test]
    fn largest_magnitude_fails_on_nothing_or_nan() {
        assert!(largest_magnitude(&[]).is_err());
        assert!(largest_magnitude(&[1.0, f64::NAN]).is_err());
        assert_eq!(largest_magnitude(&[-3.0, 2.0]).unwrap(), 0);
        assert_eq!(largest_magnitude(&[2.0, -3.0]).unwrap(), 1);
    }

    fn held_model() -> HoldingModel {
        HoldingModel {
            cell: "sky130_fd_sc_hd__inv_2".to_string(),
            pin: "Y".to_string(),
            key: "held_low".to_string(),
            vector: "A=1".to_string(),
            hold: Hold::Held { state: crate::kit::cells::HeldState::Low, rail: 0.0, resistance: 700.0 },
            temperature: 25.0,
            current: vec![(-0.9, -1e-3), (0.0, 0.0), (2.7, 4e-3)],
            charge: vec![(-0.9, -1e-15), (0.0, 0.0), (2.7, 3e-15)],
            charge_span: (-0.9, 2.7),
        }
    }

    fn netlist(name: &str, output: &str) -> CellNetlist {
        let ports = ["A", "VGND", "VNB", "VPB", "VPWR", output].map(String::from).to_vec();
        CellNetlist { name: name.to_string(), ports, devices: vec![] }
    }

    /// figures of a sound run: glitches of 0.1 V a bench that come back to a tenth
    fn sound_figures() -> BTreeMap<String, f64> {
        let mut figures = BTreeMap::new();
        for edge in edges() {
            let sign = if edge == Edge::Rise { 1.0 } else { -1.0 };
            for k in 0..COUPLINGS.len() {
                let t = tag(edge, k);
                for (name, value) in [
                    ("ref_quiet", 0.0),
                    ("ref_peak", 0.1 * sign),
                    ("ref_end", 0.01 * sign),
                    ("tab_peak", 0.1002 * sign),
                    ("tab_end", 0.01 * sign),
                    ("tab_low", -0.1),
                    ("tab_high", 0.1),
                    ("lin_peak", 0.09 * sign),
                ] {
                    figures.insert(format!("{name}_{t}"), value);
                }
            }
        }
        figures
    }

    #[test]
    fn results_need_every_figure_a_sense_a_recovery_and_the_table() {
        let (model, aggressor, victim) = (held_model(), netlist("sky130_fd_sc_hd__buf_8", "X"), netlist("sky130_fd_sc_hd__inv_2", "Y"));
        let bench = Bench {
            place: "hd tt_025C_1v80".to_string(),
            vdd: 1.8,
            models: String::new(),
            model_files: vec![],
            aggressor: &aggressor,
            victim: &victim,
            model: &model,
        };
        let playback = playback_results(&bench, &sound_figures()).unwrap();
        assert_eq!(playback.points.len(), 2 * COUPLINGS.len());
        assert!((playback.worst().unwrap().table_error().abs() - 0.2e-3).abs() < 1e-12);
        // a missing figure, a glitch of the wrong sense, no recovery, a pin off its table
        let mut missing = sound_figures();
        missing.remove("tab_peak_fall_c3");
        assert!(playback_results(&bench, &missing).unwrap_err().message.contains("tab_peak_fall_c3"));
        let mut sense = sound_figures();
        sense.insert("ref_peak_rise_c0".to_string(), -0.1);
        assert!(playback_results(&bench, &sense).unwrap_err().message.contains("wrong sense"));
        let mut late = sound_figures();
        late.insert("ref_end_fall_c2".to_string(), -0.051);
        assert!(playback_results(&bench, &late).unwrap_err().message.contains("still"));
        let mut off = sound_figures();
        off.insert("tab_high_rise_c5".to_string(), 2.71);
        assert!(playback_results(&bench, &off).unwrap_err().message.contains("off its current table"));
        // just inside the recovery limit
        let mut inside = sound_figures();
        inside.insert("ref_end_fall_c2".to_string(), -0.049);
        assert!(playback_results(&bench, &inside).is_ok());
    }

    #[test]
    fn deck_declares_every_figure_it_measures() {
        let (model, aggressor, victim) = (held_model(), netlist("sky130_fd_sc_hd__buf_8", "X"), netlist("sky130_fd_sc_hd__inv_2", "Y"));
        let bench = Bench {
            place: "hd tt_025C_1v80".to_string(),
            vdd: 1.8,
            models: "* models".to_string(),
            model_files: vec![],
            aggressor: &aggressor,
            victim: &victim,
            model: &model,
        };
        let deck = playback_deck(&bench).unwrap();
        deck.check().unwrap();
        for figure in &deck.figures {
            assert!(deck.text.contains(&format!("meas tran {figure} ")), "{figure} is never measured");
        }
        assert_eq!(deck.figures.len(), 2 * COUPLINGS.len() * 8);
        // the aggressor takes the edge, the victim its held level
        assert!(deck.text.contains("\nxagg_rise_c0 edge_rise 0 0 vdd vdd agg_rise_c0 sky130_fd_sc_hd__buf_8\n"), "{}", deck.text);
        assert!(deck.text.contains("\nxref_rise_c0 hold_a 0 0 vdd vdd ref_rise_c0 sky130_fd_sc_hd__inv_2\n"), "{}", deck.text);
        assert!(deck.text.contains("\nvhold_a hold_a 0 1.8e0\n"), "{}", deck.text);
    }

    #[test]
    fn a_floating_victim_runs_only_the_couplings_that_keep_it_on_its_table() {
        let (aggressor, victim) = (netlist("sky130_fd_sc_hd__buf_8", "X"), netlist("sky130_fd_sc_hd__ebufn_2", "Z"));
        let mut model = held_model();
        let bench = |model: &HoldingModel| -> Vec<Vec<(usize, f64)>> {
            let bench = Bench {
                place: "hd ss_125C_1v44".to_string(),
                vdd: 1.8,
                models: String::new(),
                model_files: vec![],
                aggressor: &aggressor,
                victim: &victim,
                model,
            };
            edges().iter().map(|&e| bench.couplings(e)).collect()
        };
        assert!(bench(&model).iter().all(|c| c.len() == COUPLINGS.len()), "a held victim runs the whole ladder");
        // floating at 0.08 V on a table from -0.9 V: 0.98 V of room below; 1.8 * 20/40 = 0.9 V fits, 1.8 * 30/50 = 1.08 V does not
        model.hold = Hold::Disabled { level: "A=0".to_string(), floating: 0.08 };
        let [rise, fall] = <[Vec<(usize, f64)>; 2]>::try_from(bench(&model)).unwrap();
        assert_eq!(rise.len(), COUPLINGS.len());
        assert_eq!(fall.len(), COUPLINGS.len() - 1);
        assert_eq!(fall.last().unwrap().0, COUPLINGS.len() - 2);
        // just past and just inside: 0.9 V of room takes 20 fF, 0.8999 V does not
        model.hold = Hold::Disabled { level: "A=0".to_string(), floating: 0.0 };
        assert_eq!(bench(&model)[1].len(), COUPLINGS.len() - 1);
        model.hold = Hold::Disabled { level: "A=0".to_string(), floating: -0.0001 };
        assert_eq!(bench(&model)[1].len(), COUPLINGS.len() - 2);
    }

    #[test]
    fn glitch_range_of_both_senses() {
        let mut fall = point(-0.3, -0.3);
        fall.edge = Edge::Fall;
        assert_eq!(playback(vec![point(0.1, 0.1), fall]).glitch_range(), (0.1, 0.3));
    }
}
