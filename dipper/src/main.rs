//! dipper: builds every view of the dipper-tiles cells into build/.

use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

use dipper_tiles::cell::{Cell, Library};
use dipper_tiles::device::{MimCap, Mos, MosKind};
use dipper_tiles::primitive::mim_cap::REFERENCE_MIM_CAP_FF;
use dipper_tiles::primitive::mirror::reference_mirror;
use dipper_tiles::primitive::opamp::{opamp, opamp_bias, opamp_load, opamp_sink, opamp_tail, opamp_zero};
use dipper_tiles::primitive::pair::input_pair;
use dipper_tiles::primitive::{guard_ring_cell, load, mim_cap, mirror, pair, pnp_array, resistor_array, resistor_core, resistor_divider, MimCapParams, PnpArrayParams};
use dipper_tiles::sizing::fit::{fit_kit, Fits};
use dipper_tiles::sizing::{size, DesignInputs, DesignPoint};
use dipper_tiles::tech::Tech;
use dipper_tiles::write::{gds, spice};

const USAGE: &str = "usage: dipper build [--out DIR] [--kit KIT] [--grid N] [--ratio N]
                    [--pair-device MODEL] [--pair-width UM] [--pair-length UM] [--pair-fingers N]
                    [--mim-capacitance PF] [--mim-unit UM]
                    [--design-point FILE]
       dipper fit [--out FILE] [--run DIR] [--kit KIT]
       dipper size [--fit FILE] [--out DIR]";

const FIT_FILE: &str = "sizing/fit.toml";
const DESIGN_POINT: &str = "build/sizing/design_point.toml";

struct Options {
    out: PathBuf,
    kit: String,
    design_point: PathBuf,
    array: PnpArrayParams,
    pair: PairOptions,
    mim: MimOptions,
}

/// The pair's size as given; it is checked when the pair is drawn, after the kit.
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
        design_point: PathBuf::from(flag(&pairs, "--design-point", DESIGN_POINT)),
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

fn build(options: &Options) -> Result<(), String> {
    let started = Instant::now();
    Tech::open(&options.kit).map_err(|e| e.to_string())?;
    let point = DesignPoint::read(&options.design_point).map_err(|e| e.to_string())?;

    // Every cell is drawn before anything is written, so a bad parameter leaves no partial build.
    let input = &options.pair;
    let device = Mos::new(&input.model, input.width, input.length, input.fingers).map_err(|e| format!("pair: {e}"))?;
    let mim = &options.mim;
    let capacitor = match mim.unit {
        Some(side) => MimCapParams::with_unit("dt_mim_cap", MimCap { width: side, length: side }, mim.capacitance),
        None => MimCapParams::for_capacitance("dt_mim_cap", mim.capacitance),
    }
    .map_err(|e| format!("dt_mim_cap: {e}"))?;
    let cells: Vec<Cell> = vec![
        pnp_array(&options.array).map_err(|e| format!("dt_pnp_array: {e}"))?,
        guard_ring_cell(),
        pair(&device).map_err(|e| format!("pair: {e}"))?,
        mirror(&reference_mirror()).map_err(|e| format!("dt_pmos_mirror: {e}"))?,
        mirror(&opamp_bias()).map_err(|e| format!("dt_opamp_bias: {e}"))?,
        mirror(&opamp_sink()).map_err(|e| format!("dt_opamp_sink: {e}"))?,
        mirror(&opamp_tail()).map_err(|e| format!("dt_opamp_tail: {e}"))?,
        load(&opamp_load()).map_err(|e| format!("dt_opamp_load: {e}"))?,
        resistor_array(&opamp_zero()).map_err(|e| format!("dt_opamp_zero: {e}"))?,
        mim_cap(&capacitor).map_err(|e| format!("dt_mim_cap: {e}"))?,
        resistor_core(&point).map_err(|e| format!("dt_resistor_core: {e}"))?,
        resistor_divider(&point).map_err(|e| format!("dt_resistor_divider: {e}"))?,
    ];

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
    let cells = library.cells();

    for cell in cells {
        let gds_path = options.out.join("gds").join(format!("{}.gds", cell.name()));
        let mut bytes = Vec::new();
        gds::library(&[cell]).write(&mut bytes).map_err(|e| format!("{}: GDS: {e:?}", cell.name()))?;
        write(&gds_path, &bytes)?;
        write(&options.out.join("spice").join(format!("{}.spice", cell.name())), spice::netlist(cell).as_bytes())?;
        println!("{}: {} shapes, {} devices", cell.name(), cell.shapes().len(), cell.devices().len());
    }
    println!(
        "dt_mim_cap: {} units of {} x {} nm, {:.1} fF at the typical corner",
        capacitor.count,
        capacitor.unit.width,
        capacitor.unit.length,
        capacitor.capacitance()
    );
    println!("built {} cells into {} in {:.2} s", cells.len(), options.out.display(), started.elapsed().as_secs_f64());
    Ok(())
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

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    let result = match arguments.first().map(String::as_str) {
        Some("build") => parse(&arguments[1..]).and_then(|options| build(&options)),
        Some("fit") => fit(&arguments[1..]),
        Some("size") => sizing(&arguments[1..]),
        _ => Err(USAGE.to_string()),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("dipper: {message}");
            ExitCode::FAILURE
        }
    }
}
