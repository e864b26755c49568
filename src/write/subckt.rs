// ---------------------------------------------------------------------------
// subckt.rs              ngspice subcircuits of the holding and ramp models
// ---------------------------------------------------------------------------

use std::fmt::Write;

use crate::fit::model::{Hold, HoldingModel};
use crate::fit::thevenin::RampModel;
use crate::measure::bench::Edge;
use crate::table::Table2;
use crate::spice::deck::number;
use crate::{fail, Result};

// ---------------------------------------------------------------------------
// Settings
// ---------------------------------------------------------------------------

/// Unit capacitor of the charge: the charge node carries Q / CHARGE_UNIT volts.
pub const CHARGE_UNIT: f64 = 1e-15;

/// pwl pairs, or table terms, a continuation line
const PAIRS_PER_LINE: usize = 4;

/// Defaults of a ramp's slew and ceff: the grid points nearest 100 ps and
/// 100 fF, the fixed load of the V-t sweep.
const DEFAULT_SLEW: f64 = 100e-12;
const DEFAULT_CEFF: f64 = 100e-15;

/// Grid voltages are sums of steps; 1 nV, far below any table's accuracy,
/// prints them as the grid means them.
fn voltage(value: f64) -> String {
    number((value * 1e9).round() / 1e9 + 0.0)
}

/// pwl argument list, after the controlling expression
fn pwl_pairs(points: &[(f64, f64)], scale: f64) -> Result<String> {
    if points.len() < 2 {
        fail!("a pwl table needs two points, {} given", points.len());
    }
    if points.windows(2).any(|w| !(w[1].0 > w[0].0)) {
        fail!("pwl voltages are not strictly increasing");
    }
    if points.iter().any(|p| !(p.0.is_finite() && p.1.is_finite())) {
        fail!("a pwl point is not finite");
    }
    let lines: Vec<String> = points
        .chunks(PAIRS_PER_LINE)
        .map(|chunk| chunk.iter().map(|(v, y)| format!("{}, {}", voltage(*v), number(y / scale))).collect::<Vec<_>>().join(", "))
        .collect();
    Ok(lines.join(",\n+ "))
}

// ---------------------------------------------------------------------------
// Subcircuits
// ---------------------------------------------------------------------------

/// Charge of the pin: a source sets node `q` to Q(V) / CHARGE_UNIT, the unit
/// capacitor on it draws dQ/dt, and `fcharge` draws the same current from
/// the pin.
fn charge_lines(model: &HoldingModel, pin: &str) -> Result<String> {
    let pairs = pwl_pairs(&model.charge, CHARGE_UNIT)?;
    Ok(format!(
        "bcharge q VGND v = pwl(v({pin}, VGND),\n+ {pairs})\nvcharge q qc 0\nccharge qc VGND {}\nfcharge {pin} VGND vcharge 1\n",
        number(CHARGE_UNIT)
    ))
}

/// Table model: the pwl current into the pin beside its charge.
pub fn table_subckt(model: &HoldingModel) -> Result<String> {
    let pin = &model.pin;
    let mut text = format!("* {} {}, at {} C\n", model.cell, model.label(), model.temperature);
    writeln!(
        text,
        "* charge from the capacitance measured between {} and {} V, flat past them",
        voltage(model.charge_span.0),
        voltage(model.charge_span.1)
    )
    .unwrap();
    writeln!(text, ".subckt {} {pin} VGND", model.name()).unwrap();
    let pairs = pwl_pairs(&model.current, 1.0).map_err(|e| e.context(model.name()))?;
    writeln!(text, "bcurrent {pin} VGND i = pwl(v({pin}, VGND),\n+ {pairs})").unwrap();
    text += &charge_lines(model, pin).map_err(|e| e.context(model.name()))?;
    text += ".ends\n";
    Ok(text)
}

/// Linear model of a held state, for the run report only: the holding
/// resistance to the rail beside the same charge.
pub fn linear_subckt(model: &HoldingModel, name: &str) -> Result<String> {
    let Hold::Held { rail, resistance, .. } = model.hold else {
        fail!("{}: a disabled output has no linear holding model", model.name())
    };
    let pin = &model.pin;
    let mut text = format!("* {} {}, linear, at {} C\n", model.cell, model.label(), model.temperature);
    writeln!(text, ".subckt {name} {pin} VGND").unwrap();
    writeln!(text, "rhold {pin} rail {}", number(resistance)).unwrap();
    writeln!(text, "vrail rail VGND {}", number(rail)).unwrap();
    text += &charge_lines(model, pin).map_err(|e| e.context(model.name()))?;
    text += ".ends\n";
    Ok(text)
}

// ---------------------------------------------------------------------------
// Ramp subcircuits
// ---------------------------------------------------------------------------

/// Linear interpolation weights of `variable` on a grid, one per point: each
/// is 1 at its point and falls straight to 0 at its neighbours, so their sum
/// over a table is its bilinear interpolation inside the grid.
fn hat_weights(prefix: &str, variable: &str, grid: &[f64]) -> Vec<String> {
    let n = grid.len();
    (0..n)
        .map(|i| {
            let up = if i == 0 { "1".to_string() } else { format!("({variable} - {}) / {}", number(grid[i - 1]), number(grid[i] - grid[i - 1])) };
            let down = if i == n - 1 { "1".to_string() } else { format!("({} - {variable}) / {}", number(grid[i + 1]), number(grid[i + 1] - grid[i])) };
            format!(".param {prefix}{i} = {{max(0, min({up}, {down}))}}")
        })
        .collect()
}

/// one parameter as the weighted sum over its table
fn table_param(name: &str, table: &Table2) -> Result<String> {
    if table.values.iter().flatten().any(|v| !v.is_finite()) {
        fail!("{name}: a table value is not finite");
    }
    let mut terms = Vec::new();
    for (i, row) in table.values.iter().enumerate() {
        for (j, value) in row.iter().enumerate() {
            terms.push(format!("{} * wc{i} * ws{j}", number(*value)));
        }
    }
    let lines: Vec<String> = terms.chunks(PAIRS_PER_LINE).map(|chunk| chunk.join(" + ")).collect();
    Ok(format!(".param {name} = {{inside * (\n+ {})}}", lines.join("\n+ + ")))
}

/// Ramp model: a pwl source from rail to rail, started td + t0 and lasting
/// dt, behind r_th, with t0, dt and r_th interpolated at the parameters
/// slew (input table slew) and ceff (load or effective capacitance).
pub fn ramp_subckt(model: &RampModel) -> Result<String> {
    let name = model.name();
    let table = &model.table;
    let (loads, slews) = (table.loads(), table.slews());
    if loads.len() < 2 || slews.len() < 2 {
        fail!("{name}: a ramp table needs two loads and two slews");
    }
    let (from, to) = match model.edge {
        Edge::Rise => (0.0, model.vdd),
        Edge::Fall => (model.vdd, 0.0),
    };
    let least_td = model.least_td();
    let default_slew = slews.iter().copied().min_by(|a, b| (a.ln() - DEFAULT_SLEW.ln()).abs().total_cmp(&(b.ln() - DEFAULT_SLEW.ln()).abs())).unwrap_or(slews[0]);
    let default_ceff = loads.iter().copied().min_by(|a, b| (a - DEFAULT_CEFF).abs().total_cmp(&(b - DEFAULT_CEFF).abs())).unwrap_or(loads[0]);
    let pin = &model.pin;
    let mut text = format!("* {} {}, at {} C\n", model.cell, model.label(), model.temperature);
    writeln!(text, "* td: time of the input's 50 % crossing, at least {} s here so that the ramp starts after 0", number(least_td)).unwrap();
    writeln!(
        text,
        "* slew: input table slew, {} to {} s; ceff: load, {} to {} F; outside them a parameter is infinite and ngspice refuses it",
        number(slews[0]),
        number(slews[slews.len() - 1]),
        number(loads[0]),
        number(loads[loads.len() - 1])
    )
    .unwrap();
    writeln!(
        text,
        ".subckt {name} {pin} VGND params: td={} slew={} ceff={}",
        number((least_td * 1e12).ceil() / 1e12),
        number(default_slew),
        number(default_ceff)
    )
    .unwrap();
    writeln!(
        text,
        ".param inside = {{(ceff >= {} && ceff <= {} && slew >= {} && slew <= {}) ? 1 : 1 / 0}}",
        number(loads[0]),
        number(loads[loads.len() - 1]),
        number(slews[0]),
        number(slews[slews.len() - 1])
    )
    .unwrap();
    for line in hat_weights("wc", "ceff", loads).into_iter().chain(hat_weights("ws", "slew", slews)) {
        writeln!(text, "{line}").unwrap();
    }
    for (param, values) in [("ramp_t0", &table.t0), ("ramp_dt", &table.dt), ("ramp_r", &table.r_th)] {
        writeln!(text, "{}", table_param(param, values).map_err(|e| e.context(&name))?).unwrap();
    }
    writeln!(text, "vramp ramp VGND pwl(0 {0} {{td + ramp_t0}} {0} {{td + ramp_t0 + ramp_dt}} {1})", number(from), number(to)).unwrap();
    writeln!(text, "rth ramp {pin} {{ramp_r}}").unwrap();
    text += ".ends\n";
    Ok(text)
}

// ---------------------------------------------------------------------------
// File
// ---------------------------------------------------------------------------

/// What the file header states.
#[derive(Clone, Debug, PartialEq)]
pub struct FileHeader {
    /// as in `sky130_fd_sc_hd`
    pub library: String,
    /// as in `tt_025C_1v80`
    pub corner: String,
    pub process: String,
    pub vdd: f64,
    pub temperature: f64,
    pub extrapolated: bool,
    /// folder of the source tables, as in `tables/hd/tt`
    pub tables: String,
    /// command that made the file
    pub command: String,
    /// rows of the models left out, each `KEY  reason`
    pub left_out: Vec<String>,
}

/// file name of a library and corner
pub fn file_name(library: &str, corner: &str) -> String {
    format!("swank_{library}__{corner}.sp")
}

/// One file of subcircuits: the holding models, then the ramps.
pub fn subckt_file(header: &FileHeader, models: &[HoldingModel], ramps: &[RampModel]) -> Result<String> {
    let name = file_name(&header.library, &header.corner);
    let mut text = String::new();
    writeln!(text, "* {name}").unwrap();
    writeln!(text, "* Holding and ramp subcircuits of {} at {}.", header.library, header.corner).unwrap();
    writeln!(text, "* Generated by `{}`; its source is src/write/subckt.rs. Do not edit.", header.command).unwrap();
    writeln!(text, "*").unwrap();
    writeln!(text, "* Corner {}: process {}, {} V, {} C.", header.corner, header.process, header.vdd, header.temperature).unwrap();
    if header.extrapolated {
        writeln!(text, "* At {} C the kit's device models are extrapolated past the 125 C they are given for.", header.temperature).unwrap();
    }
    writeln!(
        text,
        "* Source tables: {}/CELL/iv_STATE.csv (current into the pin) and cout_STATE.csv (output capacitance), at {} C.",
        header.tables, header.temperature
    )
    .unwrap();
    writeln!(text, "* Each subcircuit has the output pin and VGND. bcurrent is the current into the pin as a pwl of the").unwrap();
    writeln!(text, "* pin voltage; the charge beside it is integrated from the output capacitance, flat past its table.").unwrap();
    writeln!(text, "* Run with .option method=gear: under the trapezoidal rule the charge current rings at each table point.").unwrap();
    writeln!(text, "*").unwrap();
    writeln!(text, "* Ramp subcircuits, CELL__ramp_PIN_EDGE, drive the output for one arc and output edge. A voltage ramp").unwrap();
    writeln!(text, "* from rail to rail starts t0 after td, the time of the input's 50 % crossing, lasts dt and drives the").unwrap();
    writeln!(text, "* pin through r_th. t0, dt and r_th are bilinear in ceff (the load) and slew (the input table slew)").unwrap();
    writeln!(
        text,
        "* between the fits to the V-t tables {}/CELL/vt_PIN_EDGE_*.csv at {} C, and a point outside their grid is refused.",
        header.tables, header.temperature
    )
    .unwrap();
    if header.left_out.is_empty() {
        writeln!(text, "* Left out: none.").unwrap();
    } else {
        writeln!(text, "* Left out, each with its row of signoff/pending:").unwrap();
        for row in &header.left_out {
            writeln!(text, "*   {row}").unwrap();
        }
    }
    for model in models {
        if model.temperature != header.temperature {
            fail!("{name}: {} is at {} C, the file at {} C", model.name(), model.temperature, header.temperature);
        }
        text.push('\n');
        text += &table_subckt(model)?;
    }
    for ramp in ramps {
        if ramp.temperature != header.temperature {
            fail!("{name}: {} is at {} C, the file at {} C", ramp.name(), ramp.temperature, header.temperature);
        }
        text.push('\n');
        text += &ramp_subckt(ramp)?;
    }
    // no .end: the file is read by .include
    text += "\n* end of file\n";
    Ok(text)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::cells::HeldState;

    fn model() -> HoldingModel {
        HoldingModel {
            cell: "sky130_fd_sc_hd__inv_2".to_string(),
            pin: "Y".to_string(),
            key: "held_low".to_string(),
            vector: "A=1".to_string(),
            hold: Hold::Held { state: HeldState::Low, rail: 0.0, resistance: 700.0 },
            temperature: 25.0,
            current: (0..9).map(|k| (k as f64 * 0.25 - 0.5, (k as f64 * 0.25 - 0.5) / 700.0)).collect(),
            charge: (0..9).map(|k| (k as f64 * 0.25 - 0.5, 1e-15 * (k as f64 * 0.25 - 0.5))).collect(),
            charge_span: (-0.5, 1.5),
        }
    }

    #[test]
    fn table_subcircuit_lines() {
        let text = table_subckt(&model()).unwrap();
        assert!(text.contains(".subckt sky130_fd_sc_hd__inv_2__held_low Y VGND\n"), "{text}");
        assert!(text.contains("bcurrent Y VGND i = pwl(v(Y, VGND),\n+ -5e-1, -7.142857142857143e-4,"), "{text}");
        // charge in units of CHARGE_UNIT: 1 fC a volt is 1 V a volt on the charge node
        assert!(text.contains("bcharge q VGND v = pwl(v(Y, VGND),\n+ -5e-1, -5e-1,"), "{text}");
        assert!(text.contains("fcharge Y VGND vcharge 1\n"), "{text}");
        assert!(text.ends_with(".ends\n"));
    }

    #[test]
    fn garbled_tables_fail() {
        let mut m = model();
        m.current.swap(2, 3);
        assert!(table_subckt(&m).is_err());
        let mut m = model();
        m.charge[4].1 = f64::NAN;
        assert!(table_subckt(&m).is_err());
        let mut m = model();
        m.current.truncate(1);
        assert!(table_subckt(&m).is_err());
    }

    #[test]
    fn linear_needs_a_held_state() {
        let mut m = model();
        assert!(linear_subckt(&m, "lin").unwrap().contains("rhold Y rail 7e2\nvrail rail VGND 0e0\n"));
        m.hold = Hold::Disabled { level: "A=0".to_string(), floating: 0.45 };
        assert!(linear_subckt(&m, "lin").is_err());
    }

    #[test]
    fn file_states_its_corner_and_refuses_another_temperature() {
        let header = FileHeader {
            library: "sky130_fd_sc_hd".to_string(),
            corner: "tt_150C_1v80".to_string(),
            process: "tt".to_string(),
            vdd: 1.8,
            temperature: 150.0,
            extrapolated: true,
            tables: "tables/hd/tt".to_string(),
            command: "swank run --sample ci".to_string(),
            left_out: vec![],
        };
        let mut m = model();
        m.temperature = 150.0;
        let text = subckt_file(&header, &[m.clone()], &[]).unwrap();
        assert!(text.starts_with("* swank_sky130_fd_sc_hd__tt_150C_1v80.sp\n"), "{text}");
        assert!(text.contains("extrapolated"), "{text}");
        assert!(text.ends_with("* end of file\n") && !text.contains("\n.end\n"), "{text}");
        m.temperature = 25.0;
        assert!(subckt_file(&header, &[m], &[]).is_err());
    }
}

// ---------------------------------------------------------------------------
// Load deck
// ---------------------------------------------------------------------------

/// A deck that includes a written file, biases each holding subcircuit and
/// prints the current into each pin, and places each ramp with its default
/// parameters and prints its pin's level.
pub fn load_deck(path: &std::path::Path, models: &[HoldingModel], ramps: &[RampModel]) -> Result<crate::spice::deck::Deck> {
    let mut instances = String::new();
    let mut prints = String::new();
    let mut figures = Vec::new();
    for (k, model) in models.iter().enumerate() {
        let bias = match model.hold {
            Hold::Held { rail, .. } => rail,
            Hold::Disabled { floating, .. } => floating,
        };
        writeln!(instances, "vpin{k} pin{k} 0 {}\nx{k} pin{k} 0 {}", number(bias), model.name()).unwrap();
        writeln!(prints, "let current = -vpin{k}#branch\necho \"current_{k} = $&current\"").unwrap();
        figures.push(format!("current_{k}"));
    }
    for (k, ramp) in ramps.iter().enumerate() {
        writeln!(instances, "xramp{k} ramp{k} 0 {}", ramp.name()).unwrap();
        writeln!(prints, "let level = v(ramp{k})\necho \"ramp_{k} = $&level\"").unwrap();
        figures.push(format!("ramp_{k}"));
    }
    if figures.is_empty() {
        fail!("{}: no subcircuit to load", path.display());
    }
    let file = path.file_name().and_then(|s| s.to_str()).unwrap_or("subcircuits").to_string();
    let subcircuits = std::fs::read_to_string(path).map_err(|e| crate::Error::new(format!("{}: {e}", path.display())))?;
    let text = crate::spice::deck::render(
        "subckt_load",
        &[
            ("title", format!("swank load {file}")),
            ("file", file.clone()),
            ("subcircuits", subcircuits),
            ("instances", instances),
            ("prints", prints),
        ],
    )?;
    let name = format!("load_{}", file.trim_end_matches(".sp"));
    Ok(crate::spice::deck::Deck { name, text, includes: vec![], figures })
}
