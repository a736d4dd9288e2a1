//! dipper: builds every view of the dipper-tiles cells into build/.

use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

use dipper_tiles::block::reference::{reference_cells, CellChoices};
use dipper_tiles::block::{reference, reference_floorplan, reference_outlines, two_row_mirror_floorplan, Floorplan};
use dipper_tiles::cell::Library;
use dipper_tiles::device::{MimCap, Mos, MosKind};
use dipper_tiles::primitive::mim_cap::REFERENCE_MIM_CAP_FF;
use dipper_tiles::block::opamp::opamp;
use dipper_tiles::primitive::pair::input_pair;
use dipper_tiles::primitive::{guard_ring_cell, pair, MimCapParams, PnpArrayParams, PnpPlacement};
use dipper_tiles::sizing::fit::{fit_kit, Fits};
use dipper_tiles::sizing::{size, DesignInputs, DesignPoint};
use dipper_tiles::tech::Tech;
use dipper_tiles::write::{gds, spice};

const USAGE: &str = "usage: dipper build [--out DIR] [--kit KIT] [--grid N] [--ratio N]
                    [--pair-device MODEL] [--pair-width UM] [--pair-length UM] [--pair-fingers N]
                    [--mim-capacitance PF] [--mim-unit UM]
                    [--design-point FILE]
       dipper fit [--out FILE] [--run DIR] [--kit KIT]
       dipper size [--fit FILE] [--out DIR]
       dipper floorplan [--design-point FILE] [--out FILE]";

const FIT_FILE: &str = "sizing/fit.toml";
const DESIGN_POINT: &str = "build/sizing/design_point.toml";

struct Options {
    out: PathBuf,
    kit: String,
    design_point: Option<PathBuf>,
    array: PnpArrayParams,
    pair: PairOptions,
    mim: MimOptions,
}

/// The pair's size as given; it is checked after the kit and before any cell is drawn.
struct PairOptions {
    model: String,
    width: i64,
    length: i64,
    fingers: u32,
}

/// The capacitor's size as given: its capacitance in fF and, if given, the side of its square unit.
struct MimOptions {
    capacitance: i64,
    unit: Option<i64>,
}

enum Decimal {
    Garbled,
    TooFine,
}

/// A decimal number as whole thousandths, read from the text so that no rounding hides a rest.
fn thousandths(text: &str) -> Result<i64, Decimal> {
    let (whole, fraction) = text.split_once('.').unwrap_or((text, ""));
    if whole.is_empty() && fraction.is_empty() || !whole.chars().chain(fraction.chars()).all(|c| c.is_ascii_digit()) {
        return Err(Decimal::Garbled);
    }
    let digits = fraction.trim_end_matches('0');
    if digits.len() > 3 {
        return Err(Decimal::TooFine);
    }
    let whole: i64 = if whole.is_empty() { 0 } else { whole.parse().map_err(|_| Decimal::Garbled)? };
    let fraction: i64 = format!("{digits:0<3}").parse().map_err(|_| Decimal::Garbled)?;
    whole.checked_mul(1000).and_then(|value| value.checked_add(fraction)).ok_or(Decimal::Garbled)
}

/// A length in microns as whole nanometres.
fn nanometres(name: &str, text: &str) -> Result<i64, String> {
    thousandths(text).map_err(|error| match error {
        Decimal::Garbled => format!("{name} takes a length in microns, not '{text}'"),
        Decimal::TooFine => format!("{name} {text} um is not a whole number of nanometres, so it is off the 5 nm grid"),
    })
}

/// A capacitance in pF as whole femtofarads.
fn femtofarads(name: &str, text: &str) -> Result<i64, String> {
    thousandths(text).map_err(|error| match error {
        Decimal::Garbled => format!("{name} takes a capacitance in pF, not '{text}'"),
        Decimal::TooFine => format!("{name} {text} pF is not a whole number of fF"),
    })
}

fn parse(arguments: &[String]) -> Result<Options, String> {
    let known = [
        "--out",
        "--kit",
        "--grid",
        "--ratio",
        "--pair-device",
        "--pair-width",
        "--pair-length",
        "--pair-fingers",
        "--mim-capacitance",
        "--mim-unit",
        "--design-point",
    ];
    let pairs = flags(arguments, &known)?;
    let number = |name: &str, default: u32| -> Result<u32, String> {
        match pairs.iter().find(|(flag, _)| *flag == name) {
            Some((_, text)) => text.parse::<u32>().map_err(|_| format!("{name} takes a whole number, not '{text}'")),
            None => Ok(default),
        }
    };
    let defaults = PnpArrayParams::default();
    let input = dipper_tiles::primitive::pair::input_pair();
    let length = |name: &str, default: i64| match pairs.iter().find(|(flag, _)| *flag == name) {
        Some((_, text)) => nanometres(name, text),
        None => Ok(default),
    };
    Ok(Options {
        out: PathBuf::from(flag(&pairs, "--out", "build")),
        kit: flag(&pairs, "--kit", "sky130").to_string(),
        design_point: pairs.iter().find(|(flag, _)| *flag == "--design-point").map(|(_, path)| PathBuf::from(path)),
        array: PnpArrayParams { grid: number("--grid", defaults.grid)?, ratio: number("--ratio", defaults.ratio)?, ..defaults },
        pair: PairOptions {
            model: flag(&pairs, "--pair-device", MosKind::Nfet.model()).to_string(),
            width: length("--pair-width", input.width)?,
            length: length("--pair-length", input.length)?,
            fingers: number("--pair-fingers", input.fingers)?,
        },
        mim: MimOptions {
            capacitance: match pairs.iter().find(|(flag, _)| *flag == "--mim-capacitance") {
                Some((name, text)) => femtofarads(name, text)?,
                None => REFERENCE_MIM_CAP_FF,
            },
            unit: pairs.iter().find(|(flag, _)| *flag == "--mim-unit").map(|(name, text)| nanometres(name, text)).transpose()?,
        },
    })
}

fn write(path: &Path, contents: &[u8]) -> Result<(), String> {
    if let Some(folder) = path.parent() {
        fs::create_dir_all(folder).map_err(|e| format!("can't make {}: {e}", folder.display()))?;
    }
    fs::write(path, contents).map_err(|e| format!("can't write {}: {e}", path.display()))
}

/// The design point given, else the one that `dipper size --out DIR` left beside the output,
/// else the one of the default build.
fn design_point(options: &Options) -> Result<DesignPoint, String> {
    if let Some(path) = &options.design_point {
        return DesignPoint::read(path).map_err(|e| e.to_string());
    }
    let beside = options.out.join("sizing").join("design_point.toml");
    let default = PathBuf::from(DESIGN_POINT);
    let path = if beside.exists() { &beside } else { &default };
    if !path.exists() {
        let looked = if beside == default { default.display().to_string() } else { format!("{} or {}", beside.display(), default.display()) };
        return Err(format!(
            "no design point at {looked}; run `dipper size --out {}` or give --design-point FILE",
            options.out.display()
        ));
    }
    DesignPoint::read(path).map_err(|e| e.to_string())
}

fn build(options: &Options) -> Result<(), String> {
    let started = Instant::now();

    // parameters, all checked before the first cell is drawn
    Tech::open(&options.kit).map_err(|e| e.to_string())?;
    PnpPlacement::new(&options.array).map_err(|e| format!("dt_pnp_array: {e}"))?;
    let point = design_point(options)?;
    let input = &options.pair;
    let device = Mos::new(&input.model, input.width, input.length, input.fingers).map_err(|e| format!("pair: {e}"))?;
    let mim = &options.mim;
    let capacitor = match mim.unit {
        Some(side) => MimCapParams::with_unit("dt_mim_cap", MimCap { width: side, length: side }, mim.capacitance),
        None => MimCapParams::for_capacitance("dt_mim_cap", mim.capacitance),
    }
    .map_err(|e| format!("dt_mim_cap: {e}"))?;

    // cells
    let choices = CellChoices { array: options.array, pair: device, capacitor };
    let mut cells = reference_cells(&point, &choices)?;
    cells.push(guard_ring_cell());

    // blocks, placed from the cells above
    let mut library = Library::new();
    for cell in cells {
        library.add(cell).map_err(|e| e.to_string())?;
    }
    if library.get("dt_nmos_pair").is_err() {
        library.add(pair(&input_pair()).map_err(|e| format!("dt_nmos_pair: {e}"))?).map_err(|e| e.to_string())?;
    }
    let block = opamp(&library).map_err(|e| format!("dt_opamp: {e}"))?;
    library.add(block).map_err(|e| e.to_string())?;
    let block = reference(&library).map_err(|e| format!("dt_reference: {e}"))?;
    library.add(block).map_err(|e| e.to_string())?;
    let cells = library.cells();

    // views in memory, then on disk all at once
    let mut files: Vec<(PathBuf, Vec<u8>)> = Vec::new();
    for cell in cells {
        let mut bytes = Vec::new();
        gds::library(&[cell]).write(&mut bytes).map_err(|e| format!("{}: GDS: {e:?}", cell.name()))?;
        files.push((Path::new("gds").join(format!("{}.gds", cell.name())), bytes));
        files.push((Path::new("spice").join(format!("{}.spice", cell.name())), spice::netlist(cell).into_bytes()));
    }
    install(&options.out, &files)?;

    for cell in cells {
        println!("{}: {} shapes, {} devices", cell.name(), cell.shapes().len(), cell.devices().len());
    }
    println!(
        "dt_mim_cap: {} units of {} x {} nm, {:.1} fF at the typical corner",
        choices.capacitor.count,
        choices.capacitor.unit.width,
        choices.capacitor.unit.length,
        choices.capacitor.capacitance()
    );
    println!("built {} cells into {} in {:.2} s", cells.len(), options.out.display(), started.elapsed().as_secs_f64());
    Ok(())
}

/// A folder beside the output for this run's files, so that they can be renamed into place.
fn staging_folder(out: &Path) -> PathBuf {
    let named = match out.file_name() {
        Some(_) => out.to_path_buf(),
        None => fs::canonicalize(out).unwrap_or_else(|_| out.to_path_buf()),
    };
    let label = format!("staging-{}", std::process::id());
    match (named.parent(), named.file_name()) {
        (Some(parent), Some(name)) => parent.join(format!(".{}.{label}", name.to_string_lossy())),
        _ => named.join(format!(".dipper.{label}")),
    }
}

/// Makes a folder and its missing parents, noting each one made so that a failure can remove it.
fn make_folders(folder: &Path, made: &mut Vec<PathBuf>) -> Result<(), String> {
    let missing: Vec<&Path> = folder.ancestors().take_while(|path| !path.as_os_str().is_empty() && !path.exists()).collect();
    for path in missing.into_iter().rev() {
        fs::create_dir(path).map_err(|e| format!("can't make {}: {e}", path.display()))?;
        made.push(path.to_path_buf());
    }
    Ok(())
}

/// Writes the files under the output folder, every one of them or none.
///
/// They are written into a staging folder first, and each destination is checked before the
/// first is moved. A file that is replaced is kept in the staging folder until the last move, so
/// that a move that fails can put back what was there.
fn install(out: &Path, files: &[(PathBuf, Vec<u8>)]) -> Result<(), String> {
    let staging = staging_folder(out);
    let mut made = Vec::new();
    let result = stage_and_move(out, &staging, files, &mut made);

    // clean-up, on success and failure alike
    let removed = match fs::remove_dir_all(&staging) {
        Err(e) if e.kind() != std::io::ErrorKind::NotFound => Err(format!("can't remove {}: {e}", staging.display())),
        _ => Ok(()),
    };
    if result.is_err() {
        for folder in made.iter().rev() {
            let _ = fs::remove_dir(folder);
        }
    }
    result.and(removed)
}

fn stage_and_move(out: &Path, staging: &Path, files: &[(PathBuf, Vec<u8>)], made: &mut Vec<PathBuf>) -> Result<(), String> {
    if let Some(parent) = staging.parent() {
        make_folders(parent, made)?;
    }

    // A folder of this name can only be left by an earlier run whose process had our id.
    if staging.exists() {
        fs::remove_dir_all(staging).map_err(|e| format!("can't remove {}: {e}", staging.display()))?;
    }
    fs::create_dir(staging).map_err(|e| format!("can't make {}: {e}", staging.display()))?;

    // new files
    for (name, contents) in files {
        let path = staging.join("new").join(name);
        if let Some(folder) = path.parent() {
            fs::create_dir_all(folder).map_err(|e| format!("can't make {}: {e}", folder.display()))?;
        }
        fs::write(&path, contents).map_err(|e| format!("can't write {}: {e}", path.display()))?;
    }

    // destinations
    for (name, _) in files {
        let target = out.join(name);
        for folder in target.ancestors().skip(1).take(name.components().count()) {
            if folder.exists() && !folder.is_dir() {
                return Err(format!("can't write {}: {} is not a folder", target.display(), folder.display()));
            }
        }
        match fs::metadata(&target) {
            Ok(found) if !found.is_file() => return Err(format!("can't write {}: it is not a regular file", target.display())),
            Err(e) if e.kind() != std::io::ErrorKind::NotFound => return Err(format!("can't write {}: {e}", target.display())),
            _ => (),
        }
    }

    // moves, undone in reverse if one fails
    let mut moved: Vec<(PathBuf, Option<PathBuf>)> = Vec::new();
    let mut result = Ok(());
    for (name, _) in files {
        let target = out.join(name);
        match move_into_place(&staging.join("new").join(name), &target, &staging.join("previous").join(name), made) {
            Ok(kept) => moved.push((target, kept)),
            Err(message) => {
                result = Err(message);
                break;
            }
        }
    }
    if result.is_err() {
        for (target, kept) in moved.into_iter().rev() {
            let _ = match kept {
                Some(kept) => fs::rename(kept, &target),
                None => fs::remove_file(&target),
            };
        }
    }
    result
}

/// Renames a staged file onto its target, keeping the file it replaces, if any, at `previous`.
fn move_into_place(staged: &Path, target: &Path, previous: &Path, made: &mut Vec<PathBuf>) -> Result<Option<PathBuf>, String> {
    if let Some(folder) = target.parent() {
        make_folders(folder, made)?;
    }
    let kept = if target.exists() {
        fs::create_dir_all(previous.parent().expect("a staged file has a folder")).map_err(|e| format!("can't make a folder for {}: {e}", previous.display()))?;
        fs::rename(target, previous).map_err(|e| format!("can't move {} aside: {e}", target.display()))?;
        Some(previous.to_path_buf())
    } else {
        None
    };
    if let Err(e) = fs::rename(staged, target) {
        if let Some(kept) = &kept {
            let _ = fs::rename(kept, target);
        }
        return Err(format!("can't move {} into place: {e}", target.display()));
    }
    Ok(kept)
}

/// Flags of the form `--name value`, each allowed once.
fn flags<'a>(arguments: &'a [String], known: &[&str]) -> Result<Vec<(&'a str, &'a str)>, String> {
    let mut pairs: Vec<(&str, &str)> = Vec::new();
    let mut rest = arguments.iter();
    while let Some(flag) = rest.next() {
        if !known.contains(&flag.as_str()) {
            return Err(format!("unknown option '{flag}'\n{USAGE}"));
        }
        if pairs.iter().any(|(name, _)| name == flag) {
            return Err(format!("{flag} is given twice"));
        }
        let value = rest.next().ok_or_else(|| format!("{flag} needs a value\n{USAGE}"))?;
        pairs.push((flag, value));
    }
    Ok(pairs)
}

fn flag<'a>(pairs: &[(&str, &'a str)], name: &str, default: &'a str) -> &'a str {
    pairs.iter().find(|(flag, _)| *flag == name).map_or(default, |(_, value)| value)
}

fn fit(arguments: &[String]) -> Result<(), String> {
    let started = Instant::now();
    let pairs = flags(arguments, &["--out", "--run", "--kit"])?;
    let out = PathBuf::from(flag(&pairs, "--out", FIT_FILE));
    let run = PathBuf::from(flag(&pairs, "--run", "build/sizing/fit-run"));
    let tech = Tech::open(flag(&pairs, "--kit", "sky130")).map_err(|e| e.to_string())?;
    let inputs = DesignInputs::default();
    let fits = fit_kit(
        &inputs.fit_currents,
        inputs.core_unit,
        inputs.divider_unit,
        &inputs.temperatures,
        inputs.unit_current,
        &run,
        &tech.pdk_root,
    )
    .map_err(|e| e.to_string())?;
    write(&out, fits.to_text().as_bytes())?;
    println!(
        "fitted m = {:.5}, E_G = {:.4} V, X = {:.3} over {} points (worst {:.1} µV) into {} in {:.1} s",
        fits.pnp.ideality,
        fits.pnp.bandgap,
        fits.pnp.exponent,
        fits.pnp.points,
        fits.pnp.worst_residual * 1e6,
        out.display(),
        started.elapsed().as_secs_f64()
    );
    Ok(())
}

fn sizing(arguments: &[String]) -> Result<(), String> {
    let pairs = flags(arguments, &["--fit", "--out"])?;
    let fit_path = flag(&pairs, "--fit", FIT_FILE);
    let out = PathBuf::from(flag(&pairs, "--out", "build")).join("sizing");
    let fits = Fits::read(Path::new(fit_path)).map_err(|e| e.to_string())?;
    let sizing = size(&fits, &DesignInputs::default()).map_err(|e| e.to_string())?;
    let report = sizing.report();
    write(&out.join("design_point.toml"), sizing.point.to_text(fit_path).as_bytes())?;
    write(&out.join("report.txt"), report.as_bytes())?;
    print!("{report}");
    Ok(())
}

/// Each instance's outline and area, then the block's, channels and spacing.
fn floorplan_report(title: &str, plan: &Floorplan) -> String {
    let micron = |value: i64| value as f64 / 1000.0;
    let mut text = format!("{title}\n");
    for placement in &plan.placements {
        let outline = placement.outline;
        text.push_str(&format!(
            "  {:<8} {:<24} {:>4} at ({:>7.2}, {:>7.2})  {:>7.2} x {:>6.2} um  {:>8.1} um2\n",
            placement.instance,
            placement.cell,
            format!("{:?}", placement.turn),
            micron(outline.x0),
            micron(outline.y0),
            micron(outline.width()),
            micron(outline.height()),
            outline.area() as f64 * 1e-6
        ));
    }
    let spacing = plan.area_um2() - plan.cells_area_um2() - plan.channels_area_um2();
    text.push_str(&format!(
        "  cells {:.1} um2, channels {:.1} um2 ({} of {:.2} x {:.2} um), spacing and risers {:.1} um2\n  block {:.2} x {:.2} um = {:.1} um2\n",
        plan.cells_area_um2(),
        plan.channels_area_um2(),
        plan.channels.len(),
        micron(plan.outline.width()),
        micron(dipper_tiles::block::reference::CHANNEL),
        spacing,
        micron(plan.outline.width()),
        micron(plan.outline.height()),
        plan.area_um2()
    ));
    text
}

fn floorplan(arguments: &[String]) -> Result<(), String> {
    let pairs = flags(arguments, &["--design-point", "--out"])?;
    let point = DesignPoint::read(Path::new(flag(&pairs, "--design-point", DESIGN_POINT))).map_err(|e| e.to_string())?;
    let out = PathBuf::from(flag(&pairs, "--out", "build/floorplan/dt_reference.csv"));
    let outlines = reference_outlines(&point)?;
    let chosen = reference_floorplan(&outlines).map_err(|e| e.to_string())?;
    let two_rows = two_row_mirror_floorplan(&outlines).map_err(|e| e.to_string())?;
    print!("{}", floorplan_report("dt_reference, capacitor as a strip (chosen)", &chosen));
    print!("{}", floorplan_report("dt_reference, mirror in two rows (estimated outline)", &two_rows));
    write(&out, chosen.listing().as_bytes())?;
    println!("wrote {}", out.display());
    Ok(())
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    let help = arguments.first().is_some_and(|command| ["build", "fit", "size", "floorplan", "--help", "-h"].contains(&command.as_str()))
        && arguments.iter().any(|argument| argument == "--help" || argument == "-h");
    if help {
        println!("{USAGE}");
        return ExitCode::SUCCESS;
    }
    let result = match arguments.first().map(String::as_str) {
        Some("build") => parse(&arguments[1..]).and_then(|options| build(&options)),
        Some("fit") => fit(&arguments[1..]),
        Some("size") => sizing(&arguments[1..]),
        Some("floorplan") => floorplan(&arguments[1..]),
        Some(command) => Err(format!("unknown command '{command}'\n{USAGE}")),
        None => Err(USAGE.to_string()),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("dipper: {message}");
            ExitCode::FAILURE
        }
    }
}
