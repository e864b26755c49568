// ---------------------------------------------------------------------------
// stop.rs                SIGINT, SIGTERM, SIGHUP end child processes too
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::fs;
use std::io::ErrorKind;
use std::path::{Path, PathBuf};
use std::process::{Child, Command, ExitStatus};
use std::sync::atomic::{AtomicBool, Ordering};
use std::sync::{Arc, Mutex, MutexGuard, OnceLock};
use std::thread;
use std::time::{Duration, Instant};

use signal_hook::consts::{SIGHUP, SIGINT, SIGTERM};
use signal_hook::iterator::Signals;

use crate::{fail, Error, Result};

/// A closed terminal (SIGHUP) stops the job as SIGINT and SIGTERM do.
pub const STOP_SIGNALS: [libc::c_int; 3] = [SIGINT, SIGTERM, SIGHUP];

/// SIGTERM to SIGKILL wait
pub const GRACE: Duration = Duration::from_secs(2);

// ---------------------------------------------------------------------------
// Children and folders
// ---------------------------------------------------------------------------

struct State {
    stopping: bool,
    installed: bool,
    children: BTreeSet<u32>,
    folders: Vec<PathBuf>,
}

/// children and folders of a stop
pub struct Stopper {
    state: Mutex<State>,
}

/// recorded until reaped
pub struct Running<'a> {
    child: Child,
    stopper: &'a Stopper,
}

impl Stopper {
    const fn new() -> Stopper {
        Stopper {
            state: Mutex::new(State {
                stopping: false,
                installed: false,
                children: BTreeSet::new(),
                folders: Vec::new(),
            }),
        }
    }

    // the stop must run even after a thread panicked holding the lock
    fn state(&self) -> MutexGuard<'_, State> {
        self.state.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
    }

    pub fn stopping(&self) -> bool {
        self.state().stopping
    }

    /// The child starts under the lock, so none starts after a stop began.
    pub fn spawn(&self, command: &mut Command) -> Result<Running<'_>> {
        let program = command.get_program().to_string_lossy().into_owned();
        let mut state = self.state();
        if state.stopping {
            fail!("{program} not started: the job is stopping");
        }
        let child = command.spawn().map_err(|e| Error::new(format!("{program} did not start: {e}")))?;
        state.children.insert(child.id());
        Ok(Running { child, stopper: self })
    }

    pub fn remove_on_stop(&self, folder: &Path) {
        self.state().folders.push(folder.to_path_buf());
    }

    pub fn forget(&self, folder: &Path) {
        self.state().folders.retain(|kept| kept != folder);
    }

    /// end children, remove folders
    pub fn sweep(&self) {
        let mut state = self.state();
        state.stopping = true;
        signal_all(&state.children, libc::SIGTERM);
        drop(state);
        if !self.wait_for_children(GRACE) {
            signal_all(&self.state().children, libc::SIGKILL);
            self.wait_for_children(GRACE);
        }
        let folders = self.state().folders.clone();
        for folder in folders {
            remove_folder(&folder);
        }
    }

    /// false when `limit` passes first
    fn wait_for_children(&self, limit: Duration) -> bool {
        let start = Instant::now();
        loop {
            if self.state().children.iter().all(|&pid| has_ended(pid)) {
                return true;
            }
            if start.elapsed() >= limit {
                return false;
            }
            thread::sleep(Duration::from_millis(20));
        }
    }
}

impl Running<'_> {
    pub fn id(&self) -> u32 {
        self.child.id()
    }

    /// Waits for the child to end, forgets it, then reaps it. Until it is
    /// reaped its pid cannot be given to another process, so a stop that
    /// signals every recorded pid never reaches a stranger.
    pub fn wait(mut self) -> Result<ExitStatus> {
        let pid = self.child.id();
        wait_without_reaping(pid).map_err(|e| Error::new(format!("waiting for process {pid}: {e}")))?;
        self.stopper.state().children.remove(&pid);
        self.child.wait().map_err(|e| Error::new(format!("reaping process {pid}: {e}")))
    }
}

/// A runner thread may still write in the folder as its child ends, so a
/// failed removal is tried again.
fn remove_folder(folder: &Path) {
    for attempt in 1..=3 {
        let removed = match fs::symlink_metadata(folder) {
            Ok(meta) if !meta.is_dir() => fs::remove_file(folder),
            _ => fs::remove_dir_all(folder),
        };
        match removed {
            Err(e) if e.kind() != ErrorKind::NotFound => {
                if attempt == 3 {
                    eprintln!("swank: stopping: {}: {e}", folder.display());
                }
                thread::sleep(Duration::from_millis(50));
            }
            _ => return,
        }
    }
}

fn signal_all(children: &BTreeSet<u32>, signal: libc::c_int) {
    for &pid in children {
        // a child that ended and awaits its reaping takes the signal harmlessly
        unsafe { libc::kill(pid as libc::pid_t, signal) };
    }
}

fn wait_without_reaping(pid: u32) -> std::io::Result<()> {
    loop {
        let mut info: libc::siginfo_t = unsafe { std::mem::zeroed() };
        let done = unsafe { libc::waitid(libc::P_PID, pid as libc::id_t, &mut info, libc::WEXITED | libc::WNOWAIT) };
        if done == 0 {
            return Ok(());
        }
        let error = std::io::Error::last_os_error();
        if error.kind() != ErrorKind::Interrupted {
            return Err(error);
        }
    }
}

/// A pid that is no child of this process any more counts as ended.
fn has_ended(pid: u32) -> bool {
    let mut info: libc::siginfo_t = unsafe { std::mem::zeroed() };
    let options = libc::WEXITED | libc::WNOWAIT | libc::WNOHANG;
    let done = unsafe { libc::waitid(libc::P_PID, pid as libc::id_t, &mut info, options) };
    done != 0 || unsafe { info.si_pid() } != 0
}

// ---------------------------------------------------------------------------
// The process's stopper
// ---------------------------------------------------------------------------

static STOPPER: Stopper = Stopper::new();

static SIGNALLED: OnceLock<Arc<AtomicBool>> = OnceLock::new();

/// The job may end while the stop thread sweeps, for instance when a run
/// fails because its ngspice was stopped. Its exit then waits here for the
/// stop thread, which ends the process by the signal.
extern "C" fn exit_after_the_stop() {
    if SIGNALLED.get().is_some_and(|flag| flag.load(Ordering::SeqCst)) {
        loop {
            thread::park();
        }
    }
}

/// On the first signal a thread sweeps, then ends the process by the same
/// signal so that its parent sees how it ended.
pub fn install() -> Result<()> {
    let mut state = STOPPER.state();
    if state.installed {
        return Ok(());
    }
    let flag = SIGNALLED.get_or_init(|| Arc::new(AtomicBool::new(false)));
    for signal in STOP_SIGNALS {
        signal_hook::flag::register(signal, Arc::clone(flag)).map_err(|e| Error::new(format!("signal handler: {e}")))?;
    }
    if unsafe { libc::atexit(exit_after_the_stop) } != 0 {
        fail!("exit handler not registered");
    }
    let mut signals = Signals::new(STOP_SIGNALS).map_err(|e| Error::new(format!("signal handlers: {e}")))?;
    thread::Builder::new()
        .name("stop".to_string())
        .spawn(move || {
            if let Some(signal) = signals.forever().next() {
                STOPPER.sweep();
                let _ = signal_hook::low_level::emulate_default_handler(signal);
            }
        })
        .map_err(|e| Error::new(format!("signal thread: {e}")))?;
    state.installed = true;
    Ok(())
}

pub fn spawn(command: &mut Command) -> Result<Running<'static>> {
    STOPPER.spawn(command)
}

pub fn remove_on_stop(folder: &Path) {
    STOPPER.remove_on_stop(folder)
}

pub fn forget(folder: &Path) {
    STOPPER.forget(folder)
}

pub fn stopping() -> bool {
    STOPPER.stopping()
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

// Each test has its own Stopper: a sweep of the process's one would refuse
// every later child of the other tests in this binary.
#[cfg(test)]
mod tests {
    use super::*;
    use std::os::unix::process::ExitStatusExt;

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join("swank-stop-tests").join(format!("{name}-{}", std::process::id()));
        let _ = fs::remove_dir_all(&dir);
        fs::create_dir_all(dir.join("inner")).unwrap();
        fs::write(dir.join("inner/deck.sp"), "* run\n").unwrap();
        dir
    }

    fn alive(pid: u32) -> bool {
        unsafe { libc::kill(pid as libc::pid_t, 0) == 0 }
    }

    #[test]
    fn sweep_ends_children_and_removes_folders() {
        let stopper = Stopper::new();
        let folder = scratch("sweep");
        let kept = scratch("kept");
        let lock = scratch("lock").join("stage.lock");
        fs::write(&lock, "").unwrap();
        stopper.remove_on_stop(&folder);
        stopper.remove_on_stop(&kept);
        stopper.remove_on_stop(&lock);
        stopper.forget(&kept);
        let sleeper = stopper.spawn(Command::new("sleep").arg("30")).unwrap();
        let pid = sleeper.id();
        assert!(alive(pid));

        let start = Instant::now();
        stopper.sweep();
        assert!(start.elapsed() < GRACE, "SIGTERM took {:?}", start.elapsed());
        assert!(!folder.exists());
        assert!(!lock.exists(), "a registered file stays after the stop");
        assert!(kept.join("inner/deck.sp").is_file());
        assert_eq!(sleeper.wait().unwrap().signal(), Some(libc::SIGTERM));
        assert!(!alive(pid));
        assert!(stopper.children_left().is_empty());

        let error = stopper.spawn(&mut Command::new("true")).err().expect("a child started after the stop");
        assert!(error.message.contains("true not started: the job is stopping"), "{error}");
        fs::remove_dir_all(&kept).unwrap();
    }

    #[test]
    fn a_child_that_ignores_sigterm_gets_sigkill() {
        let stopper = Stopper::new();
        let folder = scratch("stubborn");
        let ready = folder.join("ready");
        let script = format!("trap '' TERM; touch '{}'; exec sleep 30", ready.display());
        let stubborn = stopper.spawn(Command::new("sh").arg("-c").arg(script)).unwrap();
        let start = Instant::now();
        while !ready.exists() {
            assert!(start.elapsed() < Duration::from_secs(10), "the shell never set its trap");
            thread::sleep(Duration::from_millis(10));
        }

        let start = Instant::now();
        stopper.sweep();
        assert!(start.elapsed() >= GRACE && start.elapsed() < 3 * GRACE, "{:?}", start.elapsed());
        assert_eq!(stubborn.wait().unwrap().signal(), Some(libc::SIGKILL));
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_reaped_child_is_forgotten() {
        let stopper = Stopper::new();
        let child = stopper.spawn(&mut Command::new("true")).unwrap();
        assert_eq!(stopper.children_left().len(), 1);
        assert!(child.wait().unwrap().success());
        assert!(stopper.children_left().is_empty());
    }

    #[test]
    fn a_program_that_cannot_start_is_named() {
        let stopper = Stopper::new();
        let error = stopper.spawn(&mut Command::new("/nonexistent/ngspice")).err().unwrap();
        assert!(error.message.contains("/nonexistent/ngspice did not start"), "{error}");
        assert!(stopper.children_left().is_empty());
    }

    impl Stopper {
        fn children_left(&self) -> Vec<u32> {
            self.state().children.iter().copied().collect()
        }
    }
}
