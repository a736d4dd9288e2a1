//! Equations of "Thermocompensation principles of low-voltage reference sources"

use super::SizingError;

pub const BOLTZMANN: f64 = 1.380649e-23;
pub const CHARGE: f64 = 1.602176634e-19;
pub const ZERO_CELSIUS: f64 = 273.15;

/// The paper's band gap extrapolated to 0 K, in volts.
pub const PAPER_BANDGAP: f64 = 1.205;
/// The exponent of T in the paper's saturation current.
pub const PAPER_EXPONENT: f64 = 3.0;

pub fn kelvin(celsius: f64) -> f64 {
    celsius + ZERO_CELSIUS
}

/// φT = kT/q
pub fn thermal_voltage(kelvin: f64) -> f64 {
    BOLTZMANN * kelvin / CHARGE
}

/// I_T = m·φT·ln(n)/R2, the current of each branch when the amplifier balances Q1 against n units.
pub fn ptat_current(ideality: f64, kelvin: f64, ratio: f64, r2: f64) -> f64 {
    ideality * thermal_voltage(kelvin) * ratio.ln() / r2
}

/// dI_T/dT with a resistor that moves by `r2_slope` ohms per kelvin.
///
/// The paper's general form carries an extra R2 in its second term, which leaves that term in V/K.
/// This is the derivative of I_T itself, (m·k·ln(n)·R2/q - m·k·T·ln(n)/q · dR2/dT) / R2².
pub fn ptat_current_slope(ideality: f64, kelvin: f64, ratio: f64, r2: f64, r2_slope: f64) -> f64 {
    let factor = ideality * BOLTZMANN * ratio.ln() / CHARGE;
    (factor * r2 - factor * kelvin * r2_slope) / (r2 * r2)
}

/// dVBE/dT = -((E_G0 - VBE)/T + X·k/q) at constant current. The paper has E_G0 = 1.205 V and X = 3.
pub fn vbe_slope(vbe: f64, kelvin: f64, bandgap: f64, exponent: f64) -> f64 {
    -((bandgap - vbe) / kelvin + exponent * BOLTZMANN / CHARGE)
}

/// Weight R3/(R3+R4) of an unloaded divider that cancels the slopes of Ur and Ud.
pub fn zero_tc_weight(ptat_slope: f64, ctat_slope: f64) -> Option<f64> {
    let spread = ptat_slope - ctat_slope;
    let weight = -ctat_slope / spread;
    (spread != 0.0 && weight.is_finite() && weight > 0.0 && weight < 1.0).then_some(weight)
}

/// Box-method TC in ppm/°C: (max - min) / (mean × span).
pub fn box_tc_ppm(values: &[f64], span_celsius: f64) -> Result<f64, SizingError> {
    if values.is_empty() || !(span_celsius > 0.0) {
        return Err(SizingError::NoTemperatureSpan { points: values.len(), span: span_celsius });
    }
    if let Some(&value) = values.iter().find(|value| !(value.is_finite() && **value > 0.0)) {
        return Err(SizingError::BadVref(value));
    }
    let max = values.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
    let min = values.iter().cloned().fold(f64::INFINITY, f64::min);
    let mean = values.iter().sum::<f64>() / values.len() as f64;
    Ok((max - min) / (mean * span_celsius) * 1e6)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn thermal_voltage_at_300_15_kelvin() {
        // 8.617333e-5 V/K × 300.15 K
        assert!((thermal_voltage(300.15) - 0.0258649).abs() < 1e-7);
    }

    #[test]
    fn ptat_current_for_r2_of_four_units() {
        // 0.0258649 V × ln 8 / 57.45 kΩ = 0.0537845 V / 57.45 kΩ
        let current = ptat_current(1.0, 300.15, 8.0, 57_450.0);
        assert!((current - 0.936198e-6).abs() < 1e-11, "{current}");
        let doubled = ptat_current(1.0, 300.15, 8.0, 2.0 * 57_450.0);
        assert!((doubled - current / 2.0).abs() < 1e-15);
    }

    #[test]
    fn paper_vbe_slope_at_0_68_volt_and_300_kelvin() {
        // (1.205 - 0.68)/300 + 3 × 8.617333e-5 = 1.75e-3 + 0.2585e-3
        let slope = vbe_slope(0.68, 300.0, PAPER_BANDGAP, PAPER_EXPONENT);
        assert!((slope + 2.008520e-3).abs() < 1e-8, "{slope}");
    }

    #[test]
    fn unloaded_weight_for_opposite_slopes() {
        // -2.0 mV/K against +1.6 mV/K: w = 2.0/3.6
        let weight = zero_tc_weight(1.6e-3, -2.0e-3).unwrap();
        assert!((weight - 5.0 / 9.0).abs() < 1e-12);
        assert_eq!(zero_tc_weight(1.6e-3, 1.6e-3), None);
        assert_eq!(zero_tc_weight(-1.0e-3, -2.0e-3), None);
    }

    #[test]
    fn general_slope_matches_a_finite_difference() {
        let resistance = |kelvin: f64| 57_000.0 * (1.0 - 2.47e-3 * (kelvin - 300.0));
        let step = 0.01;
        let numeric = (ptat_current(1.01, 300.0 + step, 8.0, resistance(300.0 + step))
            - ptat_current(1.01, 300.0 - step, 8.0, resistance(300.0 - step)))
            / (2.0 * step);
        let slope = ptat_current_slope(1.01, 300.0, 8.0, resistance(300.0), -2.47e-3 * 57_000.0);
        assert!((slope / numeric - 1.0).abs() < 1e-6, "{slope} against {numeric}");
        let flat = ptat_current_slope(1.0, 300.0, 8.0, 57_000.0, 0.0);
        assert!((flat - BOLTZMANN * 8f64.ln() / (CHARGE * 57_000.0)).abs() < 1e-18);
    }

    #[test]
    fn box_tc_of_a_known_spread() {
        // 1 mV over a mean of 0.5 V and 165 °C, with the maximum first and then the minimum first
        let expected = 1e-3 / (0.5 * 165.0) * 1e6;
        let max_first = box_tc_ppm(&[0.5005, 0.4995, 0.5], 165.0).unwrap();
        assert!((max_first - expected).abs() < 1e-9, "{max_first}");
        let min_first = box_tc_ppm(&[0.4995, 0.5005, 0.5], 165.0).unwrap();
        assert!((min_first - expected).abs() < 1e-9, "{min_first}");
    }

    #[test]
    fn box_tc_without_points_or_span_is_an_error() {
        let empty = box_tc_ppm(&[], 165.0).unwrap_err();
        assert!(matches!(empty, SizingError::NoTemperatureSpan { points: 0, .. }), "{empty}");
        assert!(empty.to_string().contains("has 0 points"), "{empty}");
        let flat = box_tc_ppm(&[0.5], 0.0).unwrap_err();
        assert!(matches!(flat, SizingError::NoTemperatureSpan { points: 1, .. }), "{flat}");
    }

    #[test]
    fn box_tc_of_a_garbled_vref_is_an_error() {
        for value in [f64::NAN, f64::INFINITY, 0.0, -0.5] {
            let error = box_tc_ppm(&[0.5, value, 0.5005], 165.0).unwrap_err();
            assert!(matches!(error, SizingError::BadVref(_)), "{value}: {error}");
        }
    }
}
