use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};

const ENVIRONMENT: &str = "\
Environment:
  PDK_ROOT    folder that holds the ihp-sg13g2 kit (models, cell netlists, Liberty header); required
  KALVT_JOBS  most ngspice sessions at once; every core where it is unset

Files:
  Every command works in the current folder. characterise and sensitivity write under build/
  (netlists, runs, cache, sensitivity, setting, nonlinearity, lib), the checks and
  report-sensitivity read their figures there, and check-unseen and check-fresh run their
  sessions there. Paths in a run configuration are relative to the current folder.";

#[derive(Parser)]
#[command(name = "kalvt", version, about = "Sign-off timing views for the sg13g2 sequential cells", after_help = ENVIRONMENT)]
struct Arguments {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Characterise the configured cells at every point and write one Liberty file a point
    #[command(after_help = ENVIRONMENT)]
    Characterise {
        /// Run configuration (as configs/ci.toml), which names its variation input
        #[arg(long)]
        config: PathBuf,
        /// Only these cells (repeatable); the library then holds only them
        #[arg(long = "cell")]
        cells: Vec<String>,
        /// Only these points (repeatable)
        #[arg(long = "point")]
        points: Vec<String>,
        /// Only sessions whose name contains this text; writes no library
        #[arg(long, conflicts_with = "delay_only")]
        session: Option<String>,
        /// Only the delay sessions, written as a delay view under build/lib/delay, for a check
        /// that reads only the delay tables
        #[arg(long)]
        delay_only: bool,
        /// Yield points take the settings that an earlier run wrote under build/setting, and the
        /// sensitivity stage does not run
        #[arg(long)]
        stored_setting: bool,
    },
    /// Only the yield stage of the yield points: sensitivities, setting and nonlinearity figures,
    /// for the cells that the variation input names
    #[command(after_help = ENVIRONMENT)]
    Sensitivity {
        /// Run configuration (as configs/ci.toml) with at least one yield point
        #[arg(long)]
        config: PathBuf,
        /// Only these points (repeatable)
        #[arg(long = "point")]
        points: Vec<String>,
    },
    /// Markdown report of a yield point's sensitivities, setting, nonlinearity and cross-checks
    ReportSensitivity {
        /// Run configuration (as configs/ci.toml)
        #[arg(long)]
        config: PathBuf,
        /// Yield point
        #[arg(long)]
        point: String,
        /// Report to write
        #[arg(long)]
        output: PathBuf,
    },
    /// Fail on any delay arc whose sensitivity to ΔL or ΔVt is not positive
    CheckSigns {
        /// Sensitivities of one point (JSON), as characterise wrote them under build/sensitivity
        #[arg(long)]
        sensitivity: PathBuf,
    },
    /// Mean shift against the quadrature, and α and β against one-sided differences
    CheckNonlinearity {
        /// Yield point, as characterise wrote its figures under build/
        #[arg(long)]
        point: String,
    },
    /// Fail on any delay table entry of a yield corner that is not slower than the nominal entry of
    /// the same supply and temperature, given as two files (--nominal, --corner) or as a yield
    /// point of a run (--config, --point)
    #[command(group(clap::ArgGroup::new("reference").required(true).args(["nominal", "point"])))]
    CheckCorner {
        /// Liberty library or delay view at nominal devices
        #[arg(long, requires = "corner", conflicts_with_all = ["config", "point"])]
        nominal: Option<PathBuf>,
        /// Liberty library or delay view at the yield setting of the same supply and temperature
        #[arg(long, requires = "nominal")]
        corner: Option<PathBuf>,
        /// Run configuration (as configs/ci.toml) that names the point
        #[arg(long, requires = "point")]
        config: Option<PathBuf>,
        /// Yield point: its library under build/lib against its same-point nominal, the nominal
        /// point's library or the reference point's delay view under build/lib/delay
        #[arg(long, requires = "config")]
        point: Option<String>,
        /// Only these cells (repeatable)
        #[arg(long = "cell")]
        cells: Vec<String>,
    },
    /// Constraint and pulse-width tables against fresh searches at points the tables never saw
    CheckUnseen {
        /// Run configuration (as configs/ci.toml)
        #[arg(long)]
        config: PathBuf,
        /// Point of the library
        #[arg(long)]
        point: String,
        /// Liberty library to check
        #[arg(long)]
        library: PathBuf,
        /// Only these cells (repeatable)
        #[arg(long = "cell")]
        cells: Vec<String>,
    },
    /// One delay table entry of sg13g2_dfrbp_1 (Q from CLK, rising) against a fresh deck that sets
    /// the point in its netlist instead of in the control section
    CheckFresh {
        /// Run configuration (as configs/ci.toml)
        #[arg(long)]
        config: PathBuf,
        /// Point of the library
        #[arg(long)]
        point: String,
        /// Liberty library or delay view to check
        #[arg(long)]
        library: PathBuf,
    },
    /// Timing-yield bounds, τ for the target yield and the device setting k; Monte Carlo where
    /// the input asks for it
    Yield {
        /// Engine input (as tests/cases/yield/*.toml): [length], [threshold], [path] and the stage
        /// sensitivities [stage], or a parametric [parameter]; not a run configuration's variation
        /// input, whose stage is measured
        #[arg(long)]
        input: PathBuf,
        /// Also write the report as JSON to this file
        #[arg(long)]
        json: Option<PathBuf>,
    },
    /// Recompute the paper's and the slides' figures and judge the Monte Carlo cases into one report
    YieldFigures {
        /// Folder of engine inputs (as tests/cases/yield)
        #[arg(long)]
        cases: PathBuf,
        /// Markdown report to write
        #[arg(long)]
        output: PathBuf,
    },
    /// Compare every constraint and pulse-width table with a full-bracket reference library;
    /// a difference beyond the tolerance must stand on the pending list
    CompareTables {
        /// Liberty reference library, searched over the full bracket
        #[arg(long)]
        reference: PathBuf,
        /// Liberty library to check
        #[arg(long)]
        library: PathBuf,
        /// Largest difference allowed, in ps
        #[arg(long)]
        tolerance_ps: f64,
        /// List of open items (signoff/pending)
        #[arg(long)]
        pending: PathBuf,
        /// Only the tables of these timing types (repeatable), in both libraries
        #[arg(long = "timing-type")]
        timing_types: Vec<String>,
    },
    /// The corners and the centre of every table of a point's library, measured afresh at a fixed
    /// 0.5 ps step with searches bisected to 0.1 ps, written as a figure file (JSON)
    #[command(after_help = ENVIRONMENT)]
    ConvergenceReference {
        /// Run configuration (as configs/ci.toml)
        #[arg(long)]
        config: PathBuf,
        /// Point of the library
        #[arg(long)]
        point: String,
        /// Liberty library whose indices the reference takes; the point's library under
        /// build/lib where it is left out
        #[arg(long)]
        library: Option<PathBuf>,
        /// Figure file to write
        #[arg(long)]
        output: PathBuf,
        /// Only these cells (repeatable)
        #[arg(long = "cell")]
        cells: Vec<String>,
        /// Only the tables whose session name contains this text
        #[arg(long)]
        session: Option<String>,
    },
    /// Every table entry of a point's library in a finished run folder, with the bracket of each
    /// constraint and pulse-width search from the session logs, written as a figure file (JSON)
    ConvergenceFigures {
        /// Working folder of a characterisation, holding build/lib, build/setting and build/runs
        #[arg(long)]
        run_folder: PathBuf,
        /// Run configuration of that run; RUN_FOLDER/configs/ci.toml where it is left out
        #[arg(long)]
        config: Option<PathBuf>,
        /// Point of the library
        #[arg(long)]
        point: String,
        /// Figure file to write
        #[arg(long)]
        output: PathBuf,
    },
    /// Judge the figures of a base and a new run against the convergence reference, entry by entry
    CompareConvergence {
        /// Figure file of the reference (JSON), as convergence-reference writes it
        #[arg(long)]
        reference: PathBuf,
        /// Figure file of the base run (JSON), as convergence-figures writes it
        #[arg(long)]
        base: PathBuf,
        /// Figure file of the new run (JSON), as convergence-figures writes it
        #[arg(long)]
        new: PathBuf,
    },
    /// The full-bracket reference of compare-tables: a point's library with every constraint and
    /// pulse-width entry searched over the whole bracket in a session of its own, under
    /// build/full_bracket; the point below each pulse-width knee is left out
    #[command(after_help = ENVIRONMENT)]
    FullBracket {
        /// Run configuration (as configs/ci.toml)
        #[arg(long)]
        config: PathBuf,
        /// Point of the library
        #[arg(long)]
        point: String,
        /// Liberty library of the point, as characterise wrote it, whose indices the searches take
        #[arg(long)]
        library: PathBuf,
        /// Reference library to write
        #[arg(long)]
        output: PathBuf,
    },
}

fn main() -> ExitCode {
    kalvt::files::ignore_file_size_signal();
    let arguments = Arguments::parse();
    let result = match arguments.command {
        Command::Characterise { config, cells, points, session, delay_only, stored_setting } => {
            let scope = match (session.as_deref(), delay_only) {
                (Some(text), _) => kalvt::flow::Scope::Sessions(text),
                (None, true) => kalvt::flow::Scope::Delay,
                (None, false) => kalvt::flow::Scope::Library,
            };
            kalvt::flow::characterise_with(&config, &cells, &points, scope, stored_setting)
        }
        Command::Sensitivity { config, points } => {
            kalvt::flow::characterise(&config, &[], &points, kalvt::flow::Scope::Setting)
        }
        Command::ReportSensitivity { config, point, output } => kalvt::report::write(&config, &point, &output),
        Command::CheckNonlinearity { point } => kalvt::check::nonlinearity::run(std::path::Path::new("build"), &point),
        Command::CheckSigns { sensitivity } => kalvt::check::signs::run(&sensitivity),
        Command::CheckCorner { nominal, corner, config, point, cells } => match (nominal, corner, config, point) {
            (Some(nominal), Some(corner), None, None) => kalvt::check::corner::run(&nominal, &corner, &cells),
            (None, None, Some(config), Some(point)) => {
                kalvt::check::corner::run_point(&config, &point, &cells, std::path::Path::new("build"))
            }
            _ => Err(anyhow::anyhow!("check-corner takes either --nominal and --corner, or --config and --point")),
        },
        Command::CheckUnseen { config, point, library, cells } => {
            kalvt::check::unseen::run(&config, &point, &library, &cells)
        }
        Command::CheckFresh { config, point, library } => kalvt::check::fresh::run(&config, &point, &library),
        Command::Yield { input, json } => kalvt::yield_model::run::run(&input, json.as_deref()),
        Command::YieldFigures { cases, output } => kalvt::yield_model::figures::write(&cases, &output),
        Command::CompareTables {
            reference,
            library,
            tolerance_ps,
            pending,
            timing_types,
        } => kalvt::check::compare::run(&reference, &library, tolerance_ps, &pending, &timing_types),
        Command::ConvergenceReference { config, point, library, output, cells, session } => {
            kalvt::check::convergence::reference(&config, &point, library.as_deref(), &output, &cells, session.as_deref())
        }
        Command::ConvergenceFigures { run_folder, config, point, output } => {
            kalvt::check::convergence::figures_command(&run_folder, config.as_deref(), &point, &output)
        }
        Command::CompareConvergence { reference, base, new } => {
            kalvt::check::convergence::compare_command(&reference, &base, &new)
        }
        Command::FullBracket { config, point, library, output } => {
            kalvt::check::full_bracket::run(&config, &point, &library, &output)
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
