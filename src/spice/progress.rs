// ---------------------------------------------------------------------------
// progress.rs            Decks done, cache hits and time left
// ---------------------------------------------------------------------------

use std::fmt::Write as _;
use std::io::IsTerminal;
use std::sync::Mutex;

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

pub fn line(counts: &Counts, workers: usize) -> String {
    let mut line = if counts.expected == 0 {
        format!("swank: decks {} of a total not given", counts.done)
    } else if counts.done > counts.expected {
        format!("swank: decks {}, more than the {} expected", counts.done, counts.expected)
    } else {
        format!("swank: decks {} of about {}", counts.done, counts.expected)
    };
    write!(line, ", {} from cache", counts.cached).unwrap();
    if counts.failed > 0 {
        write!(line, ", {} failed", counts.failed).unwrap();
    }
    write!(line, ", ngspice {:.0} s", counts.ngspice_seconds).unwrap();
    if counts.expected == 0 || counts.done > counts.expected {
        line.push_str(", time left unknown");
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
// Reporter
// ---------------------------------------------------------------------------

/// stderr line after every deck
pub struct Progress {
    workers: usize,
    terminal: bool,
    shown: Mutex<Shown>,
}

#[derive(Default)]
struct Shown {
    counts: Counts,
    printed: bool,
}

impl Progress {
    pub fn new(workers: usize) -> Progress {
        Progress { workers, terminal: std::io::stderr().is_terminal(), shown: Mutex::new(Shown::default()) }
    }

    pub fn expect(&self, decks: usize) {
        self.shown.lock().unwrap().counts.expected += decks;
    }

    pub fn finished(&self, finished: Finished) {
        let mut shown = self.shown.lock().unwrap();
        shown.counts.add(finished);
        let line = line(&shown.counts, self.workers);
        // printed under the lock, so that lines keep the order of the counts
        if self.terminal {
            eprint!("\r{line}\x1b[K");
        } else {
            eprintln!("{line}");
        }
        shown.printed = true;
    }

    /// ends a terminal line
    pub fn end(&self) {
        let shown = self.shown.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        if self.terminal && shown.printed {
            eprintln!();
        }
    }

    pub fn counts(&self) -> Counts {
        self.shown.lock().unwrap().counts.clone()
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
}
