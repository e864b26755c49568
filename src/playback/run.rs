// ---------------------------------------------------------------------------
// run.rs                 Holding models of a job, played back and judged
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::fit::model::{disabled_model, held_models, HoldingModel};
use crate::kit::corner::{Corner, Library, Process};
use crate::measure::sweep::{CapacitanceTables, DisabledOutput, IvTables};
use crate::kit::library::KitLibrary;
use crate::playback::lumped::{playback_deck, playback_results, Bench, Playback};
use crate::playback::AGGRESSOR_CELL;
use crate::report::pending::Row;
use crate::spice::runner::Runner;
use crate::{fail, Error, Result};

pub use crate::kit::corner::INTERPOLATED_TEMPERATURES;

/// One library, process and temperature, and the cells played there.
#[derive(Clone, Debug, PartialEq)]
pub struct Place {
    pub library: Library,
    pub process: Process,
    pub vdd: f64,
    pub temperature: f64,
    /// kit corner name, or none at a temperature between grid points
    pub corner: Option<String>,
    pub cells: Vec<String>,
}

impl Place {
    /// as in `tt_025C_1v80`, or `tt_060C_1v80` between grid temperatures
    pub fn name(&self) -> String {
        match &self.corner {
            Some(corner) => corner.clone(),
            None => Corner { library: self.library, process: self.process, vdd: self.vdd, temp: self.temperature }.name(),
        }
    }
}

/// One holding model, played back.
#[derive(Clone, Debug, PartialEq)]
pub struct Played {
    pub library: Library,
    pub place: String,
    pub corner: Option<String>,
    pub cell: String,
    pub model: HoldingModel,
    pub playback: Playback,
    pub ngspice_seconds: f64,
}

impl Played {
    /// Row key of a model past the bound: left out at a kit corner, and only
    /// listed between grid temperatures, where no file holds it.
    pub fn miss_key(&self) -> String {
        format!("swank:holding:{}/{}/{}/{}", self.library.short(), self.place, self.cell, self.model.key)
    }

    /// row key of a missed share, one for every corner
    pub fn share_key(&self) -> String {
        format!("swank:holding_share:{}/{}/{}", self.library.short(), self.cell, self.model.key)
    }
}

/// The sweep tables of one cell at one process, that its models are fitted from.
pub struct Tables<'a> {
    pub library: Library,
    pub process: Process,
    /// short name, as in `inv_2`
    pub cell: &'a str,
    pub pin: &'a str,
    pub vdd: f64,
    pub iv: &'a IvTables,
    pub capacitance: &'a CapacitanceTables,
    pub disabled: &'a [DisabledOutput],
}

/// every holding model of a cell at a temperature
pub fn cell_models(tables: &Tables, temperature: f64) -> Result<Vec<HoldingModel>> {
    let cell = tables.library.cell_name(tables.cell);
    let mut models = held_models(&cell, tables.pin, tables.iv, tables.capacitance, tables.vdd, temperature)?;
    for output in tables.disabled {
        models.push(disabled_model(&cell, tables.pin, output, tables.vdd, temperature)?);
    }
    Ok(models)
}

fn sweeps_for<'a, 'b>(sweeps: &'b [Tables<'a>], library: Library, process: Process, cell: &str) -> Result<&'b Tables<'a>> {
    match sweeps.iter().find(|s| s.library == library && s.process == process && s.cell == cell) {
        Some(found) => Ok(found),
        None => fail!("{} {} {cell}: no sweeps to fit a holding model from", library.short(), process.name()),
    }
}

/// Fit every holding model of every place and play each back, one deck a
/// model, all side by side.
pub fn play_all(kits: &BTreeMap<Library, KitLibrary>, runner: &Runner, places: &[Place], sweeps: &[Tables]) -> Result<Vec<Played>> {
    let mut fitted = Vec::new();
    for place in places {
        let kit = &kits[&place.library];
        let aggressor = kit.netlist(AGGRESSOR_CELL)?;
        for cell in &place.cells {
            let found = sweeps_for(sweeps, place.library, place.process, cell)?;
            if (found.vdd - place.vdd).abs() > 1e-9 {
                fail!("{} {cell}: sweep supply {} V differs from {} V", place.name(), found.vdd, place.vdd);
            }
            for model in cell_models(found, place.temperature).map_err(|e| e.context(place.name()))? {
                fitted.push((place, cell.clone(), model, aggressor, kit.netlist(cell)?, kit.models(place.process)?));
            }
        }
    }
    let benches: Vec<Bench> = fitted
        .iter()
        .map(|(place, _, model, aggressor, victim, models)| Bench {
            place: format!("{} {}", place.library.short(), place.name()),
            vdd: place.vdd,
            models: models.lines.clone(),
            model_files: models.files.clone(),
            aggressor,
            victim,
            model,
        })
        .collect();
    let decks = benches.iter().map(playback_deck).collect::<Result<Vec<_>>>()?;
    runner.expect(decks.len());
    let outcomes = runner.run_all(&decks);
    let mut played = Vec::new();
    for ((bench, outcome), (place, cell, model, ..)) in benches.iter().zip(outcomes).zip(&fitted) {
        let outcome = outcome?;
        let playback = playback_results(bench, &outcome.figures)?;
        played.push(Played {
            library: place.library,
            place: place.name(),
            corner: place.corner.clone(),
            cell: cell.clone(),
            model: model.clone(),
            playback,
            ngspice_seconds: outcome.ngspice_seconds,
        });
    }
    Ok(played)
}

// ---------------------------------------------------------------------------
// Judgement
// ---------------------------------------------------------------------------

/// What the job does with its playbacks.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Judgement {
    /// misses of the glitch bound at a corner that a row lists: left out
    pub left_out: Vec<String>,
    /// misses with no row, as rows to add
    pub unlisted: Vec<String>,
    /// shares missed with no row, as rows to add
    pub unlisted_shares: Vec<String>,
    /// rows whose model now passes
    pub stale: Vec<String>,
}

fn listed(rows: &[Row], key: &str) -> bool {
    rows.iter().any(|row| row.key == key)
}

/// Sort the playbacks against the pending rows. `all_corners` is true only
/// for a job that played every corner, which alone can tell a share row stale.
pub fn judge(played: &[Played], rows: &[Row], all_corners: bool) -> Result<Judgement> {
    let mut judgement = Judgement::default();
    let mut share_missed: BTreeMap<String, f64> = BTreeMap::new();
    let mut share_keys = Vec::new();
    for p in played {
        let worst = p.playback.worst()?.table_error();
        let share = p.share_key();
        if !share_keys.contains(&share) {
            share_keys.push(share.clone());
        }
        if !p.playback.meets_share()? {
            let entry = share_missed.entry(share).or_insert(0.0);
            if worst.abs() > entry.abs() {
                *entry = worst;
            }
        }
        let passes = p.playback.passes()?;
        match (p.miss_key(), passes) {
            (key, false) if listed(rows, &key) => judgement.left_out.push(key),
            (key, false) => judgement.unlisted.push(format!(
                "{key}  glitch error {:+.1} mV at {}, past the 15 mV bound; {}",
                1e3 * worst,
                p.place,
                if p.corner.is_some() { "left out of the subcircuit file" } else { "between grid temperatures, in no file" }
            )),
            (key, true) if listed(rows, &key) => judgement.stale.push(key),
            (_, true) => {}
        }
    }
    for (key, worst) in &share_missed {
        if !listed(rows, key) {
            judgement.unlisted_shares.push(format!("{key}  worst glitch error {:+.2} mV, past the 1 mV share", 1e3 * worst));
        }
    }
    if all_corners {
        for key in share_keys.iter().filter(|k| !share_missed.contains_key(*k) && listed(rows, k)) {
            judgement.stale.push(key.clone());
        }
    }
    Ok(judgement)
}

impl Judgement {
    /// the job's error, if any
    pub fn error(&self, pending: &str) -> Option<Error> {
        let mut lines = Vec::new();
        if !self.unlisted.is_empty() || !self.unlisted_shares.is_empty() {
            lines.extend(self.unlisted.iter().cloned());
            lines.extend(self.unlisted_shares.iter().cloned());
            lines.push(format!("These holding models miss the glitch bound or the holding share; add the rows above to {pending}"));
        }
        if !self.stale.is_empty() {
            lines.extend(self.stale.iter().cloned());
            lines.push(format!("These rows of {pending} stand over holding models that now pass; remove them"));
        }
        (!lines.is_empty()).then(|| Error::new(lines.join("\n")))
    }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fit::model::Hold;
    use crate::kit::cells::HeldState;
    use crate::measure::bench::Edge;
    use crate::playback::lumped::Point;

    fn played(corner: Option<&str>, error: f64) -> Played {
        let model = HoldingModel {
            cell: "sky130_fd_sc_hd__nor2_1".to_string(),
            pin: "Y".to_string(),
            key: "held_high".to_string(),
            vector: "A=0 B=0".to_string(),
            hold: Hold::Held { state: HeldState::High, rail: 1.8, resistance: 8400.0 },
            temperature: 25.0,
            current: vec![],
            charge: vec![],
            charge_span: (0.0, 1.8),
        };
        let point = Point { edge: Edge::Fall, coupling: 1e-15, quiet: 1.8, reference: 1.5, table: 1.5 + error, linear: None };
        Played {
            library: Library::Hd,
            place: corner.unwrap_or("tt_060C_1v80").to_string(),
            corner: corner.map(str::to_string),
            cell: "nor2_1".to_string(),
            model,
            playback: Playback { label: "test".to_string(), points: vec![point] },
            ngspice_seconds: 1.0,
        }
    }

    fn row(key: &str) -> Row {
        Row { line: 1, key: key.to_string(), reason: "a reason of words".to_string() }
    }

    const MISS: &str = "swank:holding:hd/tt_025C_1v80/nor2_1/held_high";
    const SHARE: &str = "swank:holding_share:hd/nor2_1/held_high";

    #[test]
    fn a_miss_without_its_row_is_to_be_listed() {
        let j = judge(&[played(Some("tt_025C_1v80"), 0.016)], &[row(SHARE)], false).unwrap();
        assert!(j.unlisted[0].starts_with(MISS), "{j:?}");
        assert!(j.error("pending").is_some());
    }

    #[test]
    fn a_listed_miss_is_left_out() {
        let j = judge(&[played(Some("tt_025C_1v80"), -0.016)], &[row(MISS), row(SHARE)], false).unwrap();
        assert_eq!(j.left_out, [MISS]);
        assert!(j.error("pending").is_none(), "{j:?}");
    }

    #[test]
    fn a_miss_between_grid_temperatures_needs_its_row() {
        let between = "swank:holding:hd/tt_060C_1v80/nor2_1/held_high";
        let j = judge(&[played(None, 0.016)], &[row(SHARE)], false).unwrap();
        assert!(j.unlisted[0].starts_with(between) && j.unlisted[0].contains("in no file"), "{j:?}");
        let j = judge(&[played(None, 0.016)], &[row(SHARE), row(between)], false).unwrap();
        assert!(j.error("pending").is_none(), "{j:?}");
        assert!(judge(&[played(None, 0.014)], &[row(SHARE)], false).unwrap().error("pending").is_none());
    }

    #[test]
    fn a_share_just_past_needs_its_row_and_a_pass_makes_it_stale() {
        let j = judge(&[played(Some("tt_025C_1v80"), 0.00101)], &[], false).unwrap();
        assert!(j.unlisted_shares[0].starts_with(SHARE), "{j:?}");
        let j = judge(&[played(Some("tt_025C_1v80"), 0.00099)], &[row(SHARE)], false).unwrap();
        assert!(j.stale.is_empty(), "a job of some corners cannot tell: {j:?}");
        let j = judge(&[played(Some("tt_025C_1v80"), 0.00099)], &[row(SHARE)], true).unwrap();
        assert_eq!(j.stale, [SHARE]);
    }

    #[test]
    fn a_share_row_gives_the_worst_corner_in_both_orders() {
        let (a, b) = (played(Some("tt_025C_1v80"), 0.002), played(Some("ss_n40C_1v44"), -0.003));
        for pair in [[a.clone(), b.clone()], [b, a]] {
            let j = judge(&pair, &[], false).unwrap();
            assert_eq!(j.unlisted_shares.len(), 1, "{j:?}");
            assert!(j.unlisted_shares[0].contains("-3.00 mV"), "{j:?}");
        }
    }

    #[test]
    fn a_row_over_a_passing_model_is_stale() {
        let j = judge(&[played(Some("tt_025C_1v80"), 0.002)], &[row(MISS), row(SHARE)], false).unwrap();
        assert_eq!(j.stale, [MISS]);
    }
}
