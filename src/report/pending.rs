// ---------------------------------------------------------------------------
// pending.rs             Rows of signoff/pending and the accuracy gate
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use crate::kit::cells::{cell_spec, ArcKind, CELLS};
use crate::kit::corner::{Corner, Library};
use crate::{fail, Error, Result};

/// checks of kind models
pub const MODELS_CHECKS: [&str; 9] = ["lock", "logic", "liberty", "arcs", "reference", "spec", "rebuilt", "goals", "faults"];

/// Parts of swank:PART:ITEM and their items. A new project row adds its item
/// here; the part cells takes LIBRARY/CELL, as the main job writes it.
pub const PROJECT_ITEMS: [(&str, &[&str]); 23] = [
    ("accuracy", &["glitch", "delay", "pushout", "timed_paths", "ramp_delay_median"]),
    ("budgets", &["ci_8_cores", "warm_full_run"]),
    ("cases", &["covering_rule"]),
    ("cells", &[]),
    ("closed_forms", &["devgan", "2pirc"]),
    ("doc", &["design_description"]),
    ("faults", &["nand2_4_table_swap", "coupling_scaled", "nor2_1_holding_length", "doc"]),
    ("fits", &["thevenin", "macromodel", "input_slew", "enable_ramps"]),
    ("holding", &[]),
    ("holding_share", &[]),
    ("kit", &["ccs_noise_comparison", "ramp_delay_median"]),
    ("liberty", &["steady_state_current_sign"]),
    ("playback", &["glitch", "delay", "pushout", "interpolated_temperatures"]),
    ("pushout", &["last_crossing", "ramp_family_role"]),
    ("ramp", &[]),
    ("release", &["ibis"]),
    ("reports", &["per_twin", "miss_lists"]),
    ("scale_out", &["emit_collect"]),
    ("search", &["alignment"]),
    ("subcircuits", &["holding", "ramp", "macromodel"]),
    ("sweeps", &["stage_iv", "held_state_ties", "capacitance_frequency"]),
    ("tools", &["timed_paths", "spef"]),
    ("wires", &["model", "check", "width_axis"]),
];

/// least words of a reason, as signoff asks
pub const REASON_WORDS: usize = 3;

/// one open item
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub line: usize,
    pub key: String,
    pub reason: String,
}

/// rows and their file
#[derive(Clone, Debug, PartialEq)]
pub struct List {
    pub path: PathBuf,
    pub rows: Vec<Row>,
}

/// one signoff/ configuration
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Configuration {
    pub name: String,
    pub path: PathBuf,
    pub kind: String,
    pub kit: Option<String>,
    pub corners: Vec<String>,
    pub cells: Vec<String>,
    /// committed and built files of each [[rebuilt]]
    pub rebuilt: Vec<String>,
    /// figures of each [[goal]]
    pub goals: Vec<String>,
    /// names of each [[fault]]
    pub faults: Vec<String>,
    /// names of each [[spec]] row
    pub specs: Vec<String>,
}

// ---------------------------------------------------------------------------
// Reading the list
// ---------------------------------------------------------------------------

/// nearest project folder upward
pub fn find_root(start: &Path) -> Result<PathBuf> {
    let start = start.canonicalize().map_err(|e| Error::new(format!("{}: {e}", start.display())))?;
    start
        .ancestors()
        .find(|folder| folder.join("signoff").join("pending").is_file() && folder.join("Cargo.toml").is_file())
        .map(Path::to_path_buf)
        .ok_or_else(|| {
            Error::new(format!(
                "{}: not inside a project, as no folder from here up holds both signoff/pending and Cargo.toml",
                start.display()
            ))
        })
}

/// keys checked against the configurations beside the list
pub fn read(path: &Path) -> Result<List> {
    let path = path.canonicalize().map_err(|e| Error::new(format!("{}: {e}", path.display())))?;
    let text = fs::read_to_string(&path).map_err(|e| Error::new(format!("{}: {e}", path.display())))?;
    let rows = parse_file(&text, &path)?;
    let Some(folder) = path.parent() else { fail!("{}: not a file in a folder", path.display()) };
    let configurations = configurations(folder)?;
    if configurations.is_empty() {
        fail!("{}: {} holds no configuration (NAME.toml), so no key of the list can be checked", path.display(), folder.display());
    }
    check(&rows, &configurations, &path)?;
    Ok(List { path, rows })
}

/// reasonless, short-reasoned, repeated or malformed rows fail
pub fn parse(text: &str) -> Result<Vec<Row>> {
    parse_file(text, Path::new("signoff/pending"))
}

fn parse_file(text: &str, file: &Path) -> Result<Vec<Row>> {
    let mut rows: Vec<Row> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = match line.split_once(char::is_whitespace) {
            Some((key, reason)) => (key, reason.trim()),
            None => (line, ""),
        };
        let at = format!("{} line {}", file.display(), index + 1);
        if reason.is_empty() {
            fail!("{at}: row {key} gives no reason");
        }
        let words = reason.split_whitespace().count();
        if words < REASON_WORDS {
            fail!("{at}: row {key}: reason {reason} has {words} word{}, and a reason takes at least three", if words == 1 { "" } else { "s" });
        }
        let parts: Vec<&str> = key.split(':').collect();
        if !(2..=3).contains(&parts.len()) || parts.iter().any(|p| p.is_empty()) {
            fail!("{at}: key {key} is not NAME:CHECK or NAME:CHECK:ITEM");
        }
        if let Some(first) = rows.iter().find(|row| row.key == key) {
            fail!("{at}: key {key} repeats line {}", first.line);
        }
        rows.push(Row { line: index + 1, key: key.to_string(), reason: reason.to_string() });
    }
    Ok(rows)
}

// ---------------------------------------------------------------------------
// Keys against the configurations
// ---------------------------------------------------------------------------

/// first unknown key fails
pub fn check(rows: &[Row], configurations: &[Configuration], file: &Path) -> Result<()> {
    for row in rows {
        if let Err(what) = check_key(&row.key, configurations) {
            fail!("{} line {}: key {}: {what}", file.display(), row.line, row.key);
        }
    }
    Ok(())
}

fn check_key(key: &str, configurations: &[Configuration]) -> std::result::Result<(), String> {
    let fields: Vec<&str> = key.split(':').collect();
    if fields.len() < 2 || fields.len() > 3 || fields.iter().any(|f| f.is_empty()) {
        return Err("not NAME:CHECK or NAME:CHECK:ITEM".to_string());
    }
    if fields[0] == "swank" {
        return project_key(&fields);
    }
    let named: Vec<&Configuration> = configurations.iter().filter(|c| matches(fields[0], &c.name)).collect();
    if named.is_empty() {
        let known: Vec<&str> = configurations.iter().map(|c| c.name.as_str()).collect();
        return Err(format!("{} names no configuration (there are: {})", fields[0], known.join(", ")));
    }
    for configuration in &named {
        let Some(checks) = checks_of(&configuration.kind) else {
            return Err(format!("{}: swank knows no checks of kind {}", configuration.path.display(), configuration.kind));
        };
        if !checks.contains(&fields[1]) {
            return Err(format!("{} is not a check of kind {} ({})", fields[1], configuration.kind, checks.join(", ")));
        }
    }
    // signoff refuses to run with the lock open
    if fields[1] == "lock" {
        return Err("the lock can't be left open".to_string());
    }
    let using: Vec<&Configuration> = named.iter().copied().filter(|c| uses(c, fields[1])).collect();
    if using.is_empty() {
        let names: Vec<&str> = named.iter().map(|c| c.name.as_str()).collect();
        let entry = match fields[1] {
            "goals" => "goal",
            "faults" => "fault",
            other => other,
        };
        return Err(format!("{} judges nothing in {}, as no [[{entry}]] is listed there", fields[1], names.join(", ")));
    }
    let Some(item) = fields.get(2) else { return Ok(()) };
    if fields[1] == "liberty" && item.rsplit('/').next() == Some("present") {
        present(fields[0], item, &named)?;
    }
    let mut first_error = None;
    for configuration in using {
        match known_item(configuration, fields[1], item) {
            Ok(()) => return Ok(()),
            Err(error) => {
                first_error.get_or_insert(error);
            }
        }
    }
    Err(first_error.unwrap_or_default())
}

/// swank:PART:ITEM against the project's own parts and items
fn project_key(fields: &[&str]) -> std::result::Result<(), String> {
    let parts: Vec<&str> = PROJECT_ITEMS.iter().map(|(part, _)| *part).collect();
    let (Some(part), Some(item)) = (fields.get(1), fields.get(2)) else {
        return Err(format!("the project's own rows are swank:PART:ITEM, PART one of {}", parts.join(", ")));
    };
    if !parts.contains(part) {
        return Err(format!("the project's own rows are swank:PART:ITEM, PART one of {}", parts.join(", ")));
    }
    let items = project_items(part);
    if items.iter().any(|known| matches(item, known)) {
        return Ok(());
    }
    if *part == "holding" || *part == "holding_share" {
        return holding_item(part, item);
    }
    if *part == "ramp" {
        return ramp_item(item);
    }
    if *part == "cells" {
        return Err(format!("{item} is no item of part cells, which takes LIBRARY/CELL of hd or hdll and one of {}", CELLS.join(", ")));
    }
    Err(format!("{item} is no item of part {part} (items: {})", items.join(", ")))
}

/// Holding rows: LIBRARY/CORNER/CELL/MODEL for a model left out at a corner,
/// LIBRARY/CELL/MODEL for a missed share; MODEL is held_low, held_high or
/// disabled_PIN0 or _PIN1.
fn holding_item(part: &str, item: &str) -> std::result::Result<(), String> {
    let fields: Vec<&str> = item.split('/').collect();
    let form = if part == "holding" { "LIBRARY/CORNER/CELL/MODEL" } else { "LIBRARY/CELL/MODEL" };
    let wanted = if part == "holding" { 4 } else { 3 };
    let bad = || Err(format!("{item} is no item of part {part}, which takes {form} of hd or hdll, one of {}", CELLS.join(", ")));
    if fields.len() != wanted {
        return bad();
    }
    let Ok(library) = Library::from_name(fields[0]) else { return bad() };
    if part == "holding" && !played_corner(library, fields[1]) {
        return bad();
    }
    let (cell, model) = (fields[wanted - 2], fields[wanted - 1]);
    let model_ok = model == "held_low"
        || model == "held_high"
        || model.strip_prefix("disabled_").is_some_and(|pin| pin.len() >= 2 && (pin.ends_with('0') || pin.ends_with('1')));
    if !CELLS.contains(&cell) || !model_ok {
        return bad();
    }
    Ok(())
}

/// A grid temperature of its process, or one the playback takes between them.
fn played_corner(library: Library, name: &str) -> bool {
    match Corner::parse(library, name) {
        Ok(corner) => {
            corner.process.temperatures().contains(&corner.temp) || crate::kit::corner::INTERPOLATED_TEMPERATURES.contains(&corner.temp)
        }
        Err(_) => false,
    }
}

/// Ramp rows: LIBRARY/CORNER/CELL/PIN_EDGE for a ramp model past the delay
/// bound, PIN the related pin of a combinational arc and EDGE the output's.
fn ramp_item(item: &str) -> std::result::Result<(), String> {
    let bad = || Err(format!("{item} is no item of part ramp, which takes LIBRARY/CORNER/CELL/PIN_EDGE of hd or hdll, one of {}, a combinational arc's pin and rise or fall", CELLS.join(", ")));
    let fields: Vec<&str> = item.split('/').collect();
    let [library, corner, cell, arc] = fields[..] else { return bad() };
    let Ok(library) = Library::from_name(library) else { return bad() };
    if !played_corner(library, corner) || !CELLS.contains(&cell) {
        return bad();
    }
    let Some((pin, edge)) = arc.rsplit_once('_') else { return bad() };
    let combinational = cell_spec(cell).is_ok_and(|spec| spec.arcs.iter().any(|a| a.kind == ArcKind::Combinational && a.related_pin == pin));
    if !combinational || !(edge == "rise" || edge == "fall") {
        return bad();
    }
    Ok(())
}

fn project_items(part: &str) -> Vec<String> {
    if part == "cells" {
        return Library::all().iter().flat_map(|library| CELLS.iter().map(move |cell| format!("{}/{cell}", library.short()))).collect();
    }
    PROJECT_ITEMS.iter().filter(|(p, _)| *p == part).flat_map(|(_, items)| items.iter().map(|i| i.to_string())).collect()
}

/// checks that judge something in a configuration
fn uses(configuration: &Configuration, check: &str) -> bool {
    match check {
        "rebuilt" => !configuration.rebuilt.is_empty(),
        "goals" => !configuration.goals.is_empty(),
        "faults" => !configuration.faults.is_empty(),
        "spec" => !configuration.specs.is_empty(),
        _ => true,
    }
}

/// present rows of held cells
fn present(name: &str, item: &str, named: &[&Configuration]) -> std::result::Result<(), String> {
    // left_out reads these rows word for word, so a * would leave nothing out
    if name.contains('*') || item.contains('*') {
        return Err("a present row names its configuration, cell and corner without *".to_string());
    }
    let configuration = named[0];
    let (cell, corner) = match item.split('/').collect::<Vec<_>>()[..] {
        [cell, corner, _] => (Some(cell), corner),
        // the flow leaves cells out one by one, so a row for a whole corner would change nothing it writes
        [_, _] => return Err("a whole-corner present row is not read by the main job; list each cell as CONFIG:liberty:CELL/CORNER/present".to_string()),
        _ => return Err("a present row is CONFIG:liberty:CELL/CORNER/present".to_string()),
    };
    if !configuration.corners.iter().any(|c| c == corner) {
        return Err(format!("{} holds no corner {corner}", configuration.path.display()));
    }
    match cell {
        Some(cell) if !configuration.cells.iter().any(|c| c == cell) => {
            Err(format!("{} holds no cell {cell}", configuration.path.display()))
        }
        _ => Ok(()),
    }
}

fn checks_of(kind: &str) -> Option<&'static [&'static str]> {
    match kind {
        "models" => Some(&MODELS_CHECKS),
        _ => None,
    }
}

/// only * is special
fn matches(pattern: &str, name: &str) -> bool {
    let pieces: Vec<&str> = pattern.split('*').collect();
    let (first, last) = (pieces[0], pieces[pieces.len() - 1]);
    if pieces.len() == 1 {
        return pattern == name;
    }
    if name.len() < first.len() + last.len() || !name.starts_with(first) || !name.ends_with(last) {
        return false;
    }
    let mut rest = &name[first.len()..name.len() - last.len()];
    for piece in &pieces[1..pieces.len() - 1] {
        match rest.find(piece) {
            Some(at) => rest = &rest[at + piece.len()..],
            None => return false,
        }
    }
    true
}

// ---------------------------------------------------------------------------
// Items of the sign-off checks
// ---------------------------------------------------------------------------

/// An item must be one that the check gives for this configuration, in the
/// forms that `signoff run -v` prints, or a pattern matching one of them.
fn known_item(configuration: &Configuration, check: &str, item: &str) -> std::result::Result<(), String> {
    let items = items_of(configuration, check);
    if items.iter().any(|known| matches(item, known)) {
        return Ok(());
    }
    let path = configuration.path.display();
    let parts: Vec<&str> = item.split('/').collect();
    let is_cell = |part: &str| configuration.cells.iter().any(|c| c == part);
    let is_corner = |part: &str| configuration.corners.iter().any(|c| c == part);
    match check {
        "rebuilt" => Err(format!("{item} is no committed or built file of a [[rebuilt]] of {path}")),
        "goals" => Err(format!("{item} is no figure of a [[goal]] of {path}")),
        "faults" => Err(format!("{item} is no [[fault]] name of {path}")),
        "spec" => Err(format!("{item} is no [[spec]] row of {path}")),
        _ if !item.contains('*') && !is_cell(parts[0]) && !is_corner(parts[0]) => {
            Err(format!("{} is no cell or corner of {path} (cells: {}; corners: {})", parts[0], configuration.cells.join(", "), configuration.corners.join(", ")))
        }
        _ if !item.contains('*') && is_cell(parts[0]) && !parts.get(1).is_some_and(|p| is_corner(p)) => {
            Err(format!("{} is no corner of {path} (corners: {})", parts.get(1).unwrap_or(&""), configuration.corners.join(", ")))
        }
        _ => Err(format!("{item} is no item of check {check} of {path}, whose items take the forms {}", forms(check))),
    }
}

fn forms(check: &str) -> &'static str {
    match check {
        "liberty" => "CORNER/opensta, yosys, conditions, listed or present, and CELL/CORNER/pins, tables, senses or present",
        "logic" => "CELL/CORNER/liberty/OUTPUT and CELL/CORNER/verilog/OUTPUT",
        "arcs" => "CELL/CORNER/ then leakage/mean, leakage/STATE, capacitance/INPUT, energy/OUTPUT, \
                   or delay or slew/INPUT-OUTPUT/rise or fall, with ~neg or ~pos on a three-state arc and /between after",
        "reference" => "CORNER/plain and CORNER/extracted, at the corners the kit ships",
        _ => "of its entries",
    }
}

/// every item a check can give for a configuration
fn items_of(configuration: &Configuration, check: &str) -> Vec<String> {
    let library = configuration.kit.as_deref().and_then(|kit| Library::from_name(kit).ok());
    let mut items = Vec::new();
    match check {
        "rebuilt" => items.extend(configuration.rebuilt.iter().cloned()),
        "goals" => items.extend(configuration.goals.iter().cloned()),
        "faults" => items.extend(configuration.faults.iter().cloned()),
        "spec" => items.extend(configuration.specs.iter().cloned()),
        "reference" => {
            for corner in &configuration.corners {
                let ships = library.is_none_or(|l| Corner::parse(l, corner).is_ok_and(|c| c.kit_ships()));
                if ships {
                    items.extend(["plain", "extracted"].map(|form| format!("{corner}/{form}")));
                }
            }
        }
        _ => {
            for corner in &configuration.corners {
                if check == "liberty" {
                    items.extend(["opensta", "yosys", "conditions", "listed", "present"].map(|form| format!("{corner}/{form}")));
                }
                for cell in &configuration.cells {
                    let at = format!("{cell}/{corner}");
                    let spec = library.and_then(|l| cell.strip_prefix(l.prefix())).and_then(|short| cell_spec(short).ok());
                    match (check, spec) {
                        ("liberty", _) => items.extend(["pins", "tables", "senses", "present"].map(|form| format!("{at}/{form}"))),
                        ("logic", Some(spec)) => items.extend(["liberty", "verilog"].map(|view| format!("{at}/{view}/{}", spec.output))),
                        ("arcs", Some(spec)) => items.extend(arc_items(&at, &spec)),
                        _ => {}
                    }
                }
            }
        }
    }
    items
}

fn arc_items(at: &str, spec: &crate::kit::cells::CellSpec) -> Vec<String> {
    let mut items = vec![format!("{at}/leakage/mean"), format!("{at}/energy/{}", spec.output)];
    // every input state, pins in the cell's order
    let mut states: Vec<Vec<String>> = vec![Vec::new()];
    for pin in &spec.inputs {
        states = states.into_iter().flat_map(|state| [false, true].map(|level| {
            let mut next = state.clone();
            next.push(if level { pin.clone() } else { format!("!{pin}") });
            next
        })).collect();
    }
    items.extend(states.iter().map(|state| format!("{at}/leakage/{}", state.join("&"))));
    items.extend(spec.inputs.iter().map(|pin| format!("{at}/capacitance/{pin}")));
    let mut arcs: BTreeMap<String, ()> = BTreeMap::new();
    for arc in &spec.arcs {
        let base = format!("{}-{}", arc.related_pin, spec.output);
        if arc.kind == ArcKind::Combinational {
            arcs.insert(base, ());
        } else {
            arcs.insert(format!("{base}~neg"), ());
            arcs.insert(format!("{base}~pos"), ());
        }
    }
    for arc in arcs.keys() {
        for table in ["delay", "slew"] {
            for edge in ["rise", "fall"] {
                items.push(format!("{at}/{table}/{arc}/{edge}"));
                items.push(format!("{at}/{table}/{arc}/{edge}/between"));
            }
        }
    }
    items
}

// ---------------------------------------------------------------------------
// Configurations
// ---------------------------------------------------------------------------

/// NAME.limits.toml files are parts that others include, not configurations.
pub fn configurations(folder: &Path) -> Result<Vec<Configuration>> {
    let root = folder.parent().unwrap_or(folder);
    let entries = fs::read_dir(folder).map_err(|e| Error::new(format!("{}: {e}", folder.display())))?;
    let mut found = Vec::new();
    for entry in entries {
        let path = entry.map_err(|e| Error::new(format!("{}: {e}", folder.display())))?.path();
        let Some(file) = path.file_name().and_then(|name| name.to_str()) else { continue };
        let Some(name) = file.strip_suffix(".toml") else { continue };
        if name.ends_with(".limits") {
            continue;
        }
        let mut configuration = Configuration { name: name.to_string(), path: path.clone(), ..Configuration::default() };
        let mut kind = None;
        gather(&path, root, &mut configuration, &mut kind, &mut Vec::new())?;
        let Some(kind) = kind else { fail!("{}: no kind", path.display()) };
        configuration.kind = kind;
        found.push(configuration);
    }
    found.sort_by(|a, b| a.name.cmp(&b.name));
    Ok(found)
}

/// one file and its includes
fn gather(path: &Path, root: &Path, parts: &mut Configuration, kind: &mut Option<String>, within: &mut Vec<PathBuf>) -> Result<()> {
    let garbled = |what: &str| Error::new(format!("{}: {what}", path.display()));
    if within.iter().any(|p| p == path) {
        return Err(garbled("includes itself"));
    }
    let text = fs::read_to_string(path).map_err(|e| garbled(&e.to_string()))?;
    let table: toml::Table = text.parse().map_err(|e: toml::de::Error| garbled(e.to_string().trim_end()))?;
    if let Some(value) = table.get("kind") {
        let value = value.as_str().ok_or_else(|| garbled("kind is not a string"))?;
        if let Some(other) = kind.as_deref().filter(|&k| k != value) {
            return Err(garbled(&format!("kind {value} differs from the kind {other} of another file")));
        }
        *kind = Some(value.to_string());
    }
    if let Some(value) = table.get("kit") {
        parts.kit = Some(value.as_str().ok_or_else(|| garbled("kit is not a string"))?.to_string());
    }
    if let Some(corners) = table.get("corner") {
        let corners = corners.as_array().ok_or_else(|| garbled("corner is not a list of [[corner]] tables"))?;
        for corner in corners {
            let name = corner.get("name").and_then(|n| n.as_str()).ok_or_else(|| garbled("a [[corner]] has no name"))?;
            parts.corners.push(name.to_string());
        }
    }
    if let Some(library) = table.get("library") {
        let cells = library.get("cells").and_then(|c| c.as_array()).ok_or_else(|| garbled("[library] has no list of cells"))?;
        for cell in cells {
            let cell = cell.as_str().ok_or_else(|| garbled("[library] cells holds a name that is not a string"))?;
            parts.cells.push(cell.to_string());
        }
    }
    for (list, keys, into) in [
        ("rebuilt", &["committed", "built"][..], &mut parts.rebuilt),
        ("goal", &["figure"][..], &mut parts.goals),
        ("fault", &["name", "patch"][..], &mut parts.faults),
        ("spec", &["name"][..], &mut parts.specs),
    ] {
        let Some(entries) = table.get(list) else { continue };
        let entries = entries.as_array().ok_or_else(|| garbled(&format!("{list} is not a list of [[{list}]] tables")))?;
        for entry in entries {
            for key in keys {
                if let Some(value) = entry.get(*key) {
                    into.push(value.as_str().ok_or_else(|| garbled(&format!("a [[{list}]] {key} is not a string")))?.to_string());
                }
            }
        }
    }
    let included: Vec<&str> = match table.get("include") {
        None => Vec::new(),
        Some(toml::Value::String(one)) => vec![one],
        Some(toml::Value::Array(many)) if many.iter().all(|p| p.is_str()) => many.iter().filter_map(|p| p.as_str()).collect(),
        Some(_) => return Err(garbled("include is not a path or a list of paths")),
    };
    within.push(path.to_path_buf());
    for include in included {
        gather(&root.join(include), root, parts, kind, within)?;
    }
    within.pop();
    Ok(())
}

// ---------------------------------------------------------------------------
// Accuracy gate and left-out cells
// ---------------------------------------------------------------------------
/// rows holding accuracy open
pub fn accuracy_rows(rows: &[Row]) -> Vec<&Row> {
    rows.iter()
        .filter(|row| {
            let parts: Vec<&str> = row.key.split(':').collect();
            // a goals row without an item, or with a * in it, can cover a kit median goal
            let open_goals = parts[1] == "goals" && parts.get(2).is_none_or(|item| item.contains('*'));
            matches!(parts[1], "arcs" | "reference")
                || parts[0] == "swank" && parts[1] == "accuracy"
                || row.key.contains("kit_median")
                || open_goals
        })
        .collect()
}

/// cells that present rows leave out
pub fn left_out(rows: &[Row], config: &str, corner: &str) -> Vec<String> {
    let mut cells = Vec::new();
    for row in rows {
        let parts: Vec<&str> = row.key.splitn(3, ':').collect();
        if parts.len() == 3 && parts[0] == config && parts[1] == "liberty" {
            let item: Vec<&str> = parts[2].split('/').collect();
            if item.len() == 3 && item[1] == corner && item[2] == "present" {
                cells.push(item[0].to_string());
            }
        }
    }
    cells
}

#[cfg(test)]
mod tests {
    use super::*;

    fn manifest() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn case(path: &str) -> PathBuf {
        manifest().join("tests/cases/pending").join(path)
    }

    /// rows checked against signoff/
    fn checked(text: &str) -> Result<Vec<Row>> {
        let rows = parse(text)?;
        check(&rows, &configurations(&manifest().join("signoff"))?, Path::new("signoff/pending"))?;
        Ok(rows)
    }

    /// checks listed under `KIND:`
    fn listed_checks(program: &str, kind: &str) -> Result<Vec<String>> {
        let output = std::process::Command::new(program)
            .args(["help", "checks"])
            .output()
            .map_err(|e| Error::new(format!("{program}: {e}")))?;
        if !output.status.success() {
            fail!("{program} help checks: {}", output.status);
        }
        section(&String::from_utf8_lossy(&output.stdout), kind)
            .ok_or_else(|| Error::new(format!("{program} help checks prints no section {kind}")))
    }

    fn section(text: &str, kind: &str) -> Option<Vec<String>> {
        let mut lines = text.lines().skip_while(|line| line.trim_end() != format!("{kind}:"));
        lines.next()?;
        let checks: Vec<String> = lines
            .take_while(|line| line.starts_with(char::is_whitespace) && !line.trim().is_empty())
            .filter_map(|line| line.split_whitespace().next().map(str::to_string))
            .collect();
        (!checks.is_empty()).then_some(checks)
    }

    #[test]
    fn rows_with_reasons() {
        let rows = parse("# title\n\nswank:cells:hd/buf_8   not built yet\nci_hd:arcs:x/y  7 % off\n").unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[0].key, "swank:cells:hd/buf_8");
        assert_eq!(rows[0].reason, "not built yet");
        assert_eq!(rows[1].line, 4);
    }

    #[test]
    fn garbled_rows_fail() {
        assert!(parse("swank:cells:hd/buf_8\n").is_err());
        assert!(parse("swank:cells:hd/buf_8   \n").is_err());
        assert!(parse("nokey   reason\n").is_err());
        assert!(parse("swank::buf_8   reason\n").is_err());
        assert!(parse(":cells   reason\n").is_err());
        assert!(parse("ci_hd:arcs:x/y:z   reason\n").is_err());
    }

    #[test]
    fn checks_match_signoff() {
        assert_eq!(listed_checks("signoff", "models").unwrap(), MODELS_CHECKS);
    }

    #[test]
    fn missing_or_silent_signoff_fails() {
        assert!(listed_checks("/nonexistent/signoff", "models").is_err());
        assert!(section("block:\n  lock   (project) text\n", "models").is_none());
        assert!(section("models:\ncells:\n  lock   (project) text\n", "models").is_none());
        assert_eq!(section("models:\n  lock   (project) text\ncells:\n  drc  text\n", "models").unwrap(), ["lock"]);
    }

    #[test]
    fn misspelt_keys_fail() {
        for key in ["ci_hd:arcz:sky130_fd_sc_hd__inv_2/tt_025C_1v80/present", "ci_hd:ARCS:x", "foo:bar:baz:qux", "foo:bar:baz"] {
            let error = checked(&format!("# title\n{key}  a reason for it\n")).unwrap_err().message;
            assert!(error.starts_with("signoff/pending line 2: key "), "{key}: {error}");
        }
    }

    #[test]
    fn keys_just_inside_pass() {
        checked(
            "ci_hd:arcs:sky130_fd_sc_hd__inv_2/tt_025C_1v80/delay/A-Y/rise  7 % off\n\
             ci_hdll:reference  median 26 % off\n\
             ci_*:reference:tt_025C_1v80/plain  median 26 % off\n\
             *:rebuilt  not built yet\n\
             ci_hd:liberty:sky130_fd_sc_hd__inv_2/tt_025C_1v80/present  left out, 7 % off\n\
             ci_hd_extremes:arcs:sky130_fd_sc_hd__ebufn_2/ff_150C_1v95/slew/TE_B-Z~neg/fall/between  9 % off between points\n\
             ci_hdll_extremes:reference:ss_n40C_1v44/plain  median 26 % off\n\
             swank:cells:hdll/buf_8  the kit lacks it\n\
             swank:holding:hd/tt_025C_1v80/nor2_1/held_high  glitch error 16 mV\n\
             swank:holding:hdll/ff_150C_1v95/ebufn_2/disabled_a1  glitch error 16 mV\n\
             swank:holding:hd/tt_137p5C_1v80/nor2_1/held_high  glitch error 16 mV\n\
             swank:holding_share:hd/inv_2/held_low  worst error 1.2 mV\n\
             swank:ramp:hd/tt_025C_1v80/inv_2/A_rise  delay error 6 %\n\
             swank:ramp:hdll/tt_137p5C_1v80/nand2_4/B_fall  delay error 6 %\n\
             swank:ramp:hd/ss_n40C_1v44/ebufn_2/A_fall  delay error 6 %\n\
             swank:fits:enable_ramps  not built yet\n\
             swank:accuracy:ramp_delay_median  over the bound\n",
        )
        .unwrap();
    }

    #[test]
    fn keys_just_outside_fail() {
        for key in [
            "swank:cells",
            "swank:cell:buf_8",
            "swank:cells:buf_8",
            "swank:cells:hd/buf_9",
            "swank:cells:hdl/buf_8",
            "swank:fits:thevenin/x",
            "swank:holding:hd/nor2_1/held_high",
            "swank:holding:hd/tt_026C_1v80/nor2_1/held_high",
            "swank:holding:hd/tt_025C_1v80/nor2_2/held_high",
            "swank:holding:hd/tt_025C_1v80/nor2_1/held_middle",
            "swank:holding:hd/tt_025C_1v80/ebufn_2/disabled_a",
            "swank:holding_share:hd/tt_025C_1v80/inv_2/held_low",
            "swank:holding_share:nokit/inv_2/held_low",
            "swank:ramp:hd/inv_2/A_rise",
            "swank:ramp:hd/tt_026C_1v80/inv_2/A_rise",
            "swank:ramp:hd/tt_025C_1v80/inv_2/B_rise",
            "swank:ramp:hd/tt_025C_1v80/inv_2/A_up",
            "swank:ramp:hd/tt_025C_1v80/inv_2/A",
            "swank:ramp:hd/tt_025C_1v80/ebufn_2/TE_B_rise",
            "swank:ramp:nokit/tt_025C_1v80/inv_2/A_rise",
            "swank:fit:thevenin",
            "ci_*:goals:kit_median_error_tt_025C_1v80_plain_pct",
            "ci_hd_extremes:rebuilt",
            "ci_hd:rebuilt:models/samples/sky130_fd_sc_hdll__tt_025C_1v80.lib",
            "ci_hd:reference:tt_025C_1v80/plan",
            "ci_hd_extremes:reference:ff_150C_1v95/plain",
            "ci_hd:arcs:sky130_fd_sc_hd__inv_2/tt_025C_1v80/delay/A-X/rise",
            "ci_hd:arcs:sky130_fd_sc_hd__inv_2/tt_025C_1v80/delay/A-Y/up",
            "ci_hd:arcs:sky130_fd_sc_hd__inv_2/tt_025C_1v80/delay/A-Y~neg/rise",
            "ci_hd:arcs:sky130_fd_sc_hd__nor2_1/tt_025C_1v80/leakage/A&C",
            "ci_hd:arcs:sky130_fd_sc_hd__inv_2/ss_n40C_1v44/delay/A-Y/rise",
            "ci_hd:arcs:sky130_fd_sc_hd__inv_2/tt_025C_1v80/q*",
            "ci_hd:logic:sky130_fd_sc_hd__inv_2/tt_025C_1v80/liberty/A",
            "ci_hd:liberty:tt_025C_1v80/openSTA",
            "fill_*:arcs",
            "ci_hd_extremes_*:arcs",
            "ci_hd:lock",
            "ci_hd:*",
            "ci_hd:Arcs",
            "ci_hdl:arcs:x",
        ] {
            assert!(checked(&format!("{key}  a reason for it\n")).is_err(), "{key}");
        }
    }

    #[test]
    fn present_rows_name_held_cells_and_corners() {
        for (key, says) in [
            ("ci_hd:liberty:sky130_fd_sc_hdll__inv_2/tt_025C_1v80/present", "ci_hd.toml holds no cell"),
            ("ci_hd:liberty:sky130_fd_sc_hd__inv_2/ss_n40C_1v44/present", "ci_hd.toml holds no corner"),
            ("ci_hd:liberty:ss_n40C_1v44/present", "whole-corner present row"),
            ("ci_hd:liberty:tt_025C_1v80/present", "whole-corner present row"),
            ("ci_hd:liberty:*/tt_025C_1v80/present", "without *"),
            ("ci_*:liberty:sky130_fd_sc_hd__inv_2/tt_025C_1v80/present", "without *"),
            ("ci_hd:liberty:sky130_fd_sc_hd__inv_2/tt_025C_1v80/x/present", "CELL/CORNER/present"),
        ] {
            let error = checked(&format!("{key}  a reason for it\n")).unwrap_err().message;
            assert!(error.contains(says), "{key}: {error}");
        }
    }

    #[test]
    fn other_kinds_fail_naming_their_file() {
        let block = Configuration {
            name: "ci_hd".to_string(),
            path: PathBuf::from("signoff/ci_hd.toml"),
            kind: "block".to_string(),
            ..Configuration::default()
        };
        let rows = parse("ci_hd:arcs  a reason for it\n").unwrap();
        let error = check(&rows, &[block], Path::new("signoff/pending")).unwrap_err().message;
        assert!(error.contains("signoff/ci_hd.toml: swank knows no checks of kind block"), "{error}");
    }

    #[test]
    fn committed_rows_pass() {
        let list = read(&manifest().join("signoff/pending")).unwrap();
        assert!(list.path.ends_with("signoff/pending"));
        assert!(!list.rows.is_empty());
    }

    // each case file holds one bad row after a good one
    #[test]
    fn strict_rows_fail_naming_file_line_and_reason() {
        for (file, line, says) in [
            ("one_word_reason", 6, "reason pending has 1 word, and a reason takes at least three"),
            ("duplicate_key", 7, "key swank:fits:thevenin repeats line 5"),
            ("unknown_present", 6, "inv_2 is no cell or corner of"),
            ("unknown_rebuilt", 6, "inv_9 is no committed or built file of a [[rebuilt]] of"),
            ("unknown_swank", 6, "thevenz is no item of part fits"),
        ] {
            let path = case(&format!("strict/signoff/{file}"));
            let error = match read(&path) {
                Ok(list) => panic!("{file}: read {} rows without an error", list.rows.len()),
                Err(error) => error.message,
            };
            let at = format!("{} line {line}: ", path.canonicalize().unwrap().display());
            assert!(error.starts_with(&at) && error.contains(says), "{file}: {error}");
        }
    }

    #[test]
    fn strict_rows_of_every_known_form_pass() {
        let list = read(&case("strict/signoff/known")).unwrap();
        assert_eq!(list.rows.len(), 16);
    }

    #[test]
    fn list_without_configuration_fails() {
        let path = case("no_configuration/signoff/pending");
        let error = match read(&path) {
            Ok(list) => panic!("read {} rows without an error", list.rows.len()),
            Err(error) => error.message,
        };
        assert!(error.contains("no_configuration/signoff/pending: ") && error.contains("holds no configuration"), "{error}");
    }

    #[test]
    fn included_parts_count() {
        let list = read(&case("project/signoff/pending")).unwrap();
        assert_eq!(list.rows.len(), 2);
        let found = configurations(&case("project/signoff")).unwrap();
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].kind, "models");
        assert_eq!(found[0].corners, ["tt_025C_1v80"]);
    }

    #[test]
    fn garbled_configuration_fails_naming_its_file() {
        for (folder, says) in [
            ("garbled", "unclosed array"),
            ("nameless_corner", "a [[corner]] has no name"),
            ("self_include", "includes itself"),
        ] {
            let error = read(&case(&format!("{folder}/signoff/pending"))).unwrap_err().message;
            assert!(error.contains(&format!("{folder}/signoff/ci_hd.toml: ")) && error.contains(says), "{error}");
        }
        let error = read(&case("missing_include/signoff/pending")).unwrap_err().message;
        assert!(error.contains("missing_include/signoff/absent.limits.toml"), "{error}");
    }

    #[test]
    fn patterns_match_whole_names() {
        assert!(matches("ci_*", "ci_hd"));
        assert!(!matches("ci_*", "full_hd"));
        assert!(matches("*", "ci_hd"));
        assert!(matches("a*b*c", "axbyc"));
        assert!(!matches("a*b*c", "acb"));
        assert!(!matches("ab*ba", "aba"));
        assert!(!matches("ci_hd", "ci_hdll"));
        assert!(!matches("ci_hdll", "ci_hd"));
    }

    #[test]
    fn root_found_from_a_subfolder() {
        assert_eq!(find_root(&manifest().join("src")).unwrap(), manifest().canonicalize().unwrap());
        assert_eq!(find_root(&case("project/signoff")).unwrap(), case("project").canonicalize().unwrap());
    }

    #[test]
    fn folder_outside_a_project_fails() {
        let outside = std::env::temp_dir();
        let error = find_root(&outside).unwrap_err().message;
        assert!(error.contains("not inside a project"), "{error}");
        assert!(find_root(&case("nonexistent")).is_err());
    }

    #[test]
    fn accuracy_rows_are_found() {
        let rows = parse(
            "ci_hd:arcs:sky130_fd_sc_hd__inv_2/tt_025C_1v80/delay/A-Y/rise  7 % off\n\
             ci_hdll:reference  median 26 % off\n\
             ci_hd:goals:kit_median_error_tt_025C_1v80_plain_pct  over the bound\n\
             swank:accuracy:ramp_delay_median  over the bound\n\
             ci_hd:liberty:sky130_fd_sc_hd__inv_2/tt_025C_1v80/present  left out, 7 % off\n\
             swank:cells:hd/buf_8  not built yet\n\
             swank:arcsx:y  a check named like arcs but not arcs\n\
             ci_hd:goals  every goal open\n\
             ci_hd:goals:kit_*  goals by pattern\n\
             ci_hd:goals:area_um2  a goal that is no accuracy figure\n",
        )
        .unwrap();
        let keys: Vec<&str> = accuracy_rows(&rows).iter().map(|r| r.key.as_str()).collect();
        assert_eq!(
            keys,
            [
                "ci_hd:arcs:sky130_fd_sc_hd__inv_2/tt_025C_1v80/delay/A-Y/rise",
                "ci_hdll:reference",
                "ci_hd:goals:kit_median_error_tt_025C_1v80_plain_pct",
                "swank:accuracy:ramp_delay_median",
                "ci_hd:goals",
                "ci_hd:goals:kit_*"
            ]
        );
    }

    #[test]
    fn left_out_reads_present_rows() {
        let rows = parse(
            "ci_hd:liberty:sky130_fd_sc_hd__nand2_4/tt_025C_1v80/present  delay 7 % off at the between point\n\
             ci_hdll:liberty:sky130_fd_sc_hdll__inv_2/tt_025C_1v80/present  in another library\n\
             ci_hd:liberty:sky130_fd_sc_hd__inv_2/ss_n40C_1v44/present  at another corner\n\
             ci_hd:liberty:tt_025C_1v80/present  a whole corner\n\
             swank:cells:hd/buf_8  not built yet\n",
        )
        .unwrap();
        assert_eq!(left_out(&rows, "ci_hd", "tt_025C_1v80"), vec!["sky130_fd_sc_hd__nand2_4".to_string()]);
        assert!(left_out(&rows, "ci_hd", "ff_100C_1v95").is_empty());
    }
}
