// ---------------------------------------------------------------------------
// flow.rs                Main job: concurrent jobs, failures and signals
// ---------------------------------------------------------------------------

use std::fs;
use std::io::Read;
use std::os::unix::fs::{symlink, PermissionsExt};
use std::os::unix::process::ExitStatusExt;
use std::path::{Path, PathBuf};
use std::process::{Child, Command, Output, Stdio};
use std::time::Duration;

const LIBERTY: &str = "lib/hd/sky130_fd_sc_hd__tt_025C_1v80.lib";
const OUTPUTS: [&str; 4] = [LIBERTY, "reports/ci.md", "tables/hd/tt/inv_2/iv_high.csv", "tables/hd/tt/inv_2/vt_A_rise_s0_10ps_100fF.csv"];

fn build_dir(test: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("flow").join(test);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

/// The main job on hd inv_2, nor2_1 and clkbuf_4 at tt_025C_1v80, the cheapest
/// inverter, gate and buffer of the sample, which are the least a Liberty needs
/// for Yosys to map with it, started in a subfolder of the project so that it
/// must find its pending list by itself.
fn job(build: &Path) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_swank"));
    command
        .args(["run", "--sample", "ci", "--library", "hd", "--cell", "inv_2", "--cell", "nor2_1", "--cell", "clkbuf_4", "--corner", "tt_025C_1v80", "--workers", "2", "--build"])
        .arg(build)
        .current_dir(Path::new(env!("CARGO_MANIFEST_DIR")).join("src"))
        .stdin(Stdio::null())
        .stdout(Stdio::piped())
        .stderr(Stdio::piped());
    command
}

/// The main job of the CI sample narrowed by the options given.
fn narrowed(build: &Path, options: &[&str]) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_swank"));
    command
        .args(["run", "--sample", "ci", "--workers", "2"])
        .args(options)
        .arg("--build")
        .arg(build)
        .current_dir(Path::new(env!("CARGO_MANIFEST_DIR")).join("src"))
        .stdin(Stdio::null())
        .stdout(Stdio::piped())
        .stderr(Stdio::piped());
    command
}

fn text(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

fn outputs(build: &Path) -> Vec<Vec<u8>> {
    OUTPUTS.iter().map(|name| fs::read(build.join(name)).unwrap_or_else(|e| panic!("{name}: {e}"))).collect()
}

fn entries(folder: &Path) -> Vec<String> {
    match fs::read_dir(folder) {
        Ok(list) => list.map(|e| e.unwrap().file_name().into_string().unwrap()).collect(),
        Err(_) => Vec::new(),
    }
}

/// Live ngspice processes whose working folder lies under `build`.
fn ngspice_under(build: &Path) -> Vec<u32> {
    let mut found = Vec::new();
    for entry in fs::read_dir("/proc").unwrap().flatten() {
        let Ok(pid) = entry.file_name().to_string_lossy().parse::<u32>() else { continue };
        let Ok(command) = fs::read_to_string(entry.path().join("comm")) else { continue };
        let Ok(cwd) = fs::read_link(entry.path().join("cwd")) else { continue };
        if command.trim() == "ngspice" && cwd.starts_with(build) {
            found.push(pid);
        }
    }
    found
}

/// Live processes of a test: working under `build`, or naming it in their
/// command line, zombies left out.
fn processes_under(build: &Path) -> Vec<(u32, String, String)> {
    let marker = build.display().to_string();
    let mut found = Vec::new();
    for entry in fs::read_dir("/proc").unwrap().flatten() {
        let Ok(pid) = entry.file_name().to_string_lossy().parse::<u32>() else { continue };
        let Ok(stat) = fs::read_to_string(entry.path().join("stat")) else { continue };
        if stat.rsplit_once(") ").is_none_or(|(_, rest)| rest.starts_with('Z')) {
            continue;
        }
        let command = fs::read_to_string(entry.path().join("comm")).unwrap_or_default().trim().to_string();
        let line = fs::read(entry.path().join("cmdline")).map(|b| String::from_utf8_lossy(&b).replace('\0', " ")).unwrap_or_default();
        let under = fs::read_link(entry.path().join("cwd")).is_ok_and(|cwd| cwd.starts_with(build));
        if under || line.contains(&marker) {
            found.push((pid, command, line));
        }
    }
    found
}

/// true once a process of that name works under `build`, within 60 s
fn started(child: &mut Child, build: &Path, command: &str) -> bool {
    for _ in 0..600 {
        if processes_under(build).iter().any(|(_, name, _)| name == command) {
            return true;
        }
        assert!(child.try_wait().unwrap().is_none(), "the job ended before a {command} process started");
        std::thread::sleep(Duration::from_millis(100));
    }
    false
}

/// Fails naming the processes of the test left 5 s after its job ended, and ends them.
fn assert_none_left(build: &Path) {
    let mut left = processes_under(build);
    for _ in 0..50 {
        if left.is_empty() {
            return;
        }
        std::thread::sleep(Duration::from_millis(100));
        left = processes_under(build);
    }
    for (pid, _, _) in &left {
        unsafe { libc::kill(*pid as libc::pid_t, libc::SIGKILL) };
    }
    panic!("processes left running after the job: {left:?}");
}

/// PATH with a stand-in from tests/cases/runner first, named `tool`, in a folder under `build`
fn stand_in(build: &Path, tool: &str, case: &str) -> String {
    let bin = build.join("bin");
    fs::create_dir_all(&bin).unwrap();
    symlink(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/runner").join(case), bin.join(tool)).unwrap();
    format!("{}:{}", bin.display(), std::env::var("PATH").unwrap())
}

fn copy_folder(from: &Path, to: &Path) {
    fs::create_dir_all(to).unwrap();
    for entry in fs::read_dir(from).unwrap().flatten() {
        if entry.file_type().unwrap().is_dir() {
            copy_folder(&entry.path(), &to.join(entry.file_name()));
        } else {
            fs::copy(entry.path(), to.join(entry.file_name())).unwrap();
        }
    }
}

/// An ngspice that fails every NLDM deck and runs the real one for the rest.
fn failing_nldm_ngspice(folder: &Path) -> PathBuf {
    let real = String::from_utf8(Command::new("sh").args(["-c", "command -v ngspice"]).output().unwrap().stdout).unwrap();
    let real = real.trim();
    assert!(!real.is_empty(), "ngspice must be on PATH");
    let bin = folder.join("bin");
    fs::create_dir_all(&bin).unwrap();
    let script = format!(
        "#!/bin/sh\n\
         # ngspice stand-in for a test: NLDM decks fail, every other call goes to the real program\n\
         for last in \"$@\"; do :; done\n\
         if [ -f \"$last\" ] && head -n 1 \"$last\" | grep -q '^swank nldm'; then\n\
         \techo 'Error: NLDM deck refused by the test stand-in'\n\
         \texit 1\n\
         fi\n\
         exec {real} \"$@\"\n"
    );
    let path = bin.join("ngspice");
    fs::write(&path, script).unwrap();
    fs::set_permissions(&path, fs::Permissions::from_mode(0o755)).unwrap();
    bin
}

fn wait_with_limit(child: &mut Child, polls: usize) -> Option<std::process::ExitStatus> {
    for _ in 0..polls {
        if let Some(status) = child.try_wait().unwrap() {
            return Some(status);
        }
        std::thread::sleep(Duration::from_millis(100));
    }
    None
}

// ---------------------------------------------------------------------------
// Two jobs at once, then a job that fails after its sweeps
// ---------------------------------------------------------------------------

#[test]
fn two_jobs_at_once_succeed_and_a_failed_job_leaves_the_last_set() {
    let build = build_dir("two_jobs");

    // both jobs start on an empty cache and share the build folder
    let first = job(&build).spawn().unwrap();
    let second = job(&build).spawn().unwrap();
    let (first, second) = (first.wait_with_output().unwrap(), second.wait_with_output().unwrap());
    assert!(first.status.success(), "first job: {}", text(&first));
    assert!(second.status.success(), "second job: {}", text(&second));

    // one published set, reached through current, and nothing staged or running left
    let published = entries(&build.join("published"));
    assert_eq!(published.len(), 1, "{published:?}");
    assert_eq!(fs::read_link(build.join("current")).unwrap(), Path::new("published").join(&published[0]));
    assert!(entries(&build.join("stage")).is_empty());
    let runs: Vec<String> = entries(&build.join("runs")).into_iter().filter(|n| n != "failed" && n != ".lock").collect();
    assert!(runs.is_empty(), "run folders left: {runs:?}");
    let before = outputs(&build);
    let liberty = String::from_utf8(before[0].clone()).unwrap();
    assert!(liberty.contains("cell (\"sky130_fd_sc_hd__inv_2\")"));
    let report = String::from_utf8(before[1].clone()).unwrap();
    assert!(report.contains("narrowed to libraries hd and cells inv_2, nor2_1, clkbuf_4 at tt_025C_1v80"), "{report}");
    let list = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending").canonicalize().unwrap();
    assert!(report.contains(&format!("The pending list read is `{}`", list.display())), "{report}");

    // the NLDM decks run again under an ngspice that fails them
    let cache = build.join("cache");
    let mut removed = 0;
    for name in entries(&cache) {
        let path = cache.join(&name);
        if fs::read_to_string(&path).unwrap_or_default().lines().nth(1).is_some_and(|l| l.starts_with("deck: nldm")) {
            fs::remove_file(&path).unwrap();
            removed += 1;
        }
    }
    assert!(removed > 0, "no NLDM entry in the cache");
    let bin = failing_nldm_ngspice(&build_dir("two_jobs_stand_in"));
    let path = format!("{}:{}", bin.display(), std::env::var("PATH").unwrap());
    let failed = job(&build).env("PATH", path).output().unwrap();
    assert!(!failed.status.success(), "the job passed under a failing ngspice: {}", text(&failed));
    assert!(text(&failed).contains("nldm"), "{}", text(&failed));

    // the last published set stands whole, and the failed job staged nothing that stays
    assert_eq!(outputs(&build), before);
    assert_eq!(entries(&build.join("published")), published);
    assert!(entries(&build.join("stage")).is_empty());
}

// ---------------------------------------------------------------------------
// A job ended by a signal
// ---------------------------------------------------------------------------

#[test]
fn sigterm_ends_the_job_and_its_ngspice_runs() {
    stopped_by("TERM", 15);
}

#[test]
fn sigint_ends_the_job_and_its_ngspice_runs() {
    stopped_by("INT", 2);
}

#[test]
fn sighup_ends_the_job_and_its_ngspice_runs() {
    stopped_by("HUP", 1);
}

fn stopped_by(signal: &str, number: i32) {
    let build = build_dir(&format!("signal_{signal}"));
    let mut child = job(&build).stdout(Stdio::null()).spawn().unwrap();

    // wait for the first ngspice of the job, 60 s at the most
    let mut started = false;
    for _ in 0..600 {
        if !ngspice_under(&build).is_empty() {
            started = true;
            break;
        }
        assert!(child.try_wait().unwrap().is_none(), "the job ended before its first ngspice run");
        std::thread::sleep(Duration::from_millis(100));
    }
    assert!(started, "no ngspice run started under {}", build.display());

    let sent = Command::new("kill").args(["-s", signal, &child.id().to_string()]).status().unwrap();
    assert!(sent.success());
    let status = wait_with_limit(&mut child, 300).expect("the job did not end within 30 s of the signal");
    assert_eq!(status.signal(), Some(number), "{status:?}");

    // one line says why the job ended, after progress lines that count no deck as failed
    let mut stderr = String::new();
    child.stderr.take().unwrap().read_to_string(&mut stderr).unwrap();
    let lines: Vec<&str> = stderr.lines().collect();
    assert_eq!(lines.last().copied(), Some(format!("swank: stopped by SIG{signal}").as_str()), "{stderr}");
    for line in &lines[..lines.len() - 1] {
        assert!(line.starts_with("swank: decks ") && !line.contains("failed"), "{stderr}");
    }

    // its ngspice runs end with it, and nothing is published or left staged
    let mut left = ngspice_under(&build);
    for _ in 0..50 {
        if left.is_empty() {
            break;
        }
        std::thread::sleep(Duration::from_millis(100));
        left = ngspice_under(&build);
    }
    assert!(left.is_empty(), "ngspice processes left running: {left:?}");
    assert!(!build.join("current").exists());
    assert!(entries(&build.join("stage")).is_empty());
    let runs: Vec<String> = entries(&build.join("runs")).into_iter().filter(|n| n != "failed" && n != ".lock").collect();
    assert!(runs.is_empty(), "run folders left: {runs:?}");
}

// ---------------------------------------------------------------------------
// No run outlives its job
// ---------------------------------------------------------------------------

// Decks that never end, each with a helper process of its own, as the stand-in ngspice runs them.
#[test]
fn sigkill_during_ngspice_runs_leaves_no_run() {
    ended_during_runs("KILL", 9);
}

#[test]
fn sigterm_during_ngspice_runs_leaves_no_run() {
    ended_during_runs("TERM", 15);
}

fn ended_during_runs(signal: &str, number: i32) {
    let build = build_dir(&format!("runs_{signal}"));
    let path = stand_in(&build, "ngspice", "ngspice_hangs");
    let mut child = job(&build).env("PATH", path).stdout(Stdio::null()).stderr(Stdio::null()).spawn().unwrap();
    assert!(started(&mut child, &build, "sleep"), "no deck started under {}", build.display());

    let sent = Command::new("kill").args(["-s", signal, &child.id().to_string()]).status().unwrap();
    assert!(sent.success());
    let status = wait_with_limit(&mut child, 300).expect("the job did not end within 30 s of the signal");
    assert_eq!(status.signal(), Some(number), "{status:?}");
    assert_none_left(&build);
}

// The decks come from the cache of a first job, so the second reaches Yosys, which never ends here and has a
// child of its own.
#[test]
fn sigterm_and_sigkill_during_mapping_leave_no_yosys() {
    let filled = build_dir("mapping_cache");
    let first = job(&filled).output().unwrap();
    assert!(first.status.success(), "{}", text(&first));

    for (signal, number) in [("TERM", 15), ("KILL", 9)] {
        let build = build_dir(&format!("mapping_{signal}"));
        copy_folder(&filled.join("cache"), &build.join("cache"));
        let path = stand_in(&build, "yosys", "yosys_hangs");
        let mut child = job(&build).env("PATH", path).stdout(Stdio::null()).stderr(Stdio::null()).spawn().unwrap();
        assert!(started(&mut child, &build, "sleep"), "Yosys never started under {}", build.display());

        let sent = Command::new("kill").args(["-s", signal, &child.id().to_string()]).status().unwrap();
        assert!(sent.success());
        let status = wait_with_limit(&mut child, 300).expect("the job did not end within 30 s of the signal");
        assert_eq!(status.signal(), Some(number), "{status:?}");
        assert_none_left(&build);
    }

    // a failed mapping names the copy of its files, which outlives the staged set
    let build = build_dir("mapping_failed");
    copy_folder(&filled.join("cache"), &build.join("cache"));
    let path = stand_in(&build, "yosys", "yosys_fails");
    let failed = job(&build).env("PATH", path).output().unwrap();
    let said = text(&failed);
    assert!(!failed.status.success(), "{said}");
    let kept = build.join("runs/failed/mapping/hd/tt_025C_1v80");
    assert!(said.contains(&kept.display().to_string()), "{said}");
    for name in ["map.ys", "liberty.lib", "yosys.console"] {
        assert!(kept.join(name).is_file(), "{name} not kept in {}", kept.display());
    }
}

// ---------------------------------------------------------------------------
// Bad build folder
// ---------------------------------------------------------------------------

#[test]
fn build_folder_that_is_a_file_is_named() {
    let folder = build_dir("file_build");
    let file = folder.join("not_a_folder");
    fs::write(&file, "x").unwrap();
    let output = job(&file).output().unwrap();
    assert!(!output.status.success());
    let message = text(&output);
    assert!(message.contains(&file.display().to_string()), "{message}");
}

// ---------------------------------------------------------------------------
// A cell that the kit netlist lacks
// ---------------------------------------------------------------------------

/// A kit tree of links to $PDK_ROOT whose hd netlist is a copy without `cell`.
fn kit_without(folder: &Path, cell: &str) -> PathBuf {
    let real = PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set"));
    let root = folder.join("pdk");
    let hd = "sky130A/libs.ref/sky130_fd_sc_hd";
    fs::create_dir_all(root.join(hd).join("spice")).unwrap();
    for entry in fs::read_dir(&real).unwrap().flatten() {
        if entry.file_name() != "sky130A" {
            std::os::unix::fs::symlink(entry.path(), root.join(entry.file_name())).unwrap();
        }
    }
    for entry in fs::read_dir(real.join("sky130A")).unwrap().flatten() {
        if entry.file_name() != "libs.ref" {
            std::os::unix::fs::symlink(entry.path(), root.join("sky130A").join(entry.file_name())).unwrap();
        }
    }
    for entry in fs::read_dir(real.join("sky130A/libs.ref")).unwrap().flatten() {
        if entry.file_name() != "sky130_fd_sc_hd" {
            std::os::unix::fs::symlink(entry.path(), root.join("sky130A/libs.ref").join(entry.file_name())).unwrap();
        }
    }
    for entry in fs::read_dir(real.join(hd)).unwrap().flatten() {
        if entry.file_name() != "spice" {
            std::os::unix::fs::symlink(entry.path(), root.join(hd).join(entry.file_name())).unwrap();
        }
    }

    // the netlist without the subcircuit of the cell
    let full = format!("sky130_fd_sc_hd__{cell}");
    let netlist = fs::read_to_string(real.join(hd).join("spice/sky130_fd_sc_hd.spice")).unwrap();
    let mut kept = String::new();
    let mut inside = false;
    for line in netlist.lines() {
        let upper = line.trim_start().to_ascii_uppercase();
        if upper.starts_with(&format!(".SUBCKT {} ", full.to_ascii_uppercase())) {
            inside = true;
        }
        if !inside {
            kept.push_str(line);
            kept.push('\n');
        }
        if inside && upper.starts_with(".ENDS") {
            inside = false;
        }
    }
    assert!(kept.len() < netlist.len() && !kept.contains(&format!("{full} ")), "{cell} was not cut from the copy");
    fs::write(root.join(hd).join("spice/sky130_fd_sc_hd.spice"), kept).unwrap();
    root
}

fn missing_cell_case() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/pending/missing_cell/signoff/pending")
}

#[test]
fn missing_cell_fails_without_its_row_and_when_asked_alone() {
    let build = build_dir("missing_cell_fails");
    let pdk = kit_without(&build_dir("missing_cell_fails_kit"), "buf_8");

    // without its row, before any ngspice run
    let output = job(&build).args(["--cell", "buf_8"]).env("PDK_ROOT", &pdk).output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    assert!(!output.status.success(), "the job passed without buf_8: {}", text(&output));
    assert!(stderr.contains("swank:cells:hd/buf_8  the kit netlist sky130_fd_sc_hd.spice has no cell sky130_fd_sc_hd__buf_8"), "{stderr}");
    assert!(!build.join("current").exists());

    // asked alone, with and without its row
    for pending in [None, Some(missing_cell_case())] {
        let mut command = narrowed(&build, &["--library", "hd", "--cell", "buf_8"]);
        if let Some(pending) = &pending {
            command.arg("--pending").arg(pending);
        }
        let output = command.env("PDK_ROOT", &pdk).output().unwrap();
        let stderr = String::from_utf8_lossy(&output.stderr).to_string();
        assert!(!output.status.success(), "buf_8 alone passed: {}", text(&output));
        let netlist = pdk.join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
        assert!(stderr.contains(&netlist.display().to_string()) && stderr.contains("sky130_fd_sc_hd__buf_8"), "{stderr}");
        assert!(!stderr.contains("mapping") && !stderr.contains("stage"), "{stderr}");
        assert!(!build.join("current").exists());
    }
}

#[test]
fn missing_cell_with_its_row_is_left_out_and_named() {
    // buf_8 is the holding playback's aggressor, so the kit keeps it and loses nand2_4
    let build = build_dir("missing_cell_row");
    let pdk = kit_without(&build_dir("missing_cell_row_kit"), "nand2_4");
    let case = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/pending/missing_nand2_4/signoff/pending");
    let output = job(&build).args(["--cell", "nand2_4", "--pending"]).arg(case).env("PDK_ROOT", &pdk).output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    assert!(output.status.success(), "{}", text(&output));
    assert!(stderr.contains("hd lacks cell nand2_4") && stderr.contains("sky130_fd_sc_hd__nand2_4"), "{stderr}");
    let liberty = fs::read_to_string(build.join(LIBERTY)).unwrap();
    assert!(liberty.contains("cell (\"sky130_fd_sc_hd__inv_2\")") && !liberty.contains("nand2_4"), "{liberty}");
    let report = fs::read_to_string(build.join("reports/ci.md")).unwrap();
    assert!(report.contains("| hd | inv_2, nor2_1, clkbuf_4 | nand2_4 |"), "{report}");
}

#[test]
fn kit_without_the_aggressor_fails_naming_it() {
    // buf_8 left out by its row, but the holding playback needs it as the aggressor
    let build = build_dir("missing_aggressor");
    let pdk = kit_without(&build_dir("missing_aggressor_kit"), "buf_8");
    let output = job(&build).args(["--cell", "buf_8", "--pending"]).arg(missing_cell_case()).env("PDK_ROOT", &pdk).output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    assert!(!output.status.success(), "the job passed without its aggressor: {}", text(&output));
    let netlist = pdk.join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    assert!(
        stderr.contains("the holding playback's aggressor sky130_fd_sc_hd__buf_8 is not in the kit netlist")
            && stderr.contains(&netlist.display().to_string()),
        "{stderr}"
    );
    assert!(!build.join("current").exists());
}

// ---------------------------------------------------------------------------
// A narrowed job on a build folder that holds a wider set
// ---------------------------------------------------------------------------

fn current_job(build: &Path) -> String {
    fs::read_link(build.join("current")).unwrap().file_name().unwrap().to_string_lossy().into_owned()
}

/// the published record, edited as a wider or older set would have it
fn edit_record(build: &Path, edit: impl Fn(&mut toml::Table)) {
    let path = build.join("current/outputs.toml");
    let mut record: toml::Table = fs::read_to_string(&path).unwrap().parse().unwrap();
    edit(&mut record);
    fs::write(&path, toml::to_string(&record).unwrap()).unwrap();
}

fn record_output<'a>(record: &'a mut toml::Table, path: &str) -> &'a mut toml::Table {
    let outputs = record.get_mut("output").and_then(|o| o.as_array_mut()).expect("outputs.toml holds no [[output]]");
    let found = outputs.iter_mut().find(|o| o.get("path").and_then(|p| p.as_str()) == Some(path));
    found.and_then(|o| o.as_table_mut()).unwrap_or_else(|| panic!("outputs.toml holds no output {path}"))
}

#[test]
fn narrowed_job_carries_what_it_did_not_run() {
    let build = build_dir("narrowed");
    let cells = ["--library", "hd", "--cell", "inv_2", "--cell", "nor2_1", "--cell", "clkbuf_4"];
    let hot = "lib/hd/sky130_fd_sc_hd__ff_150C_1v95.lib";

    // the wider set: two corners
    let wide = narrowed(&build, &[&cells[..], &["--corner", "tt_025C_1v80", "--corner", "ff_150C_1v95"]].concat()).output().unwrap();
    assert!(wide.status.success(), "{}", text(&wide));
    let first = current_job(&build);
    let hot_liberty = fs::read(build.join(hot)).unwrap();

    // one corner again: the other is carried, and the report names its job
    let typical = [&cells[..], &["--corner", "tt_025C_1v80"]].concat();
    let output = narrowed(&build, &typical).output().unwrap();
    assert!(output.status.success(), "{}", text(&output));
    assert_ne!(current_job(&build), first);
    assert!(fs::read(build.join(hot)).is_ok_and(|carried| carried == hot_liberty), "{hot} was not carried whole");
    assert!(build.join("tables/hd/ff/inv_2/iv_high.csv").is_file());
    let report = fs::read_to_string(build.join("reports/ci.md")).unwrap();
    assert!(report.contains(&format!("| `{hot}` | {first} |")), "{report}");
    assert!(report.contains(&format!("| `tables/hd/ff/inv_2` | {first} |")), "{report}");
    assert!(build.join(format!("reports/carried/{first}/ci.md")).is_file());
    assert!(String::from_utf8_lossy(&output.stderr).contains("carried"), "{}", text(&output));

    // a published Liberty that holds a cell the job did not run is not dropped
    let second = current_job(&build);
    edit_record(&build, |record| {
        let liberty = record_output(record, LIBERTY);
        liberty["cells"].as_array_mut().unwrap().push("sky130_fd_sc_hd__buf_8".into());
    });
    let output = narrowed(&build, &typical).output().unwrap();
    assert!(!output.status.success(), "{}", text(&output));
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    assert!(stderr.contains("sky130_fd_sc_hd__buf_8") && stderr.contains(LIBERTY) && stderr.contains("--replace"), "{stderr}");
    assert_eq!(current_job(&build), second);
    edit_record(&build, |record| {
        let liberty = record_output(record, LIBERTY);
        liberty["cells"].as_array_mut().unwrap().retain(|c| c.as_str() != Some("sky130_fd_sc_hd__buf_8"));
    });

    // an output made from other kit files or by another program is not carried
    edit_record(&build, |record| {
        record_output(record, hot)["fingerprint"] = "0".repeat(64).into();
    });
    let output = narrowed(&build, &typical).output().unwrap();
    assert!(!output.status.success(), "{}", text(&output));
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    assert!(stderr.contains(hot) && stderr.contains(&first) && stderr.contains("--replace"), "{stderr}");
    assert_eq!(current_job(&build), second);

    // --replace publishes the job's own set alone, and its report lists what it dropped
    let output = narrowed(&build, &[&typical[..], &["--replace"]].concat()).output().unwrap();
    assert!(output.status.success(), "{}", text(&output));
    assert!(!build.join(hot).exists() && !build.join("tables/hd/ff").exists());
    let report = fs::read_to_string(build.join("reports/ci.md")).unwrap();
    assert!(report.contains(&format!("| `{hot}` | {first} |")) && report.contains("--replace"), "{report}");
    assert!(!build.join("reports/carried").exists());
}

// a narrowing that leaves a Liberty unmappable fails before it runs a deck
#[test]
fn unmappable_narrowing_fails_before_any_run() {
    let build = build_dir("unmappable");
    let failed = narrowed(&build, &["--library", "hd", "--cell", "buf_8", "--corner", "tt_025C_1v80"]).output().unwrap();
    let said = text(&failed);
    assert!(!failed.status.success(), "{said}");
    assert!(said.contains("hd tt_025C_1v80 with cells buf_8, before any run: no inverter (cell sky130_fd_sc_hd__inv_2)"), "{said}");
    assert!(!build.join("cache").exists() || entries(&build.join("cache")).is_empty(), "{:?}", entries(&build.join("cache")));
}
