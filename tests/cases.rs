// ---------------------------------------------------------------------------
// cases.rs               Holding case file, victim tables and fixture
// ---------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};

use swank::kit::cells::HeldState;
use swank::kit::corner::Library;
use swank::kit::netlist::{device_list, parse_cell};
use swank::kit::Kit;
use swank::measure::bench::Edge;
use swank::playback::case::{parse_cases, read_cases, select, table_folder, victim_tables, Circuit, Side};
use swank::table::Table2;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case_file() -> PathBuf {
    root().join("tests/cases/holding_faults.toml")
}

fn committed() -> String {
    fs::read_to_string(case_file()).unwrap()
}

/// the committed file's first case with one line replaced
fn edited(from: &str, to: &str) -> String {
    let text = committed();
    assert!(text.contains(from), "{from}");
    text.replacen(from, to, 1)
}

fn parse_error(text: &str) -> String {
    let file = Path::new("tests/cases/edited.toml");
    let error = parse_cases(text, &root(), file).unwrap_err().message;
    assert!(error.starts_with("tests/cases/edited.toml: "), "{error}");
    error
}

fn scratch(test: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("cases").join(test);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

// ---------------------------------------------------------------------------
// Case file
// ---------------------------------------------------------------------------

#[test]
fn committed_cases_read() {
    let cases = read_cases(&case_file(), &root()).unwrap();
    let names: Vec<&str> = cases.iter().map(|c| c.name.as_str()).collect();
    assert_eq!(names, ["nor2_1_held_high", "nand2_4_held_high"]);
    let nor2 = &cases[0];
    assert_eq!((nor2.library, nor2.corner.name(), nor2.held, nor2.aggressor_edge), (Library::Hd, "tt_025C_1v80".to_string(), HeldState::High, Edge::Fall));
    assert_eq!(nor2.victim_inputs, vec![("A".to_string(), false), ("B".to_string(), false)]);
    assert_eq!(nor2.reference_netlist.as_deref(), Some(root().join("tests/fixtures/sky130_fd_sc_hd__nor2_1.spice").as_path()));
    assert_eq!(nor2.ladder.resistance, 1237.8);
    assert!((nor2.ladder.ground_capacitance - 52.1e-15).abs() < 1e-27);
    assert!((nor2.ladder.coupling_capacitance - 104.5e-15).abs() < 1e-27);
    assert_eq!(nor2.ladder.sections, 16);
    assert_eq!(cases[1].reference_netlist, None);
    assert_eq!(cases[1].victim_inputs, vec![("A".to_string(), false), ("B".to_string(), true)]);
}

#[test]
fn missing_or_garbled_file_fails_naming_it() {
    let missing = root().join("tests/cases/no_such_cases.toml");
    let error = read_cases(&missing, &root()).unwrap_err().message;
    assert!(error.contains("no_such_cases.toml"), "{error}");
    let error = parse_error("[[case]\nname = \"x\"\n");
    assert!(error.contains("edited.toml"), "{error}");
    let error = parse_error("# no case\n");
    assert!(error.contains("no [[case]] table"), "{error}");
}

#[test]
fn unknown_key_fails() {
    let error = parse_error(&edited("sections                   = 16\n", "sections = 16\nsegments = 4\n"));
    assert!(error.contains("unknown key segments"), "{error}");
    let error = parse_error(&format!("title = \"x\"\n{}", committed()));
    assert!(error.contains("unknown key title"), "{error}");
}

#[test]
fn missing_key_fails() {
    for key in ["victim_inputs", "line_resistance_ohm", "sections", "aggressor_edge", "corner"] {
        let line = committed().lines().find(|line| line.starts_with(key)).unwrap().to_string();
        let error = parse_error(&edited(&format!("{line}\n"), ""));
        assert!(error.contains(&format!("{key} is missing")) || error.contains(key), "{key}: {error}");
    }
    let error = parse_error(&edited("name                       = \"nor2_1_held_high\"\n", ""));
    assert!(error.contains("name is missing"), "{error}");
}

#[test]
fn bad_number_fails() {
    for (from, to, expected) in [
        ("line_resistance_ohm        = 1237.8", "line_resistance_ohm = -1237.8", "not a positive number"),
        ("line_resistance_ohm        = 1237.8", "line_resistance_ohm = \"1237.8\"", "not a number"),
        ("coupling_capacitance_ff    = 104.5", "coupling_capacitance_ff = 0.0", "not a positive number"),
        ("line_ground_capacitance_ff = 52.1", "line_ground_capacitance_ff = nan", "not a positive number"),
        ("sections                   = 16", "sections = 16.5", "sections = 16.5"),
        ("sections                   = 16", "sections = 0", "sections = 0"),
    ] {
        let error = parse_error(&edited(from, to));
        assert!(error.contains(expected) && error.contains("case nor2_1_held_high"), "{to}: {error}");
    }
}

#[test]
fn wrong_victim_state_or_driver_fails() {
    for (from, to, expected) in [
        ("victim_inputs              = \"A=0 B=0\"", "victim_inputs = \"A=1 B=0\"", "not a held high vector"),
        ("victim_inputs              = \"A=0 B=0\"", "victim_inputs = \"A=0 B=0 B=1\"", "twice"),
        ("victim_inputs              = \"A=0 B=0\"", "victim_inputs = \"A=0 B\"", "PIN=0"),
        ("held                       = \"high\"", "held = \"up\"", "neither high nor low"),
        ("aggressor                  = \"buf_8\"", "aggressor = \"inv_2\"", "not buf_8"),
        ("receiver                   = \"inv_2\"", "receiver = \"buf_8\"", "not inv_2"),
        ("aggressor_edge             = \"fall\"", "aggressor_edge = \"down\"", "neither rise nor fall"),
        ("library                    = \"hd\"", "library = \"nokit\"", "unknown library"),
        ("corner                     = \"tt_025C_1v80\"", "corner = \"tt_25C\"", "corner name"),
        ("victim                     = \"nor2_1\"", "victim = \"nor3_1\"", "no cell spec"),
    ] {
        let error = parse_error(&edited(from, to));
        assert!(error.contains(expected), "{to}: {error}");
    }
}

#[test]
fn case_named_twice_or_unknown_fails() {
    let text = committed();
    let second = text.find("name                       = \"nand2_4_held_high\"").unwrap();
    let twice = format!("{}name = \"nor2_1_held_high\"{}", &text[..second], &text[second + "name                       = \"nand2_4_held_high\"".len()..]);
    assert!(parse_error(&twice).contains("named twice"));
    let cases = read_cases(&case_file(), &root()).unwrap();
    let error = select(&cases, &["nand2_4_held_low".to_string()], &case_file()).unwrap_err().message;
    assert!(error.contains("holding_faults.toml") && error.contains("no case nand2_4_held_low"), "{error}");
    let picked = select(&cases, &["nand2_4_held_high".to_string()], &case_file()).unwrap();
    assert_eq!(picked.len(), 1);
    assert_eq!(select(&cases, &[], &case_file()).unwrap().len(), 2);
}

// ---------------------------------------------------------------------------
// Victim tables
// ---------------------------------------------------------------------------

/// straight I-V through each rail and flat capacitance, at two temperatures
fn write_tables(folder: &Path) {
    fs::create_dir_all(folder).unwrap();
    let voltages: Vec<f64> = (0..=80).map(|k| -0.9 + k as f64 * 0.045).collect();
    let temperatures = vec![25.0, 100.0];
    for (state, rail, resistance) in [("low", 0.0, 700.0), ("high", 1.8, 1000.0)] {
        let values = voltages.iter().map(|v| temperatures.iter().map(|t| (v - rail) / (resistance * (1.0 + t / 1000.0))).collect()).collect();
        let iv = Table2::new(voltages.clone(), temperatures.clone(), values).unwrap();
        fs::write(folder.join(format!("iv_{state}.csv")), iv.to_csv("output_voltage_V", "temperature_C", "current_into_pin_A")).unwrap();
        let biases: Vec<f64> = (0..9).map(|b| b as f64 * 0.225).collect();
        let values = biases.iter().map(|_| vec![3e-15, 3.5e-15]).collect();
        let cout = Table2::new(biases, temperatures.clone(), values).unwrap();
        fs::write(folder.join(format!("cout_{state}.csv")), cout.to_csv("output_voltage_V", "temperature_C", "output_capacitance_F")).unwrap();
    }
}

#[test]
fn victim_tables_read_back() {
    let build = scratch("tables_read_back");
    let case = &read_cases(&case_file(), &root()).unwrap()[1];
    let folder = table_folder(&build, case);
    assert!(folder.ends_with("tables/hd/tt/nand2_4"), "{}", folder.display());
    write_tables(&folder);
    let (iv, capacitance) = victim_tables(&build, case).unwrap();
    assert_eq!(iv.held_high_vector, "A=0 B=1");
    assert_eq!(iv.held_low_vector, "A=1 B=1");
    assert!((iv.held_high.at(0.9, 25.0).unwrap() + 0.9 / 1025.0).abs() < 1e-15);
    assert_eq!(capacitance.held_low.at(0.45, 100.0).unwrap(), 3.5e-15);
}

#[test]
fn missing_or_garbled_table_fails_naming_it() {
    let build = scratch("tables_garbled");
    let case = &read_cases(&case_file(), &root()).unwrap()[1];
    let folder = table_folder(&build, case);
    write_tables(&folder);
    let path = folder.join("cout_high.csv");
    let good = fs::read_to_string(&path).unwrap();

    fs::remove_file(&path).unwrap();
    let error = victim_tables(&build, case).unwrap_err().message;
    assert!(error.contains("nand2_4/cout_high.csv"), "{error}");

    fs::write(&path, good.replacen("3e-15", "three", 1)).unwrap();
    let error = victim_tables(&build, case).unwrap_err().message;
    assert!(error.contains("nand2_4/cout_high.csv") && error.contains("not a finite number"), "{error}");

    fs::write(&path, good.replace("output_capacitance_F", "current_into_pin_A")).unwrap();
    let error = victim_tables(&build, case).unwrap_err().message;
    assert!(error.contains("nand2_4/cout_high.csv") && error.contains("line 1"), "{error}");

    let iv = folder.join("iv_low.csv");
    fs::write(&path, &good).unwrap();
    let text = fs::read_to_string(&iv).unwrap();
    fs::write(&iv, &text[..text.len() / 2]).unwrap();
    let error = victim_tables(&build, case).unwrap_err().message;
    assert!(error.contains("nand2_4/iv_low.csv"), "{error}");
}

// ---------------------------------------------------------------------------
// Decks
// ---------------------------------------------------------------------------

#[test]
fn decks_of_both_sides() {
    let build = scratch("decks");
    let cases = read_cases(&case_file(), &root()).unwrap();
    let case = &cases[0];
    write_tables(&table_folder(&build, case));
    let kit = Kit::from_env().unwrap();
    let circuit = Circuit::new(&build, &kit, case).unwrap();

    // reference: fixture victim, N and 2N copies, victim inputs held low
    let reference = circuit.deck(Side::Reference).unwrap();
    assert_eq!(reference.name, "case_nor2_1_held_high_reference");
    assert!(reference.text.starts_with("swank coupled ladder nor2_1_held_high reference\n"), "{}", reference.text);
    assert!(reference.text.contains("xvictim0 vic_a vic_b vgnd vgnd vpwr vpwr v0_0 sky130_fd_sc_hd__nor2_1\n"));
    assert!(reference.text.contains("xvictim1 vic_a vic_b vgnd vgnd vpwr vpwr v1_0 sky130_fd_sc_hd__nor2_1\n"));
    assert!(reference.text.contains("vvic_a vic_a 0 dc 0e0\nvvic_b vic_b 0 dc 0e0\n"));
    assert!(reference.text.contains("vagg_a agg_a 0 pwl(0 1.8e0 1e-10 1.8e0 2e-10 0e0)\n"));
    assert!(reference.text.contains("xreceiver_v0 v0_16 vgnd vgnd vpwr vpwr out_v0 sky130_fd_sc_hd__inv_2\n"));
    assert!(reference.text.contains("xreceiver_a1 a1_32 vgnd vgnd vpwr vpwr out_a1 sky130_fd_sc_hd__inv_2\n"));
    assert!(reference.text.contains("meas tran c0_receiver_extreme min v(v0_16)\n"));
    assert!(reference.text.contains("meas tran c1_driver_time min_at v(v1_0)\n"));
    // 80 and 20 % of 1.8 V, to the last bit of 0.8 * 1.8 and 0.2 * 1.8
    assert!(reference.text.contains("meas tran c0_aggressor_ramp trig v(a0_8) val=1.4400000000000002e0 fall=1 targ v(a0_8) val=3.6000000000000004e-1 fall=1\n"), "{}", reference.text);
    assert!(reference.text.contains(".nodeset v(v1_32)=1.8e0 v(a1_32)=1.8e0\n"));
    assert!(!reference.text.contains("__held_high"));
    assert_eq!(reference.figures.len(), 12);

    // model: the holding subcircuit alone drives the victim line
    let model = circuit.deck(Side::Model).unwrap();
    assert!(model.text.contains(".subckt sky130_fd_sc_hd__nor2_1__held_high Y VGND\n"), "{}", model.text);
    assert!(model.text.contains("xvictim0 v0_0 vgnd sky130_fd_sc_hd__nor2_1__held_high\n"));
    assert!(!model.text.contains("xvictim1") && !model.text.contains("vvic_"));
    assert!(!model.text.contains(".subckt sky130_fd_sc_hd__nor2_1 "));
    assert_eq!(model.figures.len(), 6);
    assert!(model.includes.iter().all(|file| file.is_file()));
}

// ---------------------------------------------------------------------------
// Fixture
// ---------------------------------------------------------------------------

#[test]
fn fixture_equals_the_kit_cell() {
    let fixture = root().join("tests/fixtures/sky130_fd_sc_hd__nor2_1.spice");
    let text = fs::read_to_string(&fixture).unwrap();
    let first = text.lines().next().unwrap();
    assert!(first.starts_with("* ") && first.contains("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"), "{first}");
    let copied = parse_cell(&text, "fixture", Library::Hd, "sky130_fd_sc_hd__nor2_1").unwrap();

    let kit = Kit::from_env().unwrap();
    let path = kit.netlist_path(Library::Hd);
    let kit_text = fs::read_to_string(&path).unwrap();
    let original = parse_cell(&kit_text, &path.display().to_string(), Library::Hd, "sky130_fd_sc_hd__nor2_1").unwrap();
    assert_eq!(copied, original);
    assert_eq!(device_list(&copied), device_list(&original));
}
