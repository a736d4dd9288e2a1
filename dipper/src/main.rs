//! dipper: builds every view of the dipper-tiles cells into build/.

use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

use dipper_tiles::cell::Cell;
use dipper_tiles::primitive::{pnp_array, PnpArrayParams};
use dipper_tiles::tech::Tech;
use dipper_tiles::write::{gds, spice};

const USAGE: &str = "usage: dipper build [--out DIR] [--kit KIT] [--grid N] [--ratio N]";

struct Options {
    out: PathBuf,
    kit: String,
    array: PnpArrayParams,
}

fn parse(arguments: &[String]) -> Result<Options, String> {
    let mut options = Options { out: PathBuf::from("build"), kit: "sky130".to_string(), array: PnpArrayParams::default() };
    let mut rest = arguments.iter();
    while let Some(flag) = rest.next() {
        let mut value = || rest.next().ok_or_else(|| format!("{flag} needs a value\n{USAGE}"));
        let number = |text: &String| text.parse::<u32>().map_err(|_| format!("{flag} takes a whole number, not '{text}'"));
        match flag.as_str() {
            "--out" => options.out = PathBuf::from(value()?),
            "--kit" => options.kit = value()?.clone(),
            "--grid" => options.array.grid = number(value()?)?,
            "--ratio" => options.array.ratio = number(value()?)?,
            _ => return Err(format!("unknown option '{flag}'\n{USAGE}")),
        }
    }
    Ok(options)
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

    // Every cell is drawn before anything is written, so a bad parameter leaves no partial build.
    let cells: Vec<Cell> = vec![pnp_array(&options.array).map_err(|e| format!("dt_pnp_array: {e}"))?];

    for cell in &cells {
        let gds_path = options.out.join("gds").join(format!("{}.gds", cell.name()));
        let mut bytes = Vec::new();
        gds::library(&[cell]).write(&mut bytes).map_err(|e| format!("{}: GDS: {e:?}", cell.name()))?;
        write(&gds_path, &bytes)?;
        write(&options.out.join("spice").join(format!("{}.spice", cell.name())), spice::subcircuit(cell).as_bytes())?;
        println!("{}: {} shapes, {} devices", cell.name(), cell.shapes().len(), cell.devices().len());
    }
    println!("built {} cells into {} in {:.2} s", cells.len(), options.out.display(), started.elapsed().as_secs_f64());
    Ok(())
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    let result = match arguments.first().map(String::as_str) {
        Some("build") => parse(&arguments[1..]).and_then(|options| build(&options)),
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
