// ---------------------------------------------------------------------------
// review.rs              Review decks rendered from the kit, and their figures
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use swank::kit::corner::{Library, Process};
use swank::kit::netlist::load_cells;
use swank::kit::{section_as_lines, Kit, KitLiberty};
use swank::spice::deck::{render_text, Deck};
use swank::spice::runner::{Runner, SPICEINIT};

// ---------------------------------------------------------------------------
// Rendering
// ---------------------------------------------------------------------------

/// device models of a deck
#[derive(Clone, Copy, Debug)]
enum Models {
    /// the kit's model library, as the product's decks load it
    Kit(Process),
    /// sky130A/libs.tech/ngspice, the original binned models
    Original(Process),
}

fn kit() -> Kit {
    Kit::from_env().expect("PDK_ROOT must name the kit")
}

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases")
}

/// Rendered decks with a .spiceinit, for runs by hand.
fn rendered_folder() -> PathBuf {
    Path::new(env!("CARGO_TARGET_TMPDIR")).join("review/rendered")
}

fn original_library(kit: &Kit) -> PathBuf {
    kit.pdk_root.join("sky130A/libs.tech/ngspice/sky130.lib.spice")
}

/// `.include` files of some deck lines, and theirs in turn
fn included_files(text: &str, folder: &Path, files: &mut Vec<PathBuf>, seen: &mut BTreeSet<PathBuf>) -> swank::Result<()> {
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() != 2 || !words[0].eq_ignore_ascii_case(".include") {
            continue;
        }
        let path = folder.join(words[1].trim_matches(|c| c == '"' || c == '\''));
        if !seen.insert(path.clone()) {
            continue;
        }
        let inner = std::fs::read_to_string(&path).map_err(|e| swank::Error::new(format!("{}: {e}", path.display())))?;
        files.push(path.clone());
        included_files(&inner, path.parent().unwrap_or(folder), files, seen)?;
    }
    Ok(())
}

/// the section as deck lines, and every file it reads
fn model_field(kit: &Kit, models: Models) -> swank::Result<(String, Vec<PathBuf>)> {
    match models {
        Models::Kit(process) => Ok((kit.model_lines(process)?, kit.model_files(process)?)),
        Models::Original(process) => {
            let library = original_library(kit);
            let lines = section_as_lines(&library, process.name())?;
            let mut files = vec![library.clone()];
            let mut seen = BTreeSet::new();
            included_files(&lines, library.parent().unwrap(), &mut files, &mut seen)?;
            Ok((lines, files))
        }
    }
}

/// Subcircuits of the named cells, converted from the kit netlist as the
/// product converts them; a cell the kit lacks fails.
fn netlist_field(kit: &Kit, library: Library, cells: &[&str]) -> swank::Result<(String, PathBuf)> {
    let (found, missing) = load_cells(kit, library, cells)?;
    if let Some((cell, reason)) = missing.first() {
        return Err(swank::Error::new(format!("{} cell {cell}: {reason}", library.short())));
    }
    let text = cells.iter().map(|cell| found[*cell].to_spice()).collect::<String>();
    Ok((text, kit.netlist_path(library)))
}

struct Template<'a> {
    /// under tests/cases
    file: &'a str,
    library: Library,
    models: Models,
    cells: &'a [&'a str],
}

fn render(template: &Template, extra: Vec<(&str, String)>, name: &str, figures: &[String]) -> swank::Result<Deck> {
    render_from(&kit(), template, extra, name, figures)
}

/// Renders `{{models}}`, `{{netlist}}` and any further fields from a kit, and
/// writes the deck under the rendered folder.
fn render_from(kit: &Kit, template: &Template, extra: Vec<(&str, String)>, name: &str, figures: &[String]) -> swank::Result<Deck> {
    let path = cases().join(template.file);
    let text = std::fs::read_to_string(&path).map_err(|e| swank::Error::new(format!("{}: {e}", path.display())))?;
    let (models, mut includes) = model_field(kit, template.models)?;
    let (netlist, netlist_path) = netlist_field(kit, template.library, template.cells)?;
    includes.push(netlist_path);
    let mut fields = vec![("models", models), ("netlist", netlist)];
    fields.extend(extra);
    let text = render_text(&text, &fields).map_err(|e| e.context(path.display()))?;

    let folder = rendered_folder();
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join(".spiceinit"), SPICEINIT).unwrap();
    std::fs::write(folder.join(format!("{name}.sp")), &text).unwrap();
    Ok(Deck { name: name.to_string(), text, includes, figures: figures.to_vec() })
}

/// A runner on a folder of its own, emptied first so that no figure comes from an earlier run.
fn fresh_runner(test: &str, workers: usize) -> Runner {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("review/runs").join(test);
    let _ = std::fs::remove_dir_all(&folder);
    Runner::new(&folder, workers).unwrap()
}

fn run_one(test: &str, deck: &Deck) -> BTreeMap<String, f64> {
    fresh_runner(test, 1).run(deck).unwrap_or_else(|e| panic!("{e}")).figures
}

fn names(list: &[&str]) -> Vec<String> {
    list.iter().map(|s| s.to_string()).collect()
}

// ---------------------------------------------------------------------------
// Quoted figures
// ---------------------------------------------------------------------------

/// The value in `unit` rounds to `text` at the last digit that text gives.
fn holds_quote(value: f64, unit: f64, text: &str) -> bool {
    let decimals = text.split_once('.').map_or(0, |(_, fraction)| fraction.len());
    format!("{:.*}", decimals, value / unit) == text
}

/// each (figure, unit, quoted text)
fn assert_quotes(figures: &BTreeMap<String, f64>, quotes: &[(&str, f64, &str)]) {
    let mut wrong = Vec::new();
    for (name, unit, text) in quotes {
        let value = figures[*name];
        if !holds_quote(value, *unit, text) {
            wrong.push(format!("{name} = {} against {text}", value / unit));
        }
    }
    assert!(wrong.is_empty(), "figures that no longer hold their quote: {}", wrong.join("; "));
}

#[test]
fn quote_holds_to_its_last_digit() {
    assert!(holds_quote(37.49e-12, 1e-12, "37"));
    assert!(!holds_quote(37.51e-12, 1e-12, "37"));
    assert!(holds_quote(1.95904e-15, 1e-15, "1.96"));
    assert!(!holds_quote(1.9549e-15, 1e-15, "1.96"));
    assert!(holds_quote(16.24, 1.0, "16.2") && !holds_quote(16.26, 1.0, "16.2"));
    assert!(!holds_quote(1.96e-15, 1e-15, "1.96 fF"));
    assert!(!holds_quote(f64::NAN, 1.0, "1"));
}

#[test]
fn unfilled_field_and_missing_cell_fail_to_render() {
    let template = "t\n{{models}}\n{{netlist}}\n{{points}}\n.end\n";
    let fields = [("models", String::new()), ("netlist", String::new())];
    let error = render_text(template, &fields).unwrap_err();
    assert!(error.message.contains("points"), "{error}");
    let error = netlist_field(&kit(), Library::Hd, &["inv_2", "inv_999"]).unwrap_err();
    assert!(error.message.contains("inv_999"), "{error}");
    let missing = Template { file: "review/no_such_deck.sp", library: Library::Hd, models: Models::Kit(Process::Tt), cells: &["inv_2"] };
    assert!(render(&missing, vec![], "no_such_deck", &names(&["x"])).is_err());
}

// The kit must reach a deck through its fields, so that a deck runs wherever $PDK_ROOT lies.
#[test]
fn committed_decks_load_no_file_of_their_own() {
    let mut loading = Vec::new();
    for folder in ["review", "liberty"] {
        for entry in std::fs::read_dir(cases().join(folder)).unwrap() {
            let path = entry.unwrap().path();
            if path.extension().is_none_or(|ext| ext != "sp") {
                continue;
            }
            let text = std::fs::read_to_string(&path).unwrap();
            for (n, line) in text.lines().enumerate() {
                let first = line.split_whitespace().next().unwrap_or("").to_ascii_lowercase();
                if first == ".lib" || first == ".include" || first == ".inc" || line.contains("/opt/") {
                    loading.push(format!("{}:{}: {line}", path.display(), n + 1));
                }
            }
        }
    }
    assert!(loading.is_empty(), "decks that name a file: {loading:#?}");
}

#[test]
fn review_deck_runs_from_a_kit_elsewhere() {
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join("review/kit_elsewhere");
    let _ = std::fs::remove_dir_all(&root);
    std::fs::create_dir_all(&root).unwrap();
    let installed = kit().pdk_root;
    for part in ["sky130A", "sky130_fd_sc_hdll"] {
        std::os::unix::fs::symlink(installed.join(part), root.join(part)).unwrap();
    }
    let elsewhere = Kit { pdk_root: root.clone() };
    let template =
        Template { file: "review/capacitance_frequency.sp", library: Library::Hd, models: Models::Kit(Process::Tt), cells: &["ebufn_2"] };
    let figures = names(&["capacitance_at_100", "capacitance_at_1e8"]);
    let deck = render_from(&elsewhere, &template, vec![], "capacitance_frequency_elsewhere", &figures).unwrap();
    let root_text = root.display().to_string();
    let include_lines: Vec<&str> = deck.text.lines().filter(|line| line.starts_with(".include")).collect();
    assert!(!include_lines.is_empty() && include_lines.iter().all(|line| line.contains(&root_text)), "{include_lines:#?}");
    let values = run_one("kit_elsewhere", &deck);
    assert_quotes(&values, &[("capacitance_at_100", FF, "2.23"), ("capacitance_at_1e8", FF, "1.29")]);
}

// ---------------------------------------------------------------------------
// Review cases
// ---------------------------------------------------------------------------

const PS: f64 = 1e-12;
const FF: f64 = 1e-15;
const KOHM: f64 = 1e3;

// doc/design_review.rst, second review, case 3
#[test]
fn input_slew_keeps_the_figures_of_review_case_3() {
    let template = Template { file: "review/input_slew.sp", library: Library::Hd, models: Models::Kit(Process::Tt), cells: &["inv_2"] };
    let mut figures = Vec::new();
    for load in ["5f", "100f"] {
        for figure in ["delay_fast", "slew_fast", "delay_slow", "slew_slow"] {
            figures.push(format!("{figure}_{load}"));
        }
    }
    let values = run_one("input_slew", &render(&template, vec![], "input_slew", &figures).unwrap());
    assert_quotes(
        &values,
        &[
            ("delay_fast_5f", PS, "37"),
            ("delay_slow_5f", PS, "199"),
            ("slew_fast_5f", PS, "32"),
            ("slew_slow_5f", PS, "119"),
            ("delay_fast_100f", PS, "389"),
            ("delay_slow_100f", PS, "659"),
            ("slew_fast_100f", PS, "531"),
            ("slew_slow_100f", PS, "539"),
        ],
    );
}

// signoff/pending, swank:sweeps:held_state_ties
#[test]
fn held_state_ties_keeps_its_figures() {
    let template = Template { file: "review/held_state_ties.sp", library: Library::Hd, models: Models::Kit(Process::Tt), cells: &["nor2_1"] };
    let figures = names(&["current_held_by_a", "capacitance_held_by_a", "current_held_by_b", "capacitance_held_by_b"]);
    let values = run_one("held_state_ties", &render(&template, vec![], "held_state_ties", &figures).unwrap());
    assert_quotes(
        &values,
        &[("current_held_by_a", 1e-3, "0.263"), ("capacitance_held_by_a", FF, "1.96"), ("capacitance_held_by_b", FF, "0.76")],
    );
    let (a, b) = (values["current_held_by_a"], values["current_held_by_b"]);
    assert_eq!(format!("{a:.5e}"), format!("{b:.5e}"), "the two held-low currents differ in six digits");
}

// signoff/pending, swank:sweeps:capacitance_frequency
#[test]
fn capacitance_frequency_keeps_its_figures() {
    let template =
        Template { file: "review/capacitance_frequency.sp", library: Library::Hd, models: Models::Kit(Process::Tt), cells: &["ebufn_2"] };
    let figures = names(&["capacitance_at_100", "capacitance_at_1e8"]);
    let values = run_one("capacitance_frequency", &render(&template, vec![], "capacitance_frequency", &figures).unwrap());
    assert_quotes(&values, &[("capacitance_at_100", FF, "2.23"), ("capacitance_at_1e8", FF, "1.29")]);
}

// signoff/pending, swank:holding_share:hd/buf_8/held_high
#[test]
fn holding_gate_feedback_keeps_its_figures() {
    let template =
        Template { file: "review/holding_gate_feedback.sp", library: Library::Hd, models: Models::Kit(Process::Tt), cells: &["buf_8"] };
    let (found, _) = load_cells(&kit(), Library::Hd, &["buf_8"]).unwrap();
    let mut held = found["buf_8"].clone();
    // the gate of the devices on the output, the output stage's input
    let gates: BTreeSet<String> =
        held.devices.iter().filter(|d| d.nodes[0] == "X" || d.nodes[2] == "X").map(|d| d.nodes[1].clone()).collect();
    assert_eq!(gates.len(), 1, "buf_8's output stage has one gate node: {gates:?}");
    let gate = gates.into_iter().next().unwrap();
    held.name = "buf_8_gate_held".to_string();
    for device in &mut held.devices {
        for node in &mut device.nodes {
            if *node == gate {
                *node = "G".to_string();
            }
        }
    }
    held.ports.push("G".to_string());
    let figures = names(&["peak_kit", "peak_gate_held", "gate_dip"]);
    let extra = vec![("gate_held", held.to_spice()), ("gate_node", gate.clone())];
    let values = run_one("holding_gate_feedback", &render(&template, extra, "holding_gate_feedback", &figures).unwrap());
    const MV: f64 = 1e-3;
    assert_quotes(&values, &[("peak_kit", MV, "1340.1"), ("peak_gate_held", MV, "1333.4"), ("gate_dip", MV, "-26.3")]);
}

// ---------------------------------------------------------------------------
// Slow-cold drive decks, quoted in reports/full.md section 9
// ---------------------------------------------------------------------------

fn drive_figures(cases: &[&str]) -> Vec<String> {
    let mut figures = Vec::new();
    for case in cases {
        for figure in ["d_fall", "d_rise", "r_fall", "r_rise"] {
            figures.push(format!("{figure}_{case}"));
        }
    }
    figures
}

/// every drive figure of one case, in kohm and ps
fn drive_quotes<'a>(case: &str, quoted: [&'a str; 4]) -> Vec<(String, f64, &'a str)> {
    let [r_fall, r_rise, d_fall, d_rise] = quoted;
    vec![
        (format!("r_fall_{case}"), KOHM, r_fall),
        (format!("r_rise_{case}"), KOHM, r_rise),
        (format!("d_fall_{case}"), PS, d_fall),
        (format!("d_rise_{case}"), PS, d_rise),
    ]
}

fn assert_drive_quotes(values: &BTreeMap<String, f64>, quotes: &[(String, f64, &str)]) {
    let borrowed: Vec<(&str, f64, &str)> = quotes.iter().map(|(name, unit, text)| (name.as_str(), *unit, *text)).collect();
    assert_quotes(values, &borrowed);
}

fn run_drive(file: &str, models: Models, cases: &[&str]) -> BTreeMap<String, f64> {
    let template = Template { file, library: Library::Hd, models, cells: &["inv_2"] };
    let name = Path::new(file).file_stem().unwrap().to_str().unwrap();
    let values = run_one(name, &render(&template, vec![], name, &drive_figures(cases)).unwrap());
    for (figure, value) in &values {
        eprintln!("{name} {figure} = {value:e}");
    }
    values
}

#[test]
fn slow_cold_drive_keeps_its_figures() {
    let cases = ["n40_1280", "n40_1440", "n40_1760", "1440_25", "1440_100", "1440_150"];
    let values = run_drive("review/slow_cold_drive.sp", Models::Kit(Process::Ss), &cases);
    let mut quotes = Vec::new();
    quotes.extend(drive_quotes("n40_1280", ["3.30", "24.5", "16.1", "75.5"]));
    quotes.extend(drive_quotes("n40_1440", ["2.46", "11.1", "13.1", "37.9"]));
    quotes.extend(drive_quotes("n40_1760", ["1.75", "5.17", "10.1", "20.1"]));
    quotes.extend(drive_quotes("1440_25", ["2.67", "8.43", "13.9", "30.7"]));
    quotes.extend(drive_quotes("1440_100", ["2.89", "6.64", "14.7", "25.5"]));
    quotes.extend(drive_quotes("1440_150", ["3.03", "5.85", "15.2", "23.0"]));
    assert_drive_quotes(&values, &quotes);
}

#[test]
fn slow_cold_threshold_keeps_its_figures() {
    let values = run_drive("review/slow_cold_threshold.sp", Models::Kit(Process::Ss), &["n40_1280", "n40_1440", "n40_1760"]);
    let mut quotes = Vec::new();
    quotes.extend(drive_quotes("n40_1280", ["4.29", "30.4", "19.2", "91.8"]));
    quotes.extend(drive_quotes("n40_1440", ["2.96", "12.7", "14.8", "42.4"]));
    quotes.extend(drive_quotes("n40_1760", ["1.96", "5.58", "11.0", "21.5"]));
    assert_drive_quotes(&values, &quotes);
}

#[test]
fn slow_cold_typical_keeps_its_figures() {
    let values = run_drive("review/slow_cold_typical.sp", Models::Kit(Process::Tt), &["tt"]);
    assert_drive_quotes(&values, &drive_quotes("tt", ["1.61", "3.68", "9.3", "15.0"]));
}

#[test]
fn slow_cold_original_models_keep_their_figures() {
    let values = run_drive("review/slow_cold_original.sp", Models::Original(Process::Ss), &["ss"]);
    assert_drive_quotes(&values, &drive_quotes("ss", ["2.58", "12.7", "14.0", "42.1"]));
    let values = run_drive("review/slow_cold_original_typical.sp", Models::Original(Process::Tt), &["tt"]);
    assert_drive_quotes(&values, &drive_quotes("tt", ["1.42", "3.29", "8.7", "14.0"]));
}

#[test]
fn slow_cold_predriver_keeps_its_figures() {
    let template =
        Template { file: "review/slow_cold_predriver.sp", library: Library::Hdll, models: Models::Kit(Process::Ss), cells: &["inv_2", "inv_8"] };
    let mut figures = Vec::new();
    for point in ["2_2", "2_5", "4_2", "4_5"] {
        for edge in ["fall", "rise"] {
            for figure in ["ramp_delay", "ramp_transition", "pre_input", "pre_delay", "pre_transition"] {
                figures.push(format!("{figure}_{edge}_{point}"));
            }
        }
    }
    let values = run_one("slow_cold_predriver", &render(&template, vec![], "slow_cold_predriver", &figures).unwrap());
    for (figure, value) in &values {
        eprintln!("slow_cold_predriver {figure} = {value:e}");
    }

    // the pre-driven input reaches 0.75 of the index slew, the hdll derate, within 0.1 %
    for (point, slew) in [("2", 79.3701e-12), ("4", 629.961e-12)] {
        for load in ["2", "5"] {
            for edge in ["fall", "rise"] {
                let reached = values[&format!("pre_input_{edge}_{point}_{load}")];
                assert!((reached / (0.75 * slew) - 1.0).abs() < 1e-3, "{edge} {point} {load}: input edge {reached:e}");
            }
        }
    }
    assert_quotes(
        &values,
        &[
            ("ramp_delay_fall_2_2", PS, "50.9"),
            ("pre_delay_fall_2_2", PS, "56.4"),
            ("ramp_delay_rise_2_2", PS, "98.7"),
            ("pre_delay_rise_2_2", PS, "110.2"),
            ("ramp_delay_fall_2_5", PS, "298.2"),
            ("pre_delay_fall_2_5", PS, "309.9"),
            ("ramp_delay_rise_2_5", PS, "948.1"),
            ("pre_delay_rise_2_5", PS, "960.1"),
            ("ramp_delay_fall_4_2", PS, "197.0"),
            ("pre_delay_fall_4_2", PS, "200.0"),
            ("ramp_delay_rise_4_2", PS, "347.9"),
            ("pre_delay_rise_4_2", PS, "373.7"),
            ("ramp_delay_fall_4_5", PS, "518.2"),
            ("pre_delay_fall_4_5", PS, "574.8"),
            ("ramp_delay_rise_4_5", PS, "1204.1"),
            ("pre_delay_rise_4_5", PS, "1289.2"),
        ],
    );
}

// ---------------------------------------------------------------------------
// Kit grid, quoted in reports/full.md section 9
// ---------------------------------------------------------------------------

/// one arc of a grid cell, the other inputs tied to enable it
struct GridCell {
    name: &'static str,
    nodes: &'static str,
    input: &'static str,
    output: &'static str,
    positive: bool,
}

const GRID_CELLS: [GridCell; 6] = [
    GridCell { name: "inv_2", nodes: "a 0 0 vpwr vpwr y", input: "A", output: "Y", positive: false },
    GridCell { name: "buf_8", nodes: "a 0 0 vpwr vpwr y", input: "A", output: "X", positive: true },
    GridCell { name: "nand2_4", nodes: "a vpwr 0 0 vpwr vpwr y", input: "A", output: "Y", positive: false },
    GridCell { name: "nor2_1", nodes: "a 0 0 0 vpwr vpwr y", input: "A", output: "Y", positive: false },
    GridCell { name: "clkbuf_4", nodes: "a 0 0 vpwr vpwr y", input: "A", output: "X", positive: true },
    GridCell { name: "ebufn_2", nodes: "a 0 0 0 vpwr vpwr y", input: "A", output: "Z", positive: true },
];

#[derive(Clone, Copy, Debug, PartialEq)]
enum Drive {
    Ramp,
    PreDriver,
}

/// Threshold shifts of slow_cold_threshold.sp, set again after the model section.
const RAISED_THRESHOLDS: &str = "\
.param sw_vth0_sky130_fd_pr__nfet_01v8 = 0.040
.param sw_vth0_sky130_fd_pr__pfet_01v8_hvt = -0.030";

#[derive(Clone, Copy, Debug)]
struct Variant {
    label: &'static str,
    process: Process,
    original: bool,
    raised: bool,
    drive: Drive,
    /// the pre-driver cannot make the two fastest index slews at ss
    first_slew: usize,
}

impl Variant {
    fn corner(&self) -> (&'static str, f64, f64) {
        match self.process {
            Process::Tt => ("tt_025C_1v80", 1.8, 25.0),
            _ => ("ss_n40C_1v44", 1.44, -40.0),
        }
    }
}

/// one output edge at one kit grid point
#[derive(Clone, Debug)]
struct GridRow {
    cell: &'static str,
    slew: usize,
    load: usize,
    rise: bool,
    delay_error: f64,
    transition_error: f64,
}

fn g(value: f64) -> String {
    format!("{value:e}")
}

/// control lines of one point and edge: figures delay_N_EDGE, transition_N_EDGE
/// and, for the pre-driver, input_N_EDGE
fn grid_point(n: usize, cell: &GridCell, drive: Drive, vdd: f64, derate: f64, (slew, load): (f64, f64), rise: bool) -> Vec<String> {
    let start = 50e-12;
    let full = derate * slew / 0.6;
    let window = start + 3.0 * full + 1e-9 + 5.0 * 40e3 * load;
    let tran = |window: f64| format!("tran {} {} 0 {}", g(window / 2000.0), g(window), g(window / 200.0));
    let edge = if rise { "rise" } else { "fall" };
    let input_rises = rise == cell.positive;
    let input_edge = if input_rises { "rise" } else { "fall" };
    let (low, high) = if input_rises { (0.2 * vdd, 0.8 * vdd) } else { (0.8 * vdd, 0.2 * vdd) };
    let input_edge_time = format!("trig v(a) val={} {input_edge}=1 targ v(a) val={} {input_edge}=1", g(low), g(high));

    let mut lines = vec![format!("alter cl = {}", g(load))];
    match drive {
        Drive::Ramp => {
            let wave = if input_rises { [0.0, start, vdd, start + full] } else { [vdd, start, 0.0, start + full] };
            lines.push(format!("alter @vin[pwl] = [ 0 {} {} {} {} {} ]", g(wave[0]), g(wave[1]), g(wave[0]), g(wave[3]), g(wave[2])));
        }
        Drive::PreDriver => {
            // the pre-driver inverts, and its capacitor is found by secant steps on the input edge
            let target = derate * slew;
            let ramp = 0.5 * target / 0.6;
            let wave = if input_rises { [vdd, 0.0] } else { [0.0, vdd] };
            lines.push(format!(
                "alter @vpre[pwl] = [ 0 {} {} {} {} {} ]",
                g(wave[0]),
                g(start),
                g(wave[0]),
                g(start + ramp),
                g(wave[1])
            ));
            let calibration = tran(start + ramp + 12.0 * target + 0.5e-9);
            lines.extend(["set c_a = 1e-18".to_string(), "alter cpre = $c_a".to_string(), calibration.clone()]);
            lines.push(format!("meas tran edge {input_edge_time}"));
            lines.push("set s_a = \"$&edge\"".to_string());
            lines.push(format!("set c_b = {}", g(f64::max(2e-15, 2e-15 * target / 10e-12))));
            for _ in 0..5 {
                lines.extend(["alter cpre = $c_b".to_string(), calibration.clone()]);
                lines.push(format!("meas tran edge {input_edge_time}"));
                // a converged step leaves the capacitor as it is
                lines.extend(["let c_n = $c_b", "if abs(edge - $s_a) > 1e-16"].map(String::from));
                lines.push(format!("let c_n = $c_b + ({} - edge) * ($c_b - $c_a) / (edge - $s_a)", g(target)));
                lines.push("end".to_string());
                lines.extend(["if c_n < 1e-18", "let c_n = 1e-18", "end", "set c_a = $c_b", "set s_a = \"$&edge\"", "set c_b = \"$&c_n\""].map(String::from));
            }
            lines.push("alter cpre = $c_b".to_string());
        }
    }
    lines.push(tran(window));
    let (first, second) = if rise { (0.2 * vdd, 0.8 * vdd) } else { (0.8 * vdd, 0.2 * vdd) };
    let half = g(0.5 * vdd);
    lines.push(format!("meas tran delay_{n}_{edge} trig v(a) val={half} {input_edge}=1 targ v(y) val={half} {edge}=1"));
    lines.push(format!("meas tran transition_{n}_{edge} trig v(y) val={} {edge}=1 targ v(y) val={} {edge}=1", g(first), g(second)));
    if drive == Drive::PreDriver {
        lines.push(format!("meas tran input_{n}_{edge} {input_edge_time}"));
    }
    lines.push("destroy all".to_string());
    lines
}

struct GridDeck {
    deck: Deck,
    cell: &'static GridCell,
    points: Vec<(usize, usize)>,
    tables: BTreeMap<&'static str, swank::table::Table2>,
    derate: f64,
    slews: Vec<f64>,
}

/// a kit Liberty file and its slew derate
struct KitCorner {
    liberty: KitLiberty,
    derate: f64,
}

fn kit_corner(kit: &Kit, library: Library, corner: &str) -> swank::Result<KitCorner> {
    let path = kit.liberty_path(library, corner);
    let derate = swank::kit::header::read_header(&path)?.thresholds.slew_derate_from_library;
    Ok(KitCorner { liberty: KitLiberty::read(&path)?, derate })
}

fn grid_deck(kit_corner: &KitCorner, library: Library, cell: &'static GridCell, variant: &Variant) -> swank::Result<GridDeck> {
    let (_, vdd, temperature) = variant.corner();
    let full_name = library.cell_name(cell.name);
    let mut tables = BTreeMap::new();
    for name in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
        tables.insert(name, kit_corner.liberty.table(&full_name, cell.output, cell.input, Some("combinational"), name)?);
    }
    let derate = kit_corner.derate;
    let index = &tables["cell_rise"];
    let points: Vec<(usize, usize)> =
        (variant.first_slew..index.x.len()).flat_map(|i| (0..index.y.len()).map(move |j| (i, j))).collect();

    let mut lines = Vec::new();
    let mut figures = Vec::new();
    for (n, (i, j)) in points.iter().enumerate() {
        for rise in [true, false] {
            lines.extend(grid_point(n, cell, variant.drive, vdd, derate, (index.x[*i], index.y[*j]), rise));
            let edge = if rise { "rise" } else { "fall" };
            figures.extend([format!("delay_{n}_{edge}"), format!("transition_{n}_{edge}")]);
            if variant.drive == Drive::PreDriver {
                figures.push(format!("input_{n}_{edge}"));
            }
        }
    }

    let (drive, cells) = match variant.drive {
        Drive::Ramp => ("vin  a    0 pwl(0 0 1 0)".to_string(), vec![cell.name]),
        Drive::PreDriver => {
            let lines = "vpre p    0 pwl(0 0 1 0)\nxpre p 0 0 vpwr vpwr a sky130_fd_sc_hdll__inv_8\ncpre a    0 1e-18";
            (lines.to_string(), vec![cell.name, "inv_8"])
        }
    };
    let models = match (variant.original, variant.process) {
        (true, process) => Models::Original(process),
        (false, process) => Models::Kit(process),
    };
    let thresholds = if variant.raised { RAISED_THRESHOLDS.to_string() } else { "* thresholds of the section".to_string() };
    let template = Template { file: "review/slow_cold_grid.sp", library, models, cells: &cells };
    let name = format!("slow_cold_grid_{}_{}_{}", library.short(), cell.name, variant.label);
    let extra = vec![
        ("thresholds", thresholds),
        ("vdd", g(vdd)),
        ("drive", drive),
        ("nodes", cell.nodes.to_string()),
        ("cell_name", full_name.clone()),
        ("temperature", format!("{temperature}")),
        ("points", lines.join("\n")),
    ];
    let deck = render(&template, extra, &name, &figures)?;
    let slews = index.x.clone();
    Ok(GridDeck { deck, cell, points, tables, derate, slews })
}

fn grid_rows(grid: &GridDeck, figures: &BTreeMap<String, f64>, drive: Drive) -> Vec<GridRow> {
    let mut rows = Vec::new();
    for (n, (i, j)) in grid.points.iter().enumerate() {
        for rise in [true, false] {
            let edge = if rise { "rise" } else { "fall" };
            let kit = |table: &str| grid.tables[table].values[*i][*j];
            if drive == Drive::PreDriver {
                let reached = figures[&format!("input_{n}_{edge}")];
                let target = grid.derate * grid.slews[*i];
                assert!((reached / target - 1.0).abs() < 2e-3, "{} point {n} {edge}: input edge {reached:e} for {target:e}", grid.deck.name);
            }
            let delay = figures[&format!("delay_{n}_{edge}")] / kit(&format!("cell_{edge}")) - 1.0;
            let transition = figures[&format!("transition_{n}_{edge}")] / grid.derate / kit(&format!("{edge}_transition")) - 1.0;
            rows.push(GridRow { cell: grid.cell.name, slew: *i, load: *j, rise, delay_error: delay, transition_error: transition });
        }
    }
    rows
}

/// the mean of the middle two of an even count
fn median(mut values: Vec<f64>) -> f64 {
    assert!(!values.is_empty() && values.iter().all(|v| v.is_finite()), "median of {values:?}");
    values.sort_by(f64::total_cmp);
    let middle = values.len() / 2;
    if values.len() % 2 == 1 {
        values[middle]
    } else {
        0.5 * (values[middle - 1] + values[middle])
    }
}

#[test]
fn median_of_odd_and_even_counts_in_any_order() {
    assert_eq!(median(vec![3.0, 1.0, 2.0]), 2.0);
    assert_eq!(median(vec![4.0, 1.0, 3.0, 2.0]), 2.5);
    assert_eq!(median(vec![1.0, 2.0, 3.0, 4.0]), 2.5);
}

/// median of |error| and of the signed error, in percent, over delays and transitions
fn medians<'a>(rows: impl Iterator<Item = &'a GridRow>) -> (f64, f64) {
    let errors: Vec<f64> = rows.flat_map(|row| [row.delay_error, row.transition_error]).collect();
    (100.0 * median(errors.iter().map(|e| e.abs()).collect()), 100.0 * median(errors))
}

#[test]
fn slow_cold_grid_keeps_its_medians() {
    let kit = kit();
    let ramp = |label, process, original, raised| Variant { label, process, original, raised, drive: Drive::Ramp, first_slew: 0 };
    let pre = |label, process, raised| Variant { label, process, original: false, raised, drive: Drive::PreDriver, first_slew: 2 };
    let both = [Library::Hd, Library::Hdll];
    let plan: Vec<(Library, Variant)> = [
        (&both[..], ramp("tt", Process::Tt, false, false)),
        (&both[..], ramp("ss", Process::Ss, false, false)),
        (&both[..], ramp("ss_raised", Process::Ss, false, true)),
        (&both[..], ramp("tt_original", Process::Tt, true, false)),
        (&both[..], ramp("ss_original", Process::Ss, true, false)),
        (&[Library::Hdll][..], pre("tt_predriver", Process::Tt, false)),
        (&[Library::Hdll][..], pre("ss_predriver", Process::Ss, false)),
        (&[Library::Hdll][..], pre("ss_raised_predriver", Process::Ss, true)),
    ]
    .into_iter()
    .flat_map(|(libraries, variant)| libraries.iter().map(move |library| (*library, variant)))
    .collect();

    let mut corners = BTreeMap::new();
    let mut grids = Vec::new();
    for (library, variant) in &plan {
        let corner = variant.corner().0;
        let read = corners
            .entry((library.short(), corner))
            .or_insert_with(|| kit_corner(&kit, *library, corner).unwrap());
        for cell in &GRID_CELLS {
            grids.push((*library, *variant, grid_deck(read, *library, cell, variant).unwrap()));
        }
    }
    let decks: Vec<Deck> = grids.iter().map(|(_, _, grid)| grid.deck.clone()).collect();
    let runner = Runner::new(&Path::new(env!("CARGO_TARGET_TMPDIR")).join("review/runs/slow_cold_grid"), 3).unwrap();
    let outcomes = runner.run_all(&decks);

    // rows of each library and variant
    let mut rows: BTreeMap<(String, &str), Vec<GridRow>> = BTreeMap::new();
    for ((library, variant, grid), outcome) in grids.iter().zip(outcomes) {
        let outcome = outcome.unwrap_or_else(|e| panic!("{e}"));
        rows.entry((library.short().to_string(), variant.label)).or_default().extend(grid_rows(grid, &outcome.figures, variant.drive));
    }

    // percent: medians of |error|, and signed medians where named so
    let mut figures: BTreeMap<String, f64> = BTreeMap::new();
    for ((library, label), list) in &rows {
        let key = format!("{library}_{label}");
        figures.insert(key.clone(), medians(list.iter()).0);
        for cell in &GRID_CELLS {
            figures.insert(format!("{key}_{}", cell.name), medians(list.iter().filter(|row| row.cell == cell.name)).0);
        }
        // the straight ramp over the slews that the pre-driver can make
        if !label.contains("predriver") {
            figures.insert(format!("{key}_from_slew_2"), medians(list.iter().filter(|row| row.slew >= 2)).0);
        }
        for slew in list.iter().map(|row| row.slew).collect::<BTreeSet<usize>>() {
            figures.insert(format!("{key}_slew_{slew}_signed"), medians(list.iter().filter(|row| row.slew == slew)).1);
        }
        for load in list.iter().map(|row| row.load).collect::<BTreeSet<usize>>() {
            figures.insert(format!("{key}_load_{load}_signed"), medians(list.iter().filter(|row| row.load == load)).1);
        }
        for rise in [true, false] {
            let edge = if rise { "rise" } else { "fall" };
            let of_edge = || list.iter().filter(move |row| row.rise == rise);
            figures.insert(format!("{key}_{edge}_delay_signed"), 100.0 * median(of_edge().map(|row| row.delay_error).collect()));
            figures.insert(format!("{key}_{edge}_transition_signed"), 100.0 * median(of_edge().map(|row| row.transition_error).collect()));
        }
    }
    for (name, value) in &figures {
        eprintln!("grid {name} = {value:.3}");
    }

    let quoted = [
        ("hd_tt", "11.7"), ("hd_ss", "19.5"), ("hd_ss_raised", "10.6"), ("hd_tt_original", "16.8"),
        ("hd_ss_original", "14.4"), ("hd_tt_from_slew_2", "10.9"), ("hd_ss_from_slew_2", "18.1"),
        ("hd_tt_inv_2", "7.9"), ("hd_tt_buf_8", "16.6"), ("hd_tt_nand2_4", "11.9"), ("hd_tt_nor2_1", "10.6"),
        ("hd_tt_ebufn_2", "6.1"), ("hd_tt_clkbuf_4", "13.6"), ("hd_tt_slew_0_signed", "-11.3"),
        ("hd_tt_slew_3_signed", "-8.4"), ("hd_tt_slew_6_signed", "-6.4"), ("hd_tt_load_0_signed", "-17.4"),
        ("hd_tt_load_3_signed", "-8.3"), ("hd_tt_load_6_signed", "-5.9"), ("hd_ss_inv_2", "10.5"),
        ("hd_ss_buf_8", "27.1"), ("hd_ss_nand2_4", "21.8"), ("hd_ss_nor2_1", "14.9"), ("hd_ss_ebufn_2", "15.0"),
        ("hd_ss_clkbuf_4", "21.0"), ("hd_ss_slew_0_signed", "-25.4"), ("hd_ss_slew_3_signed", "-19.7"),
        ("hd_ss_slew_6_signed", "-11.4"), ("hd_ss_load_0_signed", "-22.2"), ("hd_ss_load_3_signed", "-20.1"),
        ("hd_ss_load_6_signed", "-18.5"), ("hd_ss_raised_inv_2", "9.7"), ("hd_ss_raised_buf_8", "16.3"),
        ("hd_ss_raised_nand2_4", "10.6"), ("hd_ss_raised_nor2_1", "12.3"), ("hd_ss_raised_ebufn_2", "5.1"),
        ("hd_ss_raised_clkbuf_4", "10.4"), ("hd_ss_raised_slew_0_signed", "-10.4"),
        ("hd_ss_raised_slew_3_signed", "-8.0"), ("hd_ss_raised_slew_6_signed", "-2.7"),
        ("hd_ss_raised_load_0_signed", "-14.1"), ("hd_ss_raised_load_3_signed", "-6.3"),
        ("hd_ss_raised_load_6_signed", "-3.7"), ("hd_tt_rise_delay_signed", "-9.3"),
        ("hd_tt_fall_delay_signed", "-8.5"), ("hd_tt_rise_transition_signed", "-7.3"),
        ("hd_tt_fall_transition_signed", "-10.4"), ("hd_ss_rise_delay_signed", "-15.7"),
        ("hd_ss_fall_delay_signed", "-22.1"), ("hd_ss_rise_transition_signed", "-17.5"),
        ("hd_ss_fall_transition_signed", "-20.3"), ("hdll_tt", "13.3"), ("hdll_ss", "20.8"),
        ("hdll_ss_raised", "12.9"), ("hdll_tt_original", "19.6"), ("hdll_ss_original", "17.0"),
        ("hdll_tt_predriver", "12.4"), ("hdll_ss_predriver", "15.7"), ("hdll_ss_raised_predriver", "9.6"),
        ("hdll_tt_from_slew_2", "12.7"), ("hdll_ss_from_slew_2", "18.5"), ("hdll_tt_inv_2", "5.5"),
        ("hdll_tt_buf_8", "24.7"), ("hdll_tt_nand2_4", "19.8"), ("hdll_tt_nor2_1", "8.4"), ("hdll_tt_ebufn_2", "7.0"),
        ("hdll_tt_clkbuf_4", "18.9"), ("hdll_tt_slew_0_signed", "-16.2"), ("hdll_tt_slew_3_signed", "-13.0"),
        ("hdll_tt_slew_6_signed", "-9.7"), ("hdll_tt_load_0_signed", "-20.5"), ("hdll_tt_load_3_signed", "-10.0"),
        ("hdll_tt_load_6_signed", "-4.2"), ("hdll_ss_inv_2", "11.3"), ("hdll_ss_buf_8", "38.5"),
        ("hdll_ss_nand2_4", "24.5"), ("hdll_ss_nor2_1", "16.5"), ("hdll_ss_ebufn_2", "18.2"),
        ("hdll_ss_clkbuf_4", "29.9"), ("hdll_ss_slew_0_signed", "-28.8"), ("hdll_ss_slew_3_signed", "-23.2"),
        ("hdll_ss_slew_6_signed", "-14.9"), ("hdll_ss_load_0_signed", "-25.4"), ("hdll_ss_load_3_signed", "-18.7"),
        ("hdll_ss_load_6_signed", "-18.3"), ("hdll_ss_raised_inv_2", "5.7"), ("hdll_ss_raised_buf_8", "30.5"),
        ("hdll_ss_raised_nand2_4", "16.8"), ("hdll_ss_raised_nor2_1", "10.1"), ("hdll_ss_raised_ebufn_2", "7.3"),
        ("hdll_ss_raised_clkbuf_4", "20.0"), ("hdll_ss_raised_slew_0_signed", "-18.6"),
        ("hdll_ss_raised_slew_3_signed", "-12.7"), ("hdll_ss_raised_slew_6_signed", "-5.5"),
        ("hdll_ss_raised_load_0_signed", "-18.5"), ("hdll_ss_raised_load_3_signed", "-8.7"),
        ("hdll_ss_raised_load_6_signed", "-2.4"), ("hdll_tt_rise_delay_signed", "-16.1"),
        ("hdll_tt_fall_delay_signed", "-5.5"), ("hdll_tt_rise_transition_signed", "-18.1"),
        ("hdll_tt_fall_transition_signed", "-8.5"), ("hdll_ss_rise_delay_signed", "-23.0"),
        ("hdll_ss_fall_delay_signed", "-19.0"), ("hdll_ss_rise_transition_signed", "-30.1"),
        ("hdll_ss_fall_transition_signed", "-17.6"),
    ];
    let wrong: Vec<String> = quoted
        .iter()
        .filter(|(name, text)| !holds_quote(figures[*name], 1.0, text))
        .map(|(name, text)| format!("{name} = {:.3} against {text}", figures[*name]))
        .collect();
    assert!(wrong.is_empty(), "grid medians that no longer hold their quote: {}", wrong.join("; "));
}
