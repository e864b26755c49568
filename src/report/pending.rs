// ---------------------------------------------------------------------------
// pending.rs             Rows of signoff/pending and the accuracy gate
// ---------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};

use crate::{fail, Error, Result};

/// checks of kind models
pub const MODELS_CHECKS: [&str; 9] = ["lock", "logic", "liberty", "arcs", "reference", "spec", "rebuilt", "goals", "faults"];

/// PART of swank:PART:ITEM
pub const PARTS: [&str; 22] = [
    "accuracy",
    "budgets",
    "cases",
    "cells",
    "closed_forms",
    "corners",
    "ebufn_2",
    "faults",
    "fits",
    "kit",
    "liberty",
    "playback",
    "pushout",
    "release",
    "reports",
    "scale_out",
    "search",
    "signoff",
    "subcircuits",
    "sweeps",
    "tools",
    "wires",
];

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
#[derive(Clone, Debug, PartialEq)]
pub struct Configuration {
    pub name: String,
    pub path: PathBuf,
    pub kind: String,
    pub corners: Vec<String>,
    pub cells: Vec<String>,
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

/// keys checked against configurations
pub fn read(path: &Path) -> Result<List> {
    let path = path.canonicalize().map_err(|e| Error::new(format!("{}: {e}", path.display())))?;
    let text = fs::read_to_string(&path).map_err(|e| Error::new(format!("{}: {e}", path.display())))?;
    let rows = parse_file(&text, &path)?;
    let Some(folder) = path.parent() else { fail!("{}: not a file in a folder", path.display()) };
    check(&rows, &configurations(folder)?, &path)?;
    Ok(List { path, rows })
}

/// reasonless or malformed rows fail
pub fn parse(text: &str) -> Result<Vec<Row>> {
    parse_file(text, Path::new("signoff/pending"))
}

fn parse_file(text: &str, file: &Path) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = match line.split_once(char::is_whitespace) {
            Some((key, reason)) => (key, reason.trim()),
            None => (line, ""),
        };
        if reason.is_empty() {
            fail!("{} line {}: row {key} gives no reason", file.display(), index + 1);
        }
        let parts: Vec<&str> = key.split(':').collect();
        if !(2..=3).contains(&parts.len()) || parts.iter().any(|p| p.is_empty()) {
            fail!("{} line {}: key {key} is not NAME:CHECK or NAME:CHECK:ITEM", file.display(), index + 1);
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
        if fields.len() != 3 || !PARTS.contains(&fields[1]) {
            return Err(format!("the project's own rows are swank:PART:ITEM, PART one of {}", PARTS.join(", ")));
        }
        return Ok(());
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
    match fields.get(2) {
        Some(item) if fields[1] == "liberty" && item.rsplit('/').next() == Some("present") => present(fields[0], item, &named),
        _ => Ok(()),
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
        let mut parts = Parts::default();
        gather(&path, root, &mut parts, &mut Vec::new())?;
        let Some(kind) = parts.kind else { fail!("{}: no kind", path.display()) };
        found.push(Configuration { name: name.to_string(), path, kind, corners: parts.corners, cells: parts.cells });
    }
    found.sort_by(|a, b| a.name.cmp(&b.name));
    Ok(found)
}

#[derive(Default)]
struct Parts {
    kind: Option<String>,
    corners: Vec<String>,
    cells: Vec<String>,
}

/// one file and its includes
fn gather(path: &Path, root: &Path, parts: &mut Parts, within: &mut Vec<PathBuf>) -> Result<()> {
    let garbled = |what: &str| Error::new(format!("{}: {what}", path.display()));
    if within.iter().any(|p| p == path) {
        return Err(garbled("includes itself"));
    }
    let text = fs::read_to_string(path).map_err(|e| garbled(&e.to_string()))?;
    let table: toml::Table = text.parse().map_err(|e: toml::de::Error| garbled(e.to_string().trim_end()))?;
    if let Some(kind) = table.get("kind") {
        let kind = kind.as_str().ok_or_else(|| garbled("kind is not a string"))?;
        if let Some(other) = parts.kind.as_deref().filter(|&k| k != kind) {
            return Err(garbled(&format!("kind {kind} differs from the kind {other} of another file")));
        }
        parts.kind = Some(kind.to_string());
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
    let included: Vec<&str> = match table.get("include") {
        None => Vec::new(),
        Some(toml::Value::String(one)) => vec![one],
        Some(toml::Value::Array(many)) if many.iter().all(|p| p.is_str()) => many.iter().filter_map(|p| p.as_str()).collect(),
        Some(_) => return Err(garbled("include is not a path or a list of paths")),
    };
    within.push(path.to_path_buf());
    for include in included {
        gather(&root.join(include), root, parts, within)?;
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
        let rows = parse("# title\n\nswank:cells:buf_8   not built yet\nci_hd:arcs:x/y  7 % off\n").unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[0].key, "swank:cells:buf_8");
        assert_eq!(rows[0].reason, "not built yet");
        assert_eq!(rows[1].line, 4);
    }

    #[test]
    fn garbled_rows_fail() {
        assert!(parse("swank:cells:buf_8\n").is_err());
        assert!(parse("swank:cells:buf_8   \n").is_err());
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
             ci_hdll:reference  median 26 %\n\
             ci_*:goals:kit_median_error_tt_025C_1v80_plain_pct  over the bound\n\
             *:rebuilt  not built yet\n\
             ci_hd:liberty:sky130_fd_sc_hd__inv_2/tt_025C_1v80/present  left out, 7 % off\n\
             swank:cells:buf_8  not built yet\n\
             swank:accuracy:ramp_delay_median  over the bound\n",
        )
        .unwrap();
    }

    #[test]
    fn keys_just_outside_fail() {
        for key in [
            "swank:cells",
            "swank:cell:buf_8",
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
            corners: Vec::new(),
            cells: Vec::new(),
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
            "ci_hd:arcs:sky130_fd_sc_hd__inv_2/tt_025C_1v80/delay/A-Y/rise  off\n\
             ci_hdll:reference  median 26 %\n\
             ci_hd:goals:kit_median_error_tt_025C_1v80_plain_pct  over\n\
             swank:accuracy:ramp_delay_median  over\n\
             ci_hd:liberty:sky130_fd_sc_hd__inv_2/tt_025C_1v80/present  left out, 7 % off\n\
             swank:cells:buf_8  not built yet\n\
             swank:arcsx:y  a check named like arcs but not arcs\n\
             ci_hd:goals  every goal\n\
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
             ci_hdll:liberty:sky130_fd_sc_hdll__inv_2/tt_025C_1v80/present  other library\n\
             ci_hd:liberty:sky130_fd_sc_hd__inv_2/ss_n40C_1v44/present  other corner\n\
             ci_hd:liberty:tt_025C_1v80/present  a whole corner\n\
             swank:cells:buf_8  not built yet\n",
        )
        .unwrap();
        assert_eq!(left_out(&rows, "ci_hd", "tt_025C_1v80"), vec!["sky130_fd_sc_hd__nand2_4".to_string()]);
        assert!(left_out(&rows, "ci_hd", "ff_100C_1v95").is_empty());
    }
}
