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
    },
    /// Print signoff/pending; fail when an accuracy check stands on it or a row is garbled
    Pending {
        #[arg(long, default_value = "signoff/pending")]
        file: PathBuf,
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
    Ci,
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    match cli.command {
        Command::Run { sample, build, workers } => {
            let workers = workers.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
            let sample = match sample {
                Sample::Ci => swank::flow::Sample::ci(),
            };
            if let Err(error) = swank::stop::install() {
                eprintln!("swank: {error}");
                return ExitCode::FAILURE;
            }
            match swank::flow::run(&sample, &build, workers) {
                Ok(summary) => {
                    println!("{summary}");
                    ExitCode::SUCCESS
                }
                Err(error) => {
                    eprintln!("swank: {error}");
                    ExitCode::FAILURE
                }
            }
        }
        Command::Pending { file } => match pending(&file) {
            Ok(()) => ExitCode::SUCCESS,
            Err(error) => {
                eprintln!("swank: {error}");
                ExitCode::FAILURE
            }
        },
        Command::Netlists { sample, signoff } => {
            let sample = match sample {
                Sample::Ci => swank::flow::Sample::ci(),
            };
            match swank::flow::compare_netlists(&sample, &signoff) {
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

fn pending(file: &std::path::Path) -> swank::Result<()> {
    let text = std::fs::read_to_string(file).map_err(|e| swank::Error::new(format!("{}: {e}", file.display())))?;
    let rows = swank::pending::parse(&text)?;
    for row in &rows {
        println!("{:<40} {}", row.key, row.reason);
    }
    println!("{} open rows", rows.len());
    let accuracy = swank::pending::accuracy_rows(&rows);
    if !accuracy.is_empty() {
        let keys: Vec<&str> = accuracy.iter().map(|r| r.key.as_str()).collect();
        return Err(swank::Error::new(format!("accuracy checks stand on {}: {}", file.display(), keys.join(", "))));
    }
    Ok(())
}
