// ---------------------------------------------------------------------------
// runner.rs              Runner and cache against a real ngspice
// ---------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};
use std::sync::mpsc;
use std::time::{Duration, Instant};

use swank::spice::deck::{render, Deck};
use swank::spice::runner::{Runner, OWNER_LOCK};

fn build_dir(test: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("runner").join(test);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

fn rc_deck(name: &str, r: f64, c: f64) -> Deck {
    let text = render("selftest_rc", &[("r", format!("{r:e}")), ("c", format!("{c:e}"))]).unwrap();
    Deck { name: name.to_string(), text, includes: vec![], figures: vec!["tdelay".to_string()] }
}

fn case_deck(file: &str, figures: &[&str]) -> Deck {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/runner").join(file);
    Deck {
        name: file.trim_end_matches(".sp").to_string(),
        text: fs::read_to_string(&path).unwrap(),
        includes: vec![],
        figures: figures.iter().map(|f| f.to_string()).collect(),
    }
}

fn assert_fails(runner: &Runner, deck: &Deck, expected: &str) {
    let error = runner.run(deck).err().unwrap_or_else(|| panic!("deck {} passed", deck.name));
    eprintln!("{error}");
    assert!(error.message.contains(&format!("deck {}", deck.name)), "{error}");
    assert!(error.message.contains(expected), "{error}");
    let log = error.message.split("log ").nth(1).and_then(|rest| rest.split(':').next()).unwrap();
    assert!(log.contains("runs/failed/"), "{error}");
    assert!(Path::new(log).is_file(), "{error}");
    assert!(Path::new(log).with_file_name("deck.sp").is_file(), "{error}");
}

// ---------------------------------------------------------------------------
// Runs that pass
// ---------------------------------------------------------------------------

#[test]
fn rc_delay_matches_ln2_rc() {
    let runner = Runner::new(&build_dir("rc_delay"), 1).unwrap();
    assert!(runner.version_line.contains("ngspice-"), "{}", runner.version_line);
    let spiceinit = fs::read_to_string(runner.folder().join("spiceinit/.spiceinit")).unwrap();
    assert_eq!(
        spiceinit,
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
    );

    // 2 kohm and 3 pF: ln(2) * 6 ns = 4.158883 ns by hand
    let outcome = runner.run(&rc_deck("rc 2k 3p", 2e3, 3e-12)).unwrap();
    let expected = 2f64.ln() * 2e3 * 3e-12;
    let delay = outcome.figures["tdelay"];
    assert!((delay / expected - 1.0).abs() < 0.01, "tdelay {delay:e}, expected {expected:e}");
    assert!((4.158e-9..4.160e-9).contains(&expected));
    assert!(!outcome.from_cache);
    assert!(outcome.ngspice_seconds > 0.0);
    assert!(outcome.wall_seconds >= outcome.ngspice_seconds);

    let folder = outcome.run_folder.unwrap();
    assert_eq!(folder, runner.folder().join("worker-0"));
    assert_eq!(runner.folder().parent().unwrap(), runner.build_dir.join("runs"));
    let log = fs::read_to_string(folder.join("ngspice.log")).unwrap();
    assert!(log.contains("tdelay"));

    // ngbehavior=hsa is announced only when the runner's .spiceinit was read
    assert!(log.contains("Compatibility modes selected: hs a"), "{log}");
}

// The main job passes `build`; ngspice runs inside a worker folder and must still find the start-up file.
#[test]
fn relative_build_folder_still_reads_the_spiceinit() {
    let absolute = build_dir("relative");
    let relative = absolute.strip_prefix(env!("CARGO_MANIFEST_DIR")).expect("target folder lies inside the crate");
    assert!(relative.is_relative());
    let runner = Runner::new(relative, 1).unwrap();
    let outcome = runner.run(&rc_deck("rc relative", 1e3, 2e-12)).unwrap();
    let log = fs::read_to_string(outcome.run_folder.unwrap().join("ngspice.log")).unwrap();
    assert!(log.contains("Compatibility modes selected: hs a"), "{log}");
}

#[test]
fn second_run_hits_the_cache() {
    let dir = build_dir("cache_hit");
    let deck = rc_deck("rc 1k 1p", 1e3, 1e-12);
    let first = Runner::new(&dir, 1).unwrap().run(&deck).unwrap();

    let runner = Runner::new(&dir, 1).unwrap();
    let second = runner.run(&deck).unwrap();
    assert!(second.from_cache);
    assert_eq!(second.figures, first.figures);
    assert_eq!(second.ngspice_seconds, first.ngspice_seconds);
    assert_eq!(second.run_folder, None);
    let stats = runner.stats();
    assert_eq!((stats.decks, stats.ngspice_runs, stats.cache_hits), (1, 0, 1));
    assert_eq!(stats.ngspice_seconds, 0.0);
    let progress = runner.progress();
    assert_eq!((progress.done, progress.cached, progress.runs, progress.ngspice_seconds), (1, 1, 0, 0.0));

    let entries: Vec<_> = fs::read_dir(dir.join("cache")).unwrap().map(|e| e.unwrap().file_name()).collect();
    assert_eq!(entries.len(), 1, "{entries:?}");
}

#[test]
fn garbled_cache_entry_runs_again() {
    let dir = build_dir("cache_garbled");
    let deck = rc_deck("rc 1k 2p", 1e3, 2e-12);
    let first = Runner::new(&dir, 1).unwrap().run(&deck).unwrap();
    for entry in fs::read_dir(dir.join("cache")).unwrap() {
        let path = entry.unwrap().path();
        let text = fs::read_to_string(&path).unwrap();
        fs::write(&path, text.replace("tdelay = ", "tdelay = 9")).unwrap();
    }

    let runner = Runner::new(&dir, 1).unwrap();
    let second = runner.run(&deck).unwrap();
    assert!(!second.from_cache);
    assert_eq!(second.figures, first.figures);
    assert_eq!((runner.stats().ngspice_runs, runner.stats().cache_hits), (1, 0));
}

#[test]
fn included_file_is_part_of_the_key() {
    let dir = build_dir("cache_include");
    let model = dir.join("empty_model.lib");
    fs::write(&model, "* no models\n").unwrap();
    let mut deck = rc_deck("rc with include", 1e3, 1e-12);
    deck.text = deck.text.replacen("\n.option", &format!("\n.include {}\n.option", model.display()), 1);
    deck.includes = vec![model];

    let runner = Runner::new(&dir, 1).unwrap();
    runner.run(&deck).unwrap();
    let mut missing = deck.clone();
    missing.includes = vec![dir.join("absent.lib")];
    let error = runner.run(&missing).unwrap_err();
    assert!(error.message.contains("deck rc with include") && error.message.contains("absent.lib"), "{error}");
    assert_eq!(runner.stats().ngspice_runs, 1);
    let progress = runner.progress();
    assert_eq!((progress.done, progress.failed, progress.runs), (2, 1, 1));
}

#[test]
fn run_all_keeps_input_order() {
    let runner = Runner::new(&build_dir("run_all"), 4).unwrap();
    runner.expect(3);
    runner.expect(2);
    let resistances = [4e3, 1e3, 3e3, 2e3];
    let decks: Vec<Deck> =
        resistances.iter().map(|r| rc_deck(&format!("rc {r:e} 1p"), *r, 1e-12)).collect();
    let outcomes = runner.run_all(&decks);
    assert_eq!(outcomes.len(), 4);

    let mut folders = Vec::new();
    for (r, outcome) in resistances.iter().zip(outcomes) {
        let outcome = outcome.unwrap();
        let expected = 2f64.ln() * r * 1e-12;
        let delay = outcome.figures["tdelay"];
        assert!((delay / expected - 1.0).abs() < 0.01, "r {r:e}: tdelay {delay:e}, expected {expected:e}");
        let folder = outcome.run_folder.unwrap();
        let worker = folder.file_name().unwrap().to_str().unwrap().to_string();
        assert_eq!(folder.parent().unwrap(), runner.folder());
        let index: usize = worker.strip_prefix("worker-").unwrap().parse().unwrap();
        assert!(index < 4, "{worker}");
        folders.push(folder);
    }
    for folder in &folders {
        assert!(folder.join("deck.sp").is_file() && folder.join("ngspice.log").is_file());
    }

    let stats = runner.stats();
    assert_eq!((stats.decks, stats.ngspice_runs, stats.cache_hits), (4, 4, 0));
    let progress = runner.progress();
    assert_eq!((progress.expected, progress.done, progress.runs), (5, 4, 4));
    assert!((progress.ngspice_seconds - stats.ngspice_seconds).abs() < 1e-9 * stats.ngspice_seconds);
    assert!(stats.ngspice_seconds > 0.0 && stats.wall_seconds >= stats.ngspice_seconds);
    eprintln!(
        "run_all: {} decks, ngspice {:.4} s, wall {:.4} s, runner overhead {:.2} ms a deck",
        stats.decks,
        stats.ngspice_seconds,
        stats.wall_seconds,
        1e3 * (stats.wall_seconds - stats.ngspice_seconds) / stats.decks as f64
    );
}

// ---------------------------------------------------------------------------
// Runs that fail
// ---------------------------------------------------------------------------

#[test]
fn bad_card_fails_naming_the_deck() {
    let runner = Runner::new(&build_dir("bad_card"), 1).unwrap();
    assert_fails(&runner, &case_deck("bad_card.sp", &["tdelay"]), "exited with");
}

#[test]
fn unresolved_measure_fails() {
    let runner = Runner::new(&build_dir("measure_above_rail"), 1).unwrap();
    assert_fails(&runner, &case_deck("measure_above_rail.sp", &["tdelay"]), "out of interval");
}

#[test]
fn nonzero_exit_fails() {
    let runner = Runner::new(&build_dir("exit_nonzero"), 1).unwrap();
    assert_fails(&runner, &case_deck("exit_nonzero.sp", &["vmid"]), "exited with");
}

#[test]
fn figure_never_printed_fails() {
    let runner = Runner::new(&build_dir("never_printed"), 1).unwrap();
    let mut deck = rc_deck("rc extra figure", 1e3, 1e-12);
    deck.figures.push("tfall".to_string());
    assert_fails(&runner, &deck, "never printed: tfall");
}

#[test]
fn figure_printed_twice_fails() {
    let runner = Runner::new(&build_dir("printed_twice"), 1).unwrap();
    assert_fails(&runner, &case_deck("printed_twice.sp", &["vmid"]), "vmid printed twice");
}

#[test]
fn failed_runs_leave_no_cache_entry() {
    let dir = build_dir("failed_no_entry");
    let runner = Runner::new(&dir, 1).unwrap();
    let deck = case_deck("measure_above_rail.sp", &["tdelay"]);
    assert!(runner.run(&deck).is_err());
    assert!(runner.run(&deck).is_err());
    assert_eq!(runner.stats().ngspice_runs, 2);
    let progress = runner.progress();
    assert_eq!((progress.done, progress.failed, progress.runs), (2, 2, 2));
    assert!(progress.ngspice_seconds > 0.0);
    assert_eq!(fs::read_dir(dir.join("cache")).unwrap().count(), 0);
}

// ---------------------------------------------------------------------------
// A deck that never ends
// ---------------------------------------------------------------------------

fn fake_ngspice(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/runner").join(name)
}

/// live processes working under `folder`
fn processes_under(folder: &Path) -> Vec<u32> {
    let mut found = Vec::new();
    for entry in fs::read_dir("/proc").unwrap().flatten() {
        let Ok(pid) = entry.file_name().to_string_lossy().parse::<u32>() else { continue };
        let Ok(stat) = fs::read_to_string(entry.path().join("stat")) else { continue };
        let zombie = stat.rsplit_once(") ").is_some_and(|(_, rest)| rest.starts_with('Z'));
        let Ok(cwd) = fs::read_link(entry.path().join("cwd")) else { continue };
        if !zombie && cwd.starts_with(folder) {
            found.push(pid);
        }
    }
    found
}

// The run goes on its own thread, so that a run the limit misses fails the test instead of hanging it.
#[test]
fn a_deck_whose_ngspice_never_ends_fails_at_the_time_limit() {
    let dir = build_dir("never_ends");
    let mut runner = Runner::with_ngspice(&dir, 1, &fake_ngspice("ngspice_hangs")).unwrap();
    runner.time_limit = Duration::from_secs(1);
    let folder = runner.folder().to_path_buf();
    let deck = rc_deck("rc never ends", 1e3, 1e-12);
    let (sender, receiver) = mpsc::channel();
    let start = Instant::now();
    std::thread::spawn(move || {
        let result = runner.run(&deck);
        sender.send((result, runner.progress())).unwrap();
    });
    let Ok((result, progress)) = receiver.recv_timeout(Duration::from_secs(30)) else {
        panic!("the run had not ended 30 s after its 1 s limit");
    };
    let seconds = start.elapsed().as_secs_f64();
    assert!((1.0..5.0).contains(&seconds), "{seconds} s");

    let error = result.expect_err("a run past its limit passed");
    assert!(error.message.contains("deck rc never ends"), "{error}");
    assert!(error.message.contains("ngspice ran past its 1 s limit and was ended"), "{error}");
    let log = error.message.split("log ").nth(1).and_then(|rest| rest.split(':').next()).unwrap();
    assert!(log.contains("runs/failed/"), "{error}");
    let kept = fs::read_to_string(log).unwrap();
    assert!(kept.contains("Circuit: a deck that never ends"), "{kept}");
    assert!(Path::new(log).with_file_name("deck.sp").is_file(), "{error}");
    assert_eq!((progress.done, progress.failed, progress.runs), (1, 1, 1));

    // the fake ngspice and its helper end with the run, once they next run to take their SIGKILL
    let mut left = processes_under(&folder);
    for _ in 0..20 {
        if left.is_empty() {
            break;
        }
        std::thread::sleep(Duration::from_millis(50));
        left = processes_under(&folder);
    }
    assert!(left.is_empty(), "processes left in the run folder: {left:?}");
}

// ---------------------------------------------------------------------------
// ngspice version
// ---------------------------------------------------------------------------

#[test]
fn ngspice_44_is_refused() {
    let program = fake_ngspice("ngspice_44");
    let error = Runner::with_ngspice(&build_dir("ngspice_44"), 1, &program).err().expect("ngspice-44 was accepted");
    assert!(error.message.contains(&program.display().to_string()), "{error}");
    assert!(error.message.contains("\"** ngspice-44 : Circuit level simulation program\" is not ngspice 45"), "{error}");
}

#[test]
fn ngspice_without_a_version_line_is_refused() {
    let program = fake_ngspice("ngspice_no_version");
    let error = Runner::with_ngspice(&build_dir("ngspice_no_version"), 1, &program).err().expect("no version was accepted");
    assert!(error.message.contains(&program.display().to_string()), "{error}");
    assert!(error.message.contains("no ngspice-NN version line; its first line is \"******\""), "{error}");
}

// ---------------------------------------------------------------------------
// Run folders
// ---------------------------------------------------------------------------

// Two jobs on one build folder: each runner must keep to its own run folder and start-up file.
#[test]
fn two_runners_on_one_build_folder_both_succeed() {
    let dir = build_dir("two_runners");
    let start = std::sync::Barrier::new(2);
    let (dir, start) = (&dir, &start);
    let parents: Vec<PathBuf> = std::thread::scope(|scope| {
        let handles: Vec<_> = [1e3, 7e3]
            .into_iter()
            .map(|base| {
                scope.spawn(move || {
                    let runner = Runner::new(dir, 2).unwrap();
                    start.wait();
                    let spiceinit = fs::read_to_string(runner.folder().join("spiceinit/.spiceinit")).unwrap();
                    assert!(spiceinit.contains("set ngbehavior=hsa"), "{spiceinit}");
                    let resistances: Vec<f64> = (1..=6).map(|i| base * i as f64).collect();
                    let decks: Vec<Deck> =
                        resistances.iter().map(|r| rc_deck(&format!("rc {r:e} 1p"), *r, 1e-12)).collect();
                    let mut parents = Vec::new();
                    for (r, outcome) in resistances.iter().zip(runner.run_all(&decks)) {
                        let outcome = outcome.unwrap_or_else(|e| panic!("r {r:e}: {e}"));
                        assert!(!outcome.from_cache);
                        let expected = 2f64.ln() * r * 1e-12;
                        let delay = outcome.figures["tdelay"];
                        assert!((delay / expected - 1.0).abs() < 0.01, "r {r:e}: tdelay {delay:e}, expected {expected:e}");
                        parents.push(outcome.run_folder.unwrap().parent().unwrap().to_path_buf());
                    }
                    parents.dedup();
                    assert_eq!(parents, [runner.folder()]);
                    parents.remove(0)
                })
            })
            .collect();
        handles.into_iter().map(|h| h.join().unwrap()).collect()
    });
    assert_ne!(parents[0], parents[1]);
}

#[test]
fn stale_run_folders_are_removed_and_live_ones_kept() {
    let dir = build_dir("stale_folders");
    let runs = dir.join("runs");

    // a runner that is gone: its owner lock is free
    let gone = runs.join("4000000000-0");
    fs::create_dir_all(gone.join("worker-0")).unwrap();
    fs::write(gone.join(OWNER_LOCK), "").unwrap();
    fs::write(gone.join("worker-0/deck.sp"), "* left behind\n").unwrap();
    // a folder without an owner lock, as older runners left them
    let unowned = runs.join("worker-3");
    fs::create_dir_all(&unowned).unwrap();
    // a live runner of another process, whose lock is held here
    let live = runs.join("4000000001-0");
    fs::create_dir_all(&live).unwrap();
    let held = fs::File::create(live.join(OWNER_LOCK)).unwrap();
    held.lock().unwrap();
    let failed = runs.join("failed/0123456789abcdef");
    fs::create_dir_all(&failed).unwrap();

    let first = Runner::new(&dir, 1).unwrap();
    assert!(!gone.exists() && !unowned.exists());
    assert!(live.join(OWNER_LOCK).is_file() && failed.is_dir());
    assert!(first.folder().join(OWNER_LOCK).is_file());

    let second = Runner::new(&dir, 1).unwrap();
    assert_ne!(first.folder(), second.folder());
    assert!(first.folder().is_dir() && live.is_dir());
    let second_folder = second.folder().to_path_buf();
    drop(second);
    assert!(!second_folder.exists() && first.folder().is_dir());

    // once its lock is let go, the other process's folder is stale too
    drop(held);
    let first_folder = first.folder().to_path_buf();
    drop(first);
    assert!(!first_folder.exists());
    let third = Runner::new(&dir, 1).unwrap();
    assert!(!live.exists() && failed.is_dir());
    let mut left: Vec<String> = fs::read_dir(&runs).unwrap().map(|e| e.unwrap().file_name().into_string().unwrap()).collect();
    left.sort();
    let own = third.folder().file_name().unwrap().to_str().unwrap().to_string();
    assert_eq!(left, [".lock".to_string(), own, "failed".to_string()]);
}

#[test]
fn failed_run_copy_replaces_an_older_one_whole() {
    let dir = build_dir("failed_copy");
    let deck = case_deck("measure_above_rail.sp", &["tdelay"]);
    let first = Runner::new(&dir, 1).unwrap();
    assert_fails(&first, &deck, "out of interval");
    let second = Runner::new(&dir, 1).unwrap();
    assert_fails(&second, &deck, "out of interval");
    let copies: Vec<_> = fs::read_dir(dir.join("runs/failed")).unwrap().map(|e| e.unwrap().path()).collect();
    assert_eq!(copies.len(), 1, "{copies:?}");
    let mut names: Vec<_> = fs::read_dir(&copies[0]).unwrap().map(|e| e.unwrap().file_name()).collect();
    names.sort();
    assert_eq!(names, ["deck.sp", "ngspice.log"]);
    // the copies are made in the runner's folder and none is left there
    for runner in [&first, &second] {
        let mut names: Vec<_> = fs::read_dir(runner.folder()).unwrap().map(|e| e.unwrap().file_name()).collect();
        names.sort();
        assert_eq!(names, [OWNER_LOCK, "spiceinit", "worker-0"]);
    }
}
