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
}

fn main() -> ExitCode {
    let arguments = Arguments::parse();
    let result = match arguments.command {
        Command::Characterise { config, cells, session } => {
            kalvt::measure::run::characterise(&config, &cells, session.as_deref())
        }
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("kalvt: {error:#}");
            ExitCode::FAILURE
        }
    }
}
