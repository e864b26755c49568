// ---------------------------------------------------------------------------
// runner.rs              ngspice batch runs on a worker pool, cached
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fs;
use std::io::{ErrorKind, Read};
use std::path::{Path, PathBuf};
use std::process::{Command, ExitStatus, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::{Duration, Instant};

use rayon::prelude::*;

use crate::spice::cache::{self, Cache, Entry};
use crate::spice::deck::Deck;
use crate::spice::progress::{self, Counts, Finished, Growing, Progress};
use crate::spice::stop::{self, Ended};
use crate::{fail, Error, Result};

// ---------------------------------------------------------------------------
// ngspice setup
// ---------------------------------------------------------------------------

pub const SPICEINIT: &str = "\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
";

/// where a pattern may match
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Place {
    Start,
    Within,
}

/// ngspice lines that fail a run
pub const ERROR_PATTERNS: &[(Place, &str)] = &[
    (Place::Start,  "Error"),
    (Place::Start,  "ERROR"),
    (Place::Start,  "error:"),
    (Place::Within, "Timestep too small"),
    (Place::Within, "simulation(s) aborted"),
    (Place::Within, "Simulation interrupted"),
    (Place::Within, "no simulations run"),
    (Place::Within, "no such command"),
    (Place::Within, "Unable to open"),
    (Place::Within, "Too few parameters"),
    (Place::Within, "Too many parameters"),
    (Place::Within, "is not a valid"),
    (Place::Within, "Undefined parameter"),
    (Place::Within, "Cannot compute substitute"),
    (Place::Within, "singular matrix"),
    (Place::Within, "could not find"),
    (Place::Within, "can't find"),
    (Place::Within, "unknown subckt"),
    (Place::Within, "unknown parameter"),
    (Place::Within, "is not available or has zero length"),
    (Place::Within, "failed!"),
    (Place::Within, "fatal error"),
];

pub fn error_line(line: &str) -> Option<&'static str> {
    let trimmed = line.trim();
    ERROR_PATTERNS.iter().find_map(|(place, pattern)| {
        let hit = match place {
            Place::Start => trimmed.starts_with(pattern),
            Place::Within => trimmed.contains(pattern),
        };
        hit.then_some(*pattern)
    })
}

/// first ngspice-NN line
pub fn version_line(output: &str) -> Result<String> {
    for line in output.lines() {
        if let Some(at) = line.find("ngspice-") {
            if line[at + 8..].chars().next().is_some_and(|c| c.is_ascii_digit()) {
                return Ok(line.trim().to_string());
            }
        }
    }
    let first = output.lines().find(|line| !line.trim().is_empty()).unwrap_or("").trim();
    fail!("printed no ngspice-NN version line; its first line is {first:?}")
}

/// Refuse any release but 45: the start-up file, error lines and measure
/// output are those of that release.
pub fn check_version(line: &str) -> Result<()> {
    let major: String = line
        .split("ngspice-")
        .nth(1)
        .map(|rest| rest.chars().take_while(char::is_ascii_digit).collect())
        .unwrap_or_default();
    if major != "45" {
        fail!("{line:?} is not ngspice 45");
    }
    Ok(())
}

fn in_file(path: &Path, error: std::io::Error) -> Error {
    Error::new(format!("{}: {error}", path.display()))
}

fn find_program(name: &str) -> Option<PathBuf> {
    let path = std::env::var_os("PATH")?;
    std::env::split_paths(&path).map(|dir| dir.join(name)).find(|candidate| candidate.is_file())
}

// ---------------------------------------------------------------------------
// Figures
// ---------------------------------------------------------------------------

/// Take the first token after `=` as the value, since ngspice adds `targ=` and
/// `trig=` text after it; names compare in lower case, as ngspice prints them.
pub fn parse_figures(log: &str, figures: &[String]) -> Result<BTreeMap<String, f64>> {
    let mut found: BTreeMap<String, f64> = BTreeMap::new();
    for line in log.lines() {
        let Some((name, rest)) = line.split_once('=') else { continue };
        let name = name.trim().to_ascii_lowercase();
        if !figures.contains(&name) {
            continue;
        }
        let token = rest.split_whitespace().next().unwrap_or("");
        let value = match token.parse::<f64>() {
            Ok(value) if value.is_finite() => value,
            _ => fail!("figure {name}: value {token:?} in line {:?} is not a finite number", line.trim()),
        };
        if found.insert(name.clone(), value).is_some() {
            fail!("figure {name} printed twice");
        }
    }
    let missing: Vec<&str> = figures.iter().filter(|f| !found.contains_key(*f)).map(String::as_str).collect();
    if !missing.is_empty() {
        fail!("figures never printed: {}", missing.join(", "));
    }
    Ok(found)
}

/// one figure of a run, by name
pub fn figure(figures: &BTreeMap<String, f64>, name: &str) -> Result<f64> {
    match figures.get(name) {
        Some(value) => Ok(*value),
        None => fail!("figure {name} is missing"),
    }
}

/// sign of a read start-up file
pub const STARTUP_NOTE: &str = "Compatibility modes selected: hs a";

pub fn check_log(log: &str) -> Result<()> {
    for line in log.lines() {
        if let Some(pattern) = error_line(line) {
            fail!("ngspice error ({pattern}): {}", line.trim());
        }
    }
    // without the start-up file the kit models run in another compatibility mode and give other currents
    if !log.lines().any(|line| line.trim().trim_start_matches("Note: ") == STARTUP_NOTE) {
        fail!("ngspice did not read the runner's .spiceinit: the log lacks '{STARTUP_NOTE}'");
    }
    Ok(())
}

/// any warning line, for decks that must load cleanly
pub fn check_warnings(log: &str) -> Result<()> {
    match log.lines().find(|line| line.to_ascii_lowercase().contains("warning")) {
        Some(line) => fail!("ngspice warning in a deck that must load cleanly: {}", line.trim()),
        None => Ok(()),
    }
}

// ---------------------------------------------------------------------------
// Run folders
// ---------------------------------------------------------------------------

/// Held locked for the runner's life, so that other runners on the build
/// folder leave its run folder alone.
pub const OWNER_LOCK: &str = "owner.lock";

/// Held while run folders are made, swept or removed, so that no runner sees
/// another's folder before its owner lock is taken.
fn lock_runs(runs: &Path) -> Result<fs::File> {
    let path = runs.join(".lock");
    let file = fs::OpenOptions::new()
        .create(true)
        .truncate(false)
        .write(true)
        .open(&path)
        .map_err(|e| in_file(&path, e))?;
    file.lock().map_err(|e| in_file(&path, e))?;
    Ok(file)
}

fn remove_folder(folder: &Path) -> Result<()> {
    match fs::remove_dir_all(folder) {
        Err(e) if e.kind() != ErrorKind::NotFound => Err(in_file(folder, e)),
        _ => Ok(()),
    }
}

/// A folder whose owner lock can be taken, or that has none (half removed, or
/// made before owner locks), is stale; `failed` holds copies and stays.
fn remove_stale_folders(runs: &Path) -> Result<()> {
    for entry in fs::read_dir(runs).map_err(|e| in_file(runs, e))? {
        let entry = entry.map_err(|e| in_file(runs, e))?;
        let folder = entry.path();
        if entry.file_name() == "failed" || !entry.file_type().map_err(|e| in_file(&folder, e))?.is_dir() {
            continue;
        }
        let lock_path = folder.join(OWNER_LOCK);
        let stale = match fs::File::open(&lock_path) {
            Ok(owner) => match owner.try_lock() {
                Ok(()) => true,
                Err(fs::TryLockError::WouldBlock) => false,
                Err(fs::TryLockError::Error(e)) => return Err(in_file(&lock_path, e)),
            },
            Err(e) if e.kind() == ErrorKind::NotFound => true,
            Err(e) => return Err(in_file(&lock_path, e)),
        };
        if stale {
            remove_folder(&folder)?;
        }
    }
    Ok(())
}

/// locked folder with start-up file
fn make_run_folder(runs: &Path) -> Result<(PathBuf, fs::File)> {
    static SERIAL: AtomicUsize = AtomicUsize::new(0);
    let folder = loop {
        let folder = runs.join(format!("{}-{}", std::process::id(), SERIAL.fetch_add(1, Ordering::SeqCst)));
        match fs::create_dir(&folder) {
            Ok(()) => break folder,
            Err(e) if e.kind() == ErrorKind::AlreadyExists => continue,
            Err(e) => return Err(in_file(&folder, e)),
        }
    };
    let lock_path = folder.join(OWNER_LOCK);
    let owner = fs::File::create(&lock_path).map_err(|e| in_file(&lock_path, e))?;
    owner.lock().map_err(|e| in_file(&lock_path, e))?;
    let init_dir = folder.join("spiceinit");
    fs::create_dir(&init_dir).map_err(|e| in_file(&init_dir, e))?;
    let init_file = init_dir.join(".spiceinit");
    fs::write(&init_file, SPICEINIT).map_err(|e| in_file(&init_file, e))?;
    Ok((folder, owner))
}

// ---------------------------------------------------------------------------
// Runner
// ---------------------------------------------------------------------------

/// An ngspice run this long has hung, as the longest deck of a full run (a
/// sweep deck of five temperatures) takes under 20 s on 8 workers.
pub const TIME_LIMIT: Duration = Duration::from_secs(30 * 60);

#[derive(Debug, Clone, PartialEq)]
pub struct Outcome {
    pub figures: BTreeMap<String, f64>,
    /// stored seconds on a cache hit
    pub ngspice_seconds: f64,
    pub from_cache: bool,
    /// in `run`, look-up included
    pub wall_seconds: f64,
    /// none on a cache hit
    pub run_folder: Option<PathBuf>,
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct RunStats {
    pub decks: usize,
    pub ngspice_runs: usize,
    pub cache_hits: usize,
    /// summed over ngspice processes
    pub ngspice_seconds: f64,
    /// summed over every deck's `run`
    pub wall_seconds: f64,
}

/// own run folder, shared cache
pub struct Runner {
    pub build_dir: PathBuf,
    pub workers: usize,
    pub version_line: String,
    /// an ngspice run past it is ended and fails
    pub time_limit: Duration,
    ngspice: PathBuf,
    stdbuf: Option<PathBuf>,
    folder: PathBuf,
    _owner: fs::File,
    failed_copies: AtomicUsize,
    cache: Cache,
    pool: rayon::ThreadPool,
    progress: Progress,
    decks: AtomicUsize,
    ngspice_runs: AtomicUsize,
    cache_hits: AtomicUsize,
    seconds: Mutex<(f64, f64)>,
}

impl Runner {
    pub fn new(build_dir: &Path, workers: usize) -> Result<Runner> {
        let Some(ngspice) = find_program("ngspice") else { fail!("ngspice not found on PATH") };
        Runner::with_ngspice(build_dir, workers, &ngspice)
    }

    pub fn with_ngspice(build_dir: &Path, workers: usize, ngspice: &Path) -> Result<Runner> {
        if workers == 0 {
            fail!("runner needs at least one worker");
        }
        let version_line = read_version(ngspice).map_err(|e| e.context(format!("ngspice {} -v", ngspice.display())))?;

        // absolute, as ngspice runs inside a worker folder and would miss a relative SPICE_USERINIT_DIR
        let build_dir = &std::path::absolute(build_dir).map_err(|e| in_file(build_dir, e))?;
        let cache = Cache::new(&build_dir.join("cache"))?;
        let pool = rayon::ThreadPoolBuilder::new()
            .num_threads(workers)
            .build()
            .map_err(|e| Error::new(format!("worker pool: {e}")))?;
        let runs = build_dir.join("runs");
        fs::create_dir_all(&runs).map_err(|e| in_file(&runs, e))?;
        let guard = lock_runs(&runs)?;
        remove_stale_folders(&runs)?;
        let (folder, owner) = make_run_folder(&runs)?;
        stop::remove_on_stop(&folder);
        drop(guard);

        Ok(Runner {
            build_dir: build_dir.to_path_buf(),
            workers,
            version_line,
            time_limit: TIME_LIMIT,
            ngspice: ngspice.to_path_buf(),
            stdbuf: find_program("stdbuf"),
            folder,
            _owner: owner,
            failed_copies: AtomicUsize::new(0),
            cache,
            pool,
            progress: Progress::new(workers),
            decks: AtomicUsize::new(0),
            ngspice_runs: AtomicUsize::new(0),
            cache_hits: AtomicUsize::new(0),
            seconds: Mutex::new((0.0, 0.0)),
        })
    }

    /// own folder under build/runs
    pub fn folder(&self) -> &Path {
        &self.folder
    }

    /// adds to the progress total
    pub fn expect(&self, decks: usize) {
        self.progress.expect(decks);
    }

    pub fn progress(&self) -> Counts {
        self.progress.counts()
    }

    /// held while its holder may still add decks
    pub fn growing(&self) -> Growing<'_> {
        self.progress.growing()
    }

    pub fn stats(&self) -> RunStats {
        let (ngspice_seconds, wall_seconds) = *self.seconds.lock().unwrap();
        RunStats {
            decks: self.decks.load(Ordering::SeqCst),
            ngspice_runs: self.ngspice_runs.load(Ordering::SeqCst),
            cache_hits: self.cache_hits.load(Ordering::SeqCst),
            ngspice_seconds,
            wall_seconds,
        }
    }

    /// Every run goes through the pool, so the worker index names one run
    /// folder that no other run uses at the same time.
    pub fn run(&self, deck: &Deck) -> Result<Outcome> {
        self.pool.install(|| self.run_here(deck))
    }

    pub fn run_all(&self, decks: &[Deck]) -> Vec<Result<Outcome>> {
        self.pool.install(|| decks.par_iter().with_max_len(1).map(|deck| self.run_here(deck)).collect())
    }

    fn run_here(&self, deck: &Deck) -> Result<Outcome> {
        let start = Instant::now();
        self.decks.fetch_add(1, Ordering::SeqCst);
        let mut ran = None;
        let result = self.run_deck(deck, &mut ran).map_err(|e| e.context(format!("deck {}", deck.name)));
        let wall_seconds = start.elapsed().as_secs_f64();
        self.seconds.lock().unwrap().1 += wall_seconds;
        self.progress.finished(match (&result, ran) {
            (Ok(outcome), _) if outcome.from_cache => Finished::Cached,
            (Ok(outcome), _) => Finished::Ran { ngspice_seconds: outcome.ngspice_seconds },
            (Err(_), ngspice_seconds) => Finished::Failed { ngspice_seconds },
        });
        result.map(|outcome| Outcome { wall_seconds, ..outcome })
    }

    /// `ran` gets the ngspice seconds
    fn run_deck(&self, deck: &Deck, ran: &mut Option<f64>) -> Result<Outcome> {
        deck.check()?;
        let key = cache::key(&deck.text, &deck.includes, &self.version_line)?;
        if let Some(entry) = self.cache.load(&key, &deck.figures) {
            self.cache_hits.fetch_add(1, Ordering::SeqCst);
            let figures = deck.figures.iter().map(|f| (f.clone(), entry.figures[f])).collect();
            return Ok(Outcome {
                figures,
                ngspice_seconds: entry.ngspice_seconds,
                from_cache: true,
                wall_seconds: 0.0,
                run_folder: None,
            });
        }

        let worker = rayon::current_thread_index().unwrap_or(0);
        let folder = self.folder.join(format!("worker-{worker}"));
        remove_folder(&folder)?;
        // not create_dir_all: a run folder removed under the runner is never made again
        fs::create_dir(&folder).map_err(|e| in_file(&folder, e))?;
        let deck_path = folder.join("deck.sp");
        fs::write(&deck_path, &deck.text).map_err(|e| in_file(&deck_path, e))?;
        let log_path = folder.join("ngspice.log");
        let log = fs::File::create(&log_path).map_err(|e| in_file(&log_path, e))?;

        let mut command = match &self.stdbuf {
            Some(stdbuf) => {
                let mut command = Command::new(stdbuf);
                command.arg("-oL").arg(&self.ngspice);
                command
            }
            None => Command::new(&self.ngspice),
        };
        command
            .arg("-b")
            .arg("deck.sp")
            .current_dir(&folder)
            .env("SPICE_USERINIT_DIR", self.folder.join("spiceinit"))
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::null())
            .stdout(log.try_clone().map_err(|e| in_file(&log_path, e))?)
            .stderr(log);

        let start = Instant::now();
        let running = stop::spawn(&mut command).map_err(|e| e.context(format!("ngspice {}", self.ngspice.display())))?;
        self.ngspice_runs.fetch_add(1, Ordering::SeqCst);
        let ended = running.wait_within(self.time_limit)?;
        let ngspice_seconds = start.elapsed().as_secs_f64();
        self.seconds.lock().unwrap().0 += ngspice_seconds;
        *ran = Some(ngspice_seconds);
        if stop::stopping() {
            fail!("ngspice ended by the stop of the job");
        }
        let status = match ended {
            Ended::Exited(status) => status,
            Ended::TimedOut => {
                let kept = self.keep_failed(&folder, &key)?;
                let limit = progress::duration(self.time_limit.as_secs_f64());
                fail!("log {}: ngspice ran past its {limit} limit and was ended", kept.join("ngspice.log").display());
            }
        };

        let text = String::from_utf8_lossy(&fs::read(&log_path).map_err(|e| in_file(&log_path, e))?).into_owned();
        let strict = deck.text.lines().any(|line| line.trim() == crate::spice::deck::STRICT_MARK);
        let checked = judge_log(status, &text, &deck.figures).and_then(|figures| if strict { check_warnings(&text).map(|()| figures) } else { Ok(figures) });
        let figures = match checked {
            Ok(figures) => figures,
            Err(error) => {
                let kept = self.keep_failed(&folder, &key)?;
                return Err(error.context(format!("log {}", kept.join("ngspice.log").display())));
            }
        };

        self.cache.store(&Entry {
            key,
            deck: deck.name.clone(),
            figures: figures.clone(),
            ngspice_seconds,
        })?;
        Ok(Outcome { figures, ngspice_seconds, from_cache: false, wall_seconds: 0.0, run_folder: Some(folder) })
    }

    /// The worker folder is cleared by the worker's next deck, so a failed
    /// run's deck and log are copied out under the run's key. The copy is
    /// made in the run folder and renamed into place, so that no process
    /// leaves a half copy under `failed`.
    fn keep_failed(&self, folder: &Path, key: &str) -> Result<PathBuf> {
        let failed = self.build_dir.join("runs").join("failed");
        fs::create_dir_all(&failed).map_err(|e| in_file(&failed, e))?;
        let kept = failed.join(&key[..16]);
        let serial = self.failed_copies.fetch_add(1, Ordering::SeqCst);
        let copy = self.folder.join(format!("failed-{serial}"));
        fs::create_dir(&copy).map_err(|e| in_file(&copy, e))?;
        for name in ["deck.sp", "ngspice.log"] {
            fs::copy(folder.join(name), copy.join(name)).map_err(|e| in_file(&copy.join(name), e))?;
        }
        // rename does not replace a folder that holds files, so an older copy is first moved aside
        for _ in 0..3 {
            match fs::rename(&copy, &kept) {
                Ok(()) => return Ok(kept),
                Err(e) if matches!(e.kind(), ErrorKind::DirectoryNotEmpty | ErrorKind::AlreadyExists) => {
                    let aside = self.folder.join(format!("replaced-{serial}"));
                    match fs::rename(&kept, &aside) {
                        Ok(()) => remove_folder(&aside)?,
                        Err(e) if e.kind() == ErrorKind::NotFound => {}
                        Err(e) => return Err(in_file(&kept, e)),
                    }
                }
                Err(e) => return Err(in_file(&kept, e)),
            }
        }
        fail!("{}: other processes kept replacing this copy of a failed run", kept.display())
    }
}

// Errors are dropped: a folder left behind loses its owner lock with the
// runner and is removed by the next runner on the build folder.
impl Drop for Runner {
    fn drop(&mut self) {
        self.progress.end();
        let guard = lock_runs(&self.build_dir.join("runs"));
        let _ = fs::remove_dir_all(&self.folder);
        stop::forget(&self.folder);
        drop(guard);
    }
}

/// stdout and stderr together
fn read_version(ngspice: &Path) -> Result<String> {
    let (mut reader, writer) = std::io::pipe().map_err(|e| Error::new(format!("pipe: {e}")))?;
    let mut command = Command::new(ngspice);
    command
        .arg("-v")
        .stdin(Stdio::null())
        .stdout(writer.try_clone().map_err(|e| Error::new(format!("pipe: {e}")))?)
        .stderr(writer);
    let running = stop::spawn(&mut command)?;
    // the command holds the pipe's writing ends; the read below ends only once they are closed
    drop(command);
    // the few lines printed fit in the pipe, so the wait comes first and a hung program meets the limit
    let Ended::Exited(status) = running.wait_within(TIME_LIMIT)? else {
        fail!("ran past its {} limit and was ended", progress::duration(TIME_LIMIT.as_secs_f64()));
    };
    let mut printed = Vec::new();
    reader.read_to_end(&mut printed).map_err(|e| Error::new(format!("reading its output: {e}")))?;
    if !status.success() {
        fail!("exited with {status}");
    }
    let line = version_line(&String::from_utf8_lossy(&printed))?;
    check_version(&line)?;
    Ok(line)
}

fn judge_log(status: ExitStatus, text: &str, figures: &[String]) -> Result<BTreeMap<String, f64>> {
    if !status.success() {
        let first_error = text.lines().find(|line| error_line(line).is_some()).unwrap_or("no error line");
        fail!("ngspice exited with {status} ({})", first_error.trim());
    }
    check_log(text)?;
    parse_figures(text, figures)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn every_error_pattern_fails_a_line() {
        let samples = [
            ("Error: measure  tbad  trig(TARG) : out of interval", "Error"),
            ("Error on line 5 or its substitute:", "Error"),
            ("ERROR: fatal error in ngspice, exit(1)", "ERROR"),
            ("error: no circuit loaded", "error:"),
            ("doAnalyses: TRAN:  Timestep too small; time = 1e-9", "Timestep too small"),
            ("tran simulation(s) aborted", "simulation(s) aborted"),
            ("    Simulation interrupted due to error!", "Simulation interrupted"),
            ("no simulations run!", "no simulations run"),
            ("frobnicate: no such command available in ngspice", "no such command"),
            ("Unable to open file models.lib", "Unable to open"),
            ("vin: Too few parameters", "Too few parameters"),
            ("vin: Too many parameters", "Too many parameters"),
            ("Warning: 'r1 a' is not a valid resistor instance line, ignored!", "is not a valid"),
            ("Undefined parameter [b]", "Undefined parameter"),
            ("Cannot compute substitute", "Cannot compute substitute"),
            ("Warning: singular matrix:  check node a", "singular matrix"),
            ("could not find a valid modelname", "could not find"),
            ("warning, can't find model 'foo' from line", "can't find"),
            ("  x1 unknown subckt: nosuch", "unknown subckt"),
            ("  unknown parameter (foo)", "unknown parameter"),
            ("Warning from checkvalid: vector nonode is not available or has zero length.", "is not available or has zero length"),
            (" meas tran tbad trig v(in) val=0.9 rise=1 targ v(out) val=2.5 rise=1 failed!", "failed!"),
            ("Note: fatal error in model load", "fatal error"),
        ];
        for (pattern_place, pattern) in ERROR_PATTERNS {
            assert!(samples.iter().any(|(_, p)| p == pattern), "pattern {pattern:?} ({pattern_place:?}) has no sample");
        }
        for (line, pattern) in samples {
            assert_eq!(error_line(line), Some(pattern), "{line}");
            assert!(check_log(&format!("Note: {STARTUP_NOTE}\nok\n{line}\nngspice-45 done\n")).is_err(), "{line}");
        }
    }

    #[test]
    fn ordinary_lines_pass() {
        let log = "\nNote: Compatibility modes selected: hs a\n\nCircuit: swank selftest rc\n\
            Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nUsing KLU as Direct Linear Solver\n\
            No. of Data Rows : 10024\n\
            tdelay              =  6.931471e-10 targ=  1.693647e-09 trig=  1.000500e-09\n\
            error_max = 1e-3\nWarning: Dynamic gmin stepping failed\nngspice-45 done\n";
        check_log(log).unwrap();
    }

    #[test]
    fn a_log_without_the_startup_file_fails() {
        let read = "\nNote: Compatibility modes selected: hs a\n\nCircuit: x\nngspice-45 done\n";
        check_log(read).unwrap();
        let unread = "\nNote: No compatibility mode selected!\n\nCircuit: x\nngspice-45 done\n";
        assert!(check_log(unread).unwrap_err().message.contains(".spiceinit"));
        let other_mode = "\nNote: Compatibility modes selected: ps\n\nCircuit: x\nngspice-45 done\n";
        assert!(check_log(other_mode).is_err());
    }

    #[test]
    fn start_patterns_need_the_line_start() {
        assert_eq!(error_line("measured Error budget"), None);
        assert_eq!(error_line("  Error: x"), Some("Error"));
    }

    #[test]
    fn measure_line_takes_the_first_number() {
        let log = "tdelay              =  6.931471e-10 targ=  1.693647e-09 trig=  1.000500e-09\nx = 3.5000000000e-03\n";
        let figures = parse_figures(log, &names(&["tdelay", "x"])).unwrap();
        assert_eq!(figures["tdelay"], 6.931471e-10);
        assert_eq!(figures["x"], 3.5e-3);
    }

    #[test]
    fn undeclared_names_are_ignored() {
        let log = "Total analysis time (seconds) = 0.0196575\ntrig = 1\ntdelay = 2\n";
        let figures = parse_figures(log, &names(&["tdelay"])).unwrap();
        assert_eq!(figures.len(), 1);
    }

    #[test]
    fn upper_case_echo_is_read_in_lower_case() {
        let figures = parse_figures("TDELAY = 2e-9\n", &names(&["tdelay"])).unwrap();
        assert_eq!(figures["tdelay"], 2e-9);
    }

    #[test]
    fn missing_figure_fails() {
        let error = parse_figures("tdelay = 1\n", &names(&["tdelay", "tfall"])).unwrap_err();
        assert!(error.message.contains("never printed: tfall"), "{error}");
    }

    #[test]
    fn figure_printed_twice_fails() {
        let error = parse_figures("tdelay = 1\ntdelay = 1\n", &names(&["tdelay"])).unwrap_err();
        assert!(error.message.contains("printed twice"), "{error}");
    }

    #[test]
    fn unparsable_values_fail() {
        for value in ["nan", "inf", "-inf", "1.0,", "", "6.9e-10x", "failed"] {
            let log = format!("tdelay = {value}\n");
            assert!(parse_figures(&log, &names(&["tdelay"])).is_err(), "{value:?}");
        }
        parse_figures("tdelay = -1.5e-300\n", &names(&["tdelay"])).unwrap();
    }

    #[test]
    fn version_line_is_found() {
        let output = "******\n** ngspice-45 : Circuit level simulation program\n** ngspice-46 later\n";
        assert_eq!(version_line(output).unwrap(), "** ngspice-45 : Circuit level simulation program");
        assert!(version_line("******\n** ngspice- : no number\n").is_err());
        assert!(version_line("").is_err());
    }

    #[test]
    fn only_ngspice_45_passes() {
        check_version("** ngspice-45 : Circuit level simulation program").unwrap();
        check_version("** ngspice-45.2 : Circuit level simulation program").unwrap();
        for line in ["** ngspice-44 : x", "** ngspice-46 : x", "** ngspice-450 : x", "** ngspice-4 : x", "** ngspice : x"] {
            let error = check_version(line).unwrap_err();
            assert!(error.message.contains(line), "{error}");
        }
    }

    #[test]
    fn missing_ngspice_fails() {
        let dir = std::env::temp_dir().join(format!("swank-runner-missing-{}", std::process::id()));
        let error = Runner::with_ngspice(&dir, 1, Path::new("/nonexistent/ngspice")).err().unwrap();
        assert!(error.message.contains("/nonexistent/ngspice"), "{error}");
    }
}
