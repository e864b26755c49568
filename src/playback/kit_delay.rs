// ---------------------------------------------------------------------------
// kit_delay.rs           Fitted ramp delays against the kit's delay tables
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::fmt::Write as _;

use crate::fit::thevenin::RampModel;
use crate::kit::corner::{Corner, Library};
use crate::kit::library::KitLibrary;
use crate::measure::bench::Edge;
use crate::table::Table2;
use crate::{fail, Error, Result};

// ---------------------------------------------------------------------------
// Settings
// ---------------------------------------------------------------------------

/// the design's bound on the median delay error for plain netlists
pub const KIT_MEDIAN_BOUND: f64 = 0.25;

/// A model and its corner must name the same supply; the two come from the
/// same kit header, so only rounding may part them.
const SUPPLY_MATCH: f64 = 1e-9;

// ---------------------------------------------------------------------------
// Kit tables
// ---------------------------------------------------------------------------

/// Kit cell_rise (`rises`) and cell_fall tables of one library, over input
/// slew (x) and load (y), by corner, cell (short name) and related pin. None
/// where the kit ships no Liberty of the corner.
pub trait KitDelays {
    fn library(&self) -> Library;
    fn kit_delay(&self, corner: &Corner, cell: &str, related_pin: &str, rises: bool) -> Result<Option<&Table2>>;
}

impl KitDelays for KitLibrary {
    fn library(&self) -> Library {
        self.library
    }

    fn kit_delay(&self, corner: &Corner, cell: &str, related_pin: &str, rises: bool) -> Result<Option<&Table2>> {
        KitLibrary::kit_delay(self, corner, cell, related_pin, rises)
    }
}

// ---------------------------------------------------------------------------
// Compared points
// ---------------------------------------------------------------------------

/// One ramp delay against the kit at one slew and kit load.
#[derive(Clone, Debug, PartialEq)]
pub struct KitPoint {
    pub library: Library,
    pub corner: String,
    /// short name, as in `inv_2`
    pub cell: String,
    pub related_pin: String,
    pub pin: String,
    /// output edge
    pub edge: Edge,
    /// input table slew, s
    pub slew: f64,
    /// kit index load, F
    pub load: f64,
    pub kit_delay: f64,
    pub ramp_delay: f64,
    /// (ramp - kit) / kit
    pub error: f64,
    /// ramp parameters taken at the nearest fitted load
    pub held: bool,
}

impl KitPoint {
    /// as in `inv_2 A to Y rise`
    pub fn arc_label(&self) -> String {
        format!("{} {} to {} {}", self.cell, self.related_pin, self.pin, self.edge.name())
    }
}

/// (model - kit) / kit of two finite delays, the kit's not zero
pub fn error_share(ramp_delay: f64, kit_delay: f64) -> Result<f64> {
    if !(ramp_delay.is_finite() && kit_delay.is_finite()) {
        fail!("ramp delay {ramp_delay:e} s against kit delay {kit_delay:e} s: a delay is not finite");
    }
    if kit_delay == 0.0 {
        fail!("ramp delay {ramp_delay:e} s against a kit delay of zero, which gives no error share");
    }
    Ok((ramp_delay - kit_delay) / kit_delay)
}

/// Every point of one ramp model at a corner, or none where the kit ships no
/// Liberty there. A kit load outside the fitted loads takes the parameters of
/// the nearest fitted load, and the closed form still takes the kit load.
pub fn compare_model(kit: &dyn KitDelays, corner: &Corner, model: &RampModel) -> Result<Option<Vec<KitPoint>>> {
    let library = corner.library;
    let what = format!("{} {} {} {}", library.short(), corner.name(), model.cell, model.label());
    if kit.library() != library {
        fail!("{what}: kit tables of {} given", kit.library().short());
    }
    let Some(cell) = model.cell.strip_prefix(library.prefix()) else {
        fail!("{what}: the cell is not of library {}", library.short());
    };
    if model.temperature != corner.temp || (model.vdd - corner.vdd).abs() > SUPPLY_MATCH {
        fail!("{what}: model at {} C and {} V, corner at {} C and {} V", model.temperature, model.vdd, corner.temp, corner.vdd);
    }
    let rises = model.edge == Edge::Rise;
    let Some(table) = kit.kit_delay(corner, cell, &model.related_pin, rises).map_err(|e| e.context(&what))? else {
        return Ok(None);
    };

    // fitted span and kit slew span
    let loads = model.table.loads();
    let (least_load, greatest_load) = (loads[0], loads[loads.len() - 1]);
    let (least_slew, greatest_slew) = (table.x[0], table.x[table.x.len() - 1]);
    let mut points = Vec::new();
    for &slew in model.table.slews() {
        if !(slew >= least_slew && slew <= greatest_slew) {
            fail!("{what}: fitted slew {slew:e} s lies outside the kit slews {least_slew:e} to {greatest_slew:e} s");
        }
        for &load in &table.y {
            let fitted_load = load.clamp(least_load, greatest_load);
            let ramp = model.table.at(fitted_load, slew).map_err(|e| e.context(&what))?;
            let at = |e: Error| e.context(format!("{what} at slew {slew:e} s into {load:e} F"));
            let ramp_delay = ramp.delay(load).map_err(at)?;
            let kit_delay = table.at(slew, load).map_err(at)?;
            let error = error_share(ramp_delay, kit_delay).map_err(at)?;
            points.push(KitPoint {
                library,
                corner: corner.name(),
                cell: cell.to_string(),
                related_pin: model.related_pin.clone(),
                pin: model.pin.clone(),
                edge: model.edge,
                slew,
                load,
                kit_delay,
                ramp_delay,
                error,
                held: fitted_load != load,
            });
        }
    }
    Ok(Some(points))
}

// ---------------------------------------------------------------------------
// Medians
// ---------------------------------------------------------------------------

/// median of finite values, the mean of the middle two for an even count
pub fn median(values: &[f64]) -> Result<f64> {
    if values.is_empty() {
        fail!("no values to take a median of");
    }
    if values.iter().any(|v| !v.is_finite()) {
        fail!("a value of the median is not finite");
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Ok(if sorted.len() % 2 == 1 { sorted[middle] } else { 0.5 * (sorted[middle - 1] + sorted[middle]) })
}

/// Every compared point of one library and corner.
#[derive(Clone, Debug, PartialEq)]
pub struct CornerComparison {
    pub library: Library,
    pub corner: String,
    pub points: Vec<KitPoint>,
}

impl CornerComparison {
    pub fn cells(&self) -> usize {
        self.points.iter().map(|p| p.cell.as_str()).collect::<BTreeSet<_>>().len()
    }

    pub fn held(&self) -> usize {
        self.points.iter().filter(|p| p.held).count()
    }

    /// median of |error| over every point
    pub fn median(&self) -> Result<f64> {
        let magnitudes: Vec<f64> = self.points.iter().map(|p| p.error.abs()).collect();
        median(&magnitudes).map_err(|e| e.context(format!("{} {} kit ramp delay", self.library.short(), self.corner)))
    }

    /// the point of greatest |error|, the first of equals
    pub fn worst(&self) -> Result<&KitPoint> {
        let mut worst: Option<&KitPoint> = None;
        for point in &self.points {
            if !point.error.is_finite() {
                fail!("{} {} {}: error share is not finite", self.library.short(), self.corner, point.arc_label());
            }
            if worst.is_none_or(|w| point.error.abs() > w.error.abs()) {
                worst = Some(point);
            }
        }
        match worst {
            Some(point) => Ok(point),
            None => fail!("{} {}: no kit ramp delay point compared", self.library.short(), self.corner),
        }
    }
}

/// The comparison of a job: each library and corner compared, and those where
/// the kit ships no Liberty.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct KitComparison {
    pub compared: Vec<CornerComparison>,
    pub not_compared: Vec<(Library, String)>,
}

impl KitComparison {
    /// Compares every ramp model of one library and corner.
    pub fn add_corner(&mut self, kit: &dyn KitDelays, corner: &Corner, models: &[RampModel]) -> Result<()> {
        let (library, name) = (corner.library, corner.name());
        let seen = self.compared.iter().any(|c| c.library == library && c.corner == name)
            || self.not_compared.iter().any(|(l, c)| *l == library && *c == name);
        if seen {
            fail!("{} {name}: kit ramp delay compared twice", library.short());
        }
        if models.is_empty() {
            fail!("{} {name}: no ramp model to compare with the kit", library.short());
        }
        let mut points = Vec::new();
        let mut shipped = BTreeSet::new();
        for model in models {
            let found = compare_model(kit, corner, model)?;
            shipped.insert(found.is_some());
            points.extend(found.into_iter().flatten());
        }
        match (shipped.contains(&true), shipped.contains(&false)) {
            (true, false) => self.compared.push(CornerComparison { library, corner: name, points }),
            (false, true) => self.not_compared.push((library, name)),
            _ => fail!("{} {name}: the kit gives delay tables for some ramp models and no Liberty for others", library.short()),
        }
        Ok(())
    }
}

// ---------------------------------------------------------------------------
// Gate
// ---------------------------------------------------------------------------

/// Every median within KIT_MEDIAN_BOUND, or an error naming each library and
/// corner past it. A comparison of no corner, or a corner without a median,
/// fails.
pub fn check_kit_medians(comparison: &KitComparison) -> Result<()> {
    if comparison.compared.is_empty() && comparison.not_compared.is_empty() {
        fail!("kit ramp delay: no library and corner was compared");
    }
    let mut past = Vec::new();
    for row in &comparison.compared {
        let median = row.median()?;
        if !(median <= KIT_MEDIAN_BOUND) {
            past.push(format!("{} {} median {:.2} %", row.library.short(), row.corner, 100.0 * median));
        }
    }
    if !past.is_empty() {
        fail!("kit ramp delay past the {:.0} % median bound: {}", 100.0 * KIT_MEDIAN_BOUND, past.join(", "));
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

/// run report section "Kit ramp delay", one row a library and corner
pub fn write_kit_comparison(report: &mut String, comparison: &KitComparison) {
    writeln!(report, "## Kit ramp delay\n").unwrap();
    if !comparison.compared.is_empty() {
        writeln!(
            report,
            "The delay of each fitted Thevenin ramp into a lumped capacitor, input 50 % to output 50 %, is compared with the \
             kit's cell_rise or cell_fall table of its arc and output edge at each index load of the kit table and each input \
             slew of the fit, at each corner where the kit ships a Liberty. The error is the ramp delay less the kit delay, \
             over the kit delay. The median of its magnitude over every cell, arc, edge, slew and load of a library and \
             corner is held to the design's {:.0} % bound for plain netlists, and a median past it fails the job. A kit load \
             outside the fitted loads takes the ramp parameters of the nearest fitted load, with the kit load as the \
             capacitor, and the held column counts those points.\n",
            100.0 * KIT_MEDIAN_BOUND
        )
        .unwrap();
        writeln!(report, "| Library | Corner | Cells | Points | Held | Median (%) | Worst (%) | At | Bound |\n|---|---|---|---|---|---|---|---|---|")
            .unwrap();
        for row in &comparison.compared {
            let median = row.median();
            let (median_text, bound) = match median {
                Ok(m) if m <= KIT_MEDIAN_BOUND => (format!("{:.2}", 100.0 * m), "met"),
                Ok(m) => (format!("{:.2}", 100.0 * m), "missed"),
                Err(_) => ("none".to_string(), "not judged"),
            };
            let (worst, at) = match row.worst() {
                Ok(p) => (
                    format!("{:+.2}", 100.0 * p.error),
                    format!("{}, {:.1} ps, {:.2} fF", p.arc_label(), 1e12 * p.slew, 1e15 * p.load),
                ),
                Err(_) => ("none".to_string(), "none".to_string()),
            };
            writeln!(
                report,
                "| {} | {} | {} | {} | {} | {median_text} | {worst} | {at} | {bound} |",
                row.library.short(),
                row.corner,
                row.cells(),
                row.points.len(),
                row.held()
            )
            .unwrap();
        }
        writeln!(report).unwrap();
    } else {
        writeln!(report, "No corner of this run is one where the kit ships a Liberty, so no ramp delay was compared.\n").unwrap();
    }
    if comparison.not_compared.is_empty() {
        writeln!(report, "The kit ships a Liberty at each corner of this run.\n").unwrap();
    } else {
        let names: Vec<String> = comparison.not_compared.iter().map(|(l, c)| format!("{} {c}", l.short())).collect();
        writeln!(report, "The kit ships no Liberty at {}, so the ramps there are not compared.\n", names.join(", ")).unwrap();
    }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;

    use crate::fit::thevenin::RampTable;
    use crate::kit::corner::Process;

    const PS: f64 = 1e-12;
    const FF: f64 = 1e-15;

    /// made-up kit tables by corner name, cell, related pin and edge
    struct MadeUpKit {
        library: Library,
        tables: BTreeMap<(String, String, String, bool), Table2>,
    }

    impl KitDelays for MadeUpKit {
        fn library(&self) -> Library {
            self.library
        }

        fn kit_delay(&self, corner: &Corner, cell: &str, related_pin: &str, rises: bool) -> Result<Option<&Table2>> {
            if !corner.kit_ships() {
                return Ok(None);
            }
            match self.tables.get(&(corner.name(), cell.to_string(), related_pin.to_string(), rises)) {
                Some(table) => Ok(Some(table)),
                None => fail!("no kit table for {cell} {related_pin} rises {rises} at {}", corner.name()),
            }
        }
    }

    fn tt() -> Corner {
        Corner { library: Library::Hd, process: Process::Tt, vdd: 1.8, temp: 25.0 }
    }

    fn constant(loads: &[f64], slews: &[f64], value: f64) -> Table2 {
        Table2::new(loads.to_vec(), slews.to_vec(), vec![vec![value; slews.len()]; loads.len()]).unwrap()
    }

    /// ramp of inv_2 at tt, parameters flat over 5 to 1600 fF and two slews
    fn model(edge: Edge, t0: f64, dt: f64, r_th: f64) -> RampModel {
        let (loads, slews) = ([5.0 * FF, 1600.0 * FF], [20.0 * PS, 200.0 * PS]);
        let table = RampTable {
            t0: constant(&loads, &slews, t0),
            dt: constant(&loads, &slews, dt),
            r_th: constant(&loads, &slews, r_th),
            rms: constant(&loads, &slews, 0.0),
        };
        RampModel {
            cell: "sky130_fd_sc_hd__inv_2".into(),
            pin: "Y".into(),
            related_pin: "A".into(),
            edge,
            temperature: 25.0,
            vdd: 1.8,
            table,
        }
    }

    /// Kit delay of a base at a slew and load, bilinear so that the table
    /// gives it exactly: base (1 + slew / 1 ns) (1 + load / 1000 fF).
    fn kit_value(base: f64, slew: f64, load: f64) -> f64 {
        base * (1.0 + slew / 1e-9) * (1.0 + load / (1000.0 * FF))
    }

    /// kit tables of inv_2 at tt over 10 to 500 ps and 1, 100 and 2000 fF, rise and fall apart
    fn kit(rise: f64, fall: f64) -> MadeUpKit {
        let (slews, loads) = ([10.0 * PS, 500.0 * PS], [1.0 * FF, 100.0 * FF, 2000.0 * FF]);
        let mut tables = BTreeMap::new();
        for (rises, base) in [(true, rise), (false, fall)] {
            let values = slews.iter().map(|&s| loads.iter().map(|&l| kit_value(base, s, l)).collect()).collect();
            let table = Table2::new(slews.to_vec(), loads.to_vec(), values).unwrap();
            tables.insert(("tt_025C_1v80".to_string(), "inv_2".to_string(), "A".to_string(), rises), table);
        }
        MadeUpKit { library: Library::Hd, tables }
    }

    fn point(corner: &str, error: f64) -> KitPoint {
        KitPoint {
            library: Library::Hd,
            corner: corner.into(),
            cell: "inv_2".into(),
            related_pin: "A".into(),
            pin: "Y".into(),
            edge: Edge::Rise,
            slew: 20.0 * PS,
            load: 100.0 * FF,
            kit_delay: 100.0 * PS,
            ramp_delay: 100.0 * PS * (1.0 + error),
            error,
            held: false,
        }
    }

    fn row(corner: &str, errors: &[f64]) -> CornerComparison {
        CornerComparison { library: Library::Hd, corner: corner.into(), points: errors.iter().map(|&e| point(corner, e)).collect() }
    }

    #[test]
    fn median_of_odd_and_even_counts_in_any_order() {
        for values in [[1.0, 2.0, 3.0], [3.0, 2.0, 1.0], [2.0, 3.0, 1.0]] {
            assert_eq!(median(&values).unwrap(), 2.0, "{values:?}");
        }
        for values in [[1.0, 2.0, 3.0, 10.0], [10.0, 3.0, 2.0, 1.0], [3.0, 10.0, 1.0, 2.0]] {
            assert_eq!(median(&values).unwrap(), 2.5, "{values:?}");
        }
        assert_eq!(median(&[0.4]).unwrap(), 0.4);
        assert!(median(&[]).is_err());
        assert!(median(&[0.1, f64::NAN, 0.2]).is_err());
        assert!(median(&[0.1, f64::INFINITY]).is_err());
    }

    #[test]
    fn median_takes_magnitudes_and_worst_the_largest_in_both_orders() {
        let forward = row("tt_025C_1v80", &[0.1, -0.5, 0.3]);
        assert!((forward.median().unwrap() - 0.3).abs() < 1e-15);
        assert_eq!(forward.worst().unwrap().error, -0.5);
        let backward = row("tt_025C_1v80", &[0.3, -0.5, 0.1]);
        assert_eq!(backward.worst().unwrap().error, -0.5);
        let (a, b) = (row("tt_025C_1v80", &[0.2, 0.4]), row("tt_025C_1v80", &[0.4, 0.2]));
        assert_eq!((a.worst().unwrap().error, b.worst().unwrap().error), (0.4, 0.4));
        assert!(row("tt_025C_1v80", &[]).worst().is_err());
    }

    #[test]
    fn gate_just_past_and_just_inside() {
        let gate = |rows: Vec<CornerComparison>| check_kit_medians(&KitComparison { compared: rows, not_compared: vec![] });
        assert!(gate(vec![row("tt_025C_1v80", &[0.2499])]).is_ok());
        assert!(gate(vec![row("tt_025C_1v80", &[-0.2499, 0.2499, 0.2])]).is_ok());
        let error = gate(vec![row("tt_025C_1v80", &[0.2501])]).unwrap_err();
        assert!(error.message.contains("hd tt_025C_1v80 median 25.01 %"), "{error}");
        let error = gate(vec![row("tt_025C_1v80", &[-0.2501])]).unwrap_err();
        assert!(error.message.contains("hd tt_025C_1v80"), "{error}");

        // each row past is named, one inside is not, in both orders
        for rows in [
            vec![row("tt_025C_1v80", &[0.30]), row("ss_n40C_1v44", &[0.2499]), row("ff_100C_1v95", &[0.2501])],
            vec![row("ff_100C_1v95", &[0.2501]), row("ss_n40C_1v44", &[0.2499]), row("tt_025C_1v80", &[0.30])],
        ] {
            let message = gate(rows).unwrap_err().message;
            assert!(message.contains("hd tt_025C_1v80 median 30.00 %") && message.contains("hd ff_100C_1v95 median 25.01 %"), "{message}");
            assert!(!message.contains("ss_n40C_1v44"), "{message}");
        }
    }

    #[test]
    fn empty_or_garbled_comparisons_fail() {
        assert!(check_kit_medians(&KitComparison::default()).is_err());
        let empty_row = KitComparison { compared: vec![row("tt_025C_1v80", &[])], not_compared: vec![] };
        assert!(check_kit_medians(&empty_row).is_err());
        let nan_row = KitComparison { compared: vec![row("tt_025C_1v80", &[0.1, f64::NAN, 0.1])], not_compared: vec![] };
        assert!(check_kit_medians(&nan_row).is_err());
        let mut comparison = KitComparison::default();
        assert!(comparison.add_corner(&kit(100.0 * PS, 50.0 * PS), &tt(), &[]).is_err());
    }

    #[test]
    fn nan_delays_fail() {
        assert!(error_share(f64::NAN, 100.0 * PS).is_err());
        assert!(error_share(100.0 * PS, f64::NAN).is_err());
        assert!(error_share(100.0 * PS, 0.0).is_err());
        assert!((error_share(150.0 * PS, 100.0 * PS).unwrap() - 0.5).abs() < 1e-12);

        // a NaN ramp parameter, put past the table's own check
        let mut broken = model(Edge::Rise, 10.0 * PS, 100.0 * PS, 1e3);
        broken.table.t0.values[0][0] = f64::NAN;
        let mut comparison = KitComparison::default();
        assert!(comparison.add_corner(&kit(100.0 * PS, 50.0 * PS), &tt(), &[broken]).is_err());
    }

    #[test]
    fn missing_kit_table_at_a_shipped_corner_fails() {
        let mut made_up = kit(100.0 * PS, 50.0 * PS);
        made_up.tables.retain(|key, _| key.3);
        let mut comparison = KitComparison::default();
        assert!(comparison.add_corner(&made_up, &tt(), &[model(Edge::Rise, 10.0 * PS, 100.0 * PS, 1e3)]).is_ok());
        let mut comparison = KitComparison::default();
        let error = comparison.add_corner(&made_up, &tt(), &[model(Edge::Fall, 10.0 * PS, 100.0 * PS, 1e3)]).unwrap_err();
        assert!(error.message.contains("tt_025C_1v80") && error.message.contains("A to Y fall"), "{error}");
    }

    #[test]
    fn hand_check_of_one_point() {
        // r_th 1 kohm into the kit's 100 fF gives tau = dt = 100 ps, so the 50 %
        // crossing is t0 + dt (1 + ln(2 (1 - 1/e))) = 10 + 123.447 = 133.447 ps.
        let (t0, dt) = (10.0 * PS, 100.0 * PS);
        let expected = t0 + dt * (1.0 + (2.0 * (1.0 - (-1.0f64).exp())).ln());
        // cell_rise at 200 ps and 100 fF is 100 ps times 1.2 times 1.1, 132 ps, an error of +1.0964 %
        let (rise_base, fall_base) = (100.0 * PS, 50.0 * PS);
        let mut comparison = KitComparison::default();
        let models = [model(Edge::Rise, t0, dt, 1e3), model(Edge::Fall, t0, dt, 0.0)];
        comparison.add_corner(&kit(rise_base, fall_base), &tt(), &models).unwrap();
        let row = &comparison.compared[0];

        // two edges, two fitted slews, three kit loads
        assert_eq!((row.points.len(), row.cells(), row.held()), (12, 1, 8));
        let rise = row.points.iter().find(|p| p.edge == Edge::Rise && p.load == 100.0 * FF && p.slew == 200.0 * PS).unwrap();
        assert!((rise.ramp_delay - expected).abs() < 1e-16, "{:e} against {expected:e}", rise.ramp_delay);
        assert!((rise.kit_delay - 132.0 * PS).abs() < 1e-16, "{:e}", rise.kit_delay);
        assert!((rise.error - (expected - 132.0 * PS) / (132.0 * PS)).abs() < 1e-9, "{}", rise.error);
        assert!((rise.error - 0.0109637).abs() < 1e-6, "{}", rise.error);
        assert!(!rise.held);

        // with no resistance the fall delay is t0 + dt / 2 at every load, against cell_fall
        for fall in row.points.iter().filter(|p| p.edge == Edge::Fall) {
            let kit_fall = kit_value(fall_base, fall.slew, fall.load);
            assert!((fall.ramp_delay - 60.0 * PS).abs() < 1e-16, "{:e}", fall.ramp_delay);
            assert!((fall.kit_delay - kit_fall).abs() < 1e-16, "{:e} against {kit_fall:e}", fall.kit_delay);
            assert!((fall.error - (60.0 * PS - kit_fall) / kit_fall).abs() < 1e-9, "{}", fall.error);
        }
    }

    #[test]
    fn held_parameters_at_the_nearest_fitted_load() {
        // t0 grows from 10 ps at 5 fF to 50 ps at 1600 fF; no resistance, dt 100 ps
        let mut ramp = model(Edge::Rise, 0.0, 100.0 * PS, 0.0);
        ramp.table.t0 = Table2::new(vec![5.0 * FF, 1600.0 * FF], vec![20.0 * PS, 200.0 * PS], vec![vec![10.0 * PS; 2], vec![50.0 * PS; 2]]).unwrap();
        let points = compare_model(&kit(100.0 * PS, 50.0 * PS), &tt(), &ramp).unwrap().unwrap();
        let at = |load: f64| points.iter().find(|p| p.load == load && p.slew == 20.0 * PS).unwrap();
        // 1 fF holds 5 fF's 10 ps; 2000 fF holds 1600 fF's 50 ps; 100 fF lies inside
        assert!(at(1.0 * FF).held && (at(1.0 * FF).ramp_delay - 60.0 * PS).abs() < 1e-16);
        assert!(at(2000.0 * FF).held && (at(2000.0 * FF).ramp_delay - 100.0 * PS).abs() < 1e-16);
        let inside = 10.0 * PS + 40.0 * PS * (95.0 / 1595.0) + 50.0 * PS;
        assert!(!at(100.0 * FF).held && (at(100.0 * FF).ramp_delay - inside).abs() < 1e-16);

        // the kit load, not the held one, is the capacitor: 1 kohm into 1 fF and into 5 fF differ
        let resistive = model(Edge::Rise, 10.0 * PS, 100.0 * PS, 1e3);
        let points = compare_model(&kit(100.0 * PS, 50.0 * PS), &tt(), &resistive).unwrap().unwrap();
        let small = points.iter().find(|p| p.load == 1.0 * FF).unwrap();
        let expected = crate::fit::thevenin::Ramp { t0: 10.0 * PS, dt: 100.0 * PS, r_th: 1e3 }.delay(1.0 * FF).unwrap();
        assert_eq!(small.ramp_delay, expected);
    }

    #[test]
    fn slews_outside_the_kit_axis_and_wrong_corners_fail() {
        let made_up = kit(100.0 * PS, 50.0 * PS);
        let mut ramp = model(Edge::Rise, 10.0 * PS, 100.0 * PS, 1e3);
        for slews in [vec![5.0 * PS, 200.0 * PS], vec![20.0 * PS, 500.0 * PS + 1e-18]] {
            for table in [&mut ramp.table.t0, &mut ramp.table.dt, &mut ramp.table.r_th, &mut ramp.table.rms] {
                table.y = slews.clone();
            }
            let error = compare_model(&made_up, &tt(), &ramp).unwrap_err();
            assert!(error.message.contains("outside the kit slews"), "{error}");
        }
        let ramp = model(Edge::Rise, 10.0 * PS, 100.0 * PS, 1e3);
        assert!(compare_model(&made_up, &Corner { temp: 100.0, ..tt() }, &ramp).is_err());
        assert!(compare_model(&made_up, &Corner { library: Library::Hdll, ..tt() }, &ramp).is_err());
        let hdll_cell = RampModel { cell: "sky130_fd_sc_hdll__inv_2".into(), ..ramp.clone() };
        assert!(compare_model(&made_up, &tt(), &hdll_cell).is_err());
    }

    #[test]
    fn corners_the_kit_does_not_ship_are_named() {
        let made_up = kit(100.0 * PS, 50.0 * PS);
        let hot = Corner { temp: 150.0, ..tt() };
        let ramp = |temperature| RampModel { temperature, ..model(Edge::Rise, 10.0 * PS, 100.0 * PS, 1e3) };
        let mut comparison = KitComparison::default();
        comparison.add_corner(&made_up, &tt(), &[ramp(25.0)]).unwrap();
        comparison.add_corner(&made_up, &hot, &[ramp(150.0)]).unwrap();
        assert!(comparison.add_corner(&made_up, &tt(), &[ramp(25.0)]).is_err());
        assert_eq!(comparison.not_compared, [(Library::Hd, "tt_150C_1v80".to_string())]);
        check_kit_medians(&comparison).unwrap_err();

        // a run of unshipped corners alone passes and names them
        let unshipped = KitComparison { compared: vec![], not_compared: comparison.not_compared.clone() };
        check_kit_medians(&unshipped).unwrap();

        let mut report = String::new();
        write_kit_comparison(&mut report, &comparison);
        assert!(report.starts_with("## Kit ramp delay\n\nThe delay of each fitted Thevenin ramp"), "{report}");
        assert!(report.contains("| hd | tt_025C_1v80 | 1 | 6 | 4 | "), "{report}");
        // 1 kohm into 2000 fF is a 2 ns time constant behind a 100 ps ramp
        assert!(report.contains("| 44.74 | +372.71 | inv_2 A to Y rise, ") && report.contains(" ps, 2000.00 fF | missed |"), "{report}");
        assert!(report.contains("The kit ships no Liberty at hd tt_150C_1v80, so the ramps there are not compared."), "{report}");
    }

    #[test]
    fn report_rows_meet_or_miss_the_bound() {
        let comparison = KitComparison { compared: vec![row("tt_025C_1v80", &[0.2499]), row("ss_n40C_1v44", &[0.2501])], not_compared: vec![] };
        let mut report = String::new();
        write_kit_comparison(&mut report, &comparison);
        assert!(report.contains("| hd | tt_025C_1v80 | 1 | 1 | 0 | 24.99 | +24.99 | inv_2 A to Y rise, 20.0 ps, 100.00 fF | met |"), "{report}");
        assert!(report.contains("| hd | ss_n40C_1v44 | 1 | 1 | 0 | 25.01 | +25.01 | inv_2 A to Y rise, 20.0 ps, 100.00 fF | missed |"), "{report}");
        assert!(report.ends_with("The kit ships a Liberty at each corner of this run.\n\n"), "{report}");
        let mut none = String::new();
        write_kit_comparison(&mut none, &KitComparison { compared: vec![], not_compared: vec![(Library::Hdll, "ff_n40C_1v95".into())] });
        assert!(none.contains("no ramp delay was compared") && none.contains("hdll ff_n40C_1v95"), "{none}");
    }
}
