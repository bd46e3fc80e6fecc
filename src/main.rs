use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};

#[derive(Parser)]
#[command(name = "kalvt", version, about = "Sign-off timing views for the sg13g2 sequential cells")]
struct Arguments {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Characterise the configured cells at every point and write one Liberty file a point
    Characterise {
        /// Run configuration
        #[arg(long)]
        config: PathBuf,
        /// Only these cells (repeatable); the library then holds only them
        #[arg(long = "cell")]
        cells: Vec<String>,
        /// Only sessions whose name contains this text; writes no library
        #[arg(long)]
        session: Option<String>,
    },
    /// Timing-yield bounds, τ for the target yield and the device setting k; Monte Carlo where
    /// the input asks for it
    Yield {
        /// Yield input (TOML)
        #[arg(long)]
        input: PathBuf,
        /// Also write the report as JSON to this file
        #[arg(long)]
        json: Option<PathBuf>,
    },
    /// Recompute the paper's and the slides' figures and judge the Monte Carlo cases into one report
    YieldFigures {
        /// Folder of yield test cases
        #[arg(long)]
        cases: PathBuf,
        /// Markdown report to write
        #[arg(long)]
        output: PathBuf,
    },
    /// Compare every constraint and pulse-width table with a full-bracket reference library;
    /// a difference beyond the tolerance must stand on the pending list
    CompareTables {
        /// Reference library, searched over the full bracket
        #[arg(long)]
        reference: PathBuf,
        /// Library to check
        #[arg(long)]
        library: PathBuf,
        /// Largest difference allowed, in ps
        #[arg(long)]
        tolerance_ps: f64,
        /// List of open items
        #[arg(long)]
        pending: PathBuf,
    },
}

fn main() -> ExitCode {
    let arguments = Arguments::parse();
    let result = match arguments.command {
        Command::Characterise { config, cells, session } => {
            kalvt::measure::run::characterise(&config, &cells, session.as_deref())
        }
        Command::Yield { input, json } => kalvt::yield_model::run::run(&input, json.as_deref()),
        Command::YieldFigures { cases, output } => kalvt::yield_model::figures::write(&cases, &output),
        Command::CompareTables {
            reference,
            library,
            tolerance_ps,
            pending,
        } => kalvt::liberty::compare::run(&reference, &library, tolerance_ps, &pending),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("kalvt: {error:#}");
            ExitCode::FAILURE
        }
    }
}
