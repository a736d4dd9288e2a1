use std::path::Path;

use dipper_tiles::ngspice;
use dipper_tiles::primitive::mim_cap;
use dipper_tiles::primitive::mim_cap::reference_mim_cap;
use dipper_tiles::tech::Tech;
use dipper_tiles::write::spice;

/// The capacitance in fF of every MIM instance of a netlist, from its w and l in microns.
///
/// The coefficients are those of the kit's typical r+c corner: camimc = 2.00 fF/um² and
/// cpmimc = 0.19 fF/um. The kit's card of sky130_fd_pr__cap_mim_m3_1 adds m3_dw = -0.025 um of
/// the r+c model parameters to w and l, and takes camimc * wc * lc + cpmimc * 2 * (wc + lc).
fn capacitance(netlist: &str) -> f64 {
    let mut total = 0.0;
    for line in netlist.lines().filter(|line| line.contains("sky130_fd_pr__cap_mim_m3_1")) {
        let value = |key: &str| -> f64 {
            let word = line.split_whitespace().find_map(|word| word.strip_prefix(key)).unwrap_or_else(|| panic!("no {key} in {line}"));
            word.parse().unwrap_or_else(|_| panic!("garbled {key} in {line}"))
        };
        let (width, length) = (value("w=") - 0.025, value("l=") - 0.025);
        total += 2.00 * width * length + 0.19 * 2.0 * (width + length);
    }
    total
}

/// dt_mim_cap is ten plates of 28.73 um square. With wc = lc = 28.73 - 0.025 = 28.705 um a
/// plate holds 2.00 * 28.705² + 0.19 * 2 * (28.705 + 28.705) = 1647.95405 + 21.8158 = 1669.76985 fF,
/// and ten hold 16697.6985 fF, 0.014% under 16.7 pF.
#[test]
fn reference_cap_is_sixteen_point_seven_picofarads_within_one_percent() {
    let netlist = spice::subcircuit(&mim_cap(&reference_mim_cap()).unwrap());
    assert_eq!(netlist.matches("sky130_fd_pr__cap_mim_m3_1").count(), 10);
    let total = capacitance(&netlist);
    assert!((total - 16697.6985).abs() < 1e-6, "{total} fF");
    assert!((total / 16_700.0 - 1.0).abs() < 0.01, "{total} fF is not within 1% of 16.7 pF");
}

#[test]
fn card_sum_agrees_with_the_library() {
    let params = reference_mim_cap();
    let netlist = spice::subcircuit(&mim_cap(&params).unwrap());
    assert!((capacitance(&netlist) - params.capacitance()).abs() < 1e-6);
}

/// The card sum against ngspice: an AC run at 1 kHz of the built subcircuit with the kit's typical
/// models, where the plates' capacitance is the source current's imaginary part over 2π·1 kHz.
#[test]
fn reference_cap_in_ngspice_agrees_with_the_card_sum() {
    let subcircuit = spice::subcircuit(&mim_cap(&reference_mim_cap()).unwrap());
    let deck = format!(
        "* dt_mim_cap at 1 kHz\n.lib sky130.lib.spice tt\n{subcircuit}\nXcap top 0 dt_mim_cap\nVtest top 0 dc 0 ac 1\n\
         .control\nac lin 1 1k 1k\nlet femtofarads = abs(imag(i(vtest))) / (2 * pi * 1k) * 1e15\necho cap_ff $&femtofarads\n.endc\n.end\n"
    );
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("capacitance-{}", std::process::id()));
    let pdk_root = Tech::open("sky130").expect("sky130 under PDK_ROOT").pdk_root;
    let output = ngspice::run(&deck, &folder, &pdk_root).unwrap();
    let simulated = output.rows("cap_ff", 1).unwrap()[0][0];
    let summed = capacitance(&subcircuit);
    assert!((simulated / summed - 1.0).abs() < 0.005, "ngspice gives {simulated} fF, the card sum {summed} fF");
}
