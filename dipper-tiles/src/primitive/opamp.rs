//! The reference's two-stage op-amp, placed from signed-off primitives.

use crate::device::{Mos, MosKind};
use crate::primitive::mirror::{mirror_unit, MirrorParams, Output};

/// Half a mirror unit: the same finger as the unit, in half as many fingers. At half a unit's
/// current it runs at the unit's current density, so the gate line sits where the unit needs it.
pub fn half_unit() -> Mos {
    let unit = mirror_unit();
    Mos::new(MosKind::Pfet.model(), unit.width, unit.length, unit.fingers / 2).expect("half the unit's fingers are legal")
}

/// dt_opamp_bias: M8, the half-size diode that sets the gate line, and the half-size copy that
/// feeds the tail's bias diode on `nbias`.
pub fn opamp_bias() -> MirrorParams<'static> {
    MirrorParams { name: "dt_opamp_bias", unit: half_unit(), cascode: None, diode: true, outputs: vec![Output { name: "nbias", units: 1 }] }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::primitive::mirror;

    #[test]
    fn bias_mirror_is_two_half_units() {
        let cell = mirror(&opamp_bias()).unwrap();
        assert_eq!(cell.ports(), ["vdd", "gate", "nbias"]);
        let fingers = |drain: &str| -> u32 {
            cell.devices().iter().filter(|device| device.nets[0] == drain && device.nets[1] == "gate").map(|device| device.params[2].1.parse::<u32>().unwrap()).sum()
        };
        assert_eq!((fingers("gate"), fingers("nbias")), (2, 2));
        assert!(cell.devices().iter().filter(|device| device.nets[1] == "gate").all(|device| device.params[0].1 == "30" && device.params[1].1 == "15"));
    }
}
