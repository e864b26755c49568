// ---------------------------------------------------------------------------
// main.rs                Command line of the swank binary
// ---------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand, ValueEnum};

#[derive(Parser)]
#[command(name = "swank", version, about = "Switch-Wire Aggressor Noise Kit")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Characterise a sample and write its models under the build folder
    Run {
        /// Which fixed sample to run
        #[arg(long, value_enum, default_value = "ci")]
        sample: Sample,
        /// Output folder
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// Parallel ngspice runs (default: the number of cores)
        #[arg(long)]
        workers: Option<usize>,
        /// Keep only this library of the sample (hd or hdll); may be repeated
        #[arg(long = "library")]
        libraries: Vec<String>,
        /// Keep only this cell of the sample (inv_2, nand2_4); may be repeated
        #[arg(long = "cell")]
        cells: Vec<String>,
        /// Keep only this corner of the sample (ss_n40C_1v44); may be repeated
        #[arg(long = "corner")]
        corners: Vec<String>,
        /// Pending list (default: signoff/pending of the project that holds the working folder)
        #[arg(long)]
        pending: Option<PathBuf>,
        /// Publish this job's outputs alone, dropping those of the last set that it did not make
        #[arg(long)]
        replace: bool,
    },
    /// Print signoff/pending; fail when an accuracy check stands on it or a row is garbled
    Pending {
        /// The list to read (default: signoff/pending of the project that holds the working folder)
        #[arg(long)]
        file: Option<PathBuf>,
    },
    /// Play back the named holding cases; exit 1 when a glitch error is past its bound
    Cases {
        /// Run only this case; may be repeated
        #[arg(long = "name")]
        names: Vec<String>,
        /// Case file
        #[arg(long, default_value = "tests/cases/holding_faults.toml")]
        file: PathBuf,
        /// Build folder of the run whose tables the models are fitted from
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// Parallel ngspice runs (default: the number of cores)
        #[arg(long)]
        workers: Option<usize>,
    },
    /// Compare the sample's netlists with those a sign-off run wrote
    Netlists {
        #[arg(long, value_enum, default_value = "ci")]
        sample: Sample,
        /// Folder of the sign-off runs
        #[arg(long, default_value = "build/signoff")]
        signoff: PathBuf,
    },
}

#[derive(Clone, Copy, ValueEnum)]
enum Sample {
    /// six cells at tt_025C_1v80, three at ss_n40C_1v44 and ff_150C_1v95
    Ci,
    /// six cells at all 14 corners
    Full,
}

impl Sample {
    fn fixed(self) -> swank::flow::Sample {
        match self {
            Sample::Ci => swank::flow::Sample::ci(),
            Sample::Full => swank::flow::Sample::full(),
        }
    }
}

fn main() -> ExitCode {
    // a closed pipe ends the process quietly, as it ends other Unix tools, instead of a panic in println
    unsafe { libc::signal(libc::SIGPIPE, libc::SIG_DFL) };
    let cli = Cli::parse();
    match cli.command {
        Command::Run { sample, build, workers, libraries, cells, corners, pending, replace } => {
            let workers = workers.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
            let sample = sample.fixed();
            if let Err(error) = swank::spice::stop::install() {
                eprintln!("swank: {error}");
                return ExitCode::FAILURE;
            }
            let job = sample.narrow(&libraries, &cells, &corners).and_then(|sample| {
                swank::flow::run(&sample, &build, workers, &pending_path(pending)?, replace)
            });
            match job {
                Ok(summary) => {
                    println!("{summary}");
                    ExitCode::SUCCESS
                }
                // a stopped job's errors are those of the runs it cut short, and the stop says why it ended
                Err(_) if swank::spice::stop::stopping() => ExitCode::FAILURE,
                Err(error) => {
                    eprintln!("swank: {error}");
                    ExitCode::FAILURE
                }
            }
        }
        Command::Pending { file } => match pending(file) {
            Ok(()) => ExitCode::SUCCESS,
            Err(error) => {
                eprintln!("swank: {error}");
                ExitCode::FAILURE
            }
        },
        Command::Cases { names, file, build, workers } => {
            let workers = workers.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
            if let Err(error) = swank::spice::stop::install() {
                eprintln!("swank: {error}");
                return ExitCode::FAILURE;
            }
            match cases(&names, &file, &build, workers) {
                Ok(true) => ExitCode::SUCCESS,
                Ok(false) => ExitCode::FAILURE,
                Err(_) if swank::spice::stop::stopping() => ExitCode::FAILURE,
                Err(error) => {
                    eprintln!("swank: {error}");
                    ExitCode::FAILURE
                }
            }
        }
        Command::Netlists { sample, signoff } => {
            match swank::flow::compare_netlists(&sample.fixed(), &signoff) {
                Ok(lines) => {
                    print!("{lines}");
                    ExitCode::SUCCESS
                }
                Err(error) => {
                    eprintln!("swank: {error}");
                    ExitCode::FAILURE
                }
            }
        }
    }
}

fn pending(file: Option<PathBuf>) -> swank::Result<()> {
    let list = swank::report::pending::read(&pending_path(file)?)?;
    println!("read {}", list.path.display());
    for row in &list.rows {
        println!("{:<40} {}", row.key, row.reason);
    }
    println!("{} open rows", list.rows.len());
    let accuracy = swank::report::pending::accuracy_rows(&list.rows);
    if !accuracy.is_empty() {
        let keys: Vec<&str> = accuracy.iter().map(|r| r.key.as_str()).collect();
        return Err(swank::Error::new(format!("accuracy checks stand on {}: {}", list.path.display(), keys.join(", "))));
    }
    Ok(())
}

/// One line a case, and a miss line for each case past its bound; true when every case passes.
fn cases(names: &[String], file: &std::path::Path, build: &std::path::Path, workers: usize) -> swank::Result<bool> {
    use swank::playback::case::{read_cases, run_cases, select};
    let here = std::env::current_dir().map_err(|e| swank::Error::new(format!("working folder: {e}")))?;
    let root = swank::report::pending::find_root(&here)?;
    let chosen = select(&read_cases(file, &root)?, names, file)?;
    let runner = swank::spice::runner::Runner::new(build, workers)?;
    let results = run_cases(build, &runner, &chosen)?;
    for result in &results {
        eprintln!("{}", result.detail());
        println!("{}", result.line());
    }
    let mut every = true;
    for result in results.iter().filter(|result| !result.passes()) {
        println!("{}", result.miss_line());
        every = false;
    }
    Ok(every)
}

/// named list or project default
fn pending_path(file: Option<PathBuf>) -> swank::Result<PathBuf> {
    match file {
        Some(file) => Ok(file),
        None => {
            let here = std::env::current_dir().map_err(|e| swank::Error::new(format!("working folder: {e}")))?;
            Ok(swank::report::pending::find_root(&here)?.join("signoff").join("pending"))
        }
    }
}
