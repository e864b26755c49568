// ---------------------------------------------------------------------------
// library.rs             One library's kit inputs, read once a job
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::PathBuf;

use crate::kit::cells::{cell_spec, ArcKind};
use crate::kit::corner::{shipped, Corner, Library, Process};
use crate::kit::header::LibertyHeader;
use crate::kit::lef::cell_areas;
use crate::kit::netlist::{load_cells, CellNetlist};
use crate::kit::{headers_and_corners, Kit, KitArcIndex, KitLiberty};
use crate::table::Table2;
use crate::{fail, Error, Result};

/// one process's model section
#[derive(Clone, Debug, PartialEq)]
pub struct Models {
    /// the section as deck lines
    pub lines: String,
    /// every file the section reads
    pub files: Vec<PathBuf>,
}

/// Headers of the three processes, the corners they give, the netlists of the
/// sample's cells, the model sections, the kit index of every arc at every
/// corner and the kit delay tables of every combinational arc at every corner
/// the kit ships. Every stage of a job takes this value and none reopens a kit
/// file.
#[derive(Clone, Debug)]
pub struct KitLibrary {
    pub library: Library,
    pub headers: BTreeMap<Process, LibertyHeader>,
    pub corners: Vec<Corner>,
    pub netlists: BTreeMap<String, CellNetlist>,
    /// cells the library lacks, with the reason
    pub missing: Vec<(String, String)>,
    pub models: BTreeMap<Process, Models>,
    /// cell areas from the LEF, um2
    pub areas: BTreeMap<String, f64>,
    /// the kit's Verilog cell models and their file
    pub verilog: String,
    pub verilog_path: PathBuf,
    /// by index file corner, cell, related pin and timing type
    indexes: BTreeMap<(String, String, String, Option<String>), KitArcIndex>,
    /// Kit cell_rise (true) and cell_fall tables by shipped corner, cell and
    /// related pin, read only to be compared with.
    delays: BTreeMap<(String, String, String, bool), Table2>,
}

impl KitLibrary {
    /// Each kit file is read once. A missing cell is listed, never replaced;
    /// any other failure fails the read.
    pub fn read(kit: &Kit, library: Library, cells: &[&str]) -> Result<KitLibrary> {
        let (headers, corners) = headers_and_corners(kit, library)?;
        let mut models = BTreeMap::new();
        for process in Process::all() {
            models.insert(process, Models { lines: kit.model_lines(process)?, files: kit.model_files(process)? });
        }

        let (netlists, missing) = load_cells(kit, library, cells)?;
        let present: Vec<&str> = netlists.keys().map(String::as_str).collect();
        let areas = cell_areas(kit, library, &present)?;
        let verilog_path = kit.verilog_path(library);
        let verilog = std::fs::read_to_string(&verilog_path).map_err(|e| Error::new(format!("{}: {e}", verilog_path.display())))?;

        // each index file once, for every arc of every present cell
        let mut index_files: Vec<String> = corners.iter().map(|c| index_corner(c)).collect();
        index_files.sort();
        index_files.dedup();
        let mut indexes = BTreeMap::new();
        let mut delays = BTreeMap::new();
        for file_corner in index_files {
            let liberty = KitLiberty::read(&kit.liberty_path(library, &file_corner))?;
            let ships = shipped(library).contains(&file_corner.as_str());
            for cell in netlists.keys() {
                let spec = cell_spec(cell)?;
                let kit_cell = liberty.cell(&library.cell_name(cell))?;
                for arc in &spec.arcs {
                    let timing_type = match arc.kind {
                        ArcKind::Combinational => None,
                        kind => Some(kind.timing_type().to_string()),
                    };
                    let index = kit_cell.arc_index(&spec.output, &arc.related_pin, timing_type.as_deref())?;
                    indexes.insert((file_corner.clone(), cell.clone(), arc.related_pin.clone(), timing_type), index);

                    // kit delays for the ramp comparison
                    if ships && arc.kind == ArcKind::Combinational {
                        for (rises, table_name) in [(true, "cell_rise"), (false, "cell_fall")] {
                            let table = kit_cell.table(&spec.output, &arc.related_pin, None, table_name)?;
                            delays.insert((file_corner.clone(), cell.clone(), arc.related_pin.clone(), rises), table);
                        }
                    }
                }
            }
        }
        Ok(KitLibrary { library, headers, corners, netlists, missing, models, areas, verilog, verilog_path, indexes, delays })
    }

    /// present cells in the order asked
    pub fn present(&self, cells: &[&str]) -> Vec<String> {
        cells.iter().filter(|c| self.netlists.contains_key(**c)).map(|c| c.to_string()).collect()
    }

    pub fn header(&self, process: Process) -> Result<&LibertyHeader> {
        match self.headers.get(&process) {
            Some(header) => Ok(header),
            None => fail!("{}: no kit header read for process {}", self.library.short(), process.name()),
        }
    }

    pub fn models(&self, process: Process) -> Result<&Models> {
        match self.models.get(&process) {
            Some(models) => Ok(models),
            None => fail!("{}: no model section read for process {}", self.library.short(), process.name()),
        }
    }

    pub fn netlist(&self, cell: &str) -> Result<&CellNetlist> {
        match self.netlists.get(cell) {
            Some(netlist) => Ok(netlist),
            None => fail!("{}: cell {cell} was not read from the kit netlist", self.library.short()),
        }
    }

    pub fn area(&self, cell: &str) -> Result<f64> {
        match self.areas.get(cell) {
            Some(&area) => Ok(area),
            None => fail!("{}: no LEF area read for cell {cell}", self.library.short()),
        }
    }

    /// corner by its kit name
    pub fn corner(&self, name: &str) -> Result<Corner> {
        match self.corners.iter().find(|c| c.name() == name) {
            Some(corner) => Ok(*corner),
            None => {
                let names: Vec<String> = self.corners.iter().map(Corner::name).collect();
                fail!("{}: no corner {name} (corners: {})", self.library.short(), names.join(", "))
            }
        }
    }

    /// The kit index of an arc at a corner, from the kit's Liberty of that
    /// corner or of its process's header corner where the kit ships none.
    pub fn arc_index(&self, corner: &Corner, cell: &str, related_pin: &str, timing_type: Option<&str>) -> Result<&KitArcIndex> {
        let key = (index_corner(corner), cell.to_string(), related_pin.to_string(), timing_type.map(str::to_string));
        match self.indexes.get(&key) {
            Some(index) => Ok(index),
            None => fail!("{}: no kit index read for {cell} from {related_pin} at {}", self.library.short(), corner.name()),
        }
    }

    /// The kit's cell_rise (`rises`) or cell_fall table of a combinational
    /// arc, over input slew (x) and load (y). None where the kit ships no
    /// Liberty of the corner, and an error where it ships one but the table
    /// was not read.
    pub fn kit_delay(&self, corner: &Corner, cell: &str, related_pin: &str, rises: bool) -> Result<Option<&Table2>> {
        if corner.library != self.library {
            fail!("{}: kit delay asked for a corner of {}", self.library.short(), corner.library.short());
        }
        if !corner.kit_ships() {
            return Ok(None);
        }
        let key = (corner.name(), cell.to_string(), related_pin.to_string(), rises);
        match self.delays.get(&key) {
            Some(table) => Ok(Some(table)),
            None => {
                let table_name = if rises { "cell_rise" } else { "cell_fall" };
                fail!(
                    "{}: no kit {table_name} read for {cell} from {related_pin} at {}, which the kit ships",
                    self.library.short(),
                    corner.name()
                )
            }
        }
    }
}

/// kit Liberty corner that gives a corner's index
pub fn index_corner(corner: &Corner) -> String {
    if corner.kit_ships() {
        corner.name()
    } else {
        corner.process.header_corner().to_string()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit() -> Kit {
        Kit::from_env().expect("the kit must be installed under $PDK_ROOT")
    }

    #[test]
    fn fourteen_corners_and_listed_missing_cells() {
        for library in Library::all() {
            let read = KitLibrary::read(&kit(), library, &["inv_2", "inv_999", "ebufn_2"]).unwrap();
            assert_eq!(read.corners.len(), 14);
            assert_eq!(read.present(&["ebufn_2", "inv_999", "inv_2"]), ["ebufn_2", "inv_2"]);
            assert_eq!(read.missing.len(), 1);
            assert!(read.missing[0].1.contains(&library.cell_name("inv_999")), "{}", read.missing[0].1);
            assert!(read.netlist("inv_999").is_err());
            let ss = read.corner("ss_n40C_1v44").unwrap();
            assert_eq!((ss.process, ss.vdd), (Process::Ss, 1.44));
            assert!(read.corner("ss_n40C_1v80").is_err());
            // three-state arcs are told apart by timing type
            let enable = read.arc_index(&ss, "ebufn_2", "TE_B", Some("three_state_enable")).unwrap();
            assert!(!enable.slews.is_empty() && !enable.loads.is_empty());
            assert!(read.arc_index(&ss, "ebufn_2", "TE_B", None).is_err());
        }
    }

    #[test]
    fn kit_delays_at_shipped_corners_only() {
        let kit = kit();
        for library in Library::all() {
            let read = KitLibrary::read(&kit, library, &["inv_2", "nand2_4", "ebufn_2"]).unwrap();
            let mut compared = Vec::new();
            for corner in &read.corners {
                let rise = read.kit_delay(corner, "inv_2", "A", true).unwrap();
                let fall = read.kit_delay(corner, "inv_2", "A", false).unwrap();
                let (Some(rise), Some(fall)) = (rise, fall) else {
                    assert!(!corner.kit_ships() && rise.is_none() && fall.is_none(), "{}", corner.name());
                    continue;
                };
                compared.push(corner.name());

                // the tables of the kit file, rise and fall apart
                let liberty = KitLiberty::read(&kit.liberty_path(library, &corner.name())).unwrap();
                let cell = library.cell_name("inv_2");
                assert_eq!(rise, &liberty.table(&cell, "Y", "A", None, "cell_rise").unwrap());
                assert_eq!(fall, &liberty.table(&cell, "Y", "A", None, "cell_fall").unwrap());
                assert_ne!(rise.values, fall.values);
                for pin in ["A", "B"] {
                    assert!(read.kit_delay(corner, "nand2_4", pin, false).unwrap().is_some());
                }
                assert!(read.kit_delay(corner, "ebufn_2", "A", true).unwrap().is_some());

                // not read: a three-state arc, an unknown pin or cell
                assert!(read.kit_delay(corner, "ebufn_2", "TE_B", true).is_err());
                assert!(read.kit_delay(corner, "inv_2", "B", true).is_err());
                assert!(read.kit_delay(corner, "buf_8", "A", true).is_err());
            }
            let mut expected: Vec<String> = shipped(library).iter().map(|name| name.to_string()).collect();
            compared.sort();
            expected.sort();
            assert_eq!(compared, expected, "{library:?}");

            // a corner of the other library
            let other_library = if library == Library::Hd { Library::Hdll } else { Library::Hd };
            let other = Corner { library: other_library, ..read.corner("tt_025C_1v80").unwrap() };
            assert!(read.kit_delay(&other, "inv_2", "A", true).is_err());
        }
    }

    #[test]
    fn index_from_the_shipped_corner_or_the_header_corner() {
        let corner = |library, process, vdd, temp| Corner { library, process, vdd, temp };
        assert_eq!(index_corner(&corner(Library::Hd, Process::Tt, 1.8, 100.0)), "tt_100C_1v80");
        assert_eq!(index_corner(&corner(Library::Hdll, Process::Tt, 1.8, 100.0)), "tt_025C_1v80");
        assert_eq!(index_corner(&corner(Library::Hd, Process::Ff, 1.95, -40.0)), "ff_n40C_1v95");
        assert_eq!(index_corner(&corner(Library::Hdll, Process::Ff, 1.95, -40.0)), "ff_100C_1v95");
        assert_eq!(index_corner(&corner(Library::Hd, Process::Ss, 1.44, 150.0)), "ss_n40C_1v44");
    }
}
