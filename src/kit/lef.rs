// ---------------------------------------------------------------------------
// lef.rs                 Cell area from the kit LEF macro size
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::kit::corner::Library;
use crate::kit::Kit;
use crate::{fail, Error, Result};

/// MACRO width and height, micrometres
pub fn macro_size(text: &str, file: &str, macro_name: &str) -> Result<(f64, f64)> {
    let mut lines = text.lines().enumerate();
    let mut found = None;
    for (number, line) in lines.by_ref() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() == 2 && words[0] == "MACRO" && words[1] == macro_name {
            found = Some(number + 1);
            break;
        }
    }
    let Some(start) = found else {
        fail!("{file}: no MACRO {macro_name}");
    };
    let mut size = None;
    let mut ended = false;
    for (number, line) in lines.by_ref() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["END", name] if *name == macro_name => {
                ended = true;
                break;
            }
            ["MACRO", ..] => fail!("{file}:{}: MACRO {macro_name} has no END", number + 1),
            ["SIZE", ..] => {
                let parsed = match words.as_slice() {
                    ["SIZE", w, "BY", h, ";"] => w.parse::<f64>().ok().zip(h.parse::<f64>().ok()),
                    _ => None,
                };
                match parsed {
                    Some((w, h)) if w > 0.0 && h > 0.0 && w.is_finite() && h.is_finite() && size.is_none() => {
                        size = Some((w, h))
                    }
                    _ => fail!("{file}:{}: unreadable or repeated SIZE line '{}'", number + 1, line.trim()),
                }
            }
            _ => {}
        }
    }
    if !ended {
        fail!("{file}:{start}: MACRO {macro_name} has no END");
    }
    let Some(size) = size else {
        fail!("{file}:{start}: MACRO {macro_name} has no SIZE");
    };
    if lines.any(|(_, line)| line.split_whitespace().collect::<Vec<_>>() == ["MACRO", macro_name]) {
        fail!("{file}: MACRO {macro_name} appears twice");
    }
    Ok(size)
}

/// areas in square micrometres, from one read of the LEF
pub fn cell_areas(kit: &Kit, library: Library, cells: &[&str]) -> Result<BTreeMap<String, f64>> {
    let path = kit.lef_path(library);
    let text = std::fs::read_to_string(&path).map_err(|e| Error::new(format!("{}: {e}", path.display())))?;
    let mut areas = BTreeMap::new();
    for cell in cells {
        let (w, h) = macro_size(&text, &path.display().to_string(), &library.cell_name(cell))?;
        areas.insert(cell.to_string(), w * h);
    }
    Ok(areas)
}

#[cfg(test)]
mod tests {
    use super::*;

    const LEF: &str = "\
MACRO made_up__inv_1
  CLASS CORE ;
  SIZE 0.920 BY 2.720 ;
END made_up__inv_1
MACRO made_up__inv_3
  CLASS CORE ;
  SIZE 1.840 BY 2.720 ;
  PIN A
  END A
END made_up__inv_3
";

    #[test]
    fn sizes() {
        assert_eq!(macro_size(LEF, "f.lef", "made_up__inv_3").unwrap(), (1.84, 2.72));
        assert_eq!(macro_size(LEF, "f.lef", "made_up__inv_1").unwrap(), (0.92, 2.72));
    }

    #[test]
    fn faults_fail() {
        let e = macro_size(LEF, "f.lef", "made_up__inv_9").unwrap_err();
        assert!(e.message.contains("made_up__inv_9"), "{}", e.message);
        for (from, to) in [
            ("SIZE 1.840 BY 2.720 ;", "SIZE 1.840 2.720 ;"),
            ("SIZE 1.840 BY 2.720 ;", "SIZE 1.8x0 BY 2.720 ;"),
            ("SIZE 1.840 BY 2.720 ;", "SIZE 1.840 BY 2.720 ;\n  SIZE 1.840 BY 2.720 ;"),
            ("SIZE 1.840 BY 2.720 ;", "SIZE -1.840 BY 2.720 ;"),
            ("  SIZE 1.840 BY 2.720 ;\n", ""),
            ("END made_up__inv_3\n", ""),
        ] {
            let text = LEF.replacen(from, to, 1);
            assert!(macro_size(&text, "f.lef", "made_up__inv_3").is_err(), "{to}");
        }
        let twice = format!("{LEF}{LEF}");
        assert!(macro_size(&twice, "f.lef", "made_up__inv_3").is_err());
    }

    #[test]
    fn kit_inv_2_area() {
        let kit = Kit::from_env().expect("the kit must be installed under $PDK_ROOT");
        let area = cell_areas(&kit, Library::Hd, &["inv_2"]).unwrap()["inv_2"];
        assert!((area - 1.38 * 2.72).abs() < 1e-12, "{area}");
        assert!((area - 3.7536).abs() < 1e-9);
        for library in Library::all() {
            let areas = cell_areas(&kit, library, &crate::kit::cells::CELLS).unwrap();
            assert_eq!(areas.len(), 6);
            assert!(areas.values().all(|&area| area > 1.0), "{library:?} {areas:?}");
        }
        let e = cell_areas(&kit, Library::Hdll, &["inv_2", "inv_999"]).unwrap_err();
        assert!(e.message.contains("sky130_fd_sc_hdll__inv_999"), "{}", e.message);
    }
}
