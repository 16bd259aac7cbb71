use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::error::ErrorKind;
use clap::{Args, Parser, Subcommand};

use wiggen::block::Sizing;
use wiggen::cell::Cell;
use wiggen::geometry::{nm_to_um, um_to_nm};
use wiggen::prim::mirror::Mirror;
use wiggen::prim::route::{parse_path, path_length};
use wiggen::prim::{
    Centroid, GuardRing, MimArray, MosCap, PolyRes, PseudoRes, RcSection, RingTap, ShieldedRoute, Stack, WellTie,
};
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
    /// Hold a GDS to the layout intent of a sizing file: dummies, centroids and guard rings.
    Check(CheckArgs),
    /// Build a block's netlists from its sizing file.
    #[command(subcommand)]
    Block(Block),
}

#[derive(Subcommand)]
enum Block {
    /// The FDSFI OTA with its beta-multiplier bias, and its uncompensated twin.
    FdsfiOta(BlockArgs),
}

#[derive(Args)]
struct BlockArgs {
    /// Sizing file written by the sizing (sizing/ota_1v2.toml).
    #[arg(long)]
    sizing: PathBuf,
    /// Folder for the netlists.
    #[arg(long)]
    out: PathBuf,
}

#[derive(Args)]
struct CheckArgs {
    /// GDS files to check, read as one library.
    #[arg(required = true)]
    gds: Vec<PathBuf>,
    /// Sizing file (TOML) whose [[group]] tables give the layout intent.
    #[arg(long)]
    sizing: PathBuf,
}

#[derive(Subcommand)]
enum Prim {
    /// Differential pair with a common-centroid or interdigitated pattern and dummies.
    Diffpair(DiffpairArgs),
    /// Current mirror array: unit devices about a common centroid, with dummies.
    Mirror(MirrorArgs),
    /// Closed guard ring of tap, licon, li1 and met1 around an empty space.
    Guardring(GuardringArgs),
    /// Shielded route: a conductor between grounded shields on one metal, over an optional plane.
    Route(RouteArgs),
    /// Poly resistor of a fixed kit width, folded into equal segments in series, with a substrate tap.
    Polyres(PolyresArgs),
    /// Pseudo-resistor: PMOS devices in series from a to b, every gate on g.
    Pseudores(PseudoresArgs),
    /// MIM capacitor array: square units split between one or two capacitors about a common centroid.
    Mimcap(MimcapArgs),
    /// MOS gate capacitor: fingers of one kind, every gate on g, diffusions and body on b.
    Moscap(MoscapArgs),
    /// RC section: a poly resistor into a MIM capacitor, the node between them routed shielded.
    Rcsection(RcsectionArgs),
}

/// A guard ring around a cell, and the rail that it ties.
#[derive(Args)]
struct GuardArgs {
    /// Guard ring: pwell (p-tap, for NMOS) or nwell (n-tap, for PMOS).
    #[arg(long)]
    guard: Option<String>,
    /// Net of the guard ring and the body, a port of the cell [default: vss for pwell, vdd for nwell].
    #[arg(long, requires = "guard")]
    rail: Option<String>,
}

impl GuardArgs {
    fn ring(&self) -> Result<Option<(RingTap, String)>, String> {
        let Some(guard) = &self.guard else { return Ok(None) };
        let tap = RingTap::parse(guard)?;
        let rail = self.rail.clone().unwrap_or_else(|| tap.default_rail().to_string());
        Ok(Some((tap, rail)))
    }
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
    #[command(flatten)]
    guard: GuardArgs,
    /// Cell name.
    #[arg(long, default_value = "diffpair")]
    name: String,
    /// Folder for the cell's files.
    #[arg(long)]
    out: PathBuf,
}

#[derive(Args)]
struct MirrorArgs {
    /// Device kind, for example nfet_01v8_lvt.
    #[arg(long)]
    dev: String,
    /// Width of one finger in um.
    #[arg(long, default_value_t = 2.0)]
    w: f64,
    /// Gate length in um.
    #[arg(long, default_value_t = 1.0)]
    l: f64,
    /// Units of each device, the reference first, for example 1:4, or one count for a single device. A
    /// unit is two fingers.
    #[arg(long, default_value = "1:1")]
    ratio: String,
    /// Dummy fingers at each end.
    #[arg(long, default_value_t = 2)]
    dummies: usize,
    #[command(flatten)]
    guard: GuardArgs,
    /// Cell name.
    #[arg(long, default_value = "mirror")]
    name: String,
    /// Folder for the cell's files.
    #[arg(long)]
    out: PathBuf,
}

#[derive(Args)]
struct GuardringArgs {
    /// ptap (in the substrate) or ntap (in an n-well).
    #[arg(long)]
    tap: String,
    /// Width of the space inside the ring, in um.
    #[arg(long)]
    width: f64,
    /// Height of the space inside the ring, in um.
    #[arg(long)]
    height: f64,
    /// Net of the ring [default: vss for ptap, vdd for ntap].
    #[arg(long)]
    rail: Option<String>,
    /// Cell name.
    #[arg(long, default_value = "guardring")]
    name: String,
    /// Folder for the cell's files.
    #[arg(long)]
    out: PathBuf,
}

#[derive(Args)]
struct RouteArgs {
    /// Metal of the conductor and the shields: met1, met2, met3 or met4.
    #[arg(long)]
    layer: String,
    /// Net of the shields and the plane, a port of the cell.
    #[arg(long)]
    shield: String,
    /// Length in um: a straight route along x, or the length that --path must have.
    #[arg(long)]
    length: Option<f64>,
    /// Conductor width in um [default: the layer's minimum].
    #[arg(long)]
    width: Option<f64>,
    /// Space from the conductor to each shield in um [default: the layer's minimum].
    #[arg(long)]
    space: Option<f64>,
    /// Plane under the route, on the layer right below it (li1 under met1).
    #[arg(long)]
    plane: Option<String>,
    /// Centre line as points x,y in um, for example "0,0 20,0 20,10".
    #[arg(long)]
    path: Option<String>,
    /// Net of the conductor, a port of the cell.
    #[arg(long, default_value = "n")]
    net: String,
    /// Cell name.
    #[arg(long, default_value = "route")]
    name: String,
    /// Folder for the cell's files.
    #[arg(long)]
    out: PathBuf,
}

#[derive(Args)]
struct PolyresArgs {
    /// Kit resistor, for example res_high_po_0p35 or res_xhigh_po_0p69.
    #[arg(long)]
    dev: String,
    /// Squares of the whole resistor. Each segment is squares x W / segments long, rounded to the
    /// nearest 5 nm.
    #[arg(long, allow_negative_numbers = true)]
    squares: f64,
    /// Segments side by side, joined in series at alternate ends.
    #[arg(long, default_value_t = 1, allow_negative_numbers = true)]
    segments: usize,
    /// Net of the substrate tap.
    #[arg(long, default_value = "vss")]
    rail: String,
    /// Cell name.
    #[arg(long, default_value = "polyres")]
    name: String,
    /// Folder for the cell's files.
    #[arg(long)]
    out: PathBuf,
}

#[derive(Args)]
struct PseudoresArgs {
    /// Device kind, a PMOS such as pfet_01v8.
    #[arg(long)]
    dev: String,
    /// Devices in series.
    #[arg(long, default_value_t = 2)]
    series: usize,
    /// Width of each device in um.
    #[arg(long, default_value_t = 0.42)]
    w: f64,
    /// Gate length of each device in um.
    #[arg(long, default_value_t = 10.0)]
    l: f64,
    /// source (each device in an n-well of its own, tied to its source, the terminal toward a) or the
    /// name of a port that takes one n-well for every device.
    #[arg(long, default_value = "source")]
    well: String,
    /// Cell name.
    #[arg(long, default_value = "pseudores")]
    name: String,
    /// Folder for the cell's files.
    #[arg(long)]
    out: PathBuf,
}

#[derive(Args)]
struct MimcapArgs {
    /// Side of one square unit in um.
    #[arg(long)]
    unit: f64,
    /// Columns x rows of units, for example 4x4.
    #[arg(long, default_value = "4x4")]
    array: String,
    /// Share of the units for each capacitor: 1:1 (two equal), 1 (one), 1:3 and so on.
    #[arg(long, default_value = "1:1")]
    split: String,
    /// Net of the dummy units' plates, a port only when the array has dummies.
    #[arg(long, default_value = "vss")]
    rail: String,
    /// Cell name.
    #[arg(long, default_value = "mimcap")]
    name: String,
    /// Folder for the cell's files.
    #[arg(long)]
    out: PathBuf,
}

#[derive(Args)]
struct MoscapArgs {
    /// Device kind, for example pfet_01v8_lvt.
    #[arg(long)]
    dev: String,
    /// Width of one finger in um.
    #[arg(long)]
    w: f64,
    /// Gate length in um.
    #[arg(long)]
    l: f64,
    /// Fingers of the capacitor.
    #[arg(long, default_value_t = 4)]
    fingers: usize,
    /// Dummy fingers at each end.
    #[arg(long, default_value_t = 2)]
    dummies: usize,
    /// Cell name.
    #[arg(long, default_value = "moscap")]
    name: String,
    /// Folder for the cell's files.
    #[arg(long)]
    out: PathBuf,
}

#[derive(Args)]
struct RcsectionArgs {
    /// Kit resistor, for example res_high_po_0p35.
    #[arg(long)]
    res: String,
    /// Squares of the resistor.
    #[arg(long)]
    squares: f64,
    /// Side of one MIM unit in um.
    #[arg(long)]
    unit: f64,
    /// Columns x rows of MIM units, all of one capacitor.
    #[arg(long, default_value = "2x2")]
    array: String,
    /// Metal of the route (met2).
    #[arg(long, default_value = "met2")]
    layer: String,
    /// Length of the route in um.
    #[arg(long)]
    length: f64,
    /// Plane under the route, on met1.
    #[arg(long)]
    plane: Option<String>,
    /// Net of the shields and the plane.
    #[arg(long, default_value = "vss")]
    shield: String,
    /// Cell name.
    #[arg(long, default_value = "rc_section")]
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
    let mut pair = DiffPair::new(AnyMos(kind), w, l).fingers(args.fingers).centroid(pattern).dummies(args.dummies);
    if let Some((tap, rail)) = args.guard.ring()? {
        pair = pair.guard(tap, &rail);
    }
    let cell = pair.name(&args.name).build()?;
    write(&cell, &args.out)
}

/// Writes the cell's views and reports on stderr what the generator moved to fit the grid.
fn write(cell: &Cell, out: &Path) -> Result<Vec<PathBuf>, String> {
    let files = cell.write(out).map_err(|err| err.to_string())?;
    for note in &cell.notes {
        eprintln!("wiggen: note: {note}");
    }
    Ok(files)
}

fn parse_ratio(text: &str) -> Result<Vec<usize>, String> {
    text.split(':')
        .map(|units| {
            units.trim().parse::<usize>().map_err(|_| format!("ratio '{text}' must be unit counts such as 1:4"))
        })
        .collect()
}

fn mirror(args: &MirrorArgs) -> Result<Vec<PathBuf>, String> {
    let kind = by_name(&args.dev)?;
    let w = um_to_nm(args.w, "W")?;
    let l = um_to_nm(args.l, "L")?;
    let ratio = parse_ratio(&args.ratio)?;
    let mut mirror = Mirror::new(AnyMos(kind), w, l).ratio(&ratio).dummies(args.dummies);
    if let Some((tap, rail)) = args.guard.ring()? {
        mirror = mirror.guard(tap, &rail);
    }
    let cell = mirror.name(&args.name).build()?;
    write(&cell, &args.out)
}

fn guardring(args: &GuardringArgs) -> Result<Vec<PathBuf>, String> {
    let tap = RingTap::parse(&args.tap)?;
    let width = um_to_nm(args.width, "width")?;
    let height = um_to_nm(args.height, "height")?;
    let rail = args.rail.clone().unwrap_or_else(|| tap.default_rail().to_string());
    let cell = GuardRing::new(tap, width, height).rail(&rail).name(&args.name).build()?;
    write(&cell, &args.out)
}

/// Whether a plane is asked under a route; it can only be on the metal right below.
fn plane_below(stack: &Stack, plane: &Option<String>) -> Result<bool, String> {
    match plane {
        Some(plane) if !plane.eq_ignore_ascii_case(stack.below.name) => {
            Err(format!("a plane under {} must be on {}, not on {plane}", stack.layer.name, stack.below.name))
        }
        Some(_) => Ok(true),
        None => Ok(false),
    }
}

fn route(args: &RouteArgs) -> Result<Vec<PathBuf>, String> {
    let stack = Stack::parse(&args.layer)?;
    let length = args.length.map(|length| um_to_nm(length, "length")).transpose()?;
    let path = match (&args.path, length) {
        (Some(text), length) => {
            let path = parse_path(text)?;
            if let Some(length) = length.filter(|&length| length != path_length(&path)) {
                return Err(format!(
                    "the path is {} um long, not the {} um of --length",
                    nm_to_um(path_length(&path)),
                    nm_to_um(length)
                ));
            }
            path
        }
        (None, Some(length)) => vec![(0, 0), (length, 0)],
        (None, None) => return Err("a route needs --length or --path".into()),
    };
    let mut route = ShieldedRoute::new(stack, &path).net(&args.net).shield(&args.shield).name(&args.name);
    if let Some(width) = args.width {
        route = route.width(um_to_nm(width, "width")?);
    }
    if let Some(space) = args.space {
        route = route.space(um_to_nm(space, "space")?);
    }
    let cell = route.plane(plane_below(stack, &args.plane)?).build()?;
    write(&cell, &args.out)
}

fn polyres(args: &PolyresArgs) -> Result<Vec<PathBuf>, String> {
    let resistor = PolyRes::by_name(&args.dev, args.squares)?;
    let cell = resistor.segments(args.segments).rail(&args.rail).name(&args.name).build()?;
    write(&cell, &args.out)
}

fn pseudores(args: &PseudoresArgs) -> Result<Vec<PathBuf>, String> {
    let kind = by_name(&args.dev)?;
    let w = um_to_nm(args.w, "W")?;
    let l = um_to_nm(args.l, "L")?;
    let resistor = PseudoRes::new(AnyMos(kind), w, l).series(args.series).well(WellTie::parse(&args.well));
    let cell = resistor.name(&args.name).build()?;
    write(&cell, &args.out)
}

fn parse_array(text: &str) -> Result<(usize, usize), String> {
    let garbled = || format!("array '{text}' must be columns x rows such as 4x4");
    let (columns, rows) = text.split_once(['x', 'X']).ok_or_else(garbled)?;
    let columns = columns.trim().parse::<usize>().map_err(|_| garbled())?;
    let rows = rows.trim().parse::<usize>().map_err(|_| garbled())?;
    Ok((columns, rows))
}

fn parse_split(text: &str) -> Result<Vec<usize>, String> {
    text.split(':')
        .map(|share| {
            share.trim().parse::<usize>().map_err(|_| format!("split '{text}' must be unit shares such as 1:1"))
        })
        .collect()
}

fn mimcap(args: &MimcapArgs) -> Result<Vec<PathBuf>, String> {
    let unit = um_to_nm(args.unit, "unit")?;
    let (columns, rows) = parse_array(&args.array)?;
    let split = parse_split(&args.split)?;
    let cell = MimArray::new(unit, columns, rows).split(&split).rail(&args.rail).name(&args.name).build()?;
    write(&cell, &args.out)
}

fn moscap(args: &MoscapArgs) -> Result<Vec<PathBuf>, String> {
    let kind = by_name(&args.dev)?;
    let w = um_to_nm(args.w, "W")?;
    let l = um_to_nm(args.l, "L")?;
    let capacitor = MosCap::new(AnyMos(kind), w, l).fingers(args.fingers).dummies(args.dummies);
    let cell = capacitor.name(&args.name).build()?;
    write(&cell, &args.out)
}

fn rcsection(args: &RcsectionArgs) -> Result<Vec<PathBuf>, String> {
    let resistor = PolyRes::by_name(&args.res, args.squares)?;
    let (columns, rows) = parse_array(&args.array)?;
    let capacitor = MimArray::new(um_to_nm(args.unit, "unit")?, columns, rows);
    let stack = Stack::parse(&args.layer)?;
    let section = RcSection::new(resistor, capacitor, stack, um_to_nm(args.length, "length")?);
    let plane = plane_below(stack, &args.plane)?;
    let cell = section.plane(plane).shield(&args.shield).name(&args.name).build()?;
    write(&cell, &args.out)
}

fn fdsfi_ota(args: &BlockArgs) -> Result<Vec<PathBuf>, String> {
    let sizing = Sizing::read(&args.sizing)?;
    let library = wiggen::block::fdsfi_ota::build(&sizing)?;
    let header = format!("generated by wiggen block fdsfi-ota from {}; do not edit", args.sizing.display());
    library.write(&args.out, &["fdsfi_ota", "beta_bias", "fdsfi_ota_twin"], &header)
}

fn main() -> ExitCode {
    // A command line that does not parse is refused in one line, as every other refusal is.
    let command = match Command::try_parse() {
        Ok(command) => command,
        Err(err) if err.use_stderr() && err.kind() != ErrorKind::DisplayHelpOnMissingArgumentOrSubcommand => {
            let text = err.to_string();
            let message = text.split("\n\n").next().unwrap_or_default();
            let line = message.split_whitespace().collect::<Vec<_>>().join(" ");
            eprintln!("wiggen: {}", line.trim_start_matches("error: "));
            return ExitCode::from(2);
        }
        Err(err) => err.exit(),
    };
    let result = match &command.action {
        Action::Prim(Prim::Diffpair(args)) => diffpair(args),
        Action::Prim(Prim::Mirror(args)) => mirror(args),
        Action::Prim(Prim::Guardring(args)) => guardring(args),
        Action::Prim(Prim::Route(args)) => route(args),
        Action::Prim(Prim::Polyres(args)) => polyres(args),
        Action::Prim(Prim::Pseudores(args)) => pseudores(args),
        Action::Prim(Prim::Mimcap(args)) => mimcap(args),
        Action::Prim(Prim::Moscap(args)) => moscap(args),
        Action::Prim(Prim::Rcsection(args)) => rcsection(args),
        Action::Check(args) => wiggen::check::run(&args.gds, &args.sizing).map(|()| Vec::new()),
        Action::Block(Block::FdsfiOta(args)) => fdsfi_ota(args),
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
