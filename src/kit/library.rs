// ---------------------------------------------------------------------------
// library.rs             One library's kit inputs, read once a job
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::PathBuf;

use crate::kit::cells::cell_spec;
use crate::kit::corner::{Corner, Library, Process};
use crate::kit::header::LibertyHeader;
use crate::kit::lef::cell_areas;
use crate::kit::netlist::{load_cells, CellNetlist};
use crate::kit::{headers_and_corners, Kit, KitArcIndex, KitLiberty};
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
/// sample's cells, the model sections and the kit index of every arc at every
/// corner. Every stage of a job takes this value and none reopens a kit file.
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
        for file_corner in index_files {
            let liberty = KitLiberty::read(&kit.liberty_path(library, &file_corner))?;
            for cell in netlists.keys() {
                let spec = cell_spec(cell)?;
                for arc in &spec.arcs {
                    let timing_type = match arc.kind {
                        crate::kit::cells::ArcKind::Combinational => None,
                        kind => Some(kind.timing_type().to_string()),
                    };
                    let index =
                        liberty.arc_index(&library.cell_name(cell), &spec.output, &arc.related_pin, timing_type.as_deref())?;
                    indexes.insert((file_corner.clone(), cell.clone(), arc.related_pin.clone(), timing_type), index);
                }
            }
        }
        Ok(KitLibrary { library, headers, corners, netlists, missing, models, areas, verilog, verilog_path, indexes })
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
    fn index_from_the_shipped_corner_or_the_header_corner() {
        let corner = |library, process, vdd, temp| Corner { library, process, vdd, temp };
        assert_eq!(index_corner(&corner(Library::Hd, Process::Tt, 1.8, 100.0)), "tt_100C_1v80");
        assert_eq!(index_corner(&corner(Library::Hdll, Process::Tt, 1.8, 100.0)), "tt_025C_1v80");
        assert_eq!(index_corner(&corner(Library::Hd, Process::Ff, 1.95, -40.0)), "ff_n40C_1v95");
        assert_eq!(index_corner(&corner(Library::Hdll, Process::Ff, 1.95, -40.0)), "ff_100C_1v95");
        assert_eq!(index_corner(&corner(Library::Hd, Process::Ss, 1.44, 150.0)), "ss_n40C_1v44");
    }
}
