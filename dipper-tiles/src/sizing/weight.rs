//! Integer unit counts of R3 and R4 for a divider weight

use super::SizingError;

/// Largest difference between the realised weight R3/(R3+R4) and its target.
pub const WEIGHT_TOLERANCE: f64 = 0.0005;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Candidate {
    pub r3_units: u32,
    pub r4_units: u32,
    /// Minimax weight for this candidate's divider total, which sets the loading.
    pub target: f64,
}

impl Candidate {
    pub fn total(&self) -> u32 {
        self.r3_units + self.r4_units
    }

    pub fn weight(&self) -> f64 {
        self.r3_units as f64 / self.total() as f64
    }

    pub fn error(&self) -> f64 {
        (self.weight() - self.target).abs()
    }

    /// The nearest count of R3 units for a divider of `total` units.
    pub fn nearest(total: u32, target: f64) -> Candidate {
        let r3_units = (target * total as f64).round().clamp(1.0, total as f64 - 1.0) as u32;
        Candidate { r3_units, r4_units: total - r3_units, target }
    }
}

/// The candidate whose weight lies nearest its target, the smaller divider on a tie.
pub fn pick_counts(candidates: &[Candidate], tolerance: f64) -> Result<Candidate, SizingError> {
    let best = candidates
        .iter()
        .filter(|candidate| candidate.r3_units > 0 && candidate.r4_units > 0)
        .min_by(|a, b| a.error().total_cmp(&b.error()).then(a.total().cmp(&b.total())))
        .copied()
        .ok_or(SizingError::NoCandidate)?;
    if !(best.error() <= tolerance) {
        return Err(SizingError::WeightMissed { r3_units: best.r3_units, r4_units: best.r4_units, target: best.target, error: best.error(), tolerance });
    }
    Ok(best)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn error_just_inside_the_tolerance_passes() {
        // 13/25 = 0.52 against 0.52049
        let candidate = Candidate { r3_units: 13, r4_units: 12, target: 0.52049 };
        assert_eq!(pick_counts(&[candidate], WEIGHT_TOLERANCE).unwrap(), candidate);
    }

    #[test]
    fn error_just_past_the_tolerance_fails() {
        let candidate = Candidate { r3_units: 13, r4_units: 12, target: 0.52051 };
        let error = pick_counts(&[candidate], WEIGHT_TOLERANCE).unwrap_err();
        assert!(error.to_string().contains("13 and 12"), "{error}");
    }

    #[test]
    fn smaller_error_wins_in_either_order() {
        let coarse = Candidate { r3_units: 14, r4_units: 13, target: 0.519 }; // error 4.8e-4
        let fine = Candidate { r3_units: 27, r4_units: 25, target: 0.519 }; // error 2.3e-4
        assert_eq!(pick_counts(&[coarse, fine], WEIGHT_TOLERANCE).unwrap(), fine);
        assert_eq!(pick_counts(&[fine, coarse], WEIGHT_TOLERANCE).unwrap(), fine);
    }

    #[test]
    fn equal_errors_take_the_smaller_divider() {
        let small = Candidate { r3_units: 1, r4_units: 1, target: 0.5 };
        let large = Candidate { r3_units: 2, r4_units: 2, target: 0.5 };
        assert_eq!(pick_counts(&[large, small], WEIGHT_TOLERANCE).unwrap(), small);
        assert_eq!(pick_counts(&[small, large], WEIGHT_TOLERANCE).unwrap(), small);
    }

    #[test]
    fn nearest_count_rounds_the_weight() {
        let candidate = Candidate::nearest(52, 0.519);
        assert_eq!((candidate.r3_units, candidate.r4_units), (27, 25));
    }

    #[test]
    fn no_candidate_fails() {
        assert!(matches!(pick_counts(&[], WEIGHT_TOLERANCE), Err(SizingError::NoCandidate)));
        let empty = Candidate { r3_units: 0, r4_units: 5, target: 0.0 };
        assert!(matches!(pick_counts(&[empty], WEIGHT_TOLERANCE), Err(SizingError::NoCandidate)));
    }
}
