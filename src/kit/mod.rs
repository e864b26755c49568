// ---------------------------------------------------------------------------
// mod.rs                 Kit paths, corner list and kit NLDM tables
// ---------------------------------------------------------------------------

pub mod cells;
pub mod corner;
pub mod header;
pub mod lef;
pub mod library;
pub mod netlist;
pub mod slew;

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use rayon::prelude::*;
use sha2::{Digest, Sha256};

use crate::kit::corner::{shipped, Corner, Library, Process};
use crate::kit::header::{library_items, parse_group, parse_header, read_header, read_liberty_text, Item, LibertyHeader};
use crate::table::Table2;
use crate::{fail, Error, Result};

// ---------------------------------------------------------------------------
// Kit paths
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Kit {
    pub pdk_root: PathBuf,
}

impl Kit {
    pub fn from_env() -> Result<Kit> {
        let Some(root) = std::env::var_os("PDK_ROOT") else {
            fail!("PDK_ROOT is not set");
        };
        let pdk_root = PathBuf::from(root);
        if !pdk_root.is_dir() {
            fail!("PDK_ROOT {} is not a directory", pdk_root.display());
        }
        Ok(Kit { pdk_root })
    }

    pub fn liberty_path(&self, library: Library, corner_name: &str) -> PathBuf {
        match library {
            Library::Hd => self
                .pdk_root
                .join(format!("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner_name}.lib")),
            Library::Hdll => self
                .pdk_root
                .join(format!("sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{corner_name}.lib.gz")),
        }
    }

    /// SPICE for hd, CDL for hdll
    pub fn netlist_path(&self, library: Library) -> PathBuf {
        match library {
            Library::Hd => self.pdk_root.join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
            Library::Hdll => self.pdk_root.join("sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"),
        }
    }

    pub fn lef_path(&self, library: Library) -> PathBuf {
        match library {
            Library::Hd => self.pdk_root.join("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"),
            Library::Hdll => self.pdk_root.join("sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef"),
        }
    }

    /// the kit's Verilog cell models
    pub fn verilog_path(&self, library: Library) -> PathBuf {
        match library {
            Library::Hd => self.pdk_root.join("sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v"),
            Library::Hdll => self.pdk_root.join("sky130_fd_sc_hdll/verilog/sky130_fd_sc_hdll.v"),
        }
    }

    /// none where not shipped
    pub fn shipped_liberty(&self, corner: &Corner) -> Option<PathBuf> {
        corner.kit_ships().then(|| self.liberty_path(corner.library, &corner.name()))
    }

    pub fn model_library(&self) -> PathBuf {
        self.pdk_root.join("sky130A/libs.tech/combined/sky130.lib.spice")
    }

    /// The process's `.lib` section of the model library as deck lines, each
    /// path made absolute. ngspice reads the same files through these lines in
    /// 0.4 s, where `.lib` on the library takes 6.7 s to find the section.
    pub fn model_lines(&self, process: Process) -> Result<String> {
        section_as_lines(&self.model_library(), process.name())
    }

    /// model library and its includes
    pub fn model_files(&self, process: Process) -> Result<Vec<PathBuf>> {
        let mut files = Vec::new();
        let mut seen = BTreeSet::new();
        collect_model_files(&self.model_library(), Some(process.name()), &mut files, &mut seen)?;
        Ok(files)
    }

    /// Every kit file that a job of the library reads: netlist, LEF, Verilog
    /// models, each shipped Liberty (headers and indexes come from these) and
    /// the model files of every process.
    pub fn library_files(&self, library: Library) -> Result<Vec<PathBuf>> {
        let mut files = vec![self.netlist_path(library), self.lef_path(library), self.verilog_path(library)];
        files.extend(shipped(library).iter().map(|name| self.liberty_path(library, name)));
        for process in Process::all() {
            for file in self.model_files(process)? {
                if !files.contains(&file) {
                    files.push(file);
                }
            }
        }
        Ok(files)
    }

    /// SHA-256 over the path and content of every kit file of a library, so
    /// that two equal digests mean that two jobs read the same kit.
    pub fn library_digest(&self, library: Library) -> Result<String> {
        // files digested side by side, combined in their listed order
        let files = self.library_files(library)?;
        let digests = files
            .par_iter()
            .map(|file| {
                let bytes = std::fs::read(file).map_err(|e| Error::new(format!("{}: {e}", file.display())))?;
                Ok(Sha256::digest(&bytes))
            })
            .collect::<Result<Vec<_>>>()?;
        let mut hasher = Sha256::new();
        for (file, digest) in files.iter().zip(digests) {
            let path = file.display().to_string();
            hasher.update((path.len() as u64).to_le_bytes());
            hasher.update(path.as_bytes());
            hasher.update(digest);
        }
        Ok(hasher.finalize().iter().map(|byte| format!("{byte:02x}")).collect())
    }
}

// ---------------------------------------------------------------------------
// Model includes
// ---------------------------------------------------------------------------

fn unquote(text: &str) -> &str {
    text.trim_matches(|c| c == '"' || c == '\'')
}

/// one `.lib` section or all
fn section_lines<'a>(text: &'a str, section: Option<&str>, file: &Path) -> Result<Vec<&'a str>> {
    let Some(section) = section else {
        return Ok(text.lines().collect());
    };
    let mut lines = Vec::new();
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let directive = words.first().map(|w| w.to_ascii_lowercase()).unwrap_or_default();
        if !inside && directive == ".lib" && words.len() == 2 && words[1] == section {
            inside = true;
        } else if inside && directive == ".endl" {
            return Ok(lines);
        } else if inside {
            lines.push(line);
        }
    }
    if inside {
        fail!("{}: section {section} has no .endl", file.display());
    }
    fail!("{}: no section .lib {section}", file.display())
}

/// `.` and `..` dropped lexically
fn lexical(path: &Path) -> PathBuf {
    let mut out = PathBuf::new();
    for part in path.components() {
        match part {
            std::path::Component::CurDir => {}
            std::path::Component::ParentDir if out.file_name().is_some() => {
                out.pop();
            }
            other => out.push(other),
        }
    }
    out
}

/// Lines of one section: parameters kept, includes and library calls made
/// absolute, comments dropped; any other line fails.
pub fn section_as_lines(file: &Path, section: &str) -> Result<String> {
    let file = &lexical(file);
    let text = std::fs::read_to_string(file).map_err(|e| Error::new(format!("{}: {e}", file.display())))?;
    let folder = file.parent().unwrap_or(Path::new("."));
    let mut lines = vec![format!("* section {section} of {}", file.display())];
    for line in section_lines(&text, Some(section), file)? {
        let words: Vec<&str> = line.split_whitespace().collect();
        let directive = words.first().map(|w| w.to_ascii_lowercase()).unwrap_or_default();
        let absolute = |word: &str| lexical(&folder.join(unquote(word))).display().to_string();
        match (directive.as_str(), words.len()) {
            ("", _) => {}
            (d, _) if d.starts_with('*') => {}
            (".param", _) => lines.push(line.trim().to_string()),
            (".include" | ".inc", 2) => lines.push(format!(".include {}", absolute(words[1]))),
            (".lib", 3) => lines.push(format!(".lib {} {}", absolute(words[1]), words[2])),
            _ => fail!("{}: section {section} has a line that is neither a parameter nor an include: '{line}'", file.display()),
        }
    }
    Ok(lines.join("\n"))
}

fn collect_model_files(file: &Path, section: Option<&str>, files: &mut Vec<PathBuf>, seen: &mut BTreeSet<(PathBuf, String)>) -> Result<()> {
    let file = &lexical(file);
    if !seen.insert((file.to_path_buf(), section.unwrap_or("").to_string())) {
        return Ok(());
    }
    let text = std::fs::read_to_string(file).map_err(|e| Error::new(format!("{}: {e}", file.display())))?;
    if !files.iter().any(|f| f == file) {
        files.push(file.to_path_buf());
    }
    let folder = file.parent().unwrap_or(Path::new("."));
    for line in section_lines(&text, section, file)? {
        let words: Vec<&str> = line.split_whitespace().collect();
        let directive = words.first().map(|w| w.to_ascii_lowercase()).unwrap_or_default();
        match (directive.as_str(), words.len()) {
            (".include" | ".inc", 2) => collect_model_files(&folder.join(unquote(words[1])), None, files, seen)?,
            (".lib", 3) => collect_model_files(&folder.join(unquote(words[1])), Some(words[2]), files, seen)?,
            (".include" | ".inc", _) => fail!("{}: unreadable include line '{line}'", file.display()),
            _ => {}
        }
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Corners
// ---------------------------------------------------------------------------

/// The header of each process, checked against its corner, and the corners
/// whose supplies they give.
pub fn headers_and_corners(kit: &Kit, library: Library) -> Result<(BTreeMap<Process, LibertyHeader>, Vec<Corner>)> {
    let mut headers = BTreeMap::new();
    let mut corners = Vec::new();
    for process in Process::all() {
        let header = read_header(&kit.liberty_path(library, process.header_corner()))?;
        let vdd = header.vdd()?;
        for &temp in process.temperatures() {
            corners.push(Corner { library, process, vdd, temp });
        }
        headers.insert(process, header);
    }
    Ok((headers, corners))
}

// ---------------------------------------------------------------------------
// Kit NLDM tables
// ---------------------------------------------------------------------------

/// kit arc index, seconds and farads
#[derive(Clone, Debug, PartialEq)]
pub struct KitArcIndex {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

const TIME_TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

fn simple<'a>(items: &'a [Item], name: &str) -> Option<&'a str> {
    items.iter().find_map(|item| match item {
        Item::Simple { name: n, value } if n == name => Some(value.as_str()),
        _ => None,
    })
}

fn complex<'a>(items: &'a [Item], name: &str) -> Option<&'a [String]> {
    items.iter().find_map(|item| match item {
        Item::Complex { name: n, args } if n == name => Some(args.as_slice()),
        _ => None,
    })
}

fn groups<'a>(items: &'a [Item], name: &'a str) -> impl Iterator<Item = (&'a [String], &'a [Item])> + 'a {
    items.iter().filter_map(move |item| match item {
        Item::Group { name: n, args, items } if n == name => Some((args.as_slice(), items.as_slice())),
        _ => None,
    })
}

fn numbers(text: &str, what: &str) -> Result<Vec<f64>> {
    text.split(',')
        .map(|field| match field.trim().parse::<f64>() {
            Ok(v) if v.is_finite() => Ok(v),
            _ => fail!("{what}: '{}' is not a number", field.trim()),
        })
        .collect()
}

/// text from the cell group on
fn cell_text<'a>(text: &'a str, cell: &str, file: &str) -> Result<&'a str> {
    let quoted = format!("\"{cell}\"");
    let mut starts = text.match_indices(&quoted).filter_map(|(at, _)| {
        let before = text[..at].trim_end().strip_suffix('(')?.trim_end();
        before.ends_with("cell").then(|| before.len() - "cell".len())
    });
    match (starts.next(), starts.next()) {
        (Some(start), None) => Ok(&text[start..]),
        (None, _) => fail!("{file}: no cell {cell}"),
        (Some(_), Some(_)) => fail!("{file}: cell {cell} appears twice"),
    }
}

/// A kit Liberty file read and its header parsed once, for many tables.
pub struct KitLiberty {
    pub file: String,
    text: String,
    header: crate::kit::header::LibertyHeader,
    head_items: Vec<Item>,
}

impl KitLiberty {
    pub fn read(path: &Path) -> Result<KitLiberty> {
        let file = path.display().to_string();
        let text = read_liberty_text(path)?;
        let header = parse_header(&text, &file)?;
        let head_items = library_items(&text, &file)?;
        Ok(KitLiberty { file, text, header, head_items })
    }

    /// one cell's group, parsed once for many tables
    pub fn cell(&self, cell: &str) -> Result<KitCell<'_>> {
        let file = &self.file;
        let Item::Group { items, .. } = parse_group(cell_text(&self.text, cell, file)?, &format!("{file}: cell {cell}"))? else {
            fail!("{file}: cell {cell} is not a group");
        };
        Ok(KitCell { liberty: self, cell: cell.to_string(), items })
    }

    /// A group without timing_type counts as combinational, and a timing_type
    /// also matches the _rise and _fall groups that hdll splits it into.
    pub fn table(&self, cell: &str, pin: &str, related_pin: &str, timing_type: Option<&str>, table_name: &str) -> Result<Table2> {
        self.cell(cell)?.table(pin, related_pin, timing_type, table_name)
    }

    /// index of the cell_rise table; `timing_type` picks among groups of one related pin
    pub fn arc_index(&self, cell_full_name: &str, pin: &str, related_pin: &str, timing_type: Option<&str>) -> Result<KitArcIndex> {
        self.cell(cell_full_name)?.arc_index(pin, related_pin, timing_type)
    }
}

/// A kit cell group parsed once, for many tables.
pub struct KitCell<'a> {
    liberty: &'a KitLiberty,
    cell: String,
    items: Vec<Item>,
}

impl KitCell<'_> {
    /// as `KitLiberty::table`, from the parsed group
    pub fn table(&self, pin: &str, related_pin: &str, timing_type: Option<&str>, table_name: &str) -> Result<Table2> {
        let (file, cell, cell_items) = (&self.liberty.file, &self.cell, &self.items);
        let what = format!("{file}: {cell} pin {pin} related_pin {related_pin} {table_name}");
        if !TIME_TABLES.contains(&table_name) {
            fail!("{what}: not one of the tables {}", TIME_TABLES.join(", "));
        }

        let pins: Vec<&[Item]> =
            groups(&cell_items, "pin").filter(|(args, _)| args.first().map(String::as_str) == Some(pin)).map(|(_, items)| items).collect();
        let [pin_items] = pins.as_slice() else {
            fail!("{what}: cell has {} pin groups named {pin}", pins.len());
        };

        let mut found = Vec::new();
        for (_, timing) in groups(pin_items, "timing") {
            if simple(timing, "related_pin") != Some(related_pin) {
                continue;
            }
            let kind = simple(timing, "timing_type").unwrap_or("combinational");
            // hdll edge-split types
            let edge_form = |t: &str| kind.strip_prefix(t).is_some_and(|rest| rest == "_rise" || rest == "_fall");
            if timing_type.is_some_and(|t| t != kind && !edge_form(t)) {
                continue;
            }
            for (args, table) in groups(timing, table_name) {
                found.push((kind, args, table));
            }
        }
        let (template, table) = match found.as_slice() {
            [(_, args, table)] => (args.first().cloned().unwrap_or_default(), *table),
            [] => fail!("{what}: no such table"),
            _ => {
                let kinds: Vec<&str> = found.iter().map(|(kind, _, _)| *kind).collect();
                fail!("{what}: {} tables, of timing types {}", found.len(), kinds.join(", "))
            }
        };

        // axes follow the template's variables
        let variables = groups(&self.liberty.head_items, "lu_table_template")
            .find(|(args, _)| args.first() == Some(&template))
            .map(|(_, items)| (simple(items, "variable_1"), simple(items, "variable_2")));
        if variables != Some((Some("input_net_transition"), Some("total_output_net_capacitance"))) {
            fail!("{what}: template {template} is missing or not over input_net_transition and total_output_net_capacitance");
        }

        let axis = |name: &str| -> Result<Vec<f64>> {
            match complex(table, name) {
                Some([line]) => numbers(line, &format!("{what} {name}")),
                _ => fail!("{what}: {name} is missing or not one quoted list"),
            }
        };
        let time = self.liberty.header.time_unit.si;
        let load = self.liberty.header.capacitive_load_unit.si;
        let slews: Vec<f64> = axis("index_1")?.iter().map(|v| v * time).collect();
        let loads: Vec<f64> = axis("index_2")?.iter().map(|v| v * load).collect();
        let Some(rows) = complex(table, "values") else {
            fail!("{what}: values are missing");
        };
        let values = rows
            .iter()
            .map(|row| Ok(numbers(row, &format!("{what} values"))?.iter().map(|v| v * time).collect()))
            .collect::<Result<Vec<Vec<f64>>>>()?;
        Table2::new(slews, loads, values).map_err(|e| e.context(&what))
    }

    /// as `KitLiberty::arc_index`, from the parsed group
    pub fn arc_index(&self, pin: &str, related_pin: &str, timing_type: Option<&str>) -> Result<KitArcIndex> {
        let table = self.table(pin, related_pin, timing_type, "cell_rise")?;
        Ok(KitArcIndex { slews: table.x, loads: table.y })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn library_digests_cover_the_kit_files_read() {
        let kit = Kit::from_env().expect("the kit must be installed under $PDK_ROOT");
        let files = kit.library_files(Library::Hd).unwrap();
        assert!(files.contains(&kit.netlist_path(Library::Hd)) && files.contains(&kit.liberty_path(Library::Hd, "ff_n40C_1v95")));
        assert!(files.contains(&kit.model_library()));
        assert_eq!(files.iter().filter(|f| f.to_string_lossy().ends_with(".lib")).count(), 5);
        let (hd, hdll) = (kit.library_digest(Library::Hd).unwrap(), kit.library_digest(Library::Hdll).unwrap());
        assert_eq!(hd.len(), 64);
        assert_ne!(hd, hdll);
        assert_eq!(kit.library_digest(Library::Hd).unwrap(), hd);

        // a kit that lacks a file fails naming it
        let error = Kit { pdk_root: PathBuf::from("/nonexistent/nokit") }.library_digest(Library::Hd).unwrap_err();
        assert!(error.message.contains("/nonexistent/nokit/"), "{error}");
    }

    // one table or index from a file read for it alone
    fn read_kit_table_of_type(
        path: &Path,
        cell: &str,
        pin: &str,
        related_pin: &str,
        timing_type: Option<&str>,
        table_name: &str,
    ) -> Result<Table2> {
        KitLiberty::read(path)?.table(cell, pin, related_pin, timing_type, table_name)
    }

    fn read_kit_table(path: &Path, cell: &str, pin: &str, related_pin: &str, table_name: &str) -> Result<Table2> {
        read_kit_table_of_type(path, cell, pin, related_pin, None, table_name)
    }

    fn read_arc_index(path: &Path, cell: &str, pin: &str, related_pin: &str, timing_type: Option<&str>) -> Result<KitArcIndex> {
        KitLiberty::read(path)?.arc_index(cell, pin, related_pin, timing_type)
    }

    fn case() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit/header.lib")
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * b.abs().max(1e-30)
    }

    fn kit() -> Kit {
        Kit::from_env().expect("the kit must be installed under $PDK_ROOT")
    }

    #[test]
    fn section_lines_with_absolute_paths() {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/test-scratch/model_section");
        std::fs::create_dir_all(&folder).unwrap();
        let library = folder.join("models.lib.spice");
        std::fs::write(&library, "* top\n.lib ss\n.param x=2\n.endl ss\n.lib tt\n.param corner_factor=1\n* devices\n\n.include continuous/a.spice\n.inc \"../b.spice\"\n.lib other.spice mm\n.endl tt\n").unwrap();
        let lines = section_as_lines(&library, "tt").unwrap();
        let expected = format!(
            "* section tt of {0}/models.lib.spice\n.param corner_factor=1\n.include {0}/continuous/a.spice\n.include {1}/b.spice\n.lib {0}/other.spice mm",
            folder.display(),
            folder.parent().unwrap().display()
        );
        assert_eq!(lines, expected);
        assert!(section_as_lines(&library, "ff").unwrap_err().message.contains("no section .lib ff"));
        std::fs::write(&library, ".lib tt\nmx a b c d nfet\n.endl tt\n").unwrap();
        assert!(section_as_lines(&library, "tt").unwrap_err().message.contains("neither a parameter"));
        assert!(section_as_lines(&folder.join("nokit.lib.spice"), "tt").is_err());
    }

    #[test]
    fn hand_written_table_in_si() {
        // 10 ps time unit and 2 fF load unit
        let t = read_kit_table(&case(), "made_up__inv_3", "Y", "A", "cell_rise").unwrap();
        assert!(close(t.x[0], 15e-12) && close(t.x[1], 40e-12) && close(t.x[2], 120e-12));
        assert!(close(t.y[0], 1e-15) && close(t.y[1], 6e-15));
        assert!(close(t.values[0][0], 100e-12) && close(t.values[0][1], 200e-12));
        assert!(close(t.values[2][1], 1100e-12));
        let index = read_arc_index(&case(), "made_up__inv_3", "Y", "A", None).unwrap();
        assert_eq!((index.slews, index.loads), (t.x.clone(), t.y.clone()));
        let r = read_kit_table(&case(), "made_up__inv_3", "Y", "A", "rise_transition").unwrap();
        assert!(close(r.values[1][1], 50e-12));
    }

    #[test]
    fn missing_parts_are_named() {
        let e = read_kit_table(&case(), "made_up__inv_999", "Y", "A", "cell_rise").unwrap_err();
        assert!(e.message.contains("made_up__inv_999"), "{}", e.message);
        let e = read_kit_table(&case(), "made_up__inv_3", "Z", "A", "cell_rise").unwrap_err();
        assert!(e.message.contains("pin Z"), "{}", e.message);
        let e = read_kit_table(&case(), "made_up__inv_3", "Y", "B", "cell_rise").unwrap_err();
        assert!(e.message.contains("no such table"), "{}", e.message);
        let e = read_kit_table(&case(), "made_up__inv_3", "Y", "A", "cell_fall").unwrap_err();
        assert!(e.message.contains("no such table"), "{}", e.message);
        let e = read_kit_table(&case(), "made_up__inv_3", "Y", "A", "rise_power").unwrap_err();
        assert!(e.message.contains("rise_power"), "{}", e.message);
        assert!(read_kit_table(Path::new("/nonexistent/nokit.lib"), "x", "Y", "A", "cell_rise").is_err());
    }

    #[test]
    fn short_value_grid_fails() {
        let e = read_kit_table(&case(), "made_up__nand2_1", "Y", "B", "cell_fall").unwrap_err();
        assert!(e.message.contains("made_up__nand2_1"), "{}", e.message);
    }

    #[test]
    fn shared_related_pin_needs_timing_type() {
        let e = read_kit_table(&case(), "made_up__nand2_1", "Y", "C", "cell_fall").unwrap_err();
        assert!(e.message.contains("three_state_enable") && e.message.contains("three_state_disable"), "{}", e.message);
        let enable = read_kit_table_of_type(&case(), "made_up__nand2_1", "Y", "C", Some("three_state_enable"), "cell_fall").unwrap();
        let disable = read_kit_table_of_type(&case(), "made_up__nand2_1", "Y", "C", Some("three_state_disable"), "cell_fall").unwrap();
        assert!(close(enable.values[0][0], 10e-12));
        assert!(close(disable.values[0][0], 20e-12));
        let rise = read_kit_table_of_type(&case(), "made_up__nand2_1", "Y", "D", Some("three_state_enable"), "cell_rise").unwrap();
        assert!(close(rise.values[0][0], 30e-12));
        assert!(read_kit_table_of_type(&case(), "made_up__nand2_1", "Y", "D", Some("three_state_disable"), "cell_rise").is_err());
        assert!(read_kit_table_of_type(&case(), "made_up__nand2_1", "Y", "D", Some("three_state"), "cell_rise").is_err());
    }

    #[test]
    fn garbled_table_fails() {
        let text = std::fs::read_to_string(case()).unwrap();
        let folder = std::env::temp_dir().join(format!("swank_kit_test_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        for (from, to) in [
            ("values (\"1, 2\", \"3, 5\", \"7, 11\")", "values (\"1, 2\", \"3, x\", \"7, 11\")"),
            ("index_1 (\"1.5, 4, 12\");\n                    index_2 (\"0.5, 3\");\n                    values (\"1, 2\"", "index_2 (\"0.5, 3\");\n                    values (\"1, 2\""),
            ("variable_1 : \"input_net_transition\";", "variable_1 : \"total_output_net_capacitance\";"),
        ] {
            assert!(text.contains(from), "{from}");
            let path = folder.join("garbled.lib");
            std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
            assert!(read_kit_table(&path, "made_up__inv_3", "Y", "A", "rise_transition").is_err(), "{to}");
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn kit_paths() {
        let kit = Kit { pdk_root: PathBuf::from("/k") };
        assert_eq!(kit.liberty_path(Library::Hd, "tt_025C_1v80"), PathBuf::from("/k/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"));
        assert_eq!(kit.netlist_path(Library::Hdll), PathBuf::from("/k/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"));
        assert_eq!(kit.model_library(), PathBuf::from("/k/sky130A/libs.tech/combined/sky130.lib.spice"));
        assert!(kit.model_files(Process::Tt).is_err());
    }

    #[test]
    fn model_sections() {
        let text = ".lib tt\n.include a.spice\n.endl tt\n.lib ss\n.include b.spice\n.endl\n";
        assert_eq!(section_lines(text, Some("ss"), Path::new("m")).unwrap(), vec![".include b.spice"]);
        assert!(section_lines(text, Some("ff"), Path::new("m")).is_err());
        assert!(section_lines(".lib tt\n.include a.spice\n", Some("tt"), Path::new("m")).is_err());
        assert_eq!(lexical(Path::new("/a/b/./c/../../d/e.spice")), PathBuf::from("/a/d/e.spice"));
    }

    #[test]
    fn kit_model_files() {
        let kit = kit();
        for process in Process::all() {
            let files = kit.model_files(process).unwrap();
            assert_eq!(files[0], kit.model_library());
            assert!(files.len() > 5, "{process:?}: {files:?}");
            assert!(files.iter().all(|f| f.is_file() && !f.to_string_lossy().contains("..")));
            let own = format!("parameters_fet_{}.spice", process.name());
            assert!(files.iter().any(|f| f.ends_with(format!("continuous/{own}"))), "{process:?}");
        }
    }

    #[test]
    fn kit_corners() {
        let kit = kit();
        for library in Library::all() {
            let list = headers_and_corners(&kit, library).unwrap().1;
            assert_eq!(list.len(), 14);
            let names: Vec<String> = list.iter().map(Corner::name).collect();
            for name in ["tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95", "ff_150C_1v95", "ss_150C_1v44", "tt_n40C_1v80"] {
                assert!(names.contains(&name.to_string()), "{library:?} {name}");
            }
            let shipped: Vec<&Corner> = list.iter().filter(|c| c.kit_ships()).collect();
            assert_eq!(shipped.len(), if library == Library::Hd { 5 } else { 3 });
            assert!(shipped.iter().all(|c| kit.shipped_liberty(c).unwrap().is_file()));
            assert_eq!(list.iter().filter(|c| c.extrapolated()).count(), 3);
        }
    }

    /// made-up hd headers, tt changed
    fn made_up_kit(label: &str, tt_from: &str, tt_to: &str) -> (Kit, PathBuf) {
        let case = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit/sky130_fd_sc_hd__tt_025C_1v80.lib");
        let tt = std::fs::read_to_string(case).unwrap();
        let root = std::env::temp_dir().join(format!("swank_kit_{label}_{}", std::process::id()));
        let kit = Kit { pdk_root: root };
        for (process, vdd, temp) in [(Process::Tt, "1.8", "25"), (Process::Ss, "1.44", "-40"), (Process::Ff, "1.95", "100")] {
            let path = kit.liberty_path(Library::Hd, process.header_corner());
            std::fs::create_dir_all(path.parent().unwrap()).unwrap();
            let text = match process {
                Process::Tt => tt.replace(tt_from, tt_to),
                _ => tt.replace("tt_025C_1v80", process.header_corner()).replace("1.8000000000", vdd).replace("25.000000000", temp),
            };
            std::fs::write(&path, text).unwrap();
        }
        let tt_path = kit.liberty_path(Library::Hd, "tt_025C_1v80");
        (kit, tt_path)
    }

    #[test]
    fn corners_follow_headers_that_agree_with_their_names() {
        let (kit, _) = made_up_kit("agreeing", "", "");
        let list = headers_and_corners(&kit, Library::Hd).map(|(_, corners)| corners);
        std::fs::remove_dir_all(&kit.pdk_root).unwrap();
        let supplies: BTreeSet<String> = list.unwrap().iter().map(|c| format!("{} {}", c.process.name(), c.vdd)).collect();
        assert_eq!(supplies.into_iter().collect::<Vec<_>>(), ["ff 1.95", "ss 1.44", "tt 1.8"]);
    }

    #[test]
    fn corners_refuse_a_header_that_disagrees_with_its_name() {
        let (kit, tt_path) = made_up_kit("disagreeing", "1.8000000000", "1.6");
        let result = headers_and_corners(&kit, Library::Hd);
        std::fs::remove_dir_all(&kit.pdk_root).unwrap();
        let e = result.unwrap_err();
        assert!(e.message.contains(&tt_path.display().to_string()) && e.message.contains("nom_voltage"), "{}", e.message);
    }

    #[test]
    fn shipped_liberty_path() {
        let kit = Kit { pdk_root: PathBuf::from("/kit") };
        let corner = Corner { library: Library::Hdll, process: Process::Tt, vdd: 1.8, temp: 25.0 };
        let path = kit.shipped_liberty(&corner).unwrap();
        assert_eq!(path, PathBuf::from("/kit/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"));
        assert!(kit.shipped_liberty(&Corner { temp: 150.0, ..corner }).is_none());
    }

    #[test]
    fn kit_inv_2_index() {
        let kit = kit();
        let path = kit.liberty_path(Library::Hd, "tt_025C_1v80");
        let index = read_arc_index(&path, "sky130_fd_sc_hd__inv_2", "Y", "A", None).unwrap();
        assert_eq!((index.slews.len(), index.loads.len()), (7, 7));
        assert!(close(index.slews[0], 0.01e-9) && close(index.slews[6], 1.5e-9));
        assert!(close(index.loads[0], 0.0005e-12));
        let hdll = kit.liberty_path(Library::Hdll, "tt_025C_1v80");
        let index = read_arc_index(&hdll, "sky130_fd_sc_hdll__inv_2", "Y", "A", None).unwrap();
        assert!(index.slews.len() >= 5 && index.loads.len() >= 5);
        let fall = read_kit_table(&path, "sky130_fd_sc_hd__inv_2", "Y", "A", "fall_transition").unwrap();
        assert!(fall.values.iter().flatten().all(|v| *v > 0.0 && *v < 5e-9));
    }

    #[test]
    fn kit_tables_of_every_arc() {
        let kit = kit();
        for library in Library::all() {
            for process in Process::all() {
                let path = kit.liberty_path(library, process.header_corner());
                for name in crate::kit::cells::CELLS {
                    let spec = crate::kit::cells::cell_spec(name).unwrap();
                    let cell = library.cell_name(name);
                    for arc in &spec.arcs {
                        for table in TIME_TABLES {
                            let kind = Some(arc.kind.timing_type());
                            let result = read_kit_table_of_type(&path, &cell, &spec.output, &arc.related_pin, kind, table);
                            // three-state disable transitions are scalar, so only delays must read
                            let expected = match (arc.kind, table) {
                                (crate::kit::cells::ArcKind::Combinational, _) => true,
                                _ => !table.ends_with("transition"),
                            };
                            if expected {
                                let t = result.unwrap_or_else(|e| panic!("{e}"));
                                assert!(t.x.len() >= 2 && t.y.len() >= 2);
                            }
                        }
                    }
                }
            }
        }
    }
}
