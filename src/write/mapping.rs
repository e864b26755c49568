// ---------------------------------------------------------------------------
// mapping.rs             Yosys mapping and proof of a written Liberty
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fs;
use std::io::ErrorKind as IoErrorKind;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

use crate::error::{ErrorKind, IoPath};
use crate::kit::cells::CELLS;
use crate::kit::corner::Library;
use crate::spice::stop::{self, Ended};
use crate::{fail, Error, Result};

// ---------------------------------------------------------------------------
// Script, design and run folder
// ---------------------------------------------------------------------------

const SCRIPT: &str = include_str!("../../decks/yosys_map.ys");
const DESIGN: &str = include_str!("../../tests/cases/yosys/bus_slice.v");

// files of the run folder
const LIBERTY_FILE: &str = "liberty.lib";
const DESIGN_FILE: &str = "bus_slice.v";
const MODELS_FILE: &str = "models.v";
const CONSTRAINTS_FILE: &str = "abc.constr";
const MAPPED_FILE: &str = "mapped.v";
const SCRIPT_FILE: &str = "map.ys";
const LOG_FILE: &str = "yosys.log";
const CONSOLE_FILE: &str = "yosys.console";
const TEMPORARY_FOLDER: &str = "tmp";

/// A run takes about a second; a run this long has hung. The limit ends the
/// run's process group, yosys-abc with it.
pub const TIME_LIMIT: Duration = Duration::from_secs(120);

/// the one line `sat -prove` prints for a proof
pub const PROOF_PASSED: &str = "SAT proof finished - no model found: SUCCESS!";

/// A written Liberty mapped and proven equal to the design.
#[derive(Clone, Debug, PartialEq)]
pub struct Mapping {
    pub liberty: PathBuf,
    /// instances by full cell name
    pub cells_used: BTreeMap<String, usize>,
    pub proof: String,
    /// wall time of the Yosys run
    pub seconds: f64,
}

impl Mapping {
    /// one line for a report
    pub fn summary(&self) -> String {
        let cells: Vec<String> = self.cells_used.iter().map(|(cell, count)| format!("{cell} {count}")).collect();
        format!("{}: proven equal in {:.1} s with {}", self.liberty.display(), self.seconds, cells.join(", "))
    }
}

/// Maps the bus slice with the Liberty and proves the mapped netlist equal to
/// the source over the kit's cell models, read from `models_path` into
/// `models_text`. The Liberty may hold any of the six cells that include an
/// inverter, a buffer and a two-input gate. `work` belongs to the run: its own
/// files in it are replaced, nothing else is removed.
pub fn map_with_models(models_text: &str, models_path: &Path, library: Library, liberty: &Path, work: &Path) -> Result<Mapping> {
    let text = fs::read_to_string(liberty).at(liberty)?;
    let cells = check_liberty_cells(&text, library).map_err(|e| e.context(liberty.display()))?;
    let models = cells
        .iter()
        .map(|cell| functional_model(models_text, &library.cell_name(cell), models_path))
        .collect::<Result<Vec<String>>>()?;

    let work = std::path::absolute(work).at(work)?;
    clear_run_files(&work)?;
    let script = render_script(library, &cells)?;
    for (name, content) in [
        (LIBERTY_FILE, text.as_str()),
        (DESIGN_FILE, DESIGN),
        (MODELS_FILE, &models.join("\n\n")),
        (SCRIPT_FILE, &script),
    ] {
        let path = work.join(name);
        fs::write(&path, content).at(&path)?;
    }

    let start = Instant::now();
    let exit = run_yosys(&work).map_err(|e| e.context(liberty.display()))?;
    let seconds = start.elapsed().as_secs_f64();
    let read = |name: &str| -> Result<String> {
        let path = work.join(name);
        let bytes = fs::read(&path).map_err(|e| Error::new(format!("{}: yosys output {}: {e}", liberty.display(), path.display())))?;
        Ok(String::from_utf8_lossy(&bytes).into_owned())
    };
    let proof = judge_run(liberty, exit, &read(LOG_FILE)?, &read(CONSOLE_FILE)?)?;
    let netlist = read(MAPPED_FILE)?;
    let cells_used = check_cells_used(count_cells(&netlist), library, &cells)
        .map_err(|e| e.context(format!("{}: mapped netlist {}", liberty.display(), work.join(MAPPED_FILE).display())))?;
    Ok(Mapping { liberty: liberty.to_path_buf(), cells_used, proof, seconds })
}

fn clear_run_files(work: &Path) -> Result<()> {
    fs::create_dir_all(work).at(work)?;
    for name in [LIBERTY_FILE, DESIGN_FILE, MODELS_FILE, CONSTRAINTS_FILE, MAPPED_FILE, SCRIPT_FILE, LOG_FILE, CONSOLE_FILE] {
        let path = work.join(name);
        match fs::remove_file(&path) {
            Err(e) if e.kind() != IoErrorKind::NotFound => return Err(e).at(&path),
            _ => {}
        }
    }
    let temporary = work.join(TEMPORARY_FOLDER);
    match fs::remove_dir_all(&temporary) {
        Err(e) if e.kind() != IoErrorKind::NotFound => return Err(e).at(&temporary),
        _ => {}
    }
    fs::create_dir(&temporary).at(&temporary)
}

/// exit code, none for a signal
fn run_yosys(work: &Path) -> Result<Option<i32>> {
    let console_path = work.join(CONSOLE_FILE);
    let console = fs::File::create(&console_path).at(&console_path)?;
    let mut command = Command::new("yosys");
    command
        .args(["-q", "-l", LOG_FILE, "-s", SCRIPT_FILE])
        .current_dir(work)
        // abc makes its folders under TMPDIR, so they stay in the run folder
        .env("TMPDIR", work.join(TEMPORARY_FOLDER))
        // Yosys 0.69 reuses one abc process through pipes and waits for its
        // prompt, which yosys-abc flushed here only under a terminal type that
        // readline drives: without TERM, or with TERM=dumb, both processes
        // blocked reading for ever (YosysHQ/yosys pull request 5671, "Only
        // reuse ABC processes if we're using yosys-abc and it was built with
        // ENABLE_READLINE")
        .env("TERM", "xterm")
        .stdin(Stdio::null())
        .stdout(console.try_clone().at(&console_path)?)
        .stderr(console);
    let running = stop::spawn(&mut command)?;
    match running.wait_within(TIME_LIMIT)? {
        Ended::Exited(status) => Ok(status.code()),
        Ended::TimedOut => {
            fail!("log {}: yosys ran past its {} s limit and was ended", work.join(LOG_FILE).display(), TIME_LIMIT.as_secs())
        }
    }
}

// ---------------------------------------------------------------------------
// Script fields
// ---------------------------------------------------------------------------

/// Fields of the script for the cells of the run. The design's three-state
/// drivers need ebufn_2, and a buffer is barred in each half only while the
/// other one is there to take its place.
pub fn script_fields(library: Library, cells: &[&str]) -> Vec<(&'static str, String)> {
    let prefix = library.prefix();
    let defines = if cells.contains(&"ebufn_2") { format!("-DEBUFN={prefix}ebufn_2 ") } else { String::new() };
    let both_buffers = cells.contains(&"buf_8") && cells.contains(&"clkbuf_4");
    let dont_use = |cell: &str| if both_buffers { format!(" -dont_use {prefix}{cell}") } else { String::new() };
    vec![
        ("liberty", LIBERTY_FILE.to_string()),
        ("design", DESIGN_FILE.to_string()),
        ("models", MODELS_FILE.to_string()),
        ("constraints", CONSTRAINTS_FILE.to_string()),
        ("mapped", MAPPED_FILE.to_string()),
        ("prefix", prefix.to_string()),
        ("defines", defines),
        ("select_dont_use", dont_use("clkbuf_4")),
        ("drive_dont_use", dont_use("buf_8")),
    ]
}

/// the script for the cells of the run
pub fn render_script(library: Library, cells: &[&str]) -> Result<String> {
    let fields = script_fields(library, cells);
    let fields: Vec<(&str, &str)> = fields.iter().map(|(name, value)| (*name, value.as_str())).collect();
    render(SCRIPT, &fields)
}

/// Fills every `{{name}}`; an unknown, unused or unfilled field fails.
pub fn render(template: &str, fields: &[(&str, &str)]) -> Result<String> {
    let mut out = String::with_capacity(template.len());
    let mut used = vec![false; fields.len()];
    let mut rest = template;
    while let Some(open) = rest.find("{{") {
        out.push_str(&rest[..open]);
        let after = &rest[open + 2..];
        let Some(close) = after.find("}}") else { fail!("field {{{{ without }}}} in the script template") };
        let name = &after[..close];
        let Some(index) = fields.iter().position(|(field, _)| *field == name) else {
            fail!("script template field {{{{{name}}}}} is not filled");
        };
        used[index] = true;
        out.push_str(fields[index].1);
        rest = &after[close + 2..];
    }
    out.push_str(rest);
    if let Some(index) = used.iter().position(|u| !u) {
        fail!("field {} is given but the script template has no {{{{{}}}}}", fields[index].0, fields[index].0);
    }
    Ok(out)
}

// ---------------------------------------------------------------------------
// Liberty cells and kit models
// ---------------------------------------------------------------------------

/// names of the cell groups, in file order
pub fn liberty_cells(text: &str) -> Vec<String> {
    let mut cells = Vec::new();
    for (at, _) in text.match_indices("cell") {
        let before = text[..at].chars().next_back();
        if before.is_some_and(|c| c.is_alphanumeric() || c == '_') {
            continue;
        }
        let Some(rest) = text[at + "cell".len()..].trim_start().strip_prefix('(') else { continue };
        let Some(close) = rest.find(')') else { continue };
        let name = rest[..close].trim().trim_matches('"').trim();
        if !name.is_empty() {
            cells.push(name.to_string());
        }
    }
    cells
}

/// The cells of the six that the Liberty holds, in the order of `CELLS`. Each
/// is defined once and no other cell is. inv_2 drives the inputs in the abc
/// constraints, and abc refuses a library of fewer than three cell functions
/// (three-state cells not counted), so a buffer and a NAND or NOR are needed
/// as well.
pub fn check_liberty_cells(text: &str, library: Library) -> Result<Vec<&'static str>> {
    let names = liberty_cells(text);
    for (index, name) in names.iter().enumerate() {
        let count = names.iter().filter(|other| *other == name).count();
        if count > 1 && !names[..index].contains(name) {
            fail!("cell {name} is defined {count} times");
        }
    }
    let cells: Vec<&'static str> = CELLS.iter().copied().filter(|cell| names.contains(&library.cell_name(cell))).collect();
    check_mappable(&cells, library)?;
    let known: Vec<String> = cells.iter().map(|cell| library.cell_name(cell)).collect();
    let foreign: Vec<&str> = names.iter().filter(|name| !known.contains(name)).map(String::as_str).collect();
    if !foreign.is_empty() {
        fail!("cells {}, which are not among the six {} cells of the mapping design", foreign.join(", "), library.short());
    }
    Ok(cells)
}

/// The cells, by their short names, hold an inverter, a buffer and a
/// two-input gate, as the mapping needs.
pub fn check_mappable(cells: &[&str], library: Library) -> Result<()> {
    let missing = |function: &str, wanted: &str| {
        Err(Error::of_kind(ErrorKind::MissingCell, format!("no {function} ({wanted}), without which abc cannot map the design")))
    };
    if !cells.contains(&"inv_2") {
        return missing("inverter", &format!("cell {}", library.cell_name("inv_2")));
    }
    for (function, either, or) in [("buffer", "buf_8", "clkbuf_4"), ("two-input gate", "nand2_4", "nor2_1")] {
        if !cells.contains(&either) && !cells.contains(&or) {
            return missing(function, &format!("cell {} or {}", library.cell_name(either), library.cell_name(or)));
        }
    }
    Ok(())
}

/// The kit file holds four models of each cell: with and without power pins,
/// each plain and with a specify block. Yosys reads the plain one without
/// power pins, whose primitives need no user-defined ones.
pub fn functional_model(text: &str, cell: &str, file: &Path) -> Result<String> {
    let mut found = Vec::new();
    for (at, _) in text.match_indices("module ") {
        if at > 0 && !text[..at].ends_with('\n') {
            continue;
        }
        let rest = &text[at + "module ".len()..];
        let name: String = rest.trim_start().chars().take_while(|c| c.is_alphanumeric() || *c == '_' || *c == '$').collect();
        if name != cell {
            continue;
        }
        let Some(end) = rest.find("endmodule") else { fail!("{}: module {cell} has no endmodule", file.display()) };
        let model = &text[at..at + "module ".len() + end + "endmodule".len()];
        if !model.contains("VPWR") && !model.contains("specify") {
            found.push(model);
        }
    }
    match found.as_slice() {
        [model] => Ok(format!("{model}\n")),
        [] => Err(Error::of_kind(ErrorKind::MissingCell, format!("{}: no model of {cell} without power pins and timing", file.display()))),
        _ => fail!("{}: {} models of {cell} without power pins and timing", file.display(), found.len()),
    }
}

// ---------------------------------------------------------------------------
// Run outcome
// ---------------------------------------------------------------------------

/// The passing proof line, or why there is none.
pub fn proof_line(log: &str) -> Result<String> {
    let lines: Vec<&str> = log.lines().map(str::trim).filter(|line| line.starts_with("SAT proof finished")).collect();
    match lines.as_slice() {
        [line] if *line == PROOF_PASSED => Ok(line.to_string()),
        [line] => fail!("the mapped netlist is not proven equal to the design: {line}"),
        [] => fail!("the log reports no proof"),
        _ => fail!("the log reports {} proofs where one was run", lines.len()),
    }
}

/// Any warning, a failed exit or a missing proof fails the Liberty.
pub fn judge_run(liberty: &Path, exit: Option<i32>, log: &str, console: &str) -> Result<String> {
    let mut warnings: Vec<&str> = Vec::new();
    for line in log.lines().chain(console.lines()).map(str::trim) {
        if line.to_ascii_lowercase().contains("warning") && !warnings.contains(&line) {
            warnings.push(line);
        }
    }
    let mut reasons = Vec::new();
    if !warnings.is_empty() {
        let shown: Vec<&str> = warnings.iter().take(3).copied().collect();
        reasons.push(format!("yosys warns ({} lines): {}", warnings.len(), shown.join(" | ")));
    }
    match exit {
        Some(0) => {}
        Some(code) => {
            let error = log.lines().chain(console.lines()).map(str::trim).find(|line| line.starts_with("ERROR"));
            reasons.push(format!("yosys exited with code {code} ({})", error.unwrap_or("no ERROR line")));
        }
        None => reasons.push("yosys was ended by a signal".to_string()),
    }
    let proof = proof_line(log);
    if let Err(e) = &proof {
        reasons.push(e.message.clone());
    }
    if !reasons.is_empty() {
        fail!("{}: {}", liberty.display(), reasons.join("; "));
    }
    proof
}

/// Instances by cell type in a netlist from `write_verilog -noexpr`, where
/// every instance opens with a line `type name (`.
pub fn count_cells(netlist: &str) -> BTreeMap<String, usize> {
    let mut counts = BTreeMap::new();
    for line in netlist.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if let [cell, _, "("] = words.as_slice() {
            *counts.entry(cell.trim_start_matches('\\').to_string()).or_insert(0) += 1;
        }
    }
    counts
}

/// Only the cells of the run, each at least once: a cell left out has its
/// function unproven.
pub fn check_cells_used(counts: BTreeMap<String, usize>, library: Library, cells: &[&str]) -> Result<BTreeMap<String, usize>> {
    let names: Vec<String> = cells.iter().map(|cell| library.cell_name(cell)).collect();
    let foreign: Vec<&str> = counts.keys().filter(|cell| !names.contains(cell)).map(String::as_str).collect();
    if !foreign.is_empty() {
        fail!("instances of {}, which are not among the cells of the Liberty", foreign.join(", "));
    }
    let unused: Vec<&str> = names.iter().filter(|name| !counts.contains_key(*name)).map(String::as_str).collect();
    if !unused.is_empty() {
        fail!("no instance of {}, so the proof does not cover them", unused.join(", "));
    }
    Ok(counts)
}

#[cfg(test)]
mod tests {
    use super::*;

    const PASSING: &str = "Solving problem with 13453 variables and 34722 clauses..\nSAT proof finished - no model found: SUCCESS!\n\nEnd of script.\n";
    const FAILING: &str = "Solving problem with 13453 variables and 34722 clauses..\nSAT proof finished - model found: FAIL!\n\nERROR: Called with -verify and proof did fail!\n";

    #[test]
    fn proof_line_passes_only_the_success_line() {
        assert_eq!(proof_line(PASSING).unwrap(), PROOF_PASSED);
        assert!(proof_line(FAILING).unwrap_err().message.contains("model found: FAIL!"));
        assert!(proof_line("").unwrap_err().message.contains("no proof"));
        assert!(proof_line("SAT proof finished - no model \u{fffd}found: SUCC\n").is_err());
        assert!(proof_line("SAT proof finished - no model found: SUCCESS!\nSAT proof finished - no model found: SUCCESS!\n").is_err());
        assert!(proof_line("sat -verify -prove trigger 0\nSUCCESS!\n").is_err());
    }

    #[test]
    fn judge_names_the_liberty_and_every_reason() {
        let liberty = Path::new("/made/up/nokit.lib");
        assert_eq!(judge_run(liberty, Some(0), PASSING, "").unwrap(), PROOF_PASSED);
        let e = judge_run(liberty, Some(1), FAILING, "ERROR: Called with -verify and proof did fail!\n").unwrap_err();
        assert!(e.message.starts_with("/made/up/nokit.lib: "), "{}", e.message);
        assert!(e.message.contains("code 1") && e.message.contains("not proven equal"), "{}", e.message);
        let warned = format!("Warning: Wire bus_slice.\\bus [7] is used but has no driver.\n{PASSING}");
        let e = judge_run(liberty, Some(0), &warned, "Warning: Wire bus_slice.\\bus [7] is used but has no driver.\n").unwrap_err();
        assert!(e.message.contains("yosys warns (1 lines)"), "{}", e.message);
        assert!(judge_run(liberty, Some(0), PASSING, "ABC: Warning: The network is combinational\n").is_err());
        assert!(judge_run(liberty, None, PASSING, "").unwrap_err().message.contains("signal"));
        assert!(judge_run(liberty, Some(0), "\u{0}\u{1}garbled", "").is_err());
    }

    #[test]
    fn cells_counted_in_either_order() {
        let first = "module bus_slice(a, y);\n  sky130_fd_sc_hd__inv_2 _1_ (\n    .A(a),\n    .Y(n)\n  );\n  sky130_fd_sc_hd__nor2_1 _2_ (\n  );\n  sky130_fd_sc_hd__inv_2 _3_ (\n  );\nendmodule\n";
        let second = "module bus_slice(a, y);\n  sky130_fd_sc_hd__nor2_1 _2_ (\n  );\n  sky130_fd_sc_hd__inv_2 _3_ (\n  );\n  sky130_fd_sc_hd__inv_2 _1_ (\n  );\nendmodule\n";
        for netlist in [first, second] {
            let counts = count_cells(netlist);
            assert_eq!(counts.len(), 2);
            assert_eq!((counts["sky130_fd_sc_hd__inv_2"], counts["sky130_fd_sc_hd__nor2_1"]), (2, 1));
        }
        assert_eq!(count_cells("  \\$_AND_  _4_ (\n")["$_AND_"], 1);
    }

    fn all_six(library: Library) -> BTreeMap<String, usize> {
        CELLS.iter().map(|cell| (library.cell_name(cell), 1)).collect()
    }

    const FOUR: [&str; 4] = ["inv_2", "nor2_1", "ebufn_2", "clkbuf_4"];

    #[test]
    fn every_cell_used_and_no_other() {
        assert!(check_cells_used(all_six(Library::Hd), Library::Hd, &CELLS).is_ok());
        let mut missing = all_six(Library::Hd);
        missing.remove("sky130_fd_sc_hd__clkbuf_4");
        assert!(check_cells_used(missing, Library::Hd, &CELLS).unwrap_err().message.contains("sky130_fd_sc_hd__clkbuf_4"));
        let mut foreign = all_six(Library::Hd);
        foreign.insert("$_AND_".to_string(), 1);
        assert!(check_cells_used(foreign, Library::Hd, &CELLS).unwrap_err().message.contains("$_AND_"));
        assert!(check_cells_used(all_six(Library::Hdll), Library::Hd, &CELLS).is_err());
    }

    #[test]
    fn only_the_cells_of_the_liberty_used() {
        let four: BTreeMap<String, usize> = FOUR.iter().map(|cell| (Library::Hd.cell_name(cell), 2)).collect();
        assert_eq!(check_cells_used(four.clone(), Library::Hd, &FOUR).unwrap(), four);
        let e = check_cells_used(all_six(Library::Hd), Library::Hd, &FOUR).unwrap_err();
        assert!(e.message.contains("sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__nand2_4"), "{}", e.message);
        let mut missing = four.clone();
        missing.remove("sky130_fd_sc_hd__ebufn_2");
        assert!(check_cells_used(missing, Library::Hd, &FOUR).unwrap_err().message.contains("sky130_fd_sc_hd__ebufn_2"));
    }

    fn cell_groups(library: Library, cells: &[&str]) -> String {
        cells.iter().map(|cell| format!("cell (\"{}\") {{ }}\n", library.cell_name(cell))).collect()
    }

    #[test]
    fn liberty_cells_listed_and_checked() {
        let text = "library (x) {\n  cell (\"a__inv_2\") {\n  }\n  cell(b__nor2_1) {\n    test_cell (c) {}\n  }\n}\n";
        assert_eq!(liberty_cells(text), vec!["a__inv_2", "b__nor2_1"]);
        let six = cell_groups(Library::Hdll, &CELLS);
        assert_eq!(check_liberty_cells(&six, Library::Hdll).unwrap(), CELLS);
        let e = check_liberty_cells(&six, Library::Hd).unwrap_err();
        assert_eq!(e.kind, ErrorKind::MissingCell);
        let twice = format!("{six}cell (\"sky130_fd_sc_hdll__nor2_1\") {{ }}\n");
        assert!(check_liberty_cells(&twice, Library::Hdll).unwrap_err().message.contains("2 times"));
    }

    #[test]
    fn some_of_the_six_checked_for_what_abc_needs() {
        let shuffled = cell_groups(Library::Hd, &["clkbuf_4", "ebufn_2", "nor2_1", "inv_2"]);
        assert_eq!(check_liberty_cells(&shuffled, Library::Hd).unwrap(), FOUR);
        let least = ["inv_2", "buf_8", "nand2_4"];
        assert_eq!(check_liberty_cells(&cell_groups(Library::Hd, &least), Library::Hd).unwrap(), least);
        for (cells, function, named) in [
            (["buf_8", "nand2_4"], "no inverter", "sky130_fd_sc_hd__inv_2"),
            (["inv_2", "nand2_4"], "no buffer", "sky130_fd_sc_hd__clkbuf_4"),
            (["inv_2", "buf_8"], "no two-input gate", "sky130_fd_sc_hd__nor2_1"),
        ] {
            let e = check_liberty_cells(&cell_groups(Library::Hd, &cells), Library::Hd).unwrap_err();
            assert_eq!(e.kind, ErrorKind::MissingCell, "{}", e.message);
            assert!(e.message.contains(function) && e.message.contains(named), "{}", e.message);
        }
        let other = format!("{shuffled}cell (\"sky130_fd_sc_hd__clkbuf_16\") {{ }}\n");
        let e = check_liberty_cells(&other, Library::Hd).unwrap_err();
        assert!(e.kind == ErrorKind::Other && e.message.contains("sky130_fd_sc_hd__clkbuf_16"), "{}", e.message);
        let mixed = format!("{shuffled}cell (\"sky130_fd_sc_hdll__buf_8\") {{ }}\n");
        assert!(check_liberty_cells(&mixed, Library::Hd).unwrap_err().message.contains("sky130_fd_sc_hdll__buf_8"));
        let twice = format!("{shuffled}{}", "cell (\"sky130_fd_sc_hd__inv_2\") { }\n".repeat(2));
        assert!(check_liberty_cells(&twice, Library::Hd).unwrap_err().message.contains("sky130_fd_sc_hd__inv_2 is defined 3 times"));
        assert_eq!(check_liberty_cells("library (x) {\n", Library::Hd).unwrap_err().kind, ErrorKind::MissingCell);
    }

    #[test]
    fn plain_model_picked_from_four() {
        let file = Path::new("/made/up/nokit.v");
        let text = "module x__inv_2 (Y, A, VPWR);\nendmodule\nmodule x__inv_2 (Y, A, VPWR);\nspecify\nendspecify\nendmodule\nmodule x__inv_2 (Y, A);\n    not n (Y, A);\nendmodule\nmodule x__inv_2 (Y, A);\nspecify\nendspecify\nendmodule\nmodule x__inv_22 (Y, A);\nendmodule\n";
        assert_eq!(functional_model(text, "x__inv_2", file).unwrap(), "module x__inv_2 (Y, A);\n    not n (Y, A);\nendmodule\n");
        let e = functional_model(text, "x__nor2_1", file).unwrap_err();
        assert!(e.kind == ErrorKind::MissingCell && e.message.contains("/made/up/nokit.v"));
        let doubled = format!("{text}module x__inv_2 (Y, A);\nendmodule\n");
        assert!(functional_model(&doubled, "x__inv_2", file).unwrap_err().message.contains("2 models"));
        assert!(functional_model("module x__inv_2 (Y, A);\n", "x__inv_2", file).is_err());
    }

    #[test]
    fn script_fields_all_filled_once_known() {
        assert_eq!(render("read {{a}}; map {{b}} {{a}}", &[("a", "x.lib"), ("b", "y")]).unwrap(), "read x.lib; map y x.lib");
        assert!(render("read {{a}}", &[]).is_err());
        assert!(render("read {{a}}", &[("a", "x"), ("b", "y")]).is_err());
        assert!(render("read {{a", &[("a", "x")]).is_err());
    }

    #[test]
    fn template_fields_are_the_ones_filled() {
        let script = render_script(Library::Hd, &CELLS).unwrap();
        assert!(script.contains("read_liberty -lib liberty.lib\n"), "{script}");
        assert_eq!(script.matches("read_verilog -DEBUFN=sky130_fd_sc_hd__ebufn_2 bus_slice.v\n").count(), 2, "{script}");
        assert!(script.contains("-constr abc.constr -dont_use sky130_fd_sc_hd__clkbuf_4 -script"), "{script}");
        assert!(script.contains("-constr abc.constr -dont_use sky130_fd_sc_hd__buf_8 -script"), "{script}");
        assert!(script.contains("set_driving_cell sky130_fd_sc_hd__inv_2\n"), "{script}");
        assert!(DESIGN.contains("`ifdef EBUFN") && DESIGN.contains("`EBUFN slice"));
    }

    #[test]
    fn buffers_barred_and_three_state_drivers_only_when_present() {
        let script = |cells: &[&str]| render_script(Library::Hdll, cells).unwrap();
        let four = script(&FOUR);
        assert!(!four.contains("-dont_use") && four.contains("-constr abc.constr -script"), "{four}");
        assert_eq!(four.matches("read_verilog -DEBUFN=sky130_fd_sc_hdll__ebufn_2 bus_slice.v\n").count(), 2, "{four}");
        let no_ebufn = script(&["inv_2", "buf_8", "nand2_4", "nor2_1", "clkbuf_4"]);
        assert!(!no_ebufn.contains("-DEBUFN=sky130") && no_ebufn.matches("-dont_use").count() == 2, "{no_ebufn}");
        assert_eq!(no_ebufn.matches("read_verilog bus_slice.v\n").count(), 2, "{no_ebufn}");
        assert!(no_ebufn.contains("set_driving_cell sky130_fd_sc_hdll__inv_2\n"));
    }
}
