//! The reference core with ideal mirrors, solved one temperature at a time

use super::equations::{box_tc_ppm, kelvin, ptat_current};
use super::fit::{ResistorCurve, VbeFit};
use super::SizingError;

/// Node voltages and currents of the core at one temperature.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Taps {
    pub celsius: f64,
    pub ptat_current: f64,
    pub vptat: f64,
    pub vctat: f64,
    pub vref: f64,
    /// From `vctat` through R3 and R4 into `vptat`.
    pub divider_current: f64,
}

/// The core's resistors and PNP. Variant 1 takes Ur from R5, variant 2 from R2 to ground.
pub struct Core<'a> {
    pub vbe: &'a VbeFit,
    pub ratio: f64,
    pub r2: ResistorCurve,
    pub r5: ResistorCurve,
}

const NEWTON_STEPS: usize = 100;

impl Core<'_> {
    pub fn ptat_current(&self, celsius: f64) -> f64 {
        ptat_current(self.vbe.ideality, kelvin(celsius), self.ratio, self.r2.at(celsius))
    }

    /// Variant 1 with an ideal weighted average in place of the divider.
    pub fn unloaded(&self, celsius: f64, weight: f64) -> Taps {
        self.average(celsius, weight, &self.r5)
    }

    /// Variant 2: Ur is the drop across a ground-referenced R2, Ud the VBE of one unit at I_T.
    pub fn variant_two(&self, celsius: f64, weight: f64) -> Taps {
        self.average(celsius, weight, &self.r2)
    }

    fn average(&self, celsius: f64, weight: f64, load: &ResistorCurve) -> Taps {
        let current = self.ptat_current(celsius);
        let vptat = current * load.at(celsius);
        let vctat = self.vbe.vbe(kelvin(celsius), current);
        Taps { celsius, ptat_current: current, vptat, vctat, vref: vctat + weight * (vptat - vctat), divider_current: 0.0 }
    }

    /// Variant 1 with R3 = weight × divider and R4 = (1 - weight) × divider. The divider current
    /// leaves branch D through Q3's node and joins branch C in R5, so Q3's current is solved for.
    pub fn loaded(&self, celsius: f64, weight: f64, divider: &ResistorCurve) -> Result<Taps, SizingError> {
        let t = kelvin(celsius);
        let current = self.ptat_current(celsius);
        let r5 = self.r5.at(celsius);
        let total = divider.at(celsius);
        let miss = |q3: f64| self.vbe.vbe(t, q3) - (2.0 * current - q3) * r5 - (current - q3) * total;
        let slope = |q3: f64| self.vbe.small_signal_resistance(t, q3) + r5 + total;

        let (mut low, mut high) = (current * 1e-9, 2.0 * current);
        let mut q3 = current;
        let mut converged = false;
        if miss(low) < 0.0 && miss(high) > 0.0 {
            for _ in 0..NEWTON_STEPS {
                let value = miss(q3);
                if value > 0.0 {
                    high = q3;
                } else {
                    low = q3;
                }
                let mut next = q3 - value / slope(q3);
                if !(next > low && next < high) {
                    next = 0.5 * (low + high);
                }
                let step = (next - q3).abs();
                q3 = next;
                if step <= 1e-13 * current {
                    converged = true;
                    break;
                }
            }
        }
        if !converged || !q3.is_finite() {
            return Err(SizingError::NoOperatingPoint { celsius, weight });
        }
        let vctat = self.vbe.vbe(t, q3);
        let divider_current = current - q3;
        let vptat = (current + divider_current) * r5;
        let vref = vctat + weight * (vptat - vctat);
        Ok(Taps { celsius, ptat_current: current, vptat, vctat, vref, divider_current })
    }

}

/// Box-method TC of `vref` over the points, in ppm/°C.
pub fn tc_ppm(taps: &[Taps]) -> Result<f64, SizingError> {
    let first = taps.first().map_or(0.0, |tap| tap.celsius);
    let last = taps.last().map_or(0.0, |tap| tap.celsius);
    let values: Vec<f64> = taps.iter().map(|tap| tap.vref).collect();
    box_tc_ppm(&values, last - first)
}

/// The weight in [low, high] that minimises the larger of the TCs that `evaluate` returns.
/// A grid of `step` finds the valley and a golden-section search refines it.
pub fn minimax_weight<F>(low: f64, high: f64, step: f64, evaluate: F) -> Result<(f64, Vec<f64>), SizingError>
where
    F: Fn(f64) -> Result<Vec<f64>, SizingError>,
{
    let worst = |weight: f64| -> Result<f64, SizingError> {
        Ok(evaluate(weight)?.into_iter().fold(f64::NEG_INFINITY, f64::max))
    };
    let count = ((high - low) / step).round() as usize;
    let mut best = (low, f64::INFINITY, 0);
    for index in 0..=count {
        let weight = low + step * index as f64;
        let value = worst(weight)?;
        if value < best.1 {
            best = (weight, value, index);
        }
    }
    if best.2 == 0 || best.2 == count {
        return Err(SizingError::NoMinimum { low, high });
    }

    let ratio = (5f64.sqrt() - 1.0) / 2.0;
    let (mut a, mut b) = (best.0 - step, best.0 + step);
    for _ in 0..60 {
        let c = b - ratio * (b - a);
        let d = a + ratio * (b - a);
        if worst(c)? < worst(d)? {
            b = d;
        } else {
            a = c;
        }
    }
    let weight = 0.5 * (a + b);
    Ok((weight, evaluate(weight)?))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizing::fit::{CORNER, PNP_MODEL};

    fn diode() -> VbeFit {
        VbeFit {
            model: PNP_MODEL.to_string(),
            corner: CORNER.to_string(),
            reference_kelvin: 300.15,
            reference_current: 1e-6,
            ideality: 1.0,
            vbe_reference: 0.68,
            bandgap: 1.12,
            exponent: 5.0,
            points: 0,
            rms_residual: 0.0,
            worst_residual: 0.0,
        }
    }

    fn flat(ohms: f64) -> ResistorCurve {
        ResistorCurve { resistance: ohms, reference_celsius: 27.0, tc1: 0.0, tc2: 0.0 }
    }

    #[test]
    fn huge_divider_approaches_the_unloaded_average() {
        let vbe = diode();
        let core = Core { vbe: &vbe, ratio: 8.0, r2: flat(57_000.0), r5: flat(530_000.0) };
        let ideal = core.unloaded(27.0, 0.52);
        let loaded = core.loaded(27.0, 0.52, &flat(1e12)).unwrap();
        // 0.2 V across 1 TΩ moves vptat by 0.2 pA × 530 kΩ
        assert!((loaded.vref - ideal.vref).abs() < 1e-6, "{} against {}", loaded.vref, ideal.vref);
        let heavy = core.loaded(27.0, 0.52, &flat(1.6e6)).unwrap();
        assert!((heavy.vref - ideal.vref).abs() > 1e-3);
    }

    #[test]
    fn loaded_network_obeys_kirchhoff() {
        let vbe = diode();
        let core = Core { vbe: &vbe, ratio: 8.0, r2: flat(57_000.0), r5: flat(530_000.0) };
        let divider = flat(1.6e6);
        let taps = core.loaded(-40.0, 0.52, &divider).unwrap();
        let through = (taps.vctat - taps.vptat) / 1.6e6;
        assert!((through - taps.divider_current).abs() < 1e-15);
        assert!((taps.vptat / 530_000.0 - taps.ptat_current - taps.divider_current).abs() < 1e-15);
        let q3 = taps.ptat_current - taps.divider_current;
        assert!((vbe.vbe(kelvin(-40.0), q3) - taps.vctat).abs() < 1e-12);
        let tap = taps.vctat - 0.52 * 1.6e6 * taps.divider_current;
        assert!((tap - taps.vref).abs() < 1e-12);
    }

    #[test]
    fn garbled_resistor_has_no_operating_point() {
        let vbe = diode();
        let core = Core { vbe: &vbe, ratio: 8.0, r2: flat(57_000.0), r5: flat(f64::NAN) };
        let error = core.loaded(27.0, 0.5, &flat(1.6e6)).unwrap_err();
        assert!(matches!(error, SizingError::NoOperatingPoint { .. }), "{error}");
    }

    #[test]
    fn minimax_picks_the_crossing_of_two_valleys() {
        // |w - 0.4| and |w - 0.6| cross at 0.5
        let (weight, values) =
            minimax_weight(0.3, 0.7, 0.01, |w| Ok(vec![(w - 0.4).abs(), (w - 0.6).abs()])).unwrap();
        assert!((weight - 0.5).abs() < 1e-9);
        assert!((values[0] - 0.1).abs() < 1e-9 && (values[1] - 0.1).abs() < 1e-9);
        let (swapped, _) = minimax_weight(0.3, 0.7, 0.01, |w| Ok(vec![(w - 0.6).abs(), (w - 0.4).abs()])).unwrap();
        assert!((swapped - 0.5).abs() < 1e-9);
    }

    #[test]
    fn tc_of_no_taps_is_an_error() {
        let error = tc_ppm(&[]).unwrap_err();
        assert!(matches!(error, SizingError::NoTemperatureSpan { points: 0, .. }), "{error}");
    }

    #[test]
    fn minimum_on_the_edge_is_refused() {
        let error = minimax_weight(0.3, 0.7, 0.01, |w| Ok(vec![w])).unwrap_err();
        assert!(matches!(error, SizingError::NoMinimum { .. }));
    }
}
