//! VBE(T) of the PNP unit and R(T) of res_xhigh_po, fitted to ngspice operating points

use std::fmt;
use std::fs;
use std::path::Path;

use serde::{Deserialize, Serialize};

use super::equations::{kelvin, thermal_voltage, BOLTZMANN, CHARGE};
use crate::ngspice::{self, NgspiceError};

pub const PNP_MODEL: &str = "sky130_fd_pr__pnp_05v5_W3p40L3p40";
pub const RESISTOR_MODEL: &str = "sky130_fd_pr__res_xhigh_po";
pub const CORNER: &str = "tt";

/// Largest VBE residual that a fit may leave, in volts.
pub const VBE_RESIDUAL_LIMIT: f64 = 2e-4;
/// Largest relative residual of a resistor fit.
pub const RESISTANCE_RESIDUAL_LIMIT: f64 = 1e-4;

#[derive(Debug)]
pub enum FitError {
    TooFewPoints { needed: usize, found: usize },
    Singular(&'static str),
    Residual { what: &'static str, worst: f64, limit: f64 },
    Ngspice(NgspiceError),
    Card(String),
    File { path: String, message: String },
}

impl fmt::Display for FitError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            FitError::TooFewPoints { needed, found } => {
                write!(f, "fit needs at least {needed} points and has {found}")
            }
            FitError::Singular(what) => write!(f, "fit did not converge: the {what} data don't determine every constant"),
            FitError::Residual { what, worst, limit } => {
                write!(f, "fit did not converge: the {what} model misses a point by {worst:.3e}, over the limit of {limit:.1e}")
            }
            FitError::Ngspice(error) => write!(f, "{error}"),
            FitError::Card(message) => write!(f, "model card: {message}"),
            FitError::File { path, message } => write!(f, "fit file {path}: {message}"),
        }
    }
}

impl std::error::Error for FitError {}

impl From<NgspiceError> for FitError {
    fn from(error: NgspiceError) -> Self {
        FitError::Ngspice(error)
    }
}

/// Least squares by modified Gram-Schmidt on unit-scaled columns.
pub fn least_squares(rows: &[Vec<f64>], values: &[f64], what: &'static str) -> Result<Vec<f64>, FitError> {
    let unknowns = rows.first().map_or(0, Vec::len);
    if unknowns == 0 || rows.len() < unknowns || rows.iter().any(|row| row.len() != unknowns) {
        return Err(FitError::TooFewPoints { needed: unknowns.max(1), found: rows.len() });
    }
    let mut columns: Vec<Vec<f64>> = (0..unknowns).map(|j| rows.iter().map(|row| row[j]).collect()).collect();
    let scales: Vec<f64> = columns.iter().map(|column| column.iter().map(|x| x * x).sum::<f64>().sqrt()).collect();
    if scales.iter().any(|&scale| !(scale > 0.0) || !scale.is_finite()) {
        return Err(FitError::Singular(what));
    }
    for (column, scale) in columns.iter_mut().zip(&scales) {
        column.iter_mut().for_each(|x| *x /= scale);
    }

    let mut upper = vec![vec![0.0; unknowns]; unknowns];
    let mut residual = values.to_vec();
    let mut projections = vec![0.0; unknowns];
    for j in 0..unknowns {
        let norm = columns[j].iter().map(|x| x * x).sum::<f64>().sqrt();
        if norm < 1e-9 {
            return Err(FitError::Singular(what));
        }
        upper[j][j] = norm;
        columns[j].iter_mut().for_each(|x| *x /= norm);
        for k in j + 1..unknowns {
            let dot: f64 = columns[j].iter().zip(&columns[k]).map(|(a, b)| a * b).sum();
            upper[j][k] = dot;
            let (head, tail) = columns.split_at_mut(k);
            tail[0].iter_mut().zip(&head[j]).for_each(|(x, q)| *x -= dot * q);
        }
        let dot: f64 = columns[j].iter().zip(&residual).map(|(a, b)| a * b).sum();
        projections[j] = dot;
        residual.iter_mut().zip(&columns[j]).for_each(|(x, q)| *x -= dot * q);
    }

    let mut solution = vec![0.0; unknowns];
    for j in (0..unknowns).rev() {
        let known: f64 = (j + 1..unknowns).map(|k| upper[j][k] * solution[k]).sum();
        solution[j] = (projections[j] - known) / upper[j][j];
    }
    Ok(solution.iter().zip(&scales).map(|(x, scale)| x / scale).collect())
}

/// Largest magnitude of the misses. A NaN is kept, where `f64::max` would drop it and let a
/// garbled point pass the residual limit.
fn worst_miss(misses: impl Iterator<Item = f64>) -> f64 {
    misses.fold(0.0, |worst: f64, miss| if worst.is_nan() || miss.is_nan() { f64::NAN } else { worst.max(miss.abs()) })
}

/// VBE(T, I) = E_G + (V_0 - E_G)·T/T0 - X·φT·ln(T/T0) + m·φT·ln(I/I0).
///
/// This is the Gummel-Poon diode at a fixed emitter current, linear in its four constants.
/// Its slope at constant current is the paper's -((E_G - VBE)/T + X·k/q).
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct VbeFit {
    pub model: String,
    pub corner: String,
    pub reference_kelvin: f64,
    pub reference_current: f64,
    pub ideality: f64,
    pub vbe_reference: f64,
    pub bandgap: f64,
    pub exponent: f64,
    pub points: usize,
    pub rms_residual: f64,
    pub worst_residual: f64,
}

fn vbe_terms(kelvin: f64, current: f64, reference_kelvin: f64, reference_current: f64) -> Vec<f64> {
    let ratio = kelvin / reference_kelvin;
    let phi = thermal_voltage(kelvin);
    vec![1.0 - ratio, ratio, -phi * ratio.ln(), phi * (current / reference_current).ln()]
}

impl VbeFit {
    pub fn fit(points: &[(f64, f64, f64)], reference_kelvin: f64, reference_current: f64) -> Result<VbeFit, FitError> {
        let rows: Vec<Vec<f64>> =
            points.iter().map(|&(t, i, _)| vbe_terms(t, i, reference_kelvin, reference_current)).collect();
        let values: Vec<f64> = points.iter().map(|point| point.2).collect();
        let constants = least_squares(&rows, &values, "VBE")?;
        let mut fit = VbeFit {
            model: PNP_MODEL.to_string(),
            corner: CORNER.to_string(),
            reference_kelvin,
            reference_current,
            bandgap: constants[0],
            vbe_reference: constants[1],
            exponent: constants[2],
            ideality: constants[3],
            points: points.len(),
            rms_residual: 0.0,
            worst_residual: 0.0,
        };
        let misses: Vec<f64> = points.iter().map(|&(t, i, v)| fit.vbe(t, i) - v).collect();
        fit.worst_residual = worst_miss(misses.iter().copied());
        fit.rms_residual = (misses.iter().map(|x| x * x).sum::<f64>() / misses.len() as f64).sqrt();
        if !(fit.worst_residual <= VBE_RESIDUAL_LIMIT) {
            return Err(FitError::Residual { what: "VBE", worst: fit.worst_residual, limit: VBE_RESIDUAL_LIMIT });
        }
        Ok(fit)
    }

    pub fn vbe(&self, kelvin: f64, current: f64) -> f64 {
        let terms = vbe_terms(kelvin, current, self.reference_kelvin, self.reference_current);
        terms[0] * self.bandgap + terms[1] * self.vbe_reference + terms[2] * self.exponent + terms[3] * self.ideality
    }

    /// dVBE/dT at constant current.
    pub fn slope(&self, kelvin: f64, current: f64) -> f64 {
        -((self.bandgap - self.vbe(kelvin, current)) / kelvin + self.exponent * BOLTZMANN / CHARGE)
    }

    /// dVBE/dI at constant temperature.
    pub fn small_signal_resistance(&self, kelvin: f64, current: f64) -> f64 {
        self.ideality * thermal_voltage(kelvin) / current
    }
}

/// R(T) = R·(1 + tc1·(T - Tref) + tc2·(T - Tref)²), temperatures in °C.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ResistorCurve {
    pub resistance: f64,
    pub reference_celsius: f64,
    pub tc1: f64,
    pub tc2: f64,
}

impl ResistorCurve {
    pub fn at(&self, celsius: f64) -> f64 {
        let delta = celsius - self.reference_celsius;
        self.resistance * (1.0 + self.tc1 * delta + self.tc2 * delta * delta)
    }

    pub fn times(&self, factor: f64) -> ResistorCurve {
        ResistorCurve { resistance: self.resistance * factor, ..*self }
    }

    /// The same resistor at the card's temperature coefficients, anchored at the card's tnom.
    pub fn with_card(&self, card: &CardTc) -> ResistorCurve {
        ResistorCurve { resistance: self.at(card.tnom), reference_celsius: card.tnom, tc1: card.tc1, tc2: card.tc2 }
    }

    pub fn fit(points: &[(f64, f64)], reference_celsius: f64) -> Result<ResistorCurve, FitError> {
        let rows: Vec<Vec<f64>> = points
            .iter()
            .map(|&(t, _)| {
                let delta = t - reference_celsius;
                vec![1.0, delta, delta * delta]
            })
            .collect();
        let values: Vec<f64> = points.iter().map(|point| point.1).collect();
        let constants = least_squares(&rows, &values, "resistor")?;
        let curve = ResistorCurve {
            resistance: constants[0],
            reference_celsius,
            tc1: constants[1] / constants[0],
            tc2: constants[2] / constants[0],
        };
        let worst = worst_miss(points.iter().map(|&(t, r)| curve.at(t) / r - 1.0));
        if !(worst <= RESISTANCE_RESIDUAL_LIMIT) || !(curve.resistance > 0.0) {
            return Err(FitError::Residual { what: "resistor", worst, limit: RESISTANCE_RESIDUAL_LIMIT });
        }
        Ok(curve)
    }
}

/// A res_xhigh_po segment, in µm.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Segment {
    pub width_um: f64,
    pub length_um: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct UnitFit {
    pub segment: Segment,
    pub curve: ResistorCurve,
}

/// The body's temperature coefficients from the kit's model card, which ngspice doesn't apply.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CardTc {
    pub tc1: f64,
    pub tc2: f64,
    pub tnom: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Fits {
    pub pnp: VbeFit,
    pub core_unit: UnitFit,
    pub divider_unit: UnitFit,
    pub card: CardTc,
}

pub const FIT_HEADER: &str = "# made by `dipper fit --out sizing/fit.toml` from ngspice operating points of the kit's tt models\n";

impl Fits {
    pub fn to_text(&self) -> String {
        let body = toml::to_string(self).expect("fits serialise");
        format!("{FIT_HEADER}{body}")
    }

    pub fn read(path: &Path) -> Result<Fits, FitError> {
        let file = |message: String| FitError::File { path: path.display().to_string(), message };
        let text = fs::read_to_string(path).map_err(|e| file(e.to_string()))?;
        let fits: Fits = toml::from_str(&text).map_err(|e| file(e.to_string()))?;
        fits.check().map_err(file)?;
        Ok(fits)
    }

    fn check(&self) -> Result<(), String> {
        let pnp = &self.pnp;
        let ranges = [
            ("pnp.ideality", pnp.ideality, 0.9, 1.2),
            ("pnp.vbe_reference", pnp.vbe_reference, 0.4, 0.9),
            ("pnp.bandgap", pnp.bandgap, 0.9, 1.4),
            ("pnp.exponent", pnp.exponent, 0.0, 10.0),
            ("pnp.reference_kelvin", pnp.reference_kelvin, 200.0, 450.0),
            ("pnp.reference_current", pnp.reference_current, 1e-9, 1e-3),
            ("core_unit.curve.resistance", self.core_unit.curve.resistance, 1.0, 1e8),
            ("divider_unit.curve.resistance", self.divider_unit.curve.resistance, 1.0, 1e8),
            ("card.tc1", self.card.tc1, -0.01, 0.01),
            ("card.tc2", self.card.tc2, -1e-4, 1e-4),
            ("card.tnom", self.card.tnom, -50.0, 150.0),
        ];
        for (name, value, low, high) in ranges {
            if !(value >= low && value <= high) {
                return Err(format!("{name} = {value} lies outside {low} to {high}"));
            }
        }
        if pnp.model != PNP_MODEL {
            return Err(format!("pnp.model is '{}', not {PNP_MODEL}", pnp.model));
        }
        Ok(())
    }
}

/// What one ngspice run measures: VBE at each current and temperature, each segment's R(T),
/// and the card's resistor TCs as ngspice evaluates them at the corner.
#[derive(Debug)]
pub struct Measurements {
    pub vbe: Vec<(f64, f64, f64)>,
    pub resistors: Vec<Vec<(f64, f64)>>,
    pub card: CardTc,
}

/// `segment_current` flows through each resistor segment.
pub fn measurement_deck(
    currents: &[f64],
    segments: &[Segment],
    segment_current: f64,
    celsius: &[f64],
    card: &CardExpressions,
) -> String {
    let mut deck = format!("* dipper fit: {PNP_MODEL} at each current, {RESISTOR_MODEL} segments\n");
    deck += &format!(".lib sky130.lib.spice {CORNER}\n\n");
    for (index, current) in currents.iter().enumerate() {
        deck += &format!("ibias{index} 0 emitter{index} {current:e}\n");
        deck += &format!("xq{index} 0 0 emitter{index} {PNP_MODEL}\n");
    }
    for (index, segment) in segments.iter().enumerate() {
        deck += &format!("iseg{index} 0 top{index} {segment_current:e}\n");
        deck += &format!("xr{index} top{index} 0 0 {RESISTOR_MODEL} w={} l={}\n", segment.width_um, segment.length_um);
    }

    // The card's expressions are evaluated by ngspice as DC sources, in the corner's parameters.
    deck += &format!(".param card_tc1 = {{{}}}\n.param card_tc2 = {{{}}}\n.param card_tnom = {{{}}}\n", card.tc1, card.tc2, card.tnom);
    deck += "vcard1 card1 0 {card_tc1}\nvcard2 card2 0 {card_tc2}\nvcard3 card3 0 {card_tnom}\n";
    deck += &format!("\n{}\n.control\n", ngspice::OPTIONS);
    deck += &format!("foreach celsius {}\n  option temp=$celsius\n  op\n", ngspice::temperature_list(celsius));
    let emitters: String = (0..currents.len()).map(|i| format!(" $&v(emitter{i})")).collect();
    let tops: String = (0..segments.len()).map(|i| format!(" $&v(top{i})")).collect();
    deck += &format!("  echo \"point $celsius{emitters}{tops}\"\nend\n");
    deck += "echo \"card $&v(card1) $&v(card2) $&v(card3)\"\n.endc\n.end\n";
    deck
}

/// tc1, tc2 and tnom of the resistor body, as written in the kit's model card.
pub struct CardExpressions {
    pub tc1: String,
    pub tc2: String,
    pub tnom: String,
}

/// Reads the body's `.model resbody r tc1 = ... tc2 = ... tnom = ...` line of res_xhigh_po.
pub fn card_expressions(pdk_root: &Path) -> Result<CardExpressions, FitError> {
    let path = pdk_root.join("sky130A/libs.tech/combined/continuous/models_resistors.spice");
    let text = fs::read_to_string(&path).map_err(|e| FitError::Card(format!("{}: {e}", path.display())))?;
    let start = format!(".subckt  {RESISTOR_MODEL} ");
    let body = text
        .split_once(&start)
        .and_then(|(_, rest)| rest.split_once(&format!(".ends {RESISTOR_MODEL}")))
        .map(|(body, _)| body)
        .ok_or_else(|| FitError::Card(format!("no subcircuit {RESISTOR_MODEL} in {}", path.display())))?;
    let line = body
        .lines()
        .find(|line| line.trim_start().starts_with(".model resbody"))
        .ok_or_else(|| FitError::Card(format!("no .model resbody in {RESISTOR_MODEL}")))?;
    let value = |name: &str| -> Result<String, FitError> {
        let missing = || FitError::Card(format!("no {name} on '{}'", line.trim()));
        let (_, rest) = line.split_once(&format!(" {name} ")).ok_or_else(missing)?;
        let rest = rest.trim_start().strip_prefix('=').ok_or_else(missing)?.trim_start();
        if let Some(braced) = rest.strip_prefix('{') {
            braced.split_once('}').map(|(inside, _)| inside.trim().to_string()).ok_or_else(missing)
        } else {
            rest.split_whitespace().next().map(str::to_string).ok_or_else(missing)
        }
    };
    Ok(CardExpressions { tc1: value("tc1")?, tc2: value("tc2")?, tnom: value("tnom")? })
}

pub fn measure(
    currents: &[f64],
    segments: &[Segment],
    segment_current: f64,
    celsius: &[f64],
    folder: &Path,
    pdk_root: &Path,
) -> Result<Measurements, FitError> {
    let card = card_expressions(pdk_root)?;
    let output = ngspice::run(&measurement_deck(currents, segments, segment_current, celsius, &card), folder, pdk_root)?;
    let points = output.rows("point", celsius.len())?;
    let width = 1 + currents.len() + segments.len();
    let mut measurements = Measurements {
        vbe: Vec::new(),
        resistors: vec![Vec::new(); segments.len()],
        card: CardTc { tc1: 0.0, tc2: 0.0, tnom: 0.0 },
    };
    for (row, &expected) in points.iter().zip(celsius) {
        if row.len() != width || row[0] != expected {
            return Err(NgspiceError::Garbled { folder: folder.to_path_buf(), line: format!("point {row:?}") }.into());
        }
        for (index, &current) in currents.iter().enumerate() {
            measurements.vbe.push((kelvin(row[0]), current, row[1 + index]));
        }
        for index in 0..segments.len() {
            measurements.resistors[index].push((row[0], row[1 + currents.len() + index] / segment_current));
        }
    }
    let card = output.rows("card", 1)?;
    match card[0][..] {
        [tc1, tc2, tnom] => measurements.card = CardTc { tc1, tc2, tnom },
        _ => return Err(FitError::Card(format!("ngspice printed card {:?}", card[0]))),
    }
    Ok(measurements)
}

/// Runs ngspice in `folder` and fits every constant that the sizing reads. The resistor segments
/// carry the reference current.
pub fn fit_kit(
    currents: &[f64],
    core: Segment,
    divider: Segment,
    celsius: &[f64],
    reference_current: f64,
    folder: &Path,
    pdk_root: &Path,
) -> Result<Fits, FitError> {
    let measurements = measure(currents, &[core, divider], reference_current, celsius, folder, pdk_root)?;
    Ok(Fits {
        pnp: VbeFit::fit(&measurements.vbe, kelvin(27.0), reference_current)?,
        core_unit: UnitFit { segment: core, curve: ResistorCurve::fit(&measurements.resistors[0], 27.0)? },
        divider_unit: UnitFit { segment: divider, curve: ResistorCurve::fit(&measurements.resistors[1], 27.0)? },
        card: measurements.card,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn synthetic(fit: &VbeFit, currents: &[f64]) -> Vec<(f64, f64, f64)> {
        let mut points = Vec::new();
        for step in 0..34 {
            let t = kelvin(-40.0 + 5.0 * step as f64);
            for &current in currents {
                points.push((t, current, fit.vbe(t, current)));
            }
        }
        points
    }

    fn known() -> VbeFit {
        VbeFit {
            model: PNP_MODEL.to_string(),
            corner: CORNER.to_string(),
            reference_kelvin: 300.15,
            reference_current: 1e-6,
            ideality: 1.012,
            vbe_reference: 0.68,
            bandgap: 1.11,
            exponent: 5.6,
            points: 0,
            rms_residual: 0.0,
            worst_residual: 0.0,
        }
    }

    #[test]
    fn fit_recovers_known_constants() {
        let fit = VbeFit::fit(&synthetic(&known(), &[0.125e-6, 1e-6]), 300.15, 1e-6).unwrap();
        assert!((fit.ideality - 1.012).abs() < 1e-9);
        assert!((fit.bandgap - 1.11).abs() < 1e-9);
        assert!((fit.exponent - 5.6).abs() < 1e-6);
        assert!(fit.worst_residual < 1e-9);
    }

    #[test]
    fn one_current_leaves_the_ideality_undetermined() {
        let error = VbeFit::fit(&synthetic(&known(), &[1e-6]), 300.15, 1e-6).unwrap_err();
        assert!(matches!(error, FitError::Singular("VBE")), "{error}");
        assert!(error.to_string().contains("did not converge"));
    }

    #[test]
    fn scattered_points_fail_the_residual_limit() {
        let mut points = synthetic(&known(), &[0.125e-6, 1e-6]);
        for (index, point) in points.iter_mut().enumerate() {
            point.2 += if index % 2 == 0 { 1e-3 } else { -1e-3 };
        }
        let error = VbeFit::fit(&points, 300.15, 1e-6).unwrap_err();
        assert!(matches!(error, FitError::Residual { .. }), "{error}");
    }

    /// Exact points at 1/8, 1 and 8 times the reference current, with the three at 25 °C moved by
    /// +scatter, -2·scatter and +scatter. That pattern sums to zero and to zero against ln(I/I0), so
    /// it is orthogonal to every column of the fit, which still returns the exact constants and
    /// misses the middle point by 2·scatter. That point goes first in the list or last.
    fn scattered_vbe(scatter: f64, worst_last: bool) -> Vec<(f64, f64, f64)> {
        let mut points = synthetic(&known(), &[0.125e-6, 1e-6, 8e-6]);
        let start = points.iter().position(|point| point.0 == kelvin(25.0)).unwrap();
        for (offset, shift) in [scatter, -2.0 * scatter, scatter].into_iter().enumerate() {
            points[start + offset].2 += shift;
        }
        let worst = points.remove(start + 1);
        if worst_last {
            points.push(worst);
        } else {
            points.insert(0, worst);
        }
        points
    }

    #[test]
    fn vbe_fit_just_inside_the_limit_reports_its_worst_point() {
        // worst miss 2 × 0.99e-4 V = 1.98e-4 V, 1% inside 2e-4 V
        for worst_last in [false, true] {
            let fit = VbeFit::fit(&scattered_vbe(0.99e-4, worst_last), 300.15, 1e-6).unwrap();
            assert!((fit.worst_residual - 1.98e-4).abs() < 1e-9, "worst last {worst_last}: {}", fit.worst_residual);
        }
    }

    #[test]
    fn vbe_fit_just_past_the_limit_fails() {
        // worst miss 2 × 1.01e-4 V = 2.02e-4 V, 1% past 2e-4 V
        for worst_last in [false, true] {
            let error = VbeFit::fit(&scattered_vbe(1.01e-4, worst_last), 300.15, 1e-6).unwrap_err();
            match error {
                FitError::Residual { what: "VBE", worst, .. } => {
                    assert!((worst - 2.02e-4).abs() < 1e-9, "worst last {worst_last}: {worst}")
                }
                _ => panic!("worst last {worst_last}: {error}"),
            }
            assert!(error.to_string().contains("misses a point by 2.020e-4"), "{error}");
        }
    }

    /// A 10 kΩ resistor with a bow, at five temperatures 41.25 °C apart from -40 to 125 °C. The
    /// points move by (1, -4, 6, -4, 1)·shift ohms, the fourth difference, which is orthogonal to
    /// any quadratic in T, so the fit returns the exact curve. The shift is chosen so that the
    /// middle point, at 42.5 °C, misses by `miss` relative to its value and the others by less.
    /// That point goes first in the list or last.
    fn shifted_resistor(miss: f64, worst_last: bool) -> (ResistorCurve, Vec<(f64, f64)>) {
        let curve = ResistorCurve { resistance: 10_000.0, reference_celsius: 27.0, tc1: -2.47e-3, tc2: 2.7e-6 };

        // R/(R + 6·shift) - 1 = -miss
        let shift = miss * curve.at(42.5) / (6.0 * (1.0 - miss));
        let mut points: Vec<(f64, f64)> = [1.0, -4.0, 6.0, -4.0, 1.0]
            .iter()
            .enumerate()
            .map(|(index, weight)| {
                let celsius = -40.0 + 41.25 * index as f64;
                (celsius, curve.at(celsius) + weight * shift)
            })
            .collect();

        let worst = points.remove(2);
        if worst_last {
            points.push(worst);
        } else {
            points.insert(0, worst);
        }
        (curve, points)
    }

    #[test]
    fn resistor_fit_just_inside_the_limit_passes() {
        // middle point misses by 0.99e-4, 1% inside 1e-4
        for worst_last in [false, true] {
            let (curve, points) = shifted_resistor(0.99e-4, worst_last);
            let fit = ResistorCurve::fit(&points, 27.0).unwrap();
            assert!((fit.resistance / curve.resistance - 1.0).abs() < 1e-9, "{}", fit.resistance);
            assert!((fit.tc1 - curve.tc1).abs() < 1e-12 && (fit.tc2 - curve.tc2).abs() < 1e-14, "{fit:?}");
        }
    }

    #[test]
    fn resistor_fit_just_past_the_limit_fails() {
        // middle point misses by 1.01e-4, 1% past 1e-4, and the next worst by about 0.67e-4
        for worst_last in [false, true] {
            let (_, points) = shifted_resistor(1.01e-4, worst_last);
            let error = ResistorCurve::fit(&points, 27.0).unwrap_err();
            match error {
                FitError::Residual { what: "resistor", worst, .. } => {
                    assert!((worst - 1.01e-4).abs() < 1e-12, "worst last {worst_last}: {worst}")
                }
                _ => panic!("worst last {worst_last}: {error}"),
            }
            assert!(error.to_string().contains("misses a point by 1.010e-4"), "{error}");
        }
    }

    #[test]
    fn garbled_point_fails_each_fit() {
        let mut points = synthetic(&known(), &[0.125e-6, 1e-6]);
        points[5].2 = f64::NAN;
        let error = VbeFit::fit(&points, 300.15, 1e-6).unwrap_err();
        assert!(matches!(error, FitError::Residual { what: "VBE", worst, .. } if worst.is_nan()), "{error}");

        let mut points: Vec<(f64, f64)> = (0..34).map(|i| (-40.0 + 5.0 * i as f64, 14_000.0)).collect();
        points[3].1 = f64::NAN;
        let error = ResistorCurve::fit(&points, 27.0).unwrap_err();
        assert!(matches!(error, FitError::Residual { what: "resistor", worst, .. } if worst.is_nan()), "{error}");
    }

    #[test]
    fn too_few_points_fail() {
        let points = &synthetic(&known(), &[1e-6])[..3];
        assert!(matches!(VbeFit::fit(points, 300.15, 1e-6), Err(FitError::TooFewPoints { .. })));
    }

    #[test]
    fn resistor_fit_recovers_a_quadratic() {
        let curve = ResistorCurve { resistance: 14_000.0, reference_celsius: 27.0, tc1: -2.47e-3, tc2: 2.7e-6 };
        let points: Vec<(f64, f64)> = (0..34).map(|i| -40.0 + 5.0 * i as f64).map(|t| (t, curve.at(t))).collect();
        let fit = ResistorCurve::fit(&points, 27.0).unwrap();
        assert!((fit.resistance - 14_000.0).abs() < 1e-6);
        assert!((fit.tc1 + 2.47e-3).abs() < 1e-12);
        assert!((fit.tc2 - 2.7e-6).abs() < 1e-14);
    }

    #[test]
    fn card_curve_is_anchored_at_tnom() {
        let flat = ResistorCurve { resistance: 10_000.0, reference_celsius: 27.0, tc1: 0.0, tc2: 0.0 };
        let card = flat.with_card(&CardTc { tc1: -2.47e-3, tc2: 2.7e-6, tnom: 25.0 });
        assert_eq!(card.at(25.0), 10_000.0);
        // 10 kΩ × (1 - 2.47e-3 × 100 + 2.7e-6 × 100²)
        assert!((card.at(125.0) - 7_800.0).abs() < 1e-9);
    }
}
