// ---------------------------------------------------------------------------
// liberty.rs             Liberty writer read back by OpenSTA and Yosys
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

use swank::write::liberty::{write_library, Arc, Cell, Header, InputPin, IvCurve, Leakage, Library, Noise, OutputPin};
use swank::kit::header::Thresholds;
use swank::table::Table2;

fn header() -> Header {
    Header {
        library_name: "swank_test__tt_025C_1v80".to_string(),
        comment: "hand-made test cell".to_string(),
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
            slew_derate_from_library: 0.75,
        },
        nom_process: 1.0,
        nom_voltage: 1.8,
        nom_temperature: 25.0,
        operating_conditions: "tt_025C_1v80".to_string(),
    }
}

// 2 slews by 3 loads, every value different
fn table(base: f64) -> Table2 {
    let slews = vec![10e-12, 200e-12];
    let loads = vec![1e-15, 10e-15, 100e-15];
    let values = slews
        .iter()
        .map(|&s| loads.iter().map(|&c| base + 0.4 * s + 3e3 * c).collect())
        .collect();
    Table2::new(slews, loads, values).unwrap()
}

fn curve(sign: f64) -> IvCurve {
    let voltages: Vec<f64> = (0..9).map(|k| -0.9 + 0.45 * k as f64).collect();
    let currents = voltages.iter().map(|v| sign * 1e-3 * v).collect();
    IvCurve { voltages, currents, resistance: 1.1e3 }
}

fn arc() -> Arc {
    Arc {
        related_pin: "A".to_string(),
        timing_sense: "negative_unate".to_string(),
        timing_type: "combinational".to_string(),
        cell_rise: table(20e-12),
        cell_fall: table(15e-12),
        rise_transition: Some(table(25e-12)),
        fall_transition: Some(table(18e-12)),
        rise_energy: Some(table(3e-15)),
        fall_energy: Some(table(1e-15)),
        noise: Some(Noise { high: curve(1.0), low: curve(1.0), tristate: None }),
    }
}

fn library() -> Library {
    Library {
        header: header(),
        cells: vec![Cell {
            name: "swank_test__inv_1".to_string(),
            area: 3.7536,
            leakage: vec![
                Leakage { when: "A".to_string(), power: 7.9e-12 },
                Leakage { when: "!A".to_string(), power: 0.55e-12 },
            ],
            inputs: vec![InputPin { name: "A".to_string(), rise_capacitance: 4.6e-15, fall_capacitance: 4.3e-15 }],
            outputs: vec![OutputPin {
                name: "Y".to_string(),
                function: "(!A)".to_string(),
                three_state: None,
                capacitance: None,
                arcs: vec![arc()],
            }],
        }],
    }
}

fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("liberty");
    std::fs::create_dir_all(&dir).unwrap();
    dir.join(name)
}

/// Lines of tool output that warn or complain.
fn complaints(output: &std::process::Output) -> Vec<String> {
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    text.lines()
        .filter(|l| {
            let l = l.to_ascii_lowercase();
            l.contains("warning") || l.contains("error") || l.contains("unsupported") || l.contains("ignored")
        })
        .map(str::to_string)
        .collect()
}

pub fn read_with_sta(path: &Path) -> String {
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/read.tcl");
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script)
        .env("SWANK_LIBERTY", path)
        .output()
        .expect("sta must be installed to run this test");
    let complaints = complaints(&output);
    assert!(output.status.success(), "sta failed on {}: {complaints:?}", path.display());
    assert!(complaints.is_empty(), "sta complained about {}: {complaints:?}", path.display());
    String::from_utf8_lossy(&output.stdout).to_string()
}

pub fn read_with_yosys(path: &Path) {
    let output = Command::new("yosys")
        .args(["-q", "-p"])
        .arg(format!("read_liberty -lib {}", path.display()))
        .output()
        .expect("yosys must be installed to run this test");
    let complaints = complaints(&output);
    assert!(output.status.success(), "yosys failed on {}: {complaints:?}", path.display());
    assert!(complaints.is_empty(), "yosys complained about {}: {complaints:?}", path.display());
}

#[test]
fn hand_made_cell_reads_back_without_warning() {
    let text = write_library(&library()).unwrap();
    let path = scratch("hand_made.lib");
    std::fs::write(&path, &text).unwrap();
    let report = read_with_sta(&path);
    assert!(report.contains("cells read: 1"), "{report}");
    read_with_yosys(&path);
}

/// a made-up three-state buffer: A to Z, TE_B enable and disable
fn three_state_library() -> Library {
    let mut library = library();
    let cell = &mut library.cells[0];
    cell.name = "swank_test__ebufn_1".to_string();
    cell.inputs.push(InputPin { name: "TE_B".to_string(), rise_capacitance: 3.2e-15, fall_capacitance: 3.3e-15 });
    let mut enable = arc();
    enable.related_pin = "TE_B".to_string();
    enable.timing_type = "three_state_enable".to_string();
    let disable = Arc {
        related_pin: "TE_B".to_string(),
        timing_sense: "positive_unate".to_string(),
        timing_type: "three_state_disable".to_string(),
        rise_transition: None,
        fall_transition: None,
        rise_energy: None,
        fall_energy: None,
        noise: None,
        ..arc()
    };
    let mut buffer = arc();
    buffer.timing_sense = "positive_unate".to_string();
    cell.outputs[0] = OutputPin {
        name: "Z".to_string(),
        function: "(A)".to_string(),
        three_state: Some("(TE_B)".to_string()),
        capacitance: Some(2.9e-15),
        arcs: vec![buffer, enable, disable],
    };
    cell.leakage = ["!A&!TE_B", "!A&TE_B", "A&!TE_B", "A&TE_B"]
        .iter()
        .map(|when| Leakage { when: when.to_string(), power: 3e-12 })
        .collect();
    library
}

#[test]
fn three_state_cell_reads_back_without_warning() {
    let text = write_library(&three_state_library()).unwrap();
    let path = scratch("ebufn.lib");
    std::fs::write(&path, &text).unwrap();
    let report = read_with_sta(&path);
    assert!(report.contains("cells read: 1"), "{report}");
    read_with_yosys(&path);
    assert!(text.contains("three_state : \"(TE_B)\";"), "{text}");
    let disable = text.find("timing_type : three_state_disable;").unwrap();
    let rest = &text[disable..];
    let group_end = rest.find("internal_power").unwrap();
    assert_eq!(rest[..group_end].matches("_transition (\"scalar\")").count(), 2, "{rest}");
    assert_eq!(rest[..group_end].matches("values(\"0\");").count(), 2);
    // power from A and from the enable edge only
    assert_eq!(text.matches("internal_power ()").count(), 2);
    // a disable arc with one transition table is refused
    let mut broken = three_state_library();
    broken.cells[0].outputs[0].arcs[2].rise_transition = Some(table(1e-12));
    assert!(write_library(&broken).unwrap_err().message.contains("needs both transition tables"));
    let mut broken = three_state_library();
    broken.cells[0].outputs[0].arcs[1].fall_energy = None;
    assert!(write_library(&broken).unwrap_err().message.contains("needs both energy tables"));
}

#[test]
fn written_units_and_values() {
    let text = write_library(&library()).unwrap();
    // 1 fF is 0.001 pF, 10 ps is 0.01 ns
    assert!(text.contains("index_1(\"0.01, 0.2\");"), "{text}");
    assert!(text.contains("index_2(\"0.001, 0.01, 0.1\");"));
    // cell_rise at 10 ps, 1 fF: 20 ps + 4 ps + 3 ps = 27 ps
    assert!(text.contains("values(\"0.027, "));
    // energy at 10 ps, 1 fF: 3e-15 + 0.4 * 10e-12 + 3e3 * 1e-15 = 7.003e-12 J, written in pJ (1 V times 1 pF)
    let rise_power = text.find("rise_power (").unwrap();
    assert!(text[rise_power..].contains("values(\"7.003, "), "{text}");
    let fall_power = text.find("fall_power (").unwrap();
    assert!(text[fall_power..].contains("values(\"7.001, "), "{text}");
    assert!(text.contains("cell_leakage_power : 0.004225;"));
    assert!(text.contains("capacitance : 0.00445;"));
    assert!(text.contains("steady_state_resistance_high : 1.1;"));
    assert!(text.contains("slew_derate_from_library : 0.75;"));
    // noise tables inside the timing group, current into the pin in mA
    let timing = text.find("timing ()").unwrap();
    let current = text.find("steady_state_current_low (\"iv_9\")").unwrap();
    let power = text.find("internal_power ()").unwrap();
    assert!(timing < current && current < power);
    assert!(text.contains("values(\"-0.9, -0.45, 0, 0.45, 0.9, 1.35, 1.8, 2.25, 2.7\");"));
    assert!(text.contains("iv_lut_template (\"iv_9\")"));
}

// an output capacitance of 2.5 fF and a tristate curve of 5 points
fn tristate_library() -> Library {
    let mut library = library();
    let pin = &mut library.cells[0].outputs[0];
    pin.capacitance = Some(2.5e-15);
    let voltages: Vec<f64> = (0..5).map(|k| -0.9 + 0.9 * k as f64).collect();
    let currents = voltages.iter().map(|v| 2e-9 * (v - 0.4)).collect();
    pin.arcs[0].noise.as_mut().unwrap().tristate = Some(IvCurve { voltages, currents, resistance: 5e8 });
    library
}

#[test]
fn tristate_curve_and_output_capacitance_read_back() {
    let text = write_library(&tristate_library()).unwrap();
    let output = text.find("direction : output;").unwrap();
    assert!(text[output..].starts_with("direction : output;\n            capacitance : 0.0025;\n"), "{text}");
    let timing = text.find("timing ()").unwrap();
    let tristate = text.find("steady_state_current_tristate (\"iv_5\")").unwrap();
    let power = text.find("internal_power ()").unwrap();
    assert!(timing < tristate && tristate < power, "{text}");
    // -0.9 V: 2e-9 * -1.3 = -2.6e-9 A, written in mA
    assert!(text[tristate..].contains("values(\"-2.6e-6, -8e-7, 1e-6, 2.8e-6, 4.6e-6\");"), "{text}");
    assert!(text.contains("iv_lut_template (\"iv_5\")") && text.contains("iv_lut_template (\"iv_9\")"));
    assert!(!text.contains("resistance_tristate"));

    let path = scratch("three_state.lib");
    std::fs::write(&path, &text).unwrap();
    let report = read_with_sta(&path);
    assert!(report.contains("cells read: 1"), "{report}");
    read_with_yosys(&path);

    let plain = write_library(&library()).unwrap();
    assert!(!plain.contains("tristate") && !plain[plain.find("direction : output;").unwrap()..].contains("capacitance"));
}

#[test]
fn bad_output_capacitance_or_tristate_curve_refuses_the_file() {
    for capacitance in [0.0, -1e-15, f64::NAN, f64::INFINITY] {
        let mut broken = tristate_library();
        broken.cells[0].outputs[0].capacitance = Some(capacitance);
        let error = write_library(&broken).unwrap_err();
        assert!(error.message.contains("Y"), "{error}");
    }
    let mut broken = tristate_library();
    broken.cells[0].outputs[0].arcs[0].noise.as_mut().unwrap().tristate.as_mut().unwrap().currents.pop();
    let error = write_library(&broken).unwrap_err();
    assert!(error.message.contains("steady_state_current_tristate"), "{error}");
}

#[test]
fn nan_or_missing_point_refuses_the_file() {
    let mut broken = library();
    broken.cells[0].outputs[0].arcs[0].cell_fall.values[1][2] = f64::NAN;
    let error = write_library(&broken).unwrap_err();
    assert!(error.message.contains("cell_fall"), "{error}");

    let mut broken = library();
    broken.cells[0].outputs[0].arcs[0].rise_energy.as_mut().unwrap().values[0].pop();
    let error = write_library(&broken).unwrap_err();
    assert!(error.message.contains("rise_power"), "{error}");

    let mut broken = library();
    broken.cells[0].outputs[0].arcs[0].noise.as_mut().unwrap().low.currents.pop();
    assert!(write_library(&broken).is_err());

    let mut broken = library();
    broken.cells[0].inputs[0].rise_capacitance = f64::INFINITY;
    assert!(write_library(&broken).is_err());

    let mut broken = library();
    broken.cells[0].leakage.clear();
    assert!(write_library(&broken).is_err());

    let mut broken = library();
    broken.header.time_unit = "1furlong".to_string();
    assert!(write_library(&broken).is_err());
}

#[test]
#[should_panic(expected = "sta complained")]
fn sta_check_catches_a_missing_template() {
    let text = write_library(&library()).unwrap().replacen("cell_rise (\"delay_2x3\")", "cell_rise (\"delay_9x9\")", 1);
    let path = scratch("missing_template.lib");
    std::fs::write(&path, text).unwrap();
    read_with_sta(&path);
}

// ---------------------------------------------------------------------------
// A cell past the bound at unseen points
// ---------------------------------------------------------------------------

fn report_of(cell: &str, shares: &[(&str, f64)]) -> swank::measure::cell::CellReport {
    swank::measure::cell::CellReport {
        cell: cell.to_string(),
        arcs: shares
            .iter()
            .map(|&(pin, share)| swank::measure::cell::ArcReport {
                related_pin: pin.to_string(),
                timing_type: "combinational".to_string(),
                slews: 9,
                loads: 10,
                rounds: 2,
                misses: vec![],
                worst_share_of_bound: share,
                disable_hand_ratios: vec![],
                enable_spread: None,
            })
            .collect(),
        nldm_runs: vec![],
        pin_seconds: 0.0,
        sweep_seconds: 0.0,
    }
}

fn two_cells(share: f64) -> Vec<(Cell, swank::measure::cell::CellReport)> {
    let good = library().cells.remove(0);
    let mut bad = good.clone();
    bad.name = "swank_test__nand2_1".to_string();
    vec![
        (good, report_of("swank_test__inv_1", &[("A", 0.6)])),
        (bad, report_of("swank_test__nand2_1", &[("A", 0.7), ("B", share)])),
    ]
}

const MISS_KEY: &str = "ci_hd:liberty:swank_test__nand2_1/tt_025C_1v80/present";

// the arc just past the bound leaves its cell out, and the job needs the row with the measured error
#[test]
fn arc_past_the_bound_is_left_out_and_needs_its_row() {
    let pending = swank::report::pending::parse("swank:cells:hd/buf_8  the kit netlist lacks it\n").unwrap();
    let selection = swank::flow::select_cells("ci_hd", "tt_025C_1v80", two_cells(1.004), &pending).unwrap();
    let written: Vec<&str> = selection.written.iter().map(|c| c.name.as_str()).collect();
    assert_eq!(written, ["swank_test__inv_1"]);
    assert_eq!(selection.left_out.len(), 1);
    assert_eq!(selection.left_out[0].cell, "swank_test__nand2_1");
    assert_eq!(selection.missing_rows.len(), 1);
    let row = &selection.missing_rows[0];
    assert!(row.starts_with(MISS_KEY) && row.contains("arc B") && row.contains("100 %"), "{row}");

    // the written Liberty holds the passing cell alone and still reads back
    let text = write_library(&Library { header: header(), cells: selection.written }).unwrap();
    assert!(text.contains("cell (\"swank_test__inv_1\")") && !text.contains("nand2_1"));
    let path = scratch("left_out.lib");
    std::fs::write(&path, &text).unwrap();
    read_with_sta(&path);

    // with its row on the list the miss is left out and nothing is missing
    let listed = swank::report::pending::parse(&format!("{MISS_KEY}  arc B at 100 % of the bound\n")).unwrap();
    let selection = swank::flow::select_cells("ci_hd", "tt_025C_1v80", two_cells(1.004), &listed).unwrap();
    assert!(selection.missing_rows.is_empty());
    assert_eq!(selection.written.len(), 1);

    // at the bound both cells are written
    let selection = swank::flow::select_cells("ci_hd", "tt_025C_1v80", two_cells(1.0), &pending).unwrap();
    assert_eq!(selection.written.len(), 2);
    assert!(selection.left_out.is_empty() && selection.missing_rows.is_empty());
}

#[test]
fn unmeasured_share_fails_the_selection() {
    let pending = swank::report::pending::parse("swank:cells:hd/buf_8  the kit netlist lacks it\n").unwrap();
    assert!(swank::flow::select_cells("ci_hd", "tt_025C_1v80", two_cells(f64::NAN), &pending).is_err());
}

// ---------------------------------------------------------------------------
// hd inv_2 at tt_025C_1v80 through ngspice
// ---------------------------------------------------------------------------


use swank::measure::bench::{node, Edge};
use swank::measure::nldm::{nldm_points, point_values, CellJob, History, NldmPoint, PointValues};
use swank::spice::deck::Deck;
use swank::spice::runner::Runner;

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit for this test"))
}

fn model_library() -> PathBuf {
    pdk_root().join("sky130A/libs.tech/combined/sky130.lib.spice")
}

fn hd_spice() -> PathBuf {
    pdk_root().join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
}

fn tt_corner(library: swank::kit::corner::Library) -> swank::kit::corner::Corner {
    swank::kit::corner::Corner { library, process: swank::kit::corner::Process::Tt, vdd: 1.8, temp: 25.0 }
}

/// the kit inputs of one library's cells
fn kit_of(library: swank::kit::corner::Library, cells: &[&str]) -> swank::kit::library::KitLibrary {
    let kit = swank::kit::Kit::from_env().unwrap();
    swank::kit::library::KitLibrary::read(&kit, library, cells).unwrap()
}

/// hd inv_2 at tt_025C_1v80 as the kit gives it.
fn inv_2_job() -> CellJob {
    let library = swank::kit::corner::Library::Hd;
    swank::measure::cell::cell_job(&kit_of(library, &["inv_2"]), &tt_corner(library), "inv_2").unwrap().0
}

// Two runners must not share a build folder, because each numbers its run folders from
// worker-0; every test therefore gets its own.
fn runner(test: &str) -> Runner {
    Runner::new(&Path::new(env!("CARGO_TARGET_TMPDIR")).join("build").join(test), 2).unwrap()
}

fn run_points(job: &CellJob, points: &[NldmPoint]) -> Vec<PointValues> {
    run_points_in(job, points, "points")
}

fn run_points_in(job: &CellJob, points: &[NldmPoint], test: &str) -> Vec<PointValues> {
    let (text, figures, plans) = nldm_points(&job.bench, &job.arcs, &job.index_ends().unwrap(), points, &job.slew).unwrap();
    // the deck as the product builds it, with the job's own supply and temperature
    let extra = vec![("output", node(&job.bench.output)), ("points", text)];
    let deck = job.deck("nldm", "nldm_test", job.bench.pwl_sources(), extra, figures).unwrap();
    let outcome = runner(test).run(&deck).unwrap();
    plans
        .iter()
        .map(|plan| point_values(plan, &outcome.figures, job.bench.vdd, &job.slew).unwrap())
        .collect()
}

// The decks carry the process's model section inline; the kit's own `.lib` call must give the same figures.
#[test]
fn inline_model_section_equals_the_lib_call() {
    let job = inv_2_job();
    let point = |edge, load| NldmPoint { arc: 0, output_edge: edge, slew: 80e-12, load, history: History::Held };
    let points = [point(Edge::Rise, 30e-15), point(Edge::Fall, 7e-15)];
    let inline = run_points_in(&job, &points, "inline");
    assert!(job.models.contains(".include ") && !job.models.contains(".lib /"), "{}", job.models);
    let mut called = job.clone();
    called.models = format!(".lib {} tt", model_library().display());
    let by_call = run_points_in(&called, &points, "lib_call");
    assert_eq!(inline, by_call);
}

/// tests/cases/liberty/inv_2_point.sp with the tt model section and the cell
/// from the kit netlist, as the product's decks take them
fn inv_2_point_deck() -> Deck {
    let kit = swank::kit::Kit::from_env().unwrap();
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/inv_2_point.sp");
    let template = std::fs::read_to_string(&path).unwrap();
    let process = swank::kit::corner::Process::Tt;
    let (cells, missing) = swank::kit::netlist::load_cells(&kit, swank::kit::corner::Library::Hd, &["inv_2"]).unwrap();
    assert!(missing.is_empty(), "{missing:?}");
    let fields = [("models", kit.model_lines(process).unwrap()), ("netlist", cells["inv_2"].to_spice())];
    let text = swank::spice::deck::render_text(&template, &fields).unwrap();
    let mut includes = kit.model_files(process).unwrap();
    includes.push(hd_spice());
    Deck { name: "inv_2_point".to_string(), text, includes, figures: vec!["point_delay".to_string()] }
}

#[test]
fn inv_2_point_deck_against_nldm_and_energy_by_hand() {
    let job = inv_2_job();
    // output edges: A rises into a falling output
    let point = |edge, load| NldmPoint { arc: 0, output_edge: edge, slew: 100e-12, load, history: History::Held };
    let points =
        [point(Edge::Fall, 20e-15), point(Edge::Rise, 10e-15), point(Edge::Rise, 100e-15), point(Edge::Fall, 100e-15)];
    let values = run_points(&job, &points);

    // the separately written deck at A rising, 100 ps, 20 fF, rendered from the kit under $PDK_ROOT
    let separate = runner("separate").run(&inv_2_point_deck()).unwrap().figures["point_delay"];
    // the delay its header quotes
    assert_eq!(format!("{:.1}", separate / 1e-12), "75.3", "inv_2_point delay {separate:e}");
    let delay = values[0].delay;
    assert!((delay - separate).abs() <= 0.01 * separate, "nldm {delay:e} against separate {separate:e}");

    // Output rises on A falling. Between 10 and 100 fF the supply puts 90 fF * 1.8^2 = 291.6 fJ
    // more into the load; with that share taken off, the rise energy moves by a small part of it.
    // Half of C Vdd^2 taken off would leave 145.8 fJ; swapped edges would leave about -291.6 fJ.
    let (rise_10, rise_100) = (values[1].energy.unwrap(), values[2].energy.unwrap());
    let load_share = 90e-15 * 1.8 * 1.8;
    assert!(rise_10 > 0.0 && rise_100 > 0.0, "rise energies {rise_10:e} {rise_100:e}");
    assert!((rise_100 - rise_10).abs() < 0.1 * load_share, "rise energy moved {:e}", rise_100 - rise_10);
    // the falling output at 100 fF draws only crowbar and internal charge from VPWR
    let fall_100 = values[3].energy.unwrap();
    assert!(fall_100.abs() < 0.1 * 100e-15 * 1.8 * 1.8, "fall energy {fall_100:e}");
    eprintln!("delay {delay:e} separate {separate:e} rise energy {rise_10:e} {rise_100:e} fall {fall_100:e}");
}

#[test]
fn hd_inv_2_cell_reads_back_without_warning() {
    let library = swank::kit::corner::Library::Hd;
    let kit = kit_of(library, &["inv_2"]);
    let header = kit.header(swank::kit::corner::Process::Tt).unwrap().clone();
    let job = inv_2_job();
    assert_eq!(job.kit_index[0].0.len(), 7);
    assert!((job.kit_index[0].1[6] - 0.331431e-12).abs() < 1e-18);
    let runner = runner("hd_inv_2");
    // the noise groups from the cell's sweep deck, as the main job takes them
    let setup = swank::measure::sweep::SweepSetup::from_kit(&kit, swank::kit::corner::Process::Tt, "inv_2").unwrap();
    let outcome = runner.run(&swank::measure::sweep::sweep_deck(&setup).unwrap()).unwrap();
    let tables = swank::measure::sweep::sweep_results(&setup, &outcome.figures).unwrap().iv;
    let noise = swank::write::noise::noise_from_iv(&tables, 1.8, 25.0).unwrap();
    // held high, the pin pulled below its rail sources current: negative into the pin
    assert!(noise.high.currents[0] < 0.0 && noise.low.currents[noise.low.currents.len() - 1] > 0.0);
    assert!(noise.high.resistance > 100.0 && noise.high.resistance < 100e3);
    let spec = swank::kit::cells::cell_spec("inv_2").unwrap();
    let measured = swank::measure::cell::measure_cell(&runner, &job).unwrap();
    let report = measured.report.clone();
    let cell = swank::write::cell::liberty_cell(&job, measured, 3.7536, &spec.function, None, None, vec![Some(noise)]).unwrap();
    let library = Library { header: swank::write::liberty::header_from_kit(&header, &tt_corner(library)).unwrap(), cells: vec![cell] };
    assert_eq!(library.header.library_name, "sky130_fd_sc_hd__tt_025C_1v80");
    let text = write_library(&library).unwrap();
    let path = scratch("hd_inv_2.lib");
    std::fs::write(&path, &text).unwrap();
    read_with_sta(&path);
    read_with_yosys(&path);
    assert!(text.contains("steady_state_current_high (\"iv_"));
    for arc in &report.arcs {
        let pin = &arc.related_pin;
        assert!(arc.slews <= 14 && arc.loads <= 14, "{pin}: {} by {}", arc.slews, arc.loads);
        assert!(arc.misses.is_empty(), "{pin}: interpolation still misses at {:?}", arc.misses);
        assert!(arc.worst_share_of_bound <= 1.0, "{pin}: worst error at unseen points {}", arc.worst_share_of_bound);
    }
}

// ---------------------------------------------------------------------------
// Three-state arcs through ngspice
// ---------------------------------------------------------------------------

// hd nand2_4 with A held at 0 keeps Y at 1 while B rises: taken as a disable arc from B,
// its output never moves 10 % of the supply toward the resistor's rail.
#[test]
fn disable_edge_that_never_moves_fails_naming_its_arc() {
    use swank::kit::cells::{ArcKind, TimingSense};
    use swank::measure::bench::ArcSpec;
    let library = swank::kit::corner::Library::Hd;
    let mut job = swank::measure::cell::cell_job(&kit_of(library, &["nand2_4"]), &tt_corner(library), "nand2_4").unwrap().0;
    let low = vec![("A".to_string(), false)];
    job.arcs = vec![ArcSpec {
        related_pin: "B".to_string(),
        side_inputs: low.clone(),
        fall_side_inputs: Some(low),
        timing_sense: TimingSense::PositiveUnate,
        kind: ArcKind::ThreeStateDisable,
        related_edge: Some(Edge::Rise),
    }];
    job.kit_index.truncate(1);
    let error = swank::measure::nldm::characterise_nldm(&runner("never_moves"), &job).unwrap_err();
    let message = error.message;
    assert!(message.contains("B three_state_disable arc from B rise (A=0, output"), "{message}");
    assert!(message.contains("failed"), "{message}");
}

// Every ebufn_2 edge resolves at the three CI corners in both libraries, at the lightest and heaviest kit
// loads: enable edges from an output held at the opposite rail, disable edges into the resistor.
#[test]
fn every_ebufn_2_edge_resolves() {
    for (library, corner) in swank::kit::corner::Library::all()
        .into_iter()
        .flat_map(|library| ["tt_025C_1v80", "ss_n40C_1v44", "ff_150C_1v95"].map(|corner| (library, corner)))
    {
        let kit = kit_of(library, &["ebufn_2"]);
        let job = swank::measure::cell::cell_job(&kit, &kit.corner(corner).unwrap(), "ebufn_2").unwrap().0;
        assert_eq!(job.arcs.len(), 3);
        let mut points = Vec::new();
        for (arc, (slews, loads)) in job.kit_index.iter().enumerate() {
            for load in [loads[0], *loads.last().unwrap()] {
                for edge in [Edge::Rise, Edge::Fall] {
                    points.push(NldmPoint { arc, output_edge: edge, slew: slews[2], load, history: History::Held });
                }
            }
        }
        let values = run_points_in(&job, &points, &format!("ebufn_2_{}_{corner}", library.short()));
        for (point, value) in points.iter().zip(&values) {
            let kind = job.arcs[point.arc].kind;
            assert!(value.delay.is_finite(), "{} {corner} {kind:?} {point:?}", library.short());
            assert_eq!(value.transition.is_some(), kind != swank::kit::cells::ArcKind::ThreeStateDisable);
        }
        // enable into the heavier load is slower
        let enable: Vec<f64> = values[4..8].iter().map(|v| v.delay).collect();
        assert!(enable[2] > enable[0] && enable[3] > enable[1], "{} enable delays {enable:?}", library.short());
    }
}

// ---------------------------------------------------------------------------
// Review deck of the enable history
// ---------------------------------------------------------------------------

// Renders tests/cases/review/enable_history.sp for hd and hdll ebufn_2 at tt (25 and 150 C), ss (-40 C) and
// ff (150 C), from the kit as the product reads it, at the lightest and heaviest slew and load of the enable
// arc; the decks are run by hand as the deck's header says.
#[test]
fn enable_history_review_decks() {
    use swank::kit::cells::ArcKind;
    let template = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/review/enable_history.sp")).unwrap();
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("review/enable_history");
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join(".spiceinit"), swank::spice::runner::SPICEINIT).unwrap();
    for library in swank::kit::corner::Library::all() {
        let kit = kit_of(library, &["ebufn_2"]);
        let (up, down) = match library {
            swank::kit::corner::Library::Hd => ("xdut.a_320_309#", "xdut.a_392_47#"),
            swank::kit::corner::Library::Hdll => ("xdut.sndteb", "xdut.snda"),
        };
        for (corner, temperatures) in [("tt_025C_1v80", "25 150"), ("ss_n40C_1v44", "-40"), ("ff_150C_1v95", "150")] {
            let job = swank::measure::cell::cell_job(&kit, &kit.corner(corner).unwrap(), "ebufn_2").unwrap().0;
            let enable = job.arcs.iter().position(|arc| arc.kind == ArcKind::ThreeStateEnable).unwrap();
            let (slews, loads) = &job.kit_index[enable];
            let ends = |values: &[f64], scale: &dyn Fn(f64) -> f64| format!("{:e} {:e}", scale(values[0]), scale(*values.last().unwrap()));
            let fields = vec![
                ("vdd", format!("{:e}", job.bench.vdd)),
                ("models", job.models.clone()),
                ("netlist", job.bench.netlist.clone()),
                ("options", swank::spice::deck::OPTIONS.to_string()),
                ("nodes", job.bench.nodes().unwrap()),
                ("cell_name", job.bench.cell_name.clone()),
                ("temperatures", temperatures.to_string()),
                ("ramps", ends(slews, &|s| job.slew.full_ramp_from_table(s))),
                ("loads", ends(loads, &|c| c)),
                ("largest", format!("{:e}", loads.last().unwrap())),
                ("cycle", format!("{:e}", job.slew.full_ramp_from_table(*slews.last().unwrap()))),
                ("fast", format!("{:e}", job.slew.full_ramp_from_table(slews[0]))),
                ("stack_up", up.to_string()),
                ("stack_down", down.to_string()),
                ("library", library.short().to_string()),
            ];
            let text = swank::spice::deck::render_text(&template, &fields).unwrap();
            assert!(text.contains(&format!("xdut n_a n_te_b vgnd vgnd vpwr vpwr n_z sky130_fd_sc_{}__ebufn_2", library.short())), "{text}");
            let name = format!("{}_{}.sp", library.short(), &corner[..2]);
            std::fs::write(folder.join(&name), text).unwrap();
        }
    }
    eprintln!("review decks in {}", folder.display());
}

// The spread of hd ebufn_2 at tt_025C_1v80, Z rising as TE_B falls over the slowest kit slew into the lightest
// kit load, against tests/cases/liberty/ebufn_2_enable.sp, which builds both histories with a switch: the spread
// near -7 ps must agree within a tenth, which a factor of 2, a bus cycle twice as long (1.2 ps less) or a run of
// the other edge (some 40 ps slower) misses.
#[test]
fn enable_spread_against_a_separate_deck() {
    use swank::kit::cells::ArcKind;
    let library = swank::kit::corner::Library::Hd;
    let job = swank::measure::cell::cell_job(&kit_of(library, &["ebufn_2"]), &tt_corner(library), "ebufn_2").unwrap().0;
    let enable = job.arcs.iter().position(|arc| arc.kind == ArcKind::ThreeStateEnable).unwrap();
    let (slews, loads) = &job.kit_index[enable];
    let (slowest, lightest) = (*slews.last().unwrap(), loads[0]);
    let near = |value: f64, hand: f64| (value - hand).abs() < 1e-9 * hand;
    assert!(near(slowest, 1.5e-9) && near(lightest, 3.2537e-15) && near(slews[0], 10e-12), "{slews:?} {loads:?}");
    let point = |history| NldmPoint { arc: enable, output_edge: Edge::Rise, slew: slowest, load: lightest, history };
    let values = run_points_in(&job, &[point(History::Held), point(History::Turnaround)], "enable_spread");
    let spread = swank::measure::nldm::Spread {
        output_edge: Edge::Rise,
        slew: slowest,
        load: lightest,
        held: values[0].delay,
        turnaround: values[1].delay,
    };

    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/ebufn_2_enable.sp");
    let template = std::fs::read_to_string(&path).unwrap();
    let kit = swank::kit::Kit::from_env().unwrap();
    let process = swank::kit::corner::Process::Tt;
    let (cells, missing) = swank::kit::netlist::load_cells(&kit, library, &["ebufn_2"]).unwrap();
    assert!(missing.is_empty(), "{missing:?}");
    let fields = [("models", kit.model_lines(process).unwrap()), ("netlist", cells["ebufn_2"].to_spice())];
    let text = swank::spice::deck::render_text(&template, &fields).unwrap();
    let mut includes = kit.model_files(process).unwrap();
    includes.push(hd_spice());
    let deck = Deck {
        name: "ebufn_2_enable".to_string(),
        text,
        includes,
        figures: vec!["turnaround_delay".to_string(), "held_delay".to_string()],
    };
    let separate = runner("enable_separate").run(&deck).unwrap().figures;
    let (turnaround, held) = (separate["turnaround_delay"], separate["held_delay"]);
    eprintln!("turnaround {:e} against {turnaround:e}, held {:e} against {held:e}", spread.turnaround, spread.held);
    assert!((spread.turnaround - turnaround).abs() <= 0.01 * turnaround, "turnaround {:e} against {turnaround:e}", spread.turnaround);
    assert!((spread.held - held).abs() <= 0.01 * held, "held {:e} against {held:e}", spread.held);
    let hand = turnaround - held;
    assert!(hand < -3e-12, "separate spread {hand:e}");
    assert!((spread.moved() - hand).abs() <= 0.1 * hand.abs(), "spread {:e} against {hand:e}", spread.moved());
}

/// The enable tables of Z rising of one library and corner, as the product characterises and refines them, against an
/// output held at 0 V from the operating point in tests/cases/liberty/ebufn_2_enable_held.sp, a deck written apart
/// from the nldm template: delay and transition at each point (table slew, load), within 5 % or 2 ps. Returns the
/// rows past the bound.
fn enable_rise_against_a_held_output(library: swank::kit::corner::Library, corner: &str, points: &[(f64, f64)]) -> Vec<String> {
    use swank::kit::cells::ArcKind;
    let kit = kit_of(library, &["ebufn_2"]);
    let corner = kit.corner(corner).unwrap();
    let mut job = swank::measure::cell::cell_job(&kit, &corner, "ebufn_2").unwrap().0;
    let enable = job.arcs.iter().position(|arc| arc.kind == ArcKind::ThreeStateEnable).unwrap();
    job.arcs = vec![job.arcs[enable].clone()];
    job.kit_index = vec![job.kit_index[enable].clone()];
    let test = format!("enable_held_{}_{}", library.short(), corner.name());
    let (tables, _) = swank::measure::nldm::characterise_nldm(&runner(&format!("{test}_table")), &job).unwrap();
    let delays = &tables[0].cell_rise;
    let transitions = tables[0].rise_transition.as_ref().unwrap();

    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/ebufn_2_enable_held.sp");
    let template = std::fs::read_to_string(&path).unwrap();
    let whole = swank::kit::Kit::from_env().unwrap();
    let (cells, missing) = swank::kit::netlist::load_cells(&whole, library, &["ebufn_2"]).unwrap();
    assert!(missing.is_empty(), "{missing:?}");
    let listed = |values: Vec<String>| values.join(" ");
    let fields = [
        ("models", whole.model_lines(corner.process).unwrap()),
        ("netlist", cells["ebufn_2"].to_spice()),
        ("cell", library.cell_name("ebufn_2")),
        ("vdd", format!("{}", corner.vdd)),
        ("half", format!("{}", 0.5 * corner.vdd)),
        ("lower", format!("{}", job.bench.slew_lower_pct / 100.0 * corner.vdd)),
        ("upper", format!("{}", job.bench.slew_upper_pct / 100.0 * corner.vdd)),
        ("temperature", format!("{}", corner.temp)),
        ("ramps", listed(points.iter().map(|p| format!("{:e}", job.slew.full_ramp_from_table(p.0))).collect())),
        ("loads", listed(points.iter().map(|p| format!("{:e}", p.1)).collect())),
    ];
    let text = swank::spice::deck::render_text(&template, &fields).unwrap();
    let mut includes = whole.model_files(corner.process).unwrap();
    includes.push(whole.netlist_path(library));
    let figures: Vec<String> =
        (0..points.len()).flat_map(|k| [format!("held_delay_k{k}"), format!("held_transition_k{k}")]).collect();
    let deck = Deck { name: test.clone(), text, includes, figures };
    let held = runner(&format!("{test}_reference")).run(&deck).unwrap().figures;

    let mut misses = Vec::new();
    for (k, (slew, load)) in points.iter().enumerate() {
        let pairs = [
            ("delay", delays.at(*slew, *load).unwrap(), held[&format!("held_delay_k{k}")]),
            ("transition", transitions.at(*slew, *load).unwrap(), job.slew.table_from_measured(held[&format!("held_transition_k{k}")])),
        ];
        for (figure, table, reference) in pairs {
            let bound = (0.05 * reference.abs()).max(2e-12);
            let row = format!(
                "{} {} {figure} at slew {:.4} ns, load {:.4} fF: written {:.2} ps, held {:.2} ps, error {:+.2} ps against {:.2} ps",
                library.short(),
                corner.name(),
                slew / 1e-9,
                load / 1e-15,
                table / 1e-12,
                reference / 1e-12,
                (table - reference) / 1e-12,
                bound / 1e-12
            );
            eprintln!("{row}");
            if (table - reference).abs() > bound {
                misses.push(row);
            }
        }
    }
    misses
}

// hdll ebufn_2 at ff_150C_1v95. The first four points are those of design review finding 36, on the grid and at the
// midpoints of its last slew and first load intervals; the last two lie a third of the way into those intervals, and
// mid-table, where no refinement round runs.
#[test]
fn hdll_ebufn_2_enable_table_against_a_held_output() {
    let points = [
        (1.287686e-9, 3.5096e-15),
        (1.393843e-9, 4.222755e-15),
        (1.5e-9, 3.5096e-15),
        (1.5e-9, 4.222755e-15),
        (1.358457e-9, 3.985036e-15),
        (0.75e-9, 10e-15),
    ];
    let misses = enable_rise_against_a_held_output(swank::kit::corner::Library::Hdll, "ff_150C_1v95", &points);
    assert!(misses.is_empty(), "enable table past 5 % or 2 ps of the held output:\n{}", misses.join("\n"));
}

// The two enable items that `signoff run` failed in the full sample, where its enable deck pulls Z to 0 V for 1.5 ns
// from the disabled output's floating level and the tables hold it there from the operating point: hd at
// tt_150C_1v80 (delay at 1288 ps and 4.628 fF) and hdll at ss_025C_1v44 (transition at 1775 ps and 3.253 fF), grid
// points of both tables, each with a point a third of the way into the next slew and load intervals, against the
// held output.
#[test]
fn ebufn_2_enable_tables_against_a_held_output_where_the_sign_off_differs() {
    use swank::kit::corner::Library;
    let hd = [(1.287686e-9, 4.627814e-15), (1.358457e-9, 5.085852e-15)];
    let mut misses = enable_rise_against_a_held_output(Library::Hd, "tt_150C_1v80", &hd);
    let hdll = [(1.774768e-9, 3.2529e-15), (2.849845e-9, 4.069102e-15)];
    misses.extend(enable_rise_against_a_held_output(Library::Hdll, "ss_025C_1v44", &hdll));
    assert!(misses.is_empty(), "enable table past 5 % or 2 ps of the held output:\n{}", misses.join("\n"));
}
