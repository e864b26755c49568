// ---------------------------------------------------------------------------
// stop.rs                Child runs, time limits and stops on signals
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::fs;
use std::io::ErrorKind;
use std::os::fd::{AsRawFd, FromRawFd, OwnedFd, RawFd};
use std::os::unix::net::UnixStream;
use std::os::unix::process::CommandExt;
use std::path::{Path, PathBuf};
use std::process::{Child, Command, ExitStatus, Stdio};
use std::sync::atomic::{AtomicBool, Ordering};
use std::sync::{Arc, Mutex, MutexGuard, OnceLock};
use std::thread;
use std::time::{Duration, Instant};

use signal_hook::consts::{SIGHUP, SIGINT, SIGTERM};
use signal_hook::iterator::Signals;

use crate::spice::progress;
use crate::{fail, Error, Result};

/// A closed terminal (SIGHUP) stops the job as SIGINT and SIGTERM do.
pub const STOP_SIGNALS: [libc::c_int; 3] = [SIGINT, SIGTERM, SIGHUP];

/// SIGTERM to SIGKILL wait
pub const GRACE: Duration = Duration::from_secs(2);

/// wait between looks where no pidfd is had
const POLL: Duration = Duration::from_millis(20);

// ---------------------------------------------------------------------------
// Guard of the process groups
// ---------------------------------------------------------------------------

/// A child gets SIGKILL when this process dies, but its own children do not.
/// The guard is told of every child's process group (`+pid`, `-pid`) and
/// kills the groups still open once its input closes, which the kernel does
/// when this process dies, however it dies.
const GUARD: &str = "\
trap '' INT TERM HUP
groups=' '
while read -r sign group; do
    case $sign$groups in
        +*) groups=\"$groups$group \" ;;
        -*\" $group \"*) groups=\"${groups%% $group *} ${groups#* $group }\" ;;
    esac
done
for group in $groups; do
    kill -s KILL -- \"-$group\" 2>/dev/null
done
";

struct Guard {
    child: Child,
    stream: UnixStream,
}

impl Guard {
    /// The guard has a process group of its own, so a terminal's SIGINT
    /// leaves it to the stop. Both socket ends are closed on exec, so no
    /// other child holds the guard's input open.
    fn start() -> Result<Guard> {
        let (ours, theirs) = UnixStream::pair().map_err(|e| Error::new(format!("guard socket: {e}")))?;
        let child = Command::new("/bin/sh")
            .arg("-c")
            .arg(GUARD)
            .stdin(Stdio::from(OwnedFd::from(theirs)))
            .stdout(Stdio::null())
            .stderr(Stdio::null())
            .process_group(0)
            .spawn()
            .map_err(|e| Error::new(format!("the guard of child processes did not start: {e}")))?;
        Ok(Guard { child, stream: ours })
    }

    fn tell(&self, sign: u8, pid: u32) -> std::io::Result<()> {
        send_line(self.stream.as_raw_fd(), sign, pid)
    }
}

/// One `SIGN PID` line to the guard in one send, with no allocation, so that a
/// child can send it between fork and exec. MSG_NOSIGNAL: a guard that died
/// is an error here, not a SIGPIPE.
fn send_line(fd: RawFd, sign: u8, pid: u32) -> std::io::Result<()> {
    let mut digits = [0u8; 10];
    let (mut count, mut rest) = (0, pid);
    loop {
        digits[count] = b'0' + (rest % 10) as u8;
        count += 1;
        rest /= 10;
        if rest == 0 {
            break;
        }
    }
    let mut line = [0u8; 13];
    line[0] = sign;
    line[1] = b' ';
    for k in 0..count {
        line[2 + k] = digits[count - 1 - k];
    }
    line[2 + count] = b'\n';
    let length = 3 + count;
    let sent = unsafe { libc::send(fd, line.as_ptr().cast(), length, libc::MSG_NOSIGNAL) };
    match sent {
        -1 => Err(std::io::Error::last_os_error()),
        n if n as usize == length => Ok(()),
        _ => Err(std::io::Error::from(ErrorKind::WriteZero)),
    }
}

// ---------------------------------------------------------------------------
// Children and folders
// ---------------------------------------------------------------------------

struct State {
    stopping: bool,
    installed: bool,
    /// process group leaders, each the group's id
    children: BTreeSet<u32>,
    folders: Vec<PathBuf>,
    guard: Option<Guard>,
}

/// children and folders of a stop
pub struct Stopper {
    state: Mutex<State>,
}

/// recorded until reaped
pub struct Running<'a> {
    child: Child,
    /// readable once the child has ended
    pidfd: Option<OwnedFd>,
    stopper: &'a Stopper,
}

/// how a watched child ended
#[derive(Debug)]
pub enum Ended {
    Exited(ExitStatus),
    /// ended by the watchdog past its limit
    TimedOut,
}

impl Stopper {
    const fn new() -> Stopper {
        Stopper {
            state: Mutex::new(State {
                stopping: false,
                installed: false,
                children: BTreeSet::new(),
                folders: Vec::new(),
                guard: None,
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

    /// Every child of the job starts here, in a process group of its own that
    /// the guard is told of, and gets SIGKILL when the thread that started it
    /// ends. The child starts under the lock, so none starts after a stop
    /// began.
    pub fn spawn(&self, command: &mut Command) -> Result<Running<'_>> {
        let program = command.get_program().to_string_lossy().into_owned();
        let parent = std::process::id();
        command.process_group(0);
        unsafe { command.pre_exec(move || end_with_parent(parent)) };
        let mut state = self.state();
        if state.stopping {
            fail!("{program} not started: the job is stopping");
        }
        if state.guard.is_none() {
            state.guard = Some(Guard::start()?);
        }
        // The child tells the guard of its group before exec: told after spawn
        // returned, a job killed in between left the helpers of that run alive.
        if let Some(guard) = &state.guard {
            let fd = guard.stream.as_raw_fd();
            unsafe { command.pre_exec(move || send_line(fd, b'+', libc::getpid() as u32)) };
        }
        let child = command.spawn().map_err(|e| match e.raw_os_error() {
            Some(libc::EPIPE) | Some(libc::ECONNRESET) => Error::new(format!("{program} not started: the guard of child processes has ended ({e})")),
            _ => Error::new(format!("{program} did not start: {e}")),
        })?;
        let pid = child.id();
        state.children.insert(pid);
        Ok(Running { child, pidfd: pidfd_open(pid), stopper: self })
    }

    /// after the child ended, before it is reaped
    fn forget_child(&self, pid: u32) {
        let mut state = self.state();
        state.children.remove(&pid);
        if let Some(guard) = &state.guard {
            // a guard that died has no group left to end
            let _ = guard.tell(b'-', pid);
        }
    }

    pub fn remove_on_stop(&self, folder: &Path) {
        self.state().folders.push(folder.to_path_buf());
    }

    pub fn forget(&self, folder: &Path) {
        self.state().folders.retain(|kept| kept != folder);
    }

    /// End children and their groups, remove folders. SIGKILL goes to every
    /// group after the wait, for the helpers of a child that has ended.
    pub fn sweep(&self) {
        let mut state = self.state();
        state.stopping = true;
        signal_all(&state.children, libc::SIGTERM);
        drop(state);
        self.wait_for_children(GRACE);
        signal_all(&self.state().children, libc::SIGKILL);
        self.wait_for_children(GRACE);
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
            thread::sleep(POLL);
        }
    }
}

/// The guard reads the end of its input as the death of this process.
impl Drop for Stopper {
    fn drop(&mut self) {
        if let Some(guard) = self.state().guard.take() {
            let Guard { mut child, stream } = guard;
            drop(stream);
            let _ = child.wait();
        }
    }
}

impl Running<'_> {
    pub fn id(&self) -> u32 {
        self.child.id()
    }

    /// Waits for the child to end, or ends its group once `limit` has passed:
    /// SIGTERM, then SIGKILL after the grace. Helpers left in the group of an
    /// ended child get SIGKILL. The child is then forgotten and reaped; until
    /// it is reaped neither its pid nor its group id can go to another
    /// process, so a stop that signals every recorded group never reaches a
    /// stranger.
    pub fn wait_within(mut self, limit: Duration) -> Result<Ended> {
        let pid = self.child.id();
        let timed_out = !ends_within(pid, self.pidfd.as_ref(), limit);
        if timed_out {
            signal_group(pid, libc::SIGTERM);
            if !ends_within(pid, self.pidfd.as_ref(), GRACE) {
                signal_group(pid, libc::SIGKILL);
            }
        }
        wait_without_reaping(pid).map_err(|e| Error::new(format!("waiting for process {pid}: {e}")))?;
        signal_group(pid, libc::SIGKILL);
        self.stopper.forget_child(pid);
        let status = self.child.wait().map_err(|e| Error::new(format!("reaping process {pid}: {e}")))?;
        Ok(if timed_out { Ended::TimedOut } else { Ended::Exited(status) })
    }
}

/// Runs in the child before exec. PR_SET_PDEATHSIG fires when the thread
/// that forked the child ends, so every caller waits for its child on the
/// thread that started it. A parent that died before the prctl leaves the
/// child to another parent, and the child ends at once.
fn end_with_parent(parent: u32) -> std::io::Result<()> {
    if unsafe { libc::prctl(libc::PR_SET_PDEATHSIG, libc::SIGKILL) } != 0 {
        return Err(std::io::Error::last_os_error());
    }
    if unsafe { libc::getppid() } as u32 != parent {
        return Err(std::io::Error::from_raw_os_error(libc::ESRCH));
    }
    Ok(())
}

/// none where the kernel has no pidfd_open (before Linux 5.3)
fn pidfd_open(pid: u32) -> Option<OwnedFd> {
    let fd = unsafe { libc::syscall(libc::SYS_pidfd_open, pid as libc::pid_t, 0) };
    (fd >= 0).then(|| unsafe { OwnedFd::from_raw_fd(fd as i32) })
}

/// false when `limit` passes first
fn ends_within(pid: u32, pidfd: Option<&OwnedFd>, limit: Duration) -> bool {
    let start = Instant::now();
    loop {
        if has_ended(pid) {
            return true;
        }
        let left = limit.saturating_sub(start.elapsed());
        if left.is_zero() {
            return false;
        }
        match pidfd {
            Some(fd) => {
                let mut wanted = libc::pollfd { fd: fd.as_raw_fd(), events: libc::POLLIN, revents: 0 };
                let millis = left.as_millis().clamp(1, i32::MAX as u128) as i32;
                // a signal may cut the poll short; the loop looks again
                unsafe { libc::poll(&mut wanted, 1, millis) };
            }
            None => thread::sleep(left.min(POLL)),
        }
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

/// A group whose members have all ended takes the signal harmlessly.
fn signal_group(pid: u32, signal: libc::c_int) {
    unsafe { libc::kill(-(pid as libc::pid_t), signal) };
}

fn signal_all(children: &BTreeSet<u32>, signal: libc::c_int) {
    for &pid in children {
        signal_group(pid, signal);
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

fn signal_name(signal: libc::c_int) -> String {
    match signal {
        SIGINT => "SIGINT".to_string(),
        SIGTERM => "SIGTERM".to_string(),
        SIGHUP => "SIGHUP".to_string(),
        _ => format!("signal {signal}"),
    }
}

/// On the first signal a thread sweeps, says once why the job ended, then
/// ends the process by the same signal so that its parent sees how it ended.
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
                progress::silence();
                STOPPER.sweep();
                progress::say(&format!("swank: stopped by {}", signal_name(signal)));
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

    /// a zombie counts as ended
    fn alive(pid: u32) -> bool {
        fs::read_to_string(format!("/proc/{pid}/stat")).is_ok_and(|stat| stat.rsplit_once(") ").is_some_and(|(_, rest)| !rest.starts_with('Z')))
    }

    /// SIGKILL is taken when the process next runs, so the test gives it a second
    fn ends_soon(pid: u32) -> bool {
        let start = Instant::now();
        while alive(pid) {
            if start.elapsed() > Duration::from_secs(1) {
                return false;
            }
            thread::sleep(Duration::from_millis(10));
        }
        true
    }

    const LONG: Duration = Duration::from_secs(60);

    fn status(ended: Ended) -> ExitStatus {
        match ended {
            Ended::Exited(status) => status,
            Ended::TimedOut => panic!("timed out"),
        }
    }

    /// the pid a shell child wrote, within 10 s
    fn written_pid(path: &Path) -> u32 {
        let start = Instant::now();
        loop {
            if let Some(pid) = fs::read_to_string(path).ok().and_then(|text| text.trim().parse().ok()) {
                return pid;
            }
            assert!(start.elapsed() < Duration::from_secs(10), "{} never written", path.display());
            thread::sleep(Duration::from_millis(10));
        }
    }

    /// a shell whose helper sleeps, its pid written to `pid_file`, then `rest`
    fn with_helper(pid_file: &Path, rest: &str) -> Command {
        let mut command = Command::new("sh");
        command.arg("-c").arg(format!("sleep 30 & echo $! > '{}'; {rest}", pid_file.display()));
        command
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
        assert_eq!(status(sleeper.wait_within(LONG).unwrap()).signal(), Some(libc::SIGTERM));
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
        assert_eq!(status(stubborn.wait_within(LONG).unwrap()).signal(), Some(libc::SIGKILL));
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_reaped_child_is_forgotten() {
        let stopper = Stopper::new();
        let child = stopper.spawn(&mut Command::new("true")).unwrap();
        assert_eq!(stopper.children_left().len(), 1);
        assert!(status(child.wait_within(LONG).unwrap()).success());
        assert!(stopper.children_left().is_empty());
    }

    #[test]
    fn a_program_that_cannot_start_is_named() {
        let stopper = Stopper::new();
        let error = stopper.spawn(&mut Command::new("/nonexistent/ngspice")).err().unwrap();
        assert!(error.message.contains("/nonexistent/ngspice did not start"), "{error}");
        assert!(stopper.children_left().is_empty());
    }

    #[test]
    fn a_child_past_its_limit_is_ended_with_its_group() {
        let stopper = Stopper::new();
        let folder = scratch("limit");
        let pid_file = folder.join("helper");
        let running = stopper.spawn(&mut with_helper(&pid_file, "exec sleep 30")).unwrap();
        let helper = written_pid(&pid_file);
        let start = Instant::now();
        let ended = running.wait_within(Duration::from_millis(300)).unwrap();
        assert!(matches!(ended, Ended::TimedOut), "{ended:?}");
        assert!(start.elapsed() < GRACE, "SIGTERM took {:?}", start.elapsed());
        assert!(ends_soon(helper), "the helper outlived its timed-out parent");
        assert!(stopper.children_left().is_empty());
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_child_that_ignores_sigterm_past_its_limit_gets_sigkill() {
        let stopper = Stopper::new();
        let folder = scratch("limit_stubborn");
        let ready = folder.join("ready");
        let script = format!("trap '' TERM; touch '{}'; exec sleep 30", ready.display());
        let stubborn = stopper.spawn(Command::new("sh").arg("-c").arg(script)).unwrap();
        while !ready.exists() {
            thread::sleep(Duration::from_millis(10));
        }
        let start = Instant::now();
        assert!(matches!(stubborn.wait_within(Duration::from_millis(100)).unwrap(), Ended::TimedOut));
        assert!(start.elapsed() >= GRACE && start.elapsed() < 3 * GRACE, "{:?}", start.elapsed());
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn helpers_of_a_child_that_ended_end_with_it() {
        let stopper = Stopper::new();
        let folder = scratch("helpers");
        let pid_file = folder.join("helper");
        let running = stopper.spawn(&mut with_helper(&pid_file, "exit 3")).unwrap();
        let start = Instant::now();
        assert_eq!(status(running.wait_within(LONG).unwrap()).code(), Some(3));
        assert!(start.elapsed() < GRACE, "{:?}", start.elapsed());
        assert!(ends_soon(written_pid(&pid_file)), "the helper outlived its parent");
        fs::remove_dir_all(&folder).unwrap();
    }

    // The guard's input closes as it would when this process dies, here by the drop of its stopper.
    #[test]
    fn the_guard_ends_the_groups_still_open_when_its_input_closes() {
        let stopper = Stopper::new();
        let folder = scratch("guard");
        let pid_file = folder.join("helper");
        let running = stopper.spawn(&mut with_helper(&pid_file, "exec sleep 30")).unwrap();
        let (child, helper) = (running.id(), written_pid(&pid_file));
        std::mem::forget(running);
        drop(stopper);
        let start = Instant::now();
        while alive(child) || alive(helper) {
            assert!(start.elapsed() < Duration::from_secs(5), "the guard left the group running");
            thread::sleep(Duration::from_millis(10));
        }
        unsafe { libc::waitpid(child as libc::pid_t, std::ptr::null_mut(), 0) };
        fs::remove_dir_all(&folder).unwrap();
    }

    // the guard's line for the least and the largest pid, and a guard that has gone
    #[test]
    fn guard_lines_by_hand() {
        let (ours, theirs) = UnixStream::pair().unwrap();
        send_line(ours.as_raw_fd(), b'+', 0).unwrap();
        send_line(ours.as_raw_fd(), b'-', 4_294_967_295).unwrap();
        send_line(ours.as_raw_fd(), b'+', 40_712).unwrap();
        let mut read = [0u8; 64];
        let n = std::io::Read::read(&mut &theirs, &mut read).unwrap();
        assert_eq!(std::str::from_utf8(&read[..n]).unwrap(), "+ 0\n- 4294967295\n+ 40712\n");
        drop(theirs);
        let error = send_line(ours.as_raw_fd(), b'+', 1).unwrap_err();
        assert_eq!(error.raw_os_error(), Some(libc::EPIPE), "{error}");
    }

    // Two groups are reported open and the first one closed again: only the second may be ended.
    #[test]
    fn the_guard_ends_only_the_groups_left_open() {
        let group = || Command::new("sleep").arg("30").process_group(0).spawn().unwrap();
        let (mut closed, mut open) = (group(), group());
        let mut guard = Command::new("/bin/sh").arg("-c").arg(GUARD).stdin(Stdio::piped()).spawn().unwrap();
        let messages = format!("+ {}\n+ {}\n- {}\n", closed.id(), open.id(), closed.id());
        std::io::Write::write_all(guard.stdin.as_mut().unwrap(), messages.as_bytes()).unwrap();
        drop(guard.stdin.take());
        assert!(guard.wait().unwrap().success());
        assert_eq!(open.wait().unwrap().signal(), Some(libc::SIGKILL));
        assert!(alive(closed.id()), "a group reported closed was ended");
        closed.kill().unwrap();
        closed.wait().unwrap();
    }

    impl Stopper {
        fn children_left(&self) -> Vec<u32> {
            self.state().children.iter().copied().collect()
        }
    }
}
