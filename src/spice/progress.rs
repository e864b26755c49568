// ---------------------------------------------------------------------------
// progress.rs            Decks done, cache hits and time left
// ---------------------------------------------------------------------------

use std::fmt::Write as _;
use std::io::IsTerminal;
use std::sync::atomic::{AtomicBool, Ordering};
use std::sync::{Mutex, MutexGuard};

// ---------------------------------------------------------------------------
// Counts and line
// ---------------------------------------------------------------------------

/// how one deck ended
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Finished {
    Ran { ngspice_seconds: f64 },
    Cached,
    /// seconds if ngspice ran
    Failed { ngspice_seconds: Option<f64> },
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Counts {
    pub expected: usize,
    pub done: usize,
    pub cached: usize,
    pub failed: usize,
    /// ended processes, failed included
    pub runs: usize,
    pub ngspice_seconds: f64,
    /// holders that may still add decks
    pub growing: usize,
}

impl Counts {
    pub fn add(&mut self, finished: Finished) {
        self.done += 1;
        let seconds = match finished {
            Finished::Ran { ngspice_seconds } => Some(ngspice_seconds),
            Finished::Cached => {
                self.cached += 1;
                None
            }
            Finished::Failed { ngspice_seconds } => {
                self.failed += 1;
                ngspice_seconds
            }
        };
        if let Some(seconds) = seconds {
            self.runs += 1;
            self.ngspice_seconds += seconds;
        }
    }
}

/// mean run time per round left
pub fn time_left(counts: &Counts, workers: usize) -> Option<f64> {
    if counts.runs == 0 {
        return None;
    }
    let left = counts.expected.saturating_sub(counts.done);
    let rounds = left.div_ceil(workers.max(1));
    Some(rounds as f64 * counts.ngspice_seconds / counts.runs as f64)
}

pub fn duration(seconds: f64) -> String {
    let seconds = seconds.round();
    if seconds < 100.0 {
        format!("{seconds:.0} s")
    } else if seconds < 6000.0 {
        format!("{:.0} min", seconds / 60.0)
    } else {
        format!("{:.1} h", seconds / 3600.0)
    }
}

/// While refinement may still add decks the total is a floor, so no time is given.
pub fn line(counts: &Counts, workers: usize) -> String {
    let unknown = counts.expected == 0 || counts.done > counts.expected;
    let mut line = if counts.expected == 0 {
        format!("swank: decks {} of a total not given", counts.done)
    } else if counts.done > counts.expected {
        format!("swank: decks {}, more than the {} expected", counts.done, counts.expected)
    } else if counts.growing > 0 {
        format!("swank: decks {} of {} so far", counts.done, counts.expected)
    } else {
        format!("swank: decks {} of about {}", counts.done, counts.expected)
    };
    write!(line, ", {} from cache", counts.cached).unwrap();
    if counts.failed > 0 {
        write!(line, ", {} failed", counts.failed).unwrap();
    }
    write!(line, ", ngspice {:.0} s", counts.ngspice_seconds).unwrap();
    if unknown {
        line.push_str(", time left unknown");
    } else if counts.growing > 0 {
        line.push_str(", refinement under way, time left unknown");
    } else if counts.done == counts.expected {
        line.push_str(", none left expected");
    } else {
        match time_left(counts, workers) {
            Some(seconds) => write!(line, ", about {} left", duration(seconds)).unwrap(),
            None => line.push_str(", time left unknown until a deck runs"),
        }
    }
    line
}

// ---------------------------------------------------------------------------
// stderr
// ---------------------------------------------------------------------------

/// true while a terminal line waits for its end
static LINE_OPEN: Mutex<bool> = Mutex::new(false);

/// set when the job starts to stop, before its runs are ended
static SILENCED: AtomicBool = AtomicBool::new(false);

fn line_open() -> MutexGuard<'static, bool> {
    LINE_OPEN.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

/// Decks that end after this were cut short by the stop, so they are neither
/// counted nor shown.
pub fn silence() {
    SILENCED.store(true, Ordering::SeqCst);
}

fn silenced() -> bool {
    SILENCED.load(Ordering::SeqCst)
}

/// The silence is checked under the lock that `say` prints under, so no
/// progress line follows the stop's message.
fn print_progress(line: &str, terminal: bool) {
    let mut open = line_open();
    if silenced() {
        return;
    }
    if terminal {
        eprint!("\r{line}\x1b[K");
    } else {
        eprintln!("{line}");
    }
    *open = terminal;
}

fn end_line(open: &mut bool) {
    if *open {
        eprintln!();
        *open = false;
    }
}

/// one line on stderr, after an open progress line
pub fn say(message: &str) {
    let mut open = line_open();
    end_line(&mut open);
    eprintln!("{message}");
}

// ---------------------------------------------------------------------------
// Reporter
// ---------------------------------------------------------------------------

/// A terminal line is redrawn after every deck. A log gets a line each time
/// the decks done have grown by a twentieth of the total, and one at the end.
pub struct Progress {
    workers: usize,
    terminal: bool,
    shown: Mutex<Shown>,
}

#[derive(Default)]
struct Shown {
    counts: Counts,
    /// decks done at the last log line
    logged: usize,
}

impl Shown {
    /// the line to print after a deck
    fn next_line(&mut self, terminal: bool, workers: usize) -> Option<String> {
        if !terminal {
            if (self.counts.done - self.logged) * 20 < self.counts.expected.max(1) {
                return None;
            }
            self.logged = self.counts.done;
        }
        Some(line(&self.counts, workers))
    }

    /// a log's line for decks done since its last
    fn last_line(&mut self, terminal: bool, workers: usize) -> Option<String> {
        if terminal || self.counts.done == self.logged {
            return None;
        }
        self.logged = self.counts.done;
        Some(line(&self.counts, workers))
    }
}

/// held while its holder may still add decks
pub struct Growing<'a> {
    progress: &'a Progress,
}

impl Drop for Growing<'_> {
    fn drop(&mut self) {
        self.progress.shown().counts.growing -= 1;
    }
}

impl Progress {
    pub fn new(workers: usize) -> Progress {
        Progress { workers, terminal: std::io::stderr().is_terminal(), shown: Mutex::new(Shown::default()) }
    }

    fn shown(&self) -> MutexGuard<'_, Shown> {
        self.shown.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
    }

    pub fn expect(&self, decks: usize) {
        self.shown().counts.expected += decks;
    }

    pub fn growing(&self) -> Growing<'_> {
        self.shown().counts.growing += 1;
        Growing { progress: self }
    }

    pub fn finished(&self, finished: Finished) {
        let mut shown = self.shown();
        if silenced() {
            return;
        }
        shown.counts.add(finished);
        // printed under the lock, so that lines keep the order of the counts
        if let Some(line) = shown.next_line(self.terminal, self.workers) {
            print_progress(&line, self.terminal);
        }
    }

    /// ends a terminal line, or gives a log its last
    pub fn end(&self) {
        let mut shown = self.shown();
        if let Some(line) = shown.last_line(self.terminal, self.workers) {
            print_progress(&line, false);
        }
        end_line(&mut line_open());
    }

    pub fn counts(&self) -> Counts {
        self.shown().counts.clone()
    }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn counts(expected: usize, decks: &[Finished]) -> Counts {
        let mut counts = Counts { expected, ..Counts::default() };
        for &deck in decks {
            counts.add(deck);
        }
        counts
    }

    #[test]
    fn nothing_run_yet_says_so() {
        let none = counts(40, &[]);
        assert_eq!(time_left(&none, 8), None);
        assert_eq!(line(&none, 8), "swank: decks 0 of about 40, 0 from cache, ngspice 0 s, time left unknown until a deck runs");
        let cached = counts(40, &[Finished::Cached, Finished::Cached, Finished::Failed { ngspice_seconds: None }]);
        assert_eq!(time_left(&cached, 8), None);
        assert_eq!(
            line(&cached, 8),
            "swank: decks 3 of about 40, 2 from cache, 1 failed, ngspice 0 s, time left unknown until a deck runs"
        );
    }

    // 26 decks left on 8 workers are 4 rounds of the 10 s mean
    #[test]
    fn some_cached_counts_only_runs_in_the_mean() {
        let mut decks = vec![Finished::Cached; 6];
        decks.extend([Finished::Ran { ngspice_seconds: 4.0 }; 4]);
        decks.extend([Finished::Ran { ngspice_seconds: 16.0 }; 4]);
        let some = counts(40, &decks);
        assert_eq!((some.done, some.cached, some.runs), (14, 6, 8));
        assert_eq!(time_left(&some, 8), Some(40.0));
        assert_eq!(line(&some, 8), "swank: decks 14 of about 40, 6 from cache, ngspice 80 s, about 40 s left");
        assert_eq!(line(&some, 1), "swank: decks 14 of about 40, 6 from cache, ngspice 80 s, about 4 min left");
    }

    #[test]
    fn a_failed_run_counts_its_ngspice_time() {
        let decks = [Finished::Ran { ngspice_seconds: 2.0 }, Finished::Failed { ngspice_seconds: Some(6.0) }];
        let failed = counts(5, &decks);
        assert_eq!((failed.runs, failed.failed, failed.ngspice_seconds), (2, 1, 8.0));
        assert_eq!(time_left(&failed, 2), Some(8.0));
    }

    #[test]
    fn one_deck_left_takes_a_whole_mean() {
        let decks = [Finished::Ran { ngspice_seconds: 30.0 }; 3];
        assert_eq!(time_left(&counts(4, &decks), 8), Some(30.0));
        assert_eq!(time_left(&counts(3, &decks), 8), Some(0.0));
    }

    #[test]
    fn done_at_and_past_the_expected_total() {
        let decks = [Finished::Ran { ngspice_seconds: 3.0 }; 3];
        assert_eq!(line(&counts(3, &decks), 2), "swank: decks 3 of about 3, 0 from cache, ngspice 9 s, none left expected");
        let past = counts(2, &decks);
        assert_eq!(time_left(&past, 2), Some(0.0));
        assert_eq!(line(&past, 2), "swank: decks 3, more than the 2 expected, 0 from cache, ngspice 9 s, time left unknown");
        assert_eq!(line(&counts(0, &decks[..1]), 2), "swank: decks 1 of a total not given, 0 from cache, ngspice 3 s, time left unknown");
        assert_eq!(line(&counts(0, &[]), 2), "swank: decks 0 of a total not given, 0 from cache, ngspice 0 s, time left unknown");
    }

    #[test]
    fn durations_change_unit_past_their_limits() {
        assert_eq!(duration(99.4), "99 s");
        assert_eq!(duration(99.6), "2 min");
        assert_eq!(duration(100.0), "2 min");
        assert_eq!(duration(5999.0), "100 min");
        assert_eq!(duration(6000.0), "1.7 h");
    }

    #[test]
    fn expect_adds_to_the_total() {
        let progress = Progress::new(2);
        progress.expect(3);
        progress.expect(4);
        progress.finished(Finished::Cached);
        let counts = progress.counts();
        assert_eq!((counts.expected, counts.done, counts.cached), (7, 1, 1));
    }

    /// Lines printed for a run of decks: `totals` adds to the expected total
    /// before the deck of each listed index, and the end follows the last.
    fn printed(terminal: bool, decks: usize, totals: &[(usize, usize)]) -> Vec<String> {
        let mut shown = Shown::default();
        let mut lines = Vec::new();
        for deck in 0..decks {
            for &(at, total) in totals {
                if at == deck {
                    shown.counts.expected += total;
                }
            }
            shown.counts.add(Finished::Ran { ngspice_seconds: 1.0 });
            lines.extend(shown.next_line(terminal, 4));
        }
        lines.extend(shown.last_line(terminal, 4));
        lines
    }

    fn decks_done(line: &str) -> usize {
        line.strip_prefix("swank: decks ").unwrap().split(' ').next().unwrap().trim_end_matches(',').parse().unwrap()
    }

    #[test]
    fn a_log_gets_a_line_each_twentieth_of_the_decks() {
        let lines = printed(false, 2000, &[(0, 2000)]);
        assert_eq!(lines.len(), 20, "{lines:?}");
        assert!(lines[0].starts_with("swank: decks 100 of about 2000,"), "{}", lines[0]);
        assert!(lines[19].starts_with("swank: decks 2000 of about 2000,"), "{}", lines[19]);

        // one deck short of each twentieth, then the end's line
        let lines = printed(false, 2010, &[(0, 2010)]);
        assert_eq!(lines.len(), 20, "{lines:?}");
        assert_eq!((decks_done(&lines[0]), decks_done(&lines[18]), decks_done(&lines[19])), (101, 1919, 2010));
        assert_eq!(printed(false, 3, &[(0, 3)]).len(), 3);
        assert!(printed(false, 0, &[(0, 3)]).is_empty());
    }

    // the full run's total grew from 1,240 to over 2,200 in refinement rounds
    #[test]
    fn a_growing_total_keeps_a_log_to_a_line_each_twentieth_of_the_total() {
        let totals = [(0, 1240), (1000, 400), (1500, 400), (2000, 200)];
        let lines = printed(false, 2240, &totals);
        let expected = |done: usize| totals.iter().filter(|(at, _)| *at < done).map(|(_, total)| total).sum::<usize>();
        let mut last = 0;
        for line in &lines[..lines.len() - 1] {
            let done = decks_done(line);
            assert!((done - last) * 20 >= expected(done), "{line} after {last}");
            last = done;
        }
        assert_eq!(decks_done(lines.last().unwrap()), 2240);
        assert!(lines.len() <= 2240 * 20 / 1240 + 1, "{} lines", lines.len());
    }

    #[test]
    fn a_terminal_gets_a_line_each_deck() {
        let lines = printed(true, 2000, &[(0, 2000)]);
        assert_eq!(lines.len(), 2000);
        assert!(lines[0].starts_with("swank: decks 1 of about 2000,"), "{}", lines[0]);
        assert!(lines[1999].starts_with("swank: decks 2000 of about 2000,"), "{}", lines[1999]);
        assert_eq!(printed(true, 3, &[(0, 2), (2, 1)]).len(), 3);
    }

    #[test]
    fn refinement_under_way_gives_no_time() {
        let progress = Progress::new(2);
        progress.expect(10);
        let first = progress.growing();
        let second = progress.growing();
        progress.finished(Finished::Ran { ngspice_seconds: 3.0 });
        assert_eq!(progress.counts().growing, 2);
        assert_eq!(
            line(&progress.counts(), 2),
            "swank: decks 1 of 10 so far, 0 from cache, ngspice 3 s, refinement under way, time left unknown"
        );
        drop(first);
        assert!(line(&progress.counts(), 2).ends_with("refinement under way, time left unknown"));
        drop(second);
        assert_eq!(progress.counts().growing, 0);
        assert_eq!(line(&progress.counts(), 2), "swank: decks 1 of about 10, 0 from cache, ngspice 3 s, about 15 s left");
    }
}
