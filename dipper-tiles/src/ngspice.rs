//! ngspice in batch mode, one thread, in a run folder of its own

use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Options that every deck of the project sets. A DC temperature sweep and loose tolerances gave
/// steps of millivolts and a point that broke KCL, so each temperature gets its own operating point.
pub const OPTIONS: &str = ".options gmin=1e-15 reltol=1e-6";

#[derive(Debug)]
pub enum NgspiceError {
    Folder(PathBuf, std::io::Error),
    Launch(std::io::Error),
    Failed { folder: PathBuf, status: String, message: String },
    Missing { folder: PathBuf, tag: String, expected: usize, found: usize },
    Garbled { folder: PathBuf, line: String },
}

impl fmt::Display for NgspiceError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            NgspiceError::Folder(path, error) => write!(f, "can't prepare run folder {}: {error}", path.display()),
            NgspiceError::Launch(error) => write!(f, "can't start ngspice: {error}"),
            NgspiceError::Failed { folder, status, message } => {
                write!(f, "ngspice failed ({status}) in {}: {message}", folder.display())
            }
            NgspiceError::Missing { folder, tag, expected, found } => write!(
                f,
                "ngspice in {} printed {found} '{tag}' lines where {expected} were expected",
                folder.display()
            ),
            NgspiceError::Garbled { folder, line } => {
                write!(f, "ngspice in {} printed a line that doesn't parse: '{line}'", folder.display())
            }
        }
    }
}

impl std::error::Error for NgspiceError {}

/// The output of one finished run.
#[derive(Debug)]
pub struct Output {
    pub folder: PathBuf,
    pub stdout: String,
}

impl Output {
    /// The numbers of every line that starts with `tag`, which must appear exactly `expected` times.
    pub fn rows(&self, tag: &str, expected: usize) -> Result<Vec<Vec<f64>>, NgspiceError> {
        let mut rows = Vec::new();
        for line in self.stdout.lines() {
            let mut words = line.split_whitespace();
            if words.next() != Some(tag) {
                continue;
            }
            let numbers: Result<Vec<f64>, _> = words.map(str::parse::<f64>).collect();
            match numbers {
                Ok(numbers) if !numbers.is_empty() && numbers.iter().all(|x| x.is_finite()) => rows.push(numbers),
                _ => return Err(NgspiceError::Garbled { folder: self.folder.clone(), line: line.to_string() }),
            }
        }
        if rows.len() != expected {
            return Err(NgspiceError::Missing {
                folder: self.folder.clone(),
                tag: tag.to_string(),
                expected,
                found: rows.len(),
            });
        }
        Ok(rows)
    }
}

/// Runs `deck` in `folder`, which is emptied first. The kit's combined models are put on the
/// source path, so a deck loads them with `.lib sky130.lib.spice CORNER`.
pub fn run(deck: &str, folder: &Path, pdk_root: &Path) -> Result<Output, NgspiceError> {
    let prepare = |error| NgspiceError::Folder(folder.to_path_buf(), error);
    if folder.exists() {
        fs::remove_dir_all(folder).map_err(prepare)?;
    }
    fs::create_dir_all(folder).map_err(prepare)?;
    let models = pdk_root.join("sky130A/libs.tech/combined");
    let init = format!(
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nsetcs sourcepath = ( $sourcepath {} )\n",
        models.display()
    );
    fs::write(folder.join(".spiceinit"), init).map_err(prepare)?;
    fs::write(folder.join("deck.sp"), deck).map_err(prepare)?;

    // HOME points at the run folder so that no user's .spiceinit is read.
    let result = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .env("HOME", folder)
        .output()
        .map_err(NgspiceError::Launch)?;
    let stdout = String::from_utf8_lossy(&result.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&result.stderr).into_owned();
    let alarm = stderr
        .lines()
        .chain(stdout.lines())
        .find(|line| {
            let lower = line.to_ascii_lowercase();
            ["error", "singular", "converge", "interrupted", "aborted"].iter().any(|word| lower.contains(word))
        })
        .map(str::to_string);
    if !result.status.success() || alarm.is_some() {
        let message = alarm.unwrap_or_else(|| stderr.lines().last().unwrap_or("no message").to_string());
        return Err(NgspiceError::Failed {
            folder: folder.to_path_buf(),
            status: result.status.to_string(),
            message,
        });
    }
    Ok(Output { folder: folder.to_path_buf(), stdout })
}

/// `foreach` list of the temperatures, in °C.
pub fn temperature_list(celsius: &[f64]) -> String {
    celsius.iter().map(|t| format!("{t}")).collect::<Vec<_>>().join(" ")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn output(stdout: &str) -> Output {
        Output { folder: PathBuf::from("run"), stdout: stdout.to_string() }
    }

    #[test]
    fn rows_are_read_by_tag() {
        let rows = output("Note: x\npoint -40 0.80 1.5e-6\npoint 125 0.48 1.2e-6\n").rows("point", 2).unwrap();
        assert_eq!(rows, vec![vec![-40.0, 0.80, 1.5e-6], vec![125.0, 0.48, 1.2e-6]]);
    }

    #[test]
    fn a_missing_row_fails() {
        let error = output("point -40 0.80\n").rows("point", 2).unwrap_err();
        assert!(error.to_string().contains("printed 1 'point' lines where 2 were expected"), "{error}");
    }

    #[test]
    fn a_garbled_row_fails() {
        for line in ["point -40 0.8O", "point", "point -40 nan"] {
            let error = output(line).rows("point", 1).unwrap_err();
            assert!(matches!(error, NgspiceError::Garbled { .. }), "{line}: {error}");
        }
    }
}
