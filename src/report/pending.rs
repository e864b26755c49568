// ---------------------------------------------------------------------------
// pending.rs             Rows of signoff/pending and the accuracy gate
// ---------------------------------------------------------------------------

use crate::{fail, Result};

/// One open item: its key and the reason given for it.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub line: usize,
    pub key: String,
    pub reason: String,
}

/// Every row of the list; a row without a reason or with a malformed key fails.
pub fn parse(text: &str) -> Result<Vec<Row>> {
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
            fail!("signoff/pending line {}: row {key} gives no reason", index + 1);
        }
        let parts: Vec<&str> = key.split(':').collect();
        if parts.len() < 2 || parts.iter().any(|p| p.is_empty()) {
            fail!("signoff/pending line {}: key {key} is not NAME:CHECK or NAME:CHECK:ITEM", index + 1);
        }
        rows.push(Row { line: index + 1, key: key.to_string(), reason: reason.to_string() });
    }
    Ok(rows)
}

/// Rows that hold an accuracy check open: a delay, slew or kit median of a
/// written arc (sign-off checks arcs and reference) or one of the project's own.
pub fn accuracy_rows(rows: &[Row]) -> Vec<&Row> {
    rows.iter()
        .filter(|row| {
            let parts: Vec<&str> = row.key.split(':').collect();
            matches!(parts[1], "arcs" | "reference") || parts[0] == "swank" && parts[1] == "accuracy" || row.key.contains("kit_median")
        })
        .collect()
}

/// Cells that a row `CONFIG:liberty:CELL/CORNER/present` leaves out of the written Liberty.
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
             swank:arcsx:y  a check named like arcs but not arcs\n",
        )
        .unwrap();
        let keys: Vec<&str> = accuracy_rows(&rows).iter().map(|r| r.key.as_str()).collect();
        assert_eq!(
            keys,
            [
                "ci_hd:arcs:sky130_fd_sc_hd__inv_2/tt_025C_1v80/delay/A-Y/rise",
                "ci_hdll:reference",
                "ci_hd:goals:kit_median_error_tt_025C_1v80_plain_pct",
                "swank:accuracy:ramp_delay_median"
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
