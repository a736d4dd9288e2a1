//! Sizing of the reference from the paper's equations and the kit's fitted devices

pub mod core;
pub mod equations;
pub mod fit;
pub mod weight;

use std::fmt;
use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use serde::{Deserialize, Serialize};

use self::core::{minimax_weight, tc_ppm, Core, Taps};
use self::equations::{kelvin, ptat_current_slope, thermal_voltage, vbe_slope, zero_tc_weight, PAPER_BANDGAP, PAPER_EXPONENT};
use self::fit::{Fits, ResistorCurve, Segment, RESISTOR_MODEL};
use self::weight::{pick_counts, Candidate, WEIGHT_TOLERANCE};

#[derive(Debug)]
pub enum SizingError {
    NoOperatingPoint { celsius: f64, weight: f64 },
    NoMinimum { low: f64, high: f64 },
    NoCandidate,
    WeightMissed { r3_units: u32, r4_units: u32, target: f64, error: f64, tolerance: f64 },
    FitMismatch(String),
    SmallDivider { divider: f64, r5: f64 },
    NoZeroTc(&'static str),
    DesignPointFile { path: String, message: String },
    NoTemperatureSpan { points: usize, span: f64 },
    BadVref(f64),
}

impl fmt::Display for SizingError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            SizingError::NoOperatingPoint { celsius, weight } => {
                write!(f, "the loaded core has no operating point at {celsius} °C and weight {weight}")
            }
            SizingError::NoMinimum { low, high } => write!(f, "the TC has no minimum for weights between {low} and {high}"),
            SizingError::NoCandidate => write!(f, "no unit counts of R3 and R4 to choose from"),
            SizingError::WeightMissed { r3_units, r4_units, target, error, tolerance } => write!(
                f,
                "the best counts, {r3_units} and {r4_units} units, miss the weight {target:.5} by {error:.5}, over {tolerance}"
            ),
            SizingError::FitMismatch(message) => write!(f, "{message}"),
            SizingError::SmallDivider { divider, r5 } => {
                write!(f, "the divider of {divider:.0} Ω is under 3 × R5 ({r5:.0} Ω)")
            }
            SizingError::NoZeroTc(variant) => write!(f, "{variant}: the slopes of Ur and Ud do not cancel at any weight"),
            SizingError::DesignPointFile { path, message } => write!(f, "design point {path}: {message}; run `dipper size` or give --design-point FILE"),
            SizingError::NoTemperatureSpan { points, span } => {
                write!(f, "the box-method TC needs points over a span of temperature, and has {points} points over {span} °C")
            }
            SizingError::BadVref(value) => write!(f, "the box-method TC got a vref of {value} V, which is not a positive number"),
        }
    }
}

impl std::error::Error for SizingError {}

/// What the sizing starts from: the plan's ratio, segments and counts.
#[derive(Clone, Debug)]
pub struct DesignInputs {
    pub ratio: u32,
    pub core_unit: Segment,
    pub divider_unit: Segment,
    pub r2_units: u32,
    pub r5_units: u32,
    /// The divider is at least this many times R5, so that its loading leaves a zero-TC weight.
    pub divider_factor: f64,
    pub temperatures: Vec<f64>,
    /// Currents of one PNP unit for the fit, in amperes: Q1 and Q3 at the PTAT current at -40, 27
    /// and 125 °C, and each Q8 unit at an eighth of that.
    pub fit_currents: Vec<f64>,
    pub unit_current: f64,
}

impl Default for DesignInputs {
    fn default() -> Self {
        let ptat = [0.74e-6, 0.95e-6, 1.26e-6];
        let mut fit_currents: Vec<f64> = ptat.iter().map(|current| current / 8.0).collect();
        fit_currents.extend(ptat);
        DesignInputs {
            ratio: 8,
            core_unit: Segment { width_um: 2.85, length_um: 20.0 },
            divider_unit: Segment { width_um: 1.41, length_um: 20.0 },
            r2_units: 4,
            r5_units: 37,
            divider_factor: 3.0,
            temperatures: (0..34).map(|step| -40.0 + 5.0 * step as f64).collect(),
            fit_currents,
            unit_current: 0.95e-6,
        }
    }
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ResistorDesign {
    pub name: String,
    pub model: String,
    pub units: u32,
    pub width_um: f64,
    pub length_um: f64,
    /// ngspice's value at 27 °C.
    pub ohms: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TemperaturePoint {
    pub celsius: f64,
    pub ptat_current: f64,
    pub vref_model: f64,
    pub vref_card: f64,
}

/// What the generators read: unit counts, the unit current and the predicted output.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DesignPoint {
    pub ratio: u32,
    pub unit_current: f64,
    pub vref_27: f64,
    /// R3 || (R4 + R5) at 27 °C, the resistance seen into `vref`.
    pub output_resistance: f64,
    pub weight_target: f64,
    pub weight: f64,
    pub tc_model_ppm: f64,
    pub tc_card_ppm: f64,
    pub resistor: Vec<ResistorDesign>,
    pub temperature: Vec<TemperaturePoint>,
}

/// Output level, weight and both TCs of one variant.
#[derive(Clone, Copy, Debug)]
pub struct VariantFigures {
    pub weight: f64,
    pub vref_27: f64,
    pub tc_model_ppm: f64,
    pub tc_card_ppm: f64,
    /// Zero-TC weight at 27 °C from the slopes, with the paper's constants and with the fitted ones.
    pub paper_weight: f64,
    pub fitted_weight: f64,
}

pub struct Sizing {
    pub inputs: DesignInputs,
    pub fits: Fits,
    pub point: DesignPoint,
    pub unloaded: VariantFigures,
    pub variant_two: VariantFigures,
    pub divider_candidates: usize,
}

/// Both R(T) curves of a resistor of `units` segments: ngspice's, and the card's estimate.
pub fn curves(unit: &ResistorCurve, units: u32, fits: &Fits) -> [ResistorCurve; 2] {
    let model = unit.times(units as f64);
    [model, model.with_card(&fits.card)]
}

fn sweep<F>(temperatures: &[f64], mut at: F) -> Result<Vec<Taps>, SizingError>
where
    F: FnMut(f64) -> Result<Taps, SizingError>,
{
    temperatures.iter().map(|&celsius| at(celsius)).collect()
}

/// Zero-TC weight at 27 °C from dUr/dT and dUd/dT, with Q3 at the PTAT current.
fn slope_weight(core: &Core, ur_from_r5: bool, bandgap: f64, exponent: f64, ideality: f64) -> Option<f64> {
    let celsius = 27.0;
    let t = kelvin(celsius);
    let current = core.ptat_current(celsius);
    let r2_slope = core.r2.resistance * (core.r2.tc1 + 2.0 * core.r2.tc2 * (celsius - core.r2.reference_celsius));
    let current_slope = ptat_current_slope(core.vbe.ideality, t, core.ratio, core.r2.at(celsius), r2_slope);
    let load = if ur_from_r5 { &core.r5 } else { &core.r2 };
    let load_slope = load.resistance * (load.tc1 + 2.0 * load.tc2 * (celsius - load.reference_celsius));
    let ptat_slope = current_slope * load.at(celsius) + current * load_slope;
    let vbe = core.vbe.vbe(t, current);
    let ctat_slope = vbe_slope(vbe, t, bandgap, exponent) + ideality * thermal_voltage(t) * current_slope / current;
    zero_tc_weight(ptat_slope, ctat_slope)
}

/// Minimax weight and figures of an ideal weighted average, with Ur from R5 (variant 1) or R2 (variant 2).
fn ideal_variant(model: &Core, card: &Core, temperatures: &[f64], from_r5: bool, fits: &Fits) -> Result<VariantFigures, SizingError> {
    let taps = |core: &Core, celsius: f64, weight: f64| {
        if from_r5 {
            core.unloaded(celsius, weight)
        } else {
            core.variant_two(celsius, weight)
        }
    };
    let tcs = |weight: f64| -> Result<Vec<f64>, SizingError> {
        Ok(vec![
            tc_ppm(&sweep(temperatures, |t| Ok(taps(model, t, weight)))?)?,
            tc_ppm(&sweep(temperatures, |t| Ok(taps(card, t, weight)))?)?,
        ])
    };
    let (weight, figures) = minimax_weight(0.2, 0.99, 0.001, tcs)?;
    let variant = if from_r5 { "variant 1" } else { "variant 2" };
    let pnp = &fits.pnp;
    Ok(VariantFigures {
        weight,
        vref_27: taps(model, 27.0, weight).vref,
        tc_model_ppm: figures[0],
        tc_card_ppm: figures[1],
        paper_weight: slope_weight(model, from_r5, PAPER_BANDGAP, PAPER_EXPONENT, 1.0).ok_or(SizingError::NoZeroTc(variant))?,
        fitted_weight: slope_weight(model, from_r5, pnp.bandgap, pnp.exponent, pnp.ideality).ok_or(SizingError::NoZeroTc(variant))?,
    })
}

pub fn size(fits: &Fits, inputs: &DesignInputs) -> Result<Sizing, SizingError> {
    if fits.core_unit.segment != inputs.core_unit || fits.divider_unit.segment != inputs.divider_unit {
        return Err(SizingError::FitMismatch(format!(
            "the fit is for segments {:?} and {:?}, the design uses {:?} and {:?}; run dipper fit again",
            fits.core_unit.segment, fits.divider_unit.segment, inputs.core_unit, inputs.divider_unit
        )));
    }
    let temperatures = &inputs.temperatures;
    let ratio = inputs.ratio as f64;
    let [r2_model, r2_card] = curves(&fits.core_unit.curve, inputs.r2_units, fits);
    let [r5_model, r5_card] = curves(&fits.core_unit.curve, inputs.r5_units, fits);
    let model = Core { vbe: &fits.pnp, ratio, r2: r2_model, r5: r5_model };
    let card = Core { vbe: &fits.pnp, ratio, r2: r2_card, r5: r5_card };

    // variant 1 with an ideal average, then loaded: one minimax weight for each divider total
    let unloaded = ideal_variant(&model, &card, temperatures, true, fits)?;
    let divider_unit = fits.divider_unit.curve.resistance;
    let smallest = (inputs.divider_factor * r5_model.resistance / divider_unit).ceil() as u32;
    let mut candidates = Vec::new();
    for total in smallest..=2 * smallest {
        let [divider_model, divider_card] = curves(&fits.divider_unit.curve, total, fits);
        let loaded_tcs = |weight: f64| -> Result<Vec<f64>, SizingError> {
            Ok(vec![
                tc_ppm(&sweep(temperatures, |t| model.loaded(t, weight, &divider_model))?)?,
                tc_ppm(&sweep(temperatures, |t| card.loaded(t, weight, &divider_card))?)?,
            ])
        };
        // The divider current adds a share of Ud to vptat, so the loaded weight lies well above the unloaded one.
        let (target, _) = minimax_weight(0.2, 0.95, 0.005, loaded_tcs)?;
        candidates.push(Candidate::nearest(total, target));
    }
    let chosen = pick_counts(&candidates, WEIGHT_TOLERANCE)?;
    let [divider_model, divider_card] = curves(&fits.divider_unit.curve, chosen.total(), fits);
    if divider_model.resistance < inputs.divider_factor * r5_model.resistance {
        return Err(SizingError::SmallDivider { divider: divider_model.resistance, r5: r5_model.resistance });
    }
    let weight = chosen.weight();
    let model_taps = sweep(temperatures, |t| model.loaded(t, weight, &divider_model))?;
    let card_taps = sweep(temperatures, |t| card.loaded(t, weight, &divider_card))?;

    // variant 2, with the paper's ground-referenced R2
    let variant_two = ideal_variant(&model, &card, temperatures, false, fits)?;

    let resistor = |name: &str, units: u32, segment: Segment, unit: &ResistorCurve| ResistorDesign {
        name: name.to_string(),
        model: RESISTOR_MODEL.to_string(),
        units,
        width_um: segment.width_um,
        length_um: segment.length_um,
        ohms: unit.at(27.0) * units as f64,
    };
    let point = DesignPoint {
        ratio: inputs.ratio,
        unit_current: model.ptat_current(27.0),
        vref_27: model.loaded(27.0, weight, &divider_model)?.vref,
        output_resistance: {
            let (r3, r4) = (weight * divider_model.at(27.0), (1.0 - weight) * divider_model.at(27.0));
            let r5 = r5_model.at(27.0);
            r3 * (r4 + r5) / (r3 + r4 + r5)
        },
        weight_target: chosen.target,
        weight,
        tc_model_ppm: tc_ppm(&model_taps)?,
        tc_card_ppm: tc_ppm(&card_taps)?,
        resistor: vec![
            resistor("r2", inputs.r2_units, inputs.core_unit, &fits.core_unit.curve),
            resistor("r3", chosen.r3_units, inputs.divider_unit, &fits.divider_unit.curve),
            resistor("r4", chosen.r4_units, inputs.divider_unit, &fits.divider_unit.curve),
            resistor("r5", inputs.r5_units, inputs.core_unit, &fits.core_unit.curve),
        ],
        temperature: model_taps
            .iter()
            .zip(&card_taps)
            .map(|(m, c)| TemperaturePoint { celsius: m.celsius, ptat_current: m.ptat_current, vref_model: m.vref, vref_card: c.vref })
            .collect(),
    };
    Ok(Sizing { inputs: inputs.clone(), fits: fits.clone(), point, unloaded, variant_two, divider_candidates: candidates.len() })
}

impl DesignPoint {
    pub fn to_text(&self, fit_path: &str) -> String {
        let body = toml::to_string(self).expect("design point serialises");
        format!("# made by `dipper size` from {fit_path}\n{body}")
    }

    /// Reads the file that `dipper size` writes.
    pub fn read(path: &Path) -> Result<DesignPoint, SizingError> {
        let file = |message: String| SizingError::DesignPointFile { path: path.display().to_string(), message };
        let text = fs::read_to_string(path).map_err(|e| file(e.to_string()))?;
        toml::from_str(&text).map_err(|e| file(e.to_string()))
    }

    pub fn resistor(&self, name: &str) -> Option<&ResistorDesign> {
        self.resistor.iter().find(|resistor| resistor.name == name)
    }
}

impl Sizing {
    pub fn report(&self) -> String {
        let fits = &self.fits;
        let pnp = &fits.pnp;
        let point = &self.point;
        let mut text = String::new();
        let _ = writeln!(text, "Sizing of the reference core, n = {}", point.ratio);
        let _ = writeln!(text);
        let _ = writeln!(text, "PNP constants                   paper     fitted");
        let _ = writeln!(text, "  band gap E_G0 (V)             {:<9.4} {:.4}", PAPER_BANDGAP, pnp.bandgap);
        let _ = writeln!(text, "  exponent of T in I_0          {:<9.3} {:.3}", PAPER_EXPONENT, pnp.exponent);
        let _ = writeln!(text, "  ideality m                    {:<9.4} {:.4}", 1.0, pnp.ideality);
        let t = kelvin(27.0);
        let vbe = pnp.vbe(t, pnp.reference_current);
        let _ = writeln!(
            text,
            "  dVBE/dT at 27 °C (mV/K)       {:<9.4} {:.4}",
            vbe_slope(vbe, t, PAPER_BANDGAP, PAPER_EXPONENT) * 1e3,
            pnp.slope(t, pnp.reference_current) * 1e3
        );
        let _ = writeln!(
            text,
            "  VBE fit: {} points, rms {:.1} µV, worst {:.1} µV, slope at {:.2} µA",
            pnp.points,
            pnp.rms_residual * 1e6,
            pnp.worst_residual * 1e6,
            pnp.reference_current * 1e6
        );
        let _ = writeln!(text);
        let _ = writeln!(text, "res_xhigh_po segments (ngspice, 27 °C)        tc1 fitted   card tc1 {:.3e}, tc2 {:.2e}, tnom {}", fits.card.tc1, fits.card.tc2, fits.card.tnom);
        for (name, unit) in [("core", &fits.core_unit), ("divider", &fits.divider_unit)] {
            let _ = writeln!(
                text,
                "  {name:<8} w = {:.2} µm, l = {:.2} µm  {:>8.1} Ω  {:+.3e}",
                unit.segment.width_um, unit.segment.length_um, unit.curve.resistance, unit.curve.tc1
            );
        }
        let _ = writeln!(text);
        let _ = writeln!(text, "Variants                        1 loaded  1 unloaded  2 (R2 to ground)");
        let _ = writeln!(text, "  weight R3/(R3+R4)             {:<9.5} {:<11.5} {:.5}", point.weight, self.unloaded.weight, self.variant_two.weight);
        let _ = writeln!(text, "  zero-TC weight at 27 °C, paper         {:<11.5} {:.5}", self.unloaded.paper_weight, self.variant_two.paper_weight);
        let _ = writeln!(text, "  zero-TC weight at 27 °C, fitted        {:<11.5} {:.5}", self.unloaded.fitted_weight, self.variant_two.fitted_weight);
        let _ = writeln!(text, "  vref at 27 °C (V)             {:<9.4} {:<11.4} {:.4}", point.vref_27, self.unloaded.vref_27, self.variant_two.vref_27);
        let _ = writeln!(text, "  TC, ngspice R(T) (ppm/°C)     {:<9.2} {:<11.2} {:.2}", point.tc_model_ppm, self.unloaded.tc_model_ppm, self.variant_two.tc_model_ppm);
        let _ = writeln!(text, "  TC, card R(T) (ppm/°C)        {:<9.2} {:<11.2} {:.2}", point.tc_card_ppm, self.unloaded.tc_card_ppm, self.variant_two.tc_card_ppm);
        let _ = writeln!(text);
        let _ = writeln!(
            text,
            "Design point: weight {:.5} realised as {:.5} from {} divider totals",
            point.weight_target, point.weight, self.divider_candidates
        );
        let _ = writeln!(text, "  resistor  units  w (µm)  l (µm)  R at 27 °C (kΩ)");
        for resistor in &point.resistor {
            let _ = writeln!(
                text,
                "  {:<8}  {:>5}  {:>6.2}  {:>6.2}  {:>10.2}",
                resistor.name,
                resistor.units,
                resistor.width_um,
                resistor.length_um,
                resistor.ohms / 1e3
            );
        }
        let _ = writeln!(text, "  unit current at 27 °C {:.4} µA", point.unit_current * 1e6);
        let _ = writeln!(text, "  output resistance R3 || (R4 + R5) at 27 °C {:.0} kΩ", point.output_resistance / 1e3);
        let _ = writeln!(text, "  celsius  I_T (µA)  vref ngspice R (V)  vref card R (V)");
        for p in point.temperature.iter().filter(|p| (p.celsius + 40.0) % 15.0 == 0.0 || p.celsius == 125.0) {
            let _ = writeln!(
                text,
                "  {:>7}  {:>8.4}  {:>18.5}  {:>15.5}",
                p.celsius,
                p.ptat_current * 1e6,
                p.vref_model,
                p.vref_card
            );
        }
        text
    }
}
