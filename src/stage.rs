// ---------------------------------------------------------------------------
// stage.rs               Staging folder of a job, published in one step
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::fmt::Write as _;
use std::fs;
use std::os::unix::fs::symlink;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicU64, Ordering};
use std::time::{SystemTime, UNIX_EPOCH};

use crate::error::IoPath;
use crate::spice::stop;
use crate::{fail, Error, Result};

/// seen through build/current
pub const OUTPUTS: [&str; 4] = ["lib", "models", "reports", "tables"];

/// record of a set's outputs, at its root
pub const RECORD: &str = "outputs.toml";

/// folder of the reports of jobs that carried outputs come from
pub const CARRIED_REPORTS: &str = "reports/carried";

/// A job writes under build/stage/ID/. Publishing renames that folder to
/// build/published/ID/ and then swaps the link build/current to it, so readers
/// of build/lib, build/tables and build/reports see one set or the last.
pub struct Stage {
    pub id: String,
    pub root: PathBuf,
    build: PathBuf,
    published: bool,
    /// held while the job lives, so a later job can tell a stale stage from a live one
    owner: fs::File,
    owner_path: PathBuf,
}

// ---------------------------------------------------------------------------
// Recorded outputs
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Liberty,
    Tables,
    Report,
    Subcircuits,
}

impl Kind {
    pub fn name(&self) -> &'static str {
        match self {
            Kind::Liberty => "liberty",
            Kind::Tables => "tables",
            Kind::Report => "report",
            Kind::Subcircuits => "subcircuits",
        }
    }

    fn from_name(name: &str) -> Option<Kind> {
        [Kind::Liberty, Kind::Tables, Kind::Report, Kind::Subcircuits].into_iter().find(|kind| kind.name() == name)
    }
}

/// One output of a set: a Liberty file, the table folder of a cell at a
/// process, or a job's report, with the job that made it.
#[derive(Clone, Debug, PartialEq)]
pub struct Output {
    pub kind: Kind,
    /// below the set's root
    pub path: String,
    pub job: String,
    pub sample: String,
    pub library: String,
    /// program, ngspice and kit files of the library
    pub fingerprint: String,
    /// configuration and corner of a Liberty file
    pub config: String,
    pub corner: String,
    /// cells the job ran for a Liberty file, by full name
    pub cells: Vec<String>,
    /// cells of it that the pending list left out
    pub left_out: Vec<String>,
    /// pending rows it stands on
    pub rows: Vec<String>,
}

impl Output {
    pub fn new(kind: Kind, path: &str, job: &str, sample: &str) -> Output {
        Output {
            kind,
            path: path.to_string(),
            job: job.to_string(),
            sample: sample.to_string(),
            library: String::new(),
            fingerprint: String::new(),
            config: String::new(),
            corner: String::new(),
            cells: Vec::new(),
            left_out: Vec::new(),
            rows: Vec::new(),
        }
    }

    /// the output or a file inside its folder
    fn covers(&self, file: &str) -> bool {
        file == self.path || file.strip_prefix(&self.path).is_some_and(|rest| rest.starts_with('/'))
    }
}

pub fn write_record(path: &Path, outputs: &[Output]) -> Result<()> {
    let mut list = Vec::new();
    for output in outputs {
        let mut table = toml::Table::new();
        table.insert("kind".into(), output.kind.name().into());
        for (key, value) in [
            ("path", &output.path),
            ("job", &output.job),
            ("sample", &output.sample),
            ("library", &output.library),
            ("fingerprint", &output.fingerprint),
            ("config", &output.config),
            ("corner", &output.corner),
        ] {
            table.insert(key.into(), value.as_str().into());
        }
        for (key, values) in [("cells", &output.cells), ("left_out", &output.left_out), ("rows", &output.rows)] {
            table.insert(key.into(), toml::Value::Array(values.iter().map(|v| v.as_str().into()).collect()));
        }
        list.push(toml::Value::Table(table));
    }
    let mut record = toml::Table::new();
    record.insert("output".into(), toml::Value::Array(list));
    let text = toml::to_string(&record).map_err(|e| Error::new(format!("{}: {e}", path.display())))?;
    fs::write(path, text).at(path)
}

/// every field of every output, or an error naming the file
pub fn read_record(path: &Path) -> Result<Vec<Output>> {
    let garbled = |what: String| Error::new(format!("{}: {what}", path.display()));
    let text = fs::read_to_string(path).at(path)?;
    let record: toml::Table = text.parse().map_err(|e: toml::de::Error| garbled(e.to_string().trim_end().to_string()))?;
    let list = match record.get("output") {
        Some(toml::Value::Array(list)) => list,
        None => return Ok(Vec::new()),
        Some(_) => return Err(garbled("output is not a list of [[output]] tables".to_string())),
    };
    let mut outputs = Vec::new();
    for (index, entry) in list.iter().enumerate() {
        let at = format!("[[output]] {}", index + 1);
        let text = |key: &str| -> Result<String> {
            match entry.get(key) {
                Some(toml::Value::String(value)) => Ok(value.clone()),
                _ => Err(garbled(format!("{at} has no text {key}"))),
            }
        };
        let names = |key: &str| -> Result<Vec<String>> {
            match entry.get(key) {
                Some(toml::Value::Array(values)) => values
                    .iter()
                    .map(|v| v.as_str().map(str::to_string).ok_or_else(|| garbled(format!("{at}: {key} holds a value that is not text"))))
                    .collect(),
                _ => Err(garbled(format!("{at} has no list {key}"))),
            }
        };
        let kind = text("kind")?;
        let Some(kind) = Kind::from_name(&kind) else { return Err(garbled(format!("{at} has kind {kind}, not liberty, tables, report or subcircuits"))) };
        let path = text("path")?;
        if path.is_empty() || path.starts_with('/') || path.split('/').any(|part| part == ".." || part.is_empty()) {
            return Err(garbled(format!("{at} has path {path:?}, which is not a plain path below the set")));
        }
        outputs.push(Output {
            kind,
            path,
            job: text("job")?,
            sample: text("sample")?,
            library: text("library")?,
            fingerprint: text("fingerprint")?,
            config: text("config")?,
            corner: text("corner")?,
            cells: names("cells")?,
            left_out: names("left_out")?,
            rows: names("rows")?,
        });
    }
    Ok(outputs)
}

// ---------------------------------------------------------------------------
// Stage
// ---------------------------------------------------------------------------

fn job_id() -> String {
    static SERIAL: AtomicU64 = AtomicU64::new(0);
    let nanos = SystemTime::now().duration_since(UNIX_EPOCH).map(|d| d.as_nanos()).unwrap_or(0);
    format!("{}-{nanos}-{}", std::process::id(), SERIAL.fetch_add(1, Ordering::Relaxed))
}

/// path and job of an output of the last set that --replace dropped
pub type Dropped = (String, String);

/// what publishing did with the last set
#[derive(Debug)]
pub struct Published {
    pub target: PathBuf,
    /// outputs of the last set carried into this one
    pub carried: Vec<Output>,
    pub dropped: Vec<Dropped>,
    /// the section added to the job's report
    pub section: String,
}

impl Stage {
    pub fn new(build: &Path) -> Result<Stage> {
        let build = std::path::absolute(build).at(build)?;
        let folder = build.join("stage");
        fs::create_dir_all(&folder).at(&folder)?;
        remove_stale(&folder)?;
        let id = job_id();
        let owner_path = folder.join(format!("{id}.lock"));
        let owner = fs::File::create(&owner_path).at(&owner_path)?;
        owner.lock().at(&owner_path)?;
        let root = folder.join(&id);
        // removed on a stop
        stop::remove_on_stop(&root);
        stop::remove_on_stop(&owner_path);
        fs::create_dir_all(&root).at(&root)?;
        for name in OUTPUTS {
            fs::create_dir_all(root.join(name)).at(&root.join(name))?;
        }
        Ok(Stage { id, root, build, published: false, owner, owner_path })
    }

    pub fn path(&self, output: &str) -> PathBuf {
        self.root.join(output)
    }

    /// Publishes the staged set with the outputs of the last set that this job
    /// did not make, unless `replace`. `stale` gives the reason why an output
    /// of the last set can't be carried, if there is one. The publish lock
    /// keeps a second job from removing this set between its rename and the
    /// swap of `current`, and from publishing between the read of the last
    /// set and the swap.
    pub fn publish(mut self, outputs: Vec<Output>, replace: bool, stale: &mut dyn FnMut(&Output) -> Option<String>) -> Result<Published> {
        let lock_path = self.build.join("publish.lock");
        let lock = fs::File::create(&lock_path).at(&lock_path)?;
        lock.lock().at(&lock_path)?;

        for name in OUTPUTS {
            link_output(&self.build, name)?;
        }
        let mut outputs = outputs;
        let last = self.build.join("current");
        let (carried, dropped) = if last.exists() { self.carry(&last, &mut outputs, replace, stale)? } else { (Vec::new(), Vec::new()) };
        let section = carried_section(&carried, &dropped, replace);
        if let Some(report) = outputs.iter().find(|o| o.kind == Kind::Report && o.job == self.id) {
            let path = self.root.join(&report.path);
            let mut text = fs::read_to_string(&path).at(&path)?;
            text.push_str(&section);
            fs::write(&path, text).at(&path)?;
        }
        write_record(&self.root.join(RECORD), &outputs)?;

        let folder = self.build.join("published");
        fs::create_dir_all(&folder).at(&folder)?;
        let target = folder.join(&self.id);
        fs::rename(&self.root, &target).at(&target)?;
        self.published = true;
        stop::forget(&self.root);

        // atomic swap of `current`
        let current = self.build.join("current");
        let temporary = self.build.join(format!(".current.{}", self.id));
        let _ = fs::remove_file(&temporary);
        symlink(Path::new("published").join(&self.id), &temporary).at(&temporary)?;
        fs::rename(&temporary, &current).at(&current)?;

        // older sets are no longer reachable
        for entry in fs::read_dir(&folder).at(&folder)? {
            let entry = entry.at(&folder)?;
            if entry.file_name() != self.id.as_str() {
                fs::remove_dir_all(entry.path()).at(&entry.path())?;
            }
        }
        Ok(Published { target, carried, dropped, section })
    }

    /// Copies into the stage every output of the last set that this job did
    /// not make, with the report of each job it came from, and adds them to
    /// `outputs`. An output that can't be carried, a file no record names and
    /// a Liberty file rewritten without cells of the last set stop the job
    /// with all of them listed. With `replace` nothing is carried, and the
    /// outputs of the last set that this job did not make are returned.
    fn carry(
        &self,
        last: &Path,
        outputs: &mut Vec<Output>,
        replace: bool,
        stale: &mut dyn FnMut(&Output) -> Option<String>,
    ) -> Result<(Vec<Output>, Vec<Dropped>)> {
        let record = last.join(RECORD);
        let (old, recorded) = match read_record(&record) {
            Ok(old) => (old, true),
            Err(_) if replace || !record.exists() => (Vec::new(), false),
            Err(error) => return Err(error),
        };
        let mut files = Vec::new();
        for name in ["lib", "models", "tables"] {
            files_under(last, name, &mut files)?;
        }
        // files that neither the last record nor this job names, by Liberty file or table folder
        let mut unrecorded: Vec<String> = Vec::new();
        for file in files {
            if old.iter().any(|o| o.kind != Kind::Report && o.covers(&file)) || outputs.iter().any(|n| n.covers(&file)) {
                continue;
            }
            let parts: Vec<&str> = file.split('/').collect();
            let unit = if parts[0] == "tables" && parts.len() > 4 { parts[..4].join("/") } else { file.clone() };
            if !unrecorded.contains(&unit) {
                unrecorded.push(unit);
            }
        }

        if replace {
            let mut dropped: Vec<Dropped> = old
                .iter()
                .filter(|o| o.kind != Kind::Report && !outputs.iter().any(|n| n.path == o.path))
                .map(|o| (o.path.clone(), o.job.clone()))
                .collect();
            dropped.extend(unrecorded.into_iter().map(|file| (file, "unrecorded".to_string())));
            return Ok((Vec::new(), dropped));
        }

        let mut refusals = Vec::new();
        for file in unrecorded {
            let whose = if recorded { format!("the record {RECORD} of the last set names no output that holds it") } else { format!("the last set has no record {RECORD}") };
            refusals.push(format!("{file}: {whose}, so the job that made it is unknown"));
        }
        let mut carried = Vec::new();
        for output in old.iter().filter(|o| o.kind != Kind::Report) {
            let made_by = format!("job {} (sample {})", output.job, output.sample);
            if let Some(new) = outputs.iter().find(|n| n.path == output.path) {
                let lost: Vec<&str> = output.cells.iter().filter(|c| !new.cells.contains(c)).map(String::as_str).collect();
                if !lost.is_empty() {
                    refusals.push(format!("{}: holds {} from {made_by}, which this job did not run", output.path, lost.join(", ")));
                }
                continue;
            }
            if !last.join(&output.path).exists() {
                refusals.push(format!("{}: recorded for {made_by} but not in the last set", output.path));
            } else if let Some(reason) = stale(output) {
                refusals.push(format!("{}: made by {made_by}, {reason}", output.path));
            } else {
                carried.push(output.clone());
            }
        }

        // the report of each job carried from
        let jobs: BTreeSet<&str> = carried.iter().map(|o| o.job.as_str()).collect();
        let mut reports = Vec::new();
        for job in jobs {
            let found = old.iter().filter(|o| o.kind == Kind::Report && o.job == job && last.join(&o.path).is_file());
            let found: Vec<&Output> = found.collect();
            if found.is_empty() {
                refusals.push(format!("the report of job {job}, from which outputs would be carried, is not in the last set"));
            }
            reports.extend(found.into_iter().cloned());
        }
        if !refusals.is_empty() {
            fail!(
                "the published set holds outputs that this job would drop:\n  {}\nRun those cells and corners too (decks already run come from the cache), \
                 or pass --replace to publish this job's set alone",
                refusals.join("\n  ")
            );
        }

        for output in &carried {
            copy_tree(&last.join(&output.path), &self.root.join(&output.path))?;
        }
        for report in reports {
            let name = Path::new(&report.path).file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
            let path = format!("{CARRIED_REPORTS}/{}/{name}", report.job);
            copy_tree(&last.join(&report.path), &self.root.join(&path))?;
            outputs.push(Output { path, ..report });
        }
        outputs.extend(carried.iter().cloned());
        Ok((carried, Vec::new()))
    }
}

/// files below `last/name`, as paths below `last`
fn files_under(last: &Path, name: &str, found: &mut Vec<String>) -> Result<()> {
    let folder = last.join(name);
    let Ok(entries) = fs::read_dir(&folder) else { return Ok(()) };
    for entry in entries {
        let entry = entry.at(&folder)?;
        let relative = format!("{name}/{}", entry.file_name().to_string_lossy());
        if entry.file_type().at(&entry.path())?.is_dir() {
            files_under(last, &relative, found)?;
        } else {
            found.push(relative);
        }
    }
    Ok(())
}

/// a file, or a folder with everything in it
pub fn copy_tree(from: &Path, to: &Path) -> Result<()> {
    if let Some(parent) = to.parent() {
        fs::create_dir_all(parent).at(parent)?;
    }
    if fs::metadata(from).at(from)?.is_dir() {
        fs::create_dir_all(to).at(to)?;
        for entry in fs::read_dir(from).at(from)? {
            let entry = entry.at(from)?;
            copy_tree(&entry.path(), &to.join(entry.file_name()))?;
        }
        return Ok(());
    }
    fs::copy(from, to).at(to).map(|_| ())
}

/// report section on what the job carried or dropped
pub fn carried_section(carried: &[Output], dropped: &[Dropped], replace: bool) -> String {
    // the report above ends in a table
    let mut text = String::from("\n");
    if replace {
        writeln!(text, "## Replaced outputs\n").unwrap();
        if dropped.is_empty() {
            writeln!(text, "This job ran with `--replace`, and the last published set held no output that this job did not make.\n").unwrap();
            return text;
        }
        writeln!(text, "This job ran with `--replace`, so its set replaced the last published one whole. The outputs below were dropped.\n").unwrap();
        writeln!(text, "| Output | Job |\n|---|---|").unwrap();
        for (path, job) in dropped {
            writeln!(text, "| `{path}` | {job} |").unwrap();
        }
        writeln!(text).unwrap();
        return text;
    }
    writeln!(text, "## Carried outputs\n").unwrap();
    if carried.is_empty() {
        writeln!(text, "No output was carried from an earlier set, so every output below `lib/` and `tables/` was made by this job.\n").unwrap();
        return text;
    }
    writeln!(
        text,
        "The outputs below were not made by this job and are carried from the last published set. Each was made by the job \
         named, with the same swank program, ngspice and kit files as this job, and for a Liberty file the pending list still \
         leaves out the same cells and holds every row that the file stands on. The report of each such job is under \
         `{CARRIED_REPORTS}/`.\n"
    )
    .unwrap();
    writeln!(text, "| Output | Job | Sample |\n|---|---|---|").unwrap();
    for output in carried {
        writeln!(text, "| `{}` | {} | {} |", output.path, output.job, output.sample).unwrap();
    }
    writeln!(text).unwrap();
    text
}

/// build/NAME is a link to current/NAME; a folder left there by an older
/// layout is replaced.
fn link_output(build: &Path, name: &str) -> Result<()> {
    let path = build.join(name);
    let wanted = Path::new("current").join(name);
    match fs::symlink_metadata(&path) {
        Ok(meta) if meta.file_type().is_symlink() => {
            if fs::read_link(&path).at(&path)? == wanted {
                return Ok(());
            }
            fs::remove_file(&path).at(&path)?;
        }
        Ok(meta) if meta.is_dir() => fs::remove_dir_all(&path).at(&path)?,
        Ok(_) => fail!("{}: neither a folder nor a link, so it is left as it is", path.display()),
        Err(_) => {}
    }
    let temporary = build.join(format!(".{name}.link"));
    let _ = fs::remove_file(&temporary);
    symlink(&wanted, &temporary).at(&temporary)?;
    fs::rename(&temporary, &path).at(&path)
}

/// Stages whose job is gone: their lock file can be taken. A job killed
/// outright leaves its stage behind, and the next job on the folder removes it.
fn remove_stale(folder: &Path) -> Result<()> {
    for entry in fs::read_dir(folder).at(folder)? {
        let path = entry.at(folder)?.path();
        if path.extension().is_none_or(|e| e != "lock") {
            continue;
        }
        let Ok(file) = fs::File::open(&path) else { continue };
        if file.try_lock().is_ok() {
            let stage = path.with_extension("");
            if stage.exists() {
                fs::remove_dir_all(&stage).at(&stage)?;
            }
            fs::remove_file(&path).at(&path)?;
        }
    }
    Ok(())
}

impl Drop for Stage {
    fn drop(&mut self) {
        if !self.published {
            let _ = fs::remove_dir_all(&self.root);
        }
        let _ = self.owner.unlock();
        let _ = fs::remove_file(&self.owner_path);
        stop::forget(&self.root);
        stop::forget(&self.owner_path);
    }
}


#[cfg(test)]
mod tests {
    use super::*;

    const TYPICAL: &str = "lib/hd/sky130_fd_sc_hd__tt_025C_1v80.lib";
    const HOT: &str = "lib/hd/sky130_fd_sc_hd__ff_150C_1v95.lib";

    fn build(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join("swank-stage-tests").join(format!("{name}-{}", std::process::id()));
        let _ = fs::remove_dir_all(&dir);
        fs::create_dir_all(&dir).unwrap();
        dir
    }

    /// A stage holding each named output with `text` in it, and the job's
    /// report. A Liberty path ends in .lib and takes the cells given.
    fn staged(build: &Path, text: &str, paths: &[&str], cells: &[&str]) -> (Stage, Vec<Output>) {
        let stage = Stage::new(build).unwrap();
        let mut outputs = Vec::new();
        for path in paths.iter().chain(["reports/ci.md"].iter()) {
            let kind = if path.ends_with(".lib") {
                Kind::Liberty
            } else if path.starts_with("tables/") {
                Kind::Tables
            } else {
                Kind::Report
            };
            let file = if kind == Kind::Tables { stage.root.join(path).join("iv_high.csv") } else { stage.root.join(path) };
            fs::create_dir_all(file.parent().unwrap()).unwrap();
            fs::write(&file, format!("{path} {text}\n")).unwrap();
            let mut output = Output::new(kind, path, &stage.id, "ci");
            if kind != Kind::Report {
                output.library = "hd".to_string();
                output.fingerprint = "same program and kit".to_string();
            }
            if kind == Kind::Liberty {
                output.cells = cells.iter().map(|c| c.to_string()).collect();
            }
            outputs.push(output);
        }
        (stage, outputs)
    }

    fn publish(build: &Path, text: &str, paths: &[&str], cells: &[&str]) -> Result<Published> {
        let (stage, outputs) = staged(build, text, paths, cells);
        stage.publish(outputs, false, &mut |_| None)
    }

    fn read(build: &Path, path: &str) -> String {
        let file = build.join(path);
        let file = if file.is_dir() { file.join("iv_high.csv") } else { file };
        fs::read_to_string(&file).unwrap_or_else(|e| panic!("{}: {e}", file.display()))
    }

    fn current(build: &Path) -> PathBuf {
        fs::read_link(build.join("current")).unwrap()
    }

    fn entries_of(folder: &Path) -> Vec<String> {
        fs::read_dir(folder).unwrap().map(|e| e.unwrap().file_name().into_string().unwrap()).collect()
    }

    #[test]
    fn a_set_of_the_same_outputs_replaces_the_last() {
        let build = build("same");
        publish(&build, "first", &[TYPICAL, "tables/hd/tt/inv_2"], &["inv_2"]).unwrap();
        assert_eq!(read(&build, TYPICAL), format!("{TYPICAL} first\n"));
        let (second, outputs) = staged(&build, "second", &[TYPICAL, "tables/hd/tt/inv_2"], &["inv_2"]);
        // staged set not yet seen
        assert_eq!(read(&build, "tables/hd/tt/inv_2"), "tables/hd/tt/inv_2 first\n");
        let published = second.publish(outputs, false, &mut |_| None).unwrap();
        for path in [TYPICAL, "tables/hd/tt/inv_2"] {
            assert_eq!(read(&build, path), format!("{path} second\n"));
        }
        assert!(published.carried.is_empty());
        assert!(read(&build, "reports/ci.md").ends_with("## Carried outputs\n\nNo output was carried from an earlier set, so every output below `lib/` and `tables/` was made by this job.\n\n"));
        assert_eq!(entries_of(&build.join("published")).len(), 1);
        assert!(entries_of(&build.join("stage")).is_empty());
    }

    #[test]
    fn outputs_not_made_are_carried_with_their_job_and_report() {
        let build = build("carried");
        let wide = [TYPICAL, HOT, "tables/hd/tt/inv_2", "tables/hd/ff/inv_2"];
        let first = publish(&build, "first", &wide, &["inv_2"]).unwrap();
        let first_job = first.target.file_name().unwrap().to_string_lossy().into_owned();

        // the typical corner again: the hot corner and its tables come from the first job
        let second = publish(&build, "second", &[TYPICAL, "tables/hd/tt/inv_2"], &["inv_2"]).unwrap();
        let carried: Vec<(&str, &str)> = second.carried.iter().map(|o| (o.path.as_str(), o.job.as_str())).collect();
        assert_eq!(carried, [(HOT, first_job.as_str()), ("tables/hd/ff/inv_2", first_job.as_str())]);
        assert_eq!(read(&build, HOT), format!("{HOT} first\n"));
        assert_eq!(read(&build, "tables/hd/ff/inv_2"), "tables/hd/ff/inv_2 first\n");
        assert_eq!(read(&build, TYPICAL), format!("{TYPICAL} second\n"));
        assert!(read(&build, &format!("reports/carried/{first_job}/ci.md")).starts_with("reports/ci.md first\n\n## Carried outputs"));
        let report = read(&build, "reports/ci.md");
        assert!(report.contains(&format!("| `{HOT}` | {first_job} | ci |\n")), "{report}");

        // a third job keeps the first as the maker, and no report of the second
        let third = publish(&build, "third", &[TYPICAL, "tables/hd/tt/inv_2"], &["inv_2"]).unwrap();
        assert!(third.carried.iter().all(|o| o.job == first_job));
        assert_eq!(entries_of(&build.join("reports/carried")), [first_job.as_str()]);
        let record = read_record(&build.join("current").join(RECORD)).unwrap();
        let hot = record.iter().find(|o| o.path == HOT).unwrap();
        assert_eq!((hot.job.as_str(), hot.cells.as_slice()), (first_job.as_str(), &["inv_2".to_string()][..]));
        assert_eq!(entries_of(&build.join("published")).len(), 1);
    }

    #[test]
    fn a_rewritten_liberty_without_cells_of_the_last_set_is_refused() {
        let build = build("lost");
        publish(&build, "first", &[TYPICAL], &["inv_2", "buf_8", "nor2_1"]).unwrap();
        let before = current(&build);
        let error = publish(&build, "second", &[TYPICAL], &["nor2_1", "inv_2"]).unwrap_err().message;
        assert!(error.contains(&format!("{TYPICAL}: holds buf_8 from job")) && error.contains("--replace"), "{error}");
        assert!(!error.contains("inv_2") && !error.contains("nor2_1"), "{error}");
        assert_eq!(current(&build), before);
        assert!(entries_of(&build.join("stage")).is_empty());

        // the same cells in another order, or more, lose nothing
        publish(&build, "third", &[TYPICAL], &["nor2_1", "buf_8", "inv_2"]).unwrap();
        publish(&build, "fourth", &[TYPICAL], &["nor2_1", "buf_8", "inv_2", "clkbuf_4"]).unwrap();
        assert_eq!(read(&build, TYPICAL), format!("{TYPICAL} fourth\n"));
    }

    #[test]
    fn a_stale_output_is_refused_and_replace_drops_it() {
        let build = build("stale_output");
        let first = publish(&build, "first", &[TYPICAL, HOT], &["inv_2"]).unwrap();
        let first_job = first.target.file_name().unwrap().to_string_lossy().into_owned();
        let before = current(&build);
        let mut older = |output: &Output| (output.path == HOT).then(|| "from other kit files".to_string());
        let (stage, outputs) = staged(&build, "second", &[TYPICAL], &["inv_2"]);
        let error = stage.publish(outputs, false, &mut older).unwrap_err().message;
        assert!(error.contains(&format!("{HOT}: made by job {first_job} (sample ci), from other kit files")), "{error}");
        assert_eq!(current(&build), before);

        let (stage, outputs) = staged(&build, "third", &[TYPICAL], &["inv_2"]);
        let published = stage.publish(outputs, true, &mut older).unwrap();
        assert_eq!(published.dropped, [(HOT.to_string(), first_job.clone())]);
        assert!(!build.join(HOT).exists() && !build.join("reports/carried").exists());
        let report = read(&build, "reports/ci.md");
        assert!(report.contains("## Replaced outputs") && report.contains(&format!("| `{HOT}` | {first_job} |")), "{report}");
    }

    #[test]
    fn files_no_record_names_are_refused() {
        let build = build("unrecorded");
        publish(&build, "first", &[TYPICAL], &["inv_2"]).unwrap();
        fs::write(build.join("current/lib/hd/stray.lib"), "stray").unwrap();
        let error = publish(&build, "second", &[TYPICAL], &["inv_2"]).unwrap_err().message;
        assert!(error.contains("lib/hd/stray.lib: the record outputs.toml of the last set names no output that holds it"), "{error}");

        // a set published without a record, whose files this job rewrites but one
        fs::remove_file(build.join("current").join(RECORD)).unwrap();
        let error = publish(&build, "third", &[TYPICAL], &["inv_2"]).unwrap_err().message;
        assert!(error.contains("lib/hd/stray.lib: the last set has no record outputs.toml"), "{error}");
        assert!(!error.contains(TYPICAL), "{error}");
        let (stage, outputs) = staged(&build, "fourth", &[TYPICAL], &["inv_2"]);
        let published = stage.publish(outputs, true, &mut |_| None).unwrap();
        assert_eq!(published.dropped, [("lib/hd/stray.lib".to_string(), "unrecorded".to_string())]);

        // a table folder is named once
        let folder = build.join("current/tables/hd/ss/inv_2");
        fs::create_dir_all(&folder).unwrap();
        fs::write(folder.join("iv_high.csv"), "stray").unwrap();
        fs::write(folder.join("iv_low.csv"), "stray").unwrap();
        let error = publish(&build, "fifth", &[TYPICAL], &["inv_2"]).unwrap_err().message;
        assert_eq!(error.matches("tables/hd/ss/inv_2").count(), 1, "{error}");
        assert!(error.contains("tables/hd/ss/inv_2: the record outputs.toml of the last set names no output that holds it"), "{error}");
    }

    #[test]
    fn a_garbled_or_partial_record_fails_naming_it() {
        let build = build("garbled");
        publish(&build, "first", &[TYPICAL], &["inv_2"]).unwrap();
        let record = build.join("current").join(RECORD);
        let text = fs::read_to_string(&record).unwrap();
        assert_eq!(read_record(&record).unwrap().len(), 2);

        fs::write(&record, text.replacen("fingerprint = ", "fingerprints = ", 1)).unwrap();
        let error = publish(&build, "second", &[TYPICAL], &["inv_2"]).unwrap_err().message;
        assert!(error.contains("outputs.toml: [[output]] 1 has no text fingerprint"), "{error}");
        fs::write(&record, text.replacen(&format!("path = \"{TYPICAL}\""), "path = \"lib/../../x.lib\"", 1)).unwrap();
        assert!(read_record(&record).unwrap_err().message.contains("not a plain path below the set"));
        fs::write(&record, "[[output]\n").unwrap();
        assert!(read_record(&record).unwrap_err().message.contains("outputs.toml"));
    }

    #[test]
    fn dropped_stage_leaves_nothing_and_keeps_the_last_set() {
        let build = build("dropped");
        publish(&build, "first", &[TYPICAL], &["inv_2"]).unwrap();
        drop(staged(&build, "failed", &[TYPICAL], &["inv_2"]));
        assert!(entries_of(&build.join("stage")).is_empty());
        assert_eq!(read(&build, TYPICAL), format!("{TYPICAL} first\n"));
    }

    #[test]
    fn stale_stage_is_removed_and_a_live_one_kept() {
        let build = build("stale");
        let live = Stage::new(&build).unwrap();
        // stage of a killed job
        let stale = build.join("stage").join("1-2-3");
        fs::create_dir_all(&stale).unwrap();
        fs::write(build.join("stage").join("1-2-3.lock"), "").unwrap();
        let next = Stage::new(&build).unwrap();
        assert!(!stale.exists() && !build.join("stage/1-2-3.lock").exists());
        assert!(live.root.exists() && next.root.exists());
        drop((live, next));
        assert!(entries_of(&build.join("stage")).is_empty());
    }

    #[test]
    fn older_layout_folder_is_replaced_by_the_link() {
        let build = build("older");
        fs::create_dir_all(build.join("lib/hd")).unwrap();
        fs::write(build.join("lib/hd/old.lib"), "old").unwrap();
        publish(&build, "new", &[TYPICAL], &["inv_2"]).unwrap();
        assert!(fs::symlink_metadata(build.join("lib")).unwrap().file_type().is_symlink());
        assert_eq!(read(&build, TYPICAL), format!("{TYPICAL} new\n"));
    }

    #[test]
    fn a_file_in_place_of_an_output_fails_naming_it() {
        let build = build("file");
        fs::write(build.join("tables"), "not a folder").unwrap();
        let error = publish(&build, "new", &[TYPICAL], &["inv_2"]).unwrap_err();
        assert!(error.message.contains("tables"), "{error}");
        assert!(!build.join("current").exists());
        assert!(entries_of(&build.join("stage")).is_empty());
    }
}
