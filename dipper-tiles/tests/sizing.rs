//! Sizing against fresh ngspice runs: the fit again, a finite difference, and the plan's study decks

use std::path::{Path, PathBuf};

use dipper_tiles::ngspice;
use dipper_tiles::sizing::core::{minimax_weight, tc_ppm, Core};
use dipper_tiles::sizing::equations::kelvin;
use dipper_tiles::sizing::fit::{fit_kit, measure, FitError, Fits, ResistorCurve, Segment};
use dipper_tiles::sizing::{size, DesignInputs};
use dipper_tiles::tech::Tech;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).parent().unwrap().to_path_buf()
}

fn run_folder(name: &str) -> PathBuf {
    Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("sizing-{}-{name}", std::process::id()))
}

fn pdk_root() -> PathBuf {
    Tech::open("sky130").expect("sky130 under PDK_ROOT").pdk_root
}

fn committed() -> Fits {
    Fits::read(&root().join("sizing/fit.toml")).unwrap()
}

fn flat(ohms: f64) -> ResistorCurve {
    ResistorCurve { resistance: ohms, reference_celsius: 27.0, tc1: 0.0, tc2: 0.0 }
}

fn close(name: &str, value: f64, expected: f64, tolerance: f64) {
    assert!((value - expected).abs() <= tolerance, "{name}: {value} against {expected}, tolerance {tolerance}");
}

#[test]
fn fit_again_matches_the_committed_file() {
    let inputs = DesignInputs::default();
    let fresh = fit_kit(
        &inputs.fit_currents,
        inputs.core_unit,
        inputs.divider_unit,
        &inputs.temperatures,
        inputs.unit_current,
        &run_folder("fit"),
        &pdk_root(),
    )
    .unwrap();
    let kept = committed();
    close("ideality", fresh.pnp.ideality, kept.pnp.ideality, 1e-4);
    close("vbe_reference", fresh.pnp.vbe_reference, kept.pnp.vbe_reference, 1e-5);
    close("bandgap", fresh.pnp.bandgap, kept.pnp.bandgap, 1e-4);
    close("exponent", fresh.pnp.exponent, kept.pnp.exponent, 1e-2);
    for (fresh, kept) in [(&fresh.core_unit, &kept.core_unit), (&fresh.divider_unit, &kept.divider_unit)] {
        assert_eq!(fresh.segment, kept.segment);
        close("resistance", fresh.curve.resistance / kept.curve.resistance, 1.0, 1e-5);
        close("tc1", fresh.curve.tc1, kept.curve.tc1, 1e-7);
    }
    assert_eq!(fresh.card, kept.card);
}

#[test]
fn fitted_slope_matches_a_finite_difference() {
    let measured = measure(&[0.95e-6], &[], 0.95e-6, &[26.0, 28.0], &run_folder("slope"), &pdk_root()).unwrap();
    let numeric = (measured.vbe[1].2 - measured.vbe[0].2) / 2.0;
    let slope = committed().pnp.slope(kelvin(27.0), 0.95e-6);
    // near -1.9 mV/K; 1% catches a factor of 2 or a sign
    assert!((slope / numeric - 1.0).abs() < 0.01, "fit {slope} against ngspice {numeric}");
}

/// The `Index temps vrefs iptat` table that ideal_core.sp prints.
fn ideal_core_table(output: &str) -> Vec<[f64; 3]> {
    output
        .lines()
        .filter_map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.len() != 4 || words[0].parse::<usize>().is_err() {
                return None;
            }
            let numbers: Vec<f64> = words[1..].iter().map(|word| word.parse().expect("number in the table")).collect();
            Some([numbers[0], numbers[1], numbers[2]])
        })
        .collect()
}

#[test]
fn ptat_current_matches_the_ideal_core_within_five_percent() {
    let deck = std::fs::read_to_string(root().join("tests/fixtures/ideal_core.sp")).unwrap();
    let output = ngspice::run(&deck, &run_folder("ideal-core"), &pdk_root()).unwrap();
    let table = ideal_core_table(&output.stdout);
    assert_eq!(table.len(), 34, "ideal_core.sp printed {} rows", table.len());

    // the deck's R2: res_xhigh_po, w = 1 µm, l = 27 µm
    let segment = Segment { width_um: 1.0, length_um: 27.0 };
    let temperatures: Vec<f64> = table.iter().map(|row| row[0]).collect();
    let measured = measure(&[0.95e-6], &[segment], 0.95e-6, &temperatures, &run_folder("ideal-core-r2"), &pdk_root()).unwrap();
    let r2 = ResistorCurve::fit(&measured.resistors[0], 27.0).unwrap();
    let fits = committed();
    let core = Core { vbe: &fits.pnp, ratio: 8.0, r2, r5: flat(1.0) };

    let mut worst: f64 = 0.0;
    for row in &table {
        let error = core.ptat_current(row[0]) / row[2] - 1.0;
        assert!(error.abs() < 0.05, "{} °C: formula {} A, ngspice {} A", row[0], core.ptat_current(row[0]), row[2]);
        worst = worst.max(error.abs());
    }
    println!("worst I_T error against ideal_core.sp: {:.3}%", worst * 100.0);
}

/// `tc1 X weight W tc_ppm T` lines of ideal_core_card_tc.sp.
fn card_study(output: &str) -> Vec<(f64, f64, f64)> {
    output
        .lines()
        .filter(|line| line.starts_with("tc1 "))
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            assert!(words.len() == 6 && words[2] == "weight" && words[4] == "tc_ppm", "garbled line '{line}'");
            let number = |index: usize| words[index].parse::<f64>().unwrap_or_else(|_| panic!("garbled line '{line}'"));
            (number(1), number(3), number(5))
        })
        .collect()
}

#[test]
fn weight_and_tc_match_the_card_study() {
    let deck = std::fs::read_to_string(root().join("tests/fixtures/ideal_core_card_tc.sp")).unwrap();
    let output = ngspice::run(&deck, &run_folder("card-study"), &pdk_root()).unwrap();
    let study = card_study(&output.stdout);
    assert_eq!(study.len(), 14, "ideal_core_card_tc.sp printed {} lines", study.len());

    // The study's R2 and R5 are plain resistors, flat or with the card's TC about 27 °C.
    let fits = committed();
    let card = |ohms: f64| ResistorCurve { resistance: ohms, reference_celsius: 27.0, tc1: -2.47e-3, tc2: 2.7e-6 };
    let flat_core = Core { vbe: &fits.pnp, ratio: 8.0, r2: flat(57.23e3), r5: flat(531.8e3) };
    let card_core = Core { vbe: &fits.pnp, ratio: 8.0, r2: card(57.23e3), r5: card(531.8e3) };
    let temperatures = DesignInputs::default().temperatures;
    let tc = |core: &Core, weight: f64| tc_ppm(&temperatures.iter().map(|&t| core.unloaded(t, weight)).collect::<Vec<_>>());

    for &(tc1, weight, study_tc) in study.iter().filter(|line| line.1 == 0.519) {
        let predicted = if tc1 == 0.0 { tc(&flat_core, weight) } else { tc(&card_core, weight) }.unwrap();
        println!("tc1 {tc1} weight {weight}: sizing {predicted:.2} ppm/°C, study {study_tc:.2} ppm/°C");
        assert!((predicted / study_tc - 1.0).abs() < 0.05, "tc1 {tc1}: sizing {predicted} against study {study_tc}");
    }

    // the study's minimax weight on its own grid of 0.002
    let worst_at = |weight: f64| {
        study.iter().filter(|line| (line.1 - weight).abs() < 1e-9).map(|line| line.2).fold(f64::NEG_INFINITY, f64::max)
    };
    let study_weight = study.iter().map(|line| line.1).min_by(|a, b| worst_at(*a).total_cmp(&worst_at(*b))).unwrap();
    let (weight, _) =
        minimax_weight(0.45, 0.6, 0.001, |w| Ok(vec![tc(&flat_core, w)?, tc(&card_core, w)?])).unwrap();
    println!("minimax weight: sizing {weight:.5}, study {study_weight}");
    assert!((weight - study_weight).abs() <= 0.001, "sizing {weight} against study {study_weight}");
}

#[test]
fn failed_ngspice_run_is_an_error() {
    let deck = "* missing model\nx1 a 0 0 sky130_fd_pr__res_missing w=1 l=1\n.control\nop\n.endc\n.end\n";
    let error = ngspice::run(deck, &run_folder("failing"), &pdk_root()).unwrap_err();
    assert!(error.to_string().contains("ngspice failed"), "{error}");
}

#[test]
fn kit_without_models_is_an_error() {
    let empty = run_folder("no-models");
    std::fs::create_dir_all(&empty).unwrap();
    let error = measure(&[1e-6], &[], 1e-6, &[27.0], &run_folder("no-models-run"), &empty).unwrap_err();
    assert!(matches!(error, FitError::Card(_)), "{error}");
}

#[test]
fn missing_fit_file_is_an_error() {
    let error = Fits::read(&root().join("tests/cases/no_such_fit.toml")).unwrap_err();
    assert!(error.to_string().starts_with("fit file"), "{error}");
}

#[test]
fn garbled_fit_file_is_an_error() {
    let error = Fits::read(&root().join("tests/cases/fit_garbled.toml")).unwrap_err();
    assert!(error.to_string().starts_with("fit file"), "{error}");
}

fn edited_fit(name: &str, edit: impl Fn(&str) -> String) -> Result<Fits, FitError> {
    let text = std::fs::read_to_string(root().join("sizing/fit.toml")).unwrap();
    let path = run_folder(name).with_extension("toml");
    std::fs::write(&path, edit(&text)).unwrap();
    Fits::read(&path)
}

#[test]
fn fit_file_without_a_constant_is_an_error() {
    let error = edited_fit("no-ideality", |text| {
        text.lines().filter(|line| !line.starts_with("ideality")).collect::<Vec<_>>().join("\n")
    })
    .unwrap_err();
    assert!(error.to_string().contains("ideality"), "{error}");
}

#[test]
fn fit_file_with_a_zero_is_an_error() {
    let error = edited_fit("zero-resistance", |text| {
        text.lines()
            .map(|line| if line.starts_with("resistance") { "resistance = 0.0" } else { line })
            .collect::<Vec<_>>()
            .join("\n")
    })
    .unwrap_err();
    assert!(error.to_string().contains("resistance = 0"), "{error}");
}

#[test]
fn design_point_meets_its_rules() {
    let sizing = size(&committed(), &DesignInputs::default()).unwrap();
    let point = &sizing.point;
    let units = |name: &str| point.resistor.iter().find(|r| r.name == name).unwrap().clone();
    let (r3, r4, r5) = (units("r3"), units("r4"), units("r5"));
    assert!(r3.ohms + r4.ohms >= 3.0 * r5.ohms);
    assert!((r3.units as f64 / (r3.units + r4.units) as f64 - point.weight_target).abs() <= 0.0005);
    assert_eq!(point.temperature.len(), 34);
    assert!(point.tc_model_ppm > 0.0 && point.tc_card_ppm > 0.0);
}
