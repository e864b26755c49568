// ---------------------------------------------------------------------------
// sweep.rs               Output I-V, output resistance and V-t sweeps
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::PathBuf;

use crate::kit::cells::{cell_spec, ArcKind, CellSpec, InputVector};
use crate::kit::corner::{Library, Process};
use crate::spice::deck::{render, Deck};
use crate::kit::cells::HeldState;
use crate::kit::Kit;
use crate::kit::header::read_header;
use crate::kit::netlist::{load_cell, CellNetlist};
use crate::kit::slew::SlewConvention;
use crate::measure::bench::{instance_nodes, level, pin_key, sweep_node, sweep_source};
use crate::table::Table2;
use crate::{fail, Result};

// ---------------------------------------------------------------------------
// Settings
// ---------------------------------------------------------------------------

/// output sweep, vdd/40 steps
pub const IV_LOW_END: f64 = -0.5;
pub const IV_STEPS_PER_VDD: usize = 40;
pub const IV_POINTS: usize = 81;

/// candidate choice temperature
pub const CHOICE_TEMPERATURE: f64 = 25.0;

/// V-t input table slew
pub const VT_TABLE_SLEW: f64 = 100e-12;
pub const VT_LOADS: [f64; 5] = [5e-15, 20e-15, 100e-15, 400e-15, 1600e-15];

/// fractions 5 to 95 %
pub const VT_FRACTIONS: usize = 19;

/// Transient settings; the latest 95 % crossing seen is 42 ns (hd inv_2, ss,
/// 1600 fF), and crossing times moved by under 2 ps from a 20 ps maximum step
pub const VT_RAMP_START: f64 = 50e-12;
pub const VT_TIME_STEP: f64 = 1e-12;
pub const VT_MAX_STEP: f64 = 50e-12;
pub const VT_STOP_TIME: f64 = 100e-9;

/// Forcing resistor of the output: closed for the I-V sweeps, open for .tf
/// and the transients; 1 uohm moves the forced voltage by under 1 nV and
/// 1 Pohm loads the free output by under 2 fA
pub const FORCE_CLOSED: f64 = 1e-6;
pub const FORCE_OPEN: f64 = 1e15;

// ---------------------------------------------------------------------------
// Setup
// ---------------------------------------------------------------------------

/// one library, process and cell
#[derive(Clone, Debug)]
pub struct SweepSetup {
    pub library: Library,
    pub process: Process,
    pub vdd: f64,
    pub temperatures: Vec<f64>,
    pub model_library: PathBuf,
    pub model_files: Vec<PathBuf>,
    pub slew: SlewConvention,
    pub spec: CellSpec,
    pub netlist: CellNetlist,
}

impl SweepSetup {
    /// supply and slew from header
    pub fn from_kit(kit: &Kit, library: Library, process: Process, cell: &str) -> Result<SweepSetup> {
        let header = read_header(&kit.liberty_path(library, process.header_corner()))?;
        Ok(SweepSetup {
            library,
            process,
            vdd: header.vdd()?,
            temperatures: process.temperatures().to_vec(),
            model_library: kit.model_library(),
            model_files: kit.model_files(process)?,
            slew: header.slew()?,
            spec: cell_spec(cell)?,
            netlist: load_cell(kit, library, cell)?,
        })
    }

    /// as in `hd tt inv_2`
    pub fn label(&self) -> String {
        format!("{} {} {}", self.library.short(), self.process.name(), self.spec.name)
    }

    fn deck_name(&self, kind: &str) -> String {
        format!("{kind}_{}_{}_{}", self.library.short(), self.process.name(), self.spec.name)
    }

    fn check(&self) -> Result<()> {
        if !(self.vdd.is_finite() && self.vdd > 0.0) {
            fail!("{}: vdd {} is not a positive supply", self.label(), self.vdd);
        }
        if self.temperatures.is_empty() || self.temperatures.windows(2).any(|t| t[1] <= t[0]) {
            fail!("{}: temperatures {:?} are not a strictly increasing list", self.label(), self.temperatures);
        }
        Ok(())
    }

    /// I-V sweep voltages
    pub fn iv_voltages(&self) -> Vec<f64> {
        let step = self.vdd / IV_STEPS_PER_VDD as f64;
        (0..IV_POINTS).map(|k| IV_LOW_END * self.vdd + k as f64 * step).collect()
    }

    fn instance(&self, name: &str, output_node: &str) -> Result<String> {
        let pin_node = |port: &str| {
            if port == self.spec.output {
                Some(output_node.to_string())
            } else {
                self.spec.inputs.iter().any(|pin| pin == port).then(|| sweep_node(port))
            }
        };
        let nodes = instance_nodes(&self.netlist.name, &self.netlist.ports, "vdd", "0", pin_node)
            .map_err(|e| e.context(self.label()))?;
        Ok(format!("{name} {} {}", nodes.join(" "), self.netlist.name))
    }
}

/// level of one input
fn pin_level(setup: &SweepSetup, vector: &InputVector, pin: &str, what: &str) -> Result<f64> {
    match vector.iter().find(|(name, _)| name == pin) {
        Some((_, high)) => Ok(level(*high, setup.vdd)),
        None => fail!("{}: {what} gives no level for input {pin}", setup.label()),
    }
}

fn number_list(values: &[f64]) -> String {
    values.iter().map(|&v| number(v)).collect::<Vec<_>>().join(" ")
}

/// exact as ngspice reads it
fn number(value: f64) -> String {
    format!("{value:e}")
}

fn temperature_list(temperatures: &[f64]) -> String {
    temperatures.iter().map(|t| format!("{t}")).collect::<Vec<_>>().join(" ")
}

/// as in `A=0 B=1`
pub fn vector_label(vector: &InputVector) -> String {
    vector.iter().map(|(pin, high)| format!("{pin}={}", *high as u8)).collect::<Vec<_>>().join(" ")
}

/// as in `high_a0_b1`
pub fn state_key(state: HeldState, vector: &InputVector) -> String {
    let pins: Vec<String> = vector.iter().map(|(pin, high)| format!("{}{}", pin_key(pin), *high as u8)).collect();
    format!("{}_{}", state.short(), pins.join("_"))
}

fn figure(figures: &BTreeMap<String, f64>, name: &str) -> Result<f64> {
    match figures.get(name) {
        Some(value) => Ok(*value),
        None => fail!("figure {name} is missing"),
    }
}

fn check_temperatures(setup: &SweepSetup, figures: &BTreeMap<String, f64>) -> Result<()> {
    for (t, temperature) in setup.temperatures.iter().enumerate() {
        let printed = figure(figures, &format!("temp_t{t}"))?;
        if (printed - temperature).abs() > 1e-9 {
            fail!("temperature t{t} ran at {printed} C, {temperature} C expected");
        }
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// I-V and output resistance
// ---------------------------------------------------------------------------

/// candidates with figure keys
fn iv_states(setup: &SweepSetup) -> Result<Vec<(HeldState, InputVector, String)>> {
    let mut states = Vec::new();
    for state in HeldState::all() {
        let candidates = match state {
            HeldState::Low => &setup.spec.held_low,
            HeldState::High => &setup.spec.held_high,
        };
        if candidates.is_empty() {
            fail!("{}: no {} vector", setup.label(), state.name());
        }
        for vector in candidates {
            states.push((state, vector.clone(), state_key(state, vector)));
        }
    }
    Ok(states)
}

/// held levels in loop order
fn state_levels(setup: &SweepSetup, states: &[(HeldState, InputVector, String)]) -> Result<Vec<String>> {
    let mut lines = Vec::new();
    for pin in &setup.spec.inputs {
        let mut levels = Vec::new();
        for (_, vector, key) in states {
            levels.push(pin_level(setup, vector, pin, &format!("held state {key}"))?);
        }
        lines.push(format!("compose level_{} values {}", pin_key(pin), number_list(&levels)));
    }
    Ok(lines)
}

/// Current into the output pin over (output voltage, temperature), of the
/// chosen vector of each held state.
#[derive(Clone, Debug, PartialEq)]
pub struct IvTables {
    pub held_high: Table2,
    pub held_low: Table2,
    pub held_high_vector: String,
    pub held_low_vector: String,
}

impl IvTables {
    pub fn table(&self, state: HeldState) -> &Table2 {
        match state {
            HeldState::Low => &self.held_low,
            HeldState::High => &self.held_high,
        }
    }
}

/// small-signal resistance a temperature
#[derive(Clone, Debug, PartialEq)]
pub struct OutputResistances {
    pub temperatures: Vec<f64>,
    pub held_high: Vec<f64>,
    pub held_low: Vec<f64>,
}

impl OutputResistances {
    /// grid temperatures only
    pub fn at(&self, state: HeldState, temperature: f64) -> Result<f64> {
        let Some(t) = self.temperatures.iter().position(|&x| x == temperature) else {
            fail!("no output resistance at {temperature} C (grid {:?})", self.temperatures)
        };
        Ok(match state {
            HeldState::Low => self.held_low[t],
            HeldState::High => self.held_high[t],
        })
    }
}

/// candidate's mid-supply current
#[derive(Clone, Debug, PartialEq)]
pub struct Candidate {
    pub state: HeldState,
    pub vector: String,
    pub mid_current: f64,
    pub chosen: bool,
}

/// first listed on a tie
pub fn least_magnitude(values: &[f64]) -> Result<usize> {
    if values.is_empty() || values.iter().any(|v| !v.is_finite()) {
        fail!("no finite values to choose from: {values:?}");
    }
    let mut best = 0;
    for (k, value) in values.iter().enumerate() {
        if value.abs() < values[best].abs() {
            best = k;
        }
    }
    Ok(best)
}

/// I-V results of `sweep_deck`
pub fn iv_results(setup: &SweepSetup, figures: &BTreeMap<String, f64>) -> Result<(IvTables, OutputResistances, Vec<Candidate>)> {
    let label = setup.label();
    let in_cell = |e: crate::Error| e.context(format!("{label} I-V"));
    check_temperatures(setup, figures).map_err(in_cell)?;
    let states = iv_states(setup).map_err(in_cell)?;
    let voltages = setup.iv_voltages();
    let count = setup.temperatures.len();

    let mut tables = Vec::new();
    let mut resistances = Vec::new();
    for (_, _, key) in &states {
        let mut values = vec![vec![0.0; count]; IV_POINTS];
        let mut column = Vec::new();
        for t in 0..count {
            let points = figure(figures, &format!("iv_points_{key}_t{t}")).map_err(in_cell)?;
            if points != IV_POINTS as f64 {
                fail!("{label} I-V: {key} at t{t} swept {points} points, {IV_POINTS} expected");
            }
            for (k, row) in values.iter_mut().enumerate() {
                row[t] = figure(figures, &format!("iv_{key}_t{t}_p{k}")).map_err(in_cell)?;
            }
            column.push(figure(figures, &format!("rout_{key}_t{t}")).map_err(in_cell)?);
        }
        tables.push(Table2::new(voltages.clone(), setup.temperatures.clone(), values).map_err(in_cell)?);
        resistances.push(column);
    }

    // holding state choice at mid-supply
    let mut chosen = BTreeMap::new();
    let mut candidates = Vec::new();
    for state in HeldState::all() {
        let members: Vec<usize> = (0..states.len()).filter(|&k| states[k].0 == state).collect();
        let mut mids = Vec::new();
        for &k in &members {
            mids.push(tables[k].at(0.5 * setup.vdd, CHOICE_TEMPERATURE).map_err(in_cell)?);
        }
        let best = members[least_magnitude(&mids).map_err(in_cell)?];
        chosen.insert(state, best);
        for (&k, &mid) in members.iter().zip(&mids) {
            candidates.push(Candidate { state, vector: vector_label(&states[k].1), mid_current: mid, chosen: k == best });
        }
    }
    let (low, high) = (chosen[&HeldState::Low], chosen[&HeldState::High]);
    let iv = IvTables {
        held_high: tables[high].clone(),
        held_low: tables[low].clone(),
        held_high_vector: vector_label(&states[high].1),
        held_low_vector: vector_label(&states[low].1),
    };
    let output = OutputResistances {
        temperatures: setup.temperatures.clone(),
        held_high: resistances[high].clone(),
        held_low: resistances[low].clone(),
    };
    Ok((iv, output, candidates))
}

// ---------------------------------------------------------------------------
// V-t
// ---------------------------------------------------------------------------

pub use crate::measure::bench::Edge;

/// one transient instance
#[derive(Clone, Debug, PartialEq)]
struct Probe {
    key: String,
    related_pin: String,
    edge: Edge,
    load: f64,
    input_rises: bool,
    side_inputs: InputVector,
}

/// Combinational arcs only; the three-state arcs of ebufn_2 need their own
/// starting conditions and are not swept here.
fn vt_probes(setup: &SweepSetup) -> Result<Vec<Probe>> {
    let mut probes = Vec::new();
    let mut pins: Vec<&str> = Vec::new();
    for arc in setup.spec.arcs.iter().filter(|arc| arc.kind == ArcKind::Combinational) {
        if pins.contains(&arc.related_pin.as_str()) {
            fail!("{}: two combinational arcs from pin {}", setup.label(), arc.related_pin);
        }
        pins.push(&arc.related_pin);
        for edge in [Edge::Rise, Edge::Fall] {
            for (l, &load) in VT_LOADS.iter().enumerate() {
                probes.push(Probe {
                    key: format!("{}_{}_l{l}", pin_key(&arc.related_pin), edge.name()),
                    related_pin: arc.related_pin.clone(),
                    edge,
                    load,
                    input_rises: edge.across(arc.timing_sense) == Edge::Rise,
                    side_inputs: arc.side_inputs.clone(),
                });
            }
        }
    }
    if probes.is_empty() {
        fail!("{}: no combinational arc to sweep", setup.label());
    }
    Ok(probes)
}

/// probe levels in loop order
fn probe_levels(setup: &SweepSetup, probes: &[Probe]) -> Result<Vec<String>> {
    let mut lines = Vec::new();
    for pin in &setup.spec.inputs {
        let (mut from, mut to) = (Vec::new(), Vec::new());
        for probe in probes {
            if *pin == probe.related_pin {
                let (low, high) = (0.0, setup.vdd);
                from.push(if probe.input_rises { low } else { high });
                to.push(if probe.input_rises { high } else { low });
            } else {
                let level = pin_level(setup, &probe.side_inputs, pin, &format!("arc {}", probe.key))?;
                from.push(level);
                to.push(level);
            }
        }
        lines.push(format!("compose from_{} values {}", pin_key(pin), number_list(&from)));
        lines.push(format!("compose to_{} values {}", pin_key(pin), number_list(&to)));
    }
    let rises: Vec<f64> = probes.iter().map(|p| (p.edge == Edge::Rise) as u8 as f64).collect();
    lines.push(format!("compose rises values {}", rises.iter().map(|r| format!("{r}")).collect::<Vec<_>>().join(" ")));
    Ok(lines)
}

/// Related pins in probe order; the deck loops arc, output edge and load,
/// so the probes must come in exactly that order.
fn probe_arcs(setup: &SweepSetup, probes: &[Probe]) -> Result<Vec<String>> {
    let mut arcs: Vec<String> = Vec::new();
    for probe in probes {
        if arcs.last() != Some(&probe.related_pin) {
            arcs.push(probe.related_pin.clone());
        }
    }
    let mut expected = Vec::new();
    for arc in &arcs {
        for edge in [Edge::Rise, Edge::Fall] {
            for l in 0..VT_LOADS.len() {
                expected.push(format!("{}_{}_l{l}", pin_key(arc), edge.name()));
            }
        }
    }
    let keys: Vec<&String> = probes.iter().map(|p| &p.key).collect();
    if keys != expected.iter().collect::<Vec<_>>() {
        fail!("{}: probes {keys:?} are not in the deck's loop order", setup.label());
    }
    Ok(arcs.iter().map(|arc| pin_key(arc)).collect())
}

/// input sources and instance
fn cell_circuit(setup: &SweepSetup) -> Result<(Vec<String>, String)> {
    let mut sources = Vec::new();
    for pin in &setup.spec.inputs {
        sources.push(format!("{:<10} {:<7} 0       dc 0 pwl(0 0)", sweep_source(pin), sweep_node(pin)));
    }
    Ok((sources, setup.instance("xcell", "y")?))
}

/// crossing times of one probe
#[derive(Clone, Debug, PartialEq)]
pub struct VtTable {
    pub related_pin: String,
    pub edge: Edge,
    pub load: f64,
    pub table: Table2,
}

#[derive(Clone, Debug, PartialEq)]
pub struct VtTables {
    pub tables: Vec<VtTable>,
}

impl VtTables {
    pub fn get(&self, related_pin: &str, edge: Edge, load: f64) -> Result<&Table2> {
        match self.tables.iter().find(|t| t.related_pin == related_pin && t.edge == edge && t.load == load) {
            Some(entry) => Ok(&entry.table),
            None => fail!("no V-t table for {related_pin} {} into {load:e} F", edge.name()),
        }
    }
}

/// fractions 0.05 to 0.95
pub fn vt_fractions() -> Vec<f64> {
    (1..=VT_FRACTIONS).map(|f| f as f64 / 20.0).collect()
}

/// V-t results of `sweep_deck`
pub fn vt_results(setup: &SweepSetup, figures: &BTreeMap<String, f64>) -> Result<VtTables> {
    let label = setup.label();
    let in_cell = |e: crate::Error| e.context(format!("{label} V-t"));
    check_temperatures(setup, figures).map_err(in_cell)?;
    let count = setup.temperatures.len();
    let mut tables = Vec::new();
    for probe in vt_probes(setup).map_err(in_cell)? {
        let mut values = vec![vec![0.0; count]; VT_FRACTIONS];
        for t in 0..count {
            for (f, row) in values.iter_mut().enumerate() {
                row[t] = figure(figures, &format!("vt_{}_t{t}_f{}", probe.key, f + 1)).map_err(in_cell)?;
            }
            if let Some(f) = (1..VT_FRACTIONS).find(|&f| values[f][t] <= values[f - 1][t]) {
                fail!(
                    "{label} V-t: {} at {} C crosses {} % at {:e} s, not after {} % at {:e} s",
                    probe.key,
                    setup.temperatures[t],
                    5 * (f + 1),
                    values[f][t],
                    5 * f,
                    values[f - 1][t]
                );
            }
        }
        let table = Table2::new(vt_fractions(), setup.temperatures.clone(), values).map_err(in_cell)?;
        tables.push(VtTable { related_pin: probe.related_pin, edge: probe.edge, load: probe.load, table });
    }
    Ok(VtTables { tables })
}

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

/// One deck a library, process and cell, with one model load: one cell
/// instance serves every analysis, its inputs and load set by `alter`.
pub fn sweep_deck(setup: &SweepSetup) -> Result<Deck> {
    setup.check()?;
    let states = iv_states(setup)?;
    let probes = vt_probes(setup)?;
    let mut figures = Vec::new();
    for t in 0..setup.temperatures.len() {
        figures.push(format!("temp_t{t}"));
        for (_, _, key) in &states {
            figures.push(format!("iv_points_{key}_t{t}"));
            figures.extend((0..IV_POINTS).map(|k| format!("iv_{key}_t{t}_p{k}")));
            figures.push(format!("rout_{key}_t{t}"));
        }
        for probe in &probes {
            figures.extend((1..=VT_FRACTIONS).map(|f| format!("vt_{}_t{t}_f{f}", probe.key)));
        }
    }

    let voltages = setup.iv_voltages();
    let state_keys: Vec<&str> = states.iter().map(|(_, _, key)| key.as_str()).collect();
    let pins: Vec<String> = setup.spec.inputs.iter().map(|pin| pin_key(pin)).collect();
    let (input_sources, cell_instance) = cell_circuit(setup)?;
    let text = render(
        "sweeps",
        &[
            ("title", format!("swank sweeps {}", setup.label())),
            ("model_library", setup.model_library.display().to_string()),
            ("process", setup.process.name().to_string()),
            ("cell_netlist", setup.netlist.to_spice()),
            ("vdd", number(setup.vdd)),
            ("input_sources", input_sources.join("\n")),
            ("cell_instance", cell_instance),
            ("closed", number(FORCE_CLOSED)),
            ("open", number(FORCE_OPEN)),
            ("first_load", number(VT_LOADS[0])),
            ("state_levels", state_levels(setup, &states)?.join("\n")),
            ("probe_levels", probe_levels(setup, &probes)?.join("\n")),
            ("loads", number_list(&VT_LOADS)),
            ("temperatures", temperature_list(&setup.temperatures)),
            ("states", state_keys.join(" ")),
            ("pins", pins.join(" ")),
            ("sweep_start", number(voltages[0])),
            ("sweep_stop", number((IV_LOW_END + ((IV_POINTS - 1) / IV_STEPS_PER_VDD) as f64) * setup.vdd)),
            ("sweep_step", number(setup.vdd / IV_STEPS_PER_VDD as f64)),
            ("arcs", probe_arcs(setup, &probes)?.join(" ")),
            ("load_count", VT_LOADS.len().to_string()),
            ("ramp_start", number(VT_RAMP_START)),
            ("ramp_end", number(VT_RAMP_START + setup.slew.full_ramp_from_table(VT_TABLE_SLEW))),
            ("time_step", number(VT_TIME_STEP)),
            ("stop_time", number(VT_STOP_TIME)),
            ("max_step", number(VT_MAX_STEP)),
            ("input_half", number(0.5 * setup.vdd)),
        ],
    )?;
    Ok(Deck { name: setup.deck_name("sweeps"), text, includes: setup.model_files.clone(), figures })
}

/// sweeps of one cell
#[derive(Clone, Debug, PartialEq)]
pub struct Sweeps {
    pub iv: IvTables,
    pub output_resistance: OutputResistances,
    pub candidates: Vec<Candidate>,
    pub vt: VtTables,
}

pub fn sweep_results(setup: &SweepSetup, figures: &BTreeMap<String, f64>) -> Result<Sweeps> {
    let (iv, output_resistance, candidates) = iv_results(setup, figures)?;
    let vt = vt_results(setup, figures)?;
    Ok(Sweeps { iv, output_resistance, candidates, vt })
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn setup(cell: &str, derate: f64) -> SweepSetup {
        let spec = cell_spec(cell).unwrap();
        let mut ports: Vec<String> = spec.inputs.clone();
        ports.extend(["VGND", "VNB", "VPB", "VPWR"].map(String::from));
        ports.push(spec.output.clone());
        SweepSetup {
            library: Library::Hdll,
            process: Process::Tt,
            vdd: 1.8,
            temperatures: vec![25.0, 150.0],
            model_library: PathBuf::from("/models/sky130.lib.spice"),
            model_files: vec![],
            slew: SlewConvention::new(derate, 20.0, 80.0).unwrap(),
            netlist: CellNetlist { name: format!("sky130_fd_sc_hdll__{cell}"), ports, devices: vec![] },
            spec,
        }
    }

    /// Figures of a straight-line I-V for every state; `mid` sets each
    /// state's current at mid-supply through its slope.
    fn iv_figures(setup: &SweepSetup, mid: &[(&str, f64)]) -> BTreeMap<String, f64> {
        let mut figures = BTreeMap::new();
        for (t, temperature) in setup.temperatures.iter().enumerate() {
            figures.insert(format!("temp_t{t}"), *temperature);
            for (state, vector, key) in iv_states(setup).unwrap() {
                let current = mid.iter().find(|(k, _)| *k == key).map(|m| m.1).unwrap();
                let rail = state.rail(setup.vdd);
                let slope = current / (0.5 * setup.vdd - rail) * (1.0 + t as f64);
                figures.insert(format!("iv_points_{key}_t{t}"), IV_POINTS as f64);
                for (k, v) in setup.iv_voltages().iter().enumerate() {
                    figures.insert(format!("iv_{key}_t{t}_p{k}"), slope * (v - rail));
                }
                figures.insert(format!("rout_{key}_t{t}"), 1.0 / slope + vector.len() as f64);
            }
        }
        figures
    }

    #[test]
    fn deck_holds_every_candidate_and_probe() {
        let setup = setup("nand2_4", 1.0);
        let deck = sweep_deck(&setup).unwrap();
        assert_eq!(deck.name, "sweeps_hdll_tt_nand2_4");
        assert_eq!(deck.figures.len(), 2 * (1 + 3 * (1 + IV_POINTS + 1) + 2 * 2 * 5 * VT_FRACTIONS));
        deck.check().unwrap();
        let text = &deck.text;
        assert!(text.starts_with("swank sweeps hdll tt nand2_4\n* ----"), "{text}");
        assert_eq!(text.matches("\n.lib ").count(), 1);
        assert!(text.contains("\n.lib /models/sky130.lib.spice tt\n"));
        assert_eq!(text.matches("\nforeach t ").count(), 1);
        assert_eq!(text.matches("set temp = $t").count(), 1);
        assert_eq!(text.matches("\nxcell ").count(), 1);
        assert!(text.contains("\nxcell in_a in_b 0 0 vdd vdd y sky130_fd_sc_hdll__nand2_4\n"), "{text}");
        assert!(text.contains("\nvin_b      in_b    0       dc 0 pwl(0 0)\n"));
        assert!(text.contains("\nrforce     out     forced  1e-6\n"));
        assert!(text.contains("\nvsense     forced  y       0\n"));
        assert!(text.contains("\n  alter rforce = 1e15\n"));
        assert!(text.contains("\ncompose level_a values 1.8e0 0e0 1.8e0\n"));
        assert!(text.contains("\ncompose level_b values 1.8e0 1.8e0 0e0\n"));
        assert!(text.contains("foreach t 25 150\n"));
        assert!(text.contains("dc vforce -9e-1 2.7e0 4.5e-2\n"));
        assert!(text.contains("foreach s low_a1_b1 high_a0_b1 high_a1_b0\n"));
    }

    #[test]
    fn sweep_reaches_both_ends() {
        let voltages = setup("inv_2", 1.0).iv_voltages();
        assert_eq!(voltages.len(), 81);
        assert!((voltages[0] + 0.9).abs() < 1e-12 && (voltages[80] - 2.7).abs() < 1e-12);
        assert!((voltages[20]).abs() < 1e-12 && (voltages[60] - 1.8).abs() < 1e-12);
    }

    #[test]
    fn weaker_held_high_vector_is_chosen_in_both_orders() {
        let setup = setup("nand2_4", 1.0);
        for (first, second, chosen) in [(-4e-4, -5e-4, "A=0 B=1"), (-5e-4, -4e-4, "A=1 B=0")] {
            let figures = iv_figures(&setup, &[("low_a1_b1", 6e-4), ("high_a0_b1", first), ("high_a1_b0", second)]);
            let (iv, output, candidates) = iv_results(&setup, &figures).unwrap();
            assert_eq!(iv.held_high_vector, chosen);
            assert_eq!(iv.held_low_vector, "A=1 B=1");
            let mid = iv.held_high.at(0.9, 25.0).unwrap();
            assert!((mid - (-4e-4)).abs() < 1e-15, "{mid}");
            assert_eq!(candidates.iter().filter(|c| c.chosen).count(), 2);
            assert!((output.held_high[0] - (0.9 / 4e-4 + 2.0)).abs() < 1e-9, "{:?}", output);
            assert!((output.at(HeldState::High, 150.0).unwrap() - (0.9 / 8e-4 + 2.0)).abs() < 1e-9);
            assert!(output.at(HeldState::High, 100.0).is_err());
        }
    }

    #[test]
    fn tie_keeps_the_first_listed_vector() {
        let setup = setup("nand2_4", 1.0);
        let figures = iv_figures(&setup, &[("low_a1_b1", 6e-4), ("high_a0_b1", -4e-4), ("high_a1_b0", -4e-4)]);
        assert_eq!(iv_results(&setup, &figures).unwrap().0.held_high_vector, "A=0 B=1");
    }

    #[test]
    fn least_magnitude_limits() {
        assert_eq!(least_magnitude(&[-3.0, 2.0]).unwrap(), 1);
        assert_eq!(least_magnitude(&[2.0, -3.0]).unwrap(), 0);
        assert_eq!(least_magnitude(&[-2.0, 2.0]).unwrap(), 0);
        assert!(least_magnitude(&[]).is_err());
        assert!(least_magnitude(&[1.0, f64::NAN]).is_err());
    }

    #[test]
    fn missing_or_garbled_iv_figures_fail() {
        let setup = setup("inv_2", 1.0);
        let good = iv_figures(&setup, &[("low_a1", 5e-4), ("high_a0", -2e-4)]);
        iv_results(&setup, &good).unwrap();

        let mut missing = good.clone();
        missing.remove("iv_high_a0_t1_p80");
        let error = iv_results(&setup, &missing).unwrap_err();
        assert!(error.message.contains("hdll tt inv_2") && error.message.contains("iv_high_a0_t1_p80"), "{error}");

        let mut short = good.clone();
        short.insert("iv_points_low_a1_t0".into(), 80.0);
        assert!(iv_results(&setup, &short).unwrap_err().message.contains("80 points"));

        let mut wrong_temperature = good.clone();
        wrong_temperature.insert("temp_t1".into(), 27.0);
        assert!(iv_results(&setup, &wrong_temperature).unwrap_err().message.contains("27 C"));

        let mut no_resistance = good;
        no_resistance.remove("rout_low_a1_t0");
        assert!(iv_results(&setup, &no_resistance).is_err());
    }

    #[test]
    fn port_without_a_value_fails() {
        let mut setup = setup("inv_2", 1.0);
        setup.netlist.ports.insert(1, "SLEEP".into());
        let error = sweep_deck(&setup).unwrap_err();
        assert!(error.message.contains("port SLEEP"), "{error}");
    }

    #[test]
    fn input_without_a_level_fails() {
        let mut held = setup("nand2_4", 1.0);
        held.spec.held_high[1].retain(|(pin, _)| pin != "B");
        let error = sweep_deck(&held).unwrap_err();
        assert!(error.message.contains("held state high_a1") && error.message.contains("input B"), "{error}");

        let mut arc = setup("nand2_4", 1.0);
        arc.spec.arcs[0].side_inputs.clear();
        let error = sweep_deck(&arc).unwrap_err();
        assert!(error.message.contains("arc a_rise_l0") && error.message.contains("input B"), "{error}");
    }

    #[test]
    fn probes_out_of_loop_order_fail() {
        let setup = setup("nand2_4", 1.0);
        let mut probes = vt_probes(&setup).unwrap();
        assert_eq!(probe_arcs(&setup, &probes).unwrap(), vec!["a", "b"]);
        probes.swap(3, 4);
        assert!(probe_arcs(&setup, &probes).unwrap_err().message.contains("loop order"));
        probes.swap(3, 4);
        probes.pop();
        assert!(probe_arcs(&setup, &probes).is_err());
    }

    #[test]
    fn vt_ramp_follows_the_slew_convention() {
        // hdll derate 0.75: 20-80 % of 75 ps, a 125 ps straight ramp from 50 ps
        let deck = sweep_deck(&setup("nand2_4", 0.75)).unwrap();
        deck.check().unwrap();
        let ramp_end = number(VT_RAMP_START + 0.75 * 100e-12 / 0.6);
        assert!((VT_RAMP_START + 0.75 * 100e-12 / 0.6 - 175e-12).abs() < 1e-24);
        let wave = format!("compose wave values 0 $&from 5e-11 $&from {ramp_end} $&to\n");
        assert!(deck.text.contains(&wave), "{}", deck.text);

        // a falls, then b falls
        let high = ["1.8e0"; 5].join(" ");
        let low = ["0e0"; 5].join(" ");
        let from_a = format!("compose from_a values {high} {low} {high} {high}\n");
        let to_a = format!("compose to_a values {low} {high} {high} {high}\n");
        let from_b = format!("compose from_b values {high} {high} {high} {low}\n");
        let to_b = format!("compose to_b values {high} {high} {low} {high}\n");
        for line in [from_a, to_a, from_b, to_b] {
            assert!(deck.text.contains(&line), "{line}");
        }
        assert!(deck.text.contains("\ncompose rises values 1 1 1 1 1 0 0 0 0 0 1 1 1 1 1 0 0 0 0 0\n"));
        assert!(deck.text.contains("\ncompose loads values 5e-15 2e-14 1e-13 4e-13 1.6e-12\n"));
        assert!(deck.text.contains("\n  foreach arc a b\n"));

        // hd derate 1.0: a 166.7 ps ramp, and a buffer's input rises with its output
        let hd = sweep_deck(&setup("buf_8", 1.0)).unwrap();
        let ramp_end = number(VT_RAMP_START + 100e-12 / 0.6);
        assert!(hd.text.contains(&format!("{ramp_end} $&to\n")), "{}", hd.text);
        assert!(hd.text.contains("\ncompose from_a values 0e0 0e0 0e0 0e0 0e0 1.8e0 1.8e0 1.8e0 1.8e0 1.8e0\n"));
    }

    #[test]
    fn three_state_arcs_are_left_out() {
        let deck = sweep_deck(&setup("ebufn_2", 1.0)).unwrap();
        assert!(!deck.text.contains("te_b_rise"));
        assert!(deck.text.contains("\n  foreach arc a\n"), "{}", deck.text);
        assert!(deck.text.contains("\nxcell in_a in_te_b 0 0 vdd vdd y sky130_fd_sc_hdll__ebufn_2\n"));
        assert!(deck.text.contains(&format!("\ncompose from_te_b values {}\n", ["0e0"; 10].join(" "))));
    }

    fn vt_figures(setup: &SweepSetup) -> BTreeMap<String, f64> {
        let mut figures = BTreeMap::new();
        for (t, temperature) in setup.temperatures.iter().enumerate() {
            figures.insert(format!("temp_t{t}"), *temperature);
            for probe in vt_probes(setup).unwrap() {
                for f in 1..=VT_FRACTIONS {
                    figures.insert(format!("vt_{}_t{t}_f{f}", probe.key), (f as f64 + t as f64) * probe.load * 1e3);
                }
            }
        }
        figures
    }

    #[test]
    fn vt_tables_by_arc_edge_and_load() {
        let setup = setup("nand2_4", 0.75);
        let tables = vt_results(&setup, &vt_figures(&setup)).unwrap();
        assert_eq!(tables.tables.len(), 20);
        let table = tables.get("B", Edge::Fall, 400e-15).unwrap();
        assert_eq!(table.x.len(), 19);
        assert!((table.x[0] - 0.05).abs() < 1e-12 && (table.x[18] - 0.95).abs() < 1e-12);
        assert!((table.at(0.5, 150.0).unwrap() - 11.0 * 400e-12).abs() < 1e-20);
        assert!(tables.get("C", Edge::Fall, 400e-15).is_err());
        assert!(tables.get("B", Edge::Fall, 300e-15).is_err());
    }

    #[test]
    fn crossings_out_of_order_fail() {
        let setup = setup("inv_2", 1.0);
        let mut figures = vt_figures(&setup);
        figures.insert("vt_a_rise_l3_t1_f7".into(), 0.0);
        let error = vt_results(&setup, &figures).unwrap_err();
        assert!(error.message.contains("a_rise_l3 at 150 C crosses 35 %"), "{error}");
        figures.remove("vt_a_rise_l3_t1_f7");
        assert!(vt_results(&setup, &figures).unwrap_err().message.contains("vt_a_rise_l3_t1_f7"));
    }

    #[test]
    fn both_results_from_the_one_deck_figures() {
        let setup = setup("nand2_4", 0.75);
        let deck = sweep_deck(&setup).unwrap();
        let mut figures = iv_figures(&setup, &[("low_a1_b1", 6e-4), ("high_a0_b1", -4e-4), ("high_a1_b0", -5e-4)]);
        figures.extend(vt_figures(&setup));
        let mut names: Vec<&String> = deck.figures.iter().collect();
        names.sort();
        assert_eq!(names, figures.keys().collect::<Vec<_>>());

        let sweeps = sweep_results(&setup, &figures).unwrap();
        assert_eq!(sweeps.iv.held_high_vector, "A=0 B=1");
        assert_eq!(sweeps.vt.tables.len(), 20);
        assert_eq!(sweeps.candidates.len(), 3);

        let mut no_iv = figures.clone();
        no_iv.remove("iv_low_a1_b1_t0_p40");
        assert!(sweep_results(&setup, &no_iv).unwrap_err().message.contains("iv_low_a1_b1_t0_p40"));
        let mut no_vt = figures.clone();
        no_vt.remove("vt_b_fall_l4_t1_f19");
        assert!(sweep_results(&setup, &no_vt).unwrap_err().message.contains("vt_b_fall_l4_t1_f19"));
        let mut no_temperature = figures;
        no_temperature.remove("temp_t1");
        assert!(sweep_results(&setup, &no_temperature).unwrap_err().message.contains("temp_t1"));
    }
}
