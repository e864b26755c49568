// ---------------------------------------------------------------------------
// mapping.rs             Yosys maps and proves written Liberty files
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use swank::error::ErrorKind;
use swank::kit::cells::{cell_spec, ArcKind, CELLS};
use swank::kit::corner::Library as KitLibrary;
use swank::kit::header::Thresholds;
use swank::kit::Kit;
use swank::table::Table2;
use swank::write::liberty::{write_library, Arc, Cell, Header, InputPin, Leakage, Library, OutputPin};
use swank::write::mapping::{map_with_models, Mapping, PROOF_PASSED};

// ---------------------------------------------------------------------------
// A made-up library of some of the six cells
// ---------------------------------------------------------------------------

fn header() -> Header {
    Header {
        library_name: "swank_mapping_test".to_string(),
        comment: "made-up tables for the mapping test".to_string(),
        time_unit: "1ns".to_string(),
        voltage_unit: "1V".to_string(),
        current_unit: "1mA".to_string(),
        leakage_power_unit: "1nW".to_string(),
        pulling_resistance_unit: "1kohm".to_string(),
        capacitive_load_unit: (1.0, "pf".to_string()),
        thresholds: Thresholds {
            input_threshold_pct_rise: 50.0,
            input_threshold_pct_fall: 50.0,
            output_threshold_pct_rise: 50.0,
            output_threshold_pct_fall: 50.0,
            slew_lower_threshold_pct_rise: 20.0,
            slew_lower_threshold_pct_fall: 20.0,
            slew_upper_threshold_pct_rise: 80.0,
            slew_upper_threshold_pct_fall: 80.0,
            slew_derate_from_library: 1.0,
        },
        nom_process: 1.0,
        nom_voltage: 1.8,
        nom_temperature: 25.0,
        operating_conditions: "tt_025C_1v80".to_string(),
    }
}

/// 10 and 100 ps by 1 and 10 fF, values in ps
fn table(values: [[f64; 2]; 2]) -> Table2 {
    let rows = values.iter().map(|row| row.iter().map(|v| v * 1e-12).collect()).collect();
    Table2::new(vec![10e-12, 100e-12], vec![1e-15, 10e-15], rows).unwrap()
}

/// area and delay table by cell, a strong driver slowing least with load
fn made_up(cell: &str) -> (f64, [[f64; 2]; 2]) {
    match cell {
        "inv_2" => (2.0, [[10.0, 40.0], [20.0, 50.0]]),
        "buf_8" => (6.0, [[30.0, 40.0], [40.0, 50.0]]),
        "nand2_4" => (4.0, [[15.0, 35.0], [25.0, 45.0]]),
        "nor2_1" => (4.0, [[20.0, 80.0], [30.0, 90.0]]),
        "ebufn_2" => (6.0, [[30.0, 60.0], [40.0, 70.0]]),
        "clkbuf_4" => (5.0, [[25.0, 45.0], [35.0, 55.0]]),
        _ => panic!("no made-up values for {cell}"),
    }
}

fn made_up_library(library: KitLibrary, cells: &[&str]) -> Library {
    let cells = cells
        .iter()
        .map(|name| {
            let spec = cell_spec(name).unwrap();
            let (area, delays) = made_up(name);
            let arcs = spec
                .arcs
                .iter()
                .map(|arc| {
                    let driven = arc.kind != ArcKind::ThreeStateDisable;
                    Arc {
                        related_pin: arc.related_pin.clone(),
                        timing_sense: arc.timing_sense.name().to_string(),
                        timing_type: arc.kind.timing_type().to_string(),
                        cell_rise: table(delays),
                        cell_fall: table(delays),
                        rise_transition: driven.then(|| table(delays)),
                        fall_transition: driven.then(|| table(delays)),
                        rise_energy: driven.then(|| table([[1e-3, 2e-3], [1e-3, 2e-3]])),
                        fall_energy: driven.then(|| table([[1e-3, 2e-3], [1e-3, 2e-3]])),
                        noise: None,
                    }
                })
                .collect();
            Cell {
                name: library.cell_name(name),
                area,
                leakage: vec![
                    Leakage { when: "A".to_string(), power: 1e-12 },
                    Leakage { when: "!A".to_string(), power: 2e-12 },
                ],
                inputs: spec
                    .inputs
                    .iter()
                    .map(|pin| InputPin { name: pin.clone(), rise_capacitance: 2e-15, fall_capacitance: 2e-15 })
                    .collect(),
                outputs: vec![OutputPin {
                    name: spec.output.clone(),
                    function: spec.function.clone(),
                    three_state: spec.three_state.clone(),
                    capacitance: spec.three_state.as_ref().map(|_| 3e-15),
                    arcs,
                }],
            }
        })
        .collect();
    Library { header: header(), cells }
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("mapping").join(name);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// the kit's Verilog models read for one mapping, as the main job reads them once for all
fn map_and_prove(kit: &Kit, library: KitLibrary, liberty: &Path, work: &Path) -> swank::Result<Mapping> {
    let models_path = kit.verilog_path(library);
    let models = std::fs::read_to_string(&models_path).map_err(|e| swank::Error::new(format!("{}: {e}", models_path.display())))?;
    map_with_models(&models, &models_path, library, liberty, work)
}

fn kit() -> Kit {
    Kit::from_env().expect("the kit must be installed under $PDK_ROOT")
}

/// written Liberty text of some cells in its own folder
fn written_cells(name: &str, library: KitLibrary, cells: &[&str]) -> (PathBuf, PathBuf) {
    let folder = scratch(name);
    let path = folder.join(format!("{name}.lib"));
    std::fs::write(&path, write_library(&made_up_library(library, cells)).unwrap()).unwrap();
    (path, folder.join("work"))
}

/// written Liberty text of the six cells, edited, in its own folder
fn written(name: &str, library: KitLibrary, edit: impl Fn(String) -> String) -> (PathBuf, PathBuf) {
    let folder = scratch(name);
    let path = folder.join(format!("{name}.lib"));
    std::fs::write(&path, edit(write_library(&made_up_library(library, &CELLS)).unwrap())).unwrap();
    (path, folder.join("work"))
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[test]
fn made_up_library_maps_and_proves_in_both_libraries() {
    for library in KitLibrary::all() {
        let (path, work) = written(&format!("made_up_{}", library.short()), library, |text| text);
        let mapping = map_and_prove(&kit(), library, &path, &work).unwrap_or_else(|e| panic!("{e}"));
        println!("{}", mapping.summary());
        assert_eq!(mapping.proof, PROOF_PASSED);
        assert_eq!(mapping.liberty, path);
        assert_eq!(mapping.cells_used.len(), 6, "{:?}", mapping.cells_used);
        for cell in ["inv_2", "nand2_4", "nor2_1"] {
            assert!(mapping.cells_used[&library.cell_name(cell)] > 0);
        }
        assert_eq!(mapping.cells_used[&library.cell_name("ebufn_2")], 8);
        assert!(mapping.seconds > 0.0 && mapping.seconds < 30.0);
    }
}

// CI starts its jobs without TERM. Under yosys 0.69 the abc pass then waited for ever on its reused abc process
// when the job spawned it (both processes blocked reading a pipe), so the mapping must not hang without one.
#[test]
fn maps_without_a_terminal_type() {
    std::env::remove_var("TERM");
    let library = KitLibrary::Hd;
    let (path, work) = written("no_terminal", library, |text| text);
    let mapping = map_and_prove(&kit(), library, &path, &work).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(mapping.proof, PROOF_PASSED);
    assert!(mapping.seconds < 30.0, "{}", mapping.seconds);
}

#[test]
fn four_cell_library_maps_and_proves_with_its_cells() {
    let four = ["inv_2", "nor2_1", "ebufn_2", "clkbuf_4"];
    for library in KitLibrary::all() {
        let (path, work) = written_cells(&format!("four_{}", library.short()), library, &four);
        let mapping = map_and_prove(&kit(), library, &path, &work).unwrap_or_else(|e| panic!("{e}"));
        println!("{}", mapping.summary());
        assert_eq!(mapping.proof, PROOF_PASSED);
        let used: Vec<String> = mapping.cells_used.keys().cloned().collect();
        let mut names: Vec<String> = four.iter().map(|cell| library.cell_name(cell)).collect();
        names.sort();
        assert_eq!(used, names);
        assert_eq!(mapping.cells_used[&library.cell_name("ebufn_2")], 8);
        let script = std::fs::read_to_string(work.join("map.ys")).unwrap();
        assert!(!script.contains("-dont_use"), "{script}");
        let models = std::fs::read_to_string(work.join("models.v")).unwrap();
        assert_eq!(models.matches("module ").count(), 4, "{models}");
    }
}

#[test]
fn five_cell_library_without_ebufn_maps_and_proves_a_driven_bus() {
    let five = ["inv_2", "buf_8", "nand2_4", "nor2_1", "clkbuf_4"];
    let (path, work) = written_cells("no_ebufn", KitLibrary::Hdll, &five);
    let mapping = map_and_prove(&kit(), KitLibrary::Hdll, &path, &work).unwrap_or_else(|e| panic!("{e}"));
    println!("{}", mapping.summary());
    assert_eq!(mapping.proof, PROOF_PASSED);
    assert_eq!(mapping.cells_used.len(), 5, "{:?}", mapping.cells_used);
    assert!(!mapping.cells_used.contains_key("sky130_fd_sc_hdll__ebufn_2"));
    let netlist = std::fs::read_to_string(work.join("mapped.v")).unwrap();
    assert!(!netlist.contains("ebufn") && !netlist.contains("'z") && !netlist.contains("1'bz"), "{netlist}");
    let script = std::fs::read_to_string(work.join("map.ys")).unwrap();
    assert_eq!(script.matches("read_verilog bus_slice.v\n").count(), 2, "{script}");
    assert_eq!(script.matches("-dont_use").count(), 2, "{script}");
}

#[test]
fn nand_written_as_and_without_ebufn_fails_the_proof() {
    let folder = scratch("nand_as_and_no_ebufn");
    let path = folder.join("nand_as_and_no_ebufn.lib");
    let five = ["inv_2", "buf_8", "nand2_4", "nor2_1", "clkbuf_4"];
    let text = write_library(&made_up_library(KitLibrary::Hd, &five)).unwrap();
    assert_eq!(text.matches("function : \"(!(A&B))\";").count(), 1);
    std::fs::write(&path, text.replace("function : \"(!(A&B))\";", "function : \"(A&B)\";")).unwrap();
    let e = map_and_prove(&kit(), KitLibrary::Hd, &path, &folder.join("work")).unwrap_err();
    assert!(e.message.starts_with(&format!("{}: ", path.display())), "{}", e.message);
    assert!(e.message.contains("not proven equal") && e.message.contains("model found: FAIL!"), "{}", e.message);
}

/// the instance driving bus bit 0, by its pins
fn first_driver(netlist: &str) -> (std::ops::Range<usize>, String, String) {
    let start = netlist.find("ebufn_2 \\driver[0].slice").unwrap();
    let start = netlist[..start].rfind('\n').unwrap() + 1;
    let end = start + netlist[start..].find(");\n").unwrap() + ");\n".len();
    let pin = |name: &str| {
        let text = &netlist[start..end];
        let at = text.find(&format!(".{name}(")).unwrap() + name.len() + 2;
        text[at..at + text[at..].find(')').unwrap()].to_string()
    };
    (start..end, pin("A"), pin("TE_B"))
}

#[test]
fn driven_zero_in_place_of_a_released_bus_fails_the_proof() {
    let (path, work) = written("released_bus", KitLibrary::Hd, |text| text);
    map_and_prove(&kit(), KitLibrary::Hd, &path, &work).unwrap_or_else(|e| panic!("{e}"));

    // the mapped netlist's first driver pulls low where the cell releases the bus
    let mapped = work.join("mapped.v");
    let netlist = std::fs::read_to_string(&mapped).unwrap();
    let (driver, data, enable_n) = first_driver(&netlist);
    let planted = format!("{}  assign bus[0] = {enable_n} ? 1'b0 : {data};\n{}", &netlist[..driver.start], &netlist[driver.end..]);
    std::fs::write(&mapped, planted).unwrap();
    let script = std::fs::read_to_string(work.join("map.ys")).unwrap();
    let proof = script.split_once("design -reset\n").unwrap().1;
    std::fs::write(work.join("proof.ys"), proof).unwrap();
    let status = std::process::Command::new("yosys")
        .args(["-q", "-l", "proof.log", "-s", "proof.ys"])
        .current_dir(&work)
        .stdout(std::process::Stdio::null())
        .stderr(std::process::Stdio::null())
        .status()
        .unwrap();
    let log = std::fs::read_to_string(work.join("proof.log")).unwrap();
    assert!(!status.success());
    assert!(log.contains("SAT proof finished - model found: FAIL!"), "{log}");
}

#[test]
fn nand_written_as_and_fails_the_proof() {
    let (path, work) = written("nand_as_and", KitLibrary::Hd, |text| {
        assert_eq!(text.matches("function : \"(!(A&B))\";").count(), 1);
        text.replace("function : \"(!(A&B))\";", "function : \"(A&B)\";")
    });
    let e = map_and_prove(&kit(), KitLibrary::Hd, &path, &work).unwrap_err();
    assert!(e.message.starts_with(&format!("{}: ", path.display())), "{}", e.message);
    assert!(e.message.contains("not proven equal") && e.message.contains("model found: FAIL!"), "{}", e.message);
}

#[test]
fn three_state_output_written_as_input_fails_on_the_warning() {
    let (path, work) = written("output_as_input", KitLibrary::Hdll, |text| {
        let cell = text.find("cell (\"sky130_fd_sc_hdll__ebufn_2\")").unwrap();
        let pin = cell + text[cell..].find("pin (\"Z\")").unwrap();
        let direction = pin + text[pin..].find("direction : output;").unwrap();
        format!("{}direction : input;{}", &text[..direction], &text[direction + "direction : output;".len()..])
    });
    let e = map_and_prove(&kit(), KitLibrary::Hdll, &path, &work).unwrap_err();
    assert!(e.message.starts_with(&format!("{}: ", path.display())), "{}", e.message);
    assert!(e.message.contains("yosys warns") && e.message.contains("has no driver"), "{}", e.message);
}

#[test]
fn missing_liberty_fails_naming_the_path() {
    let folder = scratch("missing");
    let path = folder.join("nokit__tt_025C_1v80.lib");
    let e = map_and_prove(&kit(), KitLibrary::Hd, &path, &folder.join("work")).unwrap_err();
    assert!(e.message.contains(&path.display().to_string()), "{}", e.message);
}

#[test]
fn liberty_with_a_cell_not_among_the_six_fails_naming_both() {
    let (path, work) = written("clkbuf_16", KitLibrary::Hd, |text| text.replace("sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_16"));
    let e = map_and_prove(&kit(), KitLibrary::Hd, &path, &work).unwrap_err();
    assert!(e.message.contains(&path.display().to_string()) && e.message.contains("sky130_fd_sc_hd__clkbuf_16"), "{}", e.message);
}

#[test]
fn liberty_without_a_needed_function_fails_naming_it() {
    for (name, cells, function, cell) in [
        ("no_buffer", ["inv_2", "nand2_4", "nor2_1", "ebufn_2"], "no buffer", "sky130_fd_sc_hd__buf_8"),
        ("no_inverter", ["buf_8", "nand2_4", "nor2_1", "clkbuf_4"], "no inverter", "sky130_fd_sc_hd__inv_2"),
        ("no_gate", ["inv_2", "buf_8", "ebufn_2", "clkbuf_4"], "no two-input gate", "sky130_fd_sc_hd__nand2_4"),
    ] {
        let (path, work) = written_cells(name, KitLibrary::Hd, &cells);
        let e = map_and_prove(&kit(), KitLibrary::Hd, &path, &work).unwrap_err();
        assert_eq!(e.kind, ErrorKind::MissingCell, "{}", e.message);
        assert!(e.message.starts_with(&format!("{}: ", path.display())), "{}", e.message);
        assert!(e.message.contains(function) && e.message.contains(cell), "{}", e.message);
    }
}

#[test]
fn library_given_for_the_other_kit_fails() {
    let (path, work) = written("other_library", KitLibrary::Hdll, |text| text);
    let e = map_and_prove(&kit(), KitLibrary::Hd, &path, &work).unwrap_err();
    assert_eq!(e.kind, ErrorKind::MissingCell);
}

#[test]
fn committed_samples_map_and_prove() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    for library in KitLibrary::all() {
        let path = root.join(format!("models/samples/{}tt_025C_1v80.lib", library.prefix()));
        let work = scratch(&format!("sample_{}", library.short())).join("work");
        let mapping = map_and_prove(&kit(), library, &path, &work).unwrap_or_else(|e| panic!("{e}"));
        println!("{}", mapping.summary());
        assert_eq!(mapping.proof, PROOF_PASSED);
        assert_eq!(mapping.cells_used.len(), 6);
    }
}
