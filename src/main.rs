use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Args, Parser, Subcommand};

use wiggen::geometry::um_to_nm;
use wiggen::prim::Centroid;
use wiggen::tech::device::{by_name, AnyMos};
use wiggen::DiffPair;

#[derive(Parser)]
#[command(name = "wiggen", version, about = "Layout primitives for SKY130 analog blocks")]
struct Command {
    #[command(subcommand)]
    action: Action,
}

#[derive(Subcommand)]
enum Action {
    /// Build one primitive cell: SPICE, GDS and LEF.
    #[command(subcommand)]
    Prim(Prim),
}

#[derive(Subcommand)]
enum Prim {
    /// Differential pair with a common-centroid or interdigitated pattern and dummies.
    Diffpair(DiffpairArgs),
}

#[derive(Args)]
struct DiffpairArgs {
    /// Device kind, for example pfet_01v8_lvt.
    #[arg(long)]
    dev: String,
    /// Width of one finger in um.
    #[arg(long)]
    w: f64,
    /// Gate length in um.
    #[arg(long)]
    l: f64,
    /// Fingers of each device.
    #[arg(long, default_value_t = 4)]
    fingers: usize,
    /// abba (common centroid), abab (interdigitated) or abbabaab (common centroid, balanced in
    /// diffusion length).
    #[arg(long, default_value = "abba")]
    pattern: String,
    /// Dummy fingers at each end.
    #[arg(long, default_value_t = 2)]
    dummies: usize,
    /// Cell name.
    #[arg(long, default_value = "diffpair")]
    name: String,
    /// Folder for the cell's files.
    #[arg(long)]
    out: PathBuf,
}

fn diffpair(args: &DiffpairArgs) -> Result<Vec<PathBuf>, String> {
    let kind = by_name(&args.dev)?;
    let w = um_to_nm(args.w, "W")?;
    let l = um_to_nm(args.l, "L")?;
    let pattern = Centroid::parse(&args.pattern)?;
    let cell = DiffPair::new(AnyMos(kind), w, l)
        .fingers(args.fingers)
        .centroid(pattern)
        .dummies(args.dummies)
        .name(&args.name)
        .build()?;
    cell.write(&args.out).map_err(|err| err.to_string())
}

fn main() -> ExitCode {
    let command = Command::parse();
    let result = match &command.action {
        Action::Prim(Prim::Diffpair(args)) => diffpair(args),
    };
    match result {
        Ok(files) => {
            for file in files {
                println!("{}", file.display());
            }
            ExitCode::SUCCESS
        }
        Err(message) => {
            eprintln!("wiggen: {message}");
            ExitCode::FAILURE
        }
    }
}
