// ---------------------------------------------------------------------------
// case.rs                Named holding cases on a coupled ladder
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write;
use std::fs;
use std::path::{Path, PathBuf};

use crate::error::IoPath;
use crate::fit::model::held_models;
use crate::kit::cells::{cell_spec, CellSpec, HeldState, InputVector};
use crate::kit::corner::{Corner, Library};
use crate::kit::netlist::{load_cells, parse_cell, CellNetlist};
use crate::kit::Kit;
use crate::measure::bench::{instance_nodes, level, pin_key, Edge};
use crate::measure::sweep::{vector_label, CapacitanceTables, IvTables};
use crate::playback::{AGGRESSOR_CELL, EDGE_RAMP, EDGE_START, GLITCH_BOUND};
use crate::spice::deck::{number, render, Deck};
use crate::spice::runner::{figure, Runner};
use crate::table::Table2;
use crate::write::subckt::table_subckt;
use crate::{fail, Error, Result};

// ---------------------------------------------------------------------------
// Settings
// ---------------------------------------------------------------------------

/// the deck of every case

/// receiver at both far ends
pub const RECEIVER_CELL: &str = "inv_2";

/// the design's share of the glitch bound for the ladder, N against 2N
pub const LADDER_SHARE: f64 = 0.5e-3;

/// Transient window and steps. The glitches of the named cases peak between
/// 0.35 and 0.59 ns, faulted or not, and steps of 0.25 ps moved no peak by
/// more than 0.01 mV.
pub const STOP_TIME: f64 = 10e-9;
pub const PRINT_STEP: f64 = 1e-12;
pub const MAX_STEP: f64 = 1e-12;

/// aggressor settled at the window end, share of vdd
pub const SETTLED: f64 = 0.01;

/// thresholds of the aggressor ramp, share of vdd
pub const RAMP_LOW: f64 = 0.2;
pub const RAMP_HIGH: f64 = 0.8;

/// keys of one case, each required but the last
const KEYS: [&str; 14] = [
    "name",
    "library",
    "corner",
    "victim",
    "held",
    "victim_inputs",
    "aggressor",
    "aggressor_edge",
    "receiver",
    "line_resistance_ohm",
    "line_ground_capacitance_ff",
    "coupling_capacitance_ff",
    "sections",
    "reference_netlist",
];

// ---------------------------------------------------------------------------
// Cases
// ---------------------------------------------------------------------------

/// Totals of each of the two lines and the coupling between them.
#[derive(Clone, Debug, PartialEq)]
pub struct Ladder {
    pub resistance: f64,
    pub ground_capacitance: f64,
    pub coupling_capacitance: f64,
    pub sections: usize,
}

/// One held victim under one aggressor edge.
#[derive(Clone, Debug, PartialEq)]
pub struct Case {
    pub name: String,
    pub library: Library,
    pub corner: Corner,
    /// short name, as nand2_4
    pub victim: String,
    pub held: HeldState,
    pub victim_inputs: InputVector,
    pub aggressor: String,
    /// output edge of the aggressor driver
    pub aggressor_edge: Edge,
    pub receiver: String,
    pub ladder: Ladder,
    /// transistor victim of the reference deck in place of the kit's
    pub reference_netlist: Option<PathBuf>,
    /// the case file
    pub file: PathBuf,
}

fn text_of(case: &toml::Table, key: &str) -> Result<String> {
    match case.get(key) {
        Some(toml::Value::String(text)) if !text.trim().is_empty() => Ok(text.clone()),
        Some(other) => fail!("{key} = {other} is not a text"),
        None => fail!("{key} is missing"),
    }
}

/// positive and finite; an integer is taken as a number too
fn number_of(case: &toml::Table, key: &str) -> Result<f64> {
    let value = match case.get(key) {
        Some(toml::Value::Float(value)) => *value,
        Some(toml::Value::Integer(value)) => *value as f64,
        Some(other) => fail!("{key} = {other} is not a number"),
        None => fail!("{key} is missing"),
    };
    if !(value.is_finite() && value > 0.0) {
        fail!("{key} = {value} is not a positive number");
    }
    Ok(value)
}

/// as in `A=0 B=1`
fn parse_vector(text: &str) -> Result<InputVector> {
    let mut vector = InputVector::new();
    for word in text.split_whitespace() {
        let parsed = match word.split_once('=') {
            Some((pin, "0")) if !pin.is_empty() => (pin.to_string(), false),
            Some((pin, "1")) if !pin.is_empty() => (pin.to_string(), true),
            _ => fail!("victim_inputs {text:?}: {word:?} is not PIN=0 or PIN=1"),
        };
        if vector.iter().any(|(pin, _)| *pin == parsed.0) {
            fail!("victim_inputs {text:?} gives {} twice", parsed.0);
        }
        vector.push(parsed);
    }
    Ok(vector)
}

/// one [[case]] table
fn parse_case(case: &toml::Table, root: &Path, file: &Path) -> Result<Case> {
    if let Some(key) = case.keys().find(|key| !KEYS.contains(&key.as_str())) {
        fail!("unknown key {key}");
    }
    let name = text_of(case, "name")?;
    let in_case = |e: Error| e.context(format!("case {name}"));
    let library = Library::from_name(&text_of(case, "library")?).map_err(in_case)?;
    let corner = Corner::parse(library, &text_of(case, "corner")?).map_err(in_case)?;

    // victim and its held vector
    let victim = text_of(case, "victim").map_err(in_case)?;
    let spec = cell_spec(&victim).map_err(in_case)?;
    let held = match text_of(case, "held").map_err(in_case)?.as_str() {
        "high" => HeldState::High,
        "low" => HeldState::Low,
        other => return Err(in_case(Error::new(format!("held = {other:?} is neither high nor low")))),
    };
    let given = parse_vector(&text_of(case, "victim_inputs").map_err(in_case)?).map_err(in_case)?;
    let victim_inputs = held_vector(&spec, held, &given).map_err(in_case)?;

    // aggressor and receiver of the design
    let aggressor = text_of(case, "aggressor").map_err(in_case)?;
    if aggressor != AGGRESSOR_CELL {
        fail!("case {name}: aggressor {aggressor} is not {AGGRESSOR_CELL}, the aggressor of every holding playback");
    }
    let aggressor_edge = match text_of(case, "aggressor_edge").map_err(in_case)?.as_str() {
        "rise" => Edge::Rise,
        "fall" => Edge::Fall,
        other => return Err(in_case(Error::new(format!("aggressor_edge = {other:?} is neither rise nor fall")))),
    };
    let receiver = text_of(case, "receiver").map_err(in_case)?;
    if receiver != RECEIVER_CELL {
        fail!("case {name}: receiver {receiver} is not {RECEIVER_CELL}, the receiver of every playback");
    }

    // ladder
    let sections = match case.get("sections") {
        Some(toml::Value::Integer(n)) if *n >= 1 => *n as usize,
        Some(other) => fail!("case {name}: sections = {other} is not a whole number of at least 1"),
        None => fail!("case {name}: sections is missing"),
    };
    let ladder = Ladder {
        resistance: number_of(case, "line_resistance_ohm").map_err(in_case)?,
        ground_capacitance: 1e-15 * number_of(case, "line_ground_capacitance_ff").map_err(in_case)?,
        coupling_capacitance: 1e-15 * number_of(case, "coupling_capacitance_ff").map_err(in_case)?,
        sections,
    };
    let reference_netlist = match case.get("reference_netlist") {
        None => None,
        Some(_) => Some(root.join(text_of(case, "reference_netlist").map_err(in_case)?)),
    };
    Ok(Case {
        name,
        library,
        corner,
        victim,
        held,
        victim_inputs,
        aggressor,
        aggressor_edge,
        receiver,
        ladder,
        reference_netlist,
        file: file.to_path_buf(),
    })
}

/// the spec's candidate that the given vector names
fn held_vector(spec: &CellSpec, held: HeldState, given: &InputVector) -> Result<InputVector> {
    let candidates = match held {
        HeldState::High => &spec.held_high,
        HeldState::Low => &spec.held_low,
    };
    let same = |candidate: &InputVector| candidate.len() == given.len() && candidate.iter().all(|pin| given.contains(pin));
    match candidates.iter().find(|candidate| same(candidate)) {
        Some(candidate) => Ok(candidate.clone()),
        None => {
            let names: Vec<String> = candidates.iter().map(vector_label).collect();
            fail!("victim_inputs {} is not a {} vector of {} ({})", vector_label(given), held.name(), spec.name, names.join(" or "))
        }
    }
}

/// Cases of a file; a path in it is taken from `root`, the project folder.
pub fn parse_cases(text: &str, root: &Path, file: &Path) -> Result<Vec<Case>> {
    let in_file = |e: Error| e.context(file.display());
    let document: toml::Table = text.parse().map_err(|e: toml::de::Error| in_file(Error::new(e.to_string().trim_end().to_string())))?;
    if let Some(key) = document.keys().find(|key| *key != "case") {
        return Err(in_file(Error::new(format!("unknown key {key}, the file holds [[case]] tables only"))));
    }
    let list = match document.get("case") {
        Some(toml::Value::Array(list)) if !list.is_empty() => list,
        _ => return Err(in_file(Error::new("no [[case]] table".to_string()))),
    };
    let mut cases: Vec<Case> = Vec::new();
    for (k, entry) in list.iter().enumerate() {
        let toml::Value::Table(table) = entry else { return Err(in_file(Error::new(format!("case {} is not a table", k + 1)))) };
        let case = parse_case(table, root, file).map_err(|e| in_file(e.context(format!("[[case]] {}", k + 1))))?;
        if cases.iter().any(|other| other.name == case.name) {
            return Err(in_file(Error::new(format!("case {} is named twice", case.name))));
        }
        cases.push(case);
    }
    Ok(cases)
}

pub fn read_cases(file: &Path, root: &Path) -> Result<Vec<Case>> {
    let text = fs::read_to_string(file).at(file)?;
    parse_cases(&text, root, file)
}

/// The cases named, in the order given; none named keeps every case.
pub fn select(cases: &[Case], names: &[String], file: &Path) -> Result<Vec<Case>> {
    if names.is_empty() {
        return Ok(cases.to_vec());
    }
    let mut chosen = Vec::new();
    for name in names {
        match cases.iter().find(|case| &case.name == name) {
            Some(case) => chosen.push(case.clone()),
            None => {
                let known: Vec<&str> = cases.iter().map(|case| case.name.as_str()).collect();
                fail!("{}: no case {name} (cases: {})", file.display(), known.join(", "))
            }
        }
    }
    Ok(chosen)
}

// ---------------------------------------------------------------------------
// Victim tables
// ---------------------------------------------------------------------------

const VOLTAGE_AXIS: &str = "output_voltage_V";
const TEMPERATURE_AXIS: &str = "temperature_C";

/// one CSV of `Table2::to_csv`
pub fn read_table(path: &Path, value_name: &str) -> Result<Table2> {
    let text = fs::read_to_string(path).at(path)?;
    Table2::from_csv(&text, VOLTAGE_AXIS, TEMPERATURE_AXIS, value_name).map_err(|e| e.context(path.display()))
}

/// folder of the victim's tables
pub fn table_folder(build: &Path, case: &Case) -> PathBuf {
    build.join("tables").join(case.library.short()).join(case.corner.process.name()).join(&case.victim)
}

/// The held tables of the victim. The run chose each held vector and the
/// tables do not name it, so the case's own vector labels its state and the
/// spec's candidates label the other.
pub fn victim_tables(build: &Path, case: &Case) -> Result<(IvTables, CapacitanceTables)> {
    let folder = table_folder(build, case);
    let spec = cell_spec(&case.victim)?;
    let label = |state: HeldState| {
        if state == case.held {
            return vector_label(&case.victim_inputs);
        }
        let candidates = match state {
            HeldState::High => &spec.held_high,
            HeldState::Low => &spec.held_low,
        };
        candidates.iter().map(vector_label).collect::<Vec<_>>().join(" or ")
    };
    let iv = |state: HeldState| read_table(&folder.join(format!("iv_{}.csv", state.short())), "current_into_pin_A");
    let cout = |state: HeldState| read_table(&folder.join(format!("cout_{}.csv", state.short())), "output_capacitance_F");
    let tables = IvTables {
        held_high: iv(HeldState::High)?,
        held_low: iv(HeldState::Low)?,
        held_high_vector: label(HeldState::High),
        held_low_vector: label(HeldState::Low),
    };
    let capacitance = CapacitanceTables { held_high: cout(HeldState::High)?, held_low: cout(HeldState::Low)? };
    Ok((tables, capacitance))
}

// ---------------------------------------------------------------------------
// Decks
// ---------------------------------------------------------------------------

/// which victim driver a deck holds
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Reference,
    Model,
}

impl Side {
    pub fn name(&self) -> &'static str {
        match self {
            Side::Reference => "reference",
            Side::Model => "model",
        }
    }
}

/// where a glitch is read
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Site {
    /// far end of the victim line
    Receiver,
    /// near end of the victim line
    Driver,
}

impl Site {
    pub fn name(&self) -> &'static str {
        match self {
            Site::Receiver => "receiver input",
            Site::Driver => "driver output",
        }
    }

    fn key(&self) -> &'static str {
        match self {
            Site::Receiver => "receiver",
            Site::Driver => "driver",
        }
    }
}

const SITES: [Site; 2] = [Site::Receiver, Site::Driver];

/// node k of a copy's victim or aggressor line
fn line_node(line: &str, copy: usize, k: usize) -> String {
    format!("{line}{copy}_{k}")
}

/// Pi sections of both lines and their coupling.
pub fn ladder_lines(ladder: &Ladder, copy: usize, sections: usize) -> Vec<String> {
    let n = sections as f64;
    let resistance = ladder.resistance / n;
    let mut lines = Vec::new();
    for k in 0..=sections {
        // end nodes take half a section
        let share = if k == 0 || k == sections { 0.5 / n } else { 1.0 / n };
        for line in ["v", "a"] {
            let node = line_node(line, copy, k);
            if k > 0 {
                lines.push(format!("r{node} {} {node} {}", line_node(line, copy, k - 1), number(resistance)));
            }
            lines.push(format!("c{node} {node} 0 {}", number(share * ladder.ground_capacitance)));
        }
        lines.push(format!(
            "cc{copy}_{k} {} {} {}",
            line_node("v", copy, k),
            line_node("a", copy, k),
            number(share * ladder.coupling_capacitance)
        ));
    }
    lines
}

/// one cell instance, inputs by pin
fn instance(name: &str, cell: &CellNetlist, pins: &[(String, String)]) -> Result<String> {
    let pin_node = |port: &str| pins.iter().find(|(pin, _)| pin == port).map(|(_, node)| node.clone());
    let nodes = instance_nodes(&cell.name, &cell.ports, "vpwr", "vgnd", pin_node)?;
    Ok(format!("{name} {} {}", nodes.join(" "), cell.name))
}

/// The transistor cells and the holding model a case reads.
pub struct Circuit {
    pub case: Case,
    pub vdd: f64,
    pub models: String,
    pub model_files: Vec<PathBuf>,
    pub victim_spec: CellSpec,
    /// kit cell, or the case's reference netlist
    pub victim_netlist: CellNetlist,
    pub aggressor_spec: CellSpec,
    pub aggressor_netlist: CellNetlist,
    pub receiver_netlist: CellNetlist,
    /// holding model subcircuit and its name
    pub holding: String,
    pub holding_name: String,
}

impl Circuit {
    /// kit cells, victim tables and the holding fit
    pub fn new(build: &Path, kit: &Kit, case: &Case) -> Result<Circuit> {
        let library = case.library;
        let process = case.corner.process;
        let cells = [case.victim.as_str(), case.aggressor.as_str(), case.receiver.as_str()];
        let (mut netlists, missing) = load_cells(kit, library, &cells)?;
        if let Some((cell, reason)) = missing.first() {
            fail!("cell {cell}: {reason}");
        }
        let take = |netlists: &mut BTreeMap<String, CellNetlist>, cell: &str| {
            netlists.remove(cell).ok_or_else(|| Error::new(format!("cell {cell} was not read from the kit netlist")))
        };
        let mut victim_netlist = take(&mut netlists, &case.victim)?;
        if let Some(path) = &case.reference_netlist {
            let text = fs::read_to_string(path).at(path)?;
            victim_netlist = parse_cell(&text, &path.display().to_string(), library, &library.cell_name(&case.victim))?;
        }
        let aggressor_netlist = take(&mut netlists, &case.aggressor)?;
        let receiver_netlist = take(&mut netlists, &case.receiver)?;
        let victim_spec = cell_spec(&case.victim)?;

        // holding fit of both states, as the job fits them
        let (iv, capacitance) = victim_tables(build, case)?;
        let temperature = case.corner.temp;
        let vdd = case.corner.vdd;
        let full_name = library.cell_name(&case.victim);
        let models = held_models(&full_name, &victim_spec.output, &iv, &capacitance, vdd, temperature)?;
        let key = format!("held_{}", case.held.short());
        let Some(model) = models.iter().find(|model| model.key == key) else {
            fail!("{full_name}: the holding fit gave no model {key}")
        };
        Ok(Circuit {
            case: case.clone(),
            vdd,
            models: kit.model_lines(process)?,
            model_files: kit.model_files(process)?,
            victim_spec,
            victim_netlist,
            aggressor_spec: cell_spec(&case.aggressor)?,
            aggressor_netlist,
            receiver_netlist,
            holding: table_subckt(model)?,
            holding_name: model.name(),
        })
    }

    /// aggressor input node and its edge, side inputs by pin
    fn aggressor_drive(&self) -> Result<(String, Edge, Vec<(String, bool)>)> {
        let Some(arc) = self.aggressor_spec.arcs.first() else { fail!("{}: no switching arc", self.aggressor_spec.name) };
        let input_edge = self.case.aggressor_edge.across(arc.timing_sense);
        Ok((arc.related_pin.clone(), input_edge, arc.sides(self.case.aggressor_edge == Edge::Rise).clone()))
    }

    /// sources of the aggressor ramp, its side inputs and the victim's inputs
    fn sources(&self, side: Side) -> Result<Vec<String>> {
        let (pin, edge, sides) = self.aggressor_drive()?;
        let (from, to) = match edge {
            Edge::Rise => (0.0, self.vdd),
            Edge::Fall => (self.vdd, 0.0),
        };
        let mut lines = vec![format!(
            "vagg_{} agg_{} 0 pwl(0 {} {} {} {} {})",
            pin_key(&pin),
            pin_key(&pin),
            number(from),
            number(EDGE_START),
            number(from),
            number(EDGE_START + EDGE_RAMP),
            number(to)
        )];
        for (side_pin, high) in &sides {
            lines.push(format!("vagg_{0} agg_{0} 0 dc {1}", pin_key(side_pin), number(level(*high, self.vdd))));
        }
        if side == Side::Reference {
            for (victim_pin, high) in &self.case.victim_inputs {
                lines.push(format!("vvic_{0} vic_{0} 0 dc {1}", pin_key(victim_pin), number(level(*high, self.vdd))));
            }
        }
        Ok(lines)
    }

    /// drivers, ladder and receivers of one copy
    fn copy_lines(&self, side: Side, copy: usize, sections: usize) -> Result<Vec<String>> {
        let mut lines = vec![format!("* copy {copy}: {sections} sections")];
        let near_victim = line_node("v", copy, 0);
        let near_aggressor = line_node("a", copy, 0);
        match side {
            Side::Reference => {
                let mut pins: Vec<(String, String)> =
                    self.case.victim_inputs.iter().map(|(pin, _)| (pin.clone(), format!("vic_{}", pin_key(pin)))).collect();
                pins.push((self.victim_spec.output.clone(), near_victim));
                lines.push(instance(&format!("xvictim{copy}"), &self.victim_netlist, &pins)?);
            }
            Side::Model => lines.push(format!("xvictim{copy} {near_victim} vgnd {}", self.holding_name)),
        }
        let mut pins: Vec<(String, String)> =
            self.aggressor_spec.inputs.iter().map(|pin| (pin.clone(), format!("agg_{}", pin_key(pin)))).collect();
        pins.push((self.aggressor_spec.output.clone(), near_aggressor));
        lines.push(instance(&format!("xaggressor{copy}"), &self.aggressor_netlist, &pins)?);
        lines.extend(ladder_lines(&self.case.ladder, copy, sections));
        let receiver_spec = cell_spec(&self.case.receiver)?;
        for line in ["v", "a"] {
            let pins = vec![
                (receiver_spec.inputs[0].clone(), line_node(line, copy, sections)),
                (receiver_spec.output.clone(), format!("out_{line}{copy}")),
            ];
            lines.push(instance(&format!("xreceiver_{line}{copy}"), &self.receiver_netlist, &pins)?);
        }
        Ok(lines)
    }

    /// the held level on the victim line, the first aggressor level on its own
    fn nodesets(&self, copy: usize, sections: usize) -> Vec<String> {
        let held = self.case.held.rail(self.vdd);
        let first = match self.case.aggressor_edge {
            Edge::Rise => 0.0,
            Edge::Fall => self.vdd,
        };
        (0..=sections)
            .map(|k| format!(".nodeset v({})={} v({})={}", line_node("v", copy, k), number(held), line_node("a", copy, k), number(first)))
            .collect()
    }

    /// Measures of one copy: the extreme of each victim site in the aggressor's
    /// direction and its time, the aggressor's far end at the window end and
    /// its 20 to 80 % time at the middle of its line.
    fn measures(&self, copy: usize, sections: usize) -> (Vec<String>, Vec<String>) {
        let extreme = match self.case.aggressor_edge {
            Edge::Rise => "max",
            Edge::Fall => "min",
        };
        let (mut lines, mut figures) = (Vec::new(), Vec::new());
        for site in SITES {
            let node = match site {
                Site::Receiver => line_node("v", copy, sections),
                Site::Driver => line_node("v", copy, 0),
            };
            let tag = format!("c{copy}_{}", site.key());
            lines.push(format!("meas tran {tag}_extreme {extreme} v({node})"));
            lines.push(format!("meas tran {tag}_time {extreme}_at v({node})"));
            figures.extend([format!("{tag}_extreme"), format!("{tag}_time")]);
        }
        lines.push(format!("meas tran c{copy}_aggressor_end find v({}) at={}", line_node("a", copy, sections), number(STOP_TIME)));
        figures.push(format!("c{copy}_aggressor_end"));

        // aggressor edge at the middle of its line
        let (first, second) = match self.case.aggressor_edge {
            Edge::Rise => (RAMP_LOW * self.vdd, RAMP_HIGH * self.vdd),
            Edge::Fall => (RAMP_HIGH * self.vdd, RAMP_LOW * self.vdd),
        };
        let (middle, edge) = (line_node("a", copy, sections / 2), self.case.aggressor_edge.name());
        lines.push(format!(
            "meas tran c{copy}_aggressor_ramp trig v({middle}) val={} {edge}=1 targ v({middle}) val={} {edge}=1",
            number(first),
            number(second)
        ));
        figures.push(format!("c{copy}_aggressor_ramp"));
        (lines, figures)
    }

    /// The reference deck holds N and 2N sections, the model deck N.
    pub fn deck(&self, side: Side) -> Result<Deck> {
        let case = &self.case;
        let sections = match side {
            Side::Reference => vec![case.ladder.sections, 2 * case.ladder.sections],
            Side::Model => vec![case.ladder.sections],
        };
        let subcircuits = match side {
            Side::Reference => self.victim_netlist.to_spice(),
            Side::Model => self.holding.clone(),
        };
        let subcircuits = format!("{subcircuits}{}{}", self.aggressor_netlist.to_spice(), self.receiver_netlist.to_spice());
        let (mut copies, mut measures, mut figures) = (Vec::new(), Vec::new(), Vec::new());
        let mut nodesets = Vec::new();
        for (copy, &n) in sections.iter().enumerate() {
            copies.extend(self.copy_lines(side, copy, n)?);
            nodesets.extend(self.nodesets(copy, n));
            let (lines, names) = self.measures(copy, n);
            measures.extend(lines);
            figures.extend(names);
        }
        let fields = [
            ("case", case.name.clone()),
            ("side", side.name().to_string()),
            ("models", self.models.clone()),
            ("subcircuits", subcircuits),
            ("vdd", number(self.vdd)),
            ("sources", self.sources(side)?.join("\n")),
            ("copies", copies.join("\n")),
            ("nodesets", nodesets.join("\n")),
            ("temperature", format!("{}", case.corner.temp)),
            ("print_step", number(PRINT_STEP)),
            ("stop_time", number(STOP_TIME)),
            ("max_step", number(MAX_STEP)),
            ("measures", measures.join("\n")),
        ];
        let text = render("coupled_ladder", &fields)?;
        let name = format!("case_{}_{}", case.name, side.name());
        let deck = Deck { name, text, includes: self.model_files.clone(), figures };
        deck.check()?;
        Ok(deck)
    }
}

// ---------------------------------------------------------------------------
// Results
// ---------------------------------------------------------------------------

/// peak glitch of both decks at one site, volts
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Peaks {
    pub reference: f64,
    pub model: f64,
}

impl Peaks {
    /// model minus reference
    pub fn error(&self) -> f64 {
        self.model - self.reference
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct CaseResult {
    pub name: String,
    pub receiver: Peaks,
    pub driver: Peaks,
    /// sections of the ladder
    pub sections: usize,
    /// reference glitch at N and 2N sections, receiver input then driver output
    pub ladder: [(f64, f64); 2],
    /// reference aggressor's 20 to 80 % time at the middle of its line
    pub aggressor_ramp: f64,
}

impl CaseResult {
    /// The site of the larger error, the receiver input on a tie.
    pub fn site(&self) -> Site {
        if self.driver.error().abs() > self.receiver.error().abs() {
            Site::Driver
        } else {
            Site::Receiver
        }
    }

    pub fn peaks(&self) -> Peaks {
        match self.site() {
            Site::Receiver => self.receiver,
            Site::Driver => self.driver,
        }
    }

    pub fn reference(&self) -> f64 {
        self.peaks().reference
    }

    pub fn model(&self) -> f64 {
        self.peaks().model
    }

    /// model minus reference at the site of the larger error
    pub fn error(&self) -> f64 {
        self.peaks().error()
    }

    pub fn passes(&self) -> bool {
        self.error().abs() <= GLITCH_BOUND
    }

    /// as `swank cases` prints it
    pub fn line(&self) -> String {
        format!(
            "case {}: reference {:.1} mV, model {:.1} mV, glitch error {:+.1} mV, bound {} mV",
            self.name,
            1e3 * self.reference(),
            1e3 * self.model(),
            1e3 * self.error(),
            1e3 * GLITCH_BOUND
        )
    }

    pub fn miss_line(&self) -> String {
        format!("case {}: glitch error past the {} mV bound", self.name, 1e3 * GLITCH_BOUND)
    }

    /// both sites and the ladder
    pub fn detail(&self) -> String {
        let mut text = format!("case {}:", self.name);
        for (site, peaks) in [(Site::Receiver, self.receiver), (Site::Driver, self.driver)] {
            write!(
                text,
                " {} reference {:.2} mV, model {:.2} mV, error {:+.2} mV;",
                site.name(),
                1e3 * peaks.reference,
                1e3 * peaks.model,
                1e3 * peaks.error()
            )
            .unwrap();
        }
        for (site, (coarse, fine)) in SITES.iter().zip(self.ladder) {
            write!(
                text,
                " reference {} on {} sections {:.2} mV, on {} {:.2} mV;",
                site.name(),
                self.sections,
                1e3 * coarse,
                2 * self.sections,
                1e3 * fine
            )
            .unwrap();
        }
        write!(text, " reference aggressor 20 to 80 % at mid-line {:.1} ps", 1e12 * self.aggressor_ramp).unwrap();
        text
    }
}

/// Glitch of one site and copy, away from the held rail in the aggressor's
/// direction; a peak before the aggressor edge or at the window end fails.
pub fn glitch(case: &Case, figures: &BTreeMap<String, f64>, copy: usize, site: Site) -> Result<f64> {
    let tag = format!("c{copy}_{}", site.key());
    let extreme = figure(figures, &format!("{tag}_extreme"))?;
    let time = figure(figures, &format!("{tag}_time"))?;
    if time <= EDGE_START {
        fail!("{tag}: the glitch peaks at {time:e} s, before the aggressor edge at {EDGE_START:e} s");
    }
    if time >= STOP_TIME - 2.0 * MAX_STEP {
        fail!("{tag}: the glitch peaks at {time:e} s, at the end of the {STOP_TIME:e} s window");
    }
    let rail = case.held.rail(case.corner.vdd);
    let away = match case.aggressor_edge {
        Edge::Rise => extreme - rail,
        Edge::Fall => rail - extreme,
    };
    Ok(away)
}

/// the aggressor's far end has reached its rail
fn check_aggressor(case: &Case, figures: &BTreeMap<String, f64>, copy: usize) -> Result<()> {
    let end = figure(figures, &format!("c{copy}_aggressor_end"))?;
    let vdd = case.corner.vdd;
    let target = match case.aggressor_edge {
        Edge::Rise => vdd,
        Edge::Fall => 0.0,
    };
    if (end - target).abs() > SETTLED * vdd {
        fail!("the aggressor's far end stands at {end:.4} V at the window end, not within {:.0} % of {target} V", 100.0 * SETTLED);
    }
    Ok(())
}

/// Both decks' figures to a result; the reference's N and 2N copies must
/// agree within the ladder's share at both sites.
pub fn case_result(case: &Case, reference: &BTreeMap<String, f64>, model: &BTreeMap<String, f64>) -> Result<CaseResult> {
    let in_case = |e: Error| e.context(format!("case {}", case.name));
    let in_reference = |e: Error| in_case(e.context("reference deck"));
    let in_model = |e: Error| in_case(e.context("model deck"));
    for copy in [0, 1] {
        check_aggressor(case, reference, copy).map_err(in_reference)?;
    }
    check_aggressor(case, model, 0).map_err(in_model)?;
    let mut peaks = Vec::new();
    for site in SITES {
        let fine = glitch(case, reference, 1, site).map_err(in_reference)?;
        let coarse = glitch(case, reference, 0, site).map_err(in_reference)?;
        if (fine - coarse).abs() > LADDER_SHARE {
            return Err(in_case(Error::new(format!(
                "the {} glitch on {} sections ({:.2} mV) and on {} ({:.2} mV) differ by more than the ladder's {} mV",
                site.name(),
                case.ladder.sections,
                1e3 * coarse,
                2 * case.ladder.sections,
                1e3 * fine,
                1e3 * LADDER_SHARE
            ))));
        }
        let modelled = glitch(case, model, 0, site).map_err(in_model)?;
        peaks.push((coarse, fine, Peaks { reference: coarse, model: modelled }));
    }
    Ok(CaseResult {
        name: case.name.clone(),
        receiver: peaks[0].2,
        driver: peaks[1].2,
        sections: case.ladder.sections,
        ladder: [(peaks[0].0, peaks[0].1), (peaks[1].0, peaks[1].1)],
        aggressor_ramp: figure(reference, "c0_aggressor_ramp").map_err(in_reference)?,
    })
}

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

/// Reference and model deck of every case, run side by side.
pub fn run_cases(build: &Path, runner: &Runner, cases: &[Case]) -> Result<Vec<CaseResult>> {
    let kit = Kit::from_env()?;
    let mut decks = Vec::new();
    for case in cases {
        let circuit = Circuit::new(build, &kit, case).map_err(|e| e.context(format!("case {}", case.name)))?;
        decks.push(circuit.deck(Side::Reference)?);
        decks.push(circuit.deck(Side::Model)?);
    }
    runner.expect(decks.len());
    let outcomes = runner.run_all(&decks);
    let mut results = Vec::new();
    for (case, pair) in cases.iter().zip(outcomes.chunks(2)) {
        let [reference, model] = pair else { fail!("case {}: a deck outcome is missing", case.name) };
        let reference = reference.as_ref().map_err(|e| e.clone().context(format!("case {}", case.name)))?;
        let model = model.as_ref().map_err(|e| e.clone().context(format!("case {}", case.name)))?;
        results.push(case_result(case, &reference.figures, &model.figures)?);
    }
    Ok(results)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn peaks(reference: f64, model: f64) -> Peaks {
        Peaks { reference, model }
    }

    fn result(receiver: Peaks, driver: Peaks) -> CaseResult {
        CaseResult { name: "x".to_string(), receiver, driver, sections: 8, ladder: [(0.1, 0.1); 2], aggressor_ramp: 1e-10 }
    }

    #[test]
    fn error_is_model_minus_reference_in_both_orders() {
        let low = result(peaks(0.100, 0.120), peaks(0.100, 0.100));
        assert!((low.error() - 0.020).abs() < 1e-12);
        let high = result(peaks(0.120, 0.100), peaks(0.100, 0.100));
        assert!((high.error() + 0.020).abs() < 1e-12);
        assert!(!low.passes() && !high.passes());
    }

    #[test]
    fn larger_site_error_governs_in_both_orders() {
        let receiver = result(peaks(0.100, 0.110), peaks(0.200, 0.195));
        assert_eq!((receiver.site(), receiver.reference(), receiver.model()), (Site::Receiver, 0.100, 0.110));
        let driver = result(peaks(0.200, 0.195), peaks(0.100, 0.110));
        assert_eq!((driver.site(), driver.reference(), driver.model()), (Site::Driver, 0.100, 0.110));
        assert!((receiver.error() - driver.error()).abs() < 1e-15);
        // a tie keeps the receiver input
        let tie = result(peaks(0.100, 0.110), peaks(0.200, 0.210));
        assert_eq!(tie.site(), Site::Receiver);
    }

    #[test]
    fn bound_edges() {
        for (error, passes) in [(0.0149, true), (-0.0149, true), (0.0151, false), (-0.0151, false)] {
            let case = result(peaks(0.300, 0.300 + error), peaks(0.300, 0.300));
            assert_eq!(case.passes(), passes, "{error}");
            let case = result(peaks(0.300, 0.300), peaks(0.250, 0.250 + error));
            assert_eq!(case.passes(), passes, "driver {error}");
        }
    }

    #[test]
    fn printed_lines() {
        let case = result(peaks(0.2312, 0.2554), peaks(0.2, 0.2));
        assert_eq!(case.line(), "case x: reference 231.2 mV, model 255.4 mV, glitch error +24.2 mV, bound 15 mV");
        assert_eq!(case.miss_line(), "case x: glitch error past the 15 mV bound");
    }

    fn case(held: HeldState, edge: Edge) -> Case {
        Case {
            name: "x".to_string(),
            library: Library::Hd,
            corner: Corner::parse(Library::Hd, "tt_025C_1v80").unwrap(),
            victim: "nor2_1".to_string(),
            held,
            victim_inputs: vec![("A".to_string(), false), ("B".to_string(), false)],
            aggressor: "buf_8".to_string(),
            aggressor_edge: edge,
            receiver: "inv_2".to_string(),
            ladder: Ladder { resistance: 1237.8, ground_capacitance: 52.1e-15, coupling_capacitance: 104.5e-15, sections: 16 },
            reference_netlist: None,
            file: PathBuf::from("cases.toml"),
        }
    }

    /// extremes of each copy and site, peaks at 0.4 ns, aggressor settled
    fn figures(copies: usize, receiver: f64, driver: f64, aggressor_end: f64) -> BTreeMap<String, f64> {
        let mut figures = BTreeMap::new();
        for copy in 0..copies {
            for (site, value) in [("receiver", receiver), ("driver", driver)] {
                figures.insert(format!("c{copy}_{site}_extreme"), value);
                figures.insert(format!("c{copy}_{site}_time"), 0.4e-9);
            }
            figures.insert(format!("c{copy}_aggressor_end"), aggressor_end);
            figures.insert(format!("c{copy}_aggressor_ramp"), 1e-10);
        }
        figures
    }

    #[test]
    fn glitch_is_taken_from_the_held_rail_in_the_aggressor_direction() {
        // held high, falling aggressor: 1.8 V less the minimum
        let high = case(HeldState::High, Edge::Fall);
        let result = case_result(&high, &figures(2, 0.75, 0.80, 0.0), &figures(1, 0.76, 0.82, 0.0)).unwrap();
        assert!((result.receiver.reference - 1.05).abs() < 1e-12 && (result.receiver.model - 1.04).abs() < 1e-12);
        assert!((result.driver.error() + 0.02).abs() < 1e-12, "{result:?}");
        // held low, rising aggressor: the maximum itself
        let low = case(HeldState::Low, Edge::Rise);
        let result = case_result(&low, &figures(2, 0.5, 0.3, 1.8), &figures(1, 0.52, 0.3, 1.8)).unwrap();
        assert!((result.receiver.error() - 0.02).abs() < 1e-12, "{result:?}");
        assert_eq!(result.site(), Site::Receiver);
    }

    #[test]
    fn peak_outside_the_glitch_fails() {
        let high = case(HeldState::High, Edge::Fall);
        let model = figures(1, 0.76, 0.82, 0.0);
        for (time, expected) in [(STOP_TIME, "end of the"), (STOP_TIME - MAX_STEP, "end of the"), (EDGE_START, "before the aggressor edge")] {
            let mut reference = figures(2, 0.75, 0.80, 0.0);
            reference.insert("c0_driver_time".to_string(), time);
            let error = case_result(&high, &reference, &model).unwrap_err().message;
            assert!(error.contains("case x: reference deck: c0_driver") && error.contains(expected), "{error}");
        }
        let mut reference = figures(2, 0.75, 0.80, 0.0);
        reference.insert("c0_driver_time".to_string(), STOP_TIME - 3.0 * MAX_STEP);
        case_result(&high, &reference, &model).unwrap();
    }

    #[test]
    fn ladder_past_its_share_fails() {
        let high = case(HeldState::High, Edge::Fall);
        let model = figures(1, 0.76, 0.82, 0.0);
        for (shift, passes) in [(0.49e-3, true), (-0.49e-3, true), (0.51e-3, false), (-0.51e-3, false)] {
            let mut reference = figures(2, 0.75, 0.80, 0.0);
            reference.insert("c1_driver_extreme".to_string(), 0.80 + shift);
            let outcome = case_result(&high, &reference, &model);
            assert_eq!(outcome.is_ok(), passes, "{shift}: {outcome:?}");
            if let Err(error) = outcome {
                assert!(error.message.contains("driver output glitch on 16 sections"), "{error}");
            }
        }
    }

    #[test]
    fn unsettled_aggressor_or_missing_figure_fails() {
        let high = case(HeldState::High, Edge::Fall);
        let reference = figures(2, 0.75, 0.80, 0.0);
        assert!(case_result(&high, &reference, &figures(1, 0.76, 0.82, 0.017)).is_ok());
        let error = case_result(&high, &reference, &figures(1, 0.76, 0.82, 0.019)).unwrap_err().message;
        assert!(error.contains("model deck") && error.contains("aggressor's far end"), "{error}");
        let mut missing = figures(2, 0.75, 0.80, 0.0);
        missing.remove("c1_receiver_time");
        let error = case_result(&high, &missing, &figures(1, 0.76, 0.82, 0.0)).unwrap_err().message;
        assert!(error.contains("c1_receiver_time is missing"), "{error}");
    }

    #[test]
    fn template_takes_the_options_once() {
        let text = crate::spice::deck::template("coupled_ladder").unwrap();
        assert_eq!(text.matches("{{options}}").count(), 1);
        assert!(!text.contains(".option"));
        assert!(text.starts_with("swank coupled ladder {{case}} {{side}}\n"));
    }

    #[test]
    fn ladder_totals_and_ends() {
        let ladder = Ladder { resistance: 1200.0, ground_capacitance: 48e-15, coupling_capacitance: 96e-15, sections: 4 };
        let lines = ladder_lines(&ladder, 0, 4);
        let sum = |prefix: &str| -> f64 {
            lines
                .iter()
                .filter(|line| line.starts_with(prefix))
                .map(|line| line.split_whitespace().last().unwrap().parse::<f64>().unwrap())
                .sum()
        };
        // per line: 1200 ohm, 48 fF; coupling 96 fF in all
        assert!((sum("rv") - 1200.0).abs() < 1e-9 && (sum("ra") - 1200.0).abs() < 1e-9);
        assert!((sum("cv") - 48e-15).abs() < 1e-27 && (sum("ca") - 48e-15).abs() < 1e-27);
        assert!((sum("cc") - 96e-15).abs() < 1e-27);
        assert!(lines.contains(&"rv0_1 v0_0 v0_1 3e2".to_string()), "{lines:?}");
        assert!(lines.contains(&"cv0_0 v0_0 0 6e-15".to_string()), "{lines:?}");
        assert!(lines.contains(&"cc0_2 v0_2 a0_2 2.4e-14".to_string()), "{lines:?}");
        assert!(lines.contains(&"cc0_4 v0_4 a0_4 1.2e-14".to_string()), "{lines:?}");
    }
}
