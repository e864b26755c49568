// ---------------------------------------------------------------------------
// netlist.rs             Transistor netlists of kit cells, CDL converted
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use crate::kit::corner::Library;
use crate::kit::Kit;
use crate::error::ErrorKind;
use crate::{fail, Error, Result};

/// parameters passed to the models
const KEPT: [&str; 7] = ["m", "w", "l", "mult", "sa", "sb", "sd"];

/// CDL-only attributes, dropped
const DROPPED: [&str; 3] = ["topography", "area", "perim"];

const MODEL_PREFIX: &str = "sky130_fd_pr__";

/// w, l, sa, sb and sd stay plain micrometres, as the model library's
/// `.option scale=1.0u` expects.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub nodes: Vec<String>,
    pub model: String,
    pub params: BTreeMap<String, f64>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct CellNetlist {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

impl CellNetlist {
    /// ngspice .subckt block
    pub fn to_spice(&self) -> String {
        let mut text = format!(".subckt {} {}\n", self.name, self.ports.join(" "));
        for device in &self.devices {
            let params: Vec<String> = device.params.iter().map(|(k, v)| format!("{k}={v}")).collect();
            text += &format!("{} {} {} {}\n", device.name, device.nodes.join(" "), device.model, params.join(" "));
        }
        text += &format!(".ends {}\n", self.name);
        text
    }
}

// ---------------------------------------------------------------------------
// Numbers and lines
// ---------------------------------------------------------------------------

/// scale suffix allowed, as 650000u
pub fn spice_number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let (mantissa, exponent): (&str, i32) = if let Some(m) = lower.strip_suffix("meg") {
        (m, 6)
    } else {
        match lower.chars().last()? {
            't' => (&lower[..lower.len() - 1], 12),
            'g' => (&lower[..lower.len() - 1], 9),
            'k' => (&lower[..lower.len() - 1], 3),
            'm' => (&lower[..lower.len() - 1], -3),
            'u' => (&lower[..lower.len() - 1], -6),
            'n' => (&lower[..lower.len() - 1], -9),
            'p' => (&lower[..lower.len() - 1], -12),
            'f' => (&lower[..lower.len() - 1], -15),
            _ => (lower.as_str(), 0),
        }
    };
    let value = mantissa.parse::<f64>().ok().filter(|v| v.is_finite())?;
    // dividing by an exact power of ten keeps 650000u equal to 0.65
    let power = 10f64.powi(exponent.abs());
    Some(if exponent < 0 { value / power } else { value * power })
}

/// continuations joined, first line numbers
fn logical_lines(text: &str) -> Vec<(usize, String)> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if let Some(rest) = trimmed.strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.1.push(' ');
                last.1.push_str(rest.trim());
                continue;
            }
        }
        lines.push((number + 1, trimmed.to_string()));
    }
    lines
}

fn directive(line: &str) -> String {
    line.split_whitespace().next().unwrap_or("").to_ascii_lowercase()
}

// ---------------------------------------------------------------------------
// Device lines
// ---------------------------------------------------------------------------

fn parse_device(line: &str, library: Library, location: &str) -> Result<Device> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let split = words.iter().position(|w| w.contains('=')).unwrap_or(words.len());
    if split < 3 {
        fail!("{location}: device line '{line}' has no nodes and model");
    }
    let (name, nodes, model) = (words[0], &words[1..split - 1], words[split - 1]);
    let (name, model) = match (library, name.chars().next()) {
        (Library::Hd, Some('X' | 'x')) if model.starts_with(MODEL_PREFIX) => (name.to_string(), model.to_string()),
        (Library::Hdll, Some('M' | 'm')) => {
            let is_fet = (model.starts_with("nfet_") || model.starts_with("pfet_"))
                && model.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_');
            if !is_fet {
                fail!("{location}: device line '{line}' has model {model}, not a kit fet name");
            }
            (format!("X{name}"), format!("{MODEL_PREFIX}{model}"))
        }
        _ => fail!("{location}: unsupported device line '{line}'"),
    };
    if nodes.len() != 4 {
        fail!("{location}: device {name} has {} nodes, not 4 (d g s b)", nodes.len());
    }
    let mut params = BTreeMap::new();
    for word in &words[split..] {
        let Some((key, text)) = word.split_once('=') else {
            fail!("{location}: device {name} has '{word}' among its parameters");
        };
        let key = key.to_ascii_lowercase();
        if library == Library::Hdll && DROPPED.contains(&key.as_str()) {
            continue;
        }
        if !KEPT.contains(&key.as_str()) {
            fail!("{location}: device {name} has parameter {key}, which the conversion does not know");
        }
        let Some(value) = spice_number(text) else {
            fail!("{location}: device {name} has {key}={text}, not a number");
        };
        if params.insert(key.clone(), value).is_some() {
            fail!("{location}: device {name} gives {key} twice");
        }
    }
    for key in ["w", "l"] {
        if !params.contains_key(key) {
            fail!("{location}: device {name} has no {key}");
        }
    }
    // refuse mult other than 1: the sky130 model subcircuits use it only in their mismatch term, and m alone multiplies
    if params.get("mult").is_some_and(|&mult| mult != 1.0) {
        fail!("{location}: device {name} has mult={}, which the models would not multiply by", params["mult"]);
    }
    Ok(Device { name, nodes: nodes.iter().map(|n| n.to_string()).collect(), model, params })
}

// ---------------------------------------------------------------------------
// Cells
// ---------------------------------------------------------------------------

/// hd SPICE or hdll CDL
pub fn parse_cell(text: &str, file: &str, library: Library, full_name: &str) -> Result<CellNetlist> {
    let lines = logical_lines(text);
    let starts: Vec<usize> = lines
        .iter()
        .enumerate()
        .filter(|(_, (_, l))| directive(l) == ".subckt" && l.split_whitespace().nth(1) == Some(full_name))
        .map(|(i, _)| i)
        .collect();
    let start = match starts.as_slice() {
        [start] => *start,
        [] => {
            let message = format!("{file}: library {} has no cell {full_name}", library.short());
            return Err(Error::of_kind(ErrorKind::MissingCell, message));
        }
        _ => fail!("{file}: cell {full_name} is defined {} times", starts.len()),
    };
    let ports: Vec<String> = lines[start].1.split_whitespace().skip(2).map(str::to_string).collect();
    if ports.is_empty() || ports.iter().any(|p| p.contains('=')) {
        fail!("{file}:{}: subckt line of {full_name} has no plain port list", lines[start].0);
    }

    let mut devices = Vec::new();
    let mut pininfo: Option<BTreeSet<String>> = None;
    for (number, line) in &lines[start + 1..] {
        let location = format!("{file}:{number}");
        match directive(line).as_str() {
            "" => continue,
            ".ends" => {
                if let Some(name) = line.split_whitespace().nth(1) {
                    if name != full_name {
                        fail!("{location}: .ends {name} closes {full_name}");
                    }
                }
                if devices.is_empty() {
                    fail!("{file}: cell {full_name} has no devices");
                }
                if let Some(pins) = pininfo {
                    let listed: BTreeSet<&String> = ports.iter().collect();
                    if pins != listed.into_iter().cloned().collect::<BTreeSet<String>>() {
                        fail!("{file}: *.PININFO of {full_name} does not list its ports");
                    }
                }
                return Ok(CellNetlist { name: full_name.to_string(), ports, devices });
            }
            ".subckt" => fail!("{location}: .subckt inside {full_name}"),
            "*.pininfo" => {
                let pins = line.split_whitespace().skip(1).map(|p| p.split(':').next().unwrap_or(p).to_string()).collect();
                pininfo = Some(pins);
            }
            d if d.starts_with('*') => continue,
            _ => devices.push(parse_device(line, library, &location)?),
        }
    }
    fail!("{file}: cell {full_name} has no .ends")
}

/// Kit cells by short name from one read of the netlist file; a cell the file
/// lacks is listed with the reason, never replaced, and any other failure fails.
pub fn load_cells(kit: &Kit, library: Library, cells: &[&str]) -> Result<(BTreeMap<String, CellNetlist>, Vec<(String, String)>)> {
    let path = kit.netlist_path(library);
    let text = std::fs::read_to_string(&path).map_err(|e| Error::new(format!("{}: {e}", path.display())))?;
    let (mut found, mut missing) = (BTreeMap::new(), Vec::new());
    for cell in cells {
        match parse_cell(&text, &path.display().to_string(), library, &library.cell_name(cell)) {
            Ok(netlist) => {
                found.insert(cell.to_string(), netlist);
            }
            Err(error) if error.kind == ErrorKind::MissingCell => missing.push((cell.to_string(), error.message)),
            Err(error) => return Err(error.context(format!("{} cell {cell}", library.short()))),
        }
    }
    Ok((found, missing))
}

// ---------------------------------------------------------------------------
// Device list
// ---------------------------------------------------------------------------

fn format_length(value: Option<&f64>) -> String {
    value.map(|v| format!("{v:.4}")).unwrap_or_else(|| "none".to_string())
}

/// sorted lines for comparison
pub fn device_list(cell: &CellNetlist) -> Vec<String> {
    let mut lines: Vec<String> = cell
        .devices
        .iter()
        .map(|d| {
            let nodes = match d.nodes.as_slice() {
                [drain, gate, source, bulk] => {
                    let (a, b) = if drain <= source { (drain, source) } else { (source, drain) };
                    format!("ds={a},{b} g={gate} b={bulk}")
                }
                other => format!("nodes={}", other.join(",")),
            };
            let m = d.params.get("m").copied().unwrap_or(1.0) * d.params.get("mult").copied().unwrap_or(1.0);
            let p = |key: &str| format_length(d.params.get(key));
            format!("{} {nodes} w={} l={} m={m} sa={} sb={} sd={}", d.model, p("w"), p("l"), p("sa"), p("sb"), p("sd"))
        })
        .collect();
    lines.sort();
    lines
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit() -> Kit {
        Kit::from_env().expect("the kit must be installed under $PDK_ROOT")
    }

    fn count_by_model(cell: &CellNetlist) -> BTreeMap<String, f64> {
        let mut total = BTreeMap::new();
        for d in &cell.devices {
            *total.entry(d.model.clone()).or_insert(0.0) += d.params.get("m").copied().unwrap_or(1.0);
        }
        total
    }

    const CDL: &str = "\
.SUBCKT made_up__inv_9 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN1 Y A VGND VNB nfet_01v8 m=3 w=0.5 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP1 Y A VPWR VPB pfet_01v8_hvt m=3 w=1.0 l=0.18 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS made_up__inv_9
";

    #[test]
    fn spice_numbers() {
        assert_eq!(spice_number("650000u"), Some(0.65));
        assert_eq!(spice_number("1e+06u"), Some(1.0));
        assert_eq!(spice_number("150000u"), Some(0.15));
        assert_eq!(spice_number("0.65"), Some(0.65));
        assert_eq!(spice_number("2"), Some(2.0));
        assert_eq!(spice_number("1meg"), Some(1e6));
        assert_eq!(spice_number("3k"), Some(3000.0));
        assert_eq!(spice_number("normal"), None);
        assert_eq!(spice_number("0.65x"), None);
        assert_eq!(spice_number(""), None);
    }

    #[test]
    fn cdl_conversion() {
        let cell = parse_cell(CDL, "made_up.cdl", Library::Hdll, "made_up__inv_9").unwrap();
        assert_eq!(cell.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!(cell.devices.len(), 2);
        let n = &cell.devices[0];
        assert_eq!(n.name, "XMMN1");
        assert_eq!(n.model, "sky130_fd_pr__nfet_01v8");
        assert_eq!(n.nodes, ["Y", "A", "VGND", "VNB"]);
        let keys: Vec<&str> = n.params.keys().map(String::as_str).collect();
        assert_eq!(keys, ["l", "m", "mult", "sa", "sb", "sd", "w"]);
        assert_eq!((n.params["m"], n.params["w"], n.params["sd"]), (3.0, 0.5, 0.28));
        let spice = cell.to_spice();
        assert!(spice.starts_with(".subckt made_up__inv_9 A VGND VNB VPB VPWR Y\n"));
        assert!(spice.contains("XMMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt l=0.18 m=3 mult=1 sa=0.265 sb=0.265 sd=0.28 w=1\n"));
        assert!(spice.ends_with(".ends made_up__inv_9\n"));
        assert!(!spice.contains("area") && !spice.contains("topography"));
    }

    #[test]
    fn faulty_cdl_fails() {
        for (from, to) in [
            ("w=0.5", "w=0.5x"),
            ("topography=normal area", "topography=normal bogus=1 area"),
            ("nfet_01v8", "nfet_01V8"),
            ("nfet_01v8", "res_generic"),
            ("MMN1 Y A VGND VNB", "MMN1 Y A VGND"),
            ("*.PININFO A:I", "*.PININFO B:I"),
            (".ENDS made_up__inv_9", ".ENDS made_up__inv_8"),
            (".ENDS made_up__inv_9\n", ""),
            ("MMN1", "DMN1"),
            (" l=0.15", " l=0.15 l=0.15"),
            (" l=0.15", ""),
            ("mult=1 sa=0.265\n+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14\nMMP1", "mult=2 sa=0.265\n+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14\nMMP1"),
        ] {
            assert!(CDL.contains(from), "{from}");
            let text = CDL.replacen(from, to, 1);
            assert!(parse_cell(&text, "made_up.cdl", Library::Hdll, "made_up__inv_9").is_err(), "{from} -> {to}");
        }
        let twice = format!("{CDL}{CDL}");
        assert!(parse_cell(&twice, "made_up.cdl", Library::Hdll, "made_up__inv_9").is_err());
        let e = parse_cell(CDL, "made_up.cdl", Library::Hdll, "made_up__inv_999").unwrap_err();
        assert!(e.message.contains("made_up__inv_999"), "{}", e.message);
    }

    #[test]
    fn only_an_absent_cell_is_missing() {
        let e = parse_cell(CDL, "made_up.cdl", Library::Hdll, "made_up__inv_999").unwrap_err();
        assert_eq!(e.kind, ErrorKind::MissingCell, "{}", e.message);
        assert!(e.message.contains("made_up.cdl"), "{}", e.message);
        for (from, to) in [("w=0.5", "w=0.5x"), (".ENDS made_up__inv_9\n", ""), ("MMN1 Y A VGND VNB", "MMN1 Y A VGND")] {
            let e = parse_cell(&CDL.replacen(from, to, 1), "made_up.cdl", Library::Hdll, "made_up__inv_9").unwrap_err();
            assert_eq!(e.kind, ErrorKind::Other, "{from} -> {to}: {}", e.message);
        }
        let twice = format!("{CDL}{CDL}");
        assert_eq!(parse_cell(&twice, "made_up.cdl", Library::Hdll, "made_up__inv_9").unwrap_err().kind, ErrorKind::Other);
    }

    #[test]
    fn hd_lines_keep_kit_form() {
        let text = ".subckt made_up__buf_9 A VGND VNB VPB VPWR X\nX0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n";
        let cell = parse_cell(text, "made_up.spice", Library::Hd, "made_up__buf_9").unwrap();
        assert_eq!(cell.devices[0].name, "X0");
        assert_eq!(cell.devices[0].params["w"], 0.65);
        assert!(parse_cell(&text.replace("w=650000u", "w=650000u ad=1"), "f", Library::Hd, "made_up__buf_9").is_err());
        assert!(parse_cell(&text.replace("sky130_fd_pr__nfet_01v8", "nfet_01v8"), "f", Library::Hd, "made_up__buf_9").is_err());
        assert!(parse_cell(&text.replace("X0", "M0"), "f", Library::Hd, "made_up__buf_9").is_err());
    }

    #[test]
    fn device_list_is_canonical() {
        let cell = parse_cell(CDL, "made_up.cdl", Library::Hdll, "made_up__inv_9").unwrap();
        let list = device_list(&cell);
        assert_eq!(list[0], "sky130_fd_pr__nfet_01v8 ds=VGND,Y g=A b=VNB w=0.5000 l=0.1500 m=3 sa=0.2650 sb=0.2650 sd=0.2800");
        let mut swapped = cell.clone();
        swapped.devices.reverse();
        swapped.devices[0].nodes.swap(0, 2);
        assert_eq!(device_list(&swapped), list);
        swapped.devices[0].params.insert("m".into(), 2.0);
        assert_ne!(device_list(&swapped), list);
        // stress parameters count
        let mut unstressed = cell.clone();
        unstressed.devices[0].params.remove("sa");
        assert_ne!(device_list(&unstressed), list);
    }

    #[test]
    fn kit_inv_2() {
        let kit = kit();
        let hd = load_cell(&kit, Library::Hd, "inv_2");
        assert_eq!(hd.name, "sky130_fd_sc_hd__inv_2");
        assert_eq!(hd.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!(hd.devices.len(), 4);
        assert!(hd.devices.iter().all(|d| d.name.starts_with('X')));
        let hdll = load_cell(&kit, Library::Hdll, "inv_2");
        assert_eq!(hdll.devices.len(), 2);
        assert!(hdll.devices.iter().all(|d| d.params["m"] == 2.0 && d.name.starts_with("XMMI")));
        assert_eq!(count_by_model(&hd), count_by_model(&hdll));
        assert!(hdll.to_spice().contains("sky130_fd_pr__pfet_01v8_hvt"));
    }

    #[test]
    fn kit_nand2_4() {
        let kit = kit();
        let hd = load_cell(&kit, Library::Hd, "nand2_4");
        assert_eq!(hd.devices.len(), 16);
        let hdll = load_cell(&kit, Library::Hdll, "nand2_4");
        assert_eq!(hdll.devices.len(), 4);
        assert!(hdll.devices.iter().all(|d| d.params["m"] == 4.0));
        assert_eq!(count_by_model(&hd), count_by_model(&hdll));
        assert_eq!(device_list(&hdll).len(), 4);
    }

    fn load_cell(kit: &Kit, library: Library, cell: &str) -> CellNetlist {
        let (mut found, missing) = load_cells(kit, library, &[cell]).unwrap();
        assert!(missing.is_empty(), "{missing:?}");
        found.remove(cell).unwrap()
    }

    #[test]
    fn kit_all_six_cells_load() {
        let kit = kit();
        for library in Library::all() {
            for cell in ["inv_2", "buf_8", "nand2_4", "nor2_1", "ebufn_2", "clkbuf_4"] {
                let netlist = load_cell(&kit, library, cell);
                assert!(!netlist.devices.is_empty(), "{library:?} {cell}");
            }
        }
    }

    #[test]
    fn kit_missing_cell_is_named() {
        let kit = kit();
        for library in Library::all() {
            let (found, missing) = load_cells(&kit, library, &["inv_2", "inv_999"]).unwrap();
            assert_eq!(found.keys().collect::<Vec<_>>(), ["inv_2"]);
            assert_eq!(missing.len(), 1);
            assert!(missing[0].0 == "inv_999" && missing[0].1.contains(&library.cell_name("inv_999")), "{missing:?}");
        }
        assert!(Library::from_name("nokit").is_err());
    }

    // converted hdll devices against hd-form instances
    #[test]
    fn kit_converted_device_matches_reference() {
        let kit = kit();
        let inv = load_cell(&kit, Library::Hdll, "inv_2");
        let folder = std::env::temp_dir().join(format!("swank_netlist_test_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join(".spiceinit"), crate::spice::runner::SPICEINIT).unwrap();
        let deck = format!(
            "converted device check\n\
             .lib {} tt\n\
             {}\n\
             {}\
             vdd vpwr 0 1.8\n\
             vin a 0 1.8\n\
             vy y 0 0.9\n\
             vlow vgnd 0 0\n\
             xcell a vgnd vgnd vpwr vpwr y {}\n\
             vref yr 0 0.9\n\
             vrlow gr 0 0\n\
             xn yr a gr gr sky130_fd_pr__nfet_01v8 m=2 w=650000u l=150000u sa=265000u sb=265000u sd=280000u\n\
             vrhigh pr 0 1.8\n\
             xp yr a pr pr sky130_fd_pr__pfet_01v8_hvt m=2 w=1e+06u l=180000u sa=265000u sb=265000u sd=280000u\n\
             .control\n\
             op\n\
             let cell_pull_down = i(vlow)\n\
             let ref_pull_down = i(vrlow)\n\
             echo cell_pull_down = $&cell_pull_down\n\
             echo ref_pull_down = $&ref_pull_down\n\
             alter vin dc = 0\n\
             op\n\
             let cell_pull_up = i(vdd)\n\
             let ref_pull_up = i(vrhigh)\n\
             echo cell_pull_up = $&cell_pull_up\n\
             echo ref_pull_up = $&ref_pull_up\n\
             .endc\n\
             .end\n",
            kit.model_library().display(),
            crate::spice::deck::OPTIONS,
            inv.to_spice(),
            inv.name,
        );
        std::fs::write(folder.join("check.sp"), deck).unwrap();
        let output = std::process::Command::new("ngspice")
            .arg("-b")
            .arg("check.sp")
            .current_dir(&folder)
            .env("SPICE_USERINIT_DIR", &folder)
            .output()
            .expect("ngspice must be installed");
        let text = String::from_utf8_lossy(&output.stdout).to_string();
        std::fs::remove_dir_all(&folder).unwrap();
        assert!(output.status.success(), "{text}");
        let figure = |name: &str| -> f64 {
            let line = text.lines().find(|l| l.starts_with(&format!("{name} = "))).unwrap_or_else(|| panic!("{name} missing: {text}"));
            line.split(" = ").nth(1).unwrap().trim().parse().unwrap()
        };
        for (cell, reference) in [("cell_pull_down", "ref_pull_down"), ("cell_pull_up", "ref_pull_up")] {
            let (c, r) = (figure(cell), figure(reference));
            assert!(c.abs() > 1e-4, "{cell} = {c}");
            assert!((c - r).abs() <= 1e-6 * r.abs(), "{cell} {c} against {reference} {r}");
        }
    }
}
