// ---------------------------------------------------------------------------
// sweep.rs               Output I-V, resistance, capacitance and V-t sweeps
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::PathBuf;

use crate::kit::cells::{cell_spec, evaluate, ArcKind, CellSpec, InputVector};
use crate::kit::corner::{Library, Process};
use crate::spice::deck::{number, render, Deck};
use crate::spice::runner::figure;
use crate::kit::cells::HeldState;
use crate::kit::library::KitLibrary;
use crate::kit::netlist::CellNetlist;
use crate::kit::slew::SlewConvention;
use crate::measure::bench::{instance_nodes, level, pin_key, sweep_node, sweep_source};
use crate::measure::grid::log_axis;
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

/// V-t loads, and input table slews an arc spread over its kit index. The
/// ramp fits interpolate between slews: with four an arc, 23 ramp models of
/// the CI sample missed the delay bound between them, by up to -11.3 %, and
/// with seven, the kit's own index count, 11 (run AA of reports/ci.md).
pub const VT_LOADS: [f64; 5] = [5e-15, 20e-15, 100e-15, 400e-15, 1600e-15];
pub const VT_SLEW_COUNT: usize = 7;

/// fractions 5 to 95 %
pub const VT_FRACTIONS: usize = 19;

/// Transient settings. Crossing times moved by at most 1.18 ps from a 20 ps
/// maximum step over four slews of each arc of seven sample cells, where a 50 ps step
/// moved the 5 % crossing of a 1.5 ns input by 2.73 ps. Each load's window is
/// its share of the longest, and no less than 2 ns, after the input ramp ends.
pub const VT_RAMP_START: f64 = 50e-12;
pub const VT_TIME_STEP: f64 = 1e-12;
pub const VT_MAX_STEP: f64 = 30e-12;
pub const VT_STOP_TIME: f64 = 100e-9;
pub const VT_SHORTEST_STOP: f64 = 2e-9;

/// Times a V-t window may double until the output passes 95 % of its swing:
/// the windows were sized from hd inv_2, and ebufn_2 and nor2_1 at ss and
/// -40 C are about three times slower.
pub const VT_DOUBLINGS: usize = 3;

/// first window of a V-t load: its share of VT_STOP_TIME at the largest load
pub fn vt_stop_time(load: f64) -> f64 {
    let largest = VT_LOADS[VT_LOADS.len() - 1];
    (VT_STOP_TIME * load / largest).max(VT_SHORTEST_STOP)
}

/// stop time of each V-t load
pub fn vt_stop_times() -> Vec<f64> {
    VT_LOADS.iter().map(|&load| vt_stop_time(load)).collect()
}

/// Table slews spread geometrically from `first` to `last`, both ends exact.
pub fn vt_slews(first: f64, last: f64, count: usize) -> Result<Vec<f64>> {
    log_axis(first, last, count).map_err(|e| e.context("V-t slews"))
}

/// Forcing resistor of the output: closed for the I-V sweeps, open for .tf
/// and the transients; 1 uohm moves the forced voltage by under 1 nV and
/// 1 Pohm loads the free output by under 2 fA
pub const FORCE_CLOSED: f64 = 1e-6;
pub const FORCE_OPEN: f64 = 1e15;

/// A free disabled output leaks 1e-14 A per volt near its floating level, so
/// 1 Pohm to 0 V would move it 80 mV; it is left free through 1e21 ohm.
pub const FORCE_FREE: f64 = 1e21;

/// Disabled I-V solver settings; the floating levels of hd ebufn_2 at tt moved
/// by under 1 mV against 1e-21 S and 1e-20 A, and by up to 140 mV at 25 C
/// against the 1e-12 defaults
pub const DISABLED_GMIN: f64 = 1e-18;
pub const DISABLED_ABSTOL: f64 = 1e-16;

/// Capacitance biases, -0.5 vdd to 1.5 vdd in vdd/40 steps: the points of the
/// I-V table, which the holding subcircuit's charge table must cover. In
/// vdd/8 steps the straight capacitance between points put -1.73 mV on the
/// playback of hd inv_2 held high at tt_025C_1v80 (CI run at a46382e).
pub const CAPACITANCE_STEPS_PER_VDD: usize = 40;
pub const CAPACITANCE_STEPS_BELOW_ZERO: usize = 20;
pub const CAPACITANCE_POINTS: usize = 81;

/// Frequency of the capacitance, low enough for weakly held internal nodes to
/// follow the output: hd nor2_1 and ebufn_2 gave figures within 0.02 % of
/// those at 1 Hz at -40, 25 and 150 C, where 100 MHz read up to 42 % less.
pub const CAPACITANCE_FREQUENCY: f64 = 100.0;

/// Step of the second opinion, centred on mid-supply. The internal node of hd
/// nor2_1 held low gave 10 % less charge over a 1 ns window and settled by
/// 10 ns at tt; at ss and 25 C it gave 31 % less over 20 ns and came within
/// 1 % of the ac figure over 200 ns. A 20 ps maximum step moved its charge by
/// 0.7 %.
pub const STEP_SIZE: f64 = 0.02;
pub const STEP_START: f64 = 20e-12;
pub const STEP_RAMP: f64 = 20e-12;
pub const STEP_TIME_STEP: f64 = 0.2e-12;
pub const STEP_MAX_STEP: f64 = 20e-12;
pub const STEP_STOP: f64 = 200e-9;

/// step bias, the mid-supply capacitance bias
const STEP_BIAS_INDEX: usize = CAPACITANCE_STEPS_BELOW_ZERO + CAPACITANCE_STEPS_PER_VDD / 2;

/// step against ac limit
pub const STEP_LIMIT: f64 = 0.15;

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
    /// the process's model section as deck lines
    pub models: String,
    pub model_files: Vec<PathBuf>,
    pub slew: SlewConvention,
    pub spec: CellSpec,
    pub netlist: CellNetlist,
    /// V-t table slews of each combinational arc by related pin, s
    pub vt_slews: BTreeMap<String, Vec<f64>>,
}

impl SweepSetup {
    /// Supply and slew from the process's kit header, and the V-t slews from
    /// the kit index of each arc at the header corner, which both libraries ship.
    pub fn from_kit(kit: &KitLibrary, process: Process, cell: &str) -> Result<SweepSetup> {
        let header = kit.header(process)?;
        let models = kit.models(process)?;
        let spec = cell_spec(cell)?;
        let corner = kit.corner(process.header_corner())?;
        let mut slews = BTreeMap::new();
        for arc in spec.arcs.iter().filter(|arc| arc.kind == ArcKind::Combinational) {
            let index = kit.arc_index(&corner, cell, &arc.related_pin, None)?;
            let what = format!("{} {} {cell} from {}", kit.library.short(), corner.name(), arc.related_pin);
            let (Some(&first), Some(&last)) = (index.slews.first(), index.slews.last()) else {
                fail!("{what}: empty kit slew index")
            };
            slews.insert(arc.related_pin.clone(), vt_slews(first, last, VT_SLEW_COUNT).map_err(|e| e.context(&what))?);
        }
        Ok(SweepSetup {
            library: kit.library,
            process,
            vdd: header.vdd()?,
            temperatures: process.temperatures().to_vec(),
            models: models.lines.clone(),
            model_files: models.files.clone(),
            slew: header.slew()?,
            spec,
            netlist: kit.netlist(cell)?.clone(),
            vt_slews: slews,
        })
    }

    /// as in `hd tt inv_2`
    pub fn label(&self) -> String {
        format!("{} {} {}", self.library.short(), self.process.name(), self.spec.name)
    }

    /// the title, models, cell and its input sources that every deck of
    /// the cell renders first
    fn cell_fields(&self, title: String) -> Result<Vec<(&'static str, String)>> {
        let (input_sources, cell_instance) = cell_circuit(&self.spec, &self.netlist, &self.label())?;
        Ok(vec![
            ("title", title),
            ("models", self.models.clone()),
            ("cell_netlist", self.netlist.to_spice()),
            ("vdd", number(self.vdd)),
            ("input_sources", input_sources.join("\n")),
            ("cell_instance", cell_instance),
        ])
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
        self.choice_index()?;
        Ok(())
    }

    /// index of the choice temperature
    fn choice_index(&self) -> Result<usize> {
        match self.temperatures.iter().position(|&t| t == CHOICE_TEMPERATURE) {
            Some(t) => Ok(t),
            None => fail!("{}: temperatures {:?} lack {CHOICE_TEMPERATURE} C", self.label(), self.temperatures),
        }
    }

    /// I-V sweep voltages
    pub fn iv_voltages(&self) -> Vec<f64> {
        let step = self.vdd / IV_STEPS_PER_VDD as f64;
        (0..IV_POINTS).map(|k| IV_LOW_END * self.vdd + k as f64 * step).collect()
    }

    /// Capacitance biases, the I-V table's voltages; 0 V and vdd are exact
    /// grid points.
    pub fn capacitance_voltages(&self) -> Vec<f64> {
        // steps times vdd, then divided, so that 0, vdd/2 and vdd come out exact
        let steps = CAPACITANCE_STEPS_PER_VDD as f64;
        (0..CAPACITANCE_POINTS).map(|b| (b as f64 - CAPACITANCE_STEPS_BELOW_ZERO as f64) * self.vdd / steps).collect()
    }

}

/// The swept cell's instance, `xcell`, and its input sources: each input from
/// its own pwl source, the output on node `y`, the supplies on vdd and 0. The
/// V-t sweep and the ramp playback's reference deck drive a cell alike.
pub fn cell_circuit(spec: &CellSpec, netlist: &CellNetlist, label: &str) -> Result<(Vec<String>, String)> {
    let sources = spec.inputs.iter().map(|pin| format!("{:<10} {:<7} 0       dc 0 pwl(0 0)", sweep_source(pin), sweep_node(pin))).collect();
    let pin_node = |port: &str| {
        if port == spec.output {
            Some("y".to_string())
        } else {
            spec.inputs.iter().any(|pin| pin == port).then(|| sweep_node(port))
        }
    };
    let nodes = instance_nodes(&netlist.name, &netlist.ports, "vdd", "0", pin_node).map_err(|e| e.context(label))?;
    Ok((sources, format!("xcell {} {}", nodes.join(" "), netlist.name)))
}

/// level of one input
fn pin_level(setup: &SweepSetup, vector: &InputVector, pin: &str, what: &str) -> Result<f64> {
    match vector.iter().find(|(name, _)| name == pin) {
        Some((_, high)) => Ok(level(*high, setup.vdd)),
        None => fail!("{}: {what} gives no level for input {pin}", setup.label()),
    }
}

/// Values of a `compose` line. compose reads `-9e-1 -6.75e-1` as one
/// difference, so a negative value is put in parentheses.
fn number_list(values: &[f64]) -> String {
    let value = |v: f64| if v < 0.0 { format!("({})", number(v)) } else { number(v) };
    values.iter().map(|&v| value(v)).collect::<Vec<_>>().join(" ")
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

/// One disabled vector; its key and level name only the pins that the
/// three-state condition leaves free, as in `off_a0` and `A=0`.
#[derive(Clone, Debug, PartialEq)]
struct DisabledState {
    vector: InputVector,
    key: String,
    level: String,
}

fn disabled_states(setup: &SweepSetup) -> Result<Vec<DisabledState>> {
    let label = setup.label();
    let mut states: Vec<DisabledState> = Vec::new();
    for vector in &setup.spec.disabled {
        if setup.spec.output_of(vector).map_err(|e| e.context(&label))?.is_some() {
            fail!("{label}: disabled vector {} does not three-state the output", vector_label(vector));
        }
        let Some(condition) = &setup.spec.three_state else {
            fail!("{label}: disabled vectors without a three-state condition")
        };
        // a pin the condition names makes it fail to evaluate without that pin
        let free: InputVector = vector
            .iter()
            .filter(|(pin, _)| {
                let without: InputVector = vector.iter().filter(|(other, _)| other != pin).cloned().collect();
                evaluate(condition, &without).is_ok()
            })
            .cloned()
            .collect();
        let pins: Vec<String> = free.iter().map(|(pin, high)| format!("_{}{}", pin_key(pin), *high as u8)).collect();
        let state = DisabledState { vector: vector.clone(), key: format!("off{}", pins.concat()), level: vector_label(&free) };
        if states.iter().any(|other| other.key == state.key) {
            fail!("{label}: two disabled vectors share the key {}", state.key);
        }
        states.push(state);
    }
    Ok(states)
}

/// Held candidates, then disabled vectors: the loop order of the I-V and
/// capacitance analyses, with a name for messages.
fn output_states(setup: &SweepSetup) -> Result<Vec<(InputVector, String, String)>> {
    let mut states = Vec::new();
    for (_, vector, key) in iv_states(setup)? {
        states.push((vector, key.clone(), format!("held state {key}")));
    }
    for state in disabled_states(setup)? {
        states.push((state.vector, state.key.clone(), format!("disabled state {}", state.key)));
    }
    Ok(states)
}

/// output state levels in loop order
fn state_levels(setup: &SweepSetup, states: &[(InputVector, String, String)]) -> Result<Vec<String>> {
    let mut lines = Vec::new();
    for pin in &setup.spec.inputs {
        let mut levels = Vec::new();
        for (vector, _, name) in states {
            levels.push(pin_level(setup, vector, pin, name)?);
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
    let count = setup.temperatures.len();

    let mut tables = Vec::new();
    let mut resistances = Vec::new();
    for (_, _, key) in &states {
        tables.push(iv_table(setup, figures, key).map_err(in_cell)?);
        let column: Result<Vec<f64>> = (0..count).map(|t| figure(figures, &format!("rout_{key}_t{t}"))).collect();
        resistances.push(column.map_err(in_cell)?);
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

/// I-V table of one state key
fn iv_table(setup: &SweepSetup, figures: &BTreeMap<String, f64>, key: &str) -> Result<Table2> {
    let count = setup.temperatures.len();
    let mut values = vec![vec![0.0; count]; IV_POINTS];
    for t in 0..count {
        let points = figure(figures, &format!("iv_points_{key}_t{t}"))?;
        if points != IV_POINTS as f64 {
            fail!("{key} at t{t} swept {points} points, {IV_POINTS} expected");
        }
        for (k, row) in values.iter_mut().enumerate() {
            row[t] = figure(figures, &format!("iv_{key}_t{t}_p{k}"))?;
        }
    }
    Table2::new(setup.iv_voltages(), setup.temperatures.clone(), values)
}

// ---------------------------------------------------------------------------
// Disabled output
// ---------------------------------------------------------------------------

/// One disabled vector over (output voltage, temperature): current into the
/// output pin and output capacitance, with the floating level at each
/// temperature.
#[derive(Clone, Debug, PartialEq)]
pub struct DisabledOutput {
    /// as in `off_a0`
    pub key: String,
    /// as in `A=0`
    pub level: String,
    /// as in `A=0 TE_B=1`
    pub vector: String,
    pub iv: Table2,
    pub capacitance: Table2,
    pub floating: Vec<FloatingLevel>,
}

/// zero-current level at one temperature
#[derive(Clone, Debug, PartialEq)]
pub struct FloatingLevel {
    pub temperature: f64,
    pub voltage: f64,
    pub mid_current: f64,
    /// the free output's operating point
    pub free_voltage: f64,
}

/// The free output's operating point may lie one sweep step (Vdd/40) from the
/// table's zero crossing: the table interpolates straight between its points.
pub fn check_free_level(table_level: f64, free_level: f64, vdd: f64) -> Result<()> {
    let limit = vdd / IV_STEPS_PER_VDD as f64;
    if !(table_level.is_finite() && free_level.is_finite()) || (table_level - free_level).abs() > limit {
        fail!("the free output settles at {free_level} V and the table crosses zero at {table_level} V, more than {limit} V apart");
    }
    Ok(())
}

/// The one voltage where the current rises through zero, interpolated
/// linearly between sweep points.
pub fn floating_level(voltages: &[f64], currents: &[f64]) -> Result<f64> {
    if voltages.len() < 2 || voltages.len() != currents.len() {
        fail!("{} voltages against {} currents", voltages.len(), currents.len());
    }
    if voltages.iter().chain(currents).any(|v| !v.is_finite()) {
        fail!("a voltage or current is not finite");
    }
    let changes: Vec<usize> = (1..currents.len()).filter(|&k| (currents[k - 1] < 0.0) != (currents[k] < 0.0)).collect();
    let (first, last) = (voltages[0], voltages[voltages.len() - 1]);
    match changes[..] {
        [] => fail!("no zero crossing of the current between {first} and {last} V"),
        [k] if currents[k] < 0.0 => fail!("the current falls through zero between {} and {} V", voltages[k - 1], voltages[k]),
        [k] => {
            let (v0, v1, i0, i1) = (voltages[k - 1], voltages[k], currents[k - 1], currents[k]);
            Ok(v0 - i0 * (v1 - v0) / (i1 - i0))
        }
        _ => fail!("the current crosses zero {} times between {first} and {last} V", changes.len()),
    }
}

/// disabled results of `sweep_deck`
pub fn disabled_results(setup: &SweepSetup, figures: &BTreeMap<String, f64>) -> Result<Vec<DisabledOutput>> {
    let label = setup.label();
    let in_cell = |e: crate::Error| e.context(format!("{label} disabled output"));
    check_temperatures(setup, figures).map_err(in_cell)?;
    let mut outputs = Vec::new();
    for state in disabled_states(setup).map_err(in_cell)? {
        let in_state = |e: crate::Error| e.context(format!("{label} disabled output {}", state.level));
        let iv = iv_table(setup, figures, &state.key).map_err(in_state)?;
        let capacitance = capacitance_table(setup, figures, &state.key).map_err(in_state)?;
        let mut floating = Vec::new();
        for (t, &temperature) in setup.temperatures.iter().enumerate() {
            let currents: Vec<f64> = iv.values.iter().map(|row| row[t]).collect();
            let at = |e: crate::Error| e.context(format!("{label} disabled output {} at {temperature} C", state.level));
            let voltage = floating_level(&iv.x, &currents).map_err(at)?;
            let mid_current = iv.at(0.5 * setup.vdd, temperature).map_err(at)?;
            let free_voltage = figure(figures, &format!("free_{}_t{t}", state.key)).map_err(at)?;
            check_free_level(voltage, free_voltage, setup.vdd).map_err(at)?;
            floating.push(FloatingLevel { temperature, voltage, mid_current, free_voltage });
        }
        outputs.push(DisabledOutput {
            key: state.key,
            level: state.level,
            vector: vector_label(&state.vector),
            iv,
            capacitance,
            floating,
        });
    }
    Ok(outputs)
}

// ---------------------------------------------------------------------------
// Output capacitance
// ---------------------------------------------------------------------------

/// Output capacitance over (output voltage, temperature), of the chosen
/// vector of each held state.
#[derive(Clone, Debug, PartialEq)]
pub struct CapacitanceTables {
    pub held_high: Table2,
    pub held_low: Table2,
}

impl CapacitanceTables {
    pub fn table(&self, state: HeldState) -> &Table2 {
        match state {
            HeldState::Low => &self.held_low,
            HeldState::High => &self.held_high,
        }
    }
}

/// Biases as ngspice read them: echo prints six digits, so each must lie
/// within 1e-4 of a step of its written value.
fn check_biases(setup: &SweepSetup, figures: &BTreeMap<String, f64>) -> Result<()> {
    let points = figure(figures, "bias_points")?;
    if points != CAPACITANCE_POINTS as f64 {
        fail!("ngspice read {points} capacitance biases, {CAPACITANCE_POINTS} expected");
    }
    let limit = 1e-4 * setup.vdd / CAPACITANCE_STEPS_PER_VDD as f64;
    for (b, written) in setup.capacitance_voltages().iter().enumerate() {
        let read = figure(figures, &format!("bias_v{b}"))?;
        if !((read - written).abs() <= limit) {
            fail!("ngspice read capacitance bias v{b} as {read} V, {written} V written");
        }
    }
    Ok(())
}

/// capacitance table of one state key
fn capacitance_table(setup: &SweepSetup, figures: &BTreeMap<String, f64>, key: &str) -> Result<Table2> {
    check_biases(setup, figures)?;
    let count = setup.temperatures.len();
    let mut values = vec![vec![0.0; count]; CAPACITANCE_POINTS];
    let biases = setup.capacitance_voltages();
    let swing = |v: f64| v >= -1e-9 * setup.vdd && v <= setup.vdd * (1.0 + 1e-9);
    for (b, row) in values.iter_mut().enumerate() {
        for (t, value) in row.iter_mut().enumerate() {
            *value = figure(figures, &format!("cout_{key}_t{t}_v{b}"))?;
            // Past the rails a forward-biased junction may read non-positive
            // (hd buf_8 held low at -0.5 Vdd and -40 C gave -0.56 fF); the
            // holding model's charge stops short of such a bias.
            if !value.is_finite() || (swing(biases[b]) && !(*value > 0.0)) {
                fail!("cout_{key}_t{t}_v{b} = {value:e} F is not a positive capacitance");
            }
        }
    }
    Table2::new(setup.capacitance_voltages(), setup.temperatures.clone(), values)
}

/// capacitance of the chosen held vectors
pub fn capacitance_results(setup: &SweepSetup, figures: &BTreeMap<String, f64>, iv: &IvTables) -> Result<CapacitanceTables> {
    let label = setup.label();
    let in_cell = |e: crate::Error| e.context(format!("{label} capacitance"));
    check_temperatures(setup, figures).map_err(in_cell)?;
    let states = iv_states(setup).map_err(in_cell)?;
    let chosen = |state: HeldState, vector: &str| -> Result<Table2> {
        match states.iter().find(|(s, v, _)| *s == state && vector_label(v) == vector) {
            Some((_, _, key)) => capacitance_table(setup, figures, key).map_err(in_cell),
            None => fail!("{label} capacitance: no {} candidate {vector}", state.name()),
        }
    };
    Ok(CapacitanceTables {
        held_high: chosen(HeldState::High, &iv.held_high_vector)?,
        held_low: chosen(HeldState::Low, &iv.held_low_vector)?,
    })
}

/// Step charge against the ac figure at one output state, bias and
/// temperature.
#[derive(Clone, Debug, PartialEq)]
pub struct StepCheck {
    pub state: String,
    pub bias: f64,
    pub temperature: f64,
    pub step: f64,
    pub ac: f64,
    pub difference: f64,
}

/// The step point: the first disabled vector, else the first held-low
/// candidate, at mid-supply and the choice temperature. Its index is that
/// of the state in `output_states`.
fn step_point(setup: &SweepSetup) -> Result<(usize, String, String)> {
    let states = output_states(setup)?;
    let held = iv_states(setup)?.len();
    let index = if states.len() > held { held } else { 0 };
    let (vector, key, _) = &states[index];
    let name = if index == held { "disabled" } else { "held low" };
    Ok((index, key.clone(), format!("{name} {}", vector_label(vector))))
}

/// relative difference, step over ac
pub fn check_step(label: &str, step: f64, ac: f64) -> Result<f64> {
    if !(step.is_finite() && step > 0.0) {
        fail!("{label}: step charge capacitance {step:e} F is not positive");
    }
    if !(ac.is_finite() && ac > 0.0) {
        fail!("{label}: ac capacitance {ac:e} F is not positive");
    }
    let difference = step / ac - 1.0;
    if difference.abs() > STEP_LIMIT {
        fail!(
            "{label}: step charge capacitance {step:e} F differs from the ac capacitance {ac:e} F by {:+.1} %, limit {:.0} %",
            100.0 * difference,
            100.0 * STEP_LIMIT
        );
    }
    Ok(difference)
}

/// step result of `sweep_deck`
pub fn step_results(setup: &SweepSetup, figures: &BTreeMap<String, f64>) -> Result<StepCheck> {
    let label = setup.label();
    let in_cell = |e: crate::Error| e.context(format!("{label} step"));
    let (_, key, state) = step_point(setup).map_err(in_cell)?;
    let t = setup.choice_index()?;
    let bias = setup.capacitance_voltages()[STEP_BIAS_INDEX];
    let step = figure(figures, "step_capacitance").map_err(in_cell)?;
    let ac = figure(figures, &format!("cout_{key}_t{t}_v{STEP_BIAS_INDEX}")).map_err(in_cell)?;
    let temperature = setup.temperatures[t];
    let difference = check_step(&format!("{label} {state} at {bias} V and {temperature} C"), step, ac)?;
    Ok(StepCheck { state, bias, temperature, step, ac, difference })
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
    /// input table slew, s
    slew: f64,
    load: f64,
    input_rises: bool,
    side_inputs: InputVector,
    /// end of the input ramp and of the first window, s
    ramp_end: f64,
    stop: f64,
}

/// as in `a_rise_s2_l3`
fn probe_key(related_pin: &str, edge: Edge, s: usize, l: usize) -> String {
    format!("{}_{}_s{s}_l{l}", pin_key(related_pin), edge.name())
}

/// V-t slews of one arc, checked
fn arc_slews<'a>(setup: &'a SweepSetup, related_pin: &str) -> Result<&'a [f64]> {
    let label = setup.label();
    let Some(slews) = setup.vt_slews.get(related_pin) else {
        fail!("{label}: no V-t slews for the arc from {related_pin}")
    };
    if slews.len() != VT_SLEW_COUNT {
        fail!("{label}: {} V-t slews for the arc from {related_pin}, {VT_SLEW_COUNT} expected", slews.len());
    }
    if slews.iter().any(|s| !(s.is_finite() && *s > 0.0)) || slews.windows(2).any(|s| s[1] <= s[0]) {
        fail!("{label}: V-t slews {slews:?} of the arc from {related_pin} are not positive and increasing");
    }
    Ok(slews)
}

/// Combinational arcs only, in the deck's loop order of arc, output edge,
/// input slew and load; the three-state arcs of ebufn_2 need their own
/// starting conditions and are not swept here.
fn vt_probes(setup: &SweepSetup) -> Result<Vec<Probe>> {
    let mut probes = Vec::new();
    let mut pins: Vec<&str> = Vec::new();
    let stops = vt_stop_times();
    for arc in setup.spec.arcs.iter().filter(|arc| arc.kind == ArcKind::Combinational) {
        if pins.contains(&arc.related_pin.as_str()) {
            fail!("{}: two combinational arcs from pin {}", setup.label(), arc.related_pin);
        }
        pins.push(&arc.related_pin);
        let slews = arc_slews(setup, &arc.related_pin)?;
        for edge in [Edge::Rise, Edge::Fall] {
            for (s, &slew) in slews.iter().enumerate() {
                let ramp = setup.slew.full_ramp_from_table(slew);
                for (l, &load) in VT_LOADS.iter().enumerate() {
                    probes.push(Probe {
                        key: probe_key(&arc.related_pin, edge, s, l),
                        related_pin: arc.related_pin.clone(),
                        edge,
                        slew,
                        load,
                        input_rises: edge.across(arc.timing_sense) == Edge::Rise,
                        side_inputs: arc.side_inputs.clone(),
                        ramp_end: VT_RAMP_START + ramp,
                        stop: stops[l] + ramp,
                    });
                }
            }
        }
    }
    if probes.is_empty() {
        fail!("{}: no combinational arc to sweep", setup.label());
    }
    if let Some(pin) = setup.vt_slews.keys().find(|pin| !pins.contains(&pin.as_str())) {
        fail!("{}: V-t slews given for {pin}, which has no combinational arc", setup.label());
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

/// Related pins in probe order; the deck loops arc, output edge, slew and
/// load, and indexes its per-probe lists by a counter over those loops, so
/// the probes must come in exactly that order.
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
            for (s, &slew) in arc_slews(setup, arc)?.iter().enumerate() {
                for (l, &load) in VT_LOADS.iter().enumerate() {
                    expected.push((probe_key(arc, edge, s, l), slew, load));
                }
            }
        }
    }
    let found: Vec<(String, f64, f64)> = probes.iter().map(|p| (p.key.clone(), p.slew, p.load)).collect();
    if found != expected {
        let keys: Vec<&String> = probes.iter().map(|p| &p.key).collect();
        fail!("{}: probes {keys:?} are not in the deck's loop order", setup.label());
    }
    Ok(arcs.iter().map(|arc| pin_key(arc)).collect())
}

/// crossing times of one probe
#[derive(Clone, Debug, PartialEq)]
pub struct VtTable {
    pub related_pin: String,
    pub edge: Edge,
    /// input table slew, s
    pub slew: f64,
    pub load: f64,
    pub table: Table2,
}

/// The V-t tables of a cell: the grid of each arc and output edge, which the
/// sweep deck starts and the ramp grid refinement grows, and the direct runs
/// off the grid that the refinement read.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct VtTables {
    pub tables: Vec<VtTable>,
    pub checks: Vec<VtTable>,
}

fn find<'a>(tables: &'a [VtTable], related_pin: &str, edge: Edge, slew: f64, load: f64) -> Option<&'a VtTable> {
    tables.iter().find(|t| t.related_pin == related_pin && t.edge == edge && t.slew == slew && t.load == load)
}

impl VtTables {
    pub fn get(&self, related_pin: &str, edge: Edge, slew: f64, load: f64) -> Result<&Table2> {
        match find(&self.tables, related_pin, edge, slew, load) {
            Some(entry) => Ok(&entry.table),
            None => fail!("no V-t table for {related_pin} {} at slew {slew:e} s into {load:e} F", edge.name()),
        }
    }

    /// a direct run off the grid, if the refinement read one there
    pub fn check(&self, related_pin: &str, edge: Edge, slew: f64, load: f64) -> Option<&VtTable> {
        find(&self.checks, related_pin, edge, slew, load)
    }

    /// The slews of an arc over both edges, in increasing order.
    pub fn slews(&self, related_pin: &str) -> Result<Vec<f64>> {
        let mut slews: Vec<f64> = self.tables.iter().filter(|t| t.related_pin == related_pin).map(|t| t.slew).collect();
        slews.sort_by(f64::total_cmp);
        slews.dedup();
        if slews.is_empty() {
            fail!("no V-t tables for {related_pin}");
        }
        Ok(slews)
    }

    /// The loads and slews of one arc and output edge, each increasing; every
    /// load must hold a table at every slew.
    pub fn grid(&self, related_pin: &str, edge: Edge) -> Result<(Vec<f64>, Vec<f64>)> {
        let arc: Vec<&VtTable> = self.tables.iter().filter(|t| t.related_pin == related_pin && t.edge == edge).collect();
        let axis = |value: fn(&VtTable) -> f64| {
            let mut axis: Vec<f64> = arc.iter().map(|t| value(t)).collect();
            axis.sort_by(f64::total_cmp);
            axis.dedup();
            axis
        };
        let (loads, slews) = (axis(|t| t.load), axis(|t| t.slew));
        if loads.is_empty() {
            fail!("no V-t tables for {related_pin} {}", edge.name());
        }
        for &slew in &slews {
            for &load in &loads {
                self.get(related_pin, edge, slew, load)?;
            }
        }
        Ok((loads, slews))
    }

    /// a table of the grid, refused where the grid already holds one
    pub fn add(&mut self, table: VtTable) -> Result<()> {
        if find(&self.tables, &table.related_pin, table.edge, table.slew, table.load).is_some() {
            fail!("a second V-t table for {} {} at slew {:e} s into {:e} F", table.related_pin, table.edge.name(), table.slew, table.load);
        }
        self.tables.push(table);
        Ok(())
    }
}

/// fractions 0.05 to 0.95
pub fn vt_fractions() -> Vec<f64> {
    (1..=VT_FRACTIONS).map(|f| f as f64 / 20.0).collect()
}

/// The crossings of one probe at every temperature, which must rise with the
/// fraction.
fn probe_table(setup: &SweepSetup, probe: &Probe, figures: &BTreeMap<String, f64>) -> Result<VtTable> {
    let label = setup.label();
    let count = setup.temperatures.len();
    let mut values = vec![vec![0.0; count]; VT_FRACTIONS];
    for t in 0..count {
        for (f, row) in values.iter_mut().enumerate() {
            row[t] = figure(figures, &format!("vt_{}_t{t}_f{}", probe.key, f + 1))?;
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
    let table = Table2::new(vt_fractions(), setup.temperatures.clone(), values)?;
    Ok(VtTable { related_pin: probe.related_pin.clone(), edge: probe.edge, slew: probe.slew, load: probe.load, table })
}

/// V-t results of `sweep_deck`
pub fn vt_results(setup: &SweepSetup, figures: &BTreeMap<String, f64>) -> Result<VtTables> {
    let label = setup.label();
    let in_cell = |e: crate::Error| e.context(format!("{label} V-t"));
    check_temperatures(setup, figures).map_err(in_cell)?;
    let mut tables = Vec::new();
    for probe in vt_probes(setup).map_err(in_cell)? {
        tables.push(probe_table(setup, &probe, figures).map_err(in_cell)?);
    }
    Ok(VtTables { tables, checks: Vec::new() })
}

// ---------------------------------------------------------------------------
// V-t points
// ---------------------------------------------------------------------------

/// One arc, output edge, input table slew and load to run on its own.
#[derive(Clone, Debug, PartialEq)]
pub struct VtPoint {
    pub related_pin: String,
    pub edge: Edge,
    pub slew: f64,
    pub load: f64,
}

/// Probes of the points, keyed by their place in the list, as in `a_fall_k3`.
fn point_probes(setup: &SweepSetup, points: &[VtPoint]) -> Result<Vec<Probe>> {
    if points.is_empty() {
        fail!("{}: no V-t point to run", setup.label());
    }
    let mut probes = Vec::new();
    for (k, point) in points.iter().enumerate() {
        let Some(arc) = setup.spec.arcs.iter().find(|arc| arc.kind == ArcKind::Combinational && arc.related_pin == point.related_pin) else {
            fail!("{}: no combinational arc from {}", setup.label(), point.related_pin)
        };
        if !(point.slew.is_finite() && point.slew > 0.0 && point.load.is_finite() && point.load > 0.0) {
            fail!("{}: V-t point {k} at slew {:e} s into {:e} F is not a positive slew and load", setup.label(), point.slew, point.load);
        }
        let ramp = setup.slew.full_ramp_from_table(point.slew);
        probes.push(Probe {
            key: format!("{}_{}_k{k}", pin_key(&point.related_pin), point.edge.name()),
            related_pin: point.related_pin.clone(),
            edge: point.edge,
            slew: point.slew,
            load: point.load,
            input_rises: point.edge.across(arc.timing_sense) == Edge::Rise,
            side_inputs: arc.side_inputs.clone(),
            ramp_end: VT_RAMP_START + ramp,
            stop: vt_stop_time(point.load) + ramp,
        });
    }
    Ok(probes)
}

/// control lines of one probe, inside the temperature loop: the sweep deck's
/// V-t steps with the probe's values written out
fn point_lines(setup: &SweepSetup, probe: &Probe) -> Result<String> {
    let mut text = String::new();
    let (from, to) = if probe.input_rises { (0.0, setup.vdd) } else { (setup.vdd, 0.0) };
    let rises = probe.edge == Edge::Rise;
    let last_level = number(if rises { 19.0 * setup.vdd / 20.0 } else { setup.vdd / 20.0 });
    let ramp_end = number(probe.ramp_end);
    let w = &mut text;
    writeln!(w, "  * {} {}, slew {} s, {} F", probe.related_pin, probe.edge.name(), number(probe.slew), number(probe.load)).unwrap();
    for pin in &setup.spec.inputs {
        let (a, b) = if *pin == probe.related_pin {
            (from, to)
        } else {
            let level = pin_level(setup, &probe.side_inputs, pin, &format!("V-t point {}", probe.key))?;
            (level, level)
        };
        writeln!(w, "  compose wave values 0 {0} {1} {0} {2} {3}", number(a), number(VT_RAMP_START), ramp_end, number(b)).unwrap();
        writeln!(w, "  alter @{}[pwl] = wave", sweep_source(pin)).unwrap();
    }
    writeln!(w, "  alter cload = {}", number(probe.load)).unwrap();
    let (beyond, short) = if rises { (">", "<") } else { ("<", ">") };
    writeln!(w, "  stop when v(y) {beyond} {last_level} when time > {ramp_end}").unwrap();
    let tran = format!("tran {} $&vt_stop 0 {}", number(VT_TIME_STEP), number(VT_MAX_STEP));
    writeln!(w, "  let vt_stop = {}\n  let longer = 0\n  {tran}", number(probe.stop)).unwrap();
    writeln!(w, "  let final = v(y)[length(v(y)) - 1]").unwrap();
    writeln!(w, "  while final {short} {last_level} and longer < {VT_DOUBLINGS}").unwrap();
    writeln!(w, "    destroy all\n    let vt_stop = vt_stop * 2\n    let longer = longer + 1").unwrap();
    writeln!(w, "    {tran}\n    let final = v(y)[length(v(y)) - 1]\n  end").unwrap();
    let level = if rises { "f" } else { "(20 - f)" };
    writeln!(w, "  let f = 1\n  while f < 20").unwrap();
    writeln!(w, "    let level = {level} * {} / 20", number(setup.vdd)).unwrap();
    writeln!(w, "    let crossing = 0\n    unlet crossing").unwrap();
    writeln!(
        w,
        "    meas tran crossing trig v({}) val={} cross=1 targ v(y) val=$&level cross=1 > /dev/null",
        sweep_node(&probe.related_pin),
        number(0.5 * setup.vdd)
    )
    .unwrap();
    writeln!(w, "    echo \"vt_{}_{{$tname}}_f$&f = $&crossing\"", probe.key).unwrap();
    writeln!(w, "    let f = f + 1\n  end").unwrap();
    writeln!(w, "  destroy all\n  delete all\n  tran {0} {0}\n  destroy all", number(VT_TIME_STEP)).unwrap();
    Ok(text)
}

/// One deck of V-t points of a cell, every temperature of its process looped
/// inside; `name` sets it apart from the other decks of the cell.
pub fn vt_points_deck(setup: &SweepSetup, points: &[VtPoint], name: &str) -> Result<Deck> {
    setup.check()?;
    let probes = point_probes(setup, points)?;
    let mut figures = Vec::new();
    for t in 0..setup.temperatures.len() {
        figures.push(format!("temp_t{t}"));
        for probe in &probes {
            figures.extend((1..=VT_FRACTIONS).map(|f| format!("vt_{}_t{t}_f{f}", probe.key)));
        }
    }
    let mut lines = String::new();
    for probe in &probes {
        lines += &point_lines(setup, probe)?;
    }
    let mut fields = setup.cell_fields(format!("swank V-t points {} {name}", setup.label()))?;
    fields.extend([
        ("first_load", number(VT_LOADS[0])),
        ("ramp_start", number(VT_RAMP_START)),
        ("vt_doublings", VT_DOUBLINGS.to_string()),
        ("temperatures", temperature_list(&setup.temperatures)),
        ("points", lines.trim_end().to_string()),
    ]);
    let text = render("vt_points", &fields)?;
    Ok(Deck { name: setup.deck_name(&format!("vt_points_{name}")), text, includes: setup.model_files.clone(), figures })
}

/// the tables of `vt_points_deck`, in the order of its points
pub fn vt_points_results(setup: &SweepSetup, points: &[VtPoint], figures: &BTreeMap<String, f64>) -> Result<Vec<VtTable>> {
    let label = setup.label();
    let in_cell = |e: crate::Error| e.context(format!("{label} V-t points"));
    check_temperatures(setup, figures).map_err(in_cell)?;
    point_probes(setup, points).map_err(in_cell)?.iter().map(|probe| probe_table(setup, probe, figures).map_err(in_cell)).collect()
}

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

/// One deck a library, process and cell, with one model load: one cell
/// instance serves every analysis, its inputs and load set by `alter`.
pub fn sweep_deck(setup: &SweepSetup) -> Result<Deck> {
    setup.check()?;
    let states = iv_states(setup)?;
    let outputs = output_states(setup)?;
    let probes = vt_probes(setup)?;
    let mut figures = vec!["bias_points".to_string()];
    figures.extend((0..CAPACITANCE_POINTS).map(|b| format!("bias_v{b}")));
    for t in 0..setup.temperatures.len() {
        figures.push(format!("temp_t{t}"));
        for (_, key, _) in &outputs {
            figures.push(format!("iv_points_{key}_t{t}"));
            figures.extend((0..IV_POINTS).map(|k| format!("iv_{key}_t{t}_p{k}")));
        }
        for state in disabled_states(setup)? {
            figures.push(format!("free_{}_t{t}", state.key));
        }
        for (_, _, key) in &states {
            figures.push(format!("rout_{key}_t{t}"));
        }
        for (_, key, _) in &outputs {
            figures.extend((0..CAPACITANCE_POINTS).map(|b| format!("cout_{key}_t{t}_v{b}")));
        }
        for probe in &probes {
            figures.extend((1..=VT_FRACTIONS).map(|f| format!("vt_{}_t{t}_f{f}", probe.key)));
        }
    }
    figures.push("step_capacitance".to_string());

    let voltages = setup.iv_voltages();
    let held_keys: Vec<&str> = states.iter().map(|(_, _, key)| key.as_str()).collect();
    let output_keys: Vec<&str> = outputs.iter().map(|(_, key, _)| key.as_str()).collect();
    let (step_state, _, _) = step_point(setup)?;
    let step_bias = setup.capacitance_voltages()[STEP_BIAS_INDEX];
    let (step_from, step_to) = (step_bias - 0.5 * STEP_SIZE, step_bias + 0.5 * STEP_SIZE);
    let pins: Vec<String> = setup.spec.inputs.iter().map(|pin| pin_key(pin)).collect();
    let mut fields = setup.cell_fields(format!("swank sweeps {}", setup.label()))?;
    fields.extend([
        ("closed", number(FORCE_CLOSED)),
        ("open", number(FORCE_OPEN)),
        ("free", number(FORCE_FREE)),
        ("first_load", number(VT_LOADS[0])),
        ("state_levels", state_levels(setup, &outputs)?.join("\n")),
        ("probe_levels", probe_levels(setup, &probes)?.join("\n")),
        ("loads", number_list(&VT_LOADS)),
        ("temperatures", temperature_list(&setup.temperatures)),
        ("held_states", held_keys.join(" ")),
        ("output_states", output_keys.join(" ")),
        ("held_count", states.len().to_string()),
        ("disabled_gmin", number(DISABLED_GMIN)),
        ("disabled_abstol", number(DISABLED_ABSTOL)),
        ("biases", number_list(&setup.capacitance_voltages())),
        ("bias_count", CAPACITANCE_POINTS.to_string()),
        ("ac_frequency", number(CAPACITANCE_FREQUENCY)),
        ("step_temperature", setup.choice_index()?.to_string()),
        ("step_state", step_state.to_string()),
        ("step_size", number(STEP_SIZE)),
        ("step_from", number(step_from)),
        ("step_to", number(step_to)),
        ("step_start", number(STEP_START)),
        ("step_end", number(STEP_START + STEP_RAMP)),
        ("step_time_step", number(STEP_TIME_STEP)),
        ("step_stop", number(STEP_STOP)),
        ("step_max_step", number(STEP_MAX_STEP)),
        ("pins", pins.join(" ")),
        ("sweep_start", number(voltages[0])),
        ("sweep_stop", number((IV_LOW_END + ((IV_POINTS - 1) / IV_STEPS_PER_VDD) as f64) * setup.vdd)),
        ("sweep_step", number(setup.vdd / IV_STEPS_PER_VDD as f64)),
        ("arcs", probe_arcs(setup, &probes)?.join(" ")),
        ("slew_count", VT_SLEW_COUNT.to_string()),
        ("load_count", VT_LOADS.len().to_string()),
        ("ramp_start", number(VT_RAMP_START)),
        ("ramp_ends", number_list(&probes.iter().map(|p| p.ramp_end).collect::<Vec<_>>())),
        ("time_step", number(VT_TIME_STEP)),
        ("stops", number_list(&probes.iter().map(|p| p.stop).collect::<Vec<_>>())),
        ("max_step", number(VT_MAX_STEP)),
        ("vt_doublings", VT_DOUBLINGS.to_string()),
        ("input_half", number(0.5 * setup.vdd)),
    ]);
    let text = render("sweeps", &fields)?;
    Ok(Deck { name: setup.deck_name("sweeps"), text, includes: setup.model_files.clone(), figures })
}

/// sweeps of one cell
#[derive(Clone, Debug, PartialEq)]
pub struct Sweeps {
    pub iv: IvTables,
    pub output_resistance: OutputResistances,
    pub candidates: Vec<Candidate>,
    pub capacitance: CapacitanceTables,
    pub disabled: Vec<DisabledOutput>,
    pub step: StepCheck,
    pub vt: VtTables,
}

pub fn sweep_results(setup: &SweepSetup, figures: &BTreeMap<String, f64>) -> Result<Sweeps> {
    let (iv, output_resistance, candidates) = iv_results(setup, figures)?;
    let capacitance = capacitance_results(setup, figures, &iv)?;
    let disabled = disabled_results(setup, figures)?;
    let step = step_results(setup, figures)?;
    let vt = vt_results(setup, figures)?;
    Ok(Sweeps { iv, output_resistance, candidates, capacitance, disabled, step, vt })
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
            models: ".lib /models/sky130.lib.spice tt".to_string(),
            model_files: vec![],
            slew: SlewConvention::new(derate, 20.0, 80.0).unwrap(),
            netlist: CellNetlist { name: format!("sky130_fd_sc_hdll__{cell}"), ports, devices: vec![] },
            vt_slews: test_slews(&spec),
            spec,
        }
    }

    /// A from 10 ps to 10 ns, B from 20 ps to 1.28 ns, in even ratios
    fn test_slews(spec: &CellSpec) -> BTreeMap<String, Vec<f64>> {
        let mut slews = BTreeMap::new();
        for arc in spec.arcs.iter().filter(|arc| arc.kind == ArcKind::Combinational) {
            let axis = match arc.related_pin.as_str() {
                "A" => vt_slews(10e-12, 10e-9, VT_SLEW_COUNT).unwrap(),
                _ => vt_slews(20e-12, 1.28e-9, VT_SLEW_COUNT).unwrap(),
            };
            slews.insert(arc.related_pin.clone(), axis);
        }
        slews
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

    /// Disabled currents rising straight through zero at 0.3 V, plus 0.6 V a
    /// disabled vector and 0.1 V a temperature; capacitance of 1 fF a state
    /// in loop order, 0.1 fF each vdd/8 of bias and 0.5 fF a temperature, and
    /// a step figure equal to the ac figure at its point.
    fn capacitance_and_disabled_figures(setup: &SweepSetup) -> BTreeMap<String, f64> {
        let mut figures = BTreeMap::new();
        figures.insert("bias_points".to_string(), CAPACITANCE_POINTS as f64);
        for (b, bias) in setup.capacitance_voltages().iter().enumerate() {
            figures.insert(format!("bias_v{b}"), *bias);
        }
        for t in 0..setup.temperatures.len() {
            for (d, state) in disabled_states(setup).unwrap().iter().enumerate() {
                let (key, floating) = (&state.key, 0.3 + 0.6 * d as f64 + 0.1 * t as f64);
                figures.insert(format!("free_{key}_t{t}"), floating + 0.01);
                figures.insert(format!("iv_points_{key}_t{t}"), IV_POINTS as f64);
                for (k, v) in setup.iv_voltages().iter().enumerate() {
                    figures.insert(format!("iv_{key}_t{t}_p{k}"), 1e-11 * (1.0 + t as f64) * (v - floating));
                }
            }
            for (s, (_, key, _)) in output_states(setup).unwrap().iter().enumerate() {
                for b in 0..CAPACITANCE_POINTS {
                    let eighths = 8.0 * b as f64 / CAPACITANCE_STEPS_PER_VDD as f64;
                    figures.insert(format!("cout_{key}_t{t}_v{b}"), (1.0 + s as f64 + 0.1 * eighths + 0.5 * t as f64) * 1e-15);
                }
            }
        }
        let (_, key, _) = step_point(setup).unwrap();
        let ac = figures[&format!("cout_{key}_t{}_v{STEP_BIAS_INDEX}", setup.choice_index().unwrap())];
        figures.insert("step_capacitance".into(), ac);
        figures
    }

    #[test]
    fn deck_holds_every_candidate_and_probe() {
        let setup = setup("nand2_4", 1.0);
        let deck = sweep_deck(&setup).unwrap();
        assert_eq!(deck.name, "sweeps_hdll_tt_nand2_4");
        assert_eq!(deck.figures.len(), 1 + CAPACITANCE_POINTS + 2 * (1 + 3 * (1 + IV_POINTS + 1 + CAPACITANCE_POINTS) + 2 * 2 * VT_SLEW_COUNT * 5 * VT_FRACTIONS) + 1);
        deck.check().unwrap();
        let text = &deck.text;
        assert!(text.starts_with("swank sweeps hdll tt nand2_4\n* ----"), "{text}");
        assert_eq!(text.matches("\n.lib ").count(), 1);
        assert!(text.contains("\n.lib /models/sky130.lib.spice tt\n"));
        assert!(text.contains("\ncompose loads values 5e-15 2e-14 1e-13 4e-13 1.6e-12\n"), "{text}");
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
        assert_eq!(text.matches("foreach s low_a1_b1 high_a0_b1 high_a1_b0\n").count(), 3);
        let biases = number_list(&setup.capacitance_voltages());
        assert!(biases.starts_with("(-9e-1) (-8.55") && biases.ends_with(" 2.7e0") && biases.matches(' ').count() == 80, "{biases}");
        assert!(text.contains(&format!("\ncompose biases values {biases}\n")), "{text}");
        assert!(text.contains("\n    while b < 81\n"));
        assert!(text.contains("\n      ac lin 1 1e2 1e2\n"));
        assert!(text.contains("\n    if k = 3\n      option gmin = 1e-18\n      option abstol = 1e-16\n"));
        // held low A=1 B=1 at 0.9 V and 25 C
        assert!(text.contains("\n  if ti = 0\n"));
        assert!(text.contains("let from = level_{$pin}[0]\n"));
        assert!(text.contains("\n    compose wave values 0 8.9e-1 2e-11 8.9e-1 4e-11 9.1e-1\n"), "{text}");
        assert!(text.contains("(v(out) - 8.9e-1) / 2e-2\n"));
        // a V-t window doubles at most three times while the output has not passed 95 % of its swing
        assert!(text.contains("let last_level = (rises[j] * 19 + (1 - rises[j])) * 1.8e0 / 20\n"), "{text}");
        assert!(text.contains("(final > last_level)) > 0 and longer < 3\n"), "{text}");
        assert_eq!(text.matches("let vt_stop = vt_stop * 2\n").count(), 1);
        // each transient stops past 95 % and past its input ramp, and a pause left pending is taken
        assert!(text.contains("\n            stop when v(y) > $&last_level when time > $&ramp_end\n"), "{text}");
        assert!(text.contains("\n            stop when v(y) < $&last_level when time > $&ramp_end\n"), "{text}");
        assert!(text.contains("\n          delete all\n          tran 1e-12 1e-12\n          destroy all\n          let l = l + 1\n"), "{text}");
        assert_eq!(text.matches("tran 1e-12 $&vt_stop 0 3e-11\n").count(), 2);
    }

    #[test]
    fn disabled_vectors_follow_the_held_candidates() {
        let setup = setup("ebufn_2", 1.0);
        let deck = sweep_deck(&setup).unwrap();
        deck.check().unwrap();
        let text = &deck.text;
        assert_eq!(text.matches("foreach s low_a0_te_b0 high_a1_te_b0 off_a0 off_a1\n").count(), 2);
        assert_eq!(text.matches("foreach s low_a0_te_b0 high_a1_te_b0\n").count(), 1);
        assert!(text.contains("\ncompose level_a values 0e0 1.8e0 0e0 1.8e0\n"));
        assert!(text.contains("\ncompose level_te_b values 0e0 0e0 1.8e0 1.8e0\n"));
        assert!(text.contains("\n    if k = 2\n"));
        // the step runs on the first disabled vector
        assert!(text.contains("let from = level_{$pin}[2]\n"));
        assert!(deck.figures.contains(&"iv_off_a1_t1_p80".to_string()));
        assert!(deck.figures.contains(&"cout_off_a0_t1_v80".to_string()));
        assert!(!deck.figures.contains(&"cout_off_a0_t1_v81".to_string()));
        assert!(!deck.figures.contains(&"rout_off_a0_t0".to_string()));

        let states = disabled_states(&setup).unwrap();
        let names: Vec<(&str, &str)> = states.iter().map(|s| (s.key.as_str(), s.level.as_str())).collect();
        assert_eq!(names, [("off_a0", "A=0"), ("off_a1", "A=1")]);
        assert!(disabled_states(&self::setup("nor2_1", 1.0)).unwrap().is_empty());
        assert_eq!(step_point(&self::setup("nor2_1", 1.0)).unwrap().2, "held low A=1 B=0");
    }

    #[test]
    fn disabled_vector_that_drives_the_output_fails() {
        let mut driving = setup("ebufn_2", 1.0);
        driving.spec.disabled[1] = vec![("A".into(), true), ("TE_B".into(), false)];
        let error = sweep_deck(&driving).unwrap_err();
        assert!(error.message.contains("ebufn_2") && error.message.contains("A=1 TE_B=0 does not three-state"), "{error}");

        let mut two_state = setup("inv_2", 1.0);
        two_state.spec.disabled = vec![vec![("A".into(), true)]];
        assert!(sweep_deck(&two_state).unwrap_err().message.contains("does not three-state"));

        let mut same_key = setup("ebufn_2", 1.0);
        same_key.spec.disabled[1] = same_key.spec.disabled[0].clone();
        assert!(sweep_deck(&same_key).unwrap_err().message.contains("share the key off_a0"));
    }

    #[test]
    fn deck_without_the_choice_temperature_fails() {
        let mut setup = setup("inv_2", 1.0);
        setup.temperatures = vec![24.0, 150.0];
        let error = sweep_deck(&setup).unwrap_err();
        assert!(error.message.contains("hdll tt inv_2") && error.message.contains("lack 25 C"), "{error}");
    }

    #[test]
    fn sweep_reaches_both_ends() {
        let voltages = setup("inv_2", 1.0).iv_voltages();
        assert_eq!(voltages.len(), 81);
        assert!((voltages[0] + 0.9).abs() < 1e-12 && (voltages[80] - 2.7).abs() < 1e-12);
        assert!((voltages[20]).abs() < 1e-12 && (voltages[60] - 1.8).abs() < 1e-12);
    }

    #[test]
    fn capacitance_biases_span_the_iv_table() {
        for vdd in [1.44, 1.6, 1.8, 1.95] {
            let mut setup = setup("inv_2", 1.0);
            setup.vdd = vdd;
            let (biases, iv) = (setup.capacitance_voltages(), setup.iv_voltages());
            assert_eq!(biases.len(), IV_POINTS);
            let last = CAPACITANCE_POINTS - 1;
            assert!((biases[0] - iv[0]).abs() < 1e-12 && (biases[last] - iv[IV_POINTS - 1]).abs() < 1e-12, "{vdd} V: {biases:?}");
            assert!(biases.windows(2).all(|b| (b[1] - b[0] - vdd / 40.0).abs() < 1e-12), "{vdd} V: {biases:?}");
            assert!(biases.iter().zip(&iv).all(|(b, v)| (b - v).abs() < 1e-12), "{vdd} V: the I-V points");
            // the rails are exact grid points, and the step sits at mid-supply
            assert_eq!((biases[20], biases[60]), (0.0, vdd));
            assert_eq!(biases[STEP_BIAS_INDEX], 0.5 * vdd);
        }
    }

    #[test]
    fn negative_compose_values_are_parenthesised() {
        assert_eq!(number_list(&[-0.9, -0.225, 0.0, 1.8]), "(-9e-1) (-2.25e-1) 0e0 1.8e0");
        assert_eq!(number_list(&[5e-15, 2e-14]), "5e-15 2e-14");
    }

    #[test]
    fn biases_read_by_ngspice_are_checked() {
        // a step at 1.8 V is 45 mV, so the limit is 4.5 uV
        let setup = setup("ebufn_2", 1.0);
        let mut figures = iv_figures(&setup, &[("low_a0_te_b0", 6e-4), ("high_a1_te_b0", -4e-4)]);
        figures.extend(vt_figures(&setup));
        figures.extend(capacitance_and_disabled_figures(&setup));
        sweep_results(&setup, &figures).unwrap();
        for shift in [4.4e-6, -4.4e-6] {
            let mut near = figures.clone();
            near.insert("bias_v0".into(), -0.9 + shift);
            sweep_results(&setup, &near).unwrap();
        }
        for shift in [4.6e-6, -4.6e-6] {
            let mut off = figures.clone();
            off.insert("bias_v0".into(), -0.9 + shift);
            let error = sweep_results(&setup, &off).unwrap_err();
            assert!(error.message.contains("hdll tt ebufn_2") && error.message.contains("bias v0"), "{error}");
        }

        // compose reading the four negative biases as one difference
        let mut garbled = figures.clone();
        garbled.insert("bias_points".into(), 14.0);
        assert!(sweep_results(&setup, &garbled).unwrap_err().message.contains("read 14 capacitance biases, 81 expected"));
        let mut missing = figures.clone();
        missing.remove("bias_v16");
        assert!(sweep_results(&setup, &missing).unwrap_err().message.contains("bias_v16"));
        let mut not_a_number = figures;
        not_a_number.insert("bias_v3".into(), f64::NAN);
        assert!(sweep_results(&setup, &not_a_number).unwrap_err().message.contains("bias v3"));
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
    fn weaker_held_low_vector_is_chosen_in_both_orders() {
        let setup = setup("nor2_1", 1.0);
        let mut extra = capacitance_and_disabled_figures(&setup);
        extra.extend(vt_figures(&setup));
        for (first, second, chosen, other) in [(4e-4, 5e-4, "A=1 B=0", "A=0 B=1"), (5e-4, 4e-4, "A=0 B=1", "A=1 B=0")] {
            let mut figures = iv_figures(&setup, &[("low_a1_b0", first), ("low_a0_b1", second), ("high_a0_b0", -3e-4)]);
            figures.extend(extra.clone());
            let sweeps = sweep_results(&setup, &figures).unwrap();
            assert_eq!(sweeps.iv.held_low_vector, chosen);
            assert_eq!(sweeps.iv.held_high_vector, "A=0 B=0");
            let mid = sweeps.iv.held_low.at(0.9, 25.0).unwrap();
            assert!((mid - 4e-4).abs() < 1e-15, "{mid}");
            let picked: Vec<(&str, bool)> = sweeps.candidates.iter().map(|c| (c.vector.as_str(), c.chosen)).collect();
            assert!(picked.contains(&(chosen, true)) && picked.contains(&(other, false)), "{picked:?}");
            assert!((sweeps.output_resistance.held_low[0] - (0.9 / 4e-4 + 2.0)).abs() < 1e-9);
            // capacitance of the chosen vector: 1 fF a state in loop order, low_a1_b0 first, and 0 V the fifth bias
            let state = if chosen == "A=1 B=0" { 0.0 } else { 1.0 };
            let c = sweeps.capacitance.held_low.at(0.0, 25.0).unwrap();
            assert!((c - (1.4 + state) * 1e-15).abs() < 1e-27, "{c:e}");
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
        assert!(error.message.contains("arc a_rise_s0_l0") && error.message.contains("input B"), "{error}");
    }

    #[test]
    fn probes_out_of_loop_order_fail() {
        let setup = setup("nand2_4", 1.0);
        let mut probes = vt_probes(&setup).unwrap();
        assert_eq!(probe_arcs(&setup, &probes).unwrap(), vec!["a", "b"]);
        // two loads, then the last load of one slew and the first of the next
        for (first, second) in [(3, 4), (4, 5)] {
            probes.swap(first, second);
            assert!(probe_arcs(&setup, &probes).unwrap_err().message.contains("loop order"));
            probes.swap(first, second);
        }
        // a probe whose slew is not its arc's slew of that place
        let mut wrong_slew = probes.clone();
        wrong_slew[7].slew = 110e-12;
        assert!(probe_arcs(&setup, &wrong_slew).unwrap_err().message.contains("loop order"));
        probes.pop();
        assert!(probe_arcs(&setup, &probes).is_err());
    }

    #[test]
    fn probes_come_in_the_decks_loop_order() {
        let setup = setup("nand2_4", 1.0);
        let deck = sweep_deck(&setup).unwrap();
        let text = &deck.text;

        // the V-t loops nest arc, output edge, slew and load, one counter over all
        let vt = &text[text.find("\n  let j = 0\n").unwrap()..];
        let loops: Vec<&str> = vt.lines().map(str::trim).filter(|l| l.starts_with("foreach") || l.starts_with("while")).take(5).collect();
        assert_eq!(loops, ["foreach arc a b", "foreach edge rise fall", "while si < 7", "while l < 5", "foreach pin a b"]);
        assert!(vt.contains("\n          set p = \"{$arc}_{$edge}_{$sname}_l$&l\"\n"), "{vt}");
        assert!(vt.contains("\n          let j = j + 1\n        end\n        let si = si + 1\n"), "{vt}");

        // the lists indexed by that counter, probe by probe
        let probes = vt_probes(&setup).unwrap();
        assert_eq!(probes.len(), 2 * 2 * VT_SLEW_COUNT * VT_LOADS.len());
        let mut keys = Vec::new();
        let (mut ramp_ends, mut stops) = (Vec::new(), Vec::new());
        for pin in ["A", "B"] {
            for edge in ["rise", "fall"] {
                for (s, slew) in setup.vt_slews[pin].iter().enumerate() {
                    for (l, stop) in vt_stop_times().iter().enumerate() {
                        keys.push(format!("{}_{edge}_s{s}_l{l}", pin.to_lowercase()));
                        ramp_ends.push(VT_RAMP_START + slew / 0.6);
                        stops.push(stop + slew / 0.6);
                    }
                }
            }
        }
        assert_eq!(probes.iter().map(|p| p.key.clone()).collect::<Vec<_>>(), keys);
        assert!(text.contains(&format!("\ncompose ramp_ends values {}\n", number_list(&ramp_ends))), "{text}");
        assert!(text.contains(&format!("\ncompose stops values {}\n", number_list(&stops))), "{text}");
        // B at 1.28 ns into 1600 fF: a 2.133 ns ramp after a 100 ns window
        let last = stops.len() - 1;
        assert!((stops[last] - (100e-9 + 1.28e-9 / 0.6)).abs() < 1e-21 && (stops[0] - (2e-9 + 10e-12 / 0.6)).abs() < 1e-21);
        for f in [1, VT_FRACTIONS] {
            let names: Vec<String> = keys.iter().map(|key| format!("vt_{key}_t1_f{f}")).collect();
            let found: Vec<String> = deck.figures.iter().filter(|name| name.starts_with("vt_") && name.ends_with(&format!("_t1_f{f}"))).cloned().collect();
            assert_eq!(found, names);
        }
    }

    #[test]
    fn vt_ramp_follows_the_slew_convention() {
        // hdll derate 0.75: at 100 ps, 20-80 % of 75 ps, a 125 ps straight ramp from 50 ps
        let setup = setup("nand2_4", 0.75);
        let deck = sweep_deck(&setup).unwrap();
        deck.check().unwrap();
        let probes = vt_probes(&setup).unwrap();
        let a_rise_s1 = probes.iter().find(|p| p.key == "a_rise_s2_l0").unwrap();
        assert!((a_rise_s1.slew - 100e-12).abs() < 1e-24, "{a_rise_s1:?}");
        assert!((a_rise_s1.ramp_end - 175e-12).abs() < 1e-24, "{a_rise_s1:?}");
        assert!((a_rise_s1.stop - 2.125e-9).abs() < 1e-24, "{a_rise_s1:?}");
        let b_fall_s3 = probes.iter().find(|p| p.key == "b_fall_s6_l4").unwrap();
        assert!((b_fall_s3.ramp_end - (50e-12 + 1.6e-9)).abs() < 1e-24 && (b_fall_s3.stop - 101.6e-9).abs() < 1e-22, "{b_fall_s3:?}");
        assert!(deck.text.contains("compose wave values 0 $&from 5e-11 $&from 0 $&to\n            let wave[4] = ramp_ends[j]\n"));

        // a falls, then b falls, over seven slews and five loads each
        let block = VT_SLEW_COUNT * VT_LOADS.len();
        let (high, low) = (vec!["1.8e0"; block].join(" "), vec!["0e0"; block].join(" "));
        let from_a = format!("compose from_a values {high} {low} {high} {high}\n");
        let to_a = format!("compose to_a values {low} {high} {high} {high}\n");
        let from_b = format!("compose from_b values {high} {high} {high} {low}\n");
        let to_b = format!("compose to_b values {high} {high} {low} {high}\n");
        for line in [from_a, to_a, from_b, to_b] {
            assert!(deck.text.contains(&line), "{line}");
        }
        let (ones, zeros) = (vec!["1"; block].join(" "), vec!["0"; block].join(" "));
        assert!(deck.text.contains(&format!("\ncompose rises values {ones} {zeros} {ones} {zeros}\n")));
        assert!(deck.text.contains("\ncompose loads values 5e-15 2e-14 1e-13 4e-13 1.6e-12\n"));
        assert!(deck.text.contains("\n  foreach arc a b\n"));

        // hd derate 1.0: at 100 ps a 166.7 ps ramp, and a buffer's input rises with its output
        let hd = self::setup("buf_8", 1.0);
        let hd_probes = vt_probes(&hd).unwrap();
        let hd_s1 = hd_probes.iter().find(|p| p.key == "a_rise_s2_l2").unwrap();
        assert!((hd_s1.ramp_end - (VT_RAMP_START + 100e-12 / 0.6)).abs() < 1e-22, "{hd_s1:?}");
        let hd_deck = sweep_deck(&hd).unwrap();
        let zeros = vec!["0e0"; block].join(" ");
        let highs = vec!["1.8e0"; block].join(" ");
        assert!(hd_deck.text.contains(&format!("\ncompose from_a values {zeros} {highs}\n")), "{}", hd_deck.text);
    }

    #[test]
    fn three_state_arcs_are_left_out() {
        let deck = sweep_deck(&setup("ebufn_2", 1.0)).unwrap();
        assert!(!deck.text.contains("te_b_rise"));
        assert!(deck.text.contains("\n  foreach arc a\n"), "{}", deck.text);
        assert!(deck.text.contains("\nxcell in_a in_te_b 0 0 vdd vdd y sky130_fd_sc_hdll__ebufn_2\n"));
        assert!(deck.text.contains(&format!("\ncompose from_te_b values {}\n", ["0e0"; 2 * VT_SLEW_COUNT * 5].join(" "))));
    }

    /// crossings of (f + t) times 1 ps a femtofarad, plus the slew
    fn vt_figures(setup: &SweepSetup) -> BTreeMap<String, f64> {
        let mut figures = BTreeMap::new();
        for (t, temperature) in setup.temperatures.iter().enumerate() {
            figures.insert(format!("temp_t{t}"), *temperature);
            for probe in vt_probes(setup).unwrap() {
                for f in 1..=VT_FRACTIONS {
                    figures.insert(format!("vt_{}_t{t}_f{f}", probe.key), (f as f64 + t as f64) * probe.load * 1e3 + probe.slew);
                }
            }
        }
        figures
    }

    #[test]
    fn vt_tables_by_arc_edge_slew_and_load() {
        let setup = setup("nand2_4", 0.75);
        let tables = vt_results(&setup, &vt_figures(&setup)).unwrap();
        assert_eq!(tables.tables.len(), 2 * 2 * VT_SLEW_COUNT * VT_LOADS.len());
        let b4 = setup.vt_slews["B"][4];
        assert!((b4 - 320e-12).abs() < 1e-21);
        let table = tables.get("B", Edge::Fall, b4, 400e-15).unwrap();
        assert_eq!(table.x.len(), 19);
        assert!((table.x[0] - 0.05).abs() < 1e-12 && (table.x[18] - 0.95).abs() < 1e-12);
        assert!((table.at(0.5, 150.0).unwrap() - (11.0 * 400e-12 + b4)).abs() < 1e-20);
        assert!(tables.get("C", Edge::Fall, b4, 400e-15).is_err());
        assert!(tables.get("B", Edge::Fall, b4, 300e-15).is_err());
        assert!(tables.get("B", Edge::Fall, 100e-12, 400e-15).unwrap_err().message.contains("slew 1e-10 s"));
        assert_eq!(tables.slews("A").unwrap(), setup.vt_slews["A"]);

        // each arc's own slews in increasing order
        assert_eq!(tables.slews("B").unwrap(), setup.vt_slews["B"]);
        assert!((setup.vt_slews["B"][2] - 80e-12).abs() < 1e-22 && setup.vt_slews["B"][6] == 1.28e-9);
        assert!(tables.slews("C").unwrap_err().message.contains("no V-t tables for C"));
        let mut reversed = tables.clone();
        reversed.tables.reverse();
        assert_eq!(reversed.slews("B").unwrap(), setup.vt_slews["B"]);
        // each edge's grid, and a grid that lacks one slew and load fails
        let (loads, slews) = tables.grid("A", Edge::Rise).unwrap();
        assert_eq!((loads, slews), (VT_LOADS.to_vec(), setup.vt_slews["A"].clone()));
        let mut gap = tables.clone();
        let a6 = setup.vt_slews["A"][6];
        gap.tables.retain(|t| !(t.related_pin == "A" && t.edge == Edge::Rise && t.slew == a6 && t.load == 20e-15));
        assert!(gap.grid("A", Edge::Rise).unwrap_err().message.contains("no V-t table for A rise at slew 1e-8 s into 2e-14 F"));
        assert!(gap.grid("A", Edge::Fall).is_ok() && gap.grid("B", Edge::Rise).is_ok());
        assert!(gap.grid("C", Edge::Rise).unwrap_err().message.contains("no V-t tables for C rise"));
        // a point added off the grid leaves a gap until its row and column are whole
        let mut grown = tables.clone();
        let mut added = grown.tables[0].clone();
        added.load = 10e-15;
        grown.add(added.clone()).unwrap();
        assert!(grown.grid(&added.related_pin, added.edge).is_err());
        assert!(grown.add(added).unwrap_err().message.contains("a second V-t table"));
        // the slews of an arc over both edges
        let mut one_edge = tables;
        let mut extra = one_edge.tables[0].clone();
        extra.slew = 15e-12;
        one_edge.add(extra).unwrap();
        assert_eq!(one_edge.slews(&one_edge.tables[0].related_pin.clone()).unwrap().len(), VT_SLEW_COUNT + 1);
    }

    #[test]
    fn missing_figure_of_one_slew_fails() {
        let setup = setup("nand2_4", 1.0);
        let figures = vt_figures(&setup);
        for key in ["vt_a_rise_s2_l1_t0_f5", "vt_b_fall_s0_l4_t1_f19", "vt_a_fall_s3_l0_t1_f1"] {
            let mut missing = figures.clone();
            assert!(missing.remove(key).is_some(), "{key}");
            let error = vt_results(&setup, &missing).unwrap_err();
            assert!(error.message.contains("hdll tt nand2_4 V-t") && error.message.contains(key), "{error}");
        }
    }

    #[test]
    fn crossings_out_of_order_fail() {
        let setup = setup("inv_2", 1.0);
        let mut figures = vt_figures(&setup);
        figures.insert("vt_a_rise_s2_l3_t1_f7".into(), 0.0);
        let error = vt_results(&setup, &figures).unwrap_err();
        assert!(error.message.contains("a_rise_s2_l3 at 150 C crosses 35 %"), "{error}");
        figures.remove("vt_a_rise_s2_l3_t1_f7");
        assert!(vt_results(&setup, &figures).unwrap_err().message.contains("vt_a_rise_s2_l3_t1_f7"));
    }

    #[test]
    fn vt_slews_ends_and_limits() {
        let slews = vt_slews(10e-12, 1.5e-9, 4).unwrap();
        assert_eq!(slews.len(), 4);
        assert_eq!((slews[0], slews[3]), (10e-12, 1.5e-9));
        // a ratio of 150 ^ (1/3) between neighbours
        let ratio = 150f64.powf(1.0 / 3.0);
        assert!(slews.windows(2).all(|s| (s[1] / s[0] - ratio).abs() < 1e-12), "{slews:?}");
        let two = vt_slews(10e-12, 5e-9, 2).unwrap();
        assert_eq!(two, [10e-12, 5e-9]);

        for (first, last) in [(0.0, 1e-9), (-1e-12, 1e-9), (1e-9, 1e-9), (1e-9, 1e-11), (f64::NAN, 1e-9), (1e-11, f64::INFINITY), (1e-11, f64::NAN)] {
            let error = vt_slews(first, last, 4).unwrap_err();
            assert!(error.message.starts_with("V-t slews"), "{first:e} {last:e}: {error}");
        }
        assert!(vt_slews(10e-12, 1.5e-9, 1).is_err());
        assert!(vt_slews(10e-12, 1.5e-9, 0).is_err());
    }

    #[test]
    fn arcs_without_their_slews_fail() {
        let mut missing = setup("nand2_4", 1.0);
        missing.vt_slews.remove("B");
        assert!(sweep_deck(&missing).unwrap_err().message.contains("no V-t slews for the arc from B"));

        let mut three = setup("nand2_4", 1.0);
        three.vt_slews.get_mut("A").unwrap().pop();
        assert!(sweep_deck(&three).unwrap_err().message.contains(&format!("{} V-t slews for the arc from A, {VT_SLEW_COUNT} expected", VT_SLEW_COUNT - 1)));

        let good = vt_slews(10e-12, 10e-9, VT_SLEW_COUNT).unwrap();
        let garble = |k: usize, value: f64| {
            let mut axis = good.clone();
            axis[k] = value;
            axis
        };
        for bad in [garble(2, good[1]), garble(0, good[1] * 2.0), garble(0, 0.0), garble(VT_SLEW_COUNT - 1, f64::NAN)] {
            let mut unordered = setup("nand2_4", 1.0);
            unordered.vt_slews.insert("A".into(), bad.clone());
            assert!(sweep_deck(&unordered).unwrap_err().message.contains("are not positive and increasing"), "{bad:?}");
        }

        // the three-state arc of ebufn_2 takes no V-t slews
        let mut extra = setup("ebufn_2", 1.0);
        extra.vt_slews.insert("TE_B".into(), good.clone());
        assert!(sweep_deck(&extra).unwrap_err().message.contains("V-t slews given for TE_B"));
    }

    #[test]
    fn both_results_from_the_one_deck_figures() {
        let setup = setup("nand2_4", 0.75);
        let deck = sweep_deck(&setup).unwrap();
        let mut figures = iv_figures(&setup, &[("low_a1_b1", 6e-4), ("high_a0_b1", -4e-4), ("high_a1_b0", -5e-4)]);
        figures.extend(vt_figures(&setup));
        figures.extend(capacitance_and_disabled_figures(&setup));
        let mut names: Vec<&String> = deck.figures.iter().collect();
        names.sort();
        assert_eq!(names, figures.keys().collect::<Vec<_>>());

        let sweeps = sweep_results(&setup, &figures).unwrap();
        assert_eq!(sweeps.iv.held_high_vector, "A=0 B=1");
        assert_eq!(sweeps.vt.tables.len(), 2 * 2 * VT_SLEW_COUNT * VT_LOADS.len());
        assert_eq!(sweeps.candidates.len(), 3);
        assert!(sweeps.disabled.is_empty());
        // held high A=0 B=1 is the second state in loop order, and 1.8 V the thirteenth bias
        assert!((sweeps.capacitance.held_high.at(1.8, 150.0).unwrap() - 3.7e-15).abs() < 1e-27);
        assert!((sweeps.capacitance.held_high.at(-0.9, 25.0).unwrap() - 2e-15).abs() < 1e-27);
        assert!((sweeps.capacitance.held_high.at(2.7, 25.0).unwrap() - 3.6e-15).abs() < 1e-27);
        assert_eq!(sweeps.step.state, "held low A=1 B=1");
        assert_eq!(sweeps.step.bias, 0.9);
        assert!((sweeps.step.ac - 1.8e-15).abs() < 1e-27 && sweeps.step.difference == 0.0, "{:?}", sweeps.step);

        let mut no_capacitance = figures.clone();
        no_capacitance.remove("cout_high_a0_b1_t1_v3");
        assert!(sweep_results(&setup, &no_capacitance).unwrap_err().message.contains("cout_high_a0_b1_t1_v3"));
        // at 0 V, the lowest bias of the swing, a negative figure fails; at -0.5 Vdd it is kept
        let mut negative_capacitance = figures.clone();
        negative_capacitance.insert(format!("cout_low_a1_b1_t0_v{CAPACITANCE_STEPS_BELOW_ZERO}"), -1e-16);
        assert!(sweep_results(&setup, &negative_capacitance).unwrap_err().message.contains("not a positive capacitance"));
        let mut forward_biased = figures.clone();
        forward_biased.insert("cout_low_a1_b1_t0_v0".into(), -1e-16);
        assert!(sweep_results(&setup, &forward_biased).is_ok());
        let mut no_step = figures.clone();
        no_step.remove("step_capacitance");
        assert!(sweep_results(&setup, &no_step).unwrap_err().message.contains("step_capacitance"));

        let mut no_iv = figures.clone();
        no_iv.remove("iv_low_a1_b1_t0_p40");
        assert!(sweep_results(&setup, &no_iv).unwrap_err().message.contains("iv_low_a1_b1_t0_p40"));
        let mut no_vt = figures.clone();
        no_vt.remove("vt_b_fall_s3_l4_t1_f19");
        assert!(sweep_results(&setup, &no_vt).unwrap_err().message.contains("vt_b_fall_s3_l4_t1_f19"));
        let mut no_temperature = figures;
        no_temperature.remove("temp_t1");
        assert!(sweep_results(&setup, &no_temperature).unwrap_err().message.contains("temp_t1"));
    }

    #[test]
    fn disabled_tables_and_floating_levels() {
        let setup = setup("ebufn_2", 1.0);
        let mut figures = iv_figures(&setup, &[("low_a0_te_b0", 6e-4), ("high_a1_te_b0", -4e-4)]);
        figures.extend(vt_figures(&setup));
        figures.extend(capacitance_and_disabled_figures(&setup));
        let sweeps = sweep_results(&setup, &figures).unwrap();
        assert_eq!(sweeps.disabled.len(), 2);
        let off = &sweeps.disabled[1];
        assert_eq!((off.key.as_str(), off.level.as_str(), off.vector.as_str()), ("off_a1", "A=1", "A=1 TE_B=1"));
        assert_eq!(off.iv.x.len(), IV_POINTS);
        assert_eq!(off.capacitance.x, setup.capacitance_voltages());
        // 0.3 + 0.6 + 0.1 V at 150 C, and 2e-11 A/V from it at 0.9 V
        let hot = &off.floating[1];
        assert!((hot.voltage - 1.0).abs() < 1e-12 && hot.temperature == 150.0, "{hot:?}");
        assert!((hot.mid_current - 2e-11 * (0.9 - 1.0)).abs() < 1e-24, "{hot:?}");
        assert!((sweeps.disabled[0].floating[0].voltage - 0.3).abs() < 1e-12);
        // the step runs on A=0 TE_B=1, the third state in loop order
        assert_eq!(sweeps.step.state, "disabled A=0 TE_B=1");
        assert!((sweeps.step.ac - 3.8e-15).abs() < 1e-27, "{:?}", sweeps.step);

        // A=1 at 150 C pushed below zero everywhere
        let mut never = figures.clone();
        for k in 0..IV_POINTS {
            never.insert(format!("iv_off_a1_t1_p{k}"), -1e-12);
        }
        let error = sweep_results(&setup, &never).unwrap_err();
        let message = &error.message;
        assert!(message.contains("hdll tt ebufn_2 disabled output A=1 at 150 C") && message.contains("no zero crossing"), "{message}");

        let mut missing = figures.clone();
        missing.remove("iv_off_a0_t0_p7");
        let error = sweep_results(&setup, &missing).unwrap_err();
        assert!(error.message.contains("disabled output A=0") && error.message.contains("iv_off_a0_t0_p7"), "{error}");

        // the free output 10 mV above the crossing is kept; its figure missing, or 50 mV off, fails
        assert!((off.floating[0].free_voltage - (off.floating[0].voltage + 0.01)).abs() < 1e-12);
        let mut no_free = figures.clone();
        no_free.remove("free_off_a1_t1");
        assert!(sweep_results(&setup, &no_free).unwrap_err().message.contains("free_off_a1_t1"));
        let mut far = figures;
        far.insert("free_off_a1_t1".to_string(), 1.05);
        let error = sweep_results(&setup, &far).unwrap_err();
        assert!(error.message.contains("A=1 at 150 C") && error.message.contains("free output settles at 1.05 V"), "{error}");
    }

    #[test]
    fn free_level_check_just_past_its_limit_both_ways() {
        // one sweep step at 1.8 V is 45 mV
        check_free_level(0.5, 0.5449, 1.8).unwrap();
        check_free_level(0.5449, 0.5, 1.8).unwrap();
        assert!(check_free_level(0.5, 0.5451, 1.8).is_err());
        assert!(check_free_level(0.5451, 0.5, 1.8).is_err());
        assert!(check_free_level(0.5, f64::NAN, 1.8).is_err());
    }

    #[test]
    fn floating_level_limits() {
        let voltages = [0.0, 1.0, 2.0, 3.0];
        // -3 to 1 pA between 1 and 2 V: three quarters of the way
        assert!((floating_level(&voltages, &[-4.0, -3.0, 1.0, 2.0]).unwrap() - 1.75).abs() < 1e-12);
        assert!((floating_level(&voltages, &[-4.0, -3.0, 0.0, 2.0]).unwrap() - 2.0).abs() < 1e-12);
        assert!(floating_level(&voltages, &[1.0, 2.0, 3.0, 4.0]).unwrap_err().message.contains("no zero crossing"));
        assert!(floating_level(&voltages, &[-4.0, -3.0, -2.0, -1.0]).unwrap_err().message.contains("no zero crossing"));
        assert!(floating_level(&voltages, &[2.0, 1.0, -1.0, -2.0]).unwrap_err().message.contains("falls through zero"));
        assert!(floating_level(&voltages, &[-1.0, 1.0, -1.0, 1.0]).unwrap_err().message.contains("3 times"));
        assert!(floating_level(&voltages, &[-1.0, f64::NAN, 1.0, 2.0]).is_err());
        assert!(floating_level(&voltages, &[-1.0, 1.0]).is_err());
    }

    #[test]
    fn step_check_holds_its_limit_both_ways() {
        let ac = 2e-15;
        for factor in [1.0 + STEP_LIMIT - 1e-6, 1.0 - STEP_LIMIT + 1e-6] {
            let difference = check_step("hd tt inv_2", factor * ac, ac).unwrap();
            assert!((difference - (factor - 1.0)).abs() < 1e-12);
        }
        for factor in [1.0 + STEP_LIMIT + 1e-6, 1.0 - STEP_LIMIT - 1e-6, 2.0, 0.5] {
            let error = check_step("hd tt inv_2 held low A=1", factor * ac, ac).unwrap_err();
            assert!(error.message.contains("hd tt inv_2 held low A=1") && error.message.contains("2e-15 F"), "{error}");
            assert!(error.message.contains(&format!("{:e} F", factor * ac)), "{error}");
        }
        for (step, ac) in [(0.0, 1e-15), (1e-15, -1e-15), (f64::NAN, 1e-15), (1e-15, f64::INFINITY)] {
            assert!(check_step("x", step, ac).is_err());
        }
    }

    #[test]
    fn step_past_the_limit_fails_the_results() {
        let setup = setup("ebufn_2", 1.0);
        let mut figures = iv_figures(&setup, &[("low_a0_te_b0", 6e-4), ("high_a1_te_b0", -4e-4)]);
        figures.extend(vt_figures(&setup));
        figures.extend(capacitance_and_disabled_figures(&setup));
        figures.insert("step_capacitance".into(), 7.6e-15);
        let error = sweep_results(&setup, &figures).unwrap_err();
        let message = &error.message;
        assert!(message.contains("hdll tt ebufn_2 disabled A=0 TE_B=1 at 0.9 V and 25 C"), "{message}");
        assert!(message.contains("7.6e-15 F") && message.contains("3.8e-15 F"), "{message}");
    }
}
